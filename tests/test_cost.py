import re
from pathlib import Path

import pytest

from parma import cli, cost
from parma.errors import ParmaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "sim_inverter.sp"
NETLIST = ROOT / "cells" / "sense_amp.spice"


@pytest.mark.ngspice
def test_time_and_figure():
    seconds, figures = cost.run(BENCH, NETLIST, "tt_1v98")
    assert seconds > 0
    assert list(figures) == ["out_mv"]
    assert 0 <= figures["out_mv"][0] < 10


@pytest.mark.ngspice
def test_printed(capsys):
    assert cli.main(["time", "--bench", str(BENCH), "--netlist", str(NETLIST), "--corner", "tt_1v98",
                     "--option", "klu", "--option", "reltol=1e-4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"core seconds: \d+\.\d\d", lines[0])
    assert len(lines) == 2 and lines[1].startswith("out_mv = ")


def test_options_before_control():
    text = cost.with_options(BENCH.read_text(), ["klu", " reltol=1e-4 "])
    lines = text.splitlines()
    control = lines.index(".control")
    assert lines[control - 2:control] == [".option klu", ".option reltol=1e-4"]
    assert text.count(".option") == 2
    assert cost.with_options(BENCH.read_text(), []) == BENCH.read_text()


@pytest.mark.parametrize("option", [" ", "klu\n.include other.sp"])
def test_garbled_option(option):
    with pytest.raises(ParmaError, match="is not one line of the form klu or reltol=1e-4"):
        cost.with_options(BENCH.read_text(), ["klu", option])


def no_control(folder):
    path = folder / "bench.sp"
    path.write_text(re.sub(r"^\.control$", "* control", BENCH.read_text(), flags=re.MULTILINE))
    return path, NETLIST


def not_text(folder):
    path = folder / "bench.sp"
    path.write_bytes(b"* bench\n\xff\xfe\n.control\n.endc\n")
    return path, NETLIST


@pytest.mark.parametrize("inputs, message", [
    (lambda folder: (folder / "none.sp", NETLIST), "the bench {bench} does not exist"),
    (lambda folder: (BENCH, folder / "none.spice"), "the netlist {netlist} does not exist"),
    (no_control, "the bench {bench} has no .control line"),
    (not_text, "the bench {bench} cannot be read"),
    (lambda folder: (BENCH, folder), "the netlist {netlist} cannot be read"),
])
def test_refused(inputs, message, tmp_path, capsys):
    bench, netlist = inputs(tmp_path)
    message = message.format(bench=bench, netlist=netlist)
    with pytest.raises(ParmaError, match=re.escape(message)):
        cost.run(bench, netlist, "tt_1v98")

    assert cli.main(["time", "--bench", str(bench), "--netlist", str(netlist), "--corner", "tt_1v98"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("parma: error: ") and message in captured.err


def test_bad_corner(capsys):
    assert cli.main(["time", "--bench", str(BENCH), "--netlist", str(NETLIST), "--corner", "typical"]) == 2
    assert "corner 'typical' is not of the form tt_1v98" in capsys.readouterr().err
