"""Each schematic written by a generator under xschem/gen/ is committed with it: regenerating gives the
committed file byte for byte, so neither is edited without the other."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATORS = sorted((ROOT / "xschem" / "gen").glob("pulsdm_*.py"))


def test_generators_exist():
    assert GENERATORS, "no schematic generators found under xschem/gen"


@pytest.mark.parametrize("gen", GENERATORS, ids=lambda p: p.stem)
def test_schematic_matches_its_generator(gen, tmp_path):
    out = tmp_path / f"{gen.stem}.sch"
    subprocess.run([sys.executable, str(gen), str(out)], check=True, capture_output=True)
    committed = ROOT / "xschem" / f"{gen.stem}.sch"
    assert committed.is_file(), f"{committed} is missing"
    assert out.read_text() == committed.read_text(), f"{committed.name} differs from {gen.name}'s output"
