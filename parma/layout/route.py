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
CORE_CLEARANCE = 350             # extra room between a main output column and the other output's block
OUTPUT_CLEARANCE = 340           # extra room between a column of the outputs and a column of any other net

RAILS = ("VSS", "VDD")
OUTPUTS = ("qa", "qb")
PAIRS = [("qa", "qb"), ("BL", "BLB"), ("OUT", "OUTB")]
MIRROR = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
SINGLES = ["EN", "s"]
TOP_PINS = ("BL", "BLB")
SIDE_ORDER = {"bottom": 0, "in": 1, "top": 2}
SIDE_MIRROR = {"left": "right", "right": "left", "mcon": "mcon", "via": "via"}


def band_order(row, band):
    return 3 * row + SIDE_ORDER[band]


def mirror_net(net):
    return MIRROR.get(net, net)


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


@dataclass(eq=False)
class Segment:
    net: str
    row: int
    band: str
    items: list = field(default_factory=list)   # (x, kind): kind is "mcon", "via" or a ring side "left"/"right"
    pins: list = field(default_factory=list)
    allowed: tuple = None                        # None: any channel track
    track: int = None
    stretch: tuple = None                        # x range the track must cover, to match its partner
    fixed: bool = False                          # track set by the block of the latch outputs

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

    def signature(self, mirrored=False):
        """What the segment connects, or what its mirror image about x = 0 would connect."""
        if mirrored:
            items = sorted({(-x, SIDE_MIRROR[kind]) for x, kind in self.items})
            return mirror_net(self.net), self.row, self.band, tuple(items)
        return self.net, self.row, self.band, tuple(sorted(set(self.items)))

    @property
    def order(self):
        return band_order(self.row, self.band)


@dataclass(eq=False)
class Trunk:
    net: str
    x: int
    segments: list       # segments it drops a via into
    ring: tuple = None   # (region, side) of a ring side it lands on
    to_top: bool = False
    ring_order: float = None
    reach: tuple = None  # y range of its vias, widened to its mirror partner's
    core: bool = False   # a column inside the block of the latch outputs

    def span(self, top_edge):
        orders = [s.order for s in self.segments]
        if self.ring:
            orders.append(self.ring_order)
        if self.to_top:
            orders.append(top_edge)
        return min(orders), max(orders)


@dataclass
class Routing:
    segments: list
    trunks: list
    ties: list           # (row index, strip, finger index), (row index, strip, "left" or "right") for a
                         # rail contact at a row's end, (row index, (strip, strip), "bridge")
    extra: int = 0       # added to the inner half-width of the rings to make room for columns


def collect_pins(rows):
    """Contacts to route, and the li1 ties that need no routing.

    A dummy is tied to its rail and its ring by li1, and so is a rail contact at the end of a row.
    A rail contact that faces a contact of the same rail across the gap between two strips is
    joined to it by li1, and needs no track where that chain of contacts reaches a ring.
    """
    pins, ties = [], []
    for r, row in enumerate(rows):
        strips = row.strips
        tied = set()
        for index, strip in enumerate(strips):
            for k, finger in enumerate(strip.fingers):
                if finger.device == "dummy":
                    ties.append((r, strip, k))
                    tied.update({(index, k), (index, k + 1)})
        if strips[0].sd[0] in RAILS and strips[0].fingers[0].device != "dummy":
            ties.append((r, strips[0], "left"))
            tied.add((0, 0))
        last = len(strips) - 1
        if strips[last].sd[-1] in RAILS and strips[last].fingers[-1].device != "dummy":
            ties.append((r, strips[last], "right"))
            tied.add((last, len(strips[last].sd) - 1))
        bridges = [(index, index + 1) for index in range(last)
                   if strips[index].sd[-1] in RAILS and strips[index].sd[-1] == strips[index + 1].sd[0]]
        for index, _ in bridges:
            ties.append((r, (strips[index], strips[index + 1]), "bridge"))
        grown = True
        while grown:
            grown = False
            for a, b in bridges:
                ends = {(a, len(strips[a].sd) - 1), (b, 0)}
                if ends & tied and not ends <= tied:
                    tied |= ends
                    grown = True

        for index, strip in enumerate(strips):
            allowed = tuple(row.allowed_tracks(strip))
            for j, net in enumerate(strip.sd):
                if net.startswith(("xa", "xb")) or (index, j) in tied:
                    continue
                pins.append(Pin(net, r, "in", strip.sd_x(j), allowed))
            for finger in strip.fingers:
                if finger.device != "dummy":
                    pins.append(Pin(finger.gate, r, finger.side, finger.x))
    return pins, ties


