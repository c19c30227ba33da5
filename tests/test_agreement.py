import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from parma import agreement, cli, design, netlist, sim
from parma.agreement import AgreementError, Comparison, Nominal, Point, Sizing
from parma.errors import ParmaError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "sense_amp.toml"
ALL_MINIMUM = ROOT / "tests" / "cases" / "all_minimum.toml"
TERMS = {term.name: term for term in agreement.TERMS}
STEP_MV = 2 * agreement.RANGE_V / 2 ** agreement.STEPS * 1e3


def cells(path=SIZING):
    return netlist.render(design.load(path))


def elements(body):
    return {line.split()[0]: line.split()[1:] for line in body.splitlines() if line.strip()}


# instrumented netlist

def test_instrument_adds_zero_sources():
    text = cells()
    body, fingers = agreement.instrument(text)
    found = elements(body)

    # 2 input, 2 latch NMOS, 2 latch PMOS and 1 precharge finger on each side
    assert len(fingers) == 14
    assert sum(name.startswith("Vsense_") for name in found) == 14
    assert sum(name.startswith("Fbeta_") for name in found) == 14
    assert sum(name.startswith("Vvt_") for name in found) == 8

    for finger in fingers:
        device = found[f"X{finger.name}"]
        assert device[:2] == [f"{finger.name}_d", f"{finger.pair}_{finger.side}_g"]
        assert found[f"Vsense_{finger.name}"] == [finger.drain, f"{finger.name}_d", "0"]
        assert found[f"Fbeta_{finger.name}"] == [finger.drain, device[2], f"Vsense_{finger.name}", "0"]

    gates = {"input": ("BL", "BLB"), "latch_n": ("qb", "qa"), "latch_p": ("qb", "qa"), "precharge": ("EN", "EN")}
    for pair, (gate_a, gate_b) in gates.items():
        assert found[f"Vvt_{pair}_a"] == [gate_a, f"{pair}_a_g", "0"]
        assert found[f"Vvt_{pair}_b"] == [gate_b, f"{pair}_b_g", "0"]
    assert found["Cload_a"] == ["qa", "VSS", "0"]
    assert found["Cload_b"] == ["qb", "VSS", "0"]

    # the tail and the buffers are left as drawn, and no pair device keeps its own name
    kept = [line for line in text.splitlines() if line.startswith(("Xtail", "Xbuffer"))]
    assert len(kept) == 8 and all(line in body.splitlines() for line in kept)
    devices = {name for name in found if name.startswith("X")}
    assert devices == {f"X{finger.name}" for finger in fingers} | {line.split()[0] for line in kept}


