"""grelock supply-ramp bench"""
import os
import re
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import spicelib  # noqa: E402

T_RAMP = 1e-6                # each supply's ramp from 0 to its corner value
T_SECOND = 2e-6              # the second supply's ramp starts here, after the first has stood a microsecond
T_SETTLE = 15e-6             # eight time constants of the slowest bias, vco's varactor feed (about 1.8 us)
T_DRIFT = 1e-6               # the drift window at the end
R_SUPPLY = 1.0               # the regulator's output and the bond wires
# en low, so the oscillator and dividers are still. The run stopped as vdd rose (timestep too small in the
# detector's master mirror) at 5 ns, where trtol=1 did not help, and at 1 ns (typ, vcc first, 2.65 us) once the
# converters' bias bleed went in.
MAX_STEP = 0.5e-9
# rshunt at 1 GOhm: with rshunt 1e12 the slow_cold run stopped as vdd rose, in an HBT whose emitter or base floats
# while vdd is low (the feedback converter's input pair, the detector's mirrors); gmin 1e-11 stopped it too
# The default abstol and vntol, tighter than the loop decks'. At typ, vcc first, the run still stops at 2.646 us with
# either set and at 0.5 or 1 ns, because internal unknowns of the oscillator's band switches (rfmode=1) run away
# once vdd turns them on (failure notes). A shunt of 1e12 only moves that stop.
OPTIONS = ".options method=gear rshunt=1e9"
FORWARD_LIMIT = 0.4          # a well or body this far below its source or drain starts to conduct
SUPPLY_MIN = {"vcc": 2.375, "vdd": 1.14}   # the supply range's low ends, -5%
SETTLE_TOL = 10e-3           # the oscillator's bias counts as settled within this of its level at the run's end

# the hold values of the logic and the SoC during power-up: the logic in reset (rtl/), en low, band 8
PINS = {"en": 0, "fb_en": 0, "pd_en": 0, "hold": 1, "fb_rst": 1, "b0": 0, "b1": 0, "b2": 0, "b3": 1}

BIAS = {
    "pd": ["pg", "v0", "s", "vbr", "vq", "vls", "lr", "nb", "na"],
    "vwin": ["pb", "nb", "t1", "t2", "t3", "t4"],
    "vco": ["pg1", "pg2", "vbt", "er", "ct", "vbc", "vnw", "vs1", "vs2", "vs3", "xbuf.vbf"],
    "d1": ["nrt", "nrs2", "vbck", "vcb"],
    "d2": ["nb"], "d3": ["nb"], "d4": ["nb"],
    "lpf": ["vmid", "c1t"],
    # the converters' nr is left out: with en low its bias switch is off and the node floats
    "cout": ["vi"], "cfb": ["vi"],
}
# states beside the biases: the retimed requests, the comparators' chosen thresholds, the dividers' outputs
STATES = ["xcore.fb_rst_q", "xcore.hold_q", "xcore.pd_en_q", "xcore.xvwin.rl", "xcore.xvwin.rh", "xcore.d1_p",
          "xcore.d1_n", "xcore.d2_p", "xcore.d2_n", "xcore.fb_p", "xcore.fb_n"]
ORDERS = {"vcc_first": ("vcc", "vdd"), "vdd_first": ("vdd", "vcc")}


def bias_nodes():
    return [f"xcore.x{block}.{n}" for block, names in BIAS.items() for n in names] + ["xcore.vctrl"]


def say(text):
    print(f"# {text}", flush=True)


def supplies(c, order):
    """Both supplies through R_SUPPLY: DC at the corner, or ramped in the order given."""
    level = {"vcc": c.vcc, "vdd": c.vdd}
    lines = []
    for rail in ("vcc", "vdd"):
        if order is None:
            lines.append(f"v{rail} {rail}_in 0 {level[rail]}")
        else:
            points = [(0.0, 0.0), (T_RAMP, level[rail])]
            if ORDERS[order][1] == rail:
                points = [(0.0, 0.0), (T_SECOND, 0.0), (T_SECOND + T_RAMP, level[rail])]
            pwl = " ".join(f"{t:.4e} {v}" for t, v in points)
            lines.append(f"v{rail} {rail}_in 0 pwl({pwl})")
        lines.append(f"r{rail} {rail}_in {rail} {R_SUPPLY}")
    return lines


