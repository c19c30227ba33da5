import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead

from parma import design as design_module
from parma import equations, linear, netlist, report, sim
from parma import workers as workers_module
from parma.bisection import Bisection
from parma.errors import ParmaError, SimError
from parma.fit import FitError, square_law, steepest_window

ROOT = sim.ROOT
RUNS = ROOT / "build" / "agreement"
DOC = ROOT / "doc" / "agreement.rst"
DESIGNS = (ROOT / "designs" / "sense_amp.toml", ROOT / "tests" / "cases" / "reference_latch.toml")

CORNERS = ("tt_1v62", "tt_1v98")
COMMON_MODES = (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0)
MISMATCH = 0.08
TOLERANCE = 0.30
TARGET = 0.80

# the trip point is bisected over +-RANGE_V in STEPS halvings, to 0.098 mV
RANGE_V = 0.8
STEPS = 14
EN_START_S = 50e-12
EN_EDGE_S = 20e-12
STOP_S = 1.2e-9
LONG_STOP_S = 4e-9
MAX_STEP_S = 5e-12
TRIP = Bisection("agreement", RANGE_V, STEPS, (STOP_S, LONG_STOP_S), MAX_STEP_S)

# the bench drives OUT and OUTB into 10 fF each
OUTPUT_LOAD_F = 10e-15
# the nets that the bench holds with sources
FIXED = ("BL", "BLB", "EN", "VDD", "VSS")

PAIRS = ("input", "latch_n", "latch_p", "precharge")
DEVICE = {"input": "input_{}", "latch_n": "latch_n{}", "latch_p": "latch_p{}", "precharge": "precharge_{}"}
NMOS_PAIRS = ("input", "latch_n")


@dataclass(frozen=True)
class Term:
    name: str
    pair: str
    kind: str
    predicted: bool

    @property
    def label(self):
        what = {"beta": "current factor", "vt": "threshold", "load": "load capacitance"}[self.kind]
        pair = {"input": "input pair", "latch_n": "latch NMOS pair", "latch_p": "latch PMOS pair",
                "precharge": "precharge pair", "load": "latch outputs"}[self.pair]
        return f"{pair} {what}"


TERMS = (
    Term("input_beta", "input", "beta", True),
    Term("input_vt", "input", "vt", True),
    Term("latch_beta", "latch_n", "beta", True),
    Term("latch_vt", "latch_n", "vt", True),
    Term("load", "load", "load", True),
    Term("latch_p_beta", "latch_p", "beta", False),
    Term("latch_p_vt", "latch_p", "vt", False),
    Term("precharge_beta", "precharge", "beta", False),
    Term("precharge_vt", "precharge", "vt", False),
)



@dataclass(frozen=True)
class Attempt:
    """One form of the prediction. number is its place among the study's attempts, 0 for the
    paper's own forms."""
    name: str
    number: int
    change: str
    reason: str


ATTEMPTS = (
    Attempt("printed", 0, "equation (17) as printed, with the input-pair threshold of equation (8)",
            "the paper's prediction"),
    Attempt("full", 0, "equation (16) put into equation (8) without the first-order step",
            "the paper's two equations before they are simplified; the latch-pair threshold cancels"),
    Attempt("stack", 1, "series stack: the input finger and the latch NMOS finger above it, "
            "linearised at t_m (gm, gds, gmbs of BSIM4)",
            "an input device in the triode region under a latch NMOS device forms a degenerated pair, "
            "so a latch-pair shift should weigh as the input device's gds over its gm"),
    Attempt("linear_channel", 2, "the node equations of every device of the cell, linearised along "
            "the nominal transient and integrated from the operating point with EN low, with the "
            "current factor as a share of the channel current",
            "the weights change within the seed phase and the regeneration phase, and the series "
            "nodes and the outputs start from their precharge; one operating point cannot hold that"),
    Attempt("linear_drain", 3, "as 2, with the current factor as the bench applies it: a share of "
            "the current into the drain terminal, which holds the charging current of the drain's "
            "capacitances as well as the channel current",
            "2 put the input and latch current-factor terms at 1.2 to 3.4 times their simulation, and "
            "the bench's source senses the current into the drain terminal, not the channel current"),
)
ATTEMPT = {attempt.name: attempt for attempt in ATTEMPTS}
TERM = {term.name: term for term in TERMS}
# the prediction that the study is judged on and that the optimiser uses
BEST = "linear_drain"
LINEAR = {"linear_channel": False, "linear_drain": True}


