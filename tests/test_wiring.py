import re
from pathlib import Path

import pytest

from parma import cli, wiring
from parma.errors import ParmaError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "wiring.spice"
PIECES = CASES / "wiring_rc.spice"
UNITS = CASES / "wiring_units.spice"
CAPACITOR = re.compile(r"^(Cw\d+) (\S+) (\S+) ", re.MULTILINE)


def swapped(text):
    return CAPACITOR.sub(r"\1 \3 \2 ", text)


def femtofarads(farads):
    return {key: value * 1e15 for key, value in farads.items()}


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_totals_and_couplings_by_hand(order, tmp_path):
    path = tmp_path / "wiring.spice"
    text = CASE.read_text()
    path.write_text(swapped(text) if order == "swapped" else text)
    result = wiring.wiring(wiring.capacitors(path))

    # qa: 1 + 0.2 to qb, 4 to VSS and 0.03 to s; the 7 fF from qa to itself is left out
    assert femtofarads(result.totals) == pytest.approx({"qa": 5.23, "qb": 6.2, "s": 0.638}, abs=1e-9)
    assert femtofarads(result.couplings) == pytest.approx({("qa", "qb"): 1.2, ("qa", "s"): 0.03, ("qb", "s"): 0.0},
                                                          abs=1e-9)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_pieces_sum_to_their_net(order, tmp_path):
    path = tmp_path / "wiring_rc.spice"
    text = PIECES.read_text()
    path.write_text(swapped(text) if order == "swapped" else text)
    found = wiring.capacitors(path)

    # qa: 1 + 0.2 to qb, 4 to VSS, 0.03 to s and 0.5 to s2; 7 fF between two pieces of qa is left out
    result = wiring.wiring(found)
    assert femtofarads(result.totals) == pytest.approx({"qa": 5.73, "qb": 6.2, "s": 0.69}, abs=1e-9)
    assert femtofarads(result.couplings) == pytest.approx({("qa", "qb"): 1.2, ("qa", "s"): 0.03, ("qb", "s"): 0.0},
                                                          abs=1e-9)

    # s2__x and sx belong to s2 and sx, never to s
    result = wiring.wiring(found, ["s", "sx", "s2"])
    assert femtofarads(result.totals) == pytest.approx({"s": 0.69, "sx": 0.068, "s2": 0.508}, abs=1e-9)
    assert femtofarads(result.couplings) == pytest.approx({("s", "sx"): 0.06, ("s", "s2"): 0.0, ("sx", "s2"): 0.008},
                                                          abs=1e-9)
    with pytest.raises(ParmaError, match="no capacitor of the netlist ends on q$"):
        wiring.wiring(found, ["qa", "q"])


def test_unit_letters_by_hand():
    # one unit letter on each capacitor, summed by hand in the case
    result = wiring.wiring(wiring.capacitors(UNITS))
    assert femtofarads(result.totals) == pytest.approx({"qa": 6.5, "qb": 7.0, "s": 4.75}, abs=1e-9)
    assert femtofarads(result.couplings) == pytest.approx({("qa", "qb"): 2.0, ("qa", "s"): 3.0, ("qb", "s"): 1.0},
                                                          abs=1e-9)


@pytest.mark.parametrize("text, expected", [
    ("2e-9u", 2.0), ("2e-9U", 2.0), ("2e-9uF", 2.0), ("1.5e-3p", 1.5), ("4e-6n", 4.0), ("3e-12m", 3.0),
    ("0.25f", 0.25), ("0.25ff", 0.25), ("5e-15", 5.0), (".5e-14", 5.0),
])
def test_one_value_with_a_unit(text, expected, tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(UNITS.read_text().replace("Cw0 qa qb 2e-9u", f"Cw0 qa qb {text}"))
    found = wiring.capacitors(path)[0]
    assert found.ends == ("qa", "qb")
    assert found.farads * 1e15 == pytest.approx(expected, rel=1e-9)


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
