"""grelock characterisation across corners and references"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import params  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
REFERENCES_MHZ = (300.0, 306.25, 312.5)
POWER_CYCLES = 4             # reference cycles of the power run after the release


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


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else ""
    if stage == "hardest":
        sys.exit(0 if is_hardest(sys.argv[2], sys.argv[3]) else 1)
    if stage == "coldstart":
        stage_coldstart(sys.argv[2], sys.argv[3])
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
