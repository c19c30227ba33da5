import math
import re
from dataclasses import dataclass
from pathlib import Path

from parma import equations, netlist, pex, sim
from parma.errors import ParmaError


class EstimateError(ParmaError):
    pass


# stimulus of the delay and energy benches
SPLIT = 0.05
FREQUENCY = 100e6

PARAMETERS = ("id", "gm", "vth", "cgg", "cdd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")

# ngspice reports the intrinsic terms, the overlap and the junction capacitances apart
TERMINALS = {
    "gate": ("cgg", "cgso", "cgdo", "cgbo"),
    "drain": ("cdd", "cgdo", "capbd"),
    "source": ("css", "cgso", "capbs"),
}

INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet_01v8)\b",
                      re.MULTILINE | re.IGNORECASE)

CLOSED_OHM = 1e-3
OPEN_OHM = 1e15

FIXTURE = sim.ROOT / "benches" / "fixture.sp"
LOADS = re.compile(r"^Cout\s+out\s+0\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# the holds reach the latch outputs by their flattened names and stay open unless a state closes them
STIMULUS = """\
Vclk clk 0 0
Vbl bl 0 {common_mode}
Vblb blb 0 {common_mode}

Xdut bl blb en out outb vdd vss sense_amp

Vhold_a hold_a 0 0
Vhold_b hold_b 0 0
Rhold_a xdut.qa hold_a {open}
Rhold_b xdut.qb hold_b {open}
Rtie xdut.qa xdut.qb {open}
"""


def fixture(path=FIXTURE):
    """The supplies, EN driver and output loads of the benches, and the load on OUT in farads."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise EstimateError(f"the bench fixture {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"the bench fixture {path} cannot be read: {error}") from None
    loads = LOADS.findall(text)
    load = pex.value(loads[0]) if len(loads) == 1 else None
    if load is None or load <= 0:
        raise EstimateError(f"the bench fixture {path} has no single load Cout out 0 C with a capacitance C")
    return text, load


@dataclass(frozen=True)
class Device:
    name: str
    path: str
    drain: str
    gate: str
    source: str


def devices(text, prefix=""):
    found = [Device(name, f"m.{prefix}{name.lower()}.m{model.lower()}", drain, gate, source)
             for name, drain, gate, source, model in INSTANCE.findall(text)]
    if not found:
        raise EstimateError("the netlist has no nfet_01v8 or pfet_01v8 instance to read")
    return found


def vector(state, index, parameter):
    return f"{state}_{index}_{parameter}"


def node_vector(state, node):
    return f"{state}_v_{node}"


def _alterations(vdd):
    return {
        "precharged": [],
        "start": [f"alter vclk dc={vdd:g}", f"alter vhold_a dc={vdd:g}", f"alter vhold_b dc={vdd:g}",
                  f"alter rhold_a = {CLOSED_OHM:g}", f"alter rhold_b = {CLOSED_OHM:g}"],
        "metastable": [f"alter rhold_a = {OPEN_OHM:g}", f"alter rhold_b = {OPEN_OHM:g}",
                       f"alter rtie = {CLOSED_OHM:g}"],
        "decided": [f"alter rtie = {OPEN_OHM:g}", "alter vhold_a dc=0",
                    f"alter rhold_a = {CLOSED_OHM:g}"],
    }


def bench(cells, corner, path=FIXTURE):
    """The deck that takes the four operating points of the estimate in one ngspice run."""
    drive, _ = fixture(path)
    cell = devices(cells, "xdut.")
    stimulus = STIMULUS.format(common_mode=f"{corner.vdd - SPLIT / 2:g}", open=f"{OPEN_OHM:g}")
    lines = ["* estimate: operating points of the latch for the delay and energy equations", "",
             drive, stimulus, ".control"]
    for state, alterations in _alterations(corner.vdd).items():
        lines += [f"* {state}", *alterations, "op"]
        names = []
        for node in ("qa", "qb"):
            names.append(node_vector(state, node))
            lines.append(f"let {names[-1]} = v(xdut.{node})")
        for index, device in enumerate(cell):
            for parameter in PARAMETERS:
                names.append(vector(state, index, parameter))
                lines.append(f"let {names[-1]} = @{device.path}[{parameter}]")
        lines += [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Estimate:
    """The parameters of equations (2) to (5) of "Analytical Design and Verification of a
    High-Precision Comparator" (section II.3) for the current-controlled latch, in SI units.

    The StrongArm's quantities map onto the latch as follows. C_L is the capacitance of one
    latch output (qa), |V_THP| the threshold of the latch PMOS, I_tail the tail current,
    g_m,eff the g_m of the latch NMOS plus that of the latch PMOS of one side, and beta_1,2 the
    current factor of one input device with all its fingers. C_P is one latch output, C_X the
    series nodes of every finger and the common source together, and C_CK the gates on EN
    (tail and precharge devices).

    The deck takes four operating points, with BL = BLB at the benches' common mode:

    * precharged: EN low.
    * start: EN high and both outputs held at VDD, where the discharge of equation (2) begins.
      I_tail, |V_THP| and beta_1,2 are read here, beta as g_m^2 / (2 I_D).
    * metastable: EN high and qa tied to qb. C_L and g_m,eff are read here.
    * decided: EN high and qa held at 0 V, so that qb goes to VDD.

    A node capacitance is the sum of the own capacitances (intrinsic, overlap and junction) of
    the device terminals on the node. For the energy each node is taken as the mean of its
    capacitance in the precharged and the decided state, between which it swings. C_CK is the
    gate capacitance of each device on EN in the state where it conducts: the tail when
    decided and the precharge devices when precharged. The mean of the two states would miss
    about half of the tail's channel, which EN charges on every rising edge.

    The energy bench also counts a load that the equations leave out, kept as
    ``buffer_energy``: the output that rises (buffer drains and the 10 fF load), charged once a
    decision. The EN driver's own nodes are not counted, as the bench counts only the charge
    into the EN pin. The delay is compared at the latch outputs, so the buffers are left out
    there. Current that flows straight through the cell (at the edges of EN, while the latch
    resolves, and in the buffers) is in neither the equations nor the extra term."""
    vdd: float
    split: float
    c_load: float
    vt_p: float
    i_tail: float
    gm_eff: float
    beta_input: float
    c_p: float
    c_x: float
    c_clock: float
    c_output: float

    @property
    def delay(self):
        """Equation (2), in s: from the rising edge of EN to a split of VDD/2 between the latch outputs."""
        return equations.delay(self.c_load, self.vt_p, self.i_tail, self.gm_eff, self.vdd, self.split,
                               self.beta_input)

    @property
    def energy(self):
        """Equations (3) to (5), in J a decision."""
        return equations.energy(self.c_p, self.c_x, self.c_clock, self.vdd, FREQUENCY)

    @property
    def buffer_energy(self):
        return self.c_output * self.vdd ** 2

    @property
    def clock_energy(self):
        """The clock term of equation (4), in J a decision: the share of the EN pin."""
        return equations.power(self.c_p, self.c_x, self.c_clock, self.vdd, FREQUENCY).clock / FREQUENCY

    @property
    def bench_energy(self):
        """The equations' energy with the buffer term: the figure to hold against the energy bench."""
        return self.energy + self.buffer_energy


class _Points:
    def __init__(self, figures, cell):
        self.figures = figures
        self.index = {device.path: index for index, device in enumerate(cell)}

    def value(self, state, device, parameter):
        name = vector(state, self.index[device.path], parameter)
        values = self.figures.get(name, ())
        if len(values) != 1:
            raise EstimateError(f"the estimate run printed {name} ({parameter} of {device.path} in the "
                                f"{state} state) {len(values)} times, not once")
        value = values[0]
        if not math.isfinite(value):
            raise EstimateError(f"{parameter} of {device.path} in the {state} state is {value!r}")
        return value

    def voltage(self, state, node):
        values = self.figures.get(node_vector(state, node), ())
        if len(values) != 1:
            raise EstimateError(f"the estimate run printed the voltage of {node} in the {state} state "
                                f"{len(values)} times, not once")
        return values[0]

    def total(self, state, chosen, parameter):
        return sum(self.value(state, device, parameter) for device in chosen)

    def capacitance(self, state, node, chosen):
        terms = [(device, parameter) for device in chosen for terminal, parameters in TERMINALS.items()
                 if getattr(device, terminal) == node for parameter in parameters]
        if not terms:
            raise EstimateError(f"no device terminal is on node {node}")
        return sum(self.value(state, device, parameter) for device, parameter in terms)

    def swing(self, node, chosen):
        return sum(self.capacitance(state, node, chosen) for state in ("precharged", "decided")) / 2


def _named(cell, device):
    chosen = [instance for instance in cell if re.fullmatch(f"X{device}_\\d+", instance.name, re.IGNORECASE)]
    if not chosen:
        raise EstimateError(f"the cell has no instance of {device}")
    return chosen


def _check_states(points, vdd):
    high, low = 0.9 * vdd, 0.1 * vdd
    for state, node, ok, says in (
            ("precharged", "qa", lambda v: v > high, "above 90 % of VDD"),
            ("precharged", "qb", lambda v: v > high, "above 90 % of VDD"),
            ("start", "qa", lambda v: v > high, "above 90 % of VDD"),
            ("start", "qb", lambda v: v > high, "above 90 % of VDD"),
            ("metastable", "qa", lambda v: low < v < high, "between 10 % and 90 % of VDD"),
            ("decided", "qa", lambda v: v < low, "below 10 % of VDD"),
            ("decided", "qb", lambda v: v > high, "above 90 % of VDD")):
        volts = points.voltage(state, node)
        if not ok(volts):
            raise EstimateError(f"{node} is at {volts:.3g} V in the {state} state, not {says}, "
                                f"so that state is not the one the estimate reads")


def extract(figures, cells, corner, path=FIXTURE):
    """The estimate from the printed figures of `bench(cells, corner, path)`."""
    _, load = fixture(path)
    cell = devices(cells, "xdut.")
    points = _Points(figures, cell)
    _check_states(points, corner.vdd)

    tail = _named(cell, "tail")
    inputs = _named(cell, "input_a") + _named(cell, "input_b")
    input_a = _named(cell, "input_a")
    latch_na = _named(cell, "latch_na")
    latch_pa = _named(cell, "latch_pa")

    # delay
    input_current = points.total("start", input_a, "id")
    if input_current <= 0:
        raise EstimateError(f"the BL input carries {input_current:.3g} A when evaluation starts")
    beta_input = points.total("start", input_a, "gm") ** 2 / (2 * input_current)
    vt_p = sum(abs(points.value("start", device, "vth")) for device in latch_pa) / len(latch_pa)
    gm_eff = points.total("metastable", latch_na, "gm") + points.total("metastable", latch_pa, "gm")

    # energy
    x_nodes = sorted({device.drain for device in inputs} | {device.drain for device in tail})
    return Estimate(
        vdd=corner.vdd,
        split=SPLIT,
        c_load=points.capacitance("metastable", "qa", cell),
        vt_p=vt_p,
        i_tail=points.total("start", tail, "id"),
        gm_eff=gm_eff,
        beta_input=beta_input,
        c_p=points.swing("qa", cell),
        c_x=sum(points.swing(node, cell) for node in x_nodes),
        c_clock=(points.capacitance("decided", "EN", tail)
                 + points.capacitance("precharged", "EN", _named(cell, "precharge_a") + _named(cell, "precharge_b"))),
        c_output=points.swing("OUT", cell) + load,
    )


def estimate(design, corner, *, folder=None):
    """Runs the estimate deck of a sizing at one corner and returns its Estimate."""
    if isinstance(corner, str):
        corner = sim.Corner.named(corner)
    cells = netlist.render(design)
    result = sim.run(bench(cells, corner), cells, corner, name="estimate", folder=folder)
    return extract(result.figures, cells, corner)
