from dataclasses import dataclass, field

from parma.layout.geometry import CONTACT, LayoutError
from parma.layout.place import LI_SPACE, MET_SPACE, RING_WIDTH, TRACK_WIDTH, ring_x, stack

MCON_END = CONTACT // 2 + 30     # met1 beyond an mcon along a track
VIA_END = 75 + 60                # met1 beyond a via along a track (55 needed; 60 keeps the pad over 0.083 um2)
TRUNK_WIDTH = 260                # met2 over a via: 55 nm each side
TRUNK_END = 75 + 85
TRUNK_SPACE = MET_SPACE
TRUNK_STEP = 20
COLUMN = TRUNK_WIDTH + TRUNK_SPACE
VIA_PITCH = 150 + 170            # least distance between two vias that do not coincide

RAILS = ("VSS", "VDD")
PAIRS = [("qa", "qb"), ("BL", "BLB"), ("OUT", "OUTB")]
SINGLES = ["EN", "s"]
TOP_PINS = ("BL", "BLB")
SIDE_ORDER = {"bottom": 0, "in": 1, "top": 2}


def band_order(row, band):
    return 3 * row + SIDE_ORDER[band]


# ring sides as positions in the band order: under row 0, over row 1, under row 2, over row 3
RING_SIDES = {("pmos", "bottom"): -1.0, ("pmos", "top"): 5.4, ("nmos", "bottom"): 5.6, ("nmos", "top"): 12.0}
TOP_EDGE = 13.0


@dataclass
class Pin:
    net: str
    row: int
    band: str            # "in" for a diffusion contact, else the side of a gate contact
    x: int
    allowed: tuple = ()  # tracks over the diffusion that reach this contact

    @property
    def is_gate(self):
        return self.band != "in"


