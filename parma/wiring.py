import re
from dataclasses import dataclass
from itertools import combinations

from parma import montecarlo
from parma.errors import ParmaError

NETS = ("qa", "qb", "s")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", re.IGNORECASE)


class WiringError(ParmaError):
    pass


@dataclass(frozen=True)
class Capacitor:
    ends: tuple
    farads: float


def _farads(text):
    match = VALUE.fullmatch(text)
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0) if match else None


def capacitors(path):
    """Every capacitor of the cell's netlist, with its ends in lower case."""
    found = []
    for number, line in enumerate(montecarlo.read_netlist(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        farads = _farads(fields[3]) if len(fields) == 4 else None
        if farads is None or farads < 0:
            raise WiringError(f"{path}:{number}: not a capacitor of the form C<name> NET NET VALUE: {line.strip()!r}")
        found.append(Capacitor((fields[1].lower(), fields[2].lower()), farads))
    if not found:
        raise WiringError(f"the netlist {path} has no capacitor")
    return found


@dataclass(frozen=True)
class Wiring:
    nets: tuple
    totals: dict
    couplings: dict


def net_of(node):
    """The net of a node: an R and C netlist splits a net into the node of its bare name and
    pieces named <net>__<suffix>."""
    return node.lower().partition("__")[0]


def wiring(found, nets=NETS):
    """The capacitance on each net and between each pair of nets, in F, summed over the pieces of
    each net. A capacitor from a net to itself, or between two of its pieces, is left out."""
    nets = tuple(dict.fromkeys(net.lower() for net in nets))
    if not nets:
        raise WiringError("no net was given")
    pieces = [net for net in nets if "__" in net]
    if pieces:
        raise WiringError(f"{', '.join(pieces)}: a name with '__' is a piece of a net, not a net")
    found = [Capacitor(tuple(net_of(end) for end in capacitor.ends), capacitor.farads) for capacitor in found]
    found = [capacitor for capacitor in found if capacitor.ends[0] != capacitor.ends[1]]
    ended = {end for capacitor in found for end in capacitor.ends}
    missing = [net for net in nets if net not in ended]
    if missing:
        raise WiringError(f"no capacitor of the netlist ends on {', '.join(missing)}")
    totals = {net: sum(capacitor.farads for capacitor in found if net in capacitor.ends) for net in nets}
    couplings = {(first, second): sum(capacitor.farads for capacitor in found
                                      if set(capacitor.ends) == {first, second})
                 for first, second in combinations(nets, 2)}
    return Wiring(nets, totals, couplings)


def table(result):
    lines = [f"{'net':<12} {'total (fF)':>12}"]
    lines += [f"{net:<12} {result.totals[net] * 1e15:12.4f}" for net in result.nets]
    lines += ["", f"{'nets':<12} {'coupling (fF)':>12}"]
    lines += [f"{first + '-' + second:<12} {farads * 1e15:12.4f}"
              for (first, second), farads in result.couplings.items()]
    return lines
