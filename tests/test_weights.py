import re
from pathlib import Path

import pytest

from parma import cli, design, netlist, weights
from parma.errors import ParmaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "sense_amp.spice"
EXTRACTED = CASES / "extracted_fingers.spice"
PIECES = CASES / "extracted_fingers_rc.spice"
SIZING = design.load(ROOT / "designs" / "sense_amp.toml")


def gates(text):
    found = {}
    for line in weights._lines(text):
        instance = netlist.Instance.parse(line)
        if instance:
            found[instance.name] = instance.gate
    return found


# fingers

# the two cases number their fingers alike; the R and C case puts them on pieces of their nets
@pytest.mark.parametrize("case", [EXTRACTED, PIECES])
def test_connections_pick_the_fingers(case):
    original = case.read_text()
    text = weights.instrument(original, "extracted", SIZING)
    fingers = {"input_a": ["X2", "X4"], "input_b": ["X7", "X11"], "latch_na": ["X9", "X13"],
               "latch_nb": ["X1", "X16"], "latch_pa": ["X6", "X15"], "latch_pb": ["X12", "X17"]}
    moved = {name: (device, finger) for device, names in fingers.items() for finger, name in enumerate(names)}
    before = gates(original)
    after = gates(text)
    assert after.keys() == before.keys()
    for name, gate in after.items():
        assert gate == (f"{moved[name][0]}_g{moved[name][1]}" if name in moved else before[name]), name

    # each source sits on the node its finger's gate was on, so no wiring is bypassed
    sources = [line.split() for line in text.splitlines() if line.startswith("Vshift_")]
    assert sources == [[f"Vshift_{device}_{finger}", before[name], f"{device}_g{finger}", "0"]
                       for device, names in fingers.items() for finger, name in enumerate(names)]
    def kept(lines):
        return [line for line in lines if line.split()[:1] not in ([name] for name in moved)]
    unmoved = kept(weights._lines(original))
    assert unmoved[-1] == ".ends"
    assert kept(weights._lines(text)) == unmoved[:-1] + [" ".join(source) for source in sources] + [".ends"]


def test_shift_alters_every_finger():
    deck = weights.bench("latch_na", 2, 0.02, 1.8, "* circuit", "xdut")
    alters = [line for line in deck.splitlines() if line.startswith("alter @v.")]
    assert alters == ["alter @v.xdut.vshift_latch_na_0[dc] = 0.02", "alter @v.xdut.vshift_latch_na_1[dc] = 0.02"]


def test_schematic_fingers_by_name():
    found = gates(weights.instrument(SCHEMATIC.read_text(), "schematic", SIZING))
    assert [found["Xinput_a_0"], found["Xinput_a_1"]] == ["input_a_g0", "input_a_g1"]
    assert found["Xlatch_pb_1"] == "latch_pb_g1"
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


# a decoy, or a dummy taken off its rails, is a finger once its nets are the device's own
@pytest.mark.parametrize("old, new, device, count", [
    ("qbx__a_7t0", "qb__a_7t0", "latch_na", 3),
    ("qax__a_1t0", "qa__a_1t0", "latch_pa", 3),
    ("sx__a_1t0", "s__a_1t0", "input_a", 3),
    ("BLBX__a_1t0", "BLB__a_1t0", "input_b", 3),
    ("X0 VSS__label6xt15 VSS__label6xt12", "X0 qa__a_n421_920t12 qb__a_n138_2972t12", "latch_na", 3),
    ("X13 net_a1__a_125_2164t0 qb__a_n138_2972t10 qa__a_n421_920t0",
     "X13 net_a1__a_125_2164t0 qb__a_n138_2972t10 qax", "latch_na", 1),
])
def test_extracted_pieces_refused(old, new, device, count):
    text = PIECES.read_text()
    assert text.count(old) == 1
    message = f"{device}: the design designs/sense_amp.toml gives 2 fingers and the extracted netlist has {count}"
    with pytest.raises(ParmaError, match=re.escape(message)):
        weights.instrument(text.replace(old, new), "extracted", SIZING)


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


# the balance bench

BALANCE = ROOT / "benches" / "balance.sp"
DUT_LINE = "Xdut bl blb en out outb vdd vss sense_amp\n"


def test_balance_bench_read():
    circuit, dut = weights.fixture(BALANCE)
    assert dut == "xdut"
    assert DUT_LINE in circuit + "\n" and ".control" not in circuit.lower()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(DUT_LINE, DUT_LINE + DUT_LINE.replace("Xdut", "Xtwin")),
    lambda text: text + "\n.control\necho again\n.endc\n",
    lambda text: re.sub(r"^\.control\b.*?^\.endc\n", "", text, flags=re.MULTILINE | re.DOTALL),
], ids=["two-cells", "two-control-blocks", "no-control-block"])
def test_balance_bench_refused(edit, tmp_path):
    text = edit(BALANCE.read_text())
    assert text != BALANCE.read_text()
    path = tmp_path / "balance.sp"
    path.write_text(text)
    with pytest.raises(ParmaError, match="does not hold one sense_amp and one control block"):
        weights.fixture(path)


# trip points of the runs

def stand_in_runs(monkeypatch, folder, nominals):
    """Arguments of weights.run for runs that give each device's nominal trip point in mV."""
    def stand_in(job, cells, counts, shift_mv, balance):
        return weights.Trip(job, nominals[job.device], nominals[job.device] + shift_mv, job.folder / "deck.log")

    monkeypatch.setattr(weights, "run_job", stand_in)
    monkeypatch.setattr(weights.workers_module, "run_all",
                        lambda function, jobs, workers, what: [function(job) for job in jobs])
    return {"corners": ["tt_1v62"], "workers": 1, "runs": folder, "devices": list(nominals)}


# 14 halvings of +-160 mV leave a bracket of 0.0195 mV, so two bisections of the same circuit may
# differ by one step and no more
@pytest.mark.parametrize("spread_mv, refused", [(0.0, False), (0.019, False), (0.03, True)])
def test_nominal_trip_points_within_one_step(spread_mv, refused, tmp_path, monkeypatch):
    arguments = stand_in_runs(monkeypatch, tmp_path, {"input_a": 0.0, "input_b": spread_mv})
    if refused:
        message = f"the schematic at tt_1v62 gave trip points of +0.0000 to +{spread_mv:.4f} mV with no shift"
        with pytest.raises(ParmaError, match=re.escape(message)):
            weights.run(SCHEMATIC, SCHEMATIC, **arguments)
    else:
        result = weights.run(SCHEMATIC, SCHEMATIC, **arguments)
        assert result.trip("extracted", "tt_1v62", "input_b").nominal_mv == spread_mv
        assert result.trip("schematic", "tt_1v62", "input_a").weight_mv == weights.SHIFT_MV


# the midpoints of two neighbouring brackets, 1.240234375 and 1.259765625 mV, as ngspice prints them
def test_neighbouring_brackets_as_printed_accepted(tmp_path, monkeypatch):
    arguments = stand_in_runs(monkeypatch, tmp_path, {"input_a": 1.240234, "input_b": 1.259766})
    weights.run(SCHEMATIC, SCHEMATIC, **arguments)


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
