"""Check the detector's wires and cuts, as layout/pd.tcl recorded them, against the kit's current-density limits."""
import csv
import sys

# The detector's unit current I at the fast corner, where it is largest (0.59 mA in pd_quad), mA
I_MA = 0.6

# Nets whose mean current exceeds 0.2 mA: each must have its wires and cuts recorded
CHECKED = ("so", "so2", "icp", "es", "es2", "er", "er2", "vq", "sq", "vbr", "hc", "tc", "gnd", "vcc", "vdd")

# SG13G2 Process Specification, section 2.15 Maximum Current Densities (11 years at 105 C):
# per um of width above a narrow range, a fixed current within it, and per cut
WIDE_MA_PER_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "m6": 15.0}
NARROW = {"m1": (0.36, 0.36), "m2": (0.3, 0.6), "m3": (0.3, 0.6), "m4": (0.3, 0.6), "m5": (0.3, 0.6)}
CUT_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "via5": 1.4}
MARGIN = 1.5


def limit_ma(kind, layer, size):
    """The current one wire (size: width in um) or one via site (size: cuts) may carry, margin taken."""
    if kind == "cut":
        return CUT_MA[layer] * size / MARGIN
    up_to, fixed = NARROW.get(layer, (0.0, 0.0))
    return (fixed if size <= up_to else WIDE_MA_PER_UM[layer] * size) / MARGIN


def read(path):
    """The records (net, current in units of I, kind, layer, size); a missing, empty or garbled file raises."""
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise ValueError(f"{path}: no records")
    out = []
    for n, row in enumerate(rows, 2):
        try:
            current, size = float(row["current_i"]), float(row["size"])
            net, kind, layer = row["net"], row["kind"], row["layer"]
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}:{n}: garbled record {row}") from error
        known = CUT_MA if kind == "cut" else WIDE_MA_PER_UM if kind == "wire" else {}
        if layer not in known or not net or not 0 < current <= 10 or size <= 0:
            raise ValueError(f"{path}:{n}: garbled record {row}")
        out.append((net, current, kind, layer, size))
    return out


def check(records):
    """Each net's weakest wire and weakest cut site as (net, kind, layer, size, carried mA, limit mA), and the
    checked nets that have no record."""
    worst = {}
    for net, current, kind, layer, size in records:
        carried, limit = current * I_MA, limit_ma(kind, layer, size)
        key = (net, kind)
        if key not in worst or carried / limit > worst[key][4] / worst[key][5]:
            worst[key] = (net, kind, layer, size, carried, limit)
    missing = [net for net in CHECKED if (net, "wire") not in worst and (net, "cut") not in worst]
    return [worst[key] for key in sorted(worst)], missing


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/layout/wires.csv"
    print(f"density: reading {path}")
    try:
        rows, missing = check(read(path))
    except (OSError, ValueError) as error:
        print(f"density: {error}")
        return 2
    print(f"{'net':5} {'element':7} {'layer':5} {'size':>10} {'carried mA':>10} {'limit mA':>8}  verdict")
    failed = 0
    for net, kind, layer, size, carried, limit in rows:
        ok = carried <= limit
        failed += not ok
        shown = f"{size:g} cuts" if kind == "cut" else f"{size:g} um"
        print(f"{net:5} {kind:7} {layer:5} {shown:>10} {carried:10.3f} {limit:8.3f}  {'ok' if ok else 'OVER'}")
    for net in missing:
        print(f"{net:5} nothing recorded  MISSING")
    if failed or missing:
        print(f"density: {failed} over the limit, {len(missing)} checked nets not recorded")
        return 1
    print(f"density: every wire and cut within the limits with a margin of {MARGIN}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
