"""Each schematic written by a generator under xschem/gen/ is committed with it: each generator, run into an
empty folder, writes its .sch files, and each equals the committed one byte for byte, so neither is edited
without the other. Every leaf schematic must come from some generator."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATORS = sorted((ROOT / "xschem" / "gen").glob("pulsdm_*.py"))


def test_every_schematic_has_a_generator(tmp_path):
    written = set()
    for gen in GENERATORS:
        out = tmp_path / gen.stem
        out.mkdir()
        subprocess.run([sys.executable, str(gen), str(out)], check=True, capture_output=True)
        written |= {p.name for p in out.glob("*.sch")}
    committed = {p.name for p in (ROOT / "xschem").glob("*.sch")}
    assert committed == written


@pytest.mark.parametrize("gen", GENERATORS, ids=lambda p: p.stem)
def test_schematics_match_their_generator(gen, tmp_path):
    subprocess.run([sys.executable, str(gen), str(tmp_path)], check=True, capture_output=True)
    made = sorted(tmp_path.glob("*.sch"))
    assert made, f"{gen.name} wrote no schematic"
    for sch in made:
        committed = ROOT / "xschem" / sch.name
        assert committed.is_file(), f"{committed} is missing"
        assert sch.read_text() == committed.read_text(), f"{sch.name} differs from {gen.name}'s output"