FINGER = re.compile(r"^X(input|latch_n|latch_p|precharge)_?([ab])_(\d+)$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class AgreementError(ParmaError):
    pass


# instrumented netlist

@dataclass(frozen=True)
class Finger:
    pair: str
    side: str
    index: int
    model: str
    drain: str

    @property
    def name(self):
        return f"{self.pair}_{self.side}_{self.index}"

    @property
    def is_nmos(self):
        return self.model == design_module.NMOS


def instrument(cells):
    """The cell's schematic at the top level, with a 0 V source in the drain of every finger of the
    four matched pairs, a current-controlled current source across it that adds a share of its
    own channel current, a source in series with the gate of each device, and a capacitor on each
    latch output. Every added element is zero until the control block alters it."""
    lines = cells.splitlines()
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(heads) != 1:
        raise AgreementError(f"the netlist holds {len(heads)} subcircuits, not the one cell")
    ports = SUBCKT.match(lines[heads[0]])[2].split()
    if [port.upper() for port in ports] != list(netlist.PORTS):
        raise AgreementError(f"the cell's ports are {' '.join(ports)}, not {' '.join(netlist.PORTS)}")

    body, fingers, gates = [], [], {}
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        instance = netlist.Instance.parse(line)
        match = instance and FINGER.match(instance.name)
        if not match:
            body.append(line)
            continue
        pair, side, index = match.groups()
        finger = Finger(pair, side, int(index), instance.model, instance.drain)
        fingers.append(finger)
        gate = instance.gate
        if gates.setdefault((pair, side), gate) != gate:
            raise AgreementError(f"the fingers of {pair}_{side} have their gates on {gates[(pair, side)]} and {gate}")
        body += [replace(instance, name=f"X{finger.name}", drain=f"{finger.name}_d", gate=f"{pair}_{side}_g").line(),
                 f"Vsense_{finger.name} {instance.drain} {finger.name}_d 0",
                 f"Fbeta_{finger.name} {instance.drain} {instance.source} Vsense_{finger.name} 0"]
    else:
        raise AgreementError("the cell has no .ends line")

    for pair in PAIRS:
        for side in "ab":
            if (pair, side) not in gates:
                raise AgreementError(f"the netlist has no finger of {pair}_{side}")
        counts = [sum(1 for finger in fingers if (finger.pair, finger.side) == (pair, side)) for side in "ab"]
        if counts[0] != counts[1]:
            raise AgreementError(f"{pair} has {counts[0]} fingers on side a and {counts[1]} on side b")
        kinds = {finger.model for finger in fingers if finger.pair == pair}
        if len(kinds) != 1:
            raise AgreementError(f"the fingers of {pair} are of models {', '.join(sorted(kinds))}")

    for (pair, side), gate in gates.items():
        body.append(f"Vvt_{pair}_{side} {gate} {pair}_{side}_g 0")
    body += ["Cload_a qa VSS 0", "Cload_b qb VSS 0"]
    return "\n".join(body) + "\n", tuple(fingers)


def linear_devices(cells):
    """Every transistor of the cell for the node equations, named as in the instrumented netlist,
    with the nets of its terminals (the sense and gate sources of the instrumented netlist are
    shorts at nominal)."""
    devices = []
    for line in cells.splitlines():
        instance = netlist.Instance.parse(line)
        if not instance:
            continue
        match = FINGER.match(instance.name)
        name = f"X{match[1]}_{match[2]}_{match[3]}" if match else instance.name
        devices.append(linear.Device(name, instance.model, instance.drain, instance.gate, instance.source,
                                     instance.bulk))
    if not devices:
        raise AgreementError("the cell holds no transistor")
    return tuple(devices)


def _nets(devices):
    nets = {}
    for device in devices:
        for net in device.terminals:
            nets.setdefault(net.lower(), net)
    return list(nets)


# deck

def _one(fingers, pair):
    return next(finger for finger in fingers if finger.pair == pair and finger.side == "a" and finger.index == 0)


def _probe_name(pair):
    return f"probe_{pair}"


def _bsim(instance, model, parameter):
    return f"@m.x{instance}.m{model}[{parameter}]"


def _probes(design, fingers):
    """One finger of each pair with source and body on its rail, the gate off and the drain on the
    other rail."""
    lines = ["Vpg pg 0 0"]
    for pair in PAIRS:
        device = design[DEVICE[pair].format("a")]
        finger = _one(fingers, pair)
        name = _probe_name(pair)
        if finger.is_nmos:
            lines += [f"Vprobe_{pair} {name}_d 0 {{vdd}}",
                      f"X{name} {name}_d pg 0 0 {finger.model} w={device.w:g} l={device.l:g}"]
        else:
            lines += [f"Vprobe_{pair} {name}_d 0 0",
                      f"X{name} {name}_d vdd vdd vdd {finger.model} w={device.w:g} l={device.l:g}"]
    return lines


def _set_term(term, fingers, sign):
    """Alter commands that apply the term's mismatch (sign 1) or take it off (sign 0)."""
    if term.kind == "load":
        return [f"let value = {sign * MISMATCH / 2:g} * c_load", "alter @cload_a[capacitance] = $&value",
                "let value = -value", "alter @cload_b[capacitance] = $&value"]
    if term.kind == "vt":
        # side a's threshold rises by 8% of the nominal one, so its gate is moved towards off
        direction = 1 if _one(fingers, term.pair).is_nmos else -1
        return [f"let value = {sign * direction * MISMATCH:g} * vt_{term.pair}",
                f"alter vvt_{term.pair}_a dc = $&value"]
    # side b gains and side a loses half of the current-factor difference
    lines = []
    for finger in fingers:
        if finger.pair == term.pair:
            share = MISMATCH / 2 * (1 if finger.side == "b" else -1) * sign
            lines.append(f"alter @fbeta_{finger.name}[gain] = {share:g}")
    return lines


def _bisection(name):
    return TRIP.lines(name, ["  let half = split / 2", "  let minus = -split / 2",
                             "  alter vbl dc = $&half", "  alter vblb dc = $&minus"])


def _saved(fingers, devices):
    """The vectors of the nominal transient: the nets and figures of the seed and regeneration
    phases, and every net and BSIM4 figure that the node equations use."""
    side_a = [finger for finger in fingers if finger.pair == "latch_n" and finger.side == "a"]
    series = [f"v({finger.drain})" for finger in fingers if finger.pair == "input"]
    vectors = ["v(en)", "v(s)", "v(qa)", "v(qb)", "v(out)", "v(outb)", "v(bl)", "v(blb)", *series,
               _bsim(_one(fingers, "input").name, _one(fingers, "input").model, "vth")]
    vectors += [_bsim(finger.name, finger.model, "id") for finger in side_a]
    vectors += [f"v({net})" for net in _nets(devices)]
    vectors += linear.vectors(devices)
    unique = {}
    for vector in vectors:
        unique.setdefault(vector.lower(), vector)
    return list(unique.values())


def bench(design, cells, vdd, common_mode):
    """The deck of one common-mode point: threshold and current-factor probes, the nominal transient
    and a bisection of the trip point with each term's mismatch in turn."""
    body, fingers = instrument(cells)
    saved = _saved(fingers, linear_devices(cells))
    current = "+".join(_bsim(finger.name, finger.model, "id")
                       for finger in fingers if finger.pair == "latch_n" and finger.side == "a")
    lines = [
        "* agreement point: one common mode, every pair's mismatch in turn",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Ven en 0 pulse(0 {{vdd}} {EN_START_S:g} {EN_EDGE_S:g} {EN_EDGE_S:g} 5n 10n)",
        f"Vcm cm 0 {{vdd{common_mode:+g}}}",
        "Vbl bl cm 0",
        "Vblb blb cm 0",
        f"Cout out 0 {OUTPUT_LOAD_F:g}",
        f"Coutb outb 0 {OUTPUT_LOAD_F:g}",
        *_probes(design, fingers),
        body,
        ".option reltol=3e-5",
        "",
        ".control",
        "* thresholds of the probes, and their currents for the current factors",
        "op",
    ]
    for pair in PAIRS:
        finger = _one(fingers, pair)
        lines += [f"let vt = abs({_bsim(_probe_name(pair), finger.model, 'vth')})", f"set vt_{pair} = \"$&vt\""]
    lines += ["destroy all"]
    for pair in PAIRS:
        lines += [f"let vt_{pair} = $vt_{pair}", f"print vt_{pair}"]
    lines += [
        f"dc vpg 0.3 {vdd:g} 0.01",
        "write probe.raw v(pg) " + " ".join(f"i(vprobe_{pair})" for pair in NMOS_PAIRS),
        "destroy all",
        "",
        "* nominal transient; the output capacitance is the charge of the latch NMOS channel",
        "* over the fall of qa while EN is settled high and the PMOS latch is still off",
        "save " + " ".join(saved),
        f"tran 1p {STOP_S:g} 0 1p",
        "write nominal.raw " + " ".join(saved),
        "let settled = 0.99 * v(vdd)[0]",
        "let pmos_on = v(vdd)[0] - vt_latch_p",
        "set settled = \"$&settled\"",
        "set pmos_on = \"$&pmos_on\"",
        "meas tran c_from when v(en)=$settled rise=1",
        "meas tran c_to when v(qa)=$pmos_on fall=1",
        "set c_from = \"$&c_from\"",
        "set c_to = \"$&c_to\"",
        f"let channel = {current}",
        "meas tran c_charge integ channel from=$c_from to=$c_to",
        "meas tran c_high find v(qa) at=$c_from",
        "let c_load = c_charge / (c_high - pmos_on)",
        "set c_load = \"$&c_load\"",
        "destroy all",
        "let c_load = $c_load",
        "print c_load",
        "* the bisection reads the outputs alone",
        "delete all",
        "save v(out) v(outb)",
        *TRIP.full(vdd),
    ]
    for term in TERMS:
        lines += ["", *_set_term(term, fingers, 1), *_bisection(term.name), *_set_term(term, fingers, 0)]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


# nominal figures

@dataclass(frozen=True)
class Nominal:
    """Figures of the nominal transient and the probes at one common mode, in SI units."""
    t_start: float
    t_m: float
    ka_tm: float
    kb: float
    c: float
    beta_input: float
    beta_latch: float
    vt: dict

    @property
    def ka(self):
        return self.ka_tm / (self.t_m - self.t_start) if self.t_m > self.t_start else 0.0

    def latch(self):
        return equations.Latch(self.ka_tm, self.kb, self.c, self.beta_input, self.beta_latch)


def _trace(raw, name, where):
    # spicelib wraps a device parameter's name in v() or i()
    names = {trace.lower(): trace for trace in raw.get_trace_names()}
    found = [names[key] for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})") if key in names]
    if len(found) != 1:
        raise AgreementError(f"{where}: the raw file has {'no' if not found else 'more than one'} vector {name}")
    values = np.real(np.asarray(raw.get_trace(found[0]).get_wave(0), dtype=complex))
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise AgreementError(f"{where}: the vector {name} is empty or not finite")
    return values


