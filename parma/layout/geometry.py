from dataclasses import dataclass

from parma.errors import ParmaError

# lengths are integer nanometres, which is also the database unit of the GDS
DRAW_GRID = 10

SD_LENGTH = 290          # gate edge to the next gate edge, or to the end of the diffusion
SD_CONTACT = 145         # gate edge to the centre of a diffusion contact
PAD_OFFSET = {"nfet": 275, "pfet": 320}   # diffusion edge to the centre of a gate contact
GATE_EXTENSION = 130     # poly beyond the diffusion where there is no gate contact
CONTACT = 170
CUT_PITCH = 340
POLY_ENCLOSURE = 80
LI_BEYOND_DIFF = 20
IMPLANT = 125
WELL = 180
NPC = 100


class LayoutError(ParmaError):
    pass


def nm(value_um):
    return int(round(value_um * 1000))


def check_drawable(name, w, l):
    for key, value in (("w", w), ("l", l)):
        if nm(value) % DRAW_GRID:
            raise LayoutError(f"device {name}: {key} = {value:g} um is off the 10 nm grid that "
                              f"the layout generator draws on (half of it lands between grid points)")


def _round_away(value2):
    # value2 is twice a length in nm; the generator moves by half of it, rounded away from zero to 5 nm
    half = value2 / 2
    step = 5
    magnitude = abs(half) / step
    rounded = int(magnitude) + (1 if magnitude - int(magnitude) >= 0.5 else 0)
    return (rounded * step) if half >= 0 else -(rounded * step)


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def union(boxes):
    result = None
    for box in boxes:
        result = box if result is None else result.union(box)
    return result


@dataclass(frozen=True)
class DeviceCell:
    """One finger as the kit's generator draws it, with guard 0 and no vias."""
    kind: str      # nfet or pfet
    w: int
    l: int
    topc: bool
    botc: bool
    gate_to_pad: int = 0   # diffusion edge to gate contact centre; 0 takes the kit's value

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def name(self):
        contacts = ("t" if self.topc else "") + ("b" if self.botc else "") or "n"
        stretched = f"_g{self.gate_to_pad}" if self.gate_to_pad else ""
        return f"parma_{self.kind}_w{self.w}_l{self.l}_{contacts}{stretched}"

    @property
    def pad_offset(self):
        return self.gate_to_pad or PAD_OFFSET[self.kind]

    def _reach(self, contacted):
        # poly reach beyond the gate centre line in y, as the generator measures its extent
        return self.w // 2 + (self.pad_offset + CONTACT // 2 + POLY_ENCLOSURE if contacted else GATE_EXTENSION)

    @property
    def gate_y(self):
        """Gate centre relative to the cell origin: the generator centres the cell on its extent."""
        return -_round_away(self._reach(self.topc) - self._reach(self.botc))

    @property
    def half_pitch(self):
        return self.l // 2 + SD_LENGTH // 2

    def diff(self):
        """Diffusion relative to the gate centre."""
        reach = self.l // 2 + SD_LENGTH
        return Box(-reach, -self.w // 2, reach, self.w // 2)

    def pad_y(self, side):
        """Centre of the gate contact on side 'top' or 'bottom', relative to the gate centre."""
        offset = self.w // 2 + self.pad_offset
        return offset if side == "top" else -offset

    def pad_half_width(self):
        return max(self.l - 2 * POLY_ENCLOSURE, CONTACT) // 2 + POLY_ENCLOSURE

    def pad_cuts(self):
        length = max(self.l - 2 * POLY_ENCLOSURE, CONTACT)
        return max(1, (length + CONTACT) // CUT_PITCH)

    def sd_li(self):
        """y range of the li1 strip on each diffusion contact, relative to the gate centre."""
        return (-self.w // 2 - LI_BEYOND_DIFF, self.w // 2 + LI_BEYOND_DIFF)

    def extent(self):
        """Bounding box of every layer the generator writes, relative to the gate centre."""
        diff = self.diff()
        boxes = [diff, Box(diff.x0 - IMPLANT, diff.y0 - IMPLANT, diff.x1 + IMPLANT, diff.y1 + IMPLANT)]
        top = self.w // 2 + GATE_EXTENSION
        bottom = -top
        cuts = self.pad_cuts()
        npc_half = (cuts * CUT_PITCH - CONTACT) // 2 + NPC
        for side, wanted in (("top", self.topc), ("bottom", self.botc)):
            if not wanted:
                continue
            centre = self.pad_y(side)
            half = CONTACT // 2 + NPC
            boxes.append(Box(-npc_half, centre - half, npc_half, centre + half))
            reach = CONTACT // 2 + POLY_ENCLOSURE
            boxes.append(Box(-self.pad_half_width(), centre - reach, self.pad_half_width(), centre + reach))
        boxes.append(Box(-self.l // 2, bottom, self.l // 2, top))
        if self.kind == "pfet":
            up = self.w // 2 + (self.pad_offset if self.topc else GATE_EXTENSION)
            down = self.w // 2 + (self.pad_offset if self.botc else GATE_EXTENSION)
            boxes.append(Box(diff.x0 - WELL, -down - WELL, diff.x1 + WELL, up + WELL))
        return union(boxes)

    def bbox(self):
        """Bounding box relative to the cell origin, as in the written GDS."""
        return self.extent().moved(0, self.gate_y)
