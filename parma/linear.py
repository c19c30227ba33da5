"""The latch's circuit equations in small-signal form along its nominal transient.

Equations (3), (4), (10) and (11) of "Low-Voltage Low-Power Comparator Design Techniques",
section IV.1, are the currents of the input and latch NMOS devices into the series nodes and the
outputs. Here the same node equations are written for every device of the cell and linearised
about the nominal transient (no input split, no mismatch), with each device's conductances
(gm, gds, gmbs) and terminal capacitances taken from BSIM4 at every time point:

    d/dt (C(t) dv) + G(t) dv = -d/dt dQ(t) - dI(t)

dv holds the deviations of the cell's free nodes, dI and dQ the currents and charges that a
mismatch or the input split adds. The nominal transient is the metastable one, so the deviation
of qa - qb that an input split of 1 V leaves, a, and the one that a mismatch leaves, b, grow
together once the latch regenerates, and the split that cancels the mismatch is -b / a. Both are
read where |a| is greatest. The start is the operating point with EN low, as in the benches, so
the deviation at t = 0 solves G(0) dv = -dI(0).

The integration is backward Euler on the charges, one step a time point of the transient."""
import math
from dataclasses import dataclass

import numpy as np

from parma.errors import ParmaError

CAPACITANCES = tuple(f"c{row}{column}" for row in "dgsb" for column in "dgsb")
PARAMETERS = ("id", "gm", "gds", "gmbs", "gbd", "gbs", "cgso", "cgdo", "capbd", "capbs", *CAPACITANCES)
# SPICE's least conductance across every junction, on every free node at the operating point
GMIN = 1e-12