def _raw(path):
    if not path.is_file():
        raise AgreementError(f"ngspice wrote no {path}")
    try:
        # every trace in one pass; spicelib reads the file again for each trace asked for alone
        return RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:  # spicelib raises bare exceptions on a damaged file
        raise AgreementError(f"{path} cannot be read: {error}") from None


def current_factor(gates, current, top, nf):
    """Current factor of nf fingers from the square-law line through the steepest five gate voltages."""
    window = np.array(steepest_window(gates, current, top))
    picked = np.interp(window, gates, current)
    try:
        _, beta = square_law(window, picked)
    except FitError as error:
        raise AgreementError(f"the current-factor probe: {error}") from None
    return float(beta) * nf


def _first(times, condition, after, what, where):
    index = np.flatnonzero(condition & (times >= after))
    if index.size == 0:
        raise AgreementError(f"{where}: the nominal transient never reaches {what}")
    return int(index[0])


def nominal_figures(times, vs, va, vth_input, v_input, t_end):
    """t_start, t_m, k_A t_m and k_B from the common source vs and the mean series node va.

    The seed phase starts when the input pair turns on (V_I - V_S = V_T1) and ends when it enters
    the triode region (V_A < V_I - V_T1). The regeneration phase of equations (10) and (11), in
    which only the latch NMOS pair pulls the outputs, ends at t_end, when the PMOS latch turns on.
    k_B is the mean slope of V_S over it."""
    where = "nominal transient"
    on = _first(times, v_input - vs - vth_input >= 0, 0.0, "an input pair that conducts", where)
    triode = va < v_input - vth_input
    m = on if triode[on] else _first(times, triode, times[on], "an input pair in the triode region", where)
    if not times[m] < t_end:
        raise AgreementError(f"{where}: the PMOS latch turns on at {t_end * 1e12:.1f} ps, before the seed "
                             f"phase ends at {times[m] * 1e12:.1f} ps")
    ka_tm = max(float(vs[on] - vs[m]), 0.0)
    fall = float(vs[m] - np.interp(t_end, times, vs))
    if fall <= 0:
        raise AgreementError(f"{where}: the common source does not fall in the regeneration phase")
    return float(times[on]), float(times[m]), ka_tm, fall / (t_end - float(times[m]))


def output_capacitance(times, v_out, channel, start, stop):
    """Charge of the latch NMOS channel over the fall of one output, over that fall, in F."""
    if not start < stop:
        raise AgreementError("the output falls below the PMOS latch's turn-on before EN has settled")
    inside = (times >= start) & (times <= stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    current = np.interp(grid, times, channel)
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))
    fall = float(np.interp(start, times, v_out) - np.interp(stop, times, v_out))
    if fall <= 0 or charge <= 0:
        raise AgreementError("the output does not fall while the latch NMOS conducts")
    return charge / fall


