import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from parma import design as design_module
from parma.netlist import PORTS
from parma.layout import magic
from parma.layout.geometry import CONTACT, IMPLANT, Box, LayoutError, union
from parma.layout.place import NPC_SPACE, RING_WIDTH, TRACK_WIDTH, build_rows, stack
from parma.layout.route import RAILS, TRUNK_END, TRUNK_WIDTH, pair_trunks, route, trunk_ys

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
}
VIA = 150
DEVICE_PROPERTY = 1
LICON_PITCH = 340
IMPLANT_SPACE = 380
MCON_PITCH = 360
PIN_LENGTH = 400
CORNER_CLEARANCE = 200


@dataclass
class Plan:
    design: object
    rows: list
    before: object       # placement with no routing channels
    after: object        # placement with the channels that the router needs
    routing: object
    shapes: dict         # layer to list of Box
    labels: list         # (layer, text, x, y)
    instances: list      # (DeviceCell, x, y) of the cell origin
    names: list          # design device of each instance, or "dummy"

    def box(self):
        boxes = [self.after.box]
        for layer, items in self.shapes.items():
            boxes.extend(items)
        boxes.extend(cell.bbox().moved(x, y) for cell, x, y in self.instances)
        return union(boxes)


def _rect(x0, y0, x1, y1):
    return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _square(x, y, size):
    return Box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def _cuts(start, end, pitch, size=CONTACT):
    """Centres of cuts of one size along [start, end], centred, at least one pitch apart."""
    length = end - start
    count = (length - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch
    first = start + (length - used) // 2
    first -= first % 5
    return [first + k * pitch for k in range(count)]


class Drawer:
    def __init__(self, rows, placement, routing):
        self.rows = rows
        self.placement = placement
        self.routing = routing
        self.shapes = {}
        self.labels = []
        self.instances = []
        self.names = []

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def track_y(self, segment):
        row = self.rows[segment.row]
        return row.y + row.track_y(segment.band, segment.track)

    def draw(self):
        self.devices()
        self.rings()
        self.pads()
        self.ties()
        self.wires()
        return self

    def devices(self):
        for row in self.rows:
            for strip in row.strips:
                gate = row.y + row.gate_y(strip)
                for finger in strip.fingers:
                    self.instances.append((finger.cell, finger.x, gate - finger.cell.gate_y))
                    self.names.append(finger.device)

    def rings(self):
        p = self.placement
        for region, ring in p.rings.items():
            o, i = ring.outer, ring.inner
            sides = [Box(o.x0, o.y0, o.x1, i.y0), Box(o.x0, i.y1, o.x1, o.y1),
                     Box(o.x0, i.y0, i.x0, i.y1), Box(i.x1, i.y0, o.x1, i.y1)]
            for side in sides:
                for layer in ("tap", "li", "met1"):
                    self.add(layer, side)
            # cuts along the straight parts only, clear of the corners
            middle = RING_WIDTH // 2
            for y in (o.y0 + middle, o.y1 - middle):
                for x in _cuts(i.x0 + CORNER_CLEARANCE, i.x1 - CORNER_CLEARANCE, LICON_PITCH):
                    self.add("licon", _square(x, y, CONTACT))
                for x in _cuts(i.x0 + CORNER_CLEARANCE, i.x1 - CORNER_CLEARANCE, MCON_PITCH):
                    self.add("mcon", _square(x, y, CONTACT))
            for x in (o.x0 + middle, o.x1 - middle):
                for y in _cuts(i.y0 + CORNER_CLEARANCE, i.y1 - CORNER_CLEARANCE, LICON_PITCH):
                    self.add("licon", _square(x, y, CONTACT))
                for y in _cuts(i.y0 + CORNER_CLEARANCE, i.y1 - CORNER_CLEARANCE, MCON_PITCH):
                    self.add("mcon", _square(x, y, CONTACT))

            # tap implant around the ring and device implant inside it, meeting edge to edge
            tap_implant, device_implant = ("psdm", "nsdm") if region == "nmos" else ("nsdm", "psdm")
            grown = Box(o.x0 - IMPLANT, o.y0 - IMPLANT, o.x1 + IMPLANT, o.y1 + IMPLANT)
            if o.y1 < p.boundary:
                grown = Box(grown.x0, grown.y0, grown.x1, p.boundary)
            else:
                grown = Box(grown.x0, p.boundary, grown.x1, grown.y1)
            shrunk = Box(i.x0 + IMPLANT, i.y0 + IMPLANT, i.x1 - IMPLANT, i.y1 - IMPLANT)
            self.add(tap_implant, Box(grown.x0, grown.y0, grown.x1, shrunk.y0))
            self.add(tap_implant, Box(grown.x0, shrunk.y1, grown.x1, grown.y1))
            self.add(tap_implant, Box(grown.x0, shrunk.y0, shrunk.x0, shrunk.y1))
            self.add(tap_implant, Box(shrunk.x1, shrunk.y0, grown.x1, shrunk.y1))
            if region == "nmos":
                self.add(device_implant, shrunk)
            else:
                self.pmos_implant()
        self.add("nwell", p.well)

    def pmos_implant(self):
        """psdm over the PMOS rows' diffusion, so that no gate contact lies in it.

        Two rows with no gate contacts between them share one band, because their diffusions stand
        closer than two bands may.
        """
        bands = []
        for row in self.rows:
            if row.kind != "pfet":
                continue
            left = min(s.x0 for s in row.strips) - IMPLANT
            right = max(s.x0 + s.width for s in row.strips) + IMPLANT
            bottom = row.y + min(row.diff_y(s)[0] for s in row.strips) - IMPLANT
            top = row.y + max(row.diff_y(s)[1] for s in row.strips) + IMPLANT
            band = Box(left, bottom, right, top)
            if bands:
                lower, lower_row = bands[-1]
                if band.y0 - lower.y1 < IMPLANT_SPACE:
                    pads_between = any(f.side == "top" for f in lower_row.fingers) or \
                        any(f.side == "bottom" for f in row.fingers)
                    if pads_between:
                        raise LayoutError("the PMOS rows stand too close for their implants")
                    bands[-1] = (lower.union(band), row)
                    continue
            bands.append((band, row))
        for band, _ in bands:
            self.add("psdm", band)

    def pads(self):
        """npc over each line of gate contacts, and poly and li1 between touching contacts of one net."""
        for row in self.rows:
            for side in ("top", "bottom"):
                # one npc box for each strip, merged with the next where the two would stand too close
                spans = []
                for strip in row.strips:
                    fingers = [f for f in strip.fingers if f.side == side]
                    if not fingers:
                        continue
                    span = [min(f.x - self._npc_half(f) for f in fingers),
                            max(f.x + self._npc_half(f) for f in fingers)]
                    if spans and span[0] - spans[-1][1] < NPC_SPACE:
                        spans[-1][1] = span[1]
                    else:
                        spans.append(span)
                y = row.y + row.pad_line(side)
                half = CONTACT // 2 + 100
                for left, right in spans:
                    self.add("npc", Box(left, y - half, right, y + half))
            for strip in row.strips:
                y_gate = row.y
                for a, b in zip(strip.fingers, strip.fingers[1:]):
                    if a.side != b.side or a.gate != b.gate:
                        continue
                    gap = (b.x - b.cell.pad_half_width()) - (a.x + a.cell.pad_half_width())
                    if gap >= 210:
                        continue
                    y = y_gate + row.pad_line(a.side)
                    self.add("poly", Box(a.x, y - CONTACT // 2 - 80, b.x, y + CONTACT // 2 + 80))
                    self.add("li", Box(a.x, y - CONTACT // 2, b.x, y + CONTACT // 2))

    @staticmethod
    def _npc_half(finger):
        cuts = finger.cell.pad_cuts()
        return (cuts * LICON_PITCH - CONTACT) // 2 + 100

    def ties(self):
        inner = self.placement.rings["nmos"].inner.x1
        for r, strip, kind in self.routing.ties:
            row = self.rows[r]
            if kind == "bridge":
                left, right = strip
                spans = [row.diff_y(s) for s in strip]
                middle = row.y + (max(s[0] for s in spans) + min(s[1] for s in spans)) // 2
                x0, x1 = left.sd_x(len(left.sd) - 1) - CONTACT // 2, right.sd_x(0) + CONTACT // 2
                self.add("li", _rect(x0, middle - CONTACT // 2, x1, middle + CONTACT // 2))
                continue
            bottom, top = row.diff_y(strip)
            bottom += row.y
            top += row.y
            middle = (bottom + top) // 2
            li_half = CONTACT // 2
            if kind in ("left", "right"):
                outer = strip.sd_x(0) if kind == "left" else strip.sd_x(len(strip.sd) - 1)
            else:
                finger = strip.fingers[kind]
                pad = row.y + row.pad_line(finger.side)
                xs = [strip.sd_x(kind), strip.sd_x(kind + 1)]
                for x in xs:
                    self.add("li", _rect(x - li_half, middle, x + li_half, pad))
                self.add("li", _rect(xs[0] - li_half, pad - li_half, xs[1] + li_half, pad + li_half))
                outer = xs[0] if finger.x < 0 else xs[1]
            edge = -inner - RING_WIDTH // 2 if outer < 0 else inner + RING_WIDTH // 2
            self.add("li", _rect(outer, middle - li_half, edge, middle + li_half))

    def wires(self):
        inner = self.placement.rings["nmos"].inner.x1
        for segment in self.routing.segments:
            y = self.track_y(segment)
            left, right = segment.extent(inner)
            self.add("met1", Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))
            for x, kind in segment.items:
                if kind == "mcon":
                    self.add("mcon", _square(x, y, CONTACT))
                elif kind == "via":
                    self.add("via", _square(x, y, VIA))
            for pin in segment.pins:
                if pin.is_gate:
                    pad = self.rows[pin.row].y + self.rows[pin.row].pad_line(pin.band)
                    if pad != y:
                        self.add("li", _rect(pin.x - CONTACT // 2, pad, pin.x + CONTACT // 2, y)
                                 .union(_square(pin.x, y, CONTACT)))

        top = self.placement.box.y1
        pair_trunks(self.routing, self.rows, self.placement)
        for trunk in self.routing.trunks:
            if trunk.ring:
                region, side = trunk.ring
                o = self.placement.rings[region].outer
                y = o.y0 + RING_WIDTH // 2 if side == "bottom" else o.y1 - RING_WIDTH // 2
                self.add("via", _square(trunk.x, y, VIA))
            low, high = trunk_ys(trunk, self.rows, self.placement)
            low, high = low - TRUNK_END, high + TRUNK_END
            if trunk.to_top:
                high = top
            half = TRUNK_WIDTH // 2
            self.add("met2", Box(trunk.x - half, low, trunk.x + half, high))
            if trunk.net not in PORTS or trunk.net in RAILS:
                continue
            if trunk.to_top:
                pin = Box(trunk.x - half, high - PIN_LENGTH, trunk.x + half, high)
            else:
                pin = Box(trunk.x - half, high - 2 * TRUNK_END, trunk.x + half, high)
            self.add("met2_pin", pin)
            self.labels.append(("met2_label", trunk.net, (pin.x0 + pin.x1) // 2, (pin.y0 + pin.y1) // 2))

        for region, ring in self.placement.rings.items():
            o = ring.outer
            y0, y1 = (o.y0, o.y0 + RING_WIDTH) if region == "pmos" else (o.y1 - RING_WIDTH, o.y1)
            self.add("met1_pin", Box(o.x0, y0, o.x1, y1))
            self.labels.append(("met1_label", ring.net, 0, (y0 + y1) // 2))


def plan(design):
    """Placement and routing of a sizing, with no drawing and no Magic."""
    rows = build_rows(design)
    before = stack(rows)
    routing = route(rows)
    after = stack(rows, routing.extra)
    drawer = Drawer(rows, after, routing).draw()
    return Plan(design, rows, before, after, routing, drawer.shapes, drawer.labels, drawer.instances,
                drawer.names)


def boxes(design):
    """Bounding boxes in um before and after routing."""
    result = plan(design)
    return result.before.box, result.box()


def _write_gds(result, devices_gds, out_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(devices_gds))
    top_name = result.design.cell
    if layout.has_cell(top_name):
        raise LayoutError(f"the device cells already hold a cell named {top_name}")
    top = layout.create_cell(top_name)

    for cell, x, y in result.instances:
        if not layout.has_cell(cell.name):
            raise LayoutError(f"magic wrote no cell {cell.name}")
    for cell in {c for c, _, _ in result.instances}:
        drawn = layout.cell(cell.name).bbox()
        model = cell.bbox()
        if (drawn.left, drawn.bottom, drawn.right, drawn.top) != (model.x0, model.y0, model.x1, model.y1):
            raise LayoutError(f"cell {cell.name} from magic does not match the geometry model: "
                              f"{drawn} against {model}")
    # each instance carries its device name as GDS property 1, which the ring check reads
    for (cell, x, y), name in zip(result.instances, result.names):
        properties = layout.properties_id([(DEVICE_PROPERTY, name)])
        top.insert(db.CellInstArray(layout.cell(cell.name).cell_index(), db.Trans(x, y)), properties)

    for name, items in result.shapes.items():
        layer = layout.layer(*LAYERS[name])
        region = db.Region()
        for box in items:
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        top.shapes(layer).insert(region.merged())
    for name, text, x, y in result.labels:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))

    container = layout.cell("parma_devices")
    if container is not None:
        layout.delete_cell(container.cell_index())

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".gds")
    os.close(handle)
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(temporary, options)
        check = db.Layout()
        check.read(temporary)
        drawn = check.cell(top_name).bbox()
        box = result.box()
        if (drawn.left, drawn.bottom, drawn.right, drawn.top) != (box.x0, box.y0, box.x1, box.y1):
            raise LayoutError(f"drawn box {drawn} differs from the placer's box {box}")
        # mkstemp makes the file private; the sign-off tools read it
        os.chmod(temporary, 0o644)
        os.replace(temporary, out_path)
    except BaseException:
        os.unlink(temporary)
        raise
    return layout


def build(design_path, out_path, workdir="build/layout"):
    design = design_module.load(design_path)
    result = plan(design)
    cells = sorted({cell for cell, _, _ in result.instances}, key=lambda c: c.name)
    devices_gds = magic.draw(cells, workdir)
    _write_gds(result, devices_gds, out_path)
    return result
