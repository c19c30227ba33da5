import math
import re
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from parma import design as design_module
from parma import montecarlo, netlist, report, sim
from parma import workers as workers_module
from parma.bisection import Bisection
from parma.errors import ParmaError, SimError
from parma.wiring import net_of

ROOT = sim.ROOT
BALANCE = ROOT / "benches" / "balance.sp"
DESIGN = ROOT / "designs" / "sense_amp.toml"
RUNS = ROOT / "build" / "weights"
CORNERS = ("tt_1v62", "tt_1v98")
SHIFT_MV = 20.0
VIEWS = ("schematic", "extracted")

# Magic names the extracted instances X0, X1, ..., so a device is found there by its kind, the
# net of its gate and a net on one of its channel terminals. With resistance extracted a terminal
# lands on a piece <net>__<suffix> of its net. Dummies have every terminal on a rail.
CONNECTIONS = {
    "input_a": ("bl", "s"),
    "input_b": ("blb", "s"),
    "latch_na": ("qb", "qa"),
    "latch_nb": ("qa", "qb"),
    "latch_pa": ("qb", "qa"),
    "latch_pb": ("qa", "qb"),
}
DEVICES = tuple(CONNECTIONS)

# EN of the balance bench is high from 0.55 ns to 3 ns; a stop at 2.9 ns reads the decision where
# the bench reads its read after idle. The trip point is bisected over +-160 mV in 14 halvings, to 0.0195 mV.
TRIP = Bisection("weights", 0.16, 14, (2.9e-9,), 10e-12)
SPLIT = ["  alter @vbl[pwl] = [ 0 $&split 3.2n $&split 3.3n $&split ]"]
# the weight of latch_nb in the schematic at tt_1v98 was -32.60 mV at the default reltol of 1e-3,
# -33.44 mV at 3e-5 and -33.79 mV at 1e-7, where steps of 2 ps instead of 10 ps changed nothing
RELTOL = 1e-7
PRINTED = 5e-7

DUT = re.compile(r"^(X\S+)\s.*\s(\S+)\s*$", re.IGNORECASE)


class WeightsError(ParmaError):
    pass


# netlist

def _lines(text):
    """The netlist's lines with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _cell(text, view):
    """The joined lines, the index of the cell's .ends line, and the transistor instances of the
    cell by line index."""
    lines = _lines(text)
    heads = [index for index, line in enumerate(lines)
             if (match := montecarlo.SUBCKT.match(line)) and match[1].lower() == montecarlo.CELL]
    ends = [index for index, line in enumerate(lines) if heads and index > heads[0] and montecarlo.ENDS.match(line)]
    if len(heads) != 1 or not ends:
        raise WeightsError(f"the {view} netlist does not define {montecarlo.CELL} once with an .ends line")

    instances = {}
    for index in range(heads[0] + 1, ends[0]):
        if lines[index][:1] not in ("X", "x"):
            continue
        instance = netlist.Instance.parse(lines[index])
        if instance is None:
            raise WeightsError(f"the {view} netlist has a garbled instance line {lines[index].strip()!r}")
        instances[index] = instance
    return lines, ends[0], instances


def fingers(instances, device, view, design):
    """The instances of every finger of device. The schematic names them X<device>_<k>, and in the
    extracted netlist they are found by their connections."""
    if view == "schematic":
        name = re.compile(rf"X{re.escape(device)}_\d+", re.IGNORECASE)
        found = [instance for instance in instances if name.fullmatch(instance.name)]
        wanted = f"no instance X{device}_<k>"
    else:
        if device not in CONNECTIONS:
            raise WeightsError(f"{device} is not a matched device, so the {view} netlist cannot be searched for "
                               f"it; the matched devices are {', '.join(DEVICES)}")
        gate, terminal = CONNECTIONS[device]
        model = design_module.DEVICES[device]
        found = [instance for instance in instances
                 if instance.model.lower() == model and net_of(instance.gate) == gate
                 and terminal in (net_of(node) for node in instance.channel)]
        wanted = f"no {model} with its gate on {gate} and a channel terminal on {terminal}"
    if not found:
        raise WeightsError(f"{device}: the {view} netlist has {wanted}")

    if device not in design.devices:
        raise WeightsError(f"{device}: the design {report.shown(design.source)} has no such device")
    if len(found) != design[device].nf:
        raise WeightsError(f"{device}: the design {report.shown(design.source)} gives {design[device].nf} fingers "
                           f"and the {view} netlist has {len(found)}")
    gates = {net_of(instance.gate) for instance in found}
    if len(gates) != 1:
        raise WeightsError(f"{device}: the fingers of the {view} netlist have their gates on "
                           f"{', '.join(sorted(gates))}")
    return found


def instrument(text, view, design, devices=DEVICES):
    """The netlist with the gate of finger k of each device moved to a node <device>_g<k> of its
    own, which a source Vshift_<device>_<k> of 0 V holds below the node the gate was on."""
    lines, end, instances = _cell(text, view)
    positions = {id(instance): index for index, instance in instances.items()}
    sources = []
    for device in devices:
        chosen = fingers(list(instances.values()), device, view, design)
        # a source for each finger keeps the gate wiring between the pieces of an R and C netlist
        for finger, instance in enumerate(chosen):
            lines[positions[id(instance)]] = replace(instance, gate=f"{device}_g{finger}").line()
            sources.append(f"Vshift_{device}_{finger} {instance.gate} {device}_g{finger} 0")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


# deck

def fixture(path=BALANCE):
    """The balance bench up to its control block: the EN drivers, the bitline sources and the loads."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise WeightsError(f"the balance bench {path} cannot be read: {error}") from None
    parts = re.split(r"^\.control\b", text, flags=re.MULTILINE | re.IGNORECASE)
    duts = [match[1] for line in parts[0].splitlines()
            if (match := DUT.match(line)) and match[2].lower() == montecarlo.CELL]
    if len(parts) != 2 or len(duts) != 1:
        raise WeightsError(f"the balance bench {path} does not hold one {montecarlo.CELL} and one control block")
    return parts[0].rstrip("\n"), duts[0].lower()


