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
    y: int = 0           # that line, in cell coordinates
    tracks: int = 0      # met1 tracks over the diffusion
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
        if side == "top":
            return max(self.diff_y(s)[1] for s in self.strips) + offset
        return min(self.diff_y(s)[0] for s in self.strips) - offset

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
        return [first + k * TRACK_PITCH for k in range(count)]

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

def _pads_clash(a, b):
    """True when the gate contacts of neighbouring fingers a and b cannot sit on one side."""
    distance = (a.cell.l + b.cell.l) // 2 + SD_LENGTH
    gap = distance - a.cell.pad_half_width() - b.cell.pad_half_width()
    return gap < POLY_SPACE


def _assign_sides(fingers, preferred):
    """Gate contact sides along one strip: the preferred side unless it clashes with the last finger."""
    sides = []
    for index, finger in enumerate(fingers):
        side = preferred[index]
        if index and sides[-1] == side and fingers[index - 1].gate != finger.gate \
                and _pads_clash(fingers[index - 1], finger):
            side = "bottom" if side == "top" else "top"
        sides.append(side)
    return sides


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


def _with_sides(sizes, spec, preferred):
    """spec: list of (device, gate); returns fingers with contact sides and cells."""
    probes = [_finger(sizes, d, g, "top") for d, g in spec]
    sides = _assign_sides(probes, preferred)
    return [_finger(sizes, d, g, s) for (d, g), s in zip(spec, sides)]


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


def _copy(strip):
    return Strip([Finger(f.device, f.cell, f.gate, f.side) for f in strip.fingers], list(strip.sd))


def _alternating(sizes, device, gate, outer, inner, side):
    """A device of nf fingers on one diffusion, outer net first: outer, inner, outer, ..."""
    nf = sizes.nf[device]
    fingers = [_finger(sizes, device, gate, side) for _ in range(nf)]
    sd = [outer if k % 2 == 0 else inner for k in range(nf + 1)]
    return Strip(fingers, sd)


def _dummy(kind, w, l, rail, side):
    return Strip([Finger("dummy", DeviceCell(kind, w, l, side == "top", side == "bottom"), rail, side)],
                 [rail, rail])


def _matched_row(name, kind, half, mirror_half, count, rail, dummy_side):
    halves = []
    for k in range(count):
        halves.append(_copy(half if k % 2 == 0 else mirror_half))
    first, last = halves[0].fingers[0].cell, halves[-1].fingers[-1].cell
    strips = [_dummy(kind, first.w, first.l, rail, dummy_side)] + halves + \
             [_dummy(kind, last.w, last.l, rail, dummy_side)]
    stretch = _stretched_pad(half.fingers)
    if stretch:
        _restretch(strips, stretch)
    return Row(name, kind, strips, "centre")


def build_rows(design):
    s = Sizes(design)

    # row 1: each input finger in series with its latch finger, ABBA by half-strips
    spec = [("latch_na", "qb"), ("input_a", "BL"), ("input_b", "BLB"), ("latch_nb", "qa")]
    fingers = _with_sides(s, spec, ["bottom", "top", "top", "bottom"])
    half = Strip(fingers, ["qa", "xa", "s", "xb", "qb"])
    strip_row = _matched_row("nmos_strip", "nfet", half, _mirror(half), s.nf["input_a"], "VSS", "bottom")
    for k, strip in enumerate(strip_row.strips[1:-1]):
        strip.sd = [f"{n}{k // 2}" if n in ("xa", "xb") else n for n in strip.sd]

    # row 2: tail between the NMOS buffers
    tail = _alternating(s, "tail", "EN", "VSS", "s", "bottom")
    buffer_a = _alternating(s, "buffer_na", "qa", "VSS", "OUT", "bottom")
    buffer_b = _mirror(_alternating(s, "buffer_nb", "qb", "VSS", "OUTB", "bottom"))
    tail_row = Row("nmos_tail", "nfet", [buffer_a, tail, buffer_b], "bottom")

    # row 3: cross-coupled PMOS pair, ABBA by half-strips
    spec = [("latch_pa", "qb"), ("latch_pb", "qa")]
    fingers = _with_sides(s, spec, ["top", "top"])
    half = Strip(fingers, ["qa", "VDD", "qb"])
    latch_row = _matched_row("pmos_latch", "pfet", half, _mirror(half), s.nf["latch_pa"], "VDD", "top")

    # row 4: precharge pair between the PMOS buffers
    nf = s.nf["precharge_a"]
    pre_a = _alternating(s, "precharge_a", "EN", "qa" if nf % 2 else "VDD", "VDD" if nf % 2 else "qa", "top")
    pre_b = _mirror(_alternating(s, "precharge_b", "EN", "qb" if nf % 2 else "VDD",
                                 "VDD" if nf % 2 else "qb", "top"))
    precharge = Strip(pre_a.fingers + pre_b.fingers, pre_a.sd + pre_b.sd[1:])
    pbuf_a = _alternating(s, "buffer_pa", "qa", "VDD", "OUT", "top")
    pbuf_b = _mirror(_alternating(s, "buffer_pb", "qb", "VDD", "OUTB", "top"))
    pre_row = Row("pmos_precharge", "pfet", [pbuf_a, precharge, pbuf_b], "top")

    rows = [latch_row, pre_row, tail_row, strip_row]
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
    rows: list           # bottom to top: latch, precharge, tail, strip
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


def stack(rows, extra=0):
    """Places the rows and rings bottom to top; channel track counts must already be set on the rows.

    The PMOS rows sit in their well at the bottom and the NMOS rows above them, so that the input
    pair at the top is nearest the bitlines and the buffers and the enable meet across the boundary.
    """
    latch_row, pre_row, tail_row, strip_row = rows
    inner = ring_x(rows, extra)

    # PMOS region in its well
    n_bottom = 0
    latch_row.y = n_bottom + RING_WIDTH + _ring_gap(latch_row.envelope("bottom"))
    pre_row.y = latch_row.y + _gap(latch_row.envelope("top"), pre_row.envelope("bottom"), SPACING)
    n_top = pre_row.y + _ring_gap(pre_row.envelope("top")) + RING_WIDTH
    boundary = n_top + WELL

    # NMOS region
    p_bottom = boundary + PTAP_TO_WELL
    tail_row.y = p_bottom + RING_WIDTH + _ring_gap(tail_row.envelope("bottom"))
    strip_row.y = tail_row.y + _gap(tail_row.envelope("top"), strip_row.envelope("bottom"), SPACING)
    p_top = strip_row.y + _ring_gap(strip_row.envelope("top")) + RING_WIDTH

    x1 = inner + RING_WIDTH
    rings = {"pmos": Ring("VDD", Box(-x1, n_bottom, x1, n_top)),
             "nmos": Ring("VSS", Box(-x1, p_bottom, x1, p_top))}
    well = Box(-x1 - WELL, n_bottom - WELL, x1 + WELL, boundary)
    box = union([well, Box(-x1 - IMPLANT, p_bottom, x1 + IMPLANT, p_top + IMPLANT)])
    return Placement(rows, rings, well, boundary, box)