def drop(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


@pytest.mark.parametrize("garble, message", [
    (lambda text: drop(text, ".subckt"), "holds 0 subcircuits, not the one cell"),
    (lambda text: text + text, "holds 2 subcircuits, not the one cell"),
    (lambda text: text.replace("BL BLB EN", "BLB BL EN", 1), "ports are BLB BL EN OUT OUTB VDD VSS, not BL BLB"),
    (lambda text: text.replace(" OUTB VDD VSS", " OUTB VDD", 1), "ports are BL BLB EN OUT OUTB VDD, not"),
    (lambda text: drop(text, "Xprecharge_b"), "no finger of precharge_b"),
    (lambda text: drop(text, "Xlatch_na"), "no finger of latch_n_a"),
    (lambda text: drop(text, "Xlatch_pa_1"), "latch_p has 1 fingers on side a and 2 on side b"),
    (lambda text: drop(text, "Xinput_b_0"), "input has 2 fingers on side a and 1 on side b"),
    (lambda text: text.replace("Xinput_a_1 xa1 BL ", "Xinput_a_1 xa1 BLB ", 1),
     "the fingers of input_a have their gates on BL and BLB"),
    (lambda text: drop(text, ".ends"), "no .ends line"),
])
def test_instrument_refuses_garbled_cells(garble, message):
    text = garble(cells())
    assert text != cells()
    with pytest.raises(AgreementError, match=re.escape(message)):
        agreement.instrument(text)


# nominal figures

VDD = 1.6
V_INPUT = 1.6
VTH = 0.5
TIMES = np.arange(1001) * 1e-12


def ramp(points):
    times, values = zip(*points)
    return np.interp(TIMES, times, values)


# V_S reaches V_I - V_T1 = 1.1 V at 200.5 ps and falls at 2 V/ns up to 551 ps, then at 0.5 V/ns.
# V_A drops below 1.1 V at 550.5 ps, so the seed phase runs from the sample at 201 ps to 551 ps.
SEED_VS = ramp([(0, 1.3), (100.5e-12, 1.3), (551e-12, 0.399), (1e-9, 0.399 - 0.5e9 * 449e-12)])
SEED_VA = ramp([(0, 1.6), (300.5e-12, 1.6), (1e-9, 1.6 - 2e9 * 699.5e-12)])
VTH_TRACE = np.full(TIMES.size, VTH)


def test_nominal_figures_of_known_phases():
    t_start, t_m, ka_tm, kb = agreement.nominal_figures(TIMES, SEED_VS, SEED_VA, VTH_TRACE, V_INPUT, 800.25e-12)
    assert t_start == pytest.approx(201e-12, rel=1e-9, abs=0)
    assert t_m == pytest.approx(551e-12, rel=1e-9, abs=0)
    assert ka_tm == pytest.approx(2e9 * 350e-12, rel=1e-9)
    assert kb == pytest.approx(0.5e9, rel=1e-9)


def test_nominal_figures_in_triode_at_turn_on():
    vs = ramp([(0, 1.3), (100.5e-12, 1.3), (1e-9, 1.3 - 2e9 * 899.5e-12)])
    va = np.full(TIMES.size, 0.9)
    t_start, t_m, ka_tm, kb = agreement.nominal_figures(TIMES, vs, va, VTH_TRACE, V_INPUT, 400.25e-12)
    assert t_start == t_m == pytest.approx(201e-12, rel=1e-9, abs=0)
    assert ka_tm == 0.0
    assert kb == pytest.approx(2e9, rel=1e-9)


@pytest.mark.parametrize("vs, va, t_end, message", [
    (np.full(TIMES.size, 1.3), SEED_VA, 800e-12, "never reaches an input pair that conducts"),
    (SEED_VS, np.full(TIMES.size, 1.6), 800e-12, "never reaches an input pair in the triode region"),
    (SEED_VS, SEED_VA, 400e-12, "the PMOS latch turns on at 400.0 ps, before the seed phase ends at 551.0 ps"),
    (SEED_VS, SEED_VA, 551e-12, "the PMOS latch turns on at 551.0 ps, before the seed phase ends at 551.0 ps"),
    (ramp([(0, 1.3), (100.5e-12, 1.3), (551e-12, 0.399), (1e-9, 0.399)]), SEED_VA, 800e-12,
     "the common source does not fall in the regeneration phase"),
])
def test_nominal_figures_refused(vs, va, t_end, message):
    with pytest.raises(AgreementError, match=re.escape(message)):
        agreement.nominal_figures(TIMES, vs, va, VTH_TRACE, V_INPUT, t_end)


def write_raw(path, plot, traces):
    raw = RawWrite(plot_name=plot, numtype="double")
    for name, values in traces.items():
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace(name, np.asarray(values, dtype=float), whattype=kind, numerical_type="double"))
    raw.save(str(path))


# qa falls at 1 V/ns from 300 ps and at 3 V/ns from 600 ps, so it crosses VDD - |V_TP| = 1.1512 V at
# 649.6 ps, between two samples. V_S falls at 0.5 V/ns from t_m and at 1.5 V/ns from 600 ps, so both
# k_B and C depend on that time.
def test_read_nominal_turn_on_between_samples(tmp_path):
    sizing = design.load(SIZING)
    _, fingers = agreement.instrument(netlist.render(sizing))
    gates = np.round(np.arange(0.3, VDD + 1e-9, 0.01), 2)
    write_raw(tmp_path / "probe.raw", "DC transfer characteristic",
              {"v(pg)": gates, "i(vprobe_input)": -1e-4 / 2 * (gates - 0.2) ** 2,
               "i(vprobe_latch_n)": -2e-4 / 2 * (gates - 0.25) ** 2})

    traces = {"time": TIMES, "v(en)": ramp([(0, 0), (50e-12, 0), (70e-12, VDD), (1e-9, VDD)]),
              "v(s)": ramp([(0, 1.3), (100.5e-12, 1.3), (551e-12, 0.399), (600e-12, 0.3745),
                            (1e-9, 0.3745 - 1.5e9 * 400e-12)]),
              "v(qa)": ramp([(0, VDD), (300e-12, VDD), (600e-12, 1.3), (1e-9, 1.3 - 3e9 * 400e-12)])}
    for finger in fingers:
        if finger.pair == "input":
            traces[f"v({finger.drain})"] = SEED_VA
        if finger.pair == "latch_n" and finger.side == "a":
            traces[agreement._bsim(finger.name, finger.model, "id")] = np.full(TIMES.size, 10e-6)
    first = agreement._one(fingers, "input")
    traces[agreement._bsim(first.name, first.model, "vth")] = VTH_TRACE
    write_raw(tmp_path / "nominal.raw", "Transient Analysis", traces)

    figures = {"vt_input": 0.5, "vt_latch_n": 0.625, "vt_latch_p": 0.4488, "vt_precharge": 0.4}
    nominal = agreement.read_nominal(tmp_path, figures, fingers, sizing, VDD, 0.0)
    stop = 649.6e-12
    assert nominal.t_start == pytest.approx(201e-12, rel=1e-9, abs=0)
    assert nominal.t_m == pytest.approx(551e-12, rel=1e-9, abs=0)
    assert nominal.kb == pytest.approx((0.5e9 * 49e-12 + 1.5e9 * (stop - 600e-12)) / (stop - 551e-12), rel=1e-6)
    assert nominal.c == pytest.approx(20e-6 * (stop - TIMES[70]) / 0.4488, rel=1e-6, abs=0)
    assert nominal.beta_input == pytest.approx(1e-4 * sizing["input_a"].nf, rel=1e-9, abs=0)
    assert nominal.beta_latch == pytest.approx(2e-4 * sizing["latch_na"].nf, rel=1e-9, abs=0)


