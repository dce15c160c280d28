# The release deck's node set from a neighbouring corner's operating point
import re
import sys

# sources and the nets they fix, which take no node set
DRIVEN = {"vdd", "vcc", "ref_src", "ref_in", "in_p", "in_n", "src_p", "src_n", "vb",
          "pd_en_src", "hold_src", "fb_rst_src", "pd_en_req", "hold_req", "fb_rst_req"}
VCC_NODES = ("xd1.", "xlpf.")
VCC_NETS = {"vctrl", "icp"}


def node_voltages(text):
    """The node voltages of an ngspice 'print all' of an operating point, without the devices' internal nodes."""
    nodes = []
    for name, value in re.findall(r"^([a-z_0-9.]+) = (\S+)$", text, re.M):
        if name.endswith("#branch") or name in DRIVEN or re.search(r"\.(dt|s1|1|2)$", name):
            continue
        nodes.append((name, float(value)))
    if not nodes:
        raise ValueError("no node voltages in the operating point")
    return nodes


def term(name, volts, vdd, vcc):
    """One node's start: a thermal node as it is, every other node as a fraction of its own supply."""
    if name.endswith(".t"):
        return f"v({name})={volts:.3f}" if abs(volts) >= 0.0005 else f"v({name})=0"
    supply, level = ("vcc", vcc) if name.startswith(VCC_NODES) or name in VCC_NETS else ("vdd", vdd)
    fraction = volts / level
    if abs(fraction) < 0.005:
        return f"v({name})=0"
    if abs(fraction - 1) < 0.005:
        return f"v({name})={{{supply}}}"
    return f"v({name})={{{fraction:.3f}*{supply}}}"


def nodeset_lines(text, vdd, vcc, per_line=5):
    terms = [term(n, v, vdd, vcc) for n, v in node_voltages(text)]
    return [".nodeset " + " ".join(terms[k:k + per_line]) for k in range(0, len(terms), per_line)]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: release_nodesets.py PRINT_ALL_FILE VDD VCC")
    print("\n".join(nodeset_lines(open(sys.argv[1]).read(), float(sys.argv[2]), float(sys.argv[3]))))


if __name__ == "__main__":
    main()
