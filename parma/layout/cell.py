"""The second layout of the sense amplifier: rows of shared diffusion with the wiring over the devices.

Bottom to top, inside a P+ guard ring on VSS:
    D  lower matched NMOS row:  dummy | qb latch_nb xb input_b s input_a xa latch_na qa | dummy
    U  upper matched NMOS row:  dummy | qa latch_na xa input_a s input_b xb latch_nb qb | dummy
    T  the tail between the NMOS buffers
and inside an N+ ring on VDD in the n-well, whose tap strip stands beside the P+ ring's:
    R  the precharge pair between the PMOS buffers:  qa precharge_a VDD precharge_b qb
    P  lower latch PMOS row:    dummy | qa latch_pa VDD latch_pb qb | dummy
    Q  upper latch PMOS row:    dummy | qb latch_pb VDD latch_pa qa | dummy

The cross-couple at each end of a group needs no metal. The upper row's outer latch gate is
carried by poly down the gap to a contact over the end of the lower row, whose end contact rises
to it on li1, and the upper row's end contact comes down on li1, over that poly, to the contact of
the lower row's outer latch gate. The two pieces of each latch node then meet on three met1
tracks in the gap, where one net crosses the other on met2: qa in the NMOS gap, qb in the PMOS gap.

Lengths are integer nanometres, the database unit of the GDS.
"""
from dataclasses import dataclass, field

from parma.layout.geometry import (CONTACT, GATE_EXTENSION, IMPLANT, PAD_OFFSET, SD_CONTACT, SD_LENGTH, WELL,
                                   Box, DeviceCell, LayoutError, check_drawable, nm, union)

# kit rules used below (sky130, nm)
DIFF_SPACE = 270         # diffusion to diffusion, and diffusion to tap
POLY_SPACE = 210
POLY_TO_DIFF = 75
LI_SPACE = 170
MET_SPACE = 140
NPC_SPACE = 270
LICON_TO_TAP = 235       # poly contact to tap, through the tap's implant
PTAP_TO_WELL = 130
RING_WIDTH = 290         # tap, li1 and met1 of each guard ring

# own drawing choices
PAD_HALF_X = CONTACT // 2 + 50    # poly around a gate contact: 0.05 um across
PAD_HALF_Y = CONTACT // 2 + 80    # and 0.08 um along the gate
NPC_MARGIN = 100
JOG = 150                # width of a poly jog
TRACK = 260              # met1 track and met2 column: a via enclosed by 0.055 um across
MCON_END = CONTACT // 2 + 60      # metal beyond an mcon along a track
VIA = 150
VIA_END = VIA // 2 + 85           # metal beyond a via along a track or column
INPUT_PAD = 355          # diffusion edge to an input gate contact: its li1 keeps 0.17 um from the contacts below
TRACKS = 880             # lowest to highest track of a crossing: on a 0.42 um row above the NMOS gap,
                         # the column of s starts 0.15 um above the end of the centre column

E = 1220                 # the main columns of qa (left) and qb (right); the NMOS crossing's outer columns
P_TWIST = 820            # the outer columns of the PMOS crossing
EN_X = 410               # two mirrored enable columns, so that its edge couples alike into qa and qb
OUT_X = 1800             # OUT on the left, OUTB on the right
BL_X = 550               # BL on the left, BLB on the right; where the nominal trip point came
                         # nearest 0 mV (tt_1v62, tried at 400, 550, 700 and 800)
INPUT_X = 240            # least distance of an input gate contact from the centre line
S_BRANCH = 300           # the two li1 branches of s across the NMOS gap
MCON_SHIFT = 100         # an mcon of the crossing moved out along its li1, clear of the middle column

RAILS = ("VSS", "VDD")


@dataclass
class Finger:
    device: str          # name in the design, or "dummy"
    gate: str
    cell: DeviceCell
    x: int = 0           # gate centre


@dataclass
class Strip:
    fingers: list
    sd: list             # net of each diffusion contact, one more than the fingers
    x0: int = 0          # left end of the diffusion

    @property
    def width(self):
        return sum(f.cell.l for f in self.fingers) + SD_LENGTH * (len(self.fingers) + 1)

    @property
    def w(self):
        return max(f.cell.w for f in self.fingers)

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

    def mirrored(self):
        return Strip(list(reversed(self.fingers)), list(reversed(self.sd)))


