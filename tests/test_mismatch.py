import math
from pathlib import Path

import pytest

from parma import design, fit, mismatch

CASES = Path(__file__).resolve().parent / "cases"
DESIGN = Path(__file__).resolve().parent.parent / "designs" / "sense_amp.toml"


@pytest.fixture
def model():
    return mismatch.load(CASES / "mismatch_model.toml")


def test_kit_factor():
    assert mismatch.factor(0.42, 0.15) == pytest.approx(4.15, abs=0.005)
    assert mismatch.factor(1.0, 0.15) == pytest.approx(2.36, abs=0.005)
    assert mismatch.factor(2.0, 1.0) == pytest.approx(1.18, abs=0.005)


def test_hand_check():
    # the kit's NMOS constant 3.356 mV um times sqrt(2) for a pair, with F
    kit = mismatch.Model(mismatch.Coefficients(3.356e-3 * math.sqrt(2), 0.0, True),
                         mismatch.Coefficients(5.856e-3 * math.sqrt(2), 0.0, False), "kit")
    assert kit.sigma_vt(1.0, 0.15) * 1000 == pytest.approx(28.9, abs=0.05)
    assert kit.sigma_vt(1.0, 0.15, nmos=False) * 1000 == pytest.approx(21.4, abs=0.05)


def test_pair_sigmas(model):
    assert model.sigma_vt(1.0, 0.15) == pytest.approx(5e-3 * mismatch.factor(1.0, 0.15) / math.sqrt(0.15), rel=1e-9)
    assert model.sigma_vt(1.0, 0.15, nmos=False) == pytest.approx(8e-3 / math.sqrt(0.15), rel=1e-9)
    assert model.sigma_beta(2.0, 0.5) == pytest.approx(0.01, rel=1e-9)
    assert model.sigma_beta(2.0, 0.5, nmos=False) == pytest.approx(0.005, rel=1e-9)


def test_fingers_combine(model):
    # F belongs to the finger width, and n independent fingers divide the sigma by sqrt(n)
    assert model.sigma_vt(1.1, 0.35, nf=2) == pytest.approx(model.sigma_vt(1.1, 0.35) / math.sqrt(2), rel=1e-9)
    # F is 1.18 times higher at 1.1 um than at 2.2 um
    assert model.sigma_vt(1.1, 0.35, nf=2) != pytest.approx(model.sigma_vt(2.2, 0.35), rel=0.1)
    assert model.sigma_beta(0.84, 0.15, nf=4, nmos=False) == pytest.approx(
        model.sigma_beta(0.84, 0.15, nmos=False) / 2, rel=1e-9)


def test_design_device(model):
    sizing = design.load(DESIGN)
    for name in ("input_a", "latch_pa"):
        device = sizing[name]
        sigma = model.device(device)
        assert sigma.vt == model.sigma_vt(device.w, device.l, device.nf, device.is_nmos)
        assert sigma.beta == model.sigma_beta(device.w, device.l, device.nf, device.is_nmos)
    assert model.device(design.Device("tail", design.NMOS, 1.0, 0.15, 2)).vt == pytest.approx(
        5e-3 * mismatch.factor(1.0, 0.15) / math.sqrt(0.3), rel=1e-9)


def test_size_limits(model):
    assert model.sigma_vt(0.42, 0.15) > 0
    with pytest.raises(mismatch.MismatchError, match="w = 0.41 um is below the kit's least w of 0.42 um"):
        model.sigma_vt(0.41, 0.15)
    with pytest.raises(mismatch.MismatchError, match="l = 0.14 um is below"):
        model.sigma_beta(1.0, 0.14, nmos=False)
    with pytest.raises(mismatch.MismatchError, match="nf = 0 must be"):
        model.sigma_vt(1.0, 0.15, nf=0)
    with pytest.raises(mismatch.MismatchError, match="w = nan"):
        model.sigma_vt(float("nan"), 0.15)


def test_missing_model(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch model; `make fit` writes it"):
        mismatch.load(tmp_path / "mismatch.toml")


def test_garbled_model():
    with pytest.raises(mismatch.MismatchError, match="mismatch_garbled.toml: not a readable mismatch model"):
        mismatch.load(CASES / "mismatch_garbled.toml")
    with pytest.raises(mismatch.MismatchError, match=r"\[nmos\]: a_vt_mv_um must be a number of at least 0, not '5 mV um'"):
        mismatch.load(CASES / "mismatch_garbled_value.toml")
    text = (CASES / "mismatch_model.toml").read_text()
    with pytest.raises(mismatch.MismatchError, match="no \\[pmos\\] table"):
        mismatch.parse(text.split("[pmos]")[0])
    with pytest.raises(mismatch.MismatchError, match="kit_factor must be true or false"):
        mismatch.parse(text.replace("kit_factor = false\n", ""))
    with pytest.raises(mismatch.MismatchError, match="a_vt_mv_um is 0"):
        mismatch.parse(text.replace("a_vt_mv_um = 8.0", "a_vt_mv_um = 0.0"))


def test_committed_model_loads():
    model = mismatch.load()
    assert model.nmos.scaled and not model.pmos.scaled
    assert model.nmos.a_vt > 0 and model.pmos.a_vt > 0


# the second simulation: fresh seeds that the fit never used, against the committed model

@pytest.mark.ngspice
@pytest.mark.parametrize("size, seed", [(fit.Size("nmos", 0.42, 0.15), 9001),
                                        (fit.Size("nmos", 1.1, 0.35, fingers=2), 9002)],
                         ids=["single_0.42x0.15", "abba_2x1.1x0.35"])
def test_model_predicts_monte_carlo(size, seed, tmp_path):
    pair = fit.run_pair(size, 200, seed, tmp_path)
    predicted = mismatch.load().sigma_vt(size.w, size.l, size.fingers, nmos=True)
    assert pair.sigma_vt == pytest.approx(predicted, rel=0.15)
