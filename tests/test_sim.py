from pathlib import Path

import pytest

from parma import sim
from parma.errors import SimError

CASES = Path(__file__).resolve().parent / "cases"


def run_case(name, folder, expect=("out_mv",)):
    return sim.run((CASES / name).read_text(), "", "tt_1v80", expect, name=name, folder=folder)


@pytest.mark.ngspice
def test_figure_read(tmp_path):
    result = run_case("sim_inverter.sp", tmp_path)
    assert 0 <= result["out_mv"] < 10


@pytest.mark.ngspice
def test_missing_figure(tmp_path):
    with pytest.raises(SimError, match="ngspice printed no gain_db"):
        run_case("sim_inverter.sp", tmp_path, expect=("out_mv", "gain_db"))


@pytest.mark.ngspice
def test_garbled_figure(tmp_path):
    with pytest.raises(SimError, match="garbled figure line 'out_mv = 0.0.1e-3'"):
        run_case("sim_garbled.sp", tmp_path)


@pytest.mark.ngspice
def test_ngspice_error(tmp_path):
    with pytest.raises(SimError, match="ngspice error: .*could not find a valid modelname"):
        run_case("sim_error.sp", tmp_path)


# a bench names its includes from the project's root, as signoff reads them
INCLUDED = """* include test
.include $ROOT/benches/fixture.sp
Vclk clk 0 0
Rout out 0 1meg
Routb outb 0 1meg
.control
op
let en_mv = v(en) * 1e3
print en_mv
.endc
"""


@pytest.mark.ngspice
def test_include_from_the_root(tmp_path):
    # clk low, so the two inverters of the fixture hold EN low
    result = sim.run(INCLUDED, "", "tt_1v80", ("en_mv",), name="included", folder=tmp_path)
    assert abs(result["en_mv"]) < 1


@pytest.mark.ngspice
def test_missing_include_fails(tmp_path):
    bench = INCLUDED.replace("benches/fixture.sp", "benches/no_such_fixture.sp")
    with pytest.raises(SimError, match="ngspice error"):
        sim.run(bench, "", "tt_1v80", ("en_mv",), name="included", folder=tmp_path)


def test_unknown_process(tmp_path):
    bench = (CASES / "sim_inverter.sp").read_text()
    with pytest.raises(SimError, match="unknown process 'nokit'"):
        sim.run(bench, "", sim.Corner("nokit", 1.8), ["out_mv"], folder=tmp_path)
    with pytest.raises(SimError, match="unknown process 'nokit'"):
        sim.run(bench, "", "nokit_1v80", ["out_mv"], folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_measure_lines_read():
    output = ("Circuit: * check\n"
              "charge_en           =  -1.81503e-13 from=  1.05000e-08 to=  9.05000e-08\n"
              "energy_fj = 2.543641e+02\n"
              "Stack = 0 bytes.\n")
    assert sim.parse(output, "check") == {"charge_en": (-1.81503e-13,), "energy_fj": (254.3641,)}


def test_missing_kit(tmp_path, monkeypatch):
    bench = (CASES / "sim_inverter.sp").read_text()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="the kit has no .*parameters_fet_tt.spice"):
        sim.run(bench, "", "tt_1v80", folder=tmp_path / "run")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimError, match="PDK_ROOT is not set"):
        sim.run(bench, "", "tt_1v80", folder=tmp_path / "run")