def read_nominal(folder, figures, fingers, design, vdd, common_mode):
    where = f"nominal transient ({folder})"
    probe = _raw(folder / "probe.raw")
    gates = _trace(probe, "v(pg)", where)
    betas = {pair: current_factor(gates, np.abs(_trace(probe, f"i(vprobe_{pair})", where)), vdd,
                                  design[DEVICE[pair].format("a")].nf) for pair in NMOS_PAIRS}

    raw = _raw(folder / "nominal.raw")
    times = _trace(raw, "time", where)
    if np.any(np.diff(times) <= 0):
        raise AgreementError(f"{where}: the time axis does not rise")
    vs = _trace(raw, "v(s)", where)
    series = [finger.drain for finger in fingers if finger.pair == "input"]
    va = np.mean([_trace(raw, f"v({name})", where) for name in series], axis=0)
    input_finger = _one(fingers, "input")
    vth = _trace(raw, _bsim(input_finger.name, input_finger.model, "vth"), where)
    vt = {pair: figures[f"vt_{pair}"] for pair in PAIRS}
    en = _trace(raw, "v(en)", where)
    start = times[_first(times, en >= 0.99 * vdd, 0.0, "EN settled high", where)]
    qa = _trace(raw, "v(qa)", where)
    below = _first(times, qa <= vdd - vt["latch_p"], start, "the PMOS latch's turn-on", where)
    stop = float(np.interp(vdd - vt["latch_p"], [qa[below], qa[below - 1]], [times[below], times[below - 1]]))
    t_start, t_m, ka_tm, kb = nominal_figures(times, vs, va, vth, vdd + common_mode, stop)

    channel = sum(_trace(raw, _bsim(finger.name, finger.model, "id"), where)
                  for finger in fingers if finger.pair == "latch_n" and finger.side == "a")
    c = output_capacitance(times, qa, channel, start, stop)
    return Nominal(t_start, t_m, ka_tm, kb, c, betas["input"], betas["latch_n"], vt)


def predictions(folder, figures, fingers, devices, nominal):
    """The offset of every term in mV by the attempts that read the nominal transient: the series
    stack at t_m and the node equations along the whole transient, with either form of the current
    factor."""
    where = f"nominal transient ({folder})"
    raw = _raw(folder / "nominal.raw")
    times = _trace(raw, "time", where)
    try:
        trajectory = linear.Trajectory(
            times, {net.lower(): _trace(raw, f"v({net})", where) for net in _nets(devices)},
            {device.name: {parameter: _trace(raw, device.vector(parameter), where) for parameter in linear.PARAMETERS}
             for device in devices})
        circuit = linear.Circuit(devices, trajectory, FIXED, [("out", OUTPUT_LOAD_F), ("outb", OUTPUT_LOAD_F)])
    except linear.LinearError as error:
        raise AgreementError(f"{where}: {error}") from None
    named = {device.name: device for device in devices}

    def side(pair, letter):
        return [named[f"X{finger.name}"] for finger in fingers if finger.pair == pair and finger.side == letter]

    split = circuit.gate_shift([(device, 0.5) for device in side("input", "a")]
                               + [(device, -0.5) for device in side("input", "b")])
    # the thresholds and the load are the same in both forms; only the current factors differ
    injections = {}
    for term in TERMS:
        if term.kind == "load":
            injections[term.name] = circuit.load([("qa", MISMATCH / 2 * figures["c_load"]),
                                                  ("qb", -MISMATCH / 2 * figures["c_load"])])
        elif term.kind == "vt":
            # side a's threshold rises by 8% of the nominal one, as in the bench
            direction = -1 if side(term.pair, "a")[0].nmos else 1
            injections[term.name] = circuit.gate_shift([(device, direction * MISMATCH * nominal.vt[term.pair])
                                                        for device in side(term.pair, "a")])
        else:
            for attempt, terminal in LINEAR.items():
                injections[(attempt, term.name)] = circuit.current_share(
                    [(device, -MISMATCH / 2) for device in side(term.pair, "a")]
                    + [(device, MISMATCH / 2) for device in side(term.pair, "b")], terminal)
    try:
        trips = dict(zip(injections, circuit.trips(split, list(injections.values()))))
    except linear.LinearError as error:
        raise AgreementError(f"{where}: {error}") from None
    found = {attempt: {term.name: trips.get(term.name, trips.get((attempt, term.name))) * 1e3 for term in TERMS}
             for attempt in LINEAR}

    # the stack of finger 0 on side a; the fingers of a side are alike
    input_finger, latch_finger = side("input", "a")[0], side("latch_n", "a")[0]

    def at(device, parameter):
        return float(np.interp(nominal.t_m, times, trajectory.parameters[device.name][parameter]))

    try:
        stack = equations.Stack(at(input_finger, "id"), at(latch_finger, "id"), at(input_finger, "gm"),
                                at(input_finger, "gds"), at(latch_finger, "gm"),
                                sum(at(latch_finger, parameter) for parameter in ("gm", "gmbs", "gds")))
    except equations.EquationError as error:
        raise AgreementError(f"{where}: the series stack at t_m: {error}") from None
    found["stack"] = {term.name: equations.stack_offset(stack, _mismatch(term, nominal)) * 1e3
                      for term in TERMS if term.predicted}
    return found


def _mismatch(term, nominal):
    """The table 1 differences that the term's simulation applies."""
    return equations.Mismatch(**{
        "input_beta": {"input_beta": MISMATCH},
        "latch_beta": {"latch_beta": MISMATCH},
        "load": {"load": MISMATCH},
        "input_vt": {"input_vt": MISMATCH * nominal.vt["input"]},
        "latch_vt": {"latch_vt": MISMATCH * nominal.vt["latch_n"]},
    }[term.name])


# one point

@dataclass(frozen=True)
class Job:
    design: Path
    corner: str
    common_mode: float
    folder: Path

    def __str__(self):
        return f"{self.design.name} at {self.corner}, common mode VDD{self.common_mode * 1e3:+.0f} mV"


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    common_mode: float
    nominal: Nominal
    simulated: dict
    in_window: bool
    log: Path
    # mV of each term by the attempts that read the nominal transient
    found: dict = field(default_factory=dict)

    @property
    def common_mode_v(self):
        return self.vdd + self.common_mode

    def mismatch(self, term):
        """The table 1 differences that the term's simulation applied."""
        return _mismatch(term, self.nominal)

    def prediction(self, attempt, term):
        """The offset of the term in mV by the attempt."""
        if attempt == "printed":
            return equations.offset(self.nominal.latch(), self.mismatch(term)) * 1e3
        if attempt == "full":
            return equations.offset_full(self.nominal.latch(), self.mismatch(term)) * 1e3
        try:
            return self.found[attempt][term.name]
        except KeyError:
            raise AgreementError(f"{self.corner} at {self.common_mode_v:.2f} V: no prediction of {term.name} "
                                 f"by attempt {attempt}") from None

    def predicted(self, term):
        return self.prediction(BEST, term)


