import math
from dataclasses import dataclass, field

from parma.layout.geometry import (CONTACT, GATE_EXTENSION, IMPLANT, LI_BEYOND_DIFF, NPC, POLY_ENCLOSURE,
                                   SD_CONTACT, SD_LENGTH, WELL, Box, DeviceCell, check_drawable, nm, union)

DIFF_SPACE = 270
POLY_SPACE = 210
LI_SPACE = 170
MET_SPACE = 140
NPC_SPACE = 270
POLY_TO_TAP = 55
NPC_TO_TAP = 30          # keeps the ring's licon 90 nm from npc
PTAP_TO_WELL = 130
POLY_CONTACT_TO_TAP = 235  # licon on poly to tap: 0.11 to the tap's implant, which reaches 0.125 past it
RING_WIDTH = 290         # tap, li1 and met1 of each guard ring

TRACK_WIDTH = 320        # met1 track: encloses an mcon by 75 nm and a via by 85 nm across the track
TRACK_PITCH = 460
TRACK_MARGIN = 185       # diffusion edge to the centre of the outermost track over it


@dataclass
class Finger:
    device: str          # name in the design, or "dummy"
    cell: DeviceCell
    gate: str
    side: str            # side of the gate contact, "top" or "bottom"
    x: int = 0           # gate centre, relative to the row


@dataclass
class Strip:
    fingers: list
    sd: list             # net of each diffusion contact, one more than the fingers
    x0: int = 0          # left end of the diffusion, relative to the row

    @property
    def width(self):
        return sum(f.cell.l for f in self.fingers) + SD_LENGTH * (len(self.fingers) + 1)

    def place(self, x0):
        self.x0 = x0
        x = x0 + SD_LENGTH
        for finger in self.fingers:
            finger.x = x + finger.cell.l // 2
            x += finger.cell.l + SD_LENGTH

    def sd_x(self, index):
        if index == 0:
            return self.x0 + SD_CONTACT
        finger = self.fingers[index - 1]
        return finger.x + finger.cell.l // 2 + SD_CONTACT

    @property
    def w(self):
        return self.fingers[0].cell.w


