import re
from pathlib import Path

import pytest

from parma import cli, wiring
from parma.errors import ParmaError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "wiring.spice"
PIECES = CASES / "wiring_rc.spice"
CAPACITOR = re.compile(r"^(Cw\d+) (\S+) (\S+) ", re.MULTILINE)


def swapped(text):
    return CAPACITOR.sub(r"\1 \3 \2 ", text)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_totals_and_couplings_by_hand(order, tmp_path):
    path = tmp_path / "wiring.spice"
    text = CASE.read_text()
    path.write_text(swapped(text) if order == "swapped" else text)
    result = wiring.wiring(wiring.capacitors(path))

    # qa: 1 + 0.2 to qb, 4 to VSS and 0.03 to s; the 7 fF from qa to itself is left out
    assert result.totals["qa"] == pytest.approx(5.23e-15, rel=1e-9)
    assert result.totals["qb"] == pytest.approx(6.2e-15, rel=1e-9)
    assert result.totals["s"] == pytest.approx(0.638e-15, rel=1e-9)
    assert result.couplings == pytest.approx({("qa", "qb"): 1.2e-15, ("qa", "s"): 3e-17, ("qb", "s"): 0.0})


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_pieces_sum_to_their_net(order, tmp_path):
    path = tmp_path / "wiring_rc.spice"
    text = PIECES.read_text()
    path.write_text(swapped(text) if order == "swapped" else text)
    found = wiring.capacitors(path)

    # qa: 1 + 0.2 to qb, 4 to VSS, 0.03 to s and 0.5 to s2; 7 fF between two pieces of qa is left out
    result = wiring.wiring(found)
    assert result.totals["qa"] == pytest.approx(5.73e-15, rel=1e-9)
    assert result.totals["qb"] == pytest.approx(6.2e-15, rel=1e-9)
    assert result.totals["s"] == pytest.approx(0.69e-15, rel=1e-9)
    assert result.couplings == pytest.approx({("qa", "qb"): 1.2e-15, ("qa", "s"): 3e-17, ("qb", "s"): 0.0})

    # s2__x and sx belong to s2 and sx, never to s
    result = wiring.wiring(found, ["s", "sx", "s2"])
    assert result.totals == pytest.approx({"s": 0.69e-15, "sx": 0.068e-15, "s2": 0.508e-15})
    assert result.couplings == pytest.approx({("s", "sx"): 6e-17, ("s", "s2"): 0.0, ("sx", "s2"): 8e-18})
    with pytest.raises(ParmaError, match="no capacitor of the netlist ends on q$"):
        wiring.wiring(found, ["qa", "q"])


def test_net_of_a_piece():
    nodes = ["qa", "QA__a_n421_920t7", "s2__x", "sx", "net_0_625_15_3__a_125_3060t0"]
    assert [wiring.net_of(node) for node in nodes] == ["qa", "qa", "s2", "sx", "net_0_625_15_3"]


def test_nets_given_and_printed(capsys):
    assert cli.main(["wiring", "--netlist", str(CASE), "--nets", "QB,BL"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["qb", "6.2000"]
    assert lines[2].split() == ["bl", "0.0080"]
    assert lines[-1].split() == ["qb-bl", "0.0000"]


@pytest.mark.parametrize("edit, nets, message", [
    (None, "qa", "does not exist"),
    (lambda text: re.sub(r"^C.*\n", "", text, flags=re.MULTILINE), "qa", "has no capacitor"),
    (lambda text: text.replace("Cw4 qb VDD 5e-15", "Cw4 qb VDD 5e-1.5"), "qa", "not a capacitor of the form"),
    (lambda text: text.replace("Cw4 qb VDD 5e-15", "Cw4 qb VDD"), "qa", "not a capacitor of the form"),
    (lambda text: text.replace("Cw4 qb VDD 5e-15", "Cw4 qb VDD 5e-15 m=2"), "qa", "not a capacitor of the form"),
    (lambda text: text, "qa,qx", "no capacitor of the netlist ends on qx"),
    (lambda text: text.replace("Cw3 s qa", "Cw3 s s").replace("Cw6 s VSS", "Cw6 s s").replace("Cw7 BL s", "Cw7 BL BL"),
     "qa,s", "no capacitor of the netlist ends on s"),
    (lambda text: text, "qa,qa__x", "qa__x: a name with '__' is a piece of a net, not a net"),
])
def test_refused(edit, nets, message, tmp_path, capsys):
    path = tmp_path / "wiring.spice"
    if edit is not None:
        path.write_text(edit(CASE.read_text()))
    with pytest.raises(ParmaError, match=re.escape(message)):
        wiring.wiring(wiring.capacitors(path), nets.split(","))

    assert cli.main(["wiring", "--netlist", str(path), "--nets", nets]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("parma: error: ") and message in captured.err
