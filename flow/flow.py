"""grelock logic through the OpenROAD flow"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# FLOW_CORES caps the flow and DRC where the machine is shared
CORES = int(os.environ.get("FLOW_CORES", "3"))


def worst_slack(text, kind):
    """The value of OpenSTA's 'worst slack max|min X' line, exactly one in the text."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    slack = float(found[0])
    if not math.isfinite(slack):
        raise ValueError(f"worst slack {kind} is {found[0]}: no constrained path")
    return slack


def worst(values):
    if not values:
        raise ValueError("no slack to compare")
    return min(values)


def total_power(text):
    """Total power (W) from OpenSTA's report_power, exactly one table in the text."""
    found = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one power total, found {len(found)}")
    return float(found[0])


def drc_count(path):
    """Number of items in a KLayout report database."""
    root = ElementTree.parse(path).getroot()
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path} is not a KLayout report database")
    return len(items.findall("item"))


def design_area(text):
    """Area (um2) and utilisation (%) from OpenROAD's report_design_area."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization", text, re.M)
    if not found:
        raise ValueError("no design area line")
    area, util = found[-1]
    return float(area), float(util)


def cell_count(text):
    """Standard cells without fill, and their area (um2), from the last cell type report."""
    reports = text.split("Cell type report:")
    if len(reports) < 2:
        raise ValueError("no cell type report")
    rows = dict((name.strip(), (int(count), float(area)))
                for name, count, area in re.findall(r"^\s+(\S[^\d\n]*?)\s+(\d+)\s+([\d.]+)\s*$", reports[-1], re.M))
    if "Total" not in rows:
        raise ValueError("no total in the cell type report")
    fill = rows.get("Fill cell", (0, 0.0))
    return rows["Total"][0] - fill[0], rows["Total"][1] - fill[1]


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-3000:])
        sys.exit(f"failed: {' '.join(map(str, command))} (log {log})")


def main():
    out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kpy = os.environ.get("PYTHON_EXE", "python3")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    # Yosys's abc hangs with a dumb terminal and a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm", FLOW_HOME=str(flow_home))
    results = out / "results/ihp-sg13g2/grelock_logic/base"
    started = time.time()
    print(f"# flow: {ROOT / 'rtl'} on ihp-sg13g2 in {out}", flush=True)

    # synthesis to final GDS, one stage at a time
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={out}", f"NUM_CORES={CORES}"]
    for step in STEPS:
        t0 = time.time()
        run(make + [step], out / f"make_{step}.log", env)
        print(f"# {step}: done in {time.time() - t0:.0f} s", flush=True)

    # figures of the design
    report = (out / "logs/ihp-sg13g2/grelock_logic/base/6_report.log").read_text()
    area, util = design_area(report)
    cells, cell_area = cell_count(report)
    print(f"# {cells} standard cells of {cell_area:.0f} um2 without fill, design area {area:.0f} um2 at {util:.0f}% "
          f"of the core", flush=True)

    # timing at each corner loaded alone
    setups, holds = [], []
    for corner, lib in CORNERS.items():
        sta_env = dict(env, GRELOCK_ODB=str(results / "6_final.odb"), GRELOCK_SPEF=str(results / "6_final.spef"),
                       GRELOCK_SDC=str(FLOW / "constraint.sdc"),
                       GRELOCK_LIB=str(flow_home / "platforms/ihp-sg13g2/lib" / lib))
        log = out / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "sta_corner.tcl")], log, sta_env)
        text = log.read_text()
        setup, hold = worst_slack(text, "max"), worst_slack(text, "min")
        setups.append(setup)
        holds.append(hold)
        power = total_power(text) * 1e3
        print(f"# sta {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, power {power:.2f} mW (OpenSTA's default "
              f"activity)", flush=True)

    # kit DRC; ihp-sg13g2's pins are already on the deck's pin datatype (2)
    t0 = time.time()
    gds = results / "6_final.gds"
    drc_dir = out / "drc"
    drc_dir.mkdir()
    deck = pdk_root / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    drc = subprocess.run([kpy, str(deck), f"--path={gds}", f"--mp={CORES}", f"--run_dir={drc_dir}",
                          "--topcell=grelock_logic", "--no_density"],
                         stdout=open(out / "drc.log", "w"), stderr=subprocess.STDOUT, env=env)
    databases = sorted(drc_dir.glob("*.lyrdb"))
    if len(databases) != 1:
        sys.exit(f"failed: expected one DRC report in {drc_dir}, found {len(databases)} (exit {drc.returncode})")
    violations = drc_count(databases[0])
    if violations == 0 and drc.returncode != 0:
        sys.exit(f"failed: the DRC deck exited with {drc.returncode} and a clean report (log {out / 'drc.log'})")
    print(f"# drc: {violations} violations in {databases[0].name} (deck exit {drc.returncode}), {time.time() - t0:.0f} s",
          flush=True)

    # global density alone, printed and not counted: the kit's filler fills inside the chip's seal ring, so the
    # bare block's density is judged on the chip
    density_dir = out / "drc_density"
    density_dir.mkdir()
    subprocess.run([kpy, str(deck), f"--path={gds}", f"--run_dir={density_dir}", "--topcell=grelock_logic",
                    "--density_only"], stdout=open(out / "drc_density.log", "w"), stderr=subprocess.STDOUT, env=env)
    density = sorted(density_dir.glob("*.lyrdb"))
    density_count = drc_count(density[0]) if len(density) == 1 else "no report"
    print(f"# note: the global density rules (AFil.g, GFil.g, M1.j to M5.j) are left out of drc_violations; the bare "
          f"block reads {density_count} of them, and the chip's fill inside its seal ring must meet them", flush=True)
    print("# note: the flow's make lvs fails as installed, so no LVS is claimed", flush=True)
    print(f"# flow: {time.time() - started:.0f} s in all", flush=True)

    print(f"setup_slack_ns = {worst(setups):.3f}")
    print(f"hold_slack_ns = {worst(holds):.3f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    main()
