"""grelock characterisation across corners and references"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import params  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
REFERENCES_MHZ = (300.0, 306.25, 312.5)
POWER_CYCLES = 4             # reference cycles of the power run after the release
T_HOLD = 1e-6                # the holdover's lost reference
R_RX, R_FB, R_LOGIC = 500.0, 6.25e3, 1000.0   # refrx's output inverters, the last divider's loads, a logic pin
C_VWIN_OUT = 10e-15          # a logic input on vwin's outputs


def reference_mhz(text):
    """One of the three references, given in MHz."""
    try:
        f = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a reference in MHz")
    for r in REFERENCES_MHZ:
        if abs(f - r) < 1e-6:
            return r
    raise ValueError(f"{text} MHz is not one of the references 300, 306.25 and 312.5")


def is_hardest(corner, fref_mhz):
    """True where the CI run's benches already run this corner at this reference."""
    if corner not in params.FREF_HZ:
        raise ValueError(f"no corner {corner!r}")
    return abs(params.FREF_HZ[corner] / 1e6 - reference_mhz(fref_mhz)) < 1e-6


def lock_phase_deg(ci_run, corner):
    """The model bench's measured lock phase at the corner's hardest reference in the CI run, else quadrature."""
    path = os.path.join(ci_run, "spec", "model", corner, "params.json")
    if not os.path.exists(path):
        return 90.0, "quadrature (no model run at the corner)"
    with open(path) as f:
        return float(json.load(f)["lock_phase_deg"]), f"the model bench's lock phase ({path})"


def stage_power(fref_text, ci_run):
    """Power per supply from grelock_core whole on transistors: the loop bench's own preset and pre-run at this
    reference, then one run released at the lock phase, read over its whole cycles from the second after release."""
    import loop
    c = loop.Corner()
    c.fref = reference_mhz(fref_text) * 1e6
    tref = 1 / c.fref
    loop.say(f"corner {c.name}, reference {c.fref / 1e6:.2f} MHz: power of grelock_core in lock")
    band, v_lock, kvco, _ = loop.transistor_preset(c)
    pre, nodesets = loop.core_prerun(c, band, v_lock, loop.T_REL + 0.5e-9)
    aim, source = lock_phase_deg(ci_run, c.name)
    loop.say(f"aim at {aim:.1f} deg, {source}")
    shift = loop.place_reference(c, pre, aim / 360 * tref)
    tstop = loop.T_REL + (POWER_CYCLES + 1.5) * tref
    loop.say(f"power run: 0 to {tstop * 1e9:.1f} ns")
    raw, _ = loop.core_run(c, "power", band, v_lock, tstop, shift=shift, t_pd_en=loop.T_REL, nodesets=nodesets)
    fig = loop.pair_run_figures(c, raw)
    lags = [x * c.fref * 360 for x in fig["lags"]]
    print(f"# run power: grelock_core whole on transistors (pd extracted), gear {loop.STEP * 1e12:.0f} ps, band {band}, "
          f"vctrl preset {v_lock:.4f} V, over {fig['judged'][0] * 1e9:.1f} to {fig['judged'][-1] * 1e9:.1f} ns")
    print(f"# lags of the judged cycles: {' '.join(f'{x:.1f}' for x in lags)} deg")
    print(f"band = {band}")
    print(f"counts_ok = {int(fig['counts']['ok'])}")
    print(f"power_vcc_mw = {fig['p_vcc']:.3f}")
    print(f"power_vdd_mw = {fig['p_vdd']:.3f}")
    print(f"power_mw = {fig['p_vcc'] + fig['p_vdd']:.3f}")
    loop.report_cost()