@dataclass
class Segment:
    net: str
    row: int
    band: str
    items: list = field(default_factory=list)   # (x, kind): kind is "mcon", "via" or a ring side "left"/"right"
    pins: list = field(default_factory=list)
    allowed: tuple = None                        # None: any channel track
    track: int = None
    stretch: tuple = None                        # x range the track must cover, to match its partner

    def span(self):
        xs = [x for x, kind in self.items if kind in ("mcon", "via")]
        return min(xs), max(xs)

    def extent(self, inner):
        left, right = [], []
        if self.stretch:
            left.append(self.stretch[0] - VIA_END)
            right.append(self.stretch[1] + VIA_END)
        for x, kind in self.items:
            if kind == "left":
                left.append(-inner - RING_WIDTH // 2)
                right.append(-inner)
            elif kind == "right":
                left.append(inner)
                right.append(inner + RING_WIDTH // 2)
            else:
                half = MCON_END if kind == "mcon" else VIA_END
                left.append(x - half)
                right.append(x + half)
        return min(left), max(right)

    @property
    def order(self):
        return band_order(self.row, self.band)


@dataclass
class Trunk:
    net: str
    x: int
    segments: list       # segments it drops a via into
    ring: tuple = None   # (region, side) of a ring side it lands on
    to_top: bool = False

    def span(self):
        orders = [s.order for s in self.segments]
        if self.ring:
            orders.append(RING_SIDES[self.ring])
        if self.to_top:
            orders.append(TOP_EDGE)
        return min(orders), max(orders)


@dataclass
class Routing:
    segments: list
    trunks: list
    ties: list           # (row index, strip, kind): li1 ties of dummies and outer rail contacts
    extra: int = 0       # added to the inner half-width of the rings to make room for columns


def collect_pins(rows):
    pins, ties = [], []
    for r, row in enumerate(rows):
        for index, strip in enumerate(row.strips):
            dummy = strip.fingers[0].device == "dummy"
            if dummy:
                ties.append((r, strip, "dummy"))
                continue
            allowed = tuple(row.allowed_tracks(strip))
            for j, net in enumerate(strip.sd):
                if net.startswith(("xa", "xb")):
                    continue
                outer = (index == 0 and j == 0) or (index == len(row.strips) - 1 and j == len(strip.sd) - 1)
                if outer and net in RAILS:
                    ties.append((r, strip, "left" if index == 0 else "right"))
                    continue
                pins.append(Pin(net, r, "in", strip.sd_x(j), allowed))
            for finger in strip.fingers:
                pins.append(Pin(finger.gate, r, finger.side, finger.x))
    return pins, ties


def _ring_side_for(row):
    return {0: ("pmos", "bottom"), 1: ("pmos", "top"), 2: ("nmos", "bottom"), 3: ("nmos", "top")}[row]


class NoColumn(LayoutError):
    pass


@dataclass(frozen=True)
class Strategy:
    in_row_weight: int = 10      # cost of track length over the diffusion, against length in a channel
    mirror_singles: bool = True  # s and EN take two mirrored columns where they can


STRATEGIES = [Strategy(weight, mirror) for mirror in (True, False) for weight in (10, 1)]


class Router:
    """Track router on li1, met1 and met2.

    Every contact reaches a horizontal met1 track: a diffusion contact through an mcon on a track
    over its diffusion, a gate contact through an mcon on its pad or on a li1 stub out to a track of
    the channel beside the row. A net's tracks are joined by vertical met2 columns with vias. Tracks
    are given out by the left-edge rule. Where a row has too few tracks over its diffusion, the widest
    net there is lifted by a short column to a channel, and a rail contact to a side of its ring.
    """

    def __init__(self, rows, extra=0, strategy=Strategy()):
        self.rows = rows
        self.extra = extra
        self.strategy = strategy
        self.inner = ring_x(rows, extra)
        self.pins, self.ties = collect_pins(rows)
        self.dropped = set()          # (net, row) whose diffusion contacts are lifted to a channel
        self.dropped_rails = set()    # (row, x) of rail contacts that go to a ring side
        xs = [p.x for p in self.pins]
        self.reach = max(max(abs(x) for x in xs), self.inner - 400)

    def plan(self):
        segments, trunks = [], []
        by_net = {}
        for pin in self.pins:
            by_net.setdefault(pin.net, []).append(pin)

        for rail in RAILS:
            for pin in by_net.get(rail, []):
                if pin.is_gate:
                    raise LayoutError(f"a live gate on {rail} is not expected in this cell")
                if (pin.row, pin.x) in self.dropped_rails:
                    point = Segment(rail, pin.row, "in", [(pin.x, "mcon"), (pin.x, "via")], [pin], pin.allowed)
                    segments.append(point)
                    trunks.append(Trunk(rail, pin.x, [point], ring=_ring_side_for(pin.row)))
                    continue
                side = "left" if pin.x <= 0 else "right"
                segments.append(Segment(rail, pin.row, "in", [(pin.x, "mcon"), (0, side)], [pin], pin.allowed))

        fixed = [t for t in trunks]
        signal_segments = {}
        for net, pins in by_net.items():
            if net in RAILS:
                continue
            bands = {}
            for pin in pins:
                if pin.band == "in" and (net, pin.row) in self.dropped:
                    point = Segment(net, pin.row, "in", [(pin.x, "mcon"), (pin.x, "via")], [pin], pin.allowed)
                    segments.append(point)
                    taken = [(t.net, t.x) + t.span() for t in fixed]
                    here = band_order(pin.row, "in")
                    for row, side in self._drop_channels(net, pin.row, pins):
                        there = band_order(row, side)
                        if self._free(net, (min(here, there), max(here, there)), pin.x, taken):
                            break
                    else:
                        raise NoColumn(f"router: no free column to lift {net} off row {self.rows[pin.row].name}")
                    channel = bands.setdefault((row, side), Segment(net, row, side))
                    channel.items.append((pin.x, "via"))
                    trunk = Trunk(net, pin.x, [point, channel])
                    trunks.append(trunk)
                    fixed.append(trunk)
                    continue
                segment = bands.setdefault((pin.row, pin.band), Segment(net, pin.row, pin.band))
                segment.items.append((pin.x, "mcon"))
                segment.pins.append(pin)
                if pin.band == "in":
                    allowed = set(pin.allowed) if segment.allowed is None else set(segment.allowed) & set(pin.allowed)
                    segment.allowed = tuple(sorted(allowed))
            signal_segments[net] = list(bands.values())
            segments.extend(bands.values())

        placed = list(fixed)
        for a, b in PAIRS:
            x = self._choose(a, signal_segments[a], placed, b, signal_segments[b])
            for net, xx in ((a, x), (b, -x)):
                trunk = Trunk(net, xx, signal_segments[net], to_top=net in TOP_PINS)
                placed.append(trunk)
                trunks.append(trunk)
        for net in SINGLES:
            # a single net takes two mirrored trunks (one on the centre line) so that both halves see it alike
            try:
                if not self.strategy.mirror_singles:
                    raise NoColumn(net)
                x = self._choose(net, signal_segments[net], placed, net, signal_segments[net])
                columns = sorted({x, -x})
            except NoColumn:
                columns = [self._choose(net, signal_segments[net], placed)]
            for xx in columns:
                trunk = Trunk(net, xx, signal_segments[net], to_top=net in TOP_PINS)
                placed.append(trunk)
                trunks.append(trunk)

        for trunk in trunks:
            for segment in trunk.segments:
                if (trunk.x, "via") not in segment.items:
                    segment.items.append((trunk.x, "via"))
        segments, trunks = self._merge(segments, trunks)
        kept = set(map(id, segments))
        self._balance({net: [s for s in members if id(s) in kept] for net, members in signal_segments.items()})
        return segments, trunks

    @staticmethod
    def _merge(segments, trunks):
        """Drops a track piece that only joins columns standing at one x, and joins those columns."""
        for segment in list(segments):
            xs = {x for x, kind in segment.items}
            if segment.pins or segment.stretch or len(xs) != 1 or segment.band == "in":
                continue
            through = [t for t in trunks if segment in t.segments]
            if len(through) < 2 or any(t.x not in xs for t in through):
                continue
            keep = through[0]
            for other in through[1:]:
                keep.segments.extend(s for s in other.segments if s not in keep.segments)
                keep.ring = keep.ring or other.ring
                keep.to_top = keep.to_top or other.to_top
                trunks.remove(other)
            keep.segments.remove(segment)
            segments.remove(segment)
        return segments, trunks

    def _drop_channels(self, net, row, pins):
        """Channels that a dropped contact may go to, best first: on the side where the rest of its
        net lies, in the neighbouring row's channel where this row has no gate contacts on that side."""
        others = [p.row for p in pins if p.row != row]
        if net in TOP_PINS or not others:
            side = "top"
        else:
            side = "top" if sum(others) / len(others) > row else "bottom"
        other = "bottom" if side == "top" else "top"
        neighbour = row + 1 if side == "top" else row - 1
        choices = []
        same_region = 0 <= neighbour < len(self.rows) and neighbour // 2 == row // 2
        if same_region and not any(f.side == side for f in self.rows[row].fingers):
            choices.append((neighbour, other))
        return choices + [(row, side), (row, other)]

    def _cost(self, segments, x):
        """Added track length for a trunk at x, or None where its via would crowd another via."""
        cost = 0
        for segment in segments:
            for p, kind in segment.items:
                if kind == "via" and 0 < abs(p - x) < VIA_PITCH:
                    return None
            xs = [p for p, kind in segment.items if kind in ("mcon", "via")]
            if not xs:
                continue
            # tracks over the diffusion are few, so length there costs more
            weight = self.strategy.in_row_weight if segment.band == "in" else 1
            cost += weight * max(0, min(xs) - x, x - max(xs))
        return cost

    def _balance(self, signal_segments):
        """Stretches the track of each partner to the mirror image of the other's, so both are as long."""
        for a, b in PAIRS:
            bands_b = {(s.row, s.band): s for s in signal_segments[b]}
            for segment_a in signal_segments[a]:
                segment_b = bands_b.get((segment_a.row, segment_a.band))
                if segment_b is None:
                    continue
                a_lo, a_hi = segment_a.span()
                b_lo, b_hi = segment_b.span()
                lo, hi = min(a_lo, -b_hi), max(a_hi, -b_lo)
                segment_a.stretch = (lo, hi)
                segment_b.stretch = (-hi, -lo)

    @staticmethod
    def _free(net, span, x, placed):
        for other_net, other_x, lo, hi in placed:
            if (other_net == net and other_x == x) or hi < span[0] or lo > span[1]:
                continue
            if abs(other_x - x) < COLUMN:
                return False
        return True

    def _choose(self, net, segments, placed, partner_net=None, partner=None):
        """Column for a net, and the mirror column for its partner, at the least added track length."""
        def span_of(segs, to_top):
            orders = [s.order for s in segs]
            if to_top:
                orders.append(TOP_EDGE)
            return min(orders), max(orders)

        placed = [(t.net, t.x) + t.span() for t in placed]
        span = span_of(segments, net in TOP_PINS)
        best = None
        limit = self.reach - (self.reach % TRUNK_STEP)
        for x in range(-limit, limit + 1, TRUNK_STEP):
            if partner is not None:
                partner_span = span_of(partner, net in TOP_PINS)
                if partner_net != net and abs(2 * x) < COLUMN:
                    continue
                if partner_net == net and 0 < abs(2 * x) < COLUMN:
                    continue
                if not (self._free(net, span, x, placed) and self._free(partner_net, partner_span, -x, placed)):
                    continue
                cost_a, cost_b = self._cost(segments, x), self._cost(partner, -x)
                if cost_a is None or cost_b is None:
                    continue
                cost = cost_a + cost_b
            else:
                if not self._free(net, span, x, placed):
                    continue
                cost = self._cost(segments, x)
                if cost is None:
                    continue
            key = (cost, abs(x), x)
            if best is None or key < best[0]:
                best = (key, x)
        if best is None:
            raise NoColumn(f"router: no free column for net {net}")
        return best[1]

    def assign(self, segments):
        """Returns the first segment that found no track, or None."""
        by_band = {}
        for segment in segments:
            by_band.setdefault((segment.row, segment.band), []).append(segment)
        for band, members in sorted(by_band.items(), key=lambda item: band_order(*item[0])):
            used = {}
            members.sort(key=lambda s: (s.extent(self.inner)[0], s.net))
            for segment in members:
                left, right = segment.extent(self.inner)
                if segment.band == "in":
                    choices = list(segment.allowed or ())
                else:
                    choices = range(64)
                for track in choices:
                    clash = any(o.net != segment.net and left < o_right + MET_SPACE and o_left < right + MET_SPACE
                                for o, o_left, o_right in used.get(track, []))
                    if not clash:
                        segment.track = track
                        used.setdefault(track, []).append((segment, left, right))
                        break
                else:
                    return segment, members
        return None

    def route(self):
        for _ in range(40):
            segments, trunks = self.plan()
            failure = self.assign(segments)
            if failure is None:
                return self._finish(segments, trunks)
            segment, members = failure
            widest = max((s for s in members if not self._is_point(s)),
                         key=lambda s: (s.extent(self.inner)[1] - s.extent(self.inner)[0]), default=None)
            if widest is None:
                break
            if widest.net in RAILS:
                self.dropped_rails.add((widest.row, widest.pins[0].x))
                self.dropped_rails.add((widest.row, -widest.pins[0].x))
            else:
                self.dropped.add((widest.net, widest.row))
                for pair in PAIRS:
                    if widest.net in pair:
                        self.dropped.update((net, widest.row) for net in pair)
        raise LayoutError(f"router: no track over row {self.rows[segment.row].name} for net {segment.net}")

    @staticmethod
    def _is_point(segment):
        xs = {x for x, kind in segment.items}
        return len(xs) == 1 and all(kind in ("mcon", "via") for _, kind in segment.items)

    def _finish(self, segments, trunks):
        for row in self.rows:
            row.channel = {"top": 0, "bottom": 0}
        for segment in segments:
            if segment.band != "in":
                row = self.rows[segment.row]
                row.channel[segment.band] = max(row.channel[segment.band], segment.track + 1)
        return Routing(segments, trunks, self.ties, self.extra)


def clashes(rows, routing, placement):
    """Pairs of nets whose wires would touch or crowd each other; a guard on the router itself."""
    inner = placement.rings["nmos"].inner.x1
    wires = []
    track_y = {}
    for segment in routing.segments:
        row = rows[segment.row]
        y = row.y + row.track_y(segment.band, segment.track)
        track_y[id(segment)] = y
        left, right = segment.extent(inner)
        wires.append(("met1", segment.net, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))
        for pin in segment.pins:
            if pin.is_gate:
                pad = row.y + row.pad_line(pin.band)
                half = CONTACT // 2
                wires.append(("li", segment.net, pin.x - half, min(pad, y) - half, pin.x + half, max(pad, y) + half))
    for trunk in routing.trunks:
        ys = [track_y[id(s)] for s in trunk.segments]
        if trunk.ring:
            region, side = trunk.ring
            outer = placement.rings[region].outer
            ys.append(outer.y0 + RING_WIDTH // 2 if side == "bottom" else outer.y1 - RING_WIDTH // 2)
        half = TRUNK_WIDTH // 2
        wires.append(("met2", trunk.net, trunk.x - half, min(ys) - TRUNK_END, trunk.x + half, max(ys) + TRUNK_END))
    space = {"met1": MET_SPACE, "met2": TRUNK_SPACE, "li": LI_SPACE}
    found = []
    for index, (layer, net, x0, y0, x1, y1) in enumerate(wires):
        for other, other_net, u0, v0, u1, v1 in wires[index + 1:]:
            if other != layer:
                continue
            gap = space[layer]
            near = x0 < u1 + gap and u0 < x1 + gap and y0 < v1 + gap and v0 < y1 + gap
            touching = x0 <= u1 and u0 <= x1 and y0 <= v1 and v0 <= y1
            # one net may touch itself, but two of its pieces that do not touch must keep the spacing
            if near and (other_net != net or not touching):
                found.append((layer, net, other_net))
    return found


def route(rows):
    """Routes the rows with each strategy and keeps the smallest box.

    Where no strategy finds a free column, the rings move out by one column on each side.
    """
    last = None
    for extra in range(0, 8 * COLUMN, COLUMN):
        best = None
        for index, strategy in enumerate(STRATEGIES):
            try:
                routing = Router(rows, extra, strategy).route()
            except LayoutError as error:
                last = error
                continue
            placement = stack(rows, extra)
            if clashes(rows, routing, placement):
                continue
            box = placement.box
            key = (box.width * box.height, index)
            if best is None or key < best[0]:
                best = (key, routing, {id(row): dict(row.channel) for row in rows})
        if best is not None:
            _, routing, channels = best
            for row in rows:
                row.channel = channels[id(row)]
            return routing
    raise last or LayoutError("router: every way of routing left two wires too close")