def held_pin(name, level):
    """A logic output held at its reset value through the loop bench's driver; its high level is vdd as it ramps."""
    source = f"b{name} {name}_drv 0 v = v(vdd)" if level else f"v{name} {name}_drv 0 0"
    return [source, f"r{name} {name}_drv {name} {loop.R_LOGIC}"]


def deck(c, name, order, control):
    lines = [f"* grelock ramp bench, {name}, corner {c.name}", f".include {c.header}", f".include {c.netlist}",
             f".include {loop.CORE}"] + supplies(c, order)

    # hold the reference low at its driver
    lines += ["vref ref_drv 0 0", f"rref ref_drv ref_in {loop.R_REF}"]
    for pin, level in PINS.items():
        lines += held_pin(pin, level)
    lines += [loop.TOP] + loop.CORE_LOADS + [OPTIONS, ".control"] + control
    return lines


def full_supply_op(c):
    """The plain deck's operating point at full supply; a failure is the bench's failure."""
    save = " ".join(f"v({n})" for n in bias_nodes() + STATES)
    loop.run_deck(c, "op_full", deck(c, "op_full", None, ["op", f"write op_full.raw {save}"]))
    raw = loop.raw_of(c, "op_full")
    return "op_full", {n: float(raw[f"v({n})"][0]) for n in bias_nodes() + STATES}


def forward_checks(devices):
    """A well or body more than FORWARD_LIMIT below a p-type terminal, or above an n-type one, as stress checks."""
    out = []

    def v(node):
        return "0" if node == "0" else f"v({node})"

    for d in devices:
        n = {k: v(x) for k, x in d.nodes.items()}
        if d.model in spicelib.MOS_MODELS:
            kind = spicelib.MOS_MODELS[d.model][0]
            for a in "ds":
                if d.nodes[a] == d.nodes["b"]:
                    continue
                if kind == "p":
                    out.append((f"{n[a]}-{n['b']}", FORWARD_LIMIT, f"{d.path} {d.model} {a} to n-well forward"))
                else:
                    out.append((f"{n['b']}-{n[a]}", FORWARD_LIMIT, f"{d.path} {d.model} body to {a} forward"))
        else:
            out.append((f"{n['bn']}-{n['c']}", FORWARD_LIMIT, f"{d.path} {d.model} substrate to collector forward"))
    return [x for x in out if "v(" in x[0]]


def ramp_run(c, order, checks):
    name = f"ramp_{order}"
    tstop = T_SECOND + T_RAMP + T_SETTLE
    save = " ".join(f"v({n})" for n in ["vcc", "vdd"] + bias_nodes() + STATES)
    control = [f"tran {MAX_STEP / 5:.3e} {tstop:.4e} 0 {MAX_STEP:.3e}"] + spicelib.stress_control(checks) + [
        f"write {name}.raw time {save}", "rusage time totiter traniter tranpoints accept rejected"]
    first, second = ORDERS[order]
    say(f"{name}: {first} 0 to {T_RAMP * 1e6:.0f} us, {second} {T_SECOND * 1e6:.0f} to "
        f"{(T_SECOND + T_RAMP) * 1e6:.0f} us, settle to {tstop * 1e6:.0f} us")
    log = loop.run_deck(c, name, deck(c, name, order, control), progress=f"{name} run", every=1e-6)
    margin, worst = spicelib.stress_from_log(checks, log)
    return loop.raw_of(c, name), margin, worst, tstop, log


def failing(checks, log):
    """Every check past its limit, worst first."""
    peaks = dict(re.findall(r"^stress_(\d+) = (\S+)", log, re.M))
    over = [(float(peaks[str(k)]) - lim, f"{what} peak {float(peaks[str(k)]):.3f} V, limit {lim} V")
            for k, (_, lim, what) in enumerate(checks) if float(peaks[str(k)]) > lim]
    return [text for _, text in sorted(over, reverse=True)]