class NoColumn(LayoutError):
    pass


@dataclass
class Core:
    """The latch outputs of two matched rows that face each other with their latch gates.

    The upper row has A on the left and the lower row B on the left, so the two rows are mirror
    images of each other about the channel between them, with A and B exchanged. The block is
    routed alike. Each diffusion contact rises or falls on its own column to a track of the
    channel, which takes the latch gate of the same net and runs out to the net's main column.
    qa takes the track next to each row and qb the two middle tracks, so the block is its own
    image under a half turn and a qa track runs beside a qb track twice rather than three times.
    This matters because coupling between qa and qb slows the latch about five times as much as
    a capacitance of the same size from each output to a rail. The outputs cannot be mirror
    images of each other about x = 0 where they cross, and with this order qb's two columns are
    one track longer than qa's, which moves the trip point by about -1.5 mV.
    """
    consumed: list       # contacts that the block connects
    points: list         # diffusion contacts, each with the foot of its column
    faces: list          # its tracks in the channel, joined to the main columns as usual
    columns: list        # (net, x, [segments])


@dataclass(frozen=True)
class Strategy:
    in_row_weight: int = 10      # cost of track length over the diffusion, against length in a channel
    mirror_singles: bool = True  # s and EN take two mirrored columns where they can
    clearance: int = OUTPUT_CLEARANCE  # kept between the columns of the outputs and of other nets


STRATEGIES = [Strategy(weight, mirror, clearance) for clearance in (OUTPUT_CLEARANCE, 0)
              for mirror in (True, False) for weight in (10, 1)]