class LinearError(ParmaError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor with the nets of its four terminals as the node equations see them (a 0 V
    sense source or a gate source at 0 V is a short)."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nmos(self):
        return "nfet" in self.model.lower()

    @property
    def terminals(self):
        return self.drain, self.gate, self.source, self.bulk

    def vector(self, parameter):
        return f"@m.{self.name.lower()}.m{self.model.lower()}[{parameter}]"


def vectors(devices):
    return [device.vector(parameter) for device in devices for parameter in PARAMETERS]


@dataclass(frozen=True)
class Trajectory:
    """The nominal transient: its time points, the voltage of every net (free and fixed) and the
    BSIM4 figures of every device, as arrays over time."""
    times: np.ndarray
    voltages: dict
    parameters: dict

    def __post_init__(self):
        times = self.times
        if times.ndim != 1 or times.size < 3 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise LinearError("the nominal transient's time axis is not a rising run of finite values")
        for what, table in (("net", self.voltages), ("device", self.parameters)):
            for name, values in table.items():
                arrays = values.values() if isinstance(values, dict) else [values]
                for array in arrays:
                    if np.shape(array) != times.shape or not np.all(np.isfinite(array)):
                        raise LinearError(f"the nominal transient's figures of {what} {name} are not finite "
                                          f"values at every time point")


def stamps(device, figures):
    """Conductance and capacitance matrices of one device over time, rows and columns in the order
    drain, gate, source, bulk. A row is the current or charge that leaves the device's node into
    the device. BSIM4 reports gm, gds and gmbs as derivatives of the drain current and the
    intrinsic capacitances cXY as dQX/dVY; the overlaps and junctions are added as capacitors."""
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise LinearError(f"the nominal transient has no {', '.join(missing)} of {device.name}")
    gm, gds, gmbs = figures["gm"], figures["gds"], figures["gmbs"]
    points = gm.size
    conductance = np.zeros((points, 4, 4))
    channel = np.stack([gds, gm, -(gm + gds + gmbs), gmbs], axis=1)
    conductance[:, 0, :] = channel
    conductance[:, 2, :] = -channel
    capacitance = np.zeros((points, 4, 4))
    for row, a in enumerate("dgsb"):
        for column, b in enumerate("dgsb"):
            capacitance[:, row, column] = figures[f"c{a}{b}"]
    # two-terminal elements: overlaps gate-source and gate-drain, junctions bulk-drain and bulk-source
    for one, other, values, matrix in ((1, 2, figures["cgso"], capacitance), (1, 0, figures["cgdo"], capacitance),
                                       (3, 0, figures["capbd"], capacitance), (3, 2, figures["capbs"], capacitance),
                                       (3, 0, figures["gbd"], conductance), (3, 2, figures["gbs"], conductance)):
        matrix[:, one, one] += values
        matrix[:, other, other] += values
        matrix[:, one, other] -= values
        matrix[:, other, one] -= values
    # ngspice gives neither the intrinsic nor the junction capacitances at the operating point, the
    # first time point of a transient, so those of the second, which starts from the same state,
    # stand in for them
    capacitance[0] = capacitance[1]
    return conductance, capacitance


def channel_current(device, figures):
    """The channel current into the drain; ngspice gives a PMOS device's id as its magnitude."""
    return figures["id"] if device.nmos else -figures["id"]


class Circuit:
    """The node equations of the cell's free nets along a trajectory."""

    def __init__(self, devices, trajectory, fixed, capacitors=()):
        self.devices = tuple(devices)
        self.trajectory = trajectory
        self.fixed = {net.lower() for net in fixed}
        nets = sorted({net.lower() for device in self.devices for net in device.terminals} - self.fixed)
        for net in (*nets, *self.fixed):
            if net not in trajectory.voltages:
                raise LinearError(f"the nominal transient has no voltage of net {net}")
        self.nets = nets
        self.index = {net: position for position, net in enumerate(nets)}
        points = trajectory.times.size
        self.conductance = np.zeros((points, len(nets), len(nets)))
        self.capacitance = np.zeros((points, len(nets), len(nets)))
        self._stamps = {}
        for device in self.devices:
            if device.name not in trajectory.parameters:
                raise LinearError(f"the nominal transient has no figures of {device.name}")
            conductance, capacitance = stamps(device, trajectory.parameters[device.name])
            self._stamps[device.name] = conductance, capacitance
            rows = self._rows(device)
            for i, a in rows:
                for j, b in rows:
                    self.conductance[:, a, b] += conductance[:, i, j]
                    self.capacitance[:, a, b] += capacitance[:, i, j]
        for net, value in capacitors:
            self.capacitance[:, self._free(net), self._free(net)] += value
        for a in range(len(nets)):
            self.conductance[:, a, a] += GMIN

    def _free(self, net):
        if net.lower() not in self.index:
            raise LinearError(f"{net} is not a free net of the cell")
        return self.index[net.lower()]

    def _rows(self, device):
        return [(position, self.index[net.lower()]) for position, net in enumerate(device.terminals)
                if net.lower() in self.index]

    def empty(self):
        shape = (self.trajectory.times.size, len(self.nets))
        return np.zeros(shape), np.zeros(shape)

    def gate_shift(self, shifts):
        """A source in series with each device's gate: the device's own currents and charges move as
        its gate would, and the net of the gate stays. shifts holds (device, volts) pairs."""
        current, charge = self.empty()
        for device, shift in shifts:
            conductance, capacitance = self._stamps[device.name]
            for position, a in self._rows(device):
                current[:, a] += conductance[:, position, 1] * shift
                charge[:, a] += capacitance[:, position, 1] * shift
        return current, charge

    def drain_current(self, device, terminal):
        """The current into the device's drain: its channel current, and with terminal also the
        current that charges the drain's own capacitances (intrinsic, overlap and junction)."""
        figures = self.trajectory.parameters[device.name]
        current = channel_current(device, figures).copy()
        if terminal:
            _, capacitance = self._stamps[device.name]
            times = self.trajectory.times
            for position, net in enumerate(device.terminals):
                current += capacitance[:, 0, position] * np.gradient(self.trajectory.voltages[net.lower()], times)
        return current

    def current_share(self, shares, terminal):
        """A current source across each device's channel that carries a share of its drain current,
        as a current-controlled current source on a 0 V source in its drain does. shares holds
        (device, share) pairs."""
        current, charge = self.empty()
        for device, share in shares:
            flow = share * self.drain_current(device, terminal)
            drain, source = device.drain.lower(), device.source.lower()
            if drain in self.index:
                current[:, self.index[drain]] += flow
            if source in self.index:
                current[:, self.index[source]] -= flow
        return current, charge

    def load(self, changes):
        """Capacitors of the given value from nets to ground, added to the nominal cell: their
        charge is the value times the net's nominal voltage."""
        current, charge = self.empty()
        for net, value in changes:
            charge[:, self._free(net)] += value * self.trajectory.voltages[net.lower()]
        return current, charge

    def respond(self, injections):
        """The deviation of every free net over time for each injection (current, charge)."""
        times = self.trajectory.times
        currents = np.stack([current for current, _ in injections], axis=2)
        charges = np.stack([charge for _, charge in injections], axis=2)
        deviation = np.zeros(currents.shape)
        try:
            deviation[0] = np.linalg.solve(self.conductance[0], -currents[0])
            for k in range(1, times.size):
                step = times[k] - times[k - 1]
                matrix = self.capacitance[k] / step + self.conductance[k]
                right = ((self.capacitance[k - 1] @ deviation[k - 1] + charges[k - 1] - charges[k]) / step
                         - currents[k])
                deviation[k] = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError as error:
            raise LinearError(f"the node equations cannot be solved along the nominal transient: {error}") from None
        if not np.all(np.isfinite(deviation)):
            raise LinearError("the node equations give a deviation that is not finite")
        return deviation

    def trips(self, split, injections, positive="qa", negative="qb"):
        """The split (in the unit of split's injection, per 1 V) that cancels each injection on
        positive - negative, read where the split's own deviation is greatest."""
        deviation = self.respond([split, *injections])
        difference = deviation[:, self._free(positive), :] - deviation[:, self._free(negative), :]
        peak = int(np.argmax(np.abs(difference[:, 0])))
        gain = difference[peak, 0]
        if not math.isfinite(gain) or gain == 0:
            raise LinearError("an input split leaves no deviation on the outputs")
        return [float(-difference[peak, column] / gain) for column in range(1, difference.shape[1])]
