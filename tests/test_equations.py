import math

import pytest

from parma import equations
from parma.equations import EquationError, Latch, Mismatch, Stack

# figures of tests/cases/reference_latch.toml at tt_1v98, V_I = VDD - 0.2 V, from its nominal
# transient in `make agreement`
REFERENCE = Latch(ka_tm=0.2575, kb=1.3662e10, c=1.0972e-15, beta_input=8.574e-3, beta_latch=1.940e-3)


def test_equation_17_by_hand():
    # sqrt(C kB / (2 beta_I)) = sqrt(1.0972e-15 * 1.3662e10 / 0.017148) = sqrt(8.7416e-4) = 29.566 mV
    assert equations.regeneration_term(REFERENCE) == pytest.approx(29.566e-3, rel=1e-3)
    # input pair: 1/2 * 0.08 * 257.5 mV = 10.300 mV
    assert equations.offset(REFERENCE, Mismatch(input_beta=0.08)) == pytest.approx(10.300e-3, rel=1e-3)
    # latch NMOS pair: 0.08 * 29.566 mV = 2.365 mV; with beta_N in place of beta_I it would be 4.97 mV
    assert equations.offset(REFERENCE, Mismatch(latch_beta=0.08)) == pytest.approx(2.365e-3, rel=1e-3)
    # load: both, 12.665 mV
    assert equations.offset(REFERENCE, Mismatch(load=0.08)) == pytest.approx(12.665e-3, rel=1e-3)
    # thresholds pass with a weight of 1
    assert equations.offset(REFERENCE, Mismatch(input_vt=0.0584)) == pytest.approx(0.0584, rel=1e-9)
    assert equations.offset(REFERENCE, Mismatch(latch_vt=0.0491)) == pytest.approx(0.0491, rel=1e-9)


@pytest.mark.parametrize("mismatch", [Mismatch(input_beta=1e-3), Mismatch(latch_beta=1e-3), Mismatch(load=1e-3),
                                      Mismatch(input_vt=1e-4)])
def test_first_order_form_matches_full_form_for_small_mismatch(mismatch):
    assert equations.offset(REFERENCE, mismatch) == pytest.approx(equations.offset_full(REFERENCE, mismatch),
                                                                 rel=2e-3)


def test_full_form_cancels_latch_threshold():
    assert equations.offset_full(REFERENCE, Mismatch(latch_vt=0.05)) == pytest.approx(0, abs=1e-12)


def test_senses_follow_table_1():
    # side b stronger or side a loaded or side a's threshold higher: BL must be higher
    for mismatch in (Mismatch(input_beta=0.08), Mismatch(latch_beta=0.08), Mismatch(load=0.08),
                     Mismatch(input_vt=0.05)):
        assert equations.offset(REFERENCE, mismatch) > 0
        assert equations.offset_full(REFERENCE, mismatch) > 0
    assert equations.offset(REFERENCE, Mismatch(input_beta=-0.08)) < 0


@pytest.mark.parametrize("field, value", [("kb", 0.0), ("c", -1e-15), ("beta_input", math.nan), ("ka_tm", -0.1),
                                          ("beta_latch", True)])
def test_latch_figures_must_be_numbers(field, value):
    figures = dict(ka_tm=0.25, kb=1e10, c=1e-15, beta_input=1e-3, beta_latch=1e-3)
    figures[field] = value
    with pytest.raises(EquationError, match=field):
        Latch(**figures)


def test_relative_mismatch_must_be_a_difference():
    with pytest.raises(EquationError, match="load"):
        Mismatch(load=2.0)
    with pytest.raises(EquationError, match="input_vt"):
        Mismatch(input_vt=math.inf)


# equation (18): 0.7 V + V_SS < V_I < VDD - 0.6 V + 0.7 V
@pytest.mark.parametrize("common_mode, inside", [(0.701, True), (0.699, False), (1.899, True), (1.901, False)])
def test_window_bounds(common_mode, inside):
    assert equations.common_mode_window(1.8, 0.7, 0.6) == pytest.approx((0.7, 1.9), abs=1e-9)
    assert equations.in_window(common_mode, 1.8, 0.7, 0.6) is inside


