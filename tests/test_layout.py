from pathlib import Path

import klayout.db as db
import pytest

from parma import cli, design
from parma.layout import build, magic
from parma.layout.geometry import DeviceCell
from parma.layout.place import TRACK_PITCH
from parma.layout.route import PAIRS, trunk_ys

ROOT = Path(__file__).resolve().parent.parent
ALL_MINIMUM = ROOT / "tests" / "cases" / "all_minimum.toml"
SIZING = ROOT / "designs" / "sense_amp.toml"


def area_um2(box):
    return box.width * box.height / 1e6


def test_all_minimum_box_before_routing():
    before, after = build.boxes(design.load(ALL_MINIMUM))
    assert area_um2(before) <= 45.0
    assert area_um2(after) >= area_um2(before)


# the second layout's target; the first layout's routing channels take the all-minimum sizing from
# 44.7 um2 placed to 62.6 um2 routed
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the routing channels of the first layout give 62.6 um2; the second layout is not drawn yet"))
def test_all_minimum_box_after_routing():
    _, after = build.boxes(design.load(ALL_MINIMUM))
    assert area_um2(after) <= 30.0


@pytest.mark.parametrize("path", [ALL_MINIMUM, SIZING])
def test_model_box_equals_drawn_box(path, tmp_path):
    out = tmp_path / "sense_amp.gds"
    assert cli.main(["layout", "--design", str(path), "--out", str(out), "--workdir", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    drawn = layout.cell("sense_amp").bbox()
    _, model = build.boxes(design.load(path))
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == (model.x0, model.y0, model.x1, model.y1)


def test_geometry_model_matches_magic_cells(tmp_path):
    cells = [DeviceCell("nfet", 1000, 500, True, False), DeviceCell("pfet", 840, 150, False, True),
             DeviceCell("nfet", 420, 150, True, True, 360), DeviceCell("pfet", 1500, 1200, True, False)]
    layout = db.Layout()
    layout.read(str(magic.draw(cells, tmp_path)))
    diffusion = layout.layer(65, 20)
    for cell in cells:
        drawn = layout.cell(cell.name)
        box = drawn.bbox()
        model = cell.bbox()
        assert (box.left, box.bottom, box.right, box.top) == (model.x0, model.y0, model.x1, model.y1), cell.name
        assert drawn.bbox_per_layer(diffusion).center().y == cell.gate_y, cell.name


@pytest.mark.parametrize("text", [None, "cell = \"sense_amp\"\n[device.input_a\nw = 1\n"])
def test_bad_design_writes_nothing(text, tmp_path, capsys):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds" / "sense_amp.gds"
    status = cli.main(["layout", "--design", str(path), "--out", str(out), "--workdir", str(tmp_path / "work")])
    message = capsys.readouterr().err.strip()
    assert status != 0
    assert message.startswith("parma: error:") and "\n" not in message
    assert not out.exists()


def test_missing_magic_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "sense_amp.gds"
    status = cli.main(["layout", "--design", str(ALL_MINIMUM), "--out", str(out), "--workdir", str(tmp_path)])
    assert status != 0
    assert "magic" in capsys.readouterr().err
    assert not out.exists()


def wiring(plan, net):
    """Met1 length, met2 length, mcon count and via count of one net's routing, in nm."""
    inner = plan.after.rings["nmos"].inner.x1
    segments = [s for s in plan.routing.segments if s.net == net]
    trunks = [t for t in plan.routing.trunks if t.net == net]
    met1 = sum(s.extent(inner)[1] - s.extent(inner)[0] for s in segments)
    met2 = 0
    for trunk in trunks:
        low, high = trunk_ys(trunk, plan.rows, plan.after)
        met2 += (plan.after.box.y1 if trunk.to_top else high) - low
    kinds = [kind for s in segments for _, kind in set(s.items)]
    return met1, met2, kinds.count("mcon"), kinds.count("via")


@pytest.mark.parametrize("path", [ALL_MINIMUM, SIZING])
def test_cell_is_its_own_mirror_image(path):
    plan = build.plan(design.load(path))
    placed = sorted((cell.name, x, y) for cell, x, y in plan.instances)
    assert placed == sorted((cell.name, -x, y) for cell, x, y in plan.instances)
    blocks = sum(1 for trunk in plan.routing.trunks if trunk.core) // 4
    for a, b in PAIRS:
        met1, met2, mcons, vias = wiring(plan, a)
        if a == "qa":
            # qb takes the middle tracks of each block of facing rows, one pitch further from both rows
            met2 += 2 * blocks * TRACK_PITCH
        assert wiring(plan, b) == (met1, met2, mcons, vias), (a, b)
