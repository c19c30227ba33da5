import random
from pathlib import Path

import klayout.db as db
import pytest

from parma import cli

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "sense_amp.toml"
CELL = "sense_amp"
SLIT = 5
RING = {"tap": (65, 44), "li1": (67, 20), "met1": (68, 20)}
DIFF, PSDM, NSDM = (65, 20), (94, 20), (93, 44)
LABEL, PIN = (68, 5), (68, 16)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    out = folder / "sense_amp.gds"
    assert cli.main(["layout", "--design", str(SIZING), "--out", str(out), "--workdir", str(folder)]) == 0
    return out


def check(capsys, path, cell=CELL):
    status = cli.main(["check-ring", "--gds", str(path), "--cell", cell])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.strip()


def edited(gds, tmp_path, edit):
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.cell(CELL))
    out = tmp_path / "edited.gds"
    layout.write(str(out))
    return out


def redraw(layout, top, layer, region):
    shapes = top.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def vss_pin(layout, top):
    """The met1 pin box of the VSS ring, which covers its bottom side."""
    label = next(text for text in db.Texts(top.shapes(layout.layer(*LABEL))).each() if text.string == "VSS")
    pins = db.Region(top.shapes(layout.layer(*PIN)))
    return next(box.bbox() for box in pins.each() if box.bbox().contains(label.bbox().center()))


def fails(status, lines):
    return status == 1 and lines and all(line.startswith("check-ring: FAIL: ") for line in lines)


def test_built_layout_passes(gds, capsys):
    status, lines, _ = check(capsys, gds)
    assert status == 0
    assert lines == ["check-ring: closed VSS guard ring of tap, li1 and met1 around 8 matched devices"]


@pytest.mark.parametrize("layer", RING)
def test_slit_opens_ring(gds, tmp_path, capsys, layer):
    def cut(layout, top):
        side = vss_pin(layout, top)
        x = side.left + 1000
        slit = db.Region(db.Box(x, side.bottom, x + SLIT, side.top))
        redraw(layout, top, RING[layer], db.Region(top.shapes(layout.layer(*RING[layer]))) - slit)

    status, lines, _ = check(capsys, edited(gds, tmp_path, cut))
    assert fails(status, lines)
    assert any(f"no closed guard ring on {layer} " in line for line in lines)


def test_device_outside_ring(gds, tmp_path, capsys):
    def move(layout, top):
        instance = next(i for i in top.each_inst() if i.property(1) == "latch_na")
        instance.transform(db.Trans(top.bbox().right + 2000, 0))

    status, lines, _ = check(capsys, edited(gds, tmp_path, move))
    assert fails(status, lines)
    assert len(lines) == 1
    assert "no closed guard ring" in lines[0] and "latch_na at (" in lines[0]


def test_ring_touching_device(gds, tmp_path, capsys):
    def extend(layout, top):
        # the finger of the lower row, whose input gate faces the bottom side of the ring
        instance = min((i for i in top.each_inst() if i.property(1) == "input_a"), key=lambda i: i.trans.disp.y)
        diffusion = instance.cell.bbox_per_layer(layout.layer(*DIFF)).transformed(instance.trans)
        x = diffusion.center().x
        spur = db.Box(x - 85, vss_pin(layout, top).top, x + 85, diffusion.bottom)
        top.shapes(layout.layer(*RING["li1"])).insert(spur)

    status, lines, _ = check(capsys, edited(gds, tmp_path, extend))
    assert fails(status, lines)
    assert len(lines) == 1
    assert "the guard ring on li1 touches input_a at (" in lines[0]


def test_ring_on_n_tap(gds, tmp_path, capsys):
    def swap(layout, top):
        psdm, nsdm = (db.Region(top.shapes(layout.layer(*layer))) for layer in (PSDM, NSDM))
        redraw(layout, top, PSDM, nsdm)
        redraw(layout, top, NSDM, psdm)

    status, lines, _ = check(capsys, edited(gds, tmp_path, swap))
    assert fails(status, lines)
    assert any("not P+" in line for line in lines)


def test_ring_without_label(gds, tmp_path, capsys):
    def relabel(layout, top):
        shapes = top.shapes(layout.layer(*LABEL))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "VSS":
                shape.text_string = "GND"

    status, lines, _ = check(capsys, edited(gds, tmp_path, relabel))
    assert fails(status, lines)
    assert lines == ["check-ring: FAIL: the guard ring's met1 carries no VSS label"]


def test_no_matched_devices(gds, tmp_path, capsys):
    def strip(layout, top):
        for instance in list(top.each_inst()):
            instance.prop_id = 0

    status, lines, _ = check(capsys, edited(gds, tmp_path, strip))
    assert fails(status, lines)


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "no cell"])
def test_unreadable_gds(gds, tmp_path, capsys, case):
    path, cell = tmp_path / "sense_amp.gds", CELL
    if case == "garbled":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif case == "truncated":
        path.write_bytes(gds.read_bytes()[:2000])
    elif case == "no cell":
        path, cell = gds, "no_such_cell"

    status, lines, err = check(capsys, path, cell)
    assert status == 2
    assert lines == []
    assert err.startswith("parma: error:") and "\n" not in err
