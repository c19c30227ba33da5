import math
import re
from pathlib import Path

import numpy as np
import pytest

from parma import cli, montecarlo, sim
from parma.montecarlo import MonteCarloError

CELL = montecarlo.ROOT / "cells" / "sense_amp.spice"
LIMITS = montecarlo.LIMITS

# chi-square quantiles at 0.025 and 0.975 and Student's t at 0.975, from tables
CHI2_39 = (23.6543, 58.1201)
T_39 = 2.0227
CHI2_499 = (438.998, 562.789)
T_499 = 1.9647


# statistics

@pytest.mark.parametrize("count, chi2, t", [(40, CHI2_39, T_39), (500, CHI2_499, T_499)])
def test_bounds_by_hand(count, chi2, t):
    values = np.random.default_rng(7).normal(1.5, 10.0, count)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))

    found = montecarlo.statistics(values)
    assert found.count == count
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.sigma == pytest.approx(sigma, rel=1e-12)
    assert found.sigma_bounds[0] == pytest.approx(sigma * math.sqrt((count - 1) / chi2[1]), rel=1e-4)
    assert found.sigma_bounds[1] == pytest.approx(sigma * math.sqrt((count - 1) / chi2[0]), rel=1e-4)
    half = t * sigma / math.sqrt(count)
    assert found.mean_bounds[0] == pytest.approx(mean - half, abs=1e-4)
    assert found.mean_bounds[1] == pytest.approx(mean + half, abs=1e-4)
    assert found.three_sigma == pytest.approx((mean - 3 * sigma, mean + 3 * sigma), rel=1e-12)