class Router:
    """Track router on li1, met1 and met2 for a cell that is its own mirror image about x = 0.

    Every contact reaches a horizontal met1 track: a diffusion contact through an mcon on a track
    over its diffusion, a gate contact through an mcon on its pad or on a li1 stub out to a track of
    the channel beside the row. A net's tracks are joined by vertical met2 columns with vias, and
    the partner of a matched net (qb for qa) takes the mirror image of its columns and tracks. The
    latch outputs of two matched rows that face each other are routed as one block (see Core).
    Elsewhere, where two partners would meet on one track across the centre line, they take two
    tracks, and which of the two takes the track nearer the row alternates from band to band. Where
    a row has too few tracks over its diffusion, a signal there is lifted by a short column to a
    channel, or else a rail contact to a side of its ring.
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
        self.symmetric = self._symmetric_pairs()
        self.cores = []
        self._core_trunks = []

        pmos = [r for r, row in enumerate(rows) if row.region == "pmos"]
        nmos = [r for r, row in enumerate(rows) if row.region == "nmos"]
        self.ring_orders = {("pmos", "bottom"): -1.0, ("pmos", "top"): band_order(pmos[-1], "top") + 0.4,
                            ("nmos", "bottom"): band_order(nmos[0], "bottom") - 0.4,
                            ("nmos", "top"): band_order(nmos[-1], "top") + 1.0}
        self.top_edge = band_order(len(rows) - 1, "top") + 2.0

    def _cores(self):
        cores = []
        r = 0
        while r + 1 < len(self.rows):
            lower, upper = self.rows[r], self.rows[r + 1]
            core = None
            if lower.matched and upper.matched and lower.region == upper.region:
                core = self._core(r, r + 1)
            if core:
                cores.append(core)
                r += 2
            else:
                r += 1
        return cores

    def _core(self, lower, upper):
        found = {}
        for pin in self.pins:
            if pin.net in ("qa", "qb") and pin.row in (lower, upper):
                found.setdefault((pin.net, pin.row, pin.band), []).append(pin)
        wanted = [("qa", upper, "in"), ("qb", upper, "in"), ("qa", upper, "bottom"), ("qb", upper, "bottom"),
                  ("qa", lower, "in"), ("qb", lower, "in"), ("qa", lower, "top"), ("qb", lower, "top")]
        if sorted(found) != sorted(wanted) or any(len(v) != 1 for v in found.values()):
            return None
        pin = {key: found[key][0] for key in wanted}
        q = pin[("qb", upper, "in")].x
        g = pin[("qa", upper, "bottom")].x
        if q <= 0 or g <= 0 or [pin[key].x for key in wanted] != [-q, q, g, -g, q, -q, -g, g]:
            return None

        def point(net, row, x):
            p = pin[(net, row, "in")]
            return Segment(net, row, "in", [(x, "mcon"), (x, "via")], [p], p.allowed)

        def face(net, row, band, x, track):
            # every face reaches out to both latch gates' x, so the four are alike but for their tracks
            p = pin[(net, row, band)]
            reach = (-q, g) if net == "qa" else (-g, q)
            return Segment(net, row, band, [(p.x, "mcon"), (x, "via")], [p], track=track, stretch=reach,
                           fixed=True)

        points = [point("qa", upper, -q), point("qb", upper, q), point("qa", lower, q), point("qb", lower, -q)]
        faces = [face("qa", upper, "bottom", -q, 0), face("qb", upper, "bottom", q, 1),
                 face("qa", lower, "top", q, 0), face("qb", lower, "top", -q, 1)]
        columns = [(p.net, x, [p, f]) for p, f, x in zip(points, faces, (-q, q, q, -q))]
        return Core([pin[key] for key in wanted], points, faces, columns)

    def _symmetric_pairs(self):
        """Matched pairs whose contacts are mirror images of each other."""
        found = set()
        for a, b in PAIRS:
            pins_a = {(p.row, p.band, -p.x, p.allowed) for p in self.pins if p.net == a}
            pins_b = {(p.row, p.band, p.x, p.allowed) for p in self.pins if p.net == b}
            if pins_a == pins_b:
                found.add((a, b))
        return found

    def _ring_side_for(self, row):
        region = self.rows[row].region
        members = [r for r, other in enumerate(self.rows) if other.region == region]
        return region, "bottom" if members.index(row) < len(members) / 2 else "top"

    def _trunk(self, net, x, segments, ring=None, to_top=False):
        return Trunk(net, x, segments, ring, to_top, self.ring_orders[ring] if ring else None)

    def plan(self):
        segments, trunks = [], []
        self.cores = self._cores()
        consumed = {id(p) for core in self.cores for p in core.consumed}
        by_net = {}
        for pin in self.pins:
            if id(pin) not in consumed:
                by_net.setdefault(pin.net, []).append(pin)
        bands_of = {}
        core_trunks = []
        for core in self.cores:
            segments.extend(core.points)
            for face in core.faces:
                bands_of.setdefault(face.net, {})[(face.row, face.band)] = face
            for net, x, members in core.columns:
                trunk = self._trunk(net, x, members)
                trunk.core = True
                core_trunks.append(trunk)

        for rail in RAILS:
            for pin in by_net.get(rail, []):
                if pin.is_gate:
                    raise LayoutError(f"a live gate on {rail} is not expected in this cell")
                if (pin.row, pin.x) in self.dropped_rails:
                    point = Segment(rail, pin.row, "in", [(pin.x, "mcon"), (pin.x, "via")], [pin], pin.allowed)
                    segments.append(point)
                    trunks.append(self._trunk(rail, pin.x, [point], ring=self._ring_side_for(pin.row)))
                    continue
                sides = ["left"] if pin.x < 0 else ["right"] if pin.x > 0 else ["left", "right"]
                items = [(pin.x, "mcon")] + [(0, side) for side in sides]
                segments.append(Segment(rail, pin.row, "in", items, [pin], pin.allowed))

        trunks.extend(core_trunks)
        self._core_trunks = core_trunks
        fixed = list(trunks)
        signal_segments = {}
        for net, pins in sorted(by_net.items()):
            if net in RAILS:
                continue
            bands = bands_of.get(net, {})
            for pin in sorted(pins, key=lambda p: (p.row, p.band, p.x)):
                if pin.band == "in" and (net, pin.row) in self.dropped:
                    point = Segment(net, pin.row, "in", [(pin.x, "mcon"), (pin.x, "via")], [pin], pin.allowed)
                    segments.append(point)
                    taken = [(t.net, t.x) + t.span(self.top_edge) for t in fixed]
                    here = band_order(pin.row, "in")
                    for row, side in self._drop_channels(net, pin.row, pins):
                        there = band_order(row, side)
                        if self._free(net, (min(here, there), max(here, there)), pin.x, taken):
                            break
                    else:
                        raise NoColumn(f"router: no free column to lift {net} off row {self.rows[pin.row].name}")
                    channel = bands.setdefault((row, side), Segment(net, row, side))
                    channel.items.append((pin.x, "via"))
                    trunk = self._trunk(net, pin.x, [point, channel])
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
            if (a, b) in self.symmetric:
                x = self._choose(a, signal_segments[a], placed, b, signal_segments[b])
                columns = [(a, x), (b, -x)]
            else:
                columns = []
                for net in (a, b):
                    columns.append((net, self._choose(net, signal_segments[net], placed + [
                        self._trunk(n, xx, signal_segments[n], to_top=n in TOP_PINS) for n, xx in columns])))
            for net, xx in columns:
                trunk = self._trunk(net, xx, signal_segments[net], to_top=net in TOP_PINS)
                placed.append(trunk)
                trunks.append(trunk)
        for net in SINGLES:
            # a single net takes two mirrored trunks (or one on the centre line) so that both halves see it alike
            try:
                if not self.strategy.mirror_singles:
                    raise NoColumn(net)
                x = self._choose(net, signal_segments[net], placed, net, signal_segments[net])
                columns = sorted({x, -x})
            except NoColumn:
                columns = [self._choose(net, signal_segments[net], placed)]
            members = {xx: list(signal_segments[net]) for xx in columns}
            if len(columns) == 2:
                # a track with contacts on both sides and none on the centre line is split there, each
                # half going to its own column
                x = columns[1]
                for segment in signal_segments[net]:
                    xs = [p for p, kind in segment.items if kind == "mcon"]
                    if not xs or 0 in xs or not (min(xs) < 0 < max(xs)):
                        continue
                    halves = []
                    for sign in (-1, 1):
                        half = Segment(net, segment.row, segment.band,
                                       [(p, kind) for p, kind in segment.items if p * sign > 0],
                                       [pin for pin in segment.pins if pin.x * sign > 0], segment.allowed)
                        halves.append(half)
                    segments.remove(segment)
                    segments.extend(halves)
                    members[-x] = [halves[0] if s is segment else s for s in members[-x]]
                    members[x] = [halves[1] if s is segment else s for s in members[x]]
            for xx in columns:
                trunk = self._trunk(net, xx, members[xx], to_top=net in TOP_PINS)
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
                if other.ring and not keep.ring:
                    keep.ring, keep.ring_order = other.ring, other.ring_order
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
        same_region = 0 <= neighbour < len(self.rows) and self.rows[neighbour].region == self.rows[row].region
        if same_region and not any(f.side == side for f in self.rows[row].fingers):
            choices.append((neighbour, other))
        choices += [(row, side), (row, other)]
        # a channel beside the row that the net already uses comes first
        used = {(p.row, p.band) for p in pins if p.band != "in"}
        return sorted(choices, key=lambda choice: choice not in used)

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
            # tracks over the diffusion are few, and the block's tracks come once for every two rows,
            # so length there costs more
            weight = self.strategy.in_row_weight if segment.band == "in" or segment.fixed else 1
            cost += weight * max(0, min(xs) - x, x - max(xs))
        return cost

    def _balance(self, signal_segments):
        """Stretches the track of each partner of a pair that is not drawn as mirror images to the
        mirror image of the other's, so both are at least as long."""
        for a, b in PAIRS:
            if (a, b) in self.symmetric:
                continue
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
    def _free(net, span, x, placed, clearance=0):
        for other_net, other_x, lo, hi in placed:
            if (other_net == net and other_x == x) or hi < span[0] or lo > span[1]:
                continue
            gap = COLUMN
            if (other_net in OUTPUTS) != (net in OUTPUTS):
                gap += clearance
            if abs(other_x - x) < gap:
                return False
        return True

    def _choose(self, net, segments, placed, partner_net=None, partner=None):
        """Column for a net, and the mirror column for its partner, at the least added track length."""
        placed = [(t.net, t.x) + t.span(self.top_edge) for t in placed]
        span = self._span_of(segments, net in TOP_PINS)
        clearance = self.strategy.clearance
        best = None
        limit = self.reach - (self.reach % TRUNK_STEP)
        for x in range(-limit, limit + 1, TRUNK_STEP):
            if partner is not None:
                partner_span = self._span_of(partner, net in TOP_PINS)
                if partner_net != net and abs(2 * x) < COLUMN:
                    continue
                if partner_net == net and 0 < abs(2 * x) < COLUMN:
                    continue
                if not (self._free(net, span, x, placed, clearance) and
                        self._free(partner_net, partner_span, -x, placed, clearance)):
                    continue
                cost_a, cost_b = self._cost(segments, x), self._cost(partner, -x)
                if cost_a is None or cost_b is None:
                    continue
                cost = cost_a + cost_b
                # a main column of the outputs runs beside the other output's block columns, so it
                # keeps more room from them to couple less
                if any(t.net == partner_net and abs(t.x - x) < COLUMN + CORE_CLEARANCE for t in self._core_trunks):
                    continue
            else:
                if not self._free(net, span, x, placed, clearance):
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

    def _span_of(self, segments, to_top):
        orders = [s.order for s in segments]
        if to_top:
            orders.append(self.top_edge)
        return min(orders), max(orders)

    def _units(self, members):
        """Groups a band's segments into mirror pairs, self-symmetric segments and leftovers."""
        by_signature = {}
        for segment in members:
            by_signature.setdefault(segment.signature(), []).append(segment)
        units, seen = [], set()
        for segment in members:
            if id(segment) in seen:
                continue
            seen.add(id(segment))
            if segment.signature(mirrored=True) == segment.signature():
                units.append([segment])
                continue
            partner = next((s for s in by_signature.get(segment.signature(mirrored=True), [])
                            if id(s) not in seen), None)
            if partner is None:
                units.append([segment])
                continue
            seen.add(id(partner))
            units.append([segment, partner])
        return units

    def assign(self, segments):
        """Gives every segment a track, mirror partners alike; returns the first segment that found none."""
        by_band = {}
        for segment in segments:
            by_band.setdefault((segment.row, segment.band), []).append(segment)
        nearer_first = {}
        for band, members in sorted(by_band.items(), key=lambda item: band_order(*item[0])):
            used = {}

            def fits(segment, track, extra=()):
                left, right = segment.extent(self.inner)
                others = used.get(track, []) + [item for item in extra if item[3] == track]
                return not any(o.net != segment.net and left < o_right + MET_SPACE and o_left < right + MET_SPACE
                               for o, o_left, o_right, _ in others)

            def take(segment, track):
                segment.track = track
                left, right = segment.extent(self.inner)
                used.setdefault(track, []).append((segment, left, right, track))

            for segment in members:
                if segment.fixed:
                    take(segment, segment.track)
            units = self._units([s for s in members if not s.fixed])
            units.sort(key=lambda unit: (min(s.extent(self.inner)[0] for s in unit), unit[0].net))
            for unit in units:
                if band[1] == "in":
                    choices = [t for t in unit[0].allowed or () if all(t in (s.allowed or ()) for s in unit)]
                else:
                    choices = list(range(64))
                together = None
                for track in choices:
                    extra = []
                    ok = True
                    for segment in unit:
                        left, right = segment.extent(self.inner)
                        if not fits(segment, track, extra):
                            ok = False
                            break
                        extra.append((segment, left, right, track))
                    if ok:
                        together = track
                        break
                if together is not None:
                    for segment in unit:
                        take(segment, together)
                    continue
                if len(unit) == 1:
                    return unit[0], members
                # the two partners cross the centre line: one track each, twisted between bands
                first, second = sorted(unit, key=lambda s: s.net not in MIRROR or s.net > MIRROR[s.net])
                key = tuple(sorted((first.net, second.net)))
                if nearer_first.get(key, False):
                    first, second = second, first
                placed = False
                for i, near in enumerate(choices):
                    if not fits(first, near):
                        continue
                    for far in choices[i + 1:]:
                        if fits(second, far):
                            take(first, near)
                            take(second, far)
                            placed = True
                            break
                    if placed:
                        break
                if not placed:
                    return unit[0], members
                nearer_first[key] = not nearer_first.get(key, False)
        return None

    def route(self):
        for _ in range(40):
            segments, trunks = self.plan()
            failure = self.assign(segments)
            if failure is None:
                return self._finish(segments, trunks)
            segment, members = failure
            # a signal is lifted before a rail, because a lifted rail needs a long column to its ring
            widest = max((s for s in members if not self._is_point(s)),
                         key=lambda s: (s.net not in RAILS, s.extent(self.inner)[1] - s.extent(self.inner)[0]),
                         default=None)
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