@dataclass
class Row:
    name: str
    kind: str
    strips: list
    y: int = 0           # centre line of the diffusions

    @property
    def w(self):
        return max(s.w for s in self.strips)

    @property
    def bottom(self):
        return self.y - self.w // 2

    @property
    def top(self):
        return self.y - self.w // 2 + self.w

    @property
    def fingers(self):
        return [f for s in self.strips for f in s.fingers]

    def half_width(self):
        return max(max(abs(s.x0), abs(s.x0 + s.width)) for s in self.strips)

    def place(self):
        width = sum(s.width for s in self.strips) + DIFF_SPACE * (len(self.strips) - 1)
        x = -(width // 2)
        for strip in self.strips:
            strip.place(x)
            x += strip.width + DIFF_SPACE

    def diff(self, strip):
        return self.y - strip.w // 2, self.y - strip.w // 2 + strip.w


@dataclass
class Ring:
    net: str
    outer: Box

    @property
    def inner(self):
        o = self.outer
        return Box(o.x0 + RING_WIDTH, o.y0 + RING_WIDTH, o.x1 - RING_WIDTH, o.y1 - RING_WIDTH)


@dataclass
class Shape:
    layer: str
    box: Box
    net: str


@dataclass
class Cell:
    rows: dict                       # name to Row
    rings: dict                      # "nmos" and "pmos" to Ring
    well: Box
    boundary: int                    # y where the NMOS and PMOS implants meet
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)      # (layer, text, x, y)
    instances: list = field(default_factory=list)   # (DeviceCell, x, y) of the cell origin
    names: list = field(default_factory=list)       # design device of each instance, or "dummy"

    def add(self, layer, box, net):
        if box.x0 >= box.x1 or box.y0 >= box.y1:
            raise LayoutError(f"internal: empty {layer} box {box} on {net}")
        self.shapes.append(Shape(layer, box, net))

    def placed_box(self):
        """Devices, rings, implants and well: everything but the wiring and the pins."""
        boxes = [cell.bbox().moved(x, y) for cell, x, y in self.instances]
        boxes.append(self.well)
        for ring in self.rings.values():
            o = ring.outer
            boxes.append(Box(o.x0 - IMPLANT, o.y0 - IMPLANT, o.x1 + IMPLANT, o.y1 + IMPLANT))
        return union(boxes)

    def box(self):
        return union([self.placed_box()] + [s.box for s in self.shapes])


