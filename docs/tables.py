"""Results table of README.md and docs/datasheet.md, written from one sign-off run's figures.

    python3 docs/tables.py SIGNOFF_DIR "label of the run" README.md docs/datasheet.md

SIGNOFF_DIR is the folder of one `make signoff` (build/signoff): SIGNOFF_DIR/pulsdm holds the output of `signoff run
signoff/pulsdm.toml` (spec/values.csv, report.json), and SIGNOFF_DIR/<leaf> that of each drawn leaf's own
configuration, signoff/<leaf>.toml (LEAVES below). The table replaces the text between the markers <!-- results:begin --> and
<!-- results:end --> in each file named, so that the README and the datasheet carry the same figures, and, where
a file has the markers <!-- model:begin --> and <!-- model:end -->, the model bench's parameters at each corner. Every cell is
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


def views():
    """What signoff/pulsdm.toml simulates: its drawn leaves (a [[cell]] with a layout) extracted, the rest schematic."""
    conf = tomllib.loads((ROOT / "signoff" / "pulsdm.toml").read_text())
    short = lambda c: c.removeprefix("pulsdm_")
    drawn = [short(c["name"]) for c in conf.get("cell", []) if c.get("layout")]
    folded = all(c.get("extracted", "").endswith(".folded.spice") for c in conf.get("cell", []) if c.get("layout"))
    rest = [short(c) for c in conf["library"]["cells"] if short(c) not in drawn]
    how = " extracted (C; couplings under 0.1 fF folded to VSS)" if folded else " extracted (C)"
    text = ", ".join(drawn) + how if drawn else "no leaf extracted"
    text += ", " + ", ".join(rest) + " schematic" if rest else ""
    return text + "; wiring between leaves estimated (pulsdm_top)"


VIEWS = views()
TRANSISTORS = "transistors: " + VIEWS
# each drawn leaf's own configuration, and what its bench simulates
LEAVES = {
    "integ1": "integ1, integ2 and the bias extracted (C) in its bench",
    "integ2": "integ2, the comparator and the bias extracted (C) in its bench",
    "bias": "the bias extracted (C)",
    "comp": "the comparator extracted (C)",
    "clkgen": "the clock generator and the comparator extracted (C) in its bench",
}
SOURCE = {
    "model": "model; parameters from block simulations at the corner (" + VIEWS + ")",
    "agreement": "model against " + TRANSISTORS,
    "logic_bench": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow": "routed layout of the sequencer (ORFS, sky130hd), OpenSTA",
    "comp_offset": "transistors: the comparator's schematic alone, signoff's mismatch samples",
}
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
MBEGIN, MEND = "<!-- model:begin -->", "<!-- model:end -->"
MODEL_ROWS = [   # (printed name, what it is) of the model bench's parameters shown in the datasheet
    ("ota1_gain_db", "OTA1 DC gain in its integrator (dB)"),
    ("ota2_gain_db", "OTA2 DC gain in its integrator (dB)"),
    ("v1_swing_v", "integrator 1 swing, differential (V)"),
    ("v2_swing_v", "integrator 2 swing, differential (V)"),
    ("comp_offset_mv", "comparator offset, nominal devices (mV; 0 is below the fine ramp's 0.08 mV step)"),
    ("comp_hyst_mv", "comparator hysteresis (mV; as offset)"),
    ("ktc_cs1_uv", "kT/C of Cs1, in band, input-referred (uV, estimate)"),
    ("ota1_thermal_inband_uv", "OTA1 thermal noise in band (uV, estimate from .noise)"),
    ("ota1_flicker_inband_uv", "OTA1 flicker noise in band (uV, estimate from .noise)"),
    ("xeq_per_v", "supply coupling into integrator 1's input (V per V of ripple)"),
    ("xeq_per_v_stderr", "its standard error in the fit (V per V)"),
    ("v1_per_v", "supply coupling into v1 (V per V of ripple)"),
    ("v1_per_v_stderr", "its standard error in the fit (V per V)"),
    ("xeq_dac_asym_mv", "x_eq's term in y: half the difference of the +Vref and -Vref cycles (mV)"),
    ("ron_max_kohm", "largest switch on-resistance, 0.3 to 1.5 V (kohm)"),
    ("settle_eps_max", "largest switch settling error in a phase"),
    ("sndr_noiseless_db", "model SNDR at -6 dBFS with its noise sources off (dB)"),
    ("sndr_db", "model SNDR at -6 dBFS (dB; row sndr)"),
]


def rows_of(config):
    """[[spec]] rows of a configuration and what it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def fmt(v):
    return "0" if abs(v) < 1e-12 else f"{v:.4g}"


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