@dataclass
class Row:
    name: str
    kind: str            # nfet or pfet
    strips: list
    align: str           # diffusions share their "top", "bottom" or "centre" line
    region: str          # "pmos" or "nmos": the ring that the row sits in
    matched: bool = False  # a row of the input and latch NMOS pairs or of the latch PMOS pair
    facing: str = "bottom"  # side of its latch gates; tracks over the diffusion count from there
    y: int = 0           # that line, in cell coordinates
    channel: dict = field(default_factory=lambda: {"top": 0, "bottom": 0})

    @property
    def fingers(self):
        return [f for s in self.strips for f in s.fingers]

    def diff_y(self, strip):
        """Bottom and top of a strip's diffusion, relative to the row line."""
        if self.align == "top":
            return -strip.w, 0
        if self.align == "bottom":
            return 0, strip.w
        return -strip.w // 2, strip.w // 2

    def gate_y(self, strip):
        bottom, top = self.diff_y(strip)
        return (bottom + top) // 2

    def pad_line(self, side):
        """Centre line of the gate contacts on one side, relative to the row line."""
        offset = self.strips[0].fingers[0].cell.pad_offset
        strips = [s for s in self.strips if any(f.side == side for f in s.fingers)] or self.strips
        if side == "top":
            return max(self.diff_y(s)[1] for s in strips) + offset
        return min(self.diff_y(s)[0] for s in strips) - offset

    def track_y(self, band, index):
        """Centre of met1 track `index` of band "in", "top" or "bottom", relative to the row line."""
        if band == "top":
            return self.pad_line("top") + index * TRACK_PITCH
        if band == "bottom":
            return self.pad_line("bottom") - index * TRACK_PITCH
        return self.in_tracks()[index]

    def in_tracks(self):
        """Track centres over the diffusion, shared by every strip of the row."""
        widest = max(self.strips, key=lambda s: s.w)
        bottom, top = self.diff_y(widest)
        count = max(0, (top - bottom - 2 * TRACK_MARGIN) // TRACK_PITCH + 1)
        if self.align == "bottom":
            return [bottom + TRACK_MARGIN + k * TRACK_PITCH for k in range(count)]
        if self.align == "top":
            return [top - TRACK_MARGIN - k * TRACK_PITCH for k in range(count)]
        span = (count - 1) * TRACK_PITCH
        first = (bottom + top) // 2 - span // 2
        tracks = [first + k * TRACK_PITCH for k in range(count)]
        return tracks[::-1] if self.facing == "top" else tracks

    def allowed_tracks(self, strip):
        bottom, top = self.diff_y(strip)
        return [k for k, y in enumerate(self.in_tracks())
                if bottom + TRACK_MARGIN <= y <= top - TRACK_MARGIN]

    def half_width(self):
        return max(abs(x) for s in self.strips for x in (s.x0, s.x0 + s.width))

    def envelope(self, side):
        """Outermost y of each layer on one side, relative to the row line (signed outward)."""
        sign = 1 if side == "top" else -1
        reach = {}

        def grow(layer, value):
            reach[layer] = max(reach.get(layer, value), value)

        tracks = self.channel[side]
        for strip in self.strips:
            bottom, top = self.diff_y(strip)
            edge = top if side == "top" else -bottom
            grow("diff", edge)
            grow("li", edge + LI_BEYOND_DIFF)
            for finger in strip.fingers:
                if finger.side == side:
                    pad = sign * self.pad_line(side)
                    grow("poly", pad + CONTACT // 2 + POLY_ENCLOSURE)
                    grow("npc", pad + CONTACT // 2 + NPC)
                    grow("li", pad + CONTACT // 2)
                    grow("licon", pad + CONTACT // 2)
                else:
                    grow("poly", edge + GATE_EXTENSION)
        if tracks:
            last = sign * self.track_y(side, tracks - 1)
            grow("met", last + TRACK_WIDTH // 2)
            grow("li", last + CONTACT // 2)
        for y in self.in_tracks():
            grow("met", sign * y + TRACK_WIDTH // 2)
        return reach


SPACING = {"diff": DIFF_SPACE, "poly": POLY_SPACE, "li": LI_SPACE, "met": MET_SPACE, "npc": NPC_SPACE}
TO_RING = {"diff": DIFF_SPACE, "poly": POLY_TO_TAP, "li": LI_SPACE, "met": MET_SPACE, "npc": NPC_TO_TAP,
           "licon": POLY_CONTACT_TO_TAP}


def _gap(lower, upper, rules):
    """Least distance between two row lines so that the facing envelopes keep their spacing."""
    need = 0
    for layer, space in rules.items():
        if layer in lower and layer in upper:
            need = max(need, lower[layer] + upper[layer] + space)
    # poly of one row against the diffusion of the other
    for a, b in (("poly", "diff"), ("diff", "poly")):
        if a in lower and b in upper:
            need = max(need, lower[a] + upper[b] + 75)
    return need


def _ring_gap(row_reach):
    return max(row_reach[layer] + space for layer, space in TO_RING.items() if layer in row_reach)


# strips of each row

class Sizes:
    def __init__(self, design):
        self.kind = {}
        self.w = {}
        self.l = {}
        self.nf = {}
        for name, device in design.devices.items():
            check_drawable(name, device.w, device.l)
            self.kind[name] = "nfet" if device.is_nmos else "pfet"
            self.w[name] = nm(device.w)
            self.l[name] = nm(device.l)
            self.nf[name] = device.nf


def _finger(sizes, device, gate, side, w=None, l=None, kind=None):
    cell = DeviceCell(kind or sizes.kind[device], w or sizes.w[device], l or sizes.l[device],
                      side == "top", side == "bottom")
    return Finger(device, cell, gate, side)


def _stretched_pad(fingers):
    """Gate contact offset that keeps a contact clear of the bare poly end of a neighbour on the other side."""
    need = 0
    for a, b in zip(fingers, fingers[1:]):
        if a.side == b.side:
            continue
        distance = (a.cell.l + b.cell.l) // 2 + SD_LENGTH
        for pad, stem in ((a, b), (b, a)):
            gap = distance - stem.cell.l // 2 - pad.cell.pad_half_width()
            if gap < POLY_SPACE:
                rise = math.ceil(math.sqrt(POLY_SPACE ** 2 - gap ** 2) / 5) * 5
                need = max(need, GATE_EXTENSION + CONTACT // 2 + POLY_ENCLOSURE + rise)
    default = fingers[0].cell.pad_offset
    return need if need > default else 0


def _restretch(strips, gate_to_pad):
    for strip in strips:
        for finger in strip.fingers:
            c = finger.cell
            finger.cell = DeviceCell(c.kind, c.w, c.l, c.topc, c.botc, gate_to_pad)


def _mirror(strip):
    return Strip(list(reversed(strip.fingers)), list(reversed(strip.sd)))


def _alternating(sizes, device, gate, outer, inner, side):
    """A device of nf fingers on one diffusion, outer net first: outer, inner, outer, ..."""
    nf = sizes.nf[device]
    fingers = [_finger(sizes, device, gate, side) for _ in range(nf)]
    sd = [outer if k % 2 == 0 else inner for k in range(nf + 1)]
    return Strip(fingers, sd)


def _dummy(kind, w, l, rail, side):
    return Finger("dummy", DeviceCell(kind, w, l, side == "top", side == "bottom"), rail, side)


def _pair_row(name, kind, region, strips, rail, dummy_side, facing):
    """Matched row with a dummy on its own diffusion at each end."""
    first, last = strips[0].fingers[0].cell, strips[-1].fingers[-1].cell
    strips = [Strip([_dummy(kind, first.w, first.l, rail, dummy_side)], [rail, rail])] + strips + \
             [Strip([_dummy(kind, last.w, last.l, rail, dummy_side)], [rail, rail])]
    stretch = max(_stretched_pad(strip.fingers) for strip in strips)
    if stretch:
        _restretch(strips, stretch)
    return Row(name, kind, strips, "centre", region, matched=True, facing=facing)


def build_rows(design):
    """Rows from bottom to top, each the mirror image of itself about x = 0 with A and B exchanged.

    The input pair stacked on the latch NMOS pair and the latch PMOS pair take one row for each
    finger, with a dummy at both ends, in place of a single dummy, A, B, B, A, dummy row. The rows
    alternate between A on the left and B on the left, so two fingers make a common-centroid quad
    (A top left and bottom right). This keeps the ABBA centroid in two dimensions, and unlike a
    single ABBA row, which its mirror maps A onto A, it lets the whole cell be its own mirror image
    with qa on one side and qb on the other.
    """
    s = Sizes(design)

    # input finger in series with its latch finger, "s xa qa | qb xb s" on two diffusions, so that
    # the outputs and their latch gates sit at the middle; each two rows face each other with their
    # latch gates
    nmos_pairs = []
    for k in range(s.nf["input_a"]):
        latch_side = "bottom" if k % 2 == 0 else "top"
        input_side = "top" if latch_side == "bottom" else "bottom"
        halves = [[("input_a", "BL", input_side), ("latch_na", "qb", latch_side)],
                  [("latch_nb", "qa", latch_side), ("input_b", "BLB", input_side)]]
        nets = [["s", f"xa{k}", "qa"], ["qb", f"xb{k}", "s"]]
        if k % 2:
            halves = [[("input_b", "BLB", input_side), ("latch_nb", "qa", latch_side)],
                      [("latch_na", "qb", latch_side), ("input_a", "BL", input_side)]]
            nets = [["s", f"xb{k}", "qb"], ["qa", f"xa{k}", "s"]]
        strips = [Strip([_finger(s, d, g, side) for d, g, side in half], sd) for half, sd in zip(halves, nets)]
        nmos_pairs.append(_pair_row(f"nmos_pair_{k}", "nfet", "nmos", strips, "VSS", input_side, latch_side))

    # cross-coupled PMOS pair, "VDD qa | qb VDD" and "VDD qb | qa VDD", facing each other likewise
    pmos_pairs = []
    for k in range(s.nf["latch_pa"]):
        side = "bottom" if k % 2 == 0 else "top"
        a = _finger(s, "latch_pa", "qb", side)
        b = _finger(s, "latch_pb", "qa", side)
        strips = [Strip([a], ["VDD", "qa"]), Strip([b], ["qb", "VDD"])]
        if k % 2:
            strips = [Strip([b], ["VDD", "qb"]), Strip([a], ["qa", "VDD"])]
        pmos_pairs.append(_pair_row(f"pmos_pair_{k}", "pfet", "pmos", strips, "VDD", side, side))

    # The enable of the tail and of the precharge pair face each other across the boundary. Where
    # both matched pairs have blocks of facing rows, the buffer gates face the other way, towards
    # the rows of the pairs, which leaves the enable a channel of its own and a short column on
    # the centre line. With single rows the buffer gates share the enable's channel, which keeps
    # the least cell small.
    paired = s.nf["input_a"] > 1 and s.nf["latch_pa"] > 1
    nmos_buffers, pmos_buffers = ("top", "bottom") if paired else ("bottom", "top")

    # tail between the NMOS buffers
    tail = _alternating(s, "tail", "EN", "VSS", "s", "bottom")
    buffer_a = _alternating(s, "buffer_na", "qa", "VSS", "OUT", nmos_buffers)
    buffer_b = _mirror(_alternating(s, "buffer_nb", "qb", "VSS", "OUTB", nmos_buffers))
    tail_row = Row("nmos_tail", "nfet", [buffer_a, tail, buffer_b], "bottom", "nmos")

    # precharge pair "VDD qa | qb VDD" between the PMOS buffers
    nf = s.nf["precharge_a"]
    pre_a = _alternating(s, "precharge_a", "EN", "VDD", "qa", "top")
    pre_b = _mirror(_alternating(s, "precharge_b", "EN", "VDD", "qb", "top"))
    precharge = [pre_a, pre_b] if nf % 2 else [Strip(pre_a.fingers + pre_b.fingers, pre_a.sd + pre_b.sd[1:])]
    pbuf_a = _alternating(s, "buffer_pa", "qa", "VDD", "OUT", pmos_buffers)
    pbuf_b = _mirror(_alternating(s, "buffer_pb", "qb", "VDD", "OUTB", pmos_buffers))
    pre_row = Row("pmos_precharge", "pfet", [pbuf_a] + precharge + [pbuf_b], "top", "pmos")

    rows = list(reversed(pmos_pairs)) + [pre_row, tail_row] + list(reversed(nmos_pairs))
    for row in rows:
        width = sum(strip.width for strip in row.strips) + DIFF_SPACE * (len(row.strips) - 1)
        x = -(width // 2)
        for strip in row.strips:
            strip.place(x)
            x += strip.width + DIFF_SPACE
    return rows


@dataclass
class Ring:
    net: str
    outer: Box

    @property
    def inner(self):
        o = self.outer
        return Box(o.x0 + RING_WIDTH, o.y0 + RING_WIDTH, o.x1 - RING_WIDTH, o.y1 - RING_WIDTH)


@dataclass
class Placement:
    rows: list           # bottom to top: PMOS pair rows, precharge, tail, NMOS pair rows
    rings: dict          # region name to Ring
    well: Box            # n-well over the PMOS rows and their ring
    boundary: int        # y where the NMOS and PMOS implants meet
    box: Box             # bounding box of everything drawn before routing

    def cells(self):
        seen = {}
        for row in self.rows:
            for finger in row.fingers:
                seen.setdefault(finger.cell.name, finger.cell)
        return list(seen.values())


def ring_x(rows, extra=0):
    """Inner half-width of both rings: every row's ends keep the diffusion-to-tap spacing."""
    return max(row.half_width() for row in rows) + DIFF_SPACE + extra


def _stack_region(rows, bottom):
    """Places one ring's rows upwards from the outer edge of its ring; returns the ring's top edge."""
    rows[0].y = bottom + RING_WIDTH + _ring_gap(rows[0].envelope("bottom"))
    for lower, upper in zip(rows, rows[1:]):
        upper.y = lower.y + _gap(lower.envelope("top"), upper.envelope("bottom"), SPACING)
    return rows[-1].y + _ring_gap(rows[-1].envelope("top")) + RING_WIDTH


def stack(rows, extra=0):
    """Places the rows and rings bottom to top; channel track counts must already be set on the rows.

    The PMOS rows sit in their well at the bottom and the NMOS rows above them, so that the input
    pair at the top is nearest the bitlines and the buffers and the enable meet across the boundary.
    """
    inner = ring_x(rows, extra)
    n_bottom = 0
    n_top = _stack_region([r for r in rows if r.region == "pmos"], n_bottom)
    boundary = n_top + WELL
    p_bottom = boundary + PTAP_TO_WELL
    p_top = _stack_region([r for r in rows if r.region == "nmos"], p_bottom)

    x1 = inner + RING_WIDTH
    rings = {"pmos": Ring("VDD", Box(-x1, n_bottom, x1, n_top)),
             "nmos": Ring("VSS", Box(-x1, p_bottom, x1, p_top))}
    well = Box(-x1 - WELL, n_bottom - WELL, x1 + WELL, boundary)
    box = union([well, Box(-x1 - IMPLANT, p_bottom, x1 + IMPLANT, p_top + IMPLANT)])
    return Placement(rows, rings, well, boundary, box)
