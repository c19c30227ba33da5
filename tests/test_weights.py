import re
from pathlib import Path

import pytest

from parma import cli, design, netlist, weights
from parma.errors import ParmaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "sense_amp.spice"
EXTRACTED = CASES / "extracted_fingers.spice"
SIZING = design.load(ROOT / "designs" / "sense_amp.toml")


def gates(text):
    found = {}
    for line in weights._lines(text):
        instance = netlist.Instance.parse(line)
        if instance:
            found[instance.name] = instance.gate
    return found


# fingers

def test_connections_pick_the_fingers():
    text = weights.instrument(EXTRACTED.read_text(), "extracted", SIZING)
    moved = {"X2": "input_a", "X4": "input_a", "X7": "input_b", "X11": "input_b", "X9": "latch_na",
             "X13": "latch_na", "X1": "latch_nb", "X16": "latch_nb", "X6": "latch_pa", "X15": "latch_pa",
             "X12": "latch_pb", "X17": "latch_pb"}
    before = gates(EXTRACTED.read_text())
    for name, gate in gates(text).items():
        assert gate == (f"{moved[name]}_g" if name in moved else before[name]), name

    sources = [line.split() for line in text.splitlines() if line.startswith("Vshift_")]
    assert sources == [["Vshift_input_a", "BL", "input_a_g", "0"], ["Vshift_input_b", "BLB", "input_b_g", "0"],
                       ["Vshift_latch_na", "qb", "latch_na_g", "0"], ["Vshift_latch_nb", "qa", "latch_nb_g", "0"],
                       ["Vshift_latch_pa", "qb", "latch_pa_g", "0"], ["Vshift_latch_pb", "qa", "latch_pb_g", "0"]]
    assert text.splitlines()[-1] == ".ends"


def test_schematic_fingers_by_name():
    found = gates(weights.instrument(SCHEMATIC.read_text(), "schematic", SIZING))
    assert found["Xinput_a_0"] == found["Xinput_a_1"] == "input_a_g"
    assert found["Xlatch_pb_1"] == "latch_pb_g"
    assert found["Xprecharge_a_0"] == "EN" and found["Xbuffer_pa_0"] == "qa"


@pytest.mark.parametrize("path, view, message", [
    (SCHEMATIC, "schematic", "input_c: the schematic netlist has no instance Xinput_c_<k>"),
    (EXTRACTED, "extracted", "input_c is not a matched device"),
])
def test_unknown_device_refused(path, view, message):
    with pytest.raises(ParmaError, match=re.escape(message)):
        weights.instrument(path.read_text(), view, SIZING, ["input_a", "input_c"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X13 net_a1 qb qa", "X13 net_a1 qb VSS"),
     "latch_na: the design designs/sense_amp.toml gives 2 fingers and the extracted netlist has 1"),
    (lambda text: text.replace("X6 VDD qb qa VDD sky130_fd_pr__pfet_01v8", "X6 VDD qb qa VDD sky130_fd_pr__nfet_01v8"),
     "latch_na: the design designs/sense_amp.toml gives 2 fingers and the extracted netlist has 3"),
    (lambda text: re.sub(r"^X(6|15) .*\n", "", text, flags=re.MULTILINE),
     "latch_pa: the extracted netlist has no sky130_fd_pr__pfet_01v8 with its gate on qb and a channel terminal on qa"),
    (lambda text: text.replace("X8 VSS EN s VSS", "X8 VSS EN s"), "garbled instance line 'X8 VSS EN s"),
])
def test_extracted_fingers_refused(edit, message):
    text = edit(EXTRACTED.read_text())
    assert text != EXTRACTED.read_text()
    with pytest.raises(ParmaError, match=re.escape(message)):
        weights.instrument(text, "extracted", SIZING)


# netlists refused before any run

@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (SCHEMATIC.read_text()[:600], "sense_amp has no .ends"),
    ("* nothing here\n", "defines sense_amp 0 times, not once"),
    (SCHEMATIC.read_text().replace("Xinput_b_1 xb1 BLB s VSS", "Xinput_b_1 xb1 BLB s"), "garbled instance line"),
])
def test_bad_netlist_refused(text, message, tmp_path, capsys):
    path = tmp_path / "extracted.spice"
    if text is not None:
        path.write_text(text)
    runs = tmp_path / "runs"
    with pytest.raises(ParmaError, match=re.escape(message)):
        weights.run(SCHEMATIC, path, corners=["tt_1v62"], workers=1, runs=runs)

    arguments = ["weights", "--extracted", str(path), "--corners", "tt_1v62", "--runs", str(runs)]
    assert cli.main(arguments) == 2
    assert "parma: error:" in capsys.readouterr().err
    assert not runs.exists()


# runs of ngspice

@pytest.mark.ngspice
def test_input_shift_is_an_input_offset(tmp_path):
    # every finger of input_a with its gate 10 mV below BL is BL lowered by 10 mV, so the trip
    # point moves by exactly that up to the bisection and the integration
    result = weights.run(SCHEMATIC, SCHEMATIC, corners=["tt_1v62"], shift_mv=10.0, workers=2, runs=tmp_path,
                         devices=["input_a"])
    for view in weights.VIEWS:
        trip = result.trip(view, "tt_1v62", "input_a")
        assert abs(trip.nominal_mv) < 0.5
        assert trip.weight_mv == pytest.approx(10.0, abs=0.5)
        assert trip.log == tmp_path / view / "tt_1v62" / "input_a" / "deck.log"
