import subprocess
import sys
from pathlib import Path

import pytest

from parma import design
from parma.errors import DesignError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def sizing_text(changes=None):
    sizes = {name: {"w": 0.42, "l": 0.15, "nf": 1} for name in design.DEVICES}
    for name, entry in (changes or {}).items():
        sizes[name].update(entry)
    lines = ['cell = "sense_amp"']
    for name, entry in sizes.items():
        lines += [f"[device.{name}]"] + [f"{key} = {value}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def test_least_sizes_accepted():
    sizing = design.parse(sizing_text(), "least")
    assert (sizing["tail"].w, sizing["tail"].l) == (0.42, 0.15)


@pytest.mark.parametrize("key, value, message", [
    ("w", 0.415, "w = 0.415 um is below the kit's least width of 0.42 um"),
    ("l", 0.145, "l = 0.145 um is below the kit's least length of 0.15 um"),
    ("w", 0.4225, "w = 0.4225 um is off the 5 nm grid"),
    ("l", 0.1525, "l = 0.1525 um is off the 5 nm grid"),
])
def test_size_refused(key, value, message):
    with pytest.raises(DesignError, match=message):
        design.parse(sizing_text({"tail": {key: value}}), "case")


def run_netlist(design_path, out_path):
    return subprocess.run([sys.executable, "-m", "parma.cli", "netlist", "--design", str(design_path),
                           "--out", str(out_path)], cwd=ROOT, capture_output=True, text=True)


BAD_DESIGNS = [CASES / "no_such_design.toml", CASES / "garbled.toml", CASES / "garbled_value.toml"]


@pytest.mark.parametrize("bad", BAD_DESIGNS, ids=lambda path: path.stem)
def test_bad_design_writes_nothing(tmp_path, bad):
    out = tmp_path / "cell.spice"
    result = run_netlist(bad, out)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("parma: error: ") and bad.name in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("bad", BAD_DESIGNS, ids=lambda path: path.stem)
def test_bad_design_keeps_old_netlist(tmp_path, bad):
    out = tmp_path / "cell.spice"
    out.write_text("* the netlist from before\n")
    result = run_netlist(bad, out)
    assert result.returncode == 2
    assert out.read_text() == "* the netlist from before\n"
    assert list(tmp_path.iterdir()) == [out]
