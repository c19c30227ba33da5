import os
import tempfile
from pathlib import Path

from parma import design as design_module
from parma.layout import cell as cell_module
from parma.layout import magic
from parma.layout.geometry import LayoutError

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
}
DEVICE_PROPERTY = 1


def plan(design):
    """Placement and wiring of a sizing, with no drawing and no Magic; refuses two nets that clash."""
    result = cell_module.draw(design)
    found = cell_module.clashes(result)
    if found:
        layer, a, box_a, b, box_b = found[0]
        raise LayoutError(f"layout: {a} and {b} stand too close on {layer} at {box_a} and {box_b} "
                          f"({len(found)} such pairs)")
    result.design = design
    return result


def boxes(design):
    """Bounding boxes in nm of the devices, rings and well alone, and of the whole cell."""
    result = plan(design)
    return result.placed_box(), result.box()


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

    regions = {}
    for shape in result.shapes:
        box = shape.box
        regions.setdefault(shape.layer, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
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
