"""`make run`, the README's first command, builds everything its simulation needs on a clean clone.

signoff simulates every leaf of signoff/pulsdm.toml from its netlist, or from its GDS where the leaf has a
layout key, and the whole-core decks run the sequencer's compiled image through d_cosim. On a clean clone
none of these exist yet, so `make -n run` in a copy of the tracked files with no build/ folder must list a
command that writes each of them before it calls signoff. (A clean clone once stopped on integ1's missing
GDS: the target built the netlists and the sequencer only.)"""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

try:
    import tomllib
except ModuleNotFoundError:  # Python < 3.11
    tomllib = None


def config_files():
    """(leaves, the GDS paths of the drawn ones, the netlist pattern) from signoff/pulsdm.toml."""
    assert tomllib is not None, "tomllib is missing (Python 3.11 or later is needed)"
    cfg = tomllib.loads((ROOT / "signoff" / "pulsdm.toml").read_text())
    lib = cfg["library"]
    gds = [c["layout"] for c in cfg.get("cell", []) if c.get("layout")]
    return lib["cells"], gds, lib["schematic"]


@pytest.fixture(scope="module")
def dry_run(tmp_path_factory):
    """`make -n run` in a copy of the tracked files (no build/), the way a new user starts."""
    assert shutil.which("make"), "make is not installed"
    assert shutil.which("git"), "git is not installed"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    dst = tmp_path_factory.mktemp("clean")
    for name in files.decode().split("\0"):
        if not name or not (ROOT / name).exists():
            continue
        (dst / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, dst / name)
    # untracked layout scripts of the working tree are not part of a clean clone; only tracked ones count
    res = subprocess.run(["make", "-n", "run"], cwd=dst, capture_output=True, text=True)
    assert res.returncode == 0, f"make -n run failed:\n{res.stdout}\n{res.stderr}"
    return res.stdout


def before_signoff(text):
    lines = text.replace("\\\n", " ").splitlines()
    idx = [i for i, l in enumerate(lines) if l.strip().startswith("signoff sim")]
    assert idx, "make -n run calls no `signoff sim`"
    return lines[: idx[0]]


def test_every_leaf_netlist_is_built_first(dry_run):
    leaves, _, pattern = config_files()
    pre = "\n".join(before_signoff(dry_run))
    for cell in leaves:
        sch = f"xschem/{cell}.sch"
        assert re.search(r"^xschem .*" + re.escape(sch), pre, re.M), f"make run does not build {pattern.format(cell=cell)} from {sch}"


def test_every_drawn_leaf_gds_is_built_first(dry_run):
    _, gds, _ = config_files()
    assert gds, "signoff/pulsdm.toml names no layout: the test found nothing to check"
    pre = "\n".join(before_signoff(dry_run))
    for path in gds:
        cell = pathlib_stem(path)
        assert re.search(r"^magic .*layout/" + re.escape(cell) + r"\.tcl", pre, re.M), f"make run does not draw {path}"


def test_every_project_extraction_is_written_first(dry_run):
    """Each [[cell]] extracted key of pulsdm.toml (the project's own netlist of a drawn leaf) is written by
    layout/fold_couplings.py from signoff's extraction before signoff runs."""
    cfg = tomllib.loads((ROOT / "signoff" / "pulsdm.toml").read_text())
    paths = [c["extracted"] for c in cfg.get("cell", []) if c.get("extracted")]
    pre = "\n".join(before_signoff(dry_run))
    for path in paths:
        cell = pathlib_stem(pathlib_stem(path))
        assert re.search(r"^signoff extract signoff/\S+\.toml " + re.escape(cell) + r" ", pre, re.M), \
            f"make run does not extract {cell} before signoff"
        assert re.search(r"^\S*python\S* layout/fold_couplings\.py \S+ " + re.escape(path) + r"$", pre, re.M), \
            f"make run does not write {path}"


def test_sequencer_is_compiled_first(dry_run):
    pre = "\n".join(before_signoff(dry_run))
    assert re.search(r"^iverilog .*-o build/rtl/pulsdm_seq\.vvp", pre, re.M), "make run does not compile the sequencer"


def test_run_prints_figures_and_folder():
    text = (ROOT / "Makefile").read_text()
    body = text[text.index("\nrun:"):]
    body = body[: body.index("\n\n")]
    assert "track_error" in body and "run folder" in body, "make run no longer prints its figures and run folder"


def pathlib_stem(path):
    return path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
