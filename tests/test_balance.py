import pytest

from netlist_edits import with_gate_offset, with_load
from parma import sim

BENCH = sim.ROOT / "benches" / "balance.sp"
CELL = sim.ROOT / "cells" / "sense_amp.spice"
CORNER = "tt_1v62"


def balance(cells, folder):
    """The trip points of the read after idle and of the back-to-back read."""
    result = sim.run(BENCH.read_text(), cells, CORNER, expect=("balance_mv",), name="balance", folder=folder)
    values = result.all("balance_mv")
    assert len(values) == 2, f"balance_mv was printed {len(values)} times, not once for each state"
    return values


@pytest.mark.ngspice
def test_gate_offset_moves_trip_point(tmp_path):
    cells = CELL.read_text()
    nominal = balance(cells, tmp_path / "nominal")
    shifted = balance(with_gate_offset(cells, 0.010), tmp_path / "shifted")

    for state in (0, 1):
        assert abs(nominal[state]) < 0.5
        # the BL gate sees 10 mV less, so BL must be 10 mV higher for OUT
        assert shifted[state] - nominal[state] == pytest.approx(10.0, abs=0.5)


@pytest.mark.ngspice
def test_no_flip_prints_nothing(tmp_path):
    # 2 fF on qa alone puts the trip point near +200 mV, outside the bracket
    cells = with_load(CELL.read_text(), "qa", "2f")
    result = sim.run(BENCH.read_text(), cells, CORNER, name="balance", folder=tmp_path / "unbalanced")
    assert "balance_mv" not in result


@pytest.mark.ngspice
@pytest.mark.parametrize("volts", [0.035, -0.035])
def test_trip_point_inside_bracket(volts, tmp_path):
    assert balance(with_gate_offset(CELL.read_text(), volts), tmp_path) == [pytest.approx(volts * 1e3, abs=0.5)] * 2


@pytest.mark.ngspice
@pytest.mark.parametrize("volts", [0.045, -0.045])
def test_trip_point_past_bracket_prints_nothing(volts, tmp_path):
    cells = with_gate_offset(CELL.read_text(), volts)
    result = sim.run(BENCH.read_text(), cells, CORNER, name="balance", folder=tmp_path)
    assert "balance_mv" not in result


@pytest.mark.ngspice
def test_read_after_idle_first(tmp_path):
    # the stand-in's two trip points are worked out in its header
    cells = (sim.ROOT / "tests" / "cases" / "idle_memory_latch.spice").read_text()
    assert balance(cells, tmp_path) == [pytest.approx(20.1, abs=0.06), pytest.approx(10.07, abs=0.1)]
