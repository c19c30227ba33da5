import math
import re
from collections import defaultdict, deque
from dataclasses import dataclass
from itertools import combinations, count
from pathlib import Path

import numpy as np

from parma.errors import ParmaError
from parma.netlist import write_atomic

SUPPLIES = ("VDD", "VSS")
# Magic's pieces of a few ohm beside femtofarads stall ngspice at the benches' reltol of 3e-5 (one
# offset run of the sign-off run on 15ba0f1 stopped at "Timestep too small" with 5.4 ohm left), and
# shorting them moved delay_pos at ss_1v62 by -0.33 ps on that netlist
SHORTED_OHMS = 10.0
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)


class PexError(ParmaError):
    pass


@dataclass(frozen=True)
class Network:
    resistors: int
    nodes: int


@dataclass(frozen=True)
class Summary:
    before: dict
    after: dict

    def lines(self):
        return [f"{net}: resistors {before.resistors} to {self.after[net].resistors}, "
                f"nodes {before.nodes} to {self.after[net].nodes}" for net, before in self.before.items()]


@dataclass
class _Statement:
    number: int
    lines: list
    fields: list

    @property
    def text(self):
        return " ".join(self.lines)


def value(text):
    """The value of a SPICE number such as 2.5meg or 3f, or None where it is not one."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    return number if math.isfinite(number) else None


def _statements(text):
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not statements or not statements[-1].fields:
                raise PexError(f"line {number}: a continuation line follows no element or command")
            statements[-1].lines.append(line)
            statements[-1].fields += line[1:].split()
            continue
        fields = [] if line.lstrip().startswith("*") else line.split()
        statements.append(_Statement(number, [line], fields))
    return statements


def _refuse(statement, why):
    raise PexError(f"line {statement.number}: {why}: {statement.text.strip()!r}")


def _body(statements):
    opens = [index for index, statement in enumerate(statements)
             if statement.fields and statement.fields[0].lower() == ".subckt"]
    ends = [index for index, statement in enumerate(statements)
            if statement.fields and statement.fields[0].lower() == ".ends"]
    if not opens:
        raise PexError("the netlist has no .subckt")
    if len(opens) > 1:
        raise PexError(f"line {statements[opens[1]].number}: a second .subckt; only a flat netlist can be reduced")
    if not ends or ends[-1] < opens[0]:
        raise PexError("the netlist has no .ends after its .subckt")
    if len(ends) > 1 or ends[0] < opens[0]:
        raise PexError(f"line {statements[ends[0]].number}: an .ends that closes no .subckt")
    if len(statements[opens[0]].fields) < 2:
        _refuse(statements[opens[0]], "a .subckt without a name")
    for index, statement in enumerate(statements):
        outside = index < opens[0] or index > ends[0]
        if outside and statement.fields and not statement.fields[0].startswith("."):
            _refuse(statement, "an element outside the .subckt")
    return opens[0], ends[0]


@dataclass(frozen=True)
class _Element:
    index: int
    kind: str
    name: str
    nodes: tuple
    ohms: float = 0.0


def _element(index, statement):
    fields = statement.fields
    letter = fields[0][0].upper()
    if letter == "R":
        ohms = value(fields[3]) if len(fields) == 4 else None
        if ohms is None:
            _refuse(statement, "not a resistor of the form R<name> NODE NODE VALUE")
        if ohms <= 0:
            _refuse(statement, f"resistor {fields[0]} is not positive")
        return _Element(index, "R", fields[0], tuple(fields[1:3]), ohms)
    if letter == "C":
        if len(fields) != 4 or value(fields[3]) is None:
            _refuse(statement, "not a capacitor of the form C<name> NODE NODE VALUE")
        return _Element(index, "C", fields[0], tuple(fields[1:3]))
    if letter in "XM":
        positional = next((place for place, word in enumerate(fields) if "=" in word), len(fields))
        if positional != 6 or any("=" not in word for word in fields[positional:]):
            _refuse(statement, "not a device of the form X<name> DRAIN GATE SOURCE BODY MODEL PARAMETER=VALUE ...")
        return _Element(index, "X", fields[0], tuple(fields[1:5]))
    _refuse(statement, "cannot be parsed")


def _net(node, supplies):
    key = node.lower()
    for net in supplies:
        if key == net.lower() or key.startswith(net.lower() + "__"):
            return net
    return None


def _check_supplies(supplies):
    supplies = tuple(supplies)
    if not supplies:
        raise PexError("no supply net was given")
    for net in supplies:
        if not re.fullmatch(r"[^\s=()]+", net):
            raise PexError(f"{net!r} is not a net name")
    for first, second in combinations(supplies, 2):
        if first.lower() == second.lower():
            raise PexError(f"the supply net {first} is given twice")
        for one, other in ((first, second), (second, first)):
            if other.lower().startswith(one.lower() + "__"):
                raise PexError(f"the supply net {other} is a piece of the supply net {one}")
    return supplies


def _reached(port, resistors):
    neighbours = defaultdict(set)
    for first, second, _ in resistors:
        neighbours[first].add(second)
        neighbours[second].add(first)
    reached = {port}
    queue = deque([port])
    while queue:
        for node in neighbours[queue.popleft()] - reached:
            reached.add(node)
            queue.append(node)
    return reached


def _reduce(net, resistors, conducting, attached):
    """Resistors (first node, second node, ohms) that replace the net's network, in lower case
    node names. Every node must reach the port through the resistors."""
    port = net.lower()
    nodes = [port] + sorted({node for first, second, _ in resistors for node in (first, second)} - {port})
    place = {node: index for index, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        i, j = place[first], place[second]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    kept = [0] + sorted(place[node] for node in conducting)
    dropped = sorted(set(range(len(nodes))) - set(kept))
    with np.errstate(all="ignore"):
        try:
            impedance = np.linalg.inv(conductance[1:, 1:])
            schur = conductance[np.ix_(kept, kept)]
            if dropped:
                schur = schur - conductance[np.ix_(kept, dropped)] @ np.linalg.solve(
                    conductance[np.ix_(dropped, dropped)], conductance[np.ix_(dropped, kept)])
        except np.linalg.LinAlgError:
            impedance = schur = np.array([np.nan])
    if not (np.isfinite(impedance).all() and np.isfinite(schur).all()):
        raise PexError(f"the supply net {net}: its conductance matrix cannot be solved in double precision")

    reduced = []
    for x, y in combinations(range(len(kept)), 2):
        mutual = -schur[x, y]
        if mutual > 0:
            reduced.append((nodes[kept[x]], nodes[kept[y]], 1 / mutual))
    for node in sorted(attached, key=place.get):
        reduced.append((port, node, impedance[place[node] - 1, place[node] - 1]))
    return reduced


def reduce_supplies(text, supplies=SUPPLIES):
    """The netlist with the resistor network of each supply net replaced by an equivalent one on
    the nodes that devices and capacitors touch, and a Summary of the counts."""
    supplies = _check_supplies(supplies)
    statements = _statements(text)
    opening, closing = _body(statements)
    elements = [_element(index, statements[index]) for index in range(opening + 1, closing)
                if statements[index].fields]

    # names as first written, keyed in lower case as ngspice reads them
    spelling = {}
    for element in elements:
        for node in element.nodes:
            spelling.setdefault(node.lower(), node)
    header = {node.lower() for node in statements[opening].fields[2:]}
    pieces = {net: {node for node in spelling if _net(node, (net,))} for net in supplies}
    for net in supplies:
        if not pieces[net] and net.lower() not in header:
            raise PexError(f"the supply net {net} is not in the netlist")

    # nodes by what touches them
    resistors = {net: [] for net in supplies}
    supply_lines = set()
    conducting, attached = set(), set()
    for element in elements:
        ends = [node.lower() for node in element.nodes]
        nets = [_net(node, supplies) for node in ends]
        if element.kind == "R":
            if nets[0] != nets[1] and (nets[0] or nets[1]):
                supply = nets[0] or nets[1]
                _refuse(statements[element.index], f"resistor {element.name} leaves the supply net {supply}")
            if nets[0]:
                resistors[nets[0]].append((*ends, element.ohms))
                supply_lines.add(element.index)
        elif element.kind == "X" and not all(nets[:3]):
            conducting.update((ends[0], ends[2], ends[3]))
            attached.add(ends[1])
        else:
            attached.update(ends)
    attached -= conducting

    # reduction, net by net
    before, after, replaced = {}, {}, {}
    taken = {element.name.lower() for element in elements if element.index not in supply_lines}
    for net in supplies:
        port = net.lower()
        if pieces[net] and port not in spelling:
            piece = spelling[min(pieces[net])]
            raise PexError(f"the supply net {net} has pieces such as {piece} but no port node {net}")
        linked = [resistor for resistor in resistors[net] if resistor[0] != resistor[1]]
        ends = {node for first, second, _ in linked for node in (first, second)}
        touched = {node for node in pieces[net] - {port} if node in conducting or node in attached}
        stranded = sorted((ends | touched) - _reached(port, linked))
        if stranded:
            raise PexError(f"the supply net {net}: {spelling[stranded[0]]} is not connected to the port {net} "
                           f"through resistors")
        reduced = _reduce(net, linked, touched & conducting, touched & attached) if linked else []

        names = (f"R{net}_{number}" for number in count())
        lines = []
        for first, second, ohms in reduced:
            name = next(name for name in names if name.lower() not in taken)
            taken.add(name.lower())
            lines.append(f"{name} {spelling[first]} {spelling[second]} {ohms:.8g}")
        if resistors[net]:
            replaced[min(element.index for element in elements
                         if element.index in supply_lines and _net(element.nodes[0], supplies) == net)] = lines
        remaining = {node for first, second, _ in reduced for node in (first, second)} | touched
        remaining |= {port} & (conducting | attached)
        before[net] = Network(len(resistors[net]), len(pieces[net]))
        after[net] = Network(len(reduced), len(remaining))

    output = []
    for index, statement in enumerate(statements):
        if index in replaced:
            output += replaced[index]
        if index not in supply_lines:
            output += statement.lines
    return "\n".join(output) + "\n", Summary(before, after)


def _keeper(node, ports):
    """How much a node's name is worth keeping when two nodes are joined: a port first, then a
    bare net name, then the shorter name."""
    return (node.lower() not in ports, "__" in node, len(node), node.lower())


def short_small(text, below=SHORTED_OHMS):
    """The netlist with every resistor under `below` ohms shorted, its two nodes joined under the
    better of their names, and the number shorted. A capacitor or resistor whose two ends become one
    node is dropped. A resistor between the pieces of two nets is refused, because that is a short."""
    statements = _statements(text)
    opening, closing = _body(statements)
    elements = [_element(index, statements[index]) for index in range(opening + 1, closing)
                if statements[index].fields]
    ports = {node.lower() for node in statements[opening].fields[2:]}
    spelling = {}
    for element in elements:
        for node in element.nodes:
            spelling.setdefault(node.lower(), node)
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    shorted = set()
    for element in elements:
        if element.kind == "R" and element.ohms < below:
            first, second = (root(node.lower()) for node in element.nodes)
            if first != second:
                nets = [spelling[node].partition("__")[0] for node in (first, second)]
                if nets[0].lower() != nets[1].lower():
                    _refuse(statements[element.index], f"resistor {element.name} of {element.ohms:g} ohm joins "
                                                       f"the nets {nets[0]} and {nets[1]}")
                keep, lose = sorted((first, second), key=lambda node: _keeper(spelling[node], ports))
                parent[lose] = keep
            shorted.add(element.index)

    rewritten = {}
    for element in elements:
        if element.index in shorted:
            continue
        fields = list(statements[element.index].fields)
        ends = [spelling[root(node.lower())] for node in element.nodes]
        if element.kind in "RC" and ends[0].lower() == ends[1].lower():
            shorted.add(element.index)
            continue
        fields[1:1 + len(ends)] = ends
        rewritten[element.index] = " ".join(fields)

    output = []
    for index, statement in enumerate(statements):
        if index in shorted:
            continue
        output += [rewritten[index]] if index in rewritten else statement.lines
    count_shorted = sum(1 for element in elements if element.kind == "R" and element.ohms < below)
    return "\n".join(output) + "\n", count_shorted


def write(in_path, out_path, supplies=SUPPLIES):
    in_path = Path(in_path)
    try:
        text = in_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PexError(f"the netlist {in_path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PexError(f"the netlist {in_path} cannot be read: {error}") from None
    try:
        reduced, summary = reduce_supplies(text, supplies)
        reduced, shorted = short_small(reduced)
    except PexError as error:
        raise PexError(f"{in_path}: {error}") from None
    nets = ", ".join(summary.before)
    write_atomic(out_path, f"* generated by parma pex from {in_path}, with the supply networks of {nets} reduced "
                 f"and {shorted} resistors under {SHORTED_OHMS:g} ohm shorted\n" + reduced)
    return summary, shorted
