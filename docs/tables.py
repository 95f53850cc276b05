"""Results table of README.md and docs/datasheet.md, written from one sign-off run's figures.

    python3 docs/tables.py RUN_DIR INTEG1_RUN_DIR "label of the run" README.md docs/datasheet.md

RUN_DIR is a `signoff run signoff/pulsdm.toml` output folder (spec/values.csv, report.json), INTEG1_RUN_DIR the one of
signoff/integ1.toml. The table replaces the text between the markers <!-- results:begin --> and
<!-- results:end --> in each file named, so that the README and the datasheet carry the same figures. Every cell is
a figure of values.csv; the state column is signoff's verdict for the row (report.json), and the source column
says what was simulated. Nothing here is typed in by hand but the words of the source column.
"""
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TRANSISTORS = "transistors: integ1 extracted (C), other leaves schematic"
SOURCE = {
    "model": "model; parameters from block simulations at the corner (integ1 extracted, others schematic)",
    "agreement": "model against " + TRANSISTORS,
    "logic_bench": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow": "routed layout of the sequencer (ORFS, sky130hd), OpenSTA",
}
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def rows_of(config):
    """[[spec]] rows of a configuration and what it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def fmt(v):
    return f"{v:.4g}"


def cells(values, row, corner):
    """The row's figures at one corner: one value, a swept list, or the range over mismatch samples."""
    got = [(w, v) for (r, w, v) in values if r == row and w.split()[0] == corner]
    if not got:
        return ""
    if len(got) == 1:
        return fmt(got[0][1])
    if all("sample" in w for w, _ in got):
        vs = [v for _, v in got]
        return f"{fmt(min(vs))} to {fmt(max(vs))} ({len(vs)} samples)"
    return ", ".join(f"{fmt(v)} ({' '.join(w.split()[1:])})" for w, v in got)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    text = " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")
    return text + (" (stretch)" if spec.get("stretch") else "")


def read_values(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    with open(path) as f:
        return [(r["row"], r["where"], float(r["value"])) for r in csv.DictReader(f)]


def states(run):
    report = json.loads((pathlib.Path(run) / "report.json").read_text())
    out = {}
    for item in report["checks"]["spec"]["items"]:
        state = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if item.get("pending"):
            state += " (pending: see signoff/pending)"
        out[item["name"]] = state
    return out, report["verdict"]


def table(run, integ1_run, label):
    values, (state, verdict) = read_values(run), states(run)
    ivalues, (istate, iverdict) = read_values(integ1_run), states(integ1_run)
    lines = [f"Figures of {label}: signoff/pulsdm.toml ended SIGNOFF {verdict}, signoff/integ1.toml SIGNOFF {iverdict}. "
             "Written by docs/tables.py from those runs' spec/values.csv and report.json.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | from | state |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in rows_of("signoff/pulsdm.toml"):
        name, bench = spec["name"], spec["figure"].split(".")[0]
        lines.append(f"| {name}: {spec.get('about', '')} | {limit_text(spec)} | "
                     + " | ".join(cells(values, name, c) for c in CORNERS)
                     + f" | {SOURCE.get(bench, TRANSISTORS)} | {state.get(name, 'not run')} |")
    for spec in rows_of("signoff/integ1.toml"):
        name = spec["name"]
        lines.append(f"| {name} (signoff/integ1.toml): {spec.get('about', '')} | {limit_text(spec)} | "
                     + " | ".join(cells(ivalues, name, c) for c in CORNERS)
                     + f" | integ1 extracted (C) in its bench | {istate.get(name, 'not run')} |")
    return "\n".join(lines)


def main():
    run, integ1_run, label, *files = sys.argv[1:]
    text = table(run, integ1_run, label)
    for f in files:
        p = pathlib.Path(f)
        doc = p.read_text()
        if doc.count(BEGIN) != 1 or doc.count(END) != 1:
            sys.exit(f"{f}: needs one {BEGIN} and one {END}")
        doc = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: f"{BEGIN}\n{text}\n{END}", doc, flags=re.S)
        p.write_text(doc)
        print(f"tables: wrote the results table into {f}")


if __name__ == "__main__":
    main()
