import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["lna_bias", "lna_cmp"])
def test_schematic_equals_its_generator(tmp_path, cell):
    generator = ROOT / "xschem" / "gen" / f"gen_{cell.removeprefix('lna_')}.py"
    written = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(generator), str(written)], check=True, cwd=ROOT)
    assert written.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
