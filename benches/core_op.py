"""grelock core_op bench: the whole core's operating point from the plain deck"""
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import spicelib  # noqa: E402
from model import params  # noqa: E402

REFERENCES = (300e6, 306.25e6, 312.5e6)
LEVELS = ("low", "high")     # the reference's level at the operating point
VMID_SHARE = 0.48            # hold level of vctrl, as a share of vcc
WORKERS = 2                  # ngspice runs at once
OPTRAN = "optran 1 1 1 1n 10n 0"    # first iteration, gmin and source stepping, then at most 10 ns of transient

say = loop.say


def vco_runs(c):
    """The oscillator alone in the loop decks' method and step, each band and vctrl run once."""
    cache = {}
    lock = threading.Lock()

    def frequency(band, vctrl):
        key = (band, round(vctrl, 4))
        with lock:
            if key in cache:
                return cache[key]
        f = loop.gear_band_run(c, band, vctrl, f"gband{band}_{vctrl * 1e3:.0f}mv")
        with lock:
            cache[key] = f
        return f
    return frequency


def presets(c, frequency):
    """Each reference's lock band by the logic's search at vmid, its lock voltage from a secant step, and each
    neighbouring band at its own voltage for the same output (from the lock band's gain), within 0.3 to 2.2 V."""
    vmid = VMID_SHARE * c.vcc
    cases = []
    for fref in REFERENCES:
        target = loop.N * fref
        band, _ = params.band_search(target, lambda b: frequency(b, vmid), say)
        f0 = frequency(band, vmid)
        v2 = vmid + (loop.DV_KVCO if f0 < target else -loop.DV_KVCO)
        kvco = (frequency(band, v2) - f0) / (v2 - vmid)
        v_lock = float(np.clip(vmid + (target - f0) / kvco, 0.3, 2.2))
        say(f"reference {fref / 1e6:.2f} MHz: band {band}, lock near {v_lock:.3f} V (Kvco {kvco / 1e6:.0f} MHz/V)")
        cases.append((fref, band, v_lock))
        for nb in (band - 1, band + 1):
            if 0 <= nb <= 15:
                v_nb = float(np.clip(vmid + (target - frequency(nb, vmid)) / kvco, 0.3, 2.2))
                cases.append((fref, nb, v_nb))
    return cases


def reference_at(c, level):
    """The loop decks' reference, delayed a quarter cycle so that it starts at its low or high level."""
    quarter = 0.25 / c.fref
    return loop.reference(c, "ref_in", delay=quarter if level == "low" else -quarter)


def case_deck(c, name, band, v_lock, level):
    lines = loop.core_deck(c, name, band, v_lock, 2 * loop.STEP)
    k = next(i for i, l in enumerate(lines) if l.startswith("bref "))
    lines[k:k + 2] = reference_at(c, level)

    # drop the loop decks' receiver nodeset and their gmin at fast: this deck is the plain one
    lines = [l for l in lines if not l.startswith(".nodeset") and not l.startswith(".options gmin")]

    # bound the transient operating point by its step count
    # Its default 10 us at 100 ns ran on past 30 minutes at fast, where the oscillator starts in it; 10 ns ends a
    # failing case in about a minute, and a case that needs a longer transient counts as failed.
    k = lines.index(".control")
    lines.insert(k + 1, OPTRAN)
    return lines


def trouble(text):
    return sorted(set(re.findall(r"trouble with (?:node )?[\"']?([^\s\"']+)", text, re.I)))


def solve(c, fref, band, v_lock, level):
    cc = loop.Corner.__new__(loop.Corner)
    cc.__dict__.update(c.__dict__)
    cc.fref = fref
    name = f"op_{fref / 1e6:.2f}".replace(".", "p") + f"_b{band}_{level}"
    try:
        loop.run_deck(cc, name, case_deck(cc, name, band, v_lock, level))
        return name, None
    except spicelib.SimError as e:
        log = os.path.join(c.dir, f"{name}.sp.log")
        text = open(log, errors="replace").read() if os.path.exists(log) else ""
        nodes = trouble(text)
        return name, "trouble with " + ", ".join(nodes) if nodes else str(e).split(";")[0]


def run(c):
    loop.SLOTS = threading.BoundedSemaphore(WORKERS)
    say(f"corner {c.name}: the lock bands and voltages from the oscillator's own runs (gear {loop.STEP * 1e12:.0f} ps)")
    cases = presets(c, vco_runs(c))
    runs = [(fref, band, v, level) for fref, band, v in cases for level in LEVELS]
    say(f"{len(runs)} operating points of grelock_core, plain deck")
    failures = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for (fref, band, v, level), (name, why) in zip(runs, pool.map(lambda r: solve(c, *r), runs)):
            case = f"{fref / 1e6:.2f} MHz, band {band}, vctrl {v:.3f} V, reference {level}"
            if why is None:
                say(f"{case}: converged ({name})")
            else:
                failures += 1
                print(f"# FAILED {case}: {why} ({name}.sp.log)", flush=True)
    loop.report_cost()
    print(f"failures = {failures}")


def main():
    c = loop.Corner()
    try:
        run(c)
    except (spicelib.SimError, ValueError) as e:
        sys.exit(f"core_op bench: {e}")


if __name__ == "__main__":
    main()
