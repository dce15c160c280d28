# Logic bench: every cocotb scenario on Icarus, or the cold start alone
import argparse
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCENARIOS = ["reset_x", "coldstart", "ref_loss", "relock_holdover", "relock_search", "temp_ramp", "slow_slip",
             "far_280", "far_330", "half_rate", "beyond_low", "beyond_high", "edge_300", "edge_312",
             "slip_loss", "en_regs", "rst_mid_search", "en_low_start",
             "nearest_neighbour", "nearest_trial", "slip_fast", "slip_slow", "aperture"]


def outcome(xml):
    """pass, fail, or None when the simulator ran no test."""
    if not xml.exists():
        return None
    cases = ET.parse(xml).getroot().iter("testcase")
    results = ["fail" if case.find("failure") is not None or case.find("error") is not None else "pass"
               for case in cases]
    return results[0] if len(results) == 1 else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--scenario", help="one scenario")
    ap.add_argument("--params", help="the model's parameter file")
    args = ap.parse_args()

    # build under the run folder or build/
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
    build.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("HOME"):
        os.environ["HOME"] = str(build)
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="grelock_logic",
                 build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=build / "build.log")

    params = Path(args.params or ROOT / "tests" / "cases" / "plant_typ.json").resolve()
    figures = build / "figures.txt"
    figures.unlink(missing_ok=True)
    sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]
    # rewrite asserts in the tests only: rewriting every import made scipy's take 12 s
    env = {"LOGIC_PARAMS": str(params), "LOGIC_OUT": str(figures), "COCOTB_REWRITE_ASSERTION_FILES": "test_*.py",
           "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

    # run each scenario in its own simulation
    names = [args.scenario] if args.scenario else SCENARIOS
    failures, broken = 0, 0
    for name in names:
        xml = build / f"{name}.xml"
        xml.unlink(missing_ok=True)
        runner.test(test_module="test_logic", hdl_toplevel="grelock_logic", testcase=name, seed=1,
                    test_dir=ROOT / "tests" / "logic", build_dir=build, extra_env=env,
                    results_xml=str(xml), log_file=build / f"{name}.log")
        result = outcome(xml)
        if result is None:
            broken += 1
            result = "not run (simulator)"
        if result != "pass":
            failures += 1
        print(f"# {name}: {result}", flush=True)

    # print the figures
    lines = figures.read_text().splitlines() if figures.exists() else []
    for line in lines:
        print(line)
    if args.scenario:
        if failures or not lines:
            sys.exit(1)
        return
    print(f"scenario_failures = {failures}")
    if broken:
        sys.exit(2)


if __name__ == "__main__":
    main()
