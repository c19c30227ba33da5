from pathlib import Path

import pytest

from parma import sim

ROOT = Path(__file__).resolve().parent.parent
CORNER = sim.Corner("tt", 1.62)
LOW = 0.1 * CORNER.vdd
HIGH = 0.9 * CORNER.vdd


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    bench = (ROOT / "tests" / "cases" / "precharged.sp").read_text()
    cells = (ROOT / "cells" / "sense_amp.spice").read_text()
    names = [f"{port}_{phase}{cycle}" for port in ("out", "outb") for phase in ("precharge", "decision")
             for cycle in (1, 2)]
    result = sim.run(bench, cells, CORNER, names, name="precharged", folder=tmp_path_factory.mktemp("precharged"))
    return {name: result[name] for name in names}


@pytest.mark.ngspice
@pytest.mark.parametrize("cycle", [1, 2])
def test_outputs_low_in_precharge(figures, cycle):
    assert figures[f"out_precharge{cycle}"] < LOW
    assert figures[f"outb_precharge{cycle}"] < LOW


@pytest.mark.ngspice
def test_out_high_for_bl_above_blb(figures):
    assert figures["out_decision1"] > HIGH
    assert figures["outb_decision1"] < LOW


@pytest.mark.ngspice
def test_outb_high_for_blb_above_bl(figures):
    assert figures["out_decision2"] < LOW
    assert figures["outb_decision2"] > HIGH
