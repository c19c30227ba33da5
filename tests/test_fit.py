import math
import threading
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from parma import cli, fit, mismatch
from parma import workers as workers_module
from parma.errors import SimError

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "fit_pair_log.txt").read_text()
KIT_A_VT_MV_UM = {"nmos": 4.75, "pmos": 8.28}
FIVE = {"nmos": ((2.55, 0.2), (0.84, 0.15), (1.0, 0.15), (1.1, 0.35), (2.0, 1.0)),
        "pmos": ((0.84, 0.15), (0.42, 0.15), (1.1, 0.35), (2.0, 1.0), (4.0, 2.0))}


# extraction

def test_square_law_recovered():
    gates = np.array([0.76, 0.81, 0.86, 0.91, 0.96])
    vt = np.array([[0.48], [0.51]])
    beta = np.array([[3.2e-4], [3.0e-4]])
    currents = beta / 2 * (gates - vt) ** 2
    fitted_vt, fitted_beta = fit.square_law(gates, currents)
    assert fitted_vt == pytest.approx(vt[:, 0], abs=1e-9)
    assert fitted_beta * 1e6 == pytest.approx(beta[:, 0] * 1e6, rel=1e-9)


def test_square_law_refuses_bad_curves():
    gates = [0.8, 0.85, 0.9]
    with pytest.raises(fit.FitError, match="positive drain currents"):
        fit.square_law(gates, [1e-5, 0.0, 2e-5])
    with pytest.raises(fit.FitError, match="at least 3 gate voltages"):
        fit.square_law(gates[:2], [1e-5, 2e-5])
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.square_law(gates, [3e-5, 2e-5, 1e-5])


def test_pair_sigmas_by_hand():
    # four samples, so every sigma divides the squared deviations by n - 1 = 3
    pair = fit.Pair(fit.Size("nmos", 1.0, 0.15), 5, (0.76, 0.81, 0.86, 0.91, 0.96),
                    np.array([3.0, -1.0, 5.0, -7.0]) / 1000, np.array([1.0, 3.0, 5.0, 7.0]) / 100,
                    np.array([4.0, -2.0, 6.0, 0.0]) / 1000, Path("log"))
    assert pair.samples == 4
    # deviations 3, -1, 5, -7 mV about a mean of 0
    assert pair.sigma_vt * 1000 == pytest.approx(math.sqrt(84 / 3), rel=1e-9)
    # deviations -3, -1, 1, 3 % about a mean of 4 %
    assert pair.sigma_beta * 100 == pytest.approx(math.sqrt(20 / 3), rel=1e-9)
    # deviations 2, -4, 4, -2 mV about a mean of 2 mV
    assert pair.sigma_card * 1000 == pytest.approx(math.sqrt(40 / 3), rel=1e-9)
    # products of the deviations of dvt and dbeta: -9 + 1 + 5 - 21
    assert pair.correlation == pytest.approx(-24 / math.sqrt(84 * 20), rel=1e-9)


# output of ngspice

def test_samples_read():
    gates, currents, card = fit.read_samples(LOG, 3, 5, "case")
    assert gates.tolist() == [0.76, 0.81, 0.86, 0.91, 0.96]
    assert currents.shape == (2, 3, 5)
    assert currents[1, 2, 4] == 6.35335e-05
    assert card[:, 1].tolist() == [0.71533, 0.769446]


def test_missing_samples():
    with pytest.raises(SimError, match="printed 3 samples, not 4"):
        fit.read_samples(LOG, 4, 5, "case")
    with pytest.raises(SimError, match="printed 0 samples, not 3"):
        fit.read_samples("", 3, 5, "case")
    cut = LOG.replace(" card 0.71533 0.769446", "")
    with pytest.raises(SimError, match="garbled line 'pair 1 .*expected 'card'"):
        fit.read_samples(cut, 3, 5, "case")
    short = LOG.replace(" 5.999E-05 b", " b")
    with pytest.raises(SimError, match="sample 0 has \\[5, 4, 5, 2\\] values"):
        fit.read_samples(short, 3, 5, "case")


def test_garbled_samples():
    garbled = LOG.replace("2.7555E-05", "2.75.55E-05")
    with pytest.raises(SimError, match="case: garbled number in '.*2.75.55E-05"):
        fit.read_samples(garbled, 3, 5, "case")
    with pytest.raises(SimError, match="not finite"):
        fit.read_samples(LOG.replace("2.7555E-05", "nan"), 3, 5, "case")
    with pytest.raises(SimError, match="expected sample 1"):
        fit.read_samples(LOG.replace("pair 1 ", "pair 7 "), 3, 5, "case")
    with pytest.raises(SimError, match="not positive"):
        fit.read_samples(LOG.replace("2.7555E-05", "-2.7555E-05"), 3, 5, "case")