def test_forty_samples_bound():
    # sigma 10 mV from 40 samples: 8.19 to 12.88 mV
    values = [10.0 * math.sqrt(39 / 40)] * 20 + [-10.0 * math.sqrt(39 / 40)] * 20
    found = montecarlo.statistics(values)
    assert found.sigma == pytest.approx(10.0, rel=1e-12)
    assert found.sigma_bounds == pytest.approx((8.191, 12.840), abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    values = [3.0, -7.5, 12.25, 0.5, -1.0][::order]
    found = montecarlo.statistics(values)
    assert (found.least, found.greatest) == (-7.5, 12.25)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_cpu_in_both_orders(order):
    samples = tuple(montecarlo.Sample("tt_1v62", index, 1001 + index, offset, 0.5, 50, cpu, Path("log"))
                    for index, (offset, cpu) in enumerate([(-4.0, 3.1), (6.0, 4.7), (1.0, 2.2)][::order]))
    corner = montecarlo.CornerResult("tt_1v62", samples, montecarlo.read_limits(["tt_1v62"])["tt_1v62"])
    assert corner.cpu.greatest == 4.7
    assert corner.cpu.least == 2.2
    assert corner.cpu.mean == pytest.approx(10.0 / 3, rel=1e-12)
    assert (corner.offset.least, corner.offset.greatest) == (-4.0, 6.0)


def corner_with_sigma(sigma, mean=0.0):
    # 20 samples at mean + a and 20 at mean - a have exactly this sample sigma
    spread = sigma * math.sqrt(39 / 40)
    offsets = [mean + spread] * 20 + [mean - spread] * 20
    samples = tuple(montecarlo.Sample("tt_1v62", index, 1001 + index, offset, 0.0, 40, 2.0, Path("log"))
                    for index, offset in enumerate(offsets))
    return montecarlo.CornerResult("tt_1v62", samples, montecarlo.read_limits(["tt_1v62"])["tt_1v62"])


@pytest.mark.parametrize("margin, holds", [(-0.01, True), (0.01, False)])
def test_sigma_row_just_inside_and_past(margin, holds):
    # the row holds while the upper 95% bound of sigma is at most 12 mV; for 40 samples that
    # bound is 1.28404 times sigma (chi-square quantile 23.6543 at 0.025)
    corner = corner_with_sigma((12 + margin) / math.sqrt(39 / CHI2_39[0]))
    assert corner.offset.sigma_bounds[1] == pytest.approx(12 + margin, abs=1e-3)
    assert corner.holds()[0] is holds


@pytest.mark.parametrize("mean, holds", [(5.95, True), (6.05, False), (-5.95, True), (-6.05, False)])
def test_three_sigma_row_just_inside_and_past(mean, holds):
    # sigma 10 mV puts mean + 3 sigma at 30 mV, so a mean of 6 mV reaches the 36 mV limit
    corner = corner_with_sigma(10.0, mean)
    assert corner.holds()[1] is holds


@pytest.mark.parametrize("values", [[], [2.5]])
def test_too_few_refused(values):
    with pytest.raises(MonteCarloError, match=f"has {len(values)} values, and a sigma needs at least 2"):
        montecarlo.statistics(values)


def test_not_finite_refused():
    with pytest.raises(MonteCarloError, match="not finite"):
        montecarlo.statistics([1.0, float("nan"), 2.0])


# limits

def test_limits_from_file():
    limits = montecarlo.read_limits(["tt_1v62", "ss_1v98"])
    typical, slow = limits["tt_1v62"], limits["ss_1v98"]
    assert (typical.sigma_row, slow.sigma_row) == ("offset_sigma", "offset_sigma_extremes")
    assert typical.three_sigma_row == "offset_3sigma" and typical.three_sigma_stretch
    assert typical.signoff_samples == 40
    assert typical.three_sigma_min < 0 < typical.sigma_max < typical.three_sigma_max


def test_limits_missing(tmp_path):
    with pytest.raises(MonteCarloError, match="limits file .*nothing.toml does not exist"):
        montecarlo.read_limits(["tt_1v62"], tmp_path / "nothing.toml")

    text = LIMITS.read_text()
    without = re.sub(r'\[\[spec\]\]\nname = "offset_3sigma".*?\n\n', "", text, flags=re.DOTALL)
    assert without != text
    (tmp_path / "cut.toml").write_text(without)
    with pytest.raises(MonteCarloError, match="has 0 rows named offset_3sigma, not one"):
        montecarlo.read_limits(["tt_1v62"], tmp_path / "cut.toml")

    (tmp_path / "broken.toml").write_text(text.replace("max = 12", "max = ", 1))
    with pytest.raises(MonteCarloError, match="broken.toml cannot be read"):
        montecarlo.read_limits(["tt_1v62"], tmp_path / "broken.toml")

    with pytest.raises(MonteCarloError, match="0 of the rows offset_sigma, offset_sigma_extremes hold corner "
                                              "sf_1v62"):
        montecarlo.read_limits(["sf_1v62"])


# netlist and options, refused before any run

@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (b"\x89PNG\r\n\x1a\n\x00\xff", "cannot be read"),
    ("* only a title\n", "defines sense_amp 0 times"),
    ("cut", "has no .ends"),
    ("ports", "has ports BL BLB EN OUT VDD VSS, not BL BLB EN OUT OUTB VDD VSS"),
])
def test_bad_netlist_refused(tmp_path, text, message):
    netlist = tmp_path / "sense_amp.spice"
    schematic = CELL.read_text()
    if text == "cut":
        text = schematic.split(".ends")[0]
    elif text == "ports":
        text = schematic.replace("OUT OUTB VDD", "OUT VDD", 1)
    if isinstance(text, bytes):
        netlist.write_bytes(text)
    elif text is not None:
        netlist.write_text(text)

    with pytest.raises(MonteCarloError, match=f"netlist .*{message}"):
        montecarlo.run(netlist, samples=2, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("options, message", [
    ({"samples": 1}, "sample count must be a whole number of at least 2, not 1"),
    ({"workers": 0}, "worker count must be a whole number of at least 1, not 0"),
    ({"corners": ["nokit_1v80"]}, "unknown process 'nokit'"),
    ({"corners": ["tt_1v62", "tt_1v62"]}, "given twice"),
])
def test_bad_options_refused(tmp_path, options, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.run(CELL, runs=tmp_path / "runs", **options)
    assert not (tmp_path / "runs").exists()


# output of one run

@pytest.mark.parametrize("figures, message", [
    ({}, r"no offset_mv printed, offset: no decision at a split of 0\.01 V \(log .*deck\.log\)"),
    ({"offset_mv": (1.0, 2.0), "offset_b2b_mv": (0.5,), "offset_steps": (26.0,)}, "printed 2 times, not once"),
    ({"offset_mv": (1.0,), "offset_steps": (26.0,)}, "offset_b2b_mv was printed 0 times"),
    ({"offset_mv": (1.0,), "offset_b2b_mv": (0.5,), "offset_steps": (4.5,)}, "4.5 is not a step count"),
])
def test_bad_run_output_refused(tmp_path, monkeypatch, figures, message):
    log = tmp_path / "deck.log"
    log.write_text("offset: no decision at a split of 0.01 V\n")
    monkeypatch.setattr(montecarlo.sim, "run", lambda *args, **kwargs: montecarlo.sim.Result(figures, tmp_path, log))
    job = montecarlo.Job("tt_1v62", 3, 1004, tmp_path)
    with pytest.raises(montecarlo.SimError, match=r"^sample 3 \(seed 1004\) at tt_1v62: .*" + message):
        montecarlo.run_sample(job, "", "")


# the two states

def corner_of(pairs):
    samples = tuple(montecarlo.Sample("tt_1v98", index, 1001 + index, idle, b2b, 26, 2.0, Path("log"))
                    for index, (idle, b2b) in enumerate(pairs))
    return montecarlo.CornerResult("tt_1v98", samples, montecarlo.read_limits(["tt_1v98"])["tt_1v98"])


def test_slope_by_hand():
    # idle = 1.12 b2b + 0.4 exactly, so the least-squares slope is 1.12 and the ratio of sigmas too
    pairs = [(1.12 * b2b + 0.4, b2b) for b2b in (-9.0, -2.5, 0.0, 3.5, 11.0)]
    corner = corner_of(pairs)
    assert corner.slope == pytest.approx(1.12, rel=1e-12)
    assert corner.offset.sigma / corner.b2b.sigma == pytest.approx(1.12, rel=1e-12)
    assert corner.b2b.mean == pytest.approx(0.6, rel=1e-12)


def test_slope_of_the_states_not_swapped():
    # b2b = 1.25 idle, so the slope of idle against b2b is 0.8
    corner = corner_of([(idle, 1.25 * idle) for idle in (-4.0, 1.0, 6.0)])
    assert corner.slope == pytest.approx(0.8, rel=1e-12)


def test_slope_without_spread_refused():
    with pytest.raises(MonteCarloError, match="all equal, so they have no slope"):
        corner_of([(1.0, 0.5), (2.0, 0.5)]).slope


def test_page_without_back_to_back_spread_refused():
    corner = corner_of([(1.0, 0.5), (2.0, 0.5)])
    result = montecarlo.MonteCarlo((corner,), CELL, "0123456789ab", 2, 1001, LIMITS, Path("runs"),
                                   montecarlo.BENCH, "ba9876543210")
    with pytest.raises(MonteCarloError, match="all equal, so they have no slope"):
        montecarlo.render_doc(result, "a test", "plot.png")


# outputs

def made_up_result(tmp_path):
    limits = montecarlo.read_limits(["tt_1v62", "tt_1v98"])
    corners = []
    for shift, corner in enumerate(["tt_1v62", "tt_1v98"]):
        offsets = np.random.default_rng(shift).normal(shift, 9.0, 40)
        samples = tuple(montecarlo.Sample(corner, index, 1001 + index, float(offset), float(offset) / 1.1 + 0.3,
                                          26, 4.0 + index / 100, tmp_path / "log")
                        for index, offset in enumerate(offsets))
        corners.append(montecarlo.CornerResult(corner, samples, limits[corner]))
    return montecarlo.MonteCarlo(tuple(corners), CELL, "0123456789ab", 40, 1001, LIMITS, tmp_path / "runs",
                                 montecarlo.BENCH, "ba9876543210")


def test_page_and_plot_written(tmp_path):
    result = made_up_result(tmp_path)
    doc, plot = montecarlo.write(result, "parma mc --samples 40", "short run", tmp_path / "doc" / "mc.rst")
    text = doc.read_text()
    assert "Made by ``short run`` (``parma mc --samples 40``), git commit " in text
    assert "netlist ``cells/sense_amp.spice`` (sha256 0123456789ab), bench ``benches/offset.sp`` " \
           "(sha256 ba9876543210), 40 samples at each corner, seeds 1001 to 1040" in text
    assert "``offset_3sigma`` (stretch)" in text
    assert plot.read_bytes().startswith(b"\x89PNG")
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["mc.png", "mc.rst"]


def test_plot_holds_every_bar_and_line(tmp_path, monkeypatch):
    figures = []
    monkeypatch.setattr(montecarlo.report, "save_figure", lambda figure, title, path: figures.append(figure))
    result = made_up_result(tmp_path)
    montecarlo.render_plot(result, "short run", tmp_path / "mc.png")
    (figure,) = figures
    for axis, corner in zip(figure.axes, result.corners):
        left, right = axis.get_xlim()
        bottom, top = axis.get_ylim()
        bars = [patch for patch in axis.patches if hasattr(patch, "get_height")]
        assert bars
        for bar in bars:
            assert bottom <= bar.get_y() and bar.get_y() + bar.get_height() <= top
            assert left <= bar.get_x() and bar.get_x() + bar.get_width() <= right
        for line in axis.lines:
            assert all(left <= value <= right for value in line.get_xdata())
        outline = [patch for patch in axis.patches if not hasattr(patch, "get_height")]
        for patch in outline:
            xs, ys = patch.get_xy().T
            assert xs.min() >= left and xs.max() <= right and ys.max() <= top
        # the legend sits in the upper part that the headroom keeps free of bars
        tallest = max(bar.get_height() for bar in bars)
        assert tallest <= top / 1.5 + 1e-9


def test_nothing_half_written(tmp_path, monkeypatch):
    doc = tmp_path / "mc.rst"
    doc.write_text("old\n")

    def broken(result, text, path):
        Path(path).write_bytes(b"\x89PNG half")
        raise RuntimeError("plot failed")

    monkeypatch.setattr(montecarlo, "render_plot", broken)
    with pytest.raises(RuntimeError, match="plot failed"):
        montecarlo.write(made_up_result(tmp_path), "parma mc", "parma mc", doc)
    assert doc.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["mc.rst"]


# runs of ngspice

def command(tmp_path, netlist, samples=2):
    return ["mc", "--netlist", str(netlist), "--corners", "tt_1v62", "--samples", str(samples),
            "--workers", "2", "--doc", str(tmp_path / "doc" / "mc.rst"), "--runs", str(tmp_path / "runs")]


@pytest.mark.ngspice
def test_short_run(tmp_path, capsys):
    assert cli.main(command(tmp_path, CELL)) == 0
    out = capsys.readouterr().out
    assert re.search(r"^tt_1v62: n 2, mean [-+]\d+\.\d+ mV \(95% [-+]\d+\.\d+ to [-+]\d+\.\d+\), "
                     r"sigma \d+\.\d+ mV \(95% \d+\.\d+ to \d+\.\d+\), CPU \d+\.\d+ s/run mean, \d+\.\d+ s max$",
                     out, re.MULTILINE)
    assert sorted(path.name for path in (tmp_path / "runs" / "tt_1v62").iterdir()) == ["1001", "1002"]
    deck = (tmp_path / "runs" / "tt_1v62" / "1002" / "deck.sp").read_text()
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=1002" in deck
    assert (tmp_path / "runs" / "tt_1v62" / "1002" / ".spiceinit").read_text() == sim.SPICEINIT
    text = (tmp_path / "doc" / "mc.rst").read_text()
    assert "seeds 1001 to 1002" in text and "nan" not in text and "inf" not in text
    assert (tmp_path / "doc" / "mc.png").is_file()


@pytest.mark.ngspice
def test_sample_without_offset_fails(tmp_path, capsys):
    # 200 mV in series with every BL gate puts the trip point past +160 mV
    cells, count = re.subn(r"^(Xinput_a_\d+ \S+ )BL ", r"\1bl_gate ", CELL.read_text(), flags=re.MULTILINE)
    assert count > 0
    netlist = tmp_path / "shifted.spice"
    netlist.write_text(cells.replace(".ends sense_amp", "Voffset BL bl_gate 0.2\n.ends sense_amp"))
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "mc.rst").write_text("old\n")

    assert cli.main(command(tmp_path, netlist)) == 2
    error = capsys.readouterr().err.strip().splitlines()[-1]
    assert re.fullmatch(r"parma: error: sample [01] \(seed 100[12]\) at tt_1v62: no offset_mv printed, "
                        r"offset: OUT does not go high up to a split of \+160 mV \(log .*/runs/tt_1v62/100[12]/"
                        r"deck\.log\)", error)
    assert (tmp_path / "doc" / "mc.rst").read_text() == "old\n"
    assert [path.name for path in (tmp_path / "doc").iterdir()] == ["mc.rst"]
