#!/usr/bin/env python3
"""Corner table of a sign-off run: corner_table.py [--corners A,B,...] VALUES_CSV [ROW ...]"""
import csv
import sys

CORNERS = ["typ", "slow", "slow_cold", "fast"]
args = sys.argv[1:]
if args[:1] == ["--corners"]:
    CORNERS = args[1].split(",")
    args = args[2:]
if not args:
    sys.exit("corner_table.py: no values.csv given")

# gather every value of a row at a corner (a bench may print one a reference)
rows = {}
units = {}
for r in csv.DictReader(open(args[0])):
    rows.setdefault(r["row"], {}).setdefault(r["where"], []).append(float(r["value"]))
    units[r["row"]] = r["unit"]


def cell(values):
    if not values:
        return "-"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


wanted = args[1:] or list(rows)
print("| row | unit | " + " | ".join(CORNERS) + " |")
print("|---|---|" + "---|" * len(CORNERS))
for name in wanted:
    vals = rows.get(name, {})
    print(f"| {name} | {units.get(name, '')} | " + " | ".join(cell(vals.get(c, [])) for c in CORNERS) + " |")
