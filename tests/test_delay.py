import pytest

from parma import sim

BENCH = sim.ROOT / "benches" / "delay.sp"
CELL = sim.ROOT / "cells" / "sense_amp.spice"


@pytest.mark.ngspice
def test_both_signs_after_idle_and_back_to_back(tmp_path):
    # the schematic is its own mirror image, so each state gives one delay for both signs, and
    # the read after idle is the slower (138.2 ps against 133.2 ps in signoff sim at tt_1v98)
    result = sim.run(BENCH.read_text(), CELL.read_text(), "tt_1v98", name="delay", folder=tmp_path)
    positive, negative = result.all("delay_pos_ps"), result.all("delay_neg_ps")
    assert len(positive) == len(negative) == 2
    idle, b2b = positive
    assert negative == [pytest.approx(idle, abs=0.1), pytest.approx(b2b, abs=0.1)]
    assert idle - b2b == pytest.approx(5.1, abs=1.0)
    assert 20 < result["en_rise_ps"] < 60 and 15 < result["en_fall_ps"] < 45