# output capacitance

def test_output_capacitance_of_a_ramp():
    slope = 1.25e9
    current = np.full(TIMES.size, 20e-6)
    c = agreement.output_capacitance(TIMES, VDD - slope * TIMES, current, 100.3e-12, 700.7e-12)
    assert c == pytest.approx(20e-6 / slope, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(300e-12, 300e-12), (300.5e-12, 200e-12)])
def test_output_capacitance_needs_start_before_stop(start, stop):
    with pytest.raises(AgreementError, match="falls below the PMOS latch's turn-on before EN has settled"):
        agreement.output_capacitance(TIMES, VDD - 1e9 * TIMES, np.full(TIMES.size, 20e-6), start, stop)


@pytest.mark.parametrize("output, current", [(0.2 + 1e9 * TIMES, 20e-6), (VDD - 1e9 * TIMES, -20e-6)])
def test_output_capacitance_needs_a_falling_output(output, current):
    with pytest.raises(AgreementError, match="the output does not fall while the latch NMOS conducts"):
        agreement.output_capacitance(TIMES, output, np.full(TIMES.size, current), 100e-12, 700e-12)


# current factor

GATES = np.round(np.arange(0.3, 1.62 + 1e-9, 0.01), 2)


@pytest.mark.parametrize("vt, beta, nf", [(0.2, 3.1e-4, 1), (0.25, 1.7e-4, 3)])
def test_current_factor_of_a_square_law(vt, beta, nf):
    current = beta / 2 * (GATES - vt) ** 2
    assert agreement.current_factor(GATES, current, 1.62, nf) == pytest.approx(beta * nf, rel=1e-9, abs=0)


@pytest.mark.parametrize("current, message", [
    (np.zeros(GATES.size), "positive drain currents"),
    (-1.5e-4 * (GATES - 0.2) ** 2, "positive drain currents"),
    (1.5e-4 * (2.0 - GATES) ** 2, "does not rise"),
])
def test_current_factor_refused(current, message):
    with np.errstate(invalid="ignore"), pytest.raises(AgreementError, match=f"current-factor probe: .*{message}"):
        agreement.current_factor(GATES, current, 1.62, 1)


# comparison and sizing

@pytest.mark.parametrize("simulated, predicted, agrees", [
    (10.0, 12.999, True), (10.0, 13.001, False), (10.0, 7.001, True), (10.0, 6.999, False),
    (-10.0, -12.999, True), (-10.0, -13.001, False), (-10.0, -7.001, True), (-10.0, -6.999, False),
    (10.0, -10.0, False), (-10.0, 10.0, False), (10.0, -0.5, False), (-10.0, 0.5, False),
])
def test_comparison_within_thirty_percent(simulated, predicted, agrees):
    assert Comparison("tt_1v62", 1.2, TERMS["input_beta"], predicted, simulated).agrees is agrees


# the regeneration term sqrt(C k_B / (2 beta_I)) is 10 mV, so input_beta is 0.04 * 100 mV = 4 mV,
# latch_beta 0.08 * 10 mV = 0.8 mV, load 4.8 mV and the thresholds 8% of 500 and 625 mV
NOMINAL = Nominal(100e-12, 300e-12, 0.1, 1e8, 2e-15, 1e-3, 2e-3,
                  {"input": 0.5, "latch_n": 0.625, "latch_p": 0.45, "precharge": 0.4})
PREDICTED = {"input_beta": 4.0, "latch_beta": 0.8, "load": 4.8, "input_vt": 40.0, "latch_vt": 50.0}
UNPREDICTED = {"latch_p_beta": -0.7, "latch_p_vt": 1.1, "precharge_beta": -3.0, "precharge_vt": 2.0}


# the attempts that read the nominal transient predict the hand figures of equation (17) and the
# simulated values of the other pairs, so that the ratios below are those of equation (17) as well
FOUND = {"stack": dict(PREDICTED), "linear_channel": {**PREDICTED, **UNPREDICTED},
         "linear_drain": {**PREDICTED, **UNPREDICTED}}