def trunk_ys(trunk, rows, placement):
    """Lowest and highest via of a trunk, widened to its mirror partner's so both are as long."""
    ys = [rows[s.row].y + rows[s.row].track_y(s.band, s.track) for s in trunk.segments]
    if trunk.ring:
        region, side = trunk.ring
        outer = placement.rings[region].outer
        ys.append(outer.y0 + RING_WIDTH // 2 if side == "bottom" else outer.y1 - RING_WIDTH // 2)
    low, high = min(ys), max(ys)
    if trunk.reach:
        low, high = min(low, trunk.reach[0]), max(high, trunk.reach[1])
    return low, high


def pair_trunks(routing, rows, placement):
    """Sets the reach of every trunk that has a mirror partner to the union of both."""
    for trunk in routing.trunks:
        trunk.reach = None
    spans = {id(t): trunk_ys(t, rows, placement) for t in routing.trunks}
    for trunk in routing.trunks:
        if trunk.core:
            continue
        bands = sorted((s.row, s.band) for s in trunk.segments)
        partner = next((t for t in routing.trunks if t is not trunk and t.net == mirror_net(trunk.net)
                        and t.x == -trunk.x and t.ring == trunk.ring and t.to_top == trunk.to_top
                        and sorted((s.row, s.band) for s in t.segments) == bands), None)
        if partner is None:
            continue
        low = min(spans[id(trunk)][0], spans[id(partner)][0])
        high = max(spans[id(trunk)][1], spans[id(partner)][1])
        trunk.reach = (low, high)


def clashes(rows, routing, placement):
    """Pairs of nets whose wires would touch or crowd each other; a guard on the router itself."""
    inner = placement.rings["nmos"].inner.x1
    wires = []
    for segment in routing.segments:
        row = rows[segment.row]
        y = row.y + row.track_y(segment.band, segment.track)
        left, right = segment.extent(inner)
        wires.append(("met1", segment.net, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))
        for pin in segment.pins:
            if pin.is_gate:
                pad = row.y + row.pad_line(pin.band)
                half = CONTACT // 2
                wires.append(("li", segment.net, pin.x - half, min(pad, y) - half, pin.x + half, max(pad, y) + half))
    pair_trunks(routing, rows, placement)
    for trunk in routing.trunks:
        low, high = trunk_ys(trunk, rows, placement)
        half = TRUNK_WIDTH // 2
        top = placement.box.y1 if trunk.to_top else high + TRUNK_END
        wires.append(("met2", trunk.net, trunk.x - half, low - TRUNK_END, trunk.x + half, top))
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
            # a cell whose single nets are not mirrored is kept only where no other way is found
            lopsided = sum(1 for t in routing.trunks if t.net in SINGLES and t.x and
                           not any(o.net == t.net and o.x == -t.x for o in routing.trunks))
            key = (lopsided, box.width * box.height, index)
            if best is None or key < best[0]:
                best = (key, routing, {id(row): dict(row.channel) for row in rows})
        if best is not None:
            _, routing, channels = best
            for row in rows:
                row.channel = channels[id(row)]
            return routing
    raise last or LayoutError("router: every way of routing left two wires too close")