def bench(device, count, shift_v, vdd, circuit, dut):
    """The deck that bisects the trip point with no shift and then with the gates of the device's
    count fingers shift_v below their net, on the circuit of the balance bench."""
    return "\n".join([
        circuit,
        f".option reltol={RELTOL:g}",
        "",
        ".control",
        *TRIP.full(vdd),
        *TRIP.lines("nominal", SPLIT),
        *(f"alter @v.{dut}.vshift_{device}_{finger}[dc] = {shift_v:g}" for finger in range(count)),
        *TRIP.lines("shifted", SPLIT),
        ".endc",
    ]) + "\n"


# runs

@dataclass(frozen=True)
class Job:
    view: str
    corner: str
    device: str
    folder: Path

    def __str__(self):
        return f"{self.device} of the {self.view} at {self.corner}"


@dataclass(frozen=True)
class Trip:
    job: Job
    nominal_mv: float
    shifted_mv: float
    log: Path

    @property
    def weight_mv(self):
        return self.shifted_mv - self.nominal_mv


def run_job(job, cells, counts, shift_mv, balance):
    corner = sim.Corner.named(job.corner)
    try:
        result = sim.run(bench(job.device, counts[job.device], shift_mv * 1e-3, corner.vdd, *balance),
                         cells[job.view], corner, name="weights", folder=job.folder)
        failures = TRIP.failures(result.log.read_text(errors="replace"))
        if failures:
            raise WeightsError(f"{failures[0]} (log {result.log})")
        return Trip(job, result["trip_nominal_mv"], result["trip_shifted_mv"], result.log)
    except (SimError, WeightsError) as error:
        raise WeightsError(f"{job}: {error}") from None


@dataclass(frozen=True)
class Weights:
    corners: tuple
    devices: tuple
    shift_mv: float
    trips: dict

    def trip(self, view, corner, device):
        return self.trips[(view, corner, device)]

    def nominal_mv(self, view, corner):
        return self.trips[(view, corner, self.devices[0])].nominal_mv


def run(schematic, extracted, design=DESIGN, corners=CORNERS, shift_mv=SHIFT_MV, workers=None, runs=RUNS,
        devices=DEVICES):
    """Bisects the trip point of each device in both views at every corner, one ngspice run for each."""
    corners = tuple(montecarlo.checked_corners(corners))
    workers = montecarlo.checked_count(workers_module.available() if workers is None else workers, "worker count", 1)
    if isinstance(shift_mv, bool) or not isinstance(shift_mv, (int, float)) or not 0 < abs(shift_mv) < math.inf:
        raise WeightsError(f"the gate shift must be a number of millivolts other than 0, not {shift_mv!r}")
    design = design_module.load(design)
    cells = {view: instrument(montecarlo.read_netlist(path), view, design, devices)
             for view, path in zip(VIEWS, (schematic, extracted))}
    balance = fixture()

    runs = Path(runs)
    jobs = [Job(view, corner, device, runs / view / corner / device)
            for corner in corners for view in VIEWS for device in devices]
    counts = {device: design[device].nf for device in devices}
    trips = workers_module.run_all(partial(run_job, cells=cells, counts=counts, shift_mv=shift_mv, balance=balance),
                                   jobs, workers, ("weights", "runs"))
    result = Weights(corners, tuple(devices), shift_mv,
                     {(trip.job.view, trip.job.corner, trip.job.device): trip for trip in trips})

    # every run of a view bisects the same circuit before its shift, so their first trip points agree
    for view in VIEWS:
        for corner in corners:
            nominals = [result.trip(view, corner, device).nominal_mv for device in devices]
            # ngspice prints 7 significant digits, so each printed trip point may be off by half the last
            allowed = TRIP.resolution_v * 1e3 + 2 * PRINTED * max(abs(value) for value in nominals)
            if max(nominals) - min(nominals) > allowed:
                raise WeightsError(f"the {view} at {corner} gave trip points of {min(nominals):+.4f} to "
                                   f"{max(nominals):+.4f} mV with no shift in runs of the same circuit")
    return result


# outputs

def table(result, corner):
    lines = [f"{corner}: trip point {result.nominal_mv('schematic', corner):+.3f} mV in the schematic and "
             f"{result.nominal_mv('extracted', corner):+.3f} mV extracted with no shift; weights in mV for the gates "
             f"of a device {result.shift_mv:g} mV below their net",
             f"{'device':<10} {'schematic':>10} {'extracted':>10} {'ratio':>8}"]
    for device in result.devices:
        schematic = result.trip("schematic", corner, device).weight_mv
        extracted = result.trip("extracted", corner, device).weight_mv
        ratio = f"{extracted / schematic:8.3f}" if schematic else f"{'none':>8}"
        lines.append(f"{device:<10} {schematic:+10.3f} {extracted:+10.3f} {ratio}")
    return lines


def provenance(command, run_name):
    return f"weights of {report.run_label(command, run_name)}, git commit {report.commit()}"