def stage_coldstart(ci_run, out):
    """Cold start from the logic's own run on the model at the references that the CI run's model bench does not
    start from: each corner's parameters from that run, taken at the reference."""
    import re
    import subprocess
    for corner in CORNERS:
        plant = os.path.join(ci_run, "spec", "model", corner, "params.json")
        if not os.path.exists(plant):
            raise OSError(f"no model run at {corner} in {ci_run}")
        p = params.load(plant)
        for fref in REFERENCES_MHZ:
            if is_hardest(corner, fref):
                continue
            case = os.path.abspath(os.path.join(out, f"coldstart_{corner}_{fref:g}"))
            os.makedirs(case, exist_ok=True)
            q = params.at_reference(p, fref * 1e6)
            q["generated_by"] = f"benches/characterise.py coldstart from {plant} at {fref:g} MHz"
            params.save(q, os.path.join(case, "params.json"))
            print(f"# coldstart at {corner}, {fref:g} MHz: band {q['lock_band']}", flush=True)
            run = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "logic", "run.py"), "--scenario",
                                  "coldstart", "--params", os.path.join(case, "params.json")], cwd=ROOT,
                                 capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": case})
            with open(os.path.join(case, "coldstart.log"), "w") as f:
                f.write(run.stdout + run.stderr)
            m = re.search(r"^coldstart_us = (\S+)", run.stdout, re.M)
            if run.returncode != 0 or not m:
                print(f"# coldstart at {corner}, {fref:g} MHz failed (exit {run.returncode}): {case}/coldstart.log")
                continue
            print(f"coldstart_us {corner} {fref:g} = {float(m.group(1)):.3f}", flush=True)


def model_point(ci_run, corner):
    """The model bench's lock band, lock voltage, Kvco and reference at the corner's hardest reference."""
    path = os.path.join(ci_run, "spec", "model", corner, "params.json")
    if not os.path.exists(path):
        raise OSError(f"no model run at {corner} in {ci_run}")
    p = params.load(path)
    return p, path


def holdover_deck(c, v_lock, c_vco, fb_high):
    """The detector off and the filter with vctrl's loads, started at the lock voltage, over T_HOLD: the reference
    stopped low at refrx's outputs, the divider chain held in reset at its fixed state, pd_en and hold low."""
    fb = (params.FB_CM + params.FB_SWING, params.FB_CM - params.FB_SWING)
    if not fb_high:
        fb = fb[::-1]
    route = params.route_capacitance
    return [
        # drive the detector's inputs through their sources' resistances
        "vsrp srp 0 0", f"vsrn srn 0 {c.vdd}", f"vsfp sfp 0 {fb[0]}", f"vsfn sfn 0 {fb[1]}",
        "vsen sen 0 0", "vshold shold 0 0", f"vswen swen 0 {c.vdd}",
        f"rrp srp ref_p {R_RX}", f"rrn srn ref_n {R_RX}", f"rfp sfp fb_p {R_FB}", f"rfn sfn fb_n {R_FB}",
        f"ren sen en {R_LOGIC}", f"rhold shold hold {R_LOGIC}", f"rwen swen wen {R_LOGIC}",
        # hold the loop's charge
        "xpd ref_p ref_n fb_p fb_n en icp vdd vcc 0 pd",
        "xlpf icp vctrl hold vcc 0 lpf",
        "xvwin vctrl wen lo hi vdd vcc 0 vwin",
        f"clo lo 0 {C_VWIN_OUT}", f"chi hi 0 {C_VWIN_OUT}",
        f"cl_icp icp 0 {route('icp'):.4e}",
        f"cl_vctrl vctrl 0 {route('vctrl') + c_vco:.4e}",
        f".ic v(vctrl)={v_lock:.5f} v(icp)={v_lock:.5f} v(xlpf.c1t)={v_lock:.5f}",
        ".options method=gear rshunt=1e12",
        ".control",
        f"tran 1e-9 {T_HOLD:.3e} 0 10e-9",
        "let dv = v(vctrl)[length(v(vctrl))-1]-v(vctrl)[0]",
        "let dv1 = v(xlpf.c1t)[length(v(vctrl))-1]-v(xlpf.c1t)[0]",
        "echo vctrl_move_v = $&dv",
        "echo c1_move_v = $&dv1",
        ".endc"]


