import re

import pytest

from netlist_edits import with_gate_offset
from parma import sim

BENCH = sim.ROOT / "benches" / "offset.sp"
CELL = sim.ROOT / "cells" / "sense_amp.spice"
CASES = sim.ROOT / "tests" / "cases"
CORNER = "tt_1v62"


def offset(cells, folder, **options):
    return sim.run(BENCH.read_text(), cells, CORNER, name="offset", folder=folder, **options)


@pytest.mark.ngspice
@pytest.mark.parametrize("volts", [0.010, -0.010])
def test_gate_source_is_offset(volts, tmp_path):
    # mismatch off; the BL gate sits `volts` below BL, so BL must be that much higher for OUT
    result = offset(with_gate_offset(CELL.read_text(), volts), tmp_path)
    assert result["offset_mv"] == pytest.approx(volts * 1e3, abs=0.5)
    assert result["offset_b2b_mv"] == pytest.approx(volts * 1e3, abs=0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize("volts", [0.155, -0.155])
def test_trip_point_inside_range(volts, tmp_path):
    result = offset(with_gate_offset(CELL.read_text(), volts), tmp_path)
    assert result["offset_mv"] == pytest.approx(volts * 1e3, abs=0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize("volts, says", [(0.165, "does not go high up to a split of \\+160 mV"),
                                         (-0.165, "already high at a split of -160 mV")])
def test_trip_point_past_range_prints_nothing(volts, says, tmp_path):
    result = offset(with_gate_offset(CELL.read_text(), volts), tmp_path)
    assert "offset_mv" not in result
    assert re.search(f"offset: .*{says}", result.log.read_text())


@pytest.mark.ngspice
def test_each_state_has_its_own_trip_point(tmp_path):
    # the stand-in's two trip points are worked out in its header
    result = offset((CASES / "idle_memory_latch.spice").read_text(), tmp_path)
    assert result["offset_mv"] == pytest.approx(20.1, abs=0.1)
    assert result["offset_b2b_mv"] == pytest.approx(10.07, abs=0.15)
    assert result["offset_steps"] == 26


@pytest.mark.ngspice
def test_read_after_idle_starts_from_rest(tmp_path):
    # mismatch off; the common source as the deciding EN edge starts, against its DC value
    result = offset(CELL.read_text(), tmp_path)
    assert abs(result["rest_cs_mv"]) < 10
    assert result["b2b_cs_mv"] < -100, "the back-to-back read had no EN cycle before it"


@pytest.mark.ngspice
def test_sample_kept_over_every_decision(tmp_path):
    # every device's threshold shift is printed after each step of a mismatch sample, and must
    # not change from the first step to the last
    cells = CELL.read_text()
    devices = re.findall(r"^X(\S+) \S+ \S+ \S+ \S+ (\S+) ", cells, flags=re.MULTILINE)
    probes = "\n".join(f"  let shift_{name.lower()} = @m.xdut.x{name.lower()}.m{model}[delvto]\n"
                       f"  print shift_{name.lower()}" for name, model in devices)
    bench = BENCH.read_text().replace("    destroy all\n", f"{probes}\n    destroy all\n", 1)
    assert bench != BENCH.read_text()

    result = sim.run(bench, cells, CORNER, expect=("offset_mv",), name="offset", folder=tmp_path,
                     mismatch=True, seed=7)
    steps = int(result["offset_steps"])
    assert steps > 20
    shifts = {name: result.all(f"shift_{name.lower()}") for name, _ in devices}
    for name, values in shifts.items():
        assert len(values) == steps, name
        assert len(set(values)) == 1, f"{name} changed its threshold shift between decisions"
    assert len({values[0] for values in shifts.values()}) == len(devices), "mismatch is not on"
