from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from parma.errors import ParmaError

# The check keeps its own layer numbers rather than those of parma.layout.build, so that a wrong
# number in the writer shows as a failure instead of being read back the same way.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "li1": (67, 20), "met1": (68, 20),
    "met1_label": (68, 5), "nsdm": (93, 44), "psdm": (94, 20),
}
RING_LAYERS = ("tap", "li1", "met1")
MATCHED = ("input_a", "input_b", "latch_na", "latch_nb")
DEVICE_PROPERTY = 1
NET = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"


class RingError(ParmaError):
    pass


@dataclass(frozen=True, eq=False)
class Finger:
    device: str
    x: float            # instance origin in um
    y: float
    extent: object      # diffusion as a klayout Region

    def __str__(self):
        return f"{self.device} at ({self.x:.3f}, {self.y:.3f}) um"


def read(path, cell):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise RingError(f"{path}: no such GDS file") from None
    except OSError as error:
        raise RingError(f"{path}: cannot read the GDS file: {error}") from None
    if header != GDS_HEADER:
        raise RingError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        # klayout's messages can run over several lines
        raise RingError(f"{path}: not a readable GDS file: {' '.join(str(error).split())}") from None
    if not layout.has_cell(cell):
        raise RingError(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)


def fingers(layout, top):
    """Every placement of a matched device in the top cell, with its diffusion in the top cell's coordinates."""
    diffusion = layout.layer(*LAYERS["diff"])
    found = []
    for instance in top.each_inst():
        device = instance.property(DEVICE_PROPERTY)
        if device not in MATCHED:
            continue
        shapes = db.Region(instance.cell.begin_shapes_rec(diffusion))
        for trans in instance.cell_inst.each_cplx_trans():
            origin = trans.disp
            found.append(Finger(device, origin.x * layout.dbu, origin.y * layout.dbu, shapes.transformed(trans)))
    return found


def loops(layout, top, layer):
    """The merged polygons of a layer that have holes, each as a Region."""
    # corners that only touch are kept apart, because they do not close a ring
    merged = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged(True, 0)
    return [db.Region(polygon) for polygon in merged.each() if polygon.holes()]


def encloses(loop, extent):
    return (extent - loop.holes()).is_empty() and extent.interacting(loop).is_empty()


def faults(layout, top, layer, loop):
    """What is wrong with a loop that encloses the devices, apart from the devices it leaves out."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    found = []
    if layer == "tap":
        if not (loop - region("psdm")).is_empty():
            found.append("the guard ring's tap is not all covered by psdm, so it is not P+")
        if not (loop & region("nsdm")).is_empty():
            found.append("the guard ring's tap is partly covered by nsdm")
        if not (loop & region("nwell")).is_empty():
            found.append("the guard ring's tap lies partly in nwell")
    elif layer == "met1":
        texts = db.Texts(top.begin_shapes_rec(layout.layer(*LAYERS["met1_label"])))
        if texts.with_text(NET, False).interacting(loop).is_empty():
            found.append(f"the guard ring's met1 carries no {NET} label")
    return found


def names(found, every):
    """A device by its name where every finger of it is in the group, otherwise each finger by its origin."""
    parts = []
    for device in MATCHED:
        missing = [finger for finger in found if finger.device == device]
        if not missing:
            continue
        if len(missing) == sum(1 for finger in every if finger.device == device):
            parts.append(device)
        else:
            parts.extend(str(finger) for finger in missing)
    return ", ".join(parts)


def series(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def check(path, cell):
    """The number of matched device placements and the findings against the VSS guard ring."""
    layout, top = read(path, cell)
    every = fingers(layout, top)
    if not every:
        return 0, [f"no instance in {cell} carries one of {', '.join(MATCHED)} as GDS property {DEVICE_PROPERTY}"]

    findings = [f"{finger} has no diffusion" for finger in every if finger.extent.is_empty()]
    drawn = [finger for finger in every if not finger.extent.is_empty()]
    if not drawn:
        return len(every), findings

    # on each layer the loop around the most devices, and among those one without faults
    left = {}
    for layer in RING_LAYERS:
        best, inside, problems = None, [], []
        for loop in loops(layout, top, layer):
            enclosed = [finger for finger in drawn if encloses(loop, finger.extent)]
            wrong = faults(layout, top, layer, loop)
            if best is None or (len(enclosed), -len(wrong)) > (len(inside), -len(problems)):
                best, inside, problems = loop, enclosed, wrong
        if not inside:
            left.setdefault(("outside", tuple(drawn)), []).append(layer)
            continue
        findings.extend(problems)
        missing = [finger for finger in drawn if finger not in inside]
        touching = tuple(finger for finger in missing if (finger.extent - best.hulls()).is_empty())
        outside = tuple(finger for finger in missing if finger not in touching)
        for kind, group in (("touching", touching), ("outside", outside)):
            if group:
                left.setdefault((kind, group), []).append(layer)

    for (kind, group), layers in left.items():
        if kind == "touching":
            findings.append(f"the guard ring on {series(layers)} touches {names(group, every)}")
        else:
            findings.append(f"no closed guard ring on {series(layers)} around {names(group, every)}")
    return len(every), findings