def vco_draw_deck(c, band, v_lock):
    """The oscillator's DC current from vctrl at the lock voltage, at its operating point."""
    return [f"ven en 0 {c.vdd}"] + [f"vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}" for k in range(4)] + [
        f"vct vctrl 0 {v_lock:.5f}", params.VCO,
        "cl_op out_p 0 40f", "cl_on out_n 0 40f", "cl_bp buf_p 0 30f", "cl_bn buf_n 0 30f",
        ".options rshunt=1e12", ".control", "op", "let ivct = -i(vct)", "echo ivct_a = $&ivct", ".endc"]


def drift_ppm(dv_v, kvco_hz_per_v, f_out_hz):
    """Output frequency drift in ppm from a move of vctrl through the oscillator's gain."""
    if not (kvco_hz_per_v > 0 and f_out_hz > 0):
        raise ValueError(f"Kvco and the output frequency must be positive, not {kvco_hz_per_v} and {f_out_hz}")
    if not np.isfinite(dv_v):
        raise ValueError("the vctrl move is not a number")
    return dv_v * kvco_hz_per_v / f_out_hz * 1e6


def stage_holdover(ci_run):
    import re
    from concurrent.futures import ThreadPoolExecutor
    c = params.Corner(os.environ["SIGNOFF_DIR"])
    p, path = model_point(ci_run, c.name)
    v_lock, kvco, band, fref = p["vctrl_lock_v"], p["kvco_hz_per_v"], p["lock_band"], p["fref_hz"]
    print(f"# corner {c.name}: lock at {v_lock:.4f} V on band {band}, Kvco {kvco / 1e6:.1f} MHz/V at "
          f"{fref / 1e6:.2f} MHz (model bench, {path})", flush=True)

    # run both states of the detector's XOR and the oscillator's draw side by side
    def one(state):
        name = f"holdover_fb{'high' if state else 'low'}"
        log = params.run_deck(c, name, holdover_deck(c, v_lock, p["c_vco_f"], state), "grelock holdover")
        return {k: float(re.search(rf"^{k}_v = (\S+)", log, re.M).group(1)) for k in ("vctrl_move", "c1_move")}

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(one, (True, False)))
    log = params.run_deck(c, "vco_draw", vco_draw_deck(c, band, v_lock), "grelock holdover")
    i_vco = float(re.search(r"^ivct_a = (\S+)", log, re.M).group(1))

    # the oscillator's draw on the filter's whole capacitance
    c_total = p["c1_f"] + p["c2_f"] + p["c3_f"]
    dv_vco = -i_vco * T_HOLD / c_total
    worst = max(runs, key=lambda r: abs(r["vctrl_move"]))
    dv = worst["vctrl_move"] + dv_vco
    f_out = params.N * fref
    for r, tag in zip(runs, ("fbhigh", "fblow")):
        print(f"vctrl_move_uv_{tag} = {r['vctrl_move'] * 1e6:.2f}")
        print(f"c1_move_uv_{tag} = {r['c1_move'] * 1e6:.2f}")
    print(f"vco_draw_na = {i_vco * 1e9:.4f}")
    print(f"vco_move_uv = {dv_vco * 1e6:.2f}")
    print(f"holdover_move_uv = {dv * 1e6:.2f}")
    print(f"holdover_ppm = {drift_ppm(dv, kvco, f_out):.3f}")


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else ""
    if stage == "hardest":
        sys.exit(0 if is_hardest(sys.argv[2], sys.argv[3]) else 1)
    if stage == "coldstart":
        stage_coldstart(sys.argv[2], sys.argv[3])
        return
    if stage == "holdover":
        try:
            stage_holdover(sys.argv[2])
        except (ValueError, OSError, AttributeError) as e:
            sys.exit(f"characterise: {e}")
        return
    if stage == "power":
        try:
            stage_power(sys.argv[2], sys.argv[3])
        except (ValueError, OSError) as e:
            sys.exit(f"characterise: {e}")
        return
    sys.exit(f"characterise: unknown stage {stage!r}")


if __name__ == "__main__":
    main()