def rect(x0, y0, x1, y1):
    return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def up5(value):
    return -(-value // 5) * 5


# the rows

class Sizes:
    def __init__(self, design):
        self.kind, self.w, self.l, self.nf = {}, {}, {}, {}
        for name, device in design.devices.items():
            check_drawable(name, device.w, device.l)
            self.kind[name] = "nfet" if device.is_nmos else "pfet"
            self.w[name] = nm(device.w)
            self.l[name] = nm(device.l)
            self.nf[name] = device.nf
        for group in (("input_a", "latch_na"), ("latch_pa",)):
            for name in group:
                if self.nf[name] != 2:
                    raise LayoutError(
                        f"device {name}: the layout draws the input, latch NMOS and latch PMOS pairs with "
                        f"2 fingers each, one in each row of the group, and this sizing has nf = {self.nf[name]}")
        if self.w["input_a"] != self.w["latch_na"]:
            raise LayoutError(
                f"devices input_a and latch_na: each input finger shares its diffusion with a latch NMOS "
                f"finger, so both need one finger width, and this sizing has w = {self.w['input_a'] / 1000:g} "
                f"and {self.w['latch_na'] / 1000:g} um")
        if self.nf["precharge_a"] != 1:
            raise LayoutError(f"device precharge_a: the layout draws one precharge finger a side, and this "
                              f"sizing has nf = {self.nf['precharge_a']}")

    def finger(self, device, gate):
        return Finger(device, gate, DeviceCell(self.kind[device], self.w[device], self.l[device], False, False))


def _dummy(kind, w, l):
    return Finger("dummy", "VSS" if kind == "nfet" else "VDD", DeviceCell(kind, w, l, False, False))


def _matched_row(name, kind, fingers, sd, rail):
    first, last = fingers[0].cell, fingers[-1].cell
    left = _dummy(kind, first.w, first.l)
    right = _dummy(kind, last.w, last.l)
    return Row(name, kind, [Strip([left], [rail, rail]), Strip(fingers, sd), Strip([right], [rail, rail])])


def _buffer(s, device, gate, rail, out):
    """A buffer device with the rail at the inner end: out, rail, out, ... from the row's end inwards,
    so that a rail contact next to the middle rises to the ring and an end contact is an output."""
    nf = s.nf[device]
    fingers = [s.finger(device, gate) for _ in range(nf)]
    sd = [out if k % 2 == 0 else rail for k in range(nf + 1)]
    if nf % 2 == 0:
        sd = [rail if k % 2 == 0 else out for k in range(nf + 1)]
    return Strip(fingers, sd)


def build_rows(design):
    s = Sizes(design)
    f = s.finger
    rows = {
        "D": _matched_row("D", "nfet", [f("latch_nb", "qa"), f("input_b", "BLB"), f("input_a", "BL"),
                                        f("latch_na", "qb")], ["qb", "xb1", "s", "xa1", "qa"], "VSS"),
        "U": _matched_row("U", "nfet", [f("latch_na", "qb"), f("input_a", "BL"), f("input_b", "BLB"),
                                        f("latch_nb", "qa")], ["qa", "xa0", "s", "xb0", "qb"], "VSS"),
        "P": _matched_row("P", "pfet", [f("latch_pa", "qb"), f("latch_pb", "qa")], ["qa", "VDD", "qb"], "VDD"),
        "Q": _matched_row("Q", "pfet", [f("latch_pb", "qa"), f("latch_pa", "qb")], ["qb", "VDD", "qa"], "VDD"),
    }
    nf = s.nf["tail"]
    tail = Strip([f("tail", "EN") for _ in range(nf)], ["VSS" if k % 2 == 0 else "s" for k in range(nf + 1)])
    rows["T"] = Row("T", "nfet", [_buffer(s, "buffer_na", "qa", "VSS", "OUT"), tail,
                                  _buffer(s, "buffer_nb", "qb", "VSS", "OUTB").mirrored()])
    # the precharge pair under row P, whose ends are qa and qb, so that its drains rise to them on li1
    precharge = Strip([f("precharge_a", "EN"), f("precharge_b", "EN")], ["qa", "VDD", "qb"])
    rows["R"] = Row("R", "pfet", [_buffer(s, "buffer_pa", "qa", "VDD", "OUT"), precharge,
                                  _buffer(s, "buffer_pb", "qb", "VDD", "OUTB").mirrored()])
    for row in rows.values():
        row.place()
    return rows


# the vertical stack

@dataclass
class Gap:
    """The cross-couple between two matched rows, in y, from the lower row's diffusion top."""
    offset: int          # diffusion edge to a gate contact
    j: int               # outward shift of the poly that carries the upper gate, from the end contact
    d: int               # outward shift of the lower gate's contact

    @property
    def low(self):       # contact of the upper gate, over the lower row's end
        return self.offset

    @property
    def pad(self):       # contact of the lower gate
        return self.offset + 540

    @property
    def jog(self):       # centre of the upper gate's horizontal poly
        return self.pad + PAD_HALF_Y + POLY_SPACE + JOG // 2

    @property
    def height(self):    # lower diffusion top to upper diffusion bottom
        return self.jog + JOG // 2 + POLY_TO_DIFF

    @property
    def tracks(self):    # the three met1 tracks of the crossing, spread as far as the gap allows
        return self.low, self.low + TRACKS // 2, self.low + TRACKS


def _gap(kind, lower, upper):
    unit = lower.strips[1]
    outer = unit.fingers[0]
    c = -unit.sd_x(0)
    g = -outer.x
    # the two lower gate contacts of a group whose outer gates are neighbours keep the poly spacing
    d = max(0, up5((2 * PAD_HALF_X + POLY_SPACE - 2 * g + 1) // 2))
    j = max(200, up5(POLY_SPACE + JOG // 2 + PAD_HALF_X + g + d - c))
    return Gap(PAD_OFFSET[kind], j, d)


def stack(design):
    rows = build_rows(design)
    D, U, T, P, Q, R = (rows[k] for k in "DUTPQR")
    n_gap = _gap("nfet", D, U)
    p_gap = _gap("pfet", P, Q)

    y = 0
    nmos_bottom = y
    y += RING_WIDTH
    # the input contacts below row D, their li1 and the BLB crossing keep off the ring
    D.y = y + INPUT_PAD + max(CONTACT // 2 + LICON_TO_TAP, PAD_HALF_Y + LI_SPACE) + D.w // 2
    U.y = D.top + n_gap.height + U.w // 2
    T.y = U.top + INPUT_PAD + PAD_HALF_Y + POLY_SPACE + GATE_EXTENSION + T.w // 2
    nmos_top = T.top + PAD_OFFSET["nfet"] + CONTACT // 2 + LICON_TO_TAP + RING_WIDTH
    boundary = nmos_top + PTAP_TO_WELL
    pmos_bottom = boundary + WELL
    R.y = pmos_bottom + RING_WIDTH + LICON_TO_TAP + CONTACT // 2 + PAD_OFFSET["pfet"] + R.w // 2
    P.y = R.top + 2 * GATE_EXTENSION + POLY_SPACE + P.w // 2
    Q.y = P.top + p_gap.height + Q.w // 2
    pmos_top = Q.top + DIFF_SPACE + RING_WIDTH

    # the output columns' vias keep the metal spacing from the rings
    least = OUT_X + VIA_END + MET_SPACE
    n_half = max(max(r.half_width() for r in (D, U, T)) + DIFF_SPACE, least) + RING_WIDTH
    p_half = max(max(r.half_width() for r in (P, Q, R)) + DIFF_SPACE, least) + RING_WIDTH
    rings = {"nmos": Ring("VSS", Box(-n_half, nmos_bottom, n_half, nmos_top)),
             "pmos": Ring("VDD", Box(-p_half, pmos_bottom, p_half, pmos_top))}
    well = Box(-p_half - WELL, boundary, p_half + WELL, pmos_top + WELL)
    return Cell(rows, rings, well, boundary), n_gap, p_gap


# drawing

class Drawer:
    def __init__(self, cell, n_gap, p_gap):
        self.cell = cell
        self.rows = cell.rows
        self.n_gap = n_gap
        self.p_gap = p_gap
        self.npc = []

    def add(self, layer, box, net):
        self.cell.add(layer, box, net)

    # primitives

    def pad(self, x, y, net, li="v", half_x=PAD_HALF_X):
        """A poly contact with its poly, licon and li1; li1 'v' encloses the licon along y, 'h' along x."""
        self.add("poly", Box(x - half_x, y - PAD_HALF_Y, x + half_x, y + PAD_HALF_Y), net)
        self.add("licon", square(x, y, CONTACT), net)
        if li == "v":
            self.add("li", Box(x - CONTACT // 2, y - PAD_HALF_Y, x + CONTACT // 2, y + PAD_HALF_Y), net)
        else:
            self.add("li", Box(x - PAD_HALF_Y, y - CONTACT // 2, x + PAD_HALF_Y, y + CONTACT // 2), net)
        self.npc.append(square(x, y, CONTACT + 2 * NPC_MARGIN))

    def li_line(self, x0, y0, x1, y1, net, height=CONTACT):
        """li1 from (x0, y0) to (x1, y1), horizontal or vertical, covering both ends; a horizontal
        line may be as tall as a contact's li1, so that it leaves no notch beside one."""
        half = CONTACT // 2
        if y0 == y1:
            self.add("li", rect(min(x0, x1) - half, y0 - height // 2, max(x0, x1) + half, y0 + height // 2), net)
        else:
            self.add("li", rect(x0 - half, min(y0, y1), x0 + half, max(y0, y1)), net)

    def mcon(self, x, y, net):
        self.add("mcon", square(x, y, CONTACT), net)

    def via(self, x, y, net):
        self.add("via", square(x, y, VIA), net)

    def track(self, y, ends, net):
        """A met1 track at y over the given (x, kind) ends, kind 'mcon' or 'via' (also drawn)."""
        left = min(x - (MCON_END if kind == "mcon" else VIA_END) for x, kind in ends)
        right = max(x + (MCON_END if kind == "mcon" else VIA_END) for x, kind in ends)
        self.add("met1", Box(left, y - TRACK // 2, right, y + TRACK // 2), net)
        for x, kind in ends:
            (self.mcon if kind == "mcon" else self.via)(x, y, net)

    def column(self, x, y0, y1, net):
        self.add("met2", Box(x - TRACK // 2, y0 - VIA_END, x + TRACK // 2, y1 + VIA_END), net)

    def stem(self, finger, edge, to_y):
        """Poly from a gate's diffusion edge (the cell's poly reaches past it) to a contact line."""
        half = finger.cell.l // 2
        self.add("poly", rect(finger.x - half, edge, finger.x + half, to_y), finger.gate)

    # parts

    def devices(self):
        for row in self.rows.values():
            for strip in row.strips:
                for finger in strip.fingers:
                    self.cell.instances.append((finger.cell, finger.x, row.y))
                    self.cell.names.append(finger.device)

    def cross_couple(self, lower, upper, gap, side):
        """One end of a group: see the module's docstring."""
        unit_l, unit_u = lower.strips[1], upper.strips[1]
        k = 0 if side < 0 else -1
        end = 0 if side < 0 else len(unit_u.sd) - 1
        xc = unit_u.sd_x(end)
        g_upper, g_lower = unit_u.fingers[k], unit_l.fingers[k]
        c = abs(xc)
        xj = side * (c + gap.j)
        xp = g_lower.x + side * gap.d
        base = lower.top
        y_low, y_pad, y_jog = base + gap.low, base + gap.pad, base + gap.jog
        net_b, net_a = g_upper.gate, g_lower.gate   # the lower end's net, the upper end's net
        assert unit_l.sd[end] == net_b and unit_u.sd[end] == net_a

        # the upper gate down the gap to a contact over the lower row's end
        self.stem(g_upper, upper.bottom, y_jog - JOG // 2)
        self.add("poly", rect(g_upper.x, y_jog - JOG // 2, xj, y_jog + JOG // 2), net_b)
        self.add("poly", rect(xj - JOG // 2, y_low, xj + JOG // 2, y_jog + JOG // 2), net_b)
        self.pad(xj, y_low, net_b)
        self.li_line(xc, base, xc, y_low + CONTACT // 2, net_b)
        self.li_line(xc, y_low, xj, y_low, net_b, 2 * PAD_HALF_Y)

        # the lower gate up to its contact, reached by li1 from the upper row's end
        self.stem(g_lower, lower.top, y_pad)
        self.pad(xp, y_pad, net_a)
        self.li_line(xc, y_pad - CONTACT // 2, xc, upper.bottom, net_a)
        self.li_line(xc, y_pad, xp, y_pad, net_a, 2 * PAD_HALF_Y)

    def crossing(self, lower, upper, gap, e):
        """The two nets of a group from left to right on three met1 tracks, net A (the upper row's
        left end) crossing on met2 at +-e and net B on met2 at the centre line. Net A's track in
        the middle runs beside net B's two tracks, which are as far from it as the gap allows."""
        unit_u, unit_l = upper.strips[1], lower.strips[1]
        a, b = unit_u.sd[0], unit_l.sd[0]
        c = -unit_u.sd_x(0)
        base = lower.top
        y_lo, y_mid, y_hi = (base + t for t in gap.tracks)
        # A: high on the left, low on the right
        # the mcon moves out on a block of li1 that reaches down to the lower gate's contact
        self.add("li", Box(-c - MCON_SHIFT - CONTACT // 2, base + gap.pad - PAD_HALF_Y, -c + CONTACT // 2,
                           y_hi + CONTACT // 2), a)
        self.track(y_hi, [(-c - MCON_SHIFT, "mcon"), (-e, "via")], a)
        self.column(-e, y_mid, y_hi, a)
        self.track(y_mid, [(-e, "via"), (e, "via")], a)
        self.column(e, y_lo, y_mid, a)
        self.track(y_lo, [(c + MCON_SHIFT, "mcon"), (e, "via")], a)
        # B: low on the left, high on the right
        self.track(y_lo, [(-c, "mcon"), (0, "via")], b)
        self.column(0, y_lo, y_hi, b)
        self.track(y_hi, [(0, "via"), (c, "mcon")], b)

    def group(self, lower, upper, gap, e, ends, ring):
        """A matched group: its cross-couple, its crossing, the main columns' stubs to the ends of
        one of its rows, and its dummies."""
        for side in (-1, 1):
            self.cross_couple(lower, upper, gap, side)
        self.crossing(lower, upper, gap, e)
        unit = ends.strips[1]
        last = len(unit.sd) - 1
        self.track(ends.y, [(unit.sd_x(0), "mcon"), (-E, "via")], unit.sd[0])
        self.track(ends.y, [(unit.sd_x(last), "mcon"), (E, "via")], unit.sd[last])
        self.dummies(lower, upper, ring)

    def dummies(self, lower, upper, ring):
        inner = self.cell.rings[ring].inner
        middle = (lower.top + upper.bottom) // 2 // 5 * 5
        for index in (0, 2):
            for row in (lower, upper):
                strip = row.strips[index]
                inside = strip.sd_x(1) if index == 0 else strip.sd_x(0)
                edge = inner.x0 - RING_WIDTH // 2 if index == 0 else inner.x1 + RING_WIDTH // 2
                self.li_line(inside, row.y, edge, row.y, strip.sd[0])
            lo, up = lower.strips[index].fingers[0], upper.strips[index].fingers[0]
            half = lo.cell.l // 2
            self.add("poly", rect(lo.x - half, lower.top, lo.x + half, upper.bottom), lo.gate)
            self.pad(lo.x, middle, lo.gate, li="h", half_x=max(PAD_HALF_X, half))
            edge = inner.x0 - RING_WIDTH // 2 if index == 0 else inner.x1 + RING_WIDTH // 2
            self.li_line(lo.x, middle, edge, middle, lo.gate)

    def bars(self, row, y):
        """One poly bar on each strip's gates, above or below the row, with a contact over each
        contact of the strip that is not a rail; rail contacts run to the ring past the bar."""
        licons = {}
        for strip in row.strips:
            xs = [strip.sd_x(j) for j, net in enumerate(strip.sd) if net not in RAILS]
            gates = [f.x for f in strip.fingers]
            half = max(PAD_HALF_X, max(f.cell.l for f in strip.fingers) // 2)
            net = strip.fingers[0].gate
            self.add("poly", Box(min(xs + gates) - half, y - PAD_HALF_Y, max(xs + gates) + half, y + PAD_HALF_Y), net)
            bottom, top = row.diff(strip)
            for finger in strip.fingers:
                self.stem(finger, top if y > row.y else bottom, y)
            for x in xs:
                self.add("licon", square(x, y, CONTACT), net)
                self.add("li", Box(x - PAD_HALF_Y, y - CONTACT // 2, x + PAD_HALF_Y, y + CONTACT // 2), net)
                self.npc.append(square(x, y, CONTACT + 2 * NPC_MARGIN))
            licons[net] = licons.get(net, []) + xs
        return licons

    def risers(self, row, to_y, rail):
        for strip in row.strips:
            bottom, top = row.diff(strip)
            for j, net in enumerate(strip.sd):
                if net == rail:
                    self.li_line(strip.sd_x(j), top if to_y > row.y else bottom, strip.sd_x(j), to_y, rail)

    def sd_of(self, row, net):
        return [(strip.sd_x(j), strip) for strip in row.strips for j, n in enumerate(strip.sd) if n == net]

    def draw(self):
        rows, rings = self.rows, self.cell.rings
        D, U, T, P, Q, R = (rows[k] for k in "DUTPQR")
        self.devices()

        # the NMOS group; the main columns start at the ends of row U
        self.group(D, U, self.n_gap, E, U, "nmos")
        # s: the two rows' middle contacts joined on li1 by two branches at +-S_BRANCH, so that the
        # crossing's centre column stands over bare field and each latch node's tracks cross s alike
        low, high = D.top + 20 + LI_SPACE + CONTACT // 2, U.bottom - 20 - LI_SPACE - CONTACT // 2
        self.li_line(0, D.top, 0, low, "s")
        self.li_line(0, high, 0, U.bottom, "s")
        for y in (low, high):
            self.li_line(-S_BRANCH, y, S_BRANCH, y, "s")
        for x in (-S_BRANCH, S_BRANCH):
            self.li_line(x, low, x, high, "s")
        self.track(U.y, [(0, "mcon"), (0, "via")], "s")

        # the input gates: BL top left and bottom right, BLB the mirror image
        y_top, y_bottom = U.top + INPUT_PAD, D.bottom - INPUT_PAD
        for row, y, edge in ((U, y_top, U.top), (D, y_bottom, D.bottom)):
            for finger in row.strips[1].fingers[1:3]:
                x = (1 if finger.x > 0 else -1) * max(abs(finger.x), INPUT_X)
                self.stem(finger, edge, y)
                self.pad(x, y, finger.gate)
        x_in = max(abs(U.strips[1].fingers[1].x), INPUT_X)
        self.track(y_top, [(-x_in, "mcon"), (-BL_X, "via")], "BL")
        self.track(y_top, [(x_in, "mcon"), (BL_X, "via")], "BLB")
        y_line = D.bottom + 125
        self.mcon(x_in, y_bottom, "BL")
        self.add("met1", rect(x_in - TRACK // 2, y_bottom - MCON_END, x_in + TRACK // 2, y_line), "BL")
        self.via(-BL_X, y_line, "BL")
        self.add("met1", rect(-BL_X - VIA_END, y_line - TRACK // 2, x_in + TRACK // 2, y_line + TRACK // 2), "BL")
        self.mcon(-x_in, y_bottom, "BLB")
        self.via(-x_in, y_bottom, "BLB")
        self.add("met1", Box(-x_in - VIA_END, y_bottom - TRACK // 2, -x_in + VIA_END, y_bottom + TRACK // 2), "BLB")
        self.add("met2", Box(-x_in - VIA_END, y_bottom - TRACK // 2, BL_X + TRACK // 2, y_bottom + TRACK // 2), "BLB")

        # the tail row: bars on top, rails up to the ring, s down to the matched rows
        n_inner = rings["nmos"].inner
        y_t = T.top + PAD_OFFSET["nfet"]
        licons = self.bars(T, y_t)
        self.risers(T, n_inner.y1 + RING_WIDTH // 2, "VSS")
        s_xs = [x for x, _ in self.sd_of(T, "s")]
        self.track(T.y, [(x, "mcon") for x in s_xs] + [(0, "via")], "s")
        self.column(0, U.y, T.y, "s")
        self.track(y_t, [(x, "mcon") for x in licons["EN"]] + [(-EN_X, "via"), (EN_X, "via")], "EN")
        for net, sign, out in (("qa", -1, "OUT"), ("qb", 1, "OUTB")):
            x = min(licons[net], key=lambda v: abs(v - sign * E))
            self.track(y_t, [(x, "mcon"), (sign * E, "via")], net)
            xs = [x for x, _ in self.sd_of(T, out)]
            self.track(T.y, [(x, "mcon") for x in xs] + [(sign * OUT_X, "via")], out)

        # the PMOS group; the main columns end at the ends of row P
        self.group(P, Q, self.p_gap, P_TWIST, P, "pmos")
        p_inner = rings["pmos"].inner
        unit_q = Q.strips[1]
        self.li_line(unit_q.sd_x(1), Q.top, unit_q.sd_x(1), p_inner.y1 + RING_WIDTH // 2, "VDD")

        # the precharge row: bars below it, rails down to the ring, drains and VDD up to row P on li1
        y_r = R.bottom - PAD_OFFSET["pfet"]
        licons = self.bars(R, y_r)
        self.risers(R, p_inner.y0 - RING_WIDTH // 2, "VDD")
        pre = R.strips[1]
        middle = (R.top + P.bottom) // 2 // 5 * 5
        for j, net in enumerate(pre.sd):
            x_r = pre.sd_x(j)
            x_p = P.strips[1].sd_x(j)
            if P.strips[1].sd[j] != net:
                raise LayoutError(f"internal: precharge contact {net} under {P.strips[1].sd[j]}")
            _, top = R.diff(pre)
            self.li_line(x_r, top, x_r, middle, net)
            self.li_line(x_r, middle, x_p, middle, net)
            self.li_line(x_p, middle, x_p, P.bottom, net)
        for sign in (-1, 1):
            x = min(licons["EN"], key=lambda v: abs(v - sign * EN_X))
            self.track(y_r, [(x, "mcon"), (sign * EN_X, "via")], "EN")
        for net, sign, out in (("qa", -1, "OUT"), ("qb", 1, "OUTB")):
            x = min(licons[net], key=lambda v: abs(v - sign * E))
            self.track(y_r, [(x, "mcon"), (sign * E, "via")], net)
            xs = [x for x, _ in self.sd_of(R, out)]
            self.track(R.y, [(x, "mcon") for x in xs] + [(sign * OUT_X, "via")], out)

        # main columns
        self.column(-E, U.y, P.y, "qa")
        self.column(E, U.y, P.y, "qb")
        self.rings()
        for sign in (-1, 1):
            self.column(sign * EN_X, y_t, y_r, "EN")
        self.column(-OUT_X, T.y, R.y, "OUT")
        self.column(OUT_X, T.y, R.y, "OUTB")
        self.column(-BL_X, y_line, y_top, "BL")
        self.add("met2", Box(BL_X - TRACK // 2, y_bottom - TRACK // 2, BL_X + TRACK // 2, y_top + VIA_END), "BLB")
        self.pins(y_r, y_line, y_top)
        self.merge_npc()
        return self.cell

    def rings(self):
        c = self.cell
        for region, ring in c.rings.items():
            o, i = ring.outer, ring.inner
            sides = [Box(o.x0, o.y0, o.x1, i.y0), Box(o.x0, i.y1, o.x1, o.y1),
                     Box(o.x0, i.y0, i.x0, i.y1), Box(i.x1, i.y0, o.x1, i.y1)]
            for side in sides:
                for layer in ("tap", "li", "met1"):
                    self.add(layer, side, ring.net)
            middle = RING_WIDTH // 2
            clear = 200
            for y in (o.y0 + middle, o.y1 - middle):
                for x in _cuts(i.x0 + clear, i.x1 - clear, 340):
                    self.add("licon", square(x, y, CONTACT), ring.net)
                for x in _cuts(i.x0 + clear, i.x1 - clear, 360):
                    self.add("mcon", square(x, y, CONTACT), ring.net)
            for x in (o.x0 + middle, o.x1 - middle):
                for y in _cuts(i.y0 + clear, i.y1 - clear, 340):
                    self.add("licon", square(x, y, CONTACT), ring.net)
                for y in _cuts(i.y0 + clear, i.y1 - clear, 360):
                    self.add("mcon", square(x, y, CONTACT), ring.net)
            tap_implant = "psdm" if region == "nmos" else "nsdm"
            grown = Box(o.x0 - IMPLANT, o.y0 - IMPLANT, o.x1 + IMPLANT, o.y1 + IMPLANT)
            if region == "nmos":
                grown = Box(grown.x0, grown.y0, grown.x1, c.boundary)
            else:
                grown = Box(grown.x0, c.boundary, grown.x1, grown.y1)
            shrunk = Box(i.x0 + IMPLANT, i.y0 + IMPLANT, i.x1 - IMPLANT, i.y1 - IMPLANT)
            for box in (Box(grown.x0, grown.y0, grown.x1, shrunk.y0), Box(grown.x0, shrunk.y1, grown.x1, grown.y1),
                        Box(grown.x0, shrunk.y0, shrunk.x0, shrunk.y1), Box(shrunk.x1, shrunk.y0, grown.x1, shrunk.y1)):
                self.add(tap_implant, box, ring.net)
            if region == "nmos":
                self.add("nsdm", shrunk, "")
        self.add("nwell", c.well, "VDD")
        self.pmos_implant()

    def pmos_implant(self):
        """psdm over the PMOS rows' diffusion; rows with no gate contacts between them share a band."""
        bands = []
        for name in "PQR":
            row = self.rows[name]
            band = Box(min(s.x0 for s in row.strips) - IMPLANT, row.bottom - IMPLANT,
                       max(s.x0 + s.width for s in row.strips) + IMPLANT, row.top + IMPLANT)
            if bands and band.y0 - bands[-1].y1 < 380:
                bands[-1] = bands[-1].union(band)
            else:
                bands.append(band)
        for band in bands:
            self.add("psdm", band, "")

    def pins(self, y_r, y_line, y_top):
        """Each signal pin on a via of its met2 column, so that the port is a node of its net's
        resistor network in Magic's R and C netlist rather than the end of a stub of under 1 ohm."""
        row = self.rows["R"]
        for net, x, at in (("EN", -EN_X, y_r), ("OUT", -OUT_X, row.y), ("OUTB", OUT_X, row.y),
                           ("BL", -BL_X, y_line), ("BLB", BL_X, y_top)):
            self.add("met2_pin", Box(x - TRACK // 2, at - VIA_END, x + TRACK // 2, at + VIA_END), net)
            self.cell.labels.append(("met2_label", net, x, at))
        for region, ring in self.cell.rings.items():
            o = ring.outer
            y0, y1 = (o.y1 - RING_WIDTH, o.y1) if region == "pmos" else (o.y0, o.y0 + RING_WIDTH)
            self.add("met1_pin", Box(o.x0, y0, o.x1, y1), ring.net)
            self.cell.labels.append(("met1_label", ring.net, 0, (y0 + y1) // 2))

    def merge_npc(self):
        boxes = list(self.npc)
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    dx = max(0, max(a.x0, b.x0) - min(a.x1, b.x1))
                    dy = max(0, max(a.y0, b.y0) - min(a.y1, b.y1))
                    if dx * dx + dy * dy < NPC_SPACE * NPC_SPACE:
                        boxes[i] = a.union(b)
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        for box in boxes:
            self.add("npc", box, "")


def _cuts(start, end, pitch, size=CONTACT):
    length = end - start
    count = (length - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch
    first = start + (length - used) // 2
    first -= first % 5
    return [first + k * pitch for k in range(count)]


def draw(design):
    cell, n_gap, p_gap = stack(design)
    return Drawer(cell, n_gap, p_gap).draw()


SPACE = {"poly": POLY_SPACE, "li": LI_SPACE, "met1": MET_SPACE, "met2": MET_SPACE}


def device_shapes(cell):
    """Gate poly and contact li1 of the device cells, with their nets, for the clash check."""
    shapes = []
    for row in cell.rows.values():
        for strip in row.strips:
            for finger in strip.fingers:
                c = finger.cell
                shapes.append(Shape("poly", Box(finger.x - c.l // 2, row.y - c.w // 2 - GATE_EXTENSION,
                                                finger.x + c.l // 2, row.y + c.w // 2 + GATE_EXTENSION), finger.gate))
            bottom, top = row.diff(strip)
            for j, net in enumerate(strip.sd):
                x = strip.sd_x(j)
                shapes.append(Shape("li", Box(x - CONTACT // 2, bottom - 20, x + CONTACT // 2, top + 20), net))
    return shapes


def clashes(cell):
    """Pairs of shapes of two nets on one layer that touch or stand closer than the layer's spacing."""
    found = []
    shapes = [s for s in cell.shapes + device_shapes(cell) if s.layer in SPACE and s.net]
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in by_layer.items():
        space = SPACE[layer]
        items.sort(key=lambda s: s.box.x0)
        for i, a in enumerate(items):
            for b in items[i + 1:]:
                if b.box.x0 >= a.box.x1 + space:
                    break
                if a.net == b.net:
                    continue
                dx = max(0, max(a.box.x0, b.box.x0) - min(a.box.x1, b.box.x1))
                dy = max(0, max(a.box.y0, b.box.y0) - min(a.box.y1, b.box.y1))
                if dx * dx + dy * dy < space * space:
                    found.append((layer, a.net, a.box, b.net, b.box))
    return found