def in_range(c, order):
    """When the later supply's source reaches the low end of its range, so both supplies are within range."""
    rail = ORDERS[order][1]
    level = {"vcc": c.vcc, "vdd": c.vdd}[rail]
    return T_SECOND + T_RAMP * min(1.0, SUPPLY_MIN[rail] / level)


def osc_settle(raw, tstop):
    """The last time any of the oscillator's bias nodes stood more than SETTLE_TOL from its level at tstop."""
    t = raw["time"]
    last = {}
    for n in BIAS["vco"]:
        v = raw[f"v(xcore.xvco.{n})"]
        out = np.nonzero(np.abs(v - at(raw, f"xcore.xvco.{n}", tstop)) > SETTLE_TOL)[0]
        last[n] = t[min(out[-1] + 1, len(t) - 1)] if len(out) else 0.0
    node = max(last, key=last.get)
    return last[node], node


def at(raw, node, t):
    return float(np.interp(t, raw["time"], raw[f"v({node})"]))


def main():
    c = loop.Corner()
    loop.SLOTS = threading.BoundedSemaphore(1)
    stops = []
    try:
        say(f"corner {c.name}: vcc {c.vcc} V, vdd {c.vdd} V, the core whole with en low and the logic in reset")
        try:
            op_name, op = full_supply_op(c)
            say(f"full-supply operating point from {op_name}")
        except spicelib.SimError as e:
            op = None
            stops.append(f"full-supply operating point: {e}")
            say("the full-supply operating point failed: no bias_error_mv; the ramps still run")
        stress = loop.core_stress(c)
        forward = forward_checks(spicelib.kit_devices(open(c.netlist).read() + open(loop.CORE).read(), [loop.TOP]))
        say(f"{len(stress)} stress checks and {len(forward)} forward-bias checks")
        for order in ORDERS:
            checks_all = stress + forward
            try:
                raw, margin, worst, tstop, log = ramp_run(c, order, checks_all)
            except spicelib.SimError as e:
                stops.append(f"{order}: {e}")
                say(f"{order} stopped; the other order still runs")
                continue
            t_settle, last = osc_settle(raw, tstop)
            t_range = in_range(c, order)
            print(f"# {order}: both supplies within range at {t_range * 1e6:.3f} us; the oscillator's bias within "
                  f"{SETTLE_TOL * 1e3:.0f} mV of its end level from {t_settle * 1e6:.3f} us (last {last}), "
                  f"{(t_settle - t_range) * 1e6:.3f} us after")
            if op is not None:
                errors = {n: at(raw, n, tstop) - op[n] for n in bias_nodes()}
                print(f"# {order}: states at the end against the full-supply operating point")
                for n in STATES:
                    print(f"#   {n}: ramp {at(raw, n, tstop):.4f} V, full supply {op[n]:.4f} V")
                node = max(errors, key=lambda n: abs(errors[n]))
                print(f"# {order}: worst bias {node} {at(raw, node, tstop):.4f} V against {op[node]:.4f} V at full "
                      f"supply")
                for n in sorted(errors, key=lambda n: -abs(errors[n]))[:5]:
                    print(f"#   {n}: ramp {at(raw, n, tstop):.4f} V, full supply {op[n]:.4f} V")
                print(f"bias_error_mv = {abs(errors[node]) * 1e3:.3f}")
            drift = {n: at(raw, n, tstop) - at(raw, n, tstop - T_DRIFT) for n in bias_nodes()}
            moving = max(drift, key=lambda n: abs(drift[n]))
            print(f"# {order}: largest drift over the last {T_DRIFT * 1e6:.0f} us, {moving}")
            print(f"bias_drift_mv = {abs(drift[moving]) * 1e3:.3f}")
            print(f"stress_margin_v = {margin:.4f}")
            print(f"# {order}: worst stress {worst}")
            for text in failing(checks_all, log):
                print(f"#   {order}: {text}")
        for name, minutes in loop.COST:
            print(f"# cost: {name} {minutes:.2f} CPU minutes")
        print(f"cpu_min = {loop.cpu_min():.1f}", flush=True)
    except (spicelib.SimError, ValueError, KeyError) as e:
        sys.exit(f"ramp bench: {e}")
    if stops:
        sys.exit("ramp bench: " + "; ".join(stops))


if __name__ == "__main__":
    main()