def test_repeated_sample_refused():
    lines = LOG.splitlines()
    first = next(line for line in lines if line.startswith("pair 0 "))
    repeated = LOG.replace([line for line in lines if line.startswith("pair 1 ")][0],
                           first.replace("pair 0 ", "pair 1 "))
    with pytest.raises(SimError, match="two successive resets drew the same mismatch sample"):
        fit.read_samples(repeated, 3, 5, "case")


def test_long_garbled_line_cut_to_80_characters():
    line = "nominal gate " + " ".join(f"{0.3 + 0.01 * index:.2f}" for index in range(40)) + " b 1e-6"
    assert len(line) > 160
    with pytest.raises(SimError) as caught:
        fit.read_nominal(line + "\n", "case")
    assert str(caught.value) == f"case: garbled line {line[:80]!r}, expected 'a'"


# limits

def test_size_limits():
    assert fit.check_size(fit.Size("nmos", 0.42, 0.15))
    assert fit.check_size(fit.Size("pmos", 0.42, 2.0))
    for size, message in ((fit.Size("nmos", 0.41, 0.15), "below the kit's least width"),
                          (fit.Size("nmos", 1.0, 0.14), "outside the fitted lengths"),
                          (fit.Size("pmos", 1.0, 2.01), "outside the fitted lengths"),
                          (fit.Size("nmos", 0.425, 0.15), "off the 10 nm grid"),
                          (fit.Size("nmos", 1.0, 0.15, 0), "at least 1"),
                          (fit.Size("nokit", 1.0, 0.15), "unknown device 'nokit'")):
        with pytest.raises(fit.FitError, match=message):
            fit.check_size(size)