def run_point(job):
    design = design_module.load(job.design)
    cells = netlist.render(design)
    corner = sim.Corner.named(job.corner)
    _, fingers = instrument(cells)
    devices = linear_devices(cells)
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("probe.raw", "nominal.raw"):
        (folder / stale).unlink(missing_ok=True)
    try:
        result = sim.run(bench(design, cells, corner.vdd, job.common_mode), "", corner, name="agreement",
                         folder=folder)
    except SimError as error:
        raise AgreementError(f"{job}: {error}") from None

    output = result.log.read_text(errors="replace")
    reasons = TRIP.failures(output)
    if reasons:
        raise AgreementError(f"{job}: {reasons[0]} (log {result.log})")
    figures = {}
    for name in [f"vt_{pair}" for pair in PAIRS] + ["c_load"] + [f"trip_{term.name}_mv" for term in TERMS]:
        try:
            figures[name] = result[name]
        except SimError as error:
            raise AgreementError(f"{job}: {error}") from None
    for pair in PAIRS:
        if not 0 < figures[f"vt_{pair}"] < corner.vdd:
            raise AgreementError(f"{job}: the {pair} probe's threshold of {figures[f'vt_{pair}']:g} V is not "
                                 f"between 0 and VDD")

    try:
        nominal = read_nominal(folder, figures, fingers, design, corner.vdd, job.common_mode)
    except AgreementError as error:
        raise AgreementError(f"{job}: {error}") from None
    # the load term's capacitors were sized from ngspice's own measurement of C
    if abs(figures["c_load"] / nominal.c - 1) > 0.02:
        raise AgreementError(f"{job}: ngspice measured C = {figures['c_load'] * 1e15:.3f} fF and the raw file "
                             f"gives {nominal.c * 1e15:.3f} fF")
    inside = equations.in_window(corner.vdd + job.common_mode, corner.vdd, nominal.vt["input"],
                                 nominal.vt["latch_n"])
    simulated = {term.name: figures[f"trip_{term.name}_mv"] for term in TERMS}
    try:
        found = predictions(folder, figures, fingers, devices, nominal)
    except AgreementError as error:
        raise AgreementError(f"{job}: {error}") from None
    return Point(job.corner, corner.vdd, job.common_mode, nominal, simulated, inside, result.log, found)


# the input common-mode window of equation (18)

WINDOW_SPLIT_V = 0.05
WINDOW_DECIDE_S = 2e-9
WINDOW_STEPS = 12
WINDOW_MISS_V = 0.1
WINDOW = "window"


def _window_stimulus(design, vdd):
    """The cell with a split of 50 mV about the common mode of Vcm, and the threshold probes of the
    study's points."""
    _, fingers = instrument(netlist.render(design))
    return [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Ven en 0 pulse(0 {{vdd}} {EN_START_S:g} {EN_EDGE_S:g} {EN_EDGE_S:g} 5n 10n)",
        f"Vcm cm 0 {vdd:g}",
        f"Vbl bl cm {WINDOW_SPLIT_V / 2:g}",
        f"Vblb blb cm {-WINDOW_SPLIT_V / 2:g}",
        f"Cout out 0 {OUTPUT_LOAD_F:g}",
        f"Coutb outb 0 {OUTPUT_LOAD_F:g}",
        f"Xdut bl blb en out outb vdd vss {design.cell}",
        *_probes(design, fingers),
    ]


def _window_decision(common_mode):
    return [
        f"alter vcm dc = {common_mode}",
        f"tran {MAX_STEP_S:g} {EN_START_S + WINDOW_DECIDE_S:g} 0 {MAX_STEP_S:g}",
        "let last = length(time) - 1",
        "let swing = v(out)[last] - v(outb)[last]",
        "set swing = \"$&swing\"",
        "destroy all",
    ]


def window_bench(design, vdd):
    """Bisects the lowest common mode at which the cell decides a split of 50 mV (OUT high, OUTB
    low by more than VDD / 2) within 2 ns from the start of EN's rising edge, each step one
    transient from the operating point; prints window_edge_v, the lowest that decided, and the
    probe thresholds."""
    model = design[DEVICE["input"].format("a")].model
    lines = ["* lowest common mode that decides", *_window_stimulus(design, vdd), ".control", "op"]
    for pair in NMOS_PAIRS:
        lines += [f"let vt = abs({_bsim(_probe_name(pair), model, 'vth')})", f"set vt_{pair} = \"$&vt\""]
    lines += ["destroy all"]
    for pair in NMOS_PAIRS:
        lines += [f"let vt_{pair} = $vt_{pair}", f"print vt_{pair}"]
    lines += ["save v(out) v(outb)", *TRIP.full(vdd), "let failed = 0",
              *_window_decision(f"{vdd:g}"),
              "if $swing lt $full",
              "  echo \"window: no decision of a 50 mV split within 2 ns at a common mode of VDD\"",
              "  let failed = 1",
              "end",
              "let lo = 0", f"let hi = {vdd:g}", "let step = 0",
              f"while step lt {WINDOW_STEPS}",
              "  if failed eq 1",
              "    break",
              "  end",
              "  let middle = (lo + hi) / 2",
              *[f"  {line}" for line in _window_decision("$&middle")],
              "  if $swing gt $full",
              "    let hi = middle",
              "  else",
              "    let lo = middle",
              "  end",
              "  let step = step + 1",
              "end",
              "if failed eq 0",
              "  let window_edge_v = hi",
              "  print window_edge_v",
              "end",
              ".endc"]
    return "\n".join(lines) + "\n"


def decides(design_path, corner_name, common_mode, folder):
    """One transient at the common mode in V: the swing OUT - OUTB at 2 ns after EN rises."""
    design = design_module.load(design_path)
    corner = sim.Corner.named(corner_name)
    deck = "\n".join(["* one decision of a 50 mV split", *_window_stimulus(design, corner.vdd), ".control",
                      "save v(out) v(outb)", *_window_decision(f"{common_mode:g}"), "let decision_swing = $swing",
                      "print decision_swing", ".endc"]) + "\n"
    try:
        return sim.run(deck, netlist.render(design), corner, name="decision", folder=folder)["decision_swing"]
    except SimError as error:
        raise AgreementError(f"{design_path} at {corner_name}, common mode {common_mode:g} V: {error}") from None