def point(common_mode, ratios, found=FOUND):
    simulated = {name: value / ratios.get(name, 1.0) for name, value in PREDICTED.items()}
    return Point("tt_1v62", 1.62, common_mode, NOMINAL, {**simulated, **UNPREDICTED}, True, Path("log"), found)


def test_predicted_terms_by_hand():
    found = point(-0.2, {})
    for name, value in PREDICTED.items():
        assert found.prediction("printed", TERMS[name]) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("attempt", ["stack", "linear_channel", "linear_drain"])
def test_prediction_of_each_attempt(attempt):
    found = point(-0.2, {}, {**FOUND, attempt: {**FOUND[attempt], "latch_vt": 77.0}})
    assert found.prediction(attempt, TERMS["latch_vt"]) == 77.0
    assert found.predicted(TERMS["latch_vt"]) == (77.0 if attempt == agreement.BEST else 50.0)


def test_prediction_missing_from_the_point():
    found = point(-0.2, {}, {"stack": dict(PREDICTED)})
    with pytest.raises(AgreementError, match=re.escape("tt_1v62 at 1.42 V: no prediction of load by attempt linear_drain")):
        found.predicted(TERMS["load"])


@pytest.mark.parametrize("order", [1, -1])
def test_share_of_each_attempt(order):
    # attempt 3 misses the load term at one of two points, attempt 1 the latch threshold at both
    points = [point(-0.5, {}, {**FOUND, "linear_drain": {**FOUND["linear_drain"], "load": 4.8 * 1.31},
                               "stack": {**FOUND["stack"], "latch_vt": 20.0}}),
              point(-0.1, {}, {**FOUND, "stack": {**FOUND["stack"], "latch_vt": 20.0}})]
    sizing = Sizing(Path("x.toml"), tuple(points[::order]))
    assert sizing.share_of("linear_drain") == pytest.approx(0.9, abs=1e-12)
    assert sizing.share_of("linear_drain", input_vt=False) == pytest.approx(7 / 8, abs=1e-12)
    assert sizing.share_of("stack") == pytest.approx(0.8, abs=1e-12)
    assert sizing.share_of("stack", input_vt=False) == pytest.approx(6 / 8, abs=1e-12)
    assert sizing.share_of("printed") == 1.0
    assert sizing.share == sizing.share_of(agreement.BEST)


@pytest.mark.parametrize("ratios, share, missed", [
    (({}, {}), 1.0, []),
    (({"input_beta": 1.31}, {"latch_vt": 0.69}), 0.8, [(-0.5, "input_beta"), (-0.1, "latch_vt")]),
    (({"input_beta": 1.31, "load": 1.29}, {"latch_vt": 0.69, "input_vt": -1.0}), 0.7,
     [(-0.5, "input_beta"), (-0.1, "input_vt"), (-0.1, "latch_vt")]),
])
def test_share_and_misses(ratios, share, missed):
    sizing = Sizing(Path("x.toml"), (point(-0.5, ratios[0]), point(-0.1, ratios[1])))
    assert sizing.share == pytest.approx(share, abs=1e-9)
    assert sizing.meets is (share >= agreement.TARGET)
    assert [(round(miss.common_mode_v - 1.62, 6), miss.term.name) for miss in sizing.misses()] == missed

    lines = agreement.summary([sizing])
    verdict = "meets" if sizing.meets else "misses"
    assert lines[0] == f"x: {round(share * 10)} of 10 points within 30% ({share:.0%}), {verdict} the target of 80%"
    assert len([line for line in lines if line.startswith("  miss: ")]) == len(missed)


