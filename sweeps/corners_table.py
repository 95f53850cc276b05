"""Writes docs/corners.md: the crossings table from a `make crossings` run (build/crossings/spec/values.csv).

Usage: python3 sweeps/corners_table.py build/crossings/spec/values.csv "RUN DESCRIPTION" > docs/corners.md
The run description names the run (date, commit or working tree, netlists) and is printed as given.
"""
import csv
import sys

CORNERS = [
    ("ss_lowrc_1v62_cold", "ss devices, low res and cap, 1.62 V, -10 C"),
    ("ss_lowrc_1v98_cold", "ss devices, low res and cap, 1.98 V, -10 C"),
    ("ff_highrc_1v62_hot", "ff devices, high res and cap, 1.62 V, 70 C"),
    ("ff_highrc_1v98_hot", "ff devices, high res and cap, 1.98 V, 70 C"),
    ("ff_1v62_hot", "ff devices, low res and cap, 1.62 V, 70 C"),
    ("ff_1v62_cold", "ff devices, low res and cap, 1.62 V, -10 C"),
    ("ss_1v98_cold", "ss devices, high res and cap, 1.98 V, -10 C"),
    ("ss_1v98_hot", "ss devices, high res and cap, 1.98 V, 70 C"),
]
# Row, limit as the configuration states it, and the figure's unit (sweeps/crossings.toml).
ROWS = [
    ("bias_start", "<= 50", "us"), ("ota1_gain", ">= 60", "dB"), ("ota1_gain_swing", ">= 60", "dB"),
    ("ota1_pm", ">= 60", "deg"), ("ota1_cm_pm", ">= 45", "deg"), ("ota2_pm", ">= 60", "deg"),
    ("ota2_cm_pm", ">= 45", "deg"), ("switch_ron", "<= 20", "kohm"),
    ("comp_decision", "<= 50", "ns"), ("nonoverlap_min", ">= 10", "ns"),
    ("nonoverlap_max", "<= 60", "ns"), ("delayed_lag", ">= 5", "ns"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    values = {}
    with open(sys.argv[1], newline="") as f:
        for r in csv.DictReader(f):
            values[(r["row"], r["where"])] = (float(r["value"]), r["netlist"])
    missing = [(row, c) for row, _, _ in ROWS for c, _ in CORNERS if (row, c) not in values]
    if missing:
        sys.exit("corners_table: no value for %s" % ", ".join("%s at %s" % m for m in missing))
    out = ["# Crossing corners", "",
           "Written by sweeps/corners_table.py from the values of one `make crossings` run "
           "(sweeps/crossings.toml): " + sys.argv[2], "",
           "Each block's shortest bench at the corners that the specification's ranges (1.62 to 1.98 V, "
           "-10 to 70 C) allow but the five sign-off corners don't visit. Figures are from the **schematic** "
           "(xschem leaves, kit models, reltol 1e-4). Phase margins at 76.3 deg are the port method's floor "
           "(design review DR-2), not measurements.", "",
           "| corner | what |", "|---|---|"]
    out += ["| %s | %s |" % c for c in CORNERS]
    out += ["", "| row | limit | " + " | ".join(c for c, _ in CORNERS) + " | state |",
            "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, limit, unit in ROWS:
        vals = [values[(row, c)][0] for c, _ in CORNERS]
        bound = float(limit.split()[1])
        ok = all(v <= bound for v in vals) if limit.startswith("<=") else all(v >= bound for v in vals)
        out.append("| %s (%s) | %s | %s | %s |" % (row, unit, limit, " | ".join("%.4g" % v for v in vals),
                                                   "met" if ok else "missed"))
    print("\n".join(out))


if __name__ == "__main__":
    main()