def test_four_sizes_refused(tmp_path):
    four = {"nmos": FIVE["nmos"][:4], "pmos": FIVE["pmos"]}
    with pytest.raises(fit.FitError, match="at least 5 W·L values for each device, and nmos has 4"):
        fit.fit(four, samples=40, runs=tmp_path)
    same_area = {"nmos": FIVE["nmos"], "pmos": FIVE["pmos"][:4] + ((0.42, 0.3),)}
    with pytest.raises(fit.FitError, match="pmos has 4"):
        fit.fit(same_area, samples=40, runs=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_counts_refused(tmp_path):
    with pytest.raises(fit.FitError, match="at least 2 samples a size, not 1"):
        fit.fit(FIVE, samples=1, runs=tmp_path)
    with pytest.raises(fit.FitError, match="worker count must be at least 1, not 0"):
        fit.fit(FIVE, samples=40, workers=0, runs=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_worker_count_refused_on_command_line(tmp_path, capsys):
    outputs = ["--model", str(tmp_path / "m.toml"), "--doc", str(tmp_path / "mismatch.rst"),
               "--runs", str(tmp_path / "runs")]
    assert cli.main(["fit", "--samples", "40", "--workers", "0", *outputs]) == 2
    assert capsys.readouterr().err == "parma: error: the worker count must be at least 1, not 0\n"
    assert list(tmp_path.iterdir()) == []


def made_up_pair(size, samples, seed, folder):
    random = np.random.default_rng(seed)
    scale = 1 / math.sqrt(size.area * size.fingers)
    dvt = random.normal(0, 5e-3 * scale, samples)
    return fit.Pair(size, seed, (0.76, 0.81, 0.86, 0.91, 0.96), dvt, random.normal(0, 1e-3 * scale, samples),
                    random.normal(0, 5e-3 * scale, samples), Path(folder) / "log")


def test_one_worker_on_command_line(tmp_path, monkeypatch, capsys):
    # the Monte Carlo runs are made up, so that the serial run costs no ngspice
    lock = threading.Lock()
    running = [0]
    most = [0]
    folders = []

    def one_at_a_time(size, samples, seed, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            folders.append(folder)
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        return made_up_pair(size, samples, seed, folder)

    monkeypatch.setattr(fit, "run_pair", one_at_a_time)
    model = tmp_path / "m.toml"
    assert cli.main(["fit", "--samples", "2", "--workers", "1", "--model", str(model),
                     "--doc", str(tmp_path / "doc" / "mismatch.rst"), "--runs", str(tmp_path / "runs")]) == 0
    assert "wrote " in capsys.readouterr().out
    assert most[0] == 1
    sizes = [fit.Size(kind, w, l) for kind in fit.MODELS for w, l in fit.SIZES[kind]] + \
        [fit.Size(kind, w, l, fingers) for kind, w, l, fingers in fit.CHECKS]
    assert sorted(folders) == sorted(tmp_path / "runs" / size.name for size in sizes)
    assert model.read_text().splitlines()[1] == "# command: parma fit --samples 2 --first-seed 101 --workers 1"
    assert mismatch.load(model).nmos.scaled


# the size table

def test_committed_model_fitted_on_size_table():
    # a changed table needs a new `make fit`, or the committed model describes sizes that are no longer fitted
    recorded = tomllib.loads(fit.MODEL.read_text())
    for kind in fit.MODELS:
        assert [(size["w_um"], size["l_um"]) for size in recorded[kind]["size"]] == list(fit.SIZES[kind])
    seeds = [size["seed"] for kind in fit.MODELS for size in recorded[kind]["size"]]
    assert seeds == list(range(fit.FIRST_SEED, fit.FIRST_SEED + len(seeds)))
    assert recorded["samples"] == 500


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_size_table_spans_areas_lengths_and_shapes(kind):
    sizes = fit.check_sizes(fit.SIZES)[kind]
    assert all(size.fingers == 1 for size in sizes)
    assert len({round(size.area, 6) for size in sizes}) >= 5
    assert (min(size.l for size in sizes), max(size.l for size in sizes)) == (0.15, 2.0)
    assert len({round(size.w / size.l, 3) for size in sizes}) >= 3


def test_size_table_holds_r1_finger():
    # the two-finger pair of design review R1 is checked against the fit of its single finger
    assert (1.1, 0.35) in fit.SIZES["nmos"]
    assert ("nmos", 1.1, 0.35, 2) in fit.CHECKS


# decks

# the PMOS pair is the NMOS pair mirrored about ground, so both drains sit at -VDS and the gate sweeps down
@pytest.mark.parametrize("kind, drain, sweeps", [
    ("nmos", "1.8", ["dc vg 0.3000 1.8000 0.0100", "dc vg 0.7600 0.9600 0.0500"]),
    ("pmos", "-1.8", ["dc vg -0.3000 -1.8000 -0.0100", "dc vg -0.7600 -0.9600 -0.0500"]),
])
def test_bench_bias(kind, drain, sweeps):
    size = fit.Size(kind, 1.0, 0.15)
    decks = (fit.nominal_bench(size), fit.monte_carlo_bench(size, (0.76, 0.81, 0.86, 0.91, 0.96), 4, 5))
    for deck, sweep in zip(decks, sweeps):
        lines = [line.strip() for line in deck.splitlines()]
        sources = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("V")}
        assert sources == {"Vg": ["g", "0", "0"], "Vda": ["da", "0", drain], "Vdb": ["db", "0", drain]}
        assert [line.split()[1:] for line in lines if line.startswith("X")] == \
            [[side, "g", "0", "0", size.model, "w=1", "l=0.15"] for side in ("da", "db")]
        assert [line for line in lines if line.startswith("dc ")] == [sweep]


# the page

def synthetic_fit():
    random = np.random.default_rng(7)
    seeds = iter(range(fit.FIRST_SEED, fit.FIRST_SEED + 20))

    def pair(kind, w, l, fingers=1):
        scale = 1 / math.sqrt(w * l * fingers)
        dvt = random.normal(0, 3e-3 * scale, 40)
        return fit.Pair(fit.Size(kind, w, l, fingers), next(seeds), (0.76, 0.81, 0.86, 0.91, 0.96), dvt,
                        random.normal(0, 1e-3 * scale, 40) + 2 * dvt, random.normal(0, 3.3e-3 * scale, 40),
                        Path("log"))

    devices = {kind: fit.fit_device(kind, [pair(kind, w, l) for w, l in FIVE[kind]]) for kind in fit.MODELS}
    checked = [pair(*check) for check in fit.CHECKS]
    checks = tuple(fit.Check(one, fit.predicted_sigma_vt(devices[one.size.kind], one.size)) for one in checked)
    return fit.Fit(devices, 40, checks)


def table(page, title):
    lines = page.splitlines()
    start = lines.index(f".. list-table:: {title}") + 3
    rows = []
    for line in lines[start:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
        else:
            break
    return rows[1:]


def test_page_current_factor_columns_match_fit():
    result = synthetic_fit()
    page = fit.render_doc(result, "a test", "plot.png")
    for kind, device in result.devices.items():
        rows = table(page, f"Current factor of the {kind.upper()} pairs")
        assert len(rows) == len(device.pairs)
        for row, pair, law in zip(rows, device.pairs, device.beta.predict(device.beta.x)):
            assert row[0] == f"{pair.size.w:g}/{pair.size.l:g}"
            assert float(row[1]) == pytest.approx(pair.sigma_beta * 100, abs=5e-4)
            assert float(row[2]) == pytest.approx(law * 100, abs=5e-4)


def test_page_threshold_columns_match_fit():
    result = synthetic_fit()
    page = fit.render_doc(result, "a test", "plot.png")
    for kind, device in result.devices.items():
        rows = table(page, f"Threshold of the {kind.upper()} pairs")
        assert len(rows) == len(device.pairs)
        for row, pair in zip(rows, device.pairs):
            assert float(row[4]) == pytest.approx(pair.sigma_vt * 1000, abs=5e-3)
            assert float(row[9]) == pytest.approx(pair.sigma_card * 1000, abs=5e-3)
    rows = table(page, "Model against pairs outside the fit")
    assert [row[0] for row in rows] == [str(check.pair.size) for check in result.checks]
    for row, check in zip(rows, result.checks):
        assert float(row[2]) == pytest.approx(check.pair.sigma_vt * 1000, abs=5e-3)
        assert float(row[3]) == pytest.approx(check.predicted * 1000, abs=5e-3)


# runs of ngspice

@pytest.mark.ngspice
def test_resets_draw_new_seeded_samples(tmp_path):
    size = fit.Size("nmos", 1.0, 0.15)
    gates = (0.76, 0.81, 0.86, 0.91, 0.96)
    first = fit.run_pair(size, 6, 5, tmp_path / "first", gates)
    again = fit.run_pair(size, 6, 5, tmp_path / "again", gates)
    other = fit.run_pair(size, 6, 6, tmp_path / "other", gates)
    deck = (tmp_path / "first" / "monte_carlo" / "deck.sp").read_text()
    assert ".option seed" not in deck and "setseed 5" in deck
    assert len(set(first.dvt_card.round(7))) == 6
    assert np.array_equal(first.dvt, again.dvt) and np.array_equal(first.dvt_card, again.dvt_card)
    assert not np.any(np.isclose(first.dvt_card, other.dvt_card, rtol=0, atol=1e-6))


@pytest.mark.ngspice
def test_short_output_fails(tmp_path, monkeypatch):
    bench = fit.monte_carlo_bench
    monkeypatch.setattr(fit, "monte_carlo_bench",
                        lambda size, gates, samples, seed: bench(size, gates, samples - 1, seed))
    with pytest.raises(SimError, match="mismatch nmos 1/0.15 um, seed 5 .*printed 3 samples, not 4"):
        fit.run_pair(fit.Size("nmos", 1.0, 0.15), 4, 5, tmp_path)


@pytest.mark.ngspice
def test_five_sizes_accepted(tmp_path):
    result = fit.fit(FIVE, samples=4, runs=tmp_path)
    assert [len(device.pairs) for device in result.devices.values()] == [5, 5]
    # two more seeds for the pairs that the model is checked on
    assert result.seeds == list(range(fit.FIRST_SEED, fit.FIRST_SEED + 12))
    assert [str(check.pair.size) for check in result.checks] == ["nmos 0.42/0.15 um",
                                                                 "nmos 1.1/0.35 um, 2 fingers"]


@pytest.fixture(scope="module")
def short_fit(tmp_path_factory):
    return fit.fit(samples=40, workers=workers_module.available(), runs=tmp_path_factory.mktemp("fit"))


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_short_fit_near_kit(short_fit, kind):
    assert short_fit.devices[kind].vt.coefficient * 1000 == pytest.approx(KIT_A_VT_MV_UM[kind], rel=0.15)


@pytest.mark.ngspice
def test_outputs_written(short_fit, tmp_path):
    model, doc, plot = fit.write(short_fit, "parma fit --samples 40", "short fit", tmp_path / "m.toml",
                                 tmp_path / "doc" / "mismatch.rst")
    assert model.read_text().startswith("# written by `parma fit`; do not edit\n# command: parma fit --samples 40\n")
    assert mismatch.load(model).nmos.a_vt == pytest.approx(short_fit.devices["nmos"].vt.coefficient, rel=1e-4)
    assert "Made by ``short fit``, 40 samples a size, seeds 101 to 117, git commit" in doc.read_text()
    loaded = mismatch.load(model)
    for check in short_fit.checks:
        size = check.pair.size
        assert check.predicted == pytest.approx(loaded.sigma_vt(size.w, size.l, nf=size.fingers), rel=1e-3)
        assert f"{check.predicted * 1000:.2f}" in doc.read_text()
    assert plot.read_bytes().startswith(b"\x89PNG")
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["doc", "m.toml", "mismatch.png", "mismatch.rst"]


@pytest.mark.ngspice
def test_nothing_half_written(short_fit, tmp_path, monkeypatch):
    model = tmp_path / "mismatch.toml"
    model.write_text("old\n")

    def broken(result, text, path):
        Path(path).write_bytes(b"\x89PNG half")
        raise RuntimeError("plot failed")

    monkeypatch.setattr(fit, "render_plot", broken)
    with pytest.raises(RuntimeError, match="plot failed"):
        fit.write(short_fit, "parma fit", "short fit", model, tmp_path / "mismatch.rst")
    assert model.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["mismatch.toml"]