@dataclass(frozen=True)
class WindowJob:
    design: Path
    corner: str
    folder: Path

    def __str__(self):
        return f"{self.design.name} at {self.corner}, input common-mode window"


@dataclass(frozen=True)
class Window:
    """The lowest common mode that decides, simulated, against the lower edge of equation (18)."""
    corner: str
    vdd: float
    vt_input: float
    vt_latch: float
    simulated: float
    log: Path

    @property
    def equation(self):
        return equations.common_mode_window(self.vdd, self.vt_input, self.vt_latch)[0]

    @property
    def difference(self):
        return self.simulated - self.equation

    @property
    def miss(self):
        return abs(self.difference) > WINDOW_MISS_V


def run_window(job):
    design = design_module.load(job.design)
    corner = sim.Corner.named(job.corner)
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = sim.run(window_bench(design, corner.vdd), netlist.render(design), corner, name=WINDOW, folder=folder)
    except SimError as error:
        raise AgreementError(f"{job}: {error}") from None
    failures = [line.strip() for line in result.log.read_text(errors="replace").splitlines()
                if line.startswith(f"{WINDOW}:")]
    if failures:
        raise AgreementError(f"{job}: {failures[0]} (log {result.log})")
    try:
        figures = {name: result[name] for name in ("vt_input", "vt_latch_n", "window_edge_v")}
    except SimError as error:
        raise AgreementError(f"{job}: {error}") from None
    for name in ("vt_input", "vt_latch_n"):
        if not 0 < figures[name] < corner.vdd:
            raise AgreementError(f"{job}: the probe's threshold {name} of {figures[name]:g} V is not between 0 and VDD")
    return Window(job.corner, corner.vdd, figures["vt_input"], figures["vt_latch_n"], figures["window_edge_v"],
                  result.log)


def _run(job):
    return run_window(job) if isinstance(job, WindowJob) else run_point(job)


# the study

@dataclass(frozen=True)
class Comparison:
    corner: str
    common_mode_v: float
    term: Term
    predicted: float
    simulated: float

    @property
    def error(self):
        """(predicted - simulated) / |simulated|."""
        if self.simulated == 0:
            return math.inf if self.predicted != 0 else 0.0
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def agrees(self):
        return abs(self.predicted - self.simulated) <= TOLERANCE * abs(self.simulated)


@dataclass(frozen=True)
class Sizing:
    design: Path
    points: tuple
    windows: tuple = ()

    @property
    def name(self):
        return self.design.stem

    def comparisons(self, attempt=BEST, input_vt=True):
        """Prediction against simulation of each predicted term at every point; without input_vt,
        the input-pair threshold term, which agrees by construction, is left out."""
        return [Comparison(point.corner, point.common_mode_v, term, point.prediction(attempt, term),
                           point.simulated[term.name])
                for point in self.points for term in TERMS if term.predicted and (input_vt or term.name != "input_vt")]

    def share_of(self, attempt, input_vt=True):
        comparisons = self.comparisons(attempt, input_vt)
        return sum(comparison.agrees for comparison in comparisons) / len(comparisons)

    @property
    def share(self):
        return self.share_of(BEST)

    @property
    def meets(self):
        return self.share >= TARGET

    def misses(self):
        return [comparison for comparison in self.comparisons() if not comparison.agrees]

    def totals(self, point):
        """Equation (19) over every term: the predicted sum, with the unpredicted pairs' simulated
        terms in it, and the simulated sum."""
        predicted = [point.predicted(term) if term.predicted else point.simulated[term.name] for term in TERMS]
        return equations.rms(predicted), equations.rms(point.simulated.values())


def _common_modes(values):
    values = [float(value) for value in values]
    if not values:
        raise AgreementError("no common-mode point was given")
    for value in values:
        if not -1.0 <= value <= 0.0:
            raise AgreementError(f"a common mode of VDD{value * 1e3:+.0f} mV lies outside VDD - 1 V to VDD")
    folders = [_folder_name(value) for value in values]
    if len(set(folders)) != len(folders):
        raise AgreementError(f"two common modes fall on the same millivolt in {', '.join(folders)}")
    return values


def _folder_name(common_mode):
    return f"cm{common_mode * 1e3:+04.0f}mV"


def study(designs=DESIGNS, corners=CORNERS, common_modes=COMMON_MODES, workers=None, runs=RUNS):
    """Runs every point of every sizing as its own ngspice process, workers at a time."""
    designs = [Path(path) for path in designs]
    if not designs:
        raise AgreementError("no sizing was given")
    names = [path.stem for path in designs]
    if len(set(names)) != len(names):
        raise AgreementError(f"two sizings share a name in {', '.join(names)}")
    for path in designs:
        design = design_module.load(path)
        instrument(netlist.render(design))
    corners = list(corners)
    if not corners:
        raise AgreementError("no corner was given")
    if len(set(corners)) != len(corners):
        raise AgreementError(f"a corner is given twice in {','.join(corners)}")
    for name in corners:
        corner = sim.Corner.named(name)
        if corner.process not in sim.PROCESSES:
            raise AgreementError(f"corner {name}: unknown process {corner.process!r}")
    common_modes = _common_modes(common_modes)
    workers = workers_module.available() if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise AgreementError(f"the worker count must be a whole number of at least 1, not {workers!r}")

    runs = Path(runs)
    jobs = [Job(path, corner, common_mode, runs / path.stem / corner / _folder_name(common_mode))
            for path in designs for corner in corners for common_mode in common_modes]
    jobs += [WindowJob(path, corner, runs / path.stem / corner / WINDOW) for path in designs for corner in corners]
    results = dict(zip(jobs, workers_module.run_all(_run, jobs, workers, ("agreement", "runs"))))
    return tuple(Sizing(path, tuple(results[job] for job in jobs if isinstance(job, Job) and job.design == path),
                        tuple(results[job] for job in jobs if isinstance(job, WindowJob) and job.design == path))
                 for path in designs)