def test_totals_by_hand():
    found = point(-0.3, {"input_beta": 2.0, "latch_vt": 0.5})
    simulated = [2.0, 0.8, 4.8, 40.0, 100.0, -0.7, 1.1, -3.0, 2.0]
    predicted = [4.0, 0.8, 4.8, 40.0, 50.0, -0.7, 1.1, -3.0, 2.0]
    totals = Sizing(Path("x.toml"), (found,)).totals(found)
    assert totals[0] == pytest.approx(math.sqrt(sum(value ** 2 for value in predicted)), rel=1e-12)
    assert totals[1] == pytest.approx(math.sqrt(sum(value ** 2 for value in simulated)), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_in_both_orders(order):
    points = [point(-0.5, {"input_beta": 1.1}), point(-0.3, {"input_beta": 0.6}), point(-0.1, {"input_beta": 0.9})]
    sizing = Sizing(Path("x.toml"), tuple(points[::order]))
    assert agreement._ratios(sizing, TERMS["input_beta"]) == pytest.approx((0.6, 1.1), rel=1e-12)
    assert agreement._ratios(sizing, TERMS["load"]) == pytest.approx((1.0, 1.0), rel=1e-12)


# the two measurements of C in one point, without ngspice

def point_run(c_load, tmp_path, monkeypatch):
    """run_point on the design with ngspice's figures and the raw file's nominal figures fed in."""
    nominal = replace(NOMINAL, c=10e-15)
    trips = {term.name: 1.0 + index for index, term in enumerate(agreement.TERMS)}
    figures = {**{f"vt_{pair}": nominal.vt[pair] for pair in agreement.PAIRS}, "c_load": c_load,
               **{f"trip_{name}_mv": value for name, value in trips.items()}}

    def run(bench, cells, corner, *, name, folder):
        log = Path(folder) / "deck.log"
        log.write_text("")
        return sim.Result({figure: [value] for figure, value in figures.items()}, Path(folder), log)

    monkeypatch.setattr(agreement.sim, "run", run)
    monkeypatch.setattr(agreement, "read_nominal", lambda *arguments: nominal)
    monkeypatch.setattr(agreement, "predictions", lambda *arguments: FOUND)
    job = agreement.Job(SIZING, "tt_1v62", -0.2, tmp_path / "point")
    return job, nominal, trips


@pytest.mark.parametrize("c_load", [10.19e-15, 9.81e-15, 10e-15])
def test_measured_and_read_c_within_two_percent(c_load, tmp_path, monkeypatch):
    job, nominal, trips = point_run(c_load, tmp_path, monkeypatch)
    found = agreement.run_point(job)
    assert found.nominal == nominal
    assert found.simulated == trips
    assert found.found == FOUND
    assert (found.vdd, found.common_mode) == (1.62, -0.2)


@pytest.mark.parametrize("c_load, shown", [(10.21e-15, "10.210"), (9.79e-15, "9.790"), (20e-15, "20.000"),
                                           (5e-15, "5.000")])
def test_measured_and_read_c_apart_by_over_two_percent(c_load, shown, tmp_path, monkeypatch):
    job, _, _ = point_run(c_load, tmp_path, monkeypatch)
    with pytest.raises(AgreementError) as caught:
        agreement.run_point(job)
    assert str(caught.value) == f"{job}: ngspice measured C = {shown} fF and the raw file gives 10.000 fF"


# arguments of the study, refused before any run

@pytest.mark.parametrize("arguments, message", [
    ({"designs": []}, "no sizing was given"),
    ({"designs": [SIZING, ROOT / "tests" / "sense_amp.toml"]}, "two sizings share a name"),
    ({"corners": []}, "no corner was given"),
    ({"corners": ["tt_1v62", "nokit_1v80"]}, "corner nokit_1v80: unknown process 'nokit'"),
    ({"corners": ["tt1v62"]}, "corner 'tt1v62' is not of the form tt_1v98"),
    ({"common_modes": []}, "no common-mode point was given"),
    ({"common_modes": [-0.5, 0.01]}, "a common mode of VDD+10 mV lies outside VDD - 1 V to VDD"),
    ({"common_modes": [-1.01, 0.0]}, "a common mode of VDD-1010 mV lies outside VDD - 1 V to VDD"),
    ({"corners": ["tt_1v62", "tt_1v62"]}, "a corner is given twice"),
    ({"common_modes": [-0.1, -0.1004]}, "two common modes fall on the same millivolt"),
    ({"workers": 0}, "the worker count must be a whole number of at least 1, not 0"),
    ({"workers": 1.5}, "not 1.5"),
    # the ends of the common-mode range pass, so the worker count is the one refused
    ({"common_modes": [-1.0, 0.0], "workers": 0}, "the worker count must be"),
])
def test_study_refuses_arguments(arguments, message, tmp_path):
    runs = tmp_path / "runs"
    with pytest.raises(ParmaError, match=re.escape(message)):
        agreement.study(**{"designs": [SIZING], "corners": ["tt_1v62"], "runs": runs, **arguments})
    assert not runs.exists()


@pytest.mark.parametrize("text, message", [
    (None, "no such design file"),
    ("cell = [\n", "not a readable TOML design"),
    (SIZING.read_text().replace("w = 2.55", "w = 0.3", 1), "below the kit's least width"),
])
def test_study_refuses_design_files(text, message, tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    runs = tmp_path / "runs"
    with pytest.raises(ParmaError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        agreement.study([SIZING, path], ["tt_1v62"], runs=runs)

    assert cli.main(["agreement", "--design", str(path), "--corners", "tt_1v62", "--runs", str(runs)]) == 2
    assert message in capsys.readouterr().err
    assert not runs.exists()


# runs of ngspice

@pytest.mark.ngspice
def test_all_minimum_sizing_decides(tmp_path, capsys):
    status = cli.main(["agreement", "--design", str(ALL_MINIMUM), "--corners", "tt_1v62", "--workers", "2",
                       "--runs", str(tmp_path)])
    out, err = capsys.readouterr()
    assert status in (0, 1), err
    assert "parma: error" not in err

    lines = out.splitlines()
    assert lines[0].startswith("all_minimum: ") and lines[0].endswith("the target of 80%")
    rows = [line for line in lines if re.match(r"  tt_1v62 \d\.\d\d V: simulated only: ", line)]
    assert len(rows) == len(agreement.COMMON_MODES)
    for row in rows:
        for term in agreement.TERMS:
            if not term.predicted:
                assert re.search(rf" {term.name} [+-]\d+\.\d\d", row), row

    logs = sorted((tmp_path / "all_minimum" / "tt_1v62").glob("cm*/deck.log"))
    assert len(logs) == len(agreement.COMMON_MODES)
    for log in logs:
        figures = sim.parse(log.read_text(errors="replace"), str(log))
        for term in agreement.TERMS:
            assert len(figures.get(f"trip_{term.name}_mv", ())) == 1, (log, term.name)
        # a source in series with the gate is an input offset, so this term is exact to the bisection
        vt_input_mv = figures["vt_input"][0] * 1e3
        assert abs(figures["trip_input_vt_mv"][0] - agreement.MISMATCH * vt_input_mv) <= STEP_MV, log


FINGER_BENCH = """\
* one input finger and one latch PMOS finger held at fixed bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN 0 {vdd}
Vbl BL 0 1.2
Vblb BLB 0 1.2
Vs s 0 0
Vxa xa0 0 0.6
Vqa qa 0 0.6
Vxb xb0 0 0
Vqb qb 0 0
%s
.control
op
let input_before = i(vxa)
let latch_p_before = i(vqa)
print input_before
print latch_p_before
alter @fbeta_input_a_0[gain] = 0.04
alter @fbeta_latch_p_a_0[gain] = 0.04
op
let input_after = i(vxa)
let latch_p_after = i(vqa)
let input_channel = i(vsense_input_a_0)
print input_after
print latch_p_after
print input_channel
.endc
"""


@pytest.mark.ngspice
def test_current_source_adds_four_percent(tmp_path):
    # qa and xa0 are held equal, so the latch NMOS finger between them carries nothing, and the
    # sources on xa0 and qa carry the input finger and the latch PMOS finger alone
    body, _ = agreement.instrument(cells(ALL_MINIMUM))
    result = sim.run(FINGER_BENCH % body, "", "tt_1v80", name="fbeta", folder=tmp_path)
    for name in ("input", "latch_p"):
        before, after = result[f"{name}_before"], result[f"{name}_after"]
        assert abs(before) > 1e-6
        assert after / before - 1 == pytest.approx(0.04, abs=0.002), name
    assert result["input_channel"] == pytest.approx(-result["input_before"], rel=1e-4)


# the stand-in's outputs take the sign of the split less 100 mV only from 3 ns, so every split of
# the bisection is decided by its run to the long stop
LATE_DECISION = """\
* outputs that decide at 3 ns
Vbl bl 0 0
Vblb blb 0 0
Bout out 0 v = {vdd} * u(time - 3e-9) * u(v(bl) - v(blb) - 0.1)
Boutb outb 0 v = {vdd} * u(time - 3e-9) * u(v(blb) - v(bl) + 0.1)
"""


@pytest.mark.ngspice
def test_split_decided_by_the_long_stop(tmp_path):
    deck = "\n".join([LATE_DECISION, ".control", *agreement.TRIP.full(1.62), *agreement._bisection("late"),
                      ".endc"]) + "\n"
    result = sim.run(deck, "", "tt_1v62", name="late", folder=tmp_path)
    assert agreement.TRIP.failures(result.log.read_text(errors="replace")) == []
    assert abs(result["trip_late_mv"] - 100.0) <= STEP_MV


@pytest.mark.parametrize("order", [1, -1])
def test_page_gives_latch_threshold_weight(order):
    # 8% of 625 mV is 50 mV, so simulated trip points of 100 and 25 mV are weights of 2 and 0.5
    points = [point(-0.5, {"latch_vt": 0.5}), point(-0.1, {"latch_vt": 2.0})]
    page = agreement.render_doc([Sizing(Path("x.toml"), tuple(points[::order]))], "a test", "plot.png")
    assert "the simulations give 0.50 to 2.00 on x." in " ".join(page.split())
    assert "input common modes of VDD − 500 mV, VDD − 100 mV." in " ".join(page.split())


# the plot

PLOTTED = [Sizing(Path("x.toml"), (point(-0.5, {"input_beta": 1.31}), point(-0.1, {"latch_vt": 0.69}))),
           Sizing(Path("y.toml"), (point(-0.3, {"load": 0.2, "input_vt": 3.0}),))]


def drawn(tmp_path, monkeypatch):
    figures = []
    monkeypatch.setattr(agreement.report, "save_figure", lambda figure, text, path: figures.append(figure))
    agreement.render_plot(PLOTTED, "a test", tmp_path / "plot.png")
    (figure,) = figures
    return figure


def test_plot_holds_every_point(tmp_path, monkeypatch):
    from matplotlib import pyplot

    figure = drawn(tmp_path, monkeypatch)
    try:
        plotted = 0
        for axis in figure.axes:
            (left, right), (bottom, top) = axis.get_xlim(), axis.get_ylim()
            # the lines of equality and tolerance are guides that the axes clip
            points = [offset for collection in axis.collections for offset in collection.get_offsets()]
            for x, y in points:
                assert left <= x <= right and bottom <= y <= top, (axis.get_title(), x, y)
            plotted += len(points)
        assert plotted == 15
    finally:
        pyplot.close(figure)


def test_plot_draws_the_bands_at_thirty_percent(tmp_path, monkeypatch):
    from matplotlib import pyplot

    figure = drawn(tmp_path, monkeypatch)
    try:
        assert len(figure.axes) == 2
        for axis in figure.axes:
            equality, *bands = axis.get_lines()
            simulated, predicted = (np.asarray(values, dtype=float) for values in equality.get_data())
            assert predicted == pytest.approx(simulated, rel=1e-12)
            factors = []
            for band in bands:
                x, y = (np.asarray(values, dtype=float) for values in band.get_data())
                assert x == pytest.approx(simulated, rel=1e-12)
                factors.append(y / x)
            # one band under the line of equality and one over it, in either order
            assert sorted(factors, key=lambda factor: factor[0]) == [pytest.approx([0.7, 0.7], rel=1e-12),
                                                                     pytest.approx([1.3, 1.3], rel=1e-12)]
    finally:
        pyplot.close(figure)


# the attempts that read the nominal transient

def test_bench_keeps_the_node_equation_figures_of_the_nominal_transient():
    text = cells()
    deck = agreement.bench(design.load(SIZING), text, 1.62, -0.2)
    lines = deck.splitlines()
    written = next(line for line in lines if line.startswith("write nominal.raw")).split()[2:]
    for device in agreement.linear_devices(text):
        for parameter in ("gm", "gds", "gmbs", "cgg", "cdd", "capbd", "cgso", "id"):
            assert device.vector(parameter) in written
        for net in device.terminals:
            assert f"v({net.lower()})" in {vector.lower() for vector in written}
    assert len({vector.lower() for vector in written}) == len(written)
    # the bisection's transients keep the outputs alone
    first_trip = next(index for index, line in enumerate(lines) if line.startswith("* trip point of"))
    delete = lines.index("delete all")
    assert lines.index("print c_load") < delete < lines.index("save v(out) v(outb)") < first_trip


def test_linear_devices_named_as_in_the_instrumented_netlist():
    text = cells()
    body, fingers = agreement.instrument(text)
    names = {line.split()[0] for line in body.splitlines() if line.startswith("X")}
    devices = agreement.linear_devices(text)
    assert {device.name for device in devices} == names
    named = {device.name: device for device in devices}
    # the sense source and the gate source are shorts: the device sits on the cell's own nets
    assert named["Xlatch_n_a_0"].terminals == ("qa", "qb", "xa0", "VSS")
    assert named["Xinput_b_1"].terminals == ("xb1", "BLB", "s", "VSS")
    assert named["Xtail_0"].terminals == ("s", "EN", "VSS", "VSS")


def test_linear_devices_need_a_transistor():
    with pytest.raises(AgreementError, match="the cell holds no transistor"):
        agreement.linear_devices(".subckt sense_amp BL BLB EN OUT OUTB VDD VSS\n.ends\n")


def nominal_raw(path, devices, garble=None):
    """A nominal transient of constant figures: every device conducts 1 uA with gm 10 uS, gds and
    gmbs 1 uS and 1 fF on each of its own terminals."""
    traces = {"time": TIMES}
    for net in agreement._nets(devices):
        traces[f"v({net.lower()})"] = np.full(TIMES.size, 0.9)
    for device in devices:
        for parameter in agreement.linear.PARAMETERS:
            value = {"id": 1e-6, "gm": 1e-5, "gds": 1e-6, "gmbs": 1e-6}.get(parameter, 0.0)
            if parameter in ("cdd", "cgg", "css", "cbb"):
                value = 1e-15
            traces[device.vector(parameter)] = np.full(TIMES.size, value)
    if garble:
        garble(traces)
    write_raw(path / "nominal.raw", "Transient Analysis", traces)


def predictions_of(tmp_path, garble=None, write=True):
    text = cells()
    _, fingers = agreement.instrument(text)
    devices = agreement.linear_devices(text)
    if write:
        nominal_raw(tmp_path, devices, garble)
    nominal = replace(NOMINAL, t_m=500e-12)
    figures = {"c_load": 2e-15}
    return agreement.predictions(tmp_path, figures, fingers, devices, nominal)


def without(name):
    return lambda traces: traces.pop(name)


def with_nan(name):
    def garble(traces):
        traces[name] = traces[name].copy()
        traces[name][500] = np.nan
    return garble


GM = "@m.xlatch_n_a_0.msky130_fd_pr__nfet_01v8[gm]"


@pytest.mark.parametrize("garble, message", [
    (without(GM), f"the raw file has no vector {GM}"),
    (without("v(qb)"), "the raw file has no vector v(qb)"),
    (with_nan("v(s)"), "the vector v(s) is empty or not finite"),
    (with_nan("@m.xtail_1.msky130_fd_pr__nfet_01v8[cgg]"), "is empty or not finite"),
    # input fingers without gm or gate capacitance: the split leaves the outputs where they are
    (lambda traces: traces.update({f"@m.xinput_{side}_{index}.msky130_fd_pr__nfet_01v8[gm]": np.zeros(TIMES.size)
                                   for side in "ab" for index in (0, 1)}),
     "an input split leaves no deviation on the outputs"),
])
def test_predictions_refuse_a_garbled_nominal_transient(garble, message, tmp_path):
    with pytest.raises(AgreementError, match=re.escape(message)):
        predictions_of(tmp_path, garble)


def test_predictions_need_the_nominal_transient(tmp_path):
    with pytest.raises(AgreementError, match=re.escape(f"ngspice wrote no {tmp_path / 'nominal.raw'}")):
        predictions_of(tmp_path, write=False)


def test_predictions_refuse_a_cut_raw_file(tmp_path):
    text = cells()
    nominal_raw(tmp_path, agreement.linear_devices(text))
    data = (tmp_path / "nominal.raw").read_bytes()
    (tmp_path / "nominal.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(AgreementError, match="nominal.raw cannot be read"):
        predictions_of(tmp_path, write=False)


# the input common-mode window

@pytest.mark.parametrize("simulated, miss", [(0.7, False), (0.7 - 0.1001, True), (0.7 + 0.1001, True),
                                             (0.7 - 0.0999, False), (0.7 + 0.0999, False)])
def test_window_miss_just_past_100_mv(simulated, miss):
    window = agreement.Window("tt_1v62", 1.62, 0.7, 0.65, simulated, Path("log"))
    assert window.equation == pytest.approx(0.7, abs=1e-12)
    assert window.difference == pytest.approx(simulated - 0.7, abs=1e-12)
    assert window.miss is miss


@pytest.mark.parametrize("order", [1, -1])
def test_window_misses_on_the_page(order):
    windows = (agreement.Window("tt_1v62", 1.62, 0.7, 0.65, 0.85, Path("log")),
               agreement.Window("tt_1v98", 1.98, 0.69, 0.65, 0.65, Path("log")))
    sizing = Sizing(Path("x.toml"), (point(-0.5, {}), point(-0.1, {})), windows[::order])
    page = " ".join(agreement.render_doc([sizing], "a test", "plot.png").split())
    assert "* x at tt_1v62: the latch decides from 0.850 V, equation (18) gives 0.700 V (+150 mV)" in page
    assert "tt_1v98: the latch decides" not in page
    lines = agreement.summary([sizing])
    assert any(line.endswith("0.700 V (+150 mV, miss)") for line in lines)
    assert any(line.endswith("0.690 V (-40 mV)") for line in lines)


@pytest.mark.ngspice
def test_window_edge_decides_above_and_not_below(tmp_path):
    job = agreement.WindowJob(SIZING, "tt_1v62", tmp_path / "window")
    window = agreement.run_window(job)
    assert 0.3 < window.simulated < 1.62
    full = 1.62 / 2
    below = agreement.decides(SIZING, "tt_1v62", window.simulated - 0.05, tmp_path / "below")
    above = agreement.decides(SIZING, "tt_1v62", window.simulated + 0.05, tmp_path / "above")
    assert below < full < above


@pytest.mark.parametrize("log, figures, message", [
    ("window: no decision of a 50 mV split within 2 ns at a common mode of VDD\n", {"vt_input": 0.7, "vt_latch_n": 0.65},
     "no decision of a 50 mV split within 2 ns at a common mode of VDD"),
    ("", {"vt_input": 0.7, "vt_latch_n": 0.65}, "window_edge_v"),
    ("", {"vt_input": 1.7, "vt_latch_n": 0.65, "window_edge_v": 0.6}, "the probe's threshold vt_input of 1.7 V"),
])
def test_window_run_that_cannot_decide_fails(log, figures, message, tmp_path, monkeypatch):
    def run(bench, cells, corner, *, name, folder):
        path = Path(folder) / "deck.log"
        path.write_text(log)
        return sim.Result({figure: [value] for figure, value in figures.items()}, Path(folder), path)

    monkeypatch.setattr(agreement.sim, "run", run)
    with pytest.raises(AgreementError, match=re.escape(message)):
        agreement.run_window(agreement.WindowJob(SIZING, "tt_1v62", tmp_path / "window"))