def table(signoff_dir, label):
    run = pathlib.Path(signoff_dir) / "pulsdm"
    values, (state, verdict) = read_values(run), states(run)
    leaf = {k: (read_values(pathlib.Path(signoff_dir) / k), states(pathlib.Path(signoff_dir) / k)) for k in LEAVES}
    verdicts = ", ".join(f"signoff/{k}.toml SIGNOFF {leaf[k][1][1]}" for k in LEAVES)
    lines = [f"Figures of {label}: signoff/pulsdm.toml ended SIGNOFF {verdict}; {verdicts}. "
             "Written by docs/tables.py from those runs' spec/values.csv and report.json.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | from | state |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in rows_of("signoff/pulsdm.toml"):
        name, bench = spec["name"], spec["figure"].split(".")[0]
        lines.append(f"| {name}: {spec.get('about', '')} | {limit_text(spec)} | "
                     + " | ".join(cells(values, name, c) for c in CORNERS)
                     + f" | {SOURCE.get(bench, TRANSISTORS)} | {state.get(name, 'not run')} |")
    for k, source in LEAVES.items():
        lvalues, (lstate, _) = leaf[k]
        for spec in rows_of(f"signoff/{k}.toml"):
            name = spec["name"]
            lines.append(f"| {name} (signoff/{k}.toml): {spec.get('about', '')} | {limit_text(spec)} | "
                         + " | ".join(cells(lvalues, name, c) for c in CORNERS)
                         + f" | {source} | {lstate.get(name, 'not run')} |")
    return "\n".join(lines)


def model_table(run, label):
    """The model bench's printed parameters at each corner (its command.log in the run folder)."""
    printed = {}
    for c in CORNERS:
        log = pathlib.Path(run) / "spec" / "model" / c / "command.log"
        if not log.is_file():
            sys.exit(f"tables: {log} is missing: the model bench did not run at {c}")
        printed[c] = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M))
    lines = [f"Parameters printed by the model bench in {label} (block simulations at each corner; " + VIEWS +
             "). Written by docs/tables.py from the bench's logs.", "",
             "| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, what in MODEL_ROWS:
        lines.append(f"| {what} | " + " | ".join(fmt(float(printed[c][name])) if name in printed[c] else "not printed"
                                                for c in CORNERS) + " |")
    return "\n".join(lines)


def insert(doc, begin, end, text, f):
    if doc.count(begin) != 1 or doc.count(end) != 1:
        sys.exit(f"{f}: needs one {begin} and one {end}")
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda m: f"{begin}\n{text}\n{end}", doc, flags=re.S)


def main():
    signoff_dir, label, *files = sys.argv[1:]
    run = pathlib.Path(signoff_dir) / "pulsdm"
    text = table(signoff_dir, label)
    mtext = None
    for f in files:
        p = pathlib.Path(f)
        doc = insert(p.read_text(), BEGIN, END, text, f)
        if MBEGIN in doc:
            mtext = mtext or model_table(run, label)
            doc = insert(doc, MBEGIN, MEND, mtext, f)
        p.write_text(doc)
        print(f"tables: wrote the results table into {f}")


if __name__ == "__main__":
    main()
