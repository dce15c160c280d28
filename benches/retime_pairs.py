# retime's stress pairs for the release deck
import os
import re
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "xrt ref_e pd_en_req hold_req fb_rst_req pd_en hold fb_rst vdd 0 retime"


def pair_words(netlist_text):
    """One ngspice expression for each distinct pair of terminals of retime's devices that stress_checks judges
    against the lv limit (substrate and well checks left out), sorted."""
    words = set()
    for expr, _, _ in spicelib.stress_checks(spicelib.kit_devices(netlist_text, [TOP])):
        m = re.fullmatch(r"abs\((\S+?)-(\S+)\)", expr)
        if not m:
            continue
        a, b = sorted((m.group(1), m.group(2)), key=lambda z: (z == "0", z))
        if a != b:
            words.add(f"abs({a})" if b == "0" else f"abs({a}-{b})")
    return sorted(words)


def foreach_lines(words):
    """The deck's foreach line and its continuations."""
    lines = textwrap.wrap(" ".join(words), 116)
    return ["  foreach e " + lines[0]] + ["+ " + x for x in lines[1:]]


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "blocks", "retime.spice")
    print("\n".join(foreach_lines(pair_words(open(netlist).read()))))


if __name__ == "__main__":
    main()
