"""agreement: the model against the transistors on one main figure (row agreement; architecture, bench table).

Command bench, one run a corner. From reset, 256 cycles of the bitstream at DC inputs of +0.25 and -0.25 full
scale, on the whole modulator on transistors and on the behavioural model with this corner's parameters:

    density      = ones / 256                                   ones counted from READY, as dc_track counts them
    density_error = max over x in {+0.25, -0.25} of |density_transistors(x) - density_model(x)|

Transistors: benches/dc_track.sp itself (the whole macro, sequencer through d_cosim, from power-down through the
wake and the counted reset) with ncount = 256, run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn leaves
extracted), the two inputs side by side (one ngspice thread each, a folder each).
Model: the parameters come from the model bench's block simulations at this corner, run again here (benches share
no results) but for its supply deck: no ripple runs here, so the two supply couplings are set to 0. Then
model.pulsdm_model.simulate runs from the reset state (both integrators at zero). Its noise sources are off: the
transistors' devices are silent in a transient, so the two compare like with like.
Prints every figure by name; exits non-zero when a simulation fails or a figure is missing.
"""
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.pulsdm_model import simulate  # noqa: E402

NCOUNT = 256
INPUTS = {"pos": 0.25, "neg": -0.25}
STD_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


def fail(msg):
    print(f"agreement: {msg}", flush=True)
    sys.exit(1)


def kit_subckts(names):
    """The kit's transistor netlists of the standard cells that the macro and the bench use."""
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not m:
            fail(f"{name} not found in {lib}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def rooted(path, folder):
    """A copy of a project SPICE file in folder with $ROOT made absolute and its .include of $ROOT files rooted too."""
    text = path.read_text()
    for inc in re.findall(r"^\.include \$ROOT/(\S+)", text, re.M):
        copy = rooted(ROOT / inc, folder)
        text = text.replace(f".include $ROOT/{inc}", f".include {copy}")
    text = text.replace("$ROOT", str(ROOT))
    dest = folder / path.name
    dest.write_text(text)
    return dest


def transistor_decks(workdir):
    """One deck a DC input: header, this corner's cells, the kit cells, then dc_track.sp with ncount = 256."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit = workdir / "kit_cells.spice"
    kit.write_text(kit_subckts(STD_CELLS))
    decks = {}
    for key, x in INPUTS.items():
        folder = workdir / f"tran_{key}"
        folder.mkdir(exist_ok=True)
        body = rooted(ROOT / "benches" / "dc_track.sp", folder).read_text().split("\n", 1)[1]
        for name, value in (("xdc", x), ("ncount", NCOUNT)):
            body, n = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.M)
            if n != 1:
                fail(f"benches/dc_track.sp has {n} lines '.param {name}=', where this bench sets one")
        deck = folder / "run.sp"
        deck.write_text(f"* agreement: whole modulator on transistors, xdc = {x}, {NCOUNT} cycles from READY\n"
                        f".include {header}\n.include {netlist}\n.include {kit}\n{body}")
        decks[key] = deck
    return decks


def start_transistors(decks):
    """Both runs side by side, in the background while the block simulations run."""
    return {k: subprocess.Popen(["ngspice", "-b", str(d)], cwd=d.parent, stdout=open(d.parent / "run.log", "w"),
                                stderr=subprocess.STDOUT) for k, d in decks.items()}


def collect_transistors(decks, procs):
    """Each run's ones count over NCOUNT cycles."""
    ones = {}
    for key, p in procs.items():
        rc = p.wait()
        log = (decks[key].parent / "run.log").read_text(errors="replace")
        if rc != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Transient solution failed", log, re.M):
            fail(f"ngspice failed on the transistor run at xdc = {INPUTS[key]} (exit {rc}); see {decks[key].parent}/run.log")
        m = re.search(r"^ones = (\d+)", log, re.M)
        n = re.search(r"^ncv\s*=\s*([-+0-9.e]+)", log, re.M)
        if not m or not n or int(round(float(n.group(1)))) != NCOUNT:
            fail(f"no ones count over {NCOUNT} cycles in the transistor run at xdc = {INPUTS[key]}")
        ones[key] = int(m.group(1))
    return ones


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    decks = transistor_decks(workdir)
    procs = start_transistors(decks)
    try:
        params = model_bench.block_parameters(workdir / "blocks", dict(os.environ), supply=False)
    except BaseException:
        for p in procs.values():
            p.kill()
        raise
    ones = collect_transistors(decks, procs)
    worst = 0.0
    for key, x in INPUTS.items():
        y = simulate(params, np.full(NCOUNT, x), seed=0, noise=False)
        d_model = float(np.count_nonzero(np.asarray(y) > 0)) / NCOUNT
        d_tran = ones[key] / NCOUNT
        print(f"density_transistors_{key} = {d_tran:.6f}")
        print(f"density_model_{key} = {d_model:.6f}")
        worst = max(worst, abs(d_tran - d_model))
    print(f"density_error = {worst:.6f}", flush=True)


if __name__ == "__main__":
    main()