def test_window_follows_vss():
    assert equations.common_mode_window(1.8, 0.7, 0.6, vss=0.1) == pytest.approx((0.8, 1.9), abs=1e-9)


def test_window_needs_thresholds():
    with pytest.raises(EquationError):
        equations.common_mode_window(1.8, 0.0, 0.6)


@pytest.mark.parametrize("values", [(3.0, 4.0, 12.0), (12.0, 4.0, 3.0), (4.0, 12.0, 3.0)])
def test_rms_sum_in_any_order(values):
    assert equations.rms(values) == pytest.approx(13.0, rel=1e-12)


def test_rms_takes_signs_away():
    assert equations.rms([-3.0, 4.0]) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_rms_refuses_bad_input(values):
    with pytest.raises(EquationError):
        equations.rms(values)


def test_delay_by_hand():
    # 2 * 10 fF * 0.5 V / 100 uA = 100 ps; 10 fF / 1 mS * ln(1.8 / (4 * 0.5 * 0.05) * sqrt(1e-4 / 1e-3))
    # = 10 ps * ln(5.692) = 17.39 ps
    delay = equations.delay(c_load=10e-15, vt_p=-0.5, i_tail=1e-4, gm_eff=1e-3, vdd=1.8, dv_in=0.05,
                            beta_input=1e-3)
    assert delay * 1e12 == pytest.approx(117.39, rel=1e-3)


def test_delay_refuses_an_input_past_its_range():
    with pytest.raises(EquationError, match="log argument"):
        equations.delay(c_load=10e-15, vt_p=0.5, i_tail=1e-4, gm_eff=1e-3, vdd=1.8, dv_in=1.0, beta_input=1e-3)


def test_energy_by_hand():
    # (2 * 10 fF + 20 fF) * 1.8 V^2 = 129.6 fJ of signal and 5 fF * 3.24 V^2 = 16.2 fJ of clock: 145.8 fJ
    power = equations.power(c_p=10e-15, c_x=20e-15, c_clock=5e-15, vdd=1.8, frequency=1e8)
    assert power.signal * 1e6 == pytest.approx(12.96, rel=1e-6)
    assert power.clock * 1e6 == pytest.approx(1.62, rel=1e-6)
    assert power.total * 1e6 == pytest.approx(14.58, rel=1e-6)
    assert equations.energy(10e-15, 20e-15, 5e-15, 1.8, 1e8) * 1e15 == pytest.approx(145.8, rel=1e-6)


def test_energy_refuses_negative_capacitance():
    with pytest.raises(EquationError, match="c_x"):
        equations.energy(10e-15, -1e-15, 5e-15, 1.8, 1e8)


# one input finger and the latch NMOS finger above it, currents unequal so that the terms tell them apart
STACK = Stack(current_input=60e-6, current_latch=40e-6, gm_input=1e-3, gds_input=2e-4, gm_latch=5e-4,
              g_latch=6.4e-4)


def test_stack_offset_by_hand():
    # input current factor: 0.1 * 60 uA / 1 mS = 6 mV
    assert equations.stack_offset(STACK, Mismatch(input_beta=0.1)) * 1e3 == pytest.approx(6.0, rel=1e-9)
    # gds_I / (gm_I g_N) = 0.2 mS / (1 mS * 0.64 mS) = 312.5 ohm
    # latch current factor: 0.1 * 40 uA * 312.5 ohm = 1.25 mV
    assert equations.stack_offset(STACK, Mismatch(latch_beta=0.1)) * 1e3 == pytest.approx(1.25, rel=1e-9)
    # load: 0.1 * 40 uA * (0.64 + 0.2) mS / (1 mS * 0.64 mS) = 0.1 * 40 uA * 1312.5 ohm = 5.25 mV
    assert equations.stack_offset(STACK, Mismatch(load=0.1)) * 1e3 == pytest.approx(5.25, rel=1e-9)
    # input threshold passes with a weight of 1
    assert equations.stack_offset(STACK, Mismatch(input_vt=0.01)) * 1e3 == pytest.approx(10.0, rel=1e-9)
    # latch threshold: 10 mV * 0.5 mS * 312.5 ohm = 1.5625 mV
    assert equations.stack_offset(STACK, Mismatch(latch_vt=0.01)) * 1e3 == pytest.approx(1.5625, rel=1e-9)
    # all five: 6 + 1.25 + 5.25 + 10 + 1.5625 = 24.0625 mV
    everything = Mismatch(input_beta=0.1, latch_beta=0.1, load=0.1, input_vt=0.01, latch_vt=0.01)
    assert equations.stack_offset(STACK, everything) * 1e3 == pytest.approx(24.0625, rel=1e-9)


