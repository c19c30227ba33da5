import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "bad_design_probe"


def make(target, design):
    return subprocess.run(["make", "-s", "-C", str(ROOT), target, f"DESIGN={design}", f"CELL={CELL}",
                           f"PYTHON={sys.executable}"], capture_output=True, text=True)


@pytest.mark.parametrize("target, output", [("netlist", f"cells/{CELL}.spice"), ("layout", f"build/gds/{CELL}.gds")])
@pytest.mark.parametrize("design", ["tests/cases/no_such_design.toml", "tests/cases/garbled.toml"])
def test_make_refuses_bad_design(target, output, design):
    result = make(target, design)

    assert result.returncode != 0
    assert "parma: error:" in result.stderr
    assert design in result.stderr
    assert not (ROOT / output).exists()