def summary(sizings):
    lines = []
    for sizing in sizings:
        comparisons = sizing.comparisons()
        within = sum(comparison.agrees for comparison in comparisons)
        verdict = "meets" if sizing.meets else "misses"
        lines.append(f"{sizing.name}: {within} of {len(comparisons)} points within {TOLERANCE:.0%} "
                     f"({sizing.share:.0%}), {verdict} the target of {TARGET:.0%}")
        for attempt in ATTEMPTS:
            lines.append(f"  {_attempt_label(attempt)}: {sizing.share_of(attempt.name):.0%}, "
                         f"{sizing.share_of(attempt.name, input_vt=False):.0%} without the input-pair threshold")
        for window in sizing.windows:
            lines.append(f"  window {window.corner}: the lowest common mode that decides {WINDOW_SPLIT_V * 1e3:.0f} mV "
                         f"within {WINDOW_DECIDE_S * 1e9:g} ns is {window.simulated:.3f} V, equation (18) gives "
                         f"{window.equation:.3f} V ({window.difference * 1e3:+.0f} mV"
                         f"{', miss' if window.miss else ''})")
        for point in sizing.points:
            cells = "  ".join(f"{term.name} {point.simulated[term.name]:+.2f}" for term in TERMS if not term.predicted)
            predicted, simulated = sizing.totals(point)
            lines.append(f"  {point.corner} {point.common_mode_v:.2f} V: simulated only: {cells}; "
                         f"rms predicted {predicted:.2f}, simulated {simulated:.2f} mV")
        for miss in sizing.misses():
            lines.append(f"  miss: {miss.corner} {miss.common_mode_v:.2f} V {miss.term.name}: predicted "
                         f"{miss.predicted:+.2f} mV, simulated {miss.simulated:+.2f} mV ({miss.error:+.0%})")
    return lines


def _attempt_label(attempt):
    return f"attempt {attempt.number}" if attempt.number else f"equation {'(17)' if attempt.name == 'printed' else '(8)+(16)'}"


# the page

def provenance(sizings, command, run_name, revision, literal=False):
    quote = report.quoter(literal)
    designs = ", ".join(quote(report.shown(sizing.design)) for sizing in sizings)
    return f"{report.run_label(command, run_name, literal)}, git commit {revision}, sizings {designs}"


def _ratios(sizing, term, attempt=BEST):
    ratios = [comparison.predicted / comparison.simulated for comparison in sizing.comparisons(attempt)
              if comparison.term == term and comparison.simulated != 0]
    return min(ratios), max(ratios)


def _span(values):
    return f"{min(values):.2f} to {max(values):.2f}"


def _label(attempt):
    return "(17)" if attempt.name == "printed" else "(8)+(16)" if attempt.name == "full" else str(attempt.number)


def _weights(sizings, value):
    """The latch-pair threshold weight of each sizing: value(point) over the 8% step."""
    return " and ".join(f"{_span([value(point) / (MISMATCH * point.nominal.vt['latch_n'] * 1e3) for point in sizing.points])}"
                        f" on {sizing.name}" for sizing in sizings)


def _term_ratios(sizings, attempt, name):
    term = next(term for term in TERMS if term.name == name)
    return _span([point.prediction(attempt, term) / point.simulated[name] for sizing in sizings
                  for point in sizing.points if point.simulated[name] != 0])


