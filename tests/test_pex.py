import re
from pathlib import Path

import pytest

from parma import cli, pex, sim
from parma.errors import ParmaError

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY_RESISTOR = re.compile(r"^R\S* (VDD|VSS)(__\S+)? ", re.IGNORECASE)


def case(name):
    return (CASES / f"pex_{name}.spice").read_text()


def reduced_resistors(text):
    """The resistors that the reduction wrote, by their pair of nodes."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"R(VDD|VSS)_\d+", fields[0]):
            found[frozenset(fields[1:3])] = float(fields[3])
    return found


def kept_lines(text):
    return [line for line in text.splitlines() if not SUPPLY_RESISTOR.match(line)]


# reduction by hand

def test_series_and_parallel():
    text, summary = pex.reduce_supplies(case("series"))
    assert reduced_resistors(text) == pytest.approx({frozenset({"VDD", "VDD__c"}): 500.0}, rel=1e-6)
    assert summary.before == {"VDD": pex.Network(4, 4), "VSS": pex.Network(0, 1)}
    assert summary.after == {"VDD": pex.Network(1, 2), "VSS": pex.Network(0, 1)}


@pytest.mark.parametrize("arms, port_links", [
    ((200, 400), {"VSS__p": 350.0, "VSS__q": 700.0}),
    ((400, 200), {"VSS__p": 700.0, "VSS__q": 350.0}),
])
def test_star_becomes_delta(arms, port_links):
    source = case("star").replace("R1 VSS__m VSS__p 200", f"R1 VSS__m VSS__p {arms[0]}")
    source = source.replace("R2 VSS__q VSS__m 400", f"R2 VSS__q VSS__m {arms[1]}")
    expected = {frozenset({"VSS", node}): ohms for node, ohms in port_links.items()}
    expected[frozenset({"VSS__p", "VSS__q"})] = 1400.0
    expected[frozenset({"VDD", "VDD__x"})] = 100.0
    expected[frozenset({"VDD", "VDD__y"})] = 200.0
    assert reduced_resistors(pex.reduce_supplies(source)[0]) == pytest.approx(expected, rel=1e-6)


def test_direct_link_between_conducting_nodes_is_kept():
    source = case("star").replace("R4 VDD__y VDD 200", "R4 VDD__y VDD 200\nR5 VDD__x VDD__y 1e8")
    resistors = reduced_resistors(pex.reduce_supplies(source)[0])
    assert resistors[frozenset({"VDD__x", "VDD__y"})] == pytest.approx(1e8, rel=1e-6)


def test_attached_nodes_and_body_conduction():
    text, summary = pex.reduce_supplies(case("attached"))
    assert reduced_resistors(text) == pytest.approx({
        frozenset({"VDD", "VDD__a"}): 250 / 3,
        frozenset({"VDD", "VDD__e"}): 150.0,
        frozenset({"VDD", "VDD__w"}): 275.0,
        frozenset({"VDD", "VDD__v"}): 550.0,
        frozenset({"VDD__w", "VDD__v"}): 550 / 3,
    }, rel=1e-6)
    assert summary.before["VDD"] == pex.Network(5, 5)
    assert summary.after["VDD"] == pex.Network(5, 5)


def test_dummy_on_both_supplies_is_attached():
    # drain on VDD, gate and source on VSS pieces make X2 a dummy, so VSS__t is attached and only
    # VSS__s, 40 ohm past it, conducts
    source = case("series").replace("X1 out in VSS VSS", "X1 out in VSS__s VSS")
    source = source.replace(".ends", "X2 VDD VSS__g VSS__t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                     "R4 VSS VSS__g 10\nR5 VSS VSS__t 20\nR6 VSS__t VSS__g 30\n"
                                     "R7 VSS__t VSS__s 40\n.ends")
    resistors = reduced_resistors(pex.reduce_supplies(source)[0])
    assert {pair: ohms for pair, ohms in resistors.items() if "VSS" in pair} == pytest.approx({
        frozenset({"VSS", "VSS__g"}): 10 * 50 / 60,
        frozenset({"VSS", "VSS__t"}): 20 * 40 / 60,
        frozenset({"VSS", "VSS__s"}): 20 * 40 / 60 + 40,
    }, rel=1e-6)
    assert not any("VSS__t" in pair and "VSS__s" in pair for pair in resistors)


def test_other_lines_unchanged_and_in_order():
    source = case("attached")
    text, _ = pex.reduce_supplies(source)
    assert kept_lines(text) == kept_lines(source)
    # the reduced network takes the place of the net's first resistor
    lines = text.splitlines()
    start = lines.index("X1 out in bl VDD__w sky130_fd_pr__pfet_01v8 w=1 l=0.15") + 1
    assert [line.split()[0] for line in lines[start:start + 5]] == [f"RVDD_{number}" for number in range(5)]
    assert lines[start + 5] == "C0 VDD__e out 1f"


def test_names_of_the_netlist_are_not_taken_again():
    source = case("series").replace("X1 out in VSS VSS", "RVDD_0 out out__t0 5\nX1 out__t0 in VSS VSS")
    text, _ = pex.reduce_supplies(source)
    assert "RVDD_0 out out__t0 5" in text.splitlines()
    assert "RVDD_1 VDD VDD__c 500" in text.splitlines()


def test_self_loop_dropped_and_case_ignored():
    source = case("series").replace("R3 VDD__c VDD__b 300", "R3 vdd__C VDD__B 300\nR4 VDD__b VDD__b 7")
    text, summary = pex.reduce_supplies(source)
    assert reduced_resistors(text) == pytest.approx({frozenset({"VDD", "VDD__c"}): 500.0}, rel=1e-6)
    assert summary.before["VDD"] == pex.Network(5, 4)


@pytest.mark.parametrize("text, number", [
    ("1k", 1e3), ("2.5meg", 2.5e6), ("2.5MEG", 2.5e6), ("3f", 3e-15), ("1m", 1e-3), ("4a", 4e-18),
    ("7e-3u", 7e-9), (".5p", 5e-13), ("12", 12.0), ("-2n", -2e-9),
])
def test_values_with_suffixes(text, number):
    assert pex.value(text) == pytest.approx(number, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1k5", "meg", "1..2", "1e", "", "2.8fF", "1e999"])
def test_garbled_values(text):
    assert pex.value(text) is None


def test_suffixes_in_the_network():
    source = case("series").replace("VDD__a 100", "VDD__a 0.1k").replace("VDD__b 200", "VDD__b 2e-4meg")
    source = source.replace("VDD__c 600", "VDD__c 6e17f")
    assert reduced_resistors(pex.reduce_supplies(source)[0]) == pytest.approx(
        {frozenset({"VDD", "VDD__c"}): 500.0}, rel=1e-6)


def test_smallest_resistor_accepted():
    source = case("series").replace("VDD__b 200", "VDD__b 1e-3")
    assert reduced_resistors(pex.reduce_supplies(source)[0]) == pytest.approx(
        {frozenset({"VDD", "VDD__c"}): 300.001}, rel=1e-9)


def test_written_and_printed(tmp_path, capsys):
    out = tmp_path / "reduced.spice"
    assert cli.main(["pex", "--netlist", str(CASES / "pex_series.spice"), "--out", str(out)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "VDD: resistors 4 to 1, nodes 4 to 2",
        "VSS: resistors 0 to 0, nodes 1 to 1",
        "resistors under 10 ohm shorted: 0",
        f"wrote {out}",
    ]
    lines = out.read_text().splitlines()
    assert lines[0] == (f"* generated by parma pex from {CASES / 'pex_series.spice'}, "
                        "with the supply networks of VDD, VSS reduced and 0 resistors under 10 ohm shorted")
    assert "\n".join(lines[1:]) + "\n" == pex.reduce_supplies(case("series"))[0]


# refusals

def edited(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


@pytest.mark.parametrize("edit, supplies, message", [
    (None, "VDD,VSS", "does not exist"),
    (edited(".subckt pex_series in out VDD VSS\n", ""), "VDD,VSS", "the netlist has no .subckt"),
    (edited(".ends\n", ""), "VDD,VSS", "the netlist has no .ends after its .subckt"),
    (edited(".ends\n", ".ends\n.subckt other a b\n.ends\n"), "VDD,VSS", "line 11: a second .subckt"),
    (edited("VDD__b 200", "VDD__b 2x0"), "VDD,VSS", "line 7: not a resistor of the form R<name> NODE NODE VALUE"),
    (edited("VDD__b 200", "VDD__b"), "VDD,VSS", "line 7: not a resistor of the form"),
    (edited("VDD__b 200", "VDD__b 200 m=2"), "VDD,VSS", "line 7: not a resistor of the form"),
    (edited("VDD__b 200", "VDD__b 0"), "VDD,VSS", "line 7: resistor R1 is not positive"),
    (edited("VDD__b 200", "VDD__b -200"), "VDD,VSS", "line 7: resistor R1 is not positive"),
    (edited("VDD__b 200", "VDD__b 1e-320"), "VDD,VSS", "the supply net VDD: its conductance matrix cannot be solved"),
    (edited("R0 VDD VDD__a", "R0 VDD__z VDD__a"), "VDD,VSS", "the supply net VDD has pieces such as VDD__a "
                                                            "but no port node VDD"),
    (edited("R1 VDD__a VDD__b 200\n", ""), "VDD,VSS", "the supply net VDD: VDD__b is not connected to the port VDD"),
    (edited("X0 out in VDD__c", "X0 out in VDD__q"), "VDD,VSS", "VDD__q is not connected to the port VDD"),
    (edited("R1 VDD__a VDD__b", "R1 VDD__a out"), "VDD,VSS", "line 7: resistor R1 leaves the supply net VDD"),
    (edited("R1 VDD__a VDD__b", "R1 VSS__a VDD__b"), "VDD,VSS", "line 7: resistor R1 leaves the supply net VSS"),
    (lambda text: text, "VDD,VSS,VPWR", "the supply net VPWR is not in the netlist"),
    (lambda text: text, "VDD,vdd", "the supply net VDD is given twice"),
    (lambda text: text, "VDD,VDD__a", "the supply net VDD__a is a piece of the supply net VDD"),
    (lambda text: text, ",", "no supply net was given"),
    (edited(".ends", "Q0 out in VSS npn\n.ends"), "VDD,VSS", "line 10: cannot be parsed: 'Q0 out in VSS npn'"),
    (edited(".ends", ".param width=1\n.ends"), "VDD,VSS", "line 10: cannot be parsed"),
    (edited("X1 out in VSS VSS", "X1 out in VSS"), "VDD,VSS", "line 5: not a device of the form"),
    (edited("X1 out in VSS VSS", "X1 out in VSS VSS VSS"), "VDD,VSS", "line 5: not a device of the form"),
    (edited(".ends", "C0 out VSS 1f m=2\n.ends"), "VDD,VSS", "line 10: not a capacitor of the form"),
    (edited(".ends", "C0 out VSS 1q\n.ends"), "VDD,VSS", "line 10: not a capacitor of the form"),
    (edited(".ends", "* note\n+ R9 VDD VDD__c 1\n.ends"), "VDD,VSS", "line 11: a continuation line follows no element"),
    (edited(".ends\n", ".ends\nR9 VDD VDD__c 1\n"), "VDD,VSS", "line 11: an element outside the .subckt"),
])
def test_refused(edit, supplies, message, tmp_path, capsys):
    netlist = tmp_path / "pex_series.spice"
    if edit is not None:
        netlist.write_text(edit(case("series")))
    out = tmp_path / "reduced.spice"
    with pytest.raises(ParmaError, match=re.escape(message)):
        pex.write(netlist, out, [name for name in supplies.split(",") if name])

    assert cli.main(["pex", "--netlist", str(netlist), "--out", str(out), "--supplies", supplies]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("parma: error: ") and message in captured.err
    assert sorted(path.name for path in tmp_path.iterdir()) == ([netlist.name] if edit else [])


@pytest.mark.parametrize("resistor, supply", [
    ("R1 VDD__a out 200", "VDD"), ("R1 out VDD__a 200", "VDD"),
    ("R1 VSS__a VDD__b 200", "VSS"), ("R1 VDD__b VSS__a 200", "VDD"),
])
def test_resistor_leaving_a_supply_at_either_end(resistor, supply, tmp_path, capsys):
    netlist = tmp_path / "pex_series.spice"
    netlist.write_text(edited("R1 VDD__a VDD__b 200", resistor)(case("series")))
    message = f"{netlist}: line 7: resistor R1 leaves the supply net {supply}: {resistor!r}"
    out = tmp_path / "reduced.spice"
    with pytest.raises(pex.PexError) as caught:
        pex.write(netlist, out)
    assert str(caught.value) == message

    assert cli.main(["pex", "--netlist", str(netlist), "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"parma: error: {message}\n"
    assert not out.exists()


def test_continuation_lines_read_as_one():
    source = case("series").replace("R2 VDD__b VDD__c 600", "R2 VDD__b\n+ VDD__c 600")
    text, _ = pex.reduce_supplies(source)
    assert reduced_resistors(text) == pytest.approx({frozenset({"VDD", "VDD__c"}): 500.0}, rel=1e-6)
    assert "+ VDD__c 600" not in text


def test_failed_run_keeps_an_existing_output(tmp_path):
    out = tmp_path / "reduced.spice"
    out.write_text("before\n")
    netlist = tmp_path / "pex_series.spice"
    netlist.write_text(case("series").replace("VDD__b 200", "VDD__b 0"))
    with pytest.raises(ParmaError):
        pex.write(netlist, out)
    assert out.read_text() == "before\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == [netlist.name, out.name]


# against ngspice

def delays(cells, folder):
    bench = case("inverter_bench")
    result = sim.run(bench, cells, "tt_1v80", expect=("fall_ps", "rise_ps"), name="pex", folder=folder)
    return result["fall_ps"], result["rise_ps"]


@pytest.mark.ngspice
def test_reduced_supplies_keep_the_delay(tmp_path):
    full = case("inverter")
    reduced, summary = pex.reduce_supplies(full)
    bare = re.sub(r"\b(VDD|VSS)__\w+", r"\1", "\n".join(kept_lines(full)))
    assert summary.after["VDD"].resistors < summary.before["VDD"].resistors

    exact = delays(full, tmp_path / "full")
    assert delays(reduced, tmp_path / "reduced") == pytest.approx(exact, abs=0.1)
    # without the supply resistance both edges are several ps faster, so the test can tell
    assert all(abs(value - reference) > 2.0 for value, reference in zip(delays(bare, tmp_path / "bare"), exact))


# resistors under 10 ohm

SMALL = """.subckt cell A Y VDD VSS
R1 A A__n1 {first}
R2 A__n1 A__n2 {second}
C1 A__n1 A__n2 1f
C2 A__n2 VSS 2f
X1 Y A__n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
"""


@pytest.mark.parametrize("first, second, kept", [(9.99, 50.0, {"R2"}), (10.0, 50.0, {"R1", "R2"}),
                                                  (50.0, 9.99, {"R1"})])
def test_resistors_just_under_ten_ohm_are_shorted(first, second, kept):
    text, shorted = pex.short_small(SMALL.format(first=first, second=second))
    names = {line.split()[0] for line in text.splitlines() if line.startswith("R")}
    assert names == kept
    assert shorted == 2 - len(kept)


def test_a_shorted_piece_takes_the_port_name_at_either_end():
    for text in (SMALL.format(first=5.0, second=50.0), SMALL.format(first=5.0, second=50.0).replace(
            "R1 A A__n1", "R1 A__n1 A")):
        out, _ = pex.short_small(text)
        assert "R2 A A__n2 50.0" in out.splitlines()
        assert "C1 A A__n2 1f" in out.splitlines()


def test_a_capacitor_across_a_shorted_resistor_is_dropped_and_devices_follow():
    out, shorted = pex.short_small(SMALL.format(first=50.0, second=5.0))
    lines = out.splitlines()
    assert shorted == 1
    assert not any(line.startswith("C1 ") for line in lines)
    assert "C2 A__n1 VSS 2f" in lines
    assert "X1 Y A__n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines


@pytest.mark.parametrize("resistor", ["R3 A__n2 Y 2", "R3 Y A 2"])
def test_two_nets_joined_by_a_small_resistor_are_refused(resistor):
    text = SMALL.format(first=50.0, second=50.0).replace("C2 A__n2 VSS 2f", resistor)
    with pytest.raises(pex.PexError, match="joins the nets (A and Y|Y and A)"):
        pex.short_small(text)


def test_garbled_small_resistor_is_refused():
    with pytest.raises(pex.PexError, match="not a resistor"):
        pex.short_small(SMALL.format(first="5x", second=50.0))


@pytest.mark.ngspice
def test_shorted_pieces_keep_the_delay(tmp_path):
    """A 9.9 ohm piece between the inverter's output and its 1 fF load moves neither edge by 0.05 ps
    when it is shorted, while a 20 kohm one in its place, which is kept, moves both by more than
    0.5 ps (0.85 ps and 0.78 ps when this test was written), so the comparison can tell."""
    full = case("inverter").replace("C1 out VSS 1f", "R13 out out__n1 {ohms}\nC1 out__n1 VSS 1f")
    small, shorted = pex.short_small(full.format(ohms=9.9))
    assert shorted == 1 and "R13" not in small
    exact = delays(full.format(ohms=9.9), tmp_path / "exact")
    assert delays(small, tmp_path / "shorted") == pytest.approx(exact, abs=0.05)
    large, shorted = pex.short_small(full.format(ohms=20000))
    assert shorted == 0
    assert all(abs(value - reference) > 0.5 for value, reference in zip(delays(large, tmp_path / "large"), exact))
