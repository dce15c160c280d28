#!/usr/bin/env python3
"""Phase noise by source: plot_jitter.py PHASE_NOISE_CSV OUT_PNG STAMP"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_jitter.py PHASE_NOISE_CSV OUT_PNG STAMP")
    src, out, stamp = sys.argv[1:]

    # read the jitter bench's spectra
    with open(src) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    if len(rows) < 3 or "f_hz" not in rows[0] or "total" not in rows[0]:
        sys.exit(f"{src}: no phase-noise spectra in it")
    names = [k for k in rows[0] if k != "f_hz"]
    freq = [float(r["f_hz"]) for r in rows]
    print(f"plot: {len(names) - 1} sources over {len(rows)} offsets from {src}")

    # draw each source and the total
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for name in names:
        level = [float(r[name]) for r in rows]
        total = name == "total"
        ax.semilogx(freq, level, lw=1.8 if total else 1.0, color="k" if total else None,
                    label=name.replace("_", " "))
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"phase noise by source, an estimate (jitter bench, {stamp})", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main()