def test_stack_offset_signs():
    assert equations.stack_offset(STACK, Mismatch(input_beta=-0.1)) * 1e3 == pytest.approx(-6.0, rel=1e-9)
    assert equations.stack_offset(STACK, Mismatch(latch_vt=-0.01)) * 1e3 == pytest.approx(-1.5625, rel=1e-9)


def test_stack_without_gds_input_leaves_latch_terms_out():
    stack = Stack(current_input=60e-6, current_latch=40e-6, gm_input=1e-3, gds_input=0.0, gm_latch=5e-4,
                  g_latch=6.4e-4)
    assert equations.stack_offset(stack, Mismatch(latch_beta=0.1, latch_vt=0.01)) == 0
    # the load term keeps I_N / gm_I: 0.1 * 40 uA / 1 mS = 4 mV
    assert equations.stack_offset(stack, Mismatch(load=0.1)) * 1e3 == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("field, value", [("current_input", 0.0), ("current_latch", -40e-6), ("gm_input", 0.0),
                                          ("gm_latch", -5e-4), ("g_latch", 0.0), ("gds_input", -1e-9),
                                          ("gds_input", math.nan), ("current_input", math.inf)])
def test_stack_figures_must_be_numbers(field, value):
    figures = dict(current_input=60e-6, current_latch=40e-6, gm_input=1e-3, gds_input=2e-4, gm_latch=5e-4,
                   g_latch=6.4e-4)
    figures[field] = value
    with pytest.raises(EquationError, match=field):
        Stack(**figures)


# attempt 1 of the equation study at t_m = 78.5 ps on the hand sizing at tt_1v98 and a common mode
# of VDD (the nominal transient of make agreement on f0f98b2): one input finger carries 218.34 uA
# with gm 775.29 uS and gds 179.52 uS, and the latch NMOS finger above it 3.363 uA with gm
# 68.595 uS, gmbs 7.983 uS and gds 2.273 uS, so g_latch = 78.851 uS. The latch finger has only
# just turned on while the input finger discharges the series node.
HAND_TM = Stack(218.34e-6, 3.363e-6, 775.29e-6, 179.52e-6, 68.595e-6, 78.851e-6)


def test_stack_offset_at_the_hand_sizing_t_m():
    # input current factor: 0.08 * 218.34 / 775.29 = 0.08 * 0.28162 V = 22.53 mV
    assert equations.stack_offset(HAND_TM, Mismatch(input_beta=0.08)) * 1e3 == pytest.approx(22.53, abs=0.01)
    # latch threshold: 8% of 690.76 mV = 55.26 mV, weighed by 68.595 * 179.52 / (775.29 * 78.851)
    # = 12314 / 61132 = 0.20144, gives 11.13 mV
    assert equations.stack_offset(HAND_TM, Mismatch(latch_vt=0.05526)) * 1e3 == pytest.approx(11.13, abs=0.01)
    # latch current factor: 179.52 uS / (775.29 uS * 78.851 uS) = 2936.6 Ohm, so
    # 0.08 * 3.363 uA * 2936.6 Ohm = 0.08 * 9.876 mV = 0.790 mV
    assert equations.stack_offset(HAND_TM, Mismatch(latch_beta=0.08)) * 1e3 == pytest.approx(0.790, abs=0.002)
    # load: (78.851 + 179.52) uS / (775.29 uS * 78.851 uS) = 4226.5 Ohm, so
    # 0.08 * 3.363 uA * 4226.5 Ohm = 0.08 * 14.214 mV = 1.137 mV
    assert equations.stack_offset(HAND_TM, Mismatch(load=0.08)) * 1e3 == pytest.approx(1.137, abs=0.002)
