import math
from dataclasses import dataclass, fields

from parma.errors import ParmaError


class EquationError(ParmaError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EquationError(f"{name} = {value!r} must be a positive number")


def _finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EquationError(f"{name} = {value!r} must be a finite number")


@dataclass(frozen=True)
class Latch:
    """Nominal figures of the current-controlled latch in SI units: the drop of the common source
    over the seed phase (k_A t_m, V), its slope in the regeneration phase (k_B, V/s), the
    capacitance of each output (C, F) and the current factors of the input and latch NMOS
    devices (A/V^2)."""
    ka_tm: float
    kb: float
    c: float
    beta_input: float
    beta_latch: float

    def __post_init__(self):
        _finite(ka_tm=self.ka_tm)
        if self.ka_tm < 0:
            raise EquationError(f"ka_tm = {self.ka_tm!r} must not be negative")
        _positive(kb=self.kb, c=self.c, beta_input=self.beta_input, beta_latch=self.beta_latch)


@dataclass(frozen=True)
class Mismatch:
    """Differences between the two sides as in table 1: current factors and load as (side b - side a)
    over the mean for the input and latch pairs and (side a - side b) over the mean for the load,
    thresholds as side a - side b in V. Side a holds the BL input and the qa output."""
    input_beta: float = 0.0
    latch_beta: float = 0.0
    load: float = 0.0
    input_vt: float = 0.0
    latch_vt: float = 0.0

    def __post_init__(self):
        _finite(**{field.name: getattr(self, field.name) for field in fields(self)})
        for name in ("input_beta", "latch_beta", "load"):
            if abs(getattr(self, name)) >= 2:
                raise EquationError(f"{name} = {getattr(self, name)!r} is not a relative difference of two positive values")


def regeneration_term(latch):
    """sqrt(C k_B / (2 beta_I)) of equation (17), in V."""
    return math.sqrt(latch.c * latch.kb / (2 * latch.beta_input))


def offset(latch, mismatch):
    """Input-referred dynamic offset (V_BL - V_BLB at the trip point) from equation (17).

    The printed equation ends in the latch-pair threshold difference. The input-pair threshold
    difference enters equation (8) with a weight of 1 to first order and is added here."""
    return (0.5 * (mismatch.input_beta + mismatch.load) * latch.ka_tm
            + (mismatch.latch_beta + mismatch.load) * regeneration_term(latch)
            + mismatch.input_vt + mismatch.latch_vt)


def offset_full(latch, mismatch):
    """The same offset from equation (16) put into equation (8) without the first-order step.

    Equation (16) prints beta_P2 where equation (15) gives beta_I2; beta_I2 is used. The latch-pair
    threshold cancels between the two equations, so this form gives it no weight."""
    beta_i1 = latch.beta_input * (1 - mismatch.input_beta / 2)
    beta_i2 = latch.beta_input * (1 + mismatch.input_beta / 2)
    beta_n1 = latch.beta_latch * (1 - mismatch.latch_beta / 2)
    beta_n2 = latch.beta_latch * (1 + mismatch.latch_beta / 2)
    c1 = latch.c * (1 + mismatch.load / 2)
    c2 = latch.c * (1 - mismatch.load / 2)

    seed = ((math.sqrt(beta_n2 * c1 / (beta_n1 * c2)) - 1)
            * (math.sqrt(2 * c2 * latch.kb / beta_n2) + math.sqrt(beta_i2 / beta_n2) * latch.ka_tm)
            + mismatch.latch_vt)
    cross_1 = math.sqrt(beta_i1 * beta_n2)
    cross_2 = math.sqrt(beta_i2 * beta_n1)
    total = cross_1 + cross_2
    return (2 * math.sqrt(beta_n1 * beta_n2) / total * seed
            - 2 * (cross_1 - cross_2) / total * latch.ka_tm
            + 2 * cross_2 / total * mismatch.input_vt
            - 2 * math.sqrt(beta_n1 * beta_n2) / total * mismatch.latch_vt)


@dataclass(frozen=True)
class Stack:
    """Small-signal figures of one input finger and the latch NMOS finger above it at one time, in
    SI units: the channel currents of the two, the input finger's gm and gds, and the latch
    finger's gm and its whole conductance seen from the series node, gm + gmbs + gds."""
    current_input: float
    current_latch: float
    gm_input: float
    gds_input: float
    gm_latch: float
    g_latch: float

    def __post_init__(self):
        _positive(**{field.name: getattr(self, field.name) for field in fields(self) if field.name != "gds_input"})
        _finite(gds_input=self.gds_input)
        if self.gds_input < 0:
            raise EquationError(f"gds_input = {self.gds_input!r} must not be negative")


def stack_offset(stack, mismatch):
    """The offset of a series stack held at one operating point (first attempt of the study).

    A current i added across the latch finger moves the series node by i / (g_latch + gds_input)
    and the stack current by i gds_input / (g_latch + gds_input); a gate step v of the input finger
    moves it by v gm_input g_latch / (g_latch + gds_input). The input split that cancels each term:

    * input current factor: its share of the input current, I_I / gm_input;
    * latch current factor: I_N gds_input / (gm_input g_latch);
    * latch threshold: gm_latch gds_input / (gm_input g_latch), the weight of a latch threshold step;
    * load: a capacitance share is a share of the current into the output, I_N (g_latch +
      gds_input) / (gm_input g_latch);
    * input threshold: 1.

    In saturation gds_input is small and the latch terms vanish (the latch finger is a cascode); in
    the triode region they grow."""
    latch = stack.gds_input / (stack.gm_input * stack.g_latch)
    return (mismatch.input_beta * stack.current_input / stack.gm_input
            + mismatch.latch_beta * stack.current_latch * latch
            + mismatch.load * stack.current_latch * (stack.g_latch + stack.gds_input) / (stack.gm_input * stack.g_latch)
            + mismatch.input_vt
            + mismatch.latch_vt * stack.gm_latch * latch)


def common_mode_window(vdd, vt_input, vt_latch, vss=0.0):
    """Equation (18): the input common mode for which the input pair starts in saturation."""
    _finite(vdd=vdd, vss=vss)
    _positive(vt_input=vt_input, vt_latch=vt_latch)
    return vss + vt_input, vdd - vt_latch + vt_input


def in_window(common_mode, vdd, vt_input, vt_latch, vss=0.0):
    _finite(common_mode=common_mode)
    low, high = common_mode_window(vdd, vt_input, vt_latch, vss)
    return low < common_mode < high


def rms(contributions):
    """Equation (19): the offset of independent pairs as the root of the sum of squares."""
    values = list(contributions)
    if not values:
        raise EquationError("an rms sum needs at least one contribution")
    for value in values:
        _finite(contribution=value)
    return math.sqrt(sum(value * value for value in values))


def delay(c_load, vt_p, i_tail, gm_eff, vdd, dv_in, beta_input):
    """StrongArm delay of equation (2) of the analytical design paper, in s: the discharge of the
    load by |V_THP| at half the tail current each, then the regeneration from the split that
    the input leaves on the outputs."""
    _positive(c_load=c_load, i_tail=i_tail, gm_eff=gm_eff, vdd=vdd, dv_in=dv_in, beta_input=beta_input)
    _finite(vt_p=vt_p)
    vt_p = abs(vt_p)
    _positive(vt_p=vt_p)
    gain = vdd / (4 * vt_p * dv_in) * math.sqrt(i_tail / beta_input)
    if gain <= 1:
        raise EquationError(f"the input of {dv_in * 1e3:g} mV already exceeds the swing that equation (2) "
                            f"regenerates from (log argument {gain:.3g})")
    return 2 * c_load * vt_p / i_tail + c_load / gm_eff * math.log(gain)


@dataclass(frozen=True)
class Power:
    signal: float
    clock: float

    @property
    def total(self):
        return self.signal + self.clock


def power(c_p, c_x, c_clock, vdd, frequency):
    """Equations (3) to (5) in W, each capacitance charged to VDD once a cycle (C VDD^2 f); the
    paper prints C V f.

    The clock term is the charge that the EN pin takes on its rising edge, C_CK VDD^2 f, where
    equation (4) prints 2 C_CK V f. The falling edge gives that charge back to VSS through the
    driver and draws nothing from a supply, so it is counted once."""
    _positive(vdd=vdd, frequency=frequency)
    for name, value in (("c_p", c_p), ("c_x", c_x), ("c_clock", c_clock)):
        _finite(**{name: value})
        if value < 0:
            raise EquationError(f"{name} = {value!r} must not be negative")
    return Power((2 * c_p + c_x) * vdd ** 2 * frequency, c_clock * vdd ** 2 * frequency)


def energy(c_p, c_x, c_clock, vdd, frequency):
    """Energy of one decision in J: the total power of equation (5) over the clock frequency."""
    return power(c_p, c_x, c_clock, vdd, frequency).total / frequency