def render_doc(sizings, provenance_text, plot_name):
    corners = sorted({point.corner for sizing in sizings for point in sizing.points})
    modes = ", ".join(f"VDD − {-value * 1e3:.0f} mV" if value else "VDD"
                      for value in sorted({point.common_mode for sizing in sizings for point in sizing.points}))
    predicted = [term for term in TERMS if term.predicted]
    others = [term for term in TERMS if not term.predicted]
    best = ATTEMPT[BEST]

    summary_rows = []
    for sizing in sizings:
        comparisons = sizing.comparisons()
        within = sum(comparison.agrees for comparison in comparisons)
        summary_rows.append([f"``{report.shown(sizing.design)}``", f"{within} of {len(comparisons)}",
                             f"{sizing.share:.0%}", "yes" if sizing.meets else "no"])

    attempt_header = ["Form", "Change", "Reason"]
    attempt_header += [f"{sizing.name}, with / without" for sizing in sizings] + ["Terms that still miss"]
    attempt_rows = []
    for attempt in ATTEMPTS:
        missing = []
        for sizing in sizings:
            terms = [term.label for term in predicted
                     if any(not comparison.agrees for comparison in sizing.comparisons(attempt.name)
                            if comparison.term == term)]
            missing.append(f"{sizing.name}: {', '.join(terms) if terms else 'none'}")
        attempt_rows.append([_label(attempt), attempt.change, attempt.reason,
                             *[f"{sizing.share_of(attempt.name):.0%} / {sizing.share_of(attempt.name, input_vt=False):.0%}"
                               for sizing in sizings], "; ".join(missing)])

    ratio_rows = []
    for sizing in sizings:
        for attempt in ATTEMPTS:
            comparisons = sizing.comparisons(attempt.name)
            for term in predicted:
                low, high = _ratios(sizing, term, attempt.name)
                chosen = [comparison for comparison in comparisons if comparison.term == term]
                ratio_rows.append([sizing.name, _label(attempt), term.label, f"{low:.2f} to {high:.2f}",
                                   f"{sum(comparison.agrees for comparison in chosen)} of {len(chosen)}"])

    pages = []
    for sizing in sizings:
        point_rows, other_rows, nominal_rows = [], [], []
        for point in sizing.points:
            cells = []
            for term in predicted:
                comparison = Comparison(point.corner, point.common_mode_v, term, point.predicted(term),
                                        point.simulated[term.name])
                mark = "" if comparison.agrees else " (miss)"
                cells.append(f"{point.prediction('printed', term):+.2f} / {comparison.predicted:+.2f} / "
                             f"{comparison.simulated:+.2f}{mark}")
            point_rows.append([point.corner, f"{point.common_mode_v:.2f}", "yes" if point.in_window else "no", *cells])
            total_predicted, total_simulated = sizing.totals(point)
            other_rows.append([point.corner, f"{point.common_mode_v:.2f}",
                               *[f"{point.predicted(term):+.2f} / {point.simulated[term.name]:+.2f}" for term in others],
                               f"{total_predicted:.2f}", f"{total_simulated:.2f}"])
            nominal = point.nominal
            nominal_rows.append([point.corner, f"{point.common_mode_v:.2f}",
                                 f"{(nominal.t_m - nominal.t_start) * 1e12:.1f}", f"{nominal.ka_tm * 1e3:.0f}",
                                 f"{nominal.kb / 1e9:.2f}", f"{nominal.c * 1e15:.3f}",
                                 f"{nominal.beta_input * 1e3:.3f}", f"{nominal.beta_latch * 1e3:.3f}",
                                 f"{nominal.vt['input'] * 1e3:.0f}", f"{nominal.vt['latch_n'] * 1e3:.0f}"])
        pages.append({
            "title": f"Sizing ``{report.shown(sizing.design)}``",
            "point_header": ["Corner", "V_I (V)", "In (18)", *[term.label for term in predicted]],
            "point_rows": point_rows,
            "other_header": ["Corner", "V_I (V)", *[term.label for term in others], "rms, predicted", "rms, simulated"],
            "other_rows": other_rows,
            "nominal_rows": nominal_rows,
            "misses": [f"{miss.corner}, {miss.common_mode_v:.2f} V, {miss.term.label}: predicted "
                       f"{miss.predicted:+.2f} mV, simulated {miss.simulated:+.2f} mV ({miss.error:+.0%})"
                       for miss in sizing.misses()],
        })

    window_rows, window_misses = [], []
    for sizing in sizings:
        for window in sizing.windows:
            window_rows.append([sizing.name, window.corner, f"{window.vt_input * 1e3:.0f}", f"{window.equation:.3f}",
                                f"{window.simulated:.3f}", f"{window.difference * 1e3:+.0f}",
                                "no" if window.miss else "yes"])
            if window.miss:
                window_misses.append(f"{sizing.name} at {window.corner}: the latch decides from {window.simulated:.3f} V, "
                                     f"equation (18) gives {window.equation:.3f} V ({window.difference * 1e3:+.0f} mV)")

    template = jinja2.Environment(loader=jinja2.FileSystemLoader(netlist.TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True).get_template("agreement.rst.j2")
    text = template.render(
        corners=", ".join(corners), modes=modes, tolerance=f"{TOLERANCE:.0%}", target=f"{TARGET:.0%}",
        mismatch=f"{MISMATCH:.0%}", best=best.number, range_mv=f"{RANGE_V * 1e3:.0f}", steps=STEPS,
        resolution_mv=f"{2 * RANGE_V / 2 ** STEPS * 1e3:.3f}", stop_ns=f"{STOP_S * 1e9:g}",
        long_stop_ns=f"{LONG_STOP_S * 1e9:g}", provenance=provenance_text, plot=plot_name,
        summary_rows=summary_rows, attempt_header=attempt_header, attempt_rows=attempt_rows, ratio_rows=ratio_rows,
        weights=_weights(sizings, lambda point: point.simulated["latch_vt"]),
        stack_weights=_weights(sizings, lambda point: point.prediction("stack", TERM["latch_vt"])),
        best_weights=_weights(sizings, lambda point: point.predicted(TERM["latch_vt"])),
        channel_input=_term_ratios(sizings, "linear_channel", "input_beta"),
        channel_precharge=_term_ratios(sizings, "linear_channel", "precharge_beta"),
        drain_input=_term_ratios(sizings, "linear_drain", "input_beta"),
        drain_precharge=_term_ratios(sizings, "linear_drain", "precharge_beta"),
        sizings=pages, window_rows=window_rows, window_misses=window_misses,
        window_split_mv=f"{WINDOW_SPLIT_V * 1e3:.0f}", window_ns=f"{WINDOW_DECIDE_S * 1e9:g}", window_steps=WINDOW_STEPS,
        window_miss_mv=f"{WINDOW_MISS_V * 1e3:.0f}")
    return text.rstrip("\n") + "\n"


def render_plot(sizings, provenance_text, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = [term.name for term in TERMS if term.predicted]
    markers = dict(zip(names, "osD^v"))
    colours = {name: f"C{index}" for index, name in enumerate(names)}
    figure, axes = pyplot.subplots(1, len(sizings), figsize=(4.6 * len(sizings), 4.4), squeeze=False)
    for axis, sizing in zip(axes.flat, sizings):
        comparisons = sizing.comparisons()
        values = [abs(value) for comparison in comparisons for value in (comparison.predicted, comparison.simulated)
                  if value != 0]
        low, high = min(values) / 1.5, max(values) * 1.5
        for term in TERMS:
            if not term.predicted:
                continue
            chosen = [comparison for comparison in comparisons if comparison.term == term]
            agree = [comparison for comparison in chosen if comparison.agrees]
            miss = [comparison for comparison in chosen if not comparison.agrees]
            for group, hollow in ((agree, False), (miss, True)):
                if group:
                    colour = colours[term.name]
                    axis.scatter([abs(comparison.simulated) for comparison in group],
                                 [abs(comparison.predicted) for comparison in group], marker=markers[term.name],
                                 facecolors="none" if hollow else colour, edgecolors=colour,
                                 label=f"{term.label}{' (miss)' if hollow else ''}", s=24)
        line = np.array([low, high])
        axis.plot(line, line, color="black", linewidth=1)
        for factor in (1 - TOLERANCE, 1 + TOLERANCE):
            axis.plot(line, line * factor, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlim(low, high)
        axis.set_ylim(low, high)
        axis.set_xlabel("simulated offset (mV)")
        axis.set_ylabel("predicted offset (mV)")
        axis.set_title(f"{sizing.name}, attempt {ATTEMPT[BEST].number}: {sizing.share:.0%} within {TOLERANCE:.0%}",
                       fontsize=9)
        axis.legend(fontsize=6, loc="upper left")
        axis.grid(alpha=0.3, which="both")
    report.save_figure(figure, provenance_text, path)


def write(sizings, command, run_name, doc=DOC):
    doc = Path(doc)
    plot = doc.with_suffix(".png")
    revision = report.commit()
    doc_text = render_doc(sizings, provenance(sizings, command, run_name, revision, literal=True), plot.name)
    made_by = provenance(sizings, command, run_name, revision)
    return report.write_together([(doc, lambda path: path.write_text(doc_text, encoding="utf-8")),
                                  (plot, lambda path: render_plot(sizings, made_by, path))])
