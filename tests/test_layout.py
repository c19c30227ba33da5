from pathlib import Path

import klayout.db as db
import pytest

from parma import cli, design
from parma.layout import build, cell, magic
from parma.layout.geometry import Box, DeviceCell, LayoutError

ROOT = Path(__file__).resolve().parent.parent
LEAST = ROOT / "tests" / "cases" / "least_layout.toml"
ALL_MINIMUM = ROOT / "tests" / "cases" / "all_minimum.toml"
SIZING = ROOT / "designs" / "sense_amp.toml"
EXCHANGE = {"qa": "qb", "qb": "qa", "OUT": "OUTB", "OUTB": "OUT", "BL": "BLB", "BLB": "BL"}


def area_um2(box):
    return box.width * box.height / 1e6


def exchanged(name):
    for a, b in (("_a", "_b"), ("_na", "_nb"), ("_pa", "_pb")):
        if name.endswith(a):
            return name[: -len(a)] + b
        if name.endswith(b):
            return name[: -len(b)] + a
    return name


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "58.0 um2 (5.42 x 10.70 um): the pad bands, the two cross-couple gaps of 1.42 and 1.46 um and the "
    "dummies on their own diffusion take more than the design review's bound of 45 um2"))
def test_least_box_before_wiring():
    placed, _ = build.boxes(design.load(LEAST))
    assert area_um2(placed) <= 45.0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "58.0 um2 against the second layout's bound of 30 um2; the wiring runs over the devices and "
    "adds nothing to the box, so the miss is the placement's"))
def test_least_box_after_wiring():
    placed, whole = build.boxes(design.load(LEAST))
    assert whole == placed
    assert area_um2(whole) <= 30.0


@pytest.mark.xfail(strict=True, raises=LayoutError, reason=(
    "the layout draws the input, latch NMOS and latch PMOS pairs with two fingers only, one in each "
    "row of the group; one finger a device, as in tests/cases/all_minimum.toml, or four are refused"))
@pytest.mark.parametrize("fingers", [1, 4])
def test_other_finger_counts_drawn(fingers):
    sizing = design.load(LEAST)
    devices = dict(sizing.devices)
    for name in ("input_a", "input_b", "latch_na", "latch_nb"):
        devices[name] = design.Device(name, devices[name].model, devices[name].w, devices[name].l, fingers)
    build.plan(design.Design(sizing.cell, sizing.origin, devices, sizing.source))


def test_input_and_latch_widths_must_agree():
    sizing = design.load(SIZING)
    devices = dict(sizing.devices)
    for name in ("input_a", "input_b"):
        devices[name] = design.Device(name, devices[name].model, 1.0, devices[name].l, devices[name].nf)
    with pytest.raises(LayoutError, match="one finger width"):
        build.plan(design.Design(sizing.cell, sizing.origin, devices, sizing.source))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The GDS that parma layout writes for a sizing, drawn once for the module."""
    layouts = {}

    def write(path):
        if path not in layouts:
            folder = tmp_path_factory.mktemp("layout")
            out = folder / "sense_amp.gds"
            assert cli.main(["layout", "--design", str(path), "--out", str(out), "--workdir", str(folder)]) == 0
            layouts[path] = db.Layout()
            layouts[path].read(str(out))
        return layouts[path]

    return write


@pytest.mark.parametrize("path", [LEAST, SIZING])
def test_model_box_equals_drawn_box(path, written):
    drawn = written(path).cell("sense_amp").bbox()
    _, model = build.boxes(design.load(path))
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == (model.x0, model.y0, model.x1, model.y1)


def test_geometry_model_matches_magic_cells(tmp_path):
    cells = [DeviceCell("nfet", 1000, 500, True, False), DeviceCell("pfet", 840, 150, False, True),
             DeviceCell("nfet", 420, 150, True, True, 360), DeviceCell("pfet", 1500, 1200, True, False),
             DeviceCell("nfet", 2550, 200, False, False), DeviceCell("pfet", 420, 150, False, False)]
    layout = db.Layout()
    layout.read(str(magic.draw(cells, tmp_path)))
    diffusion = layout.layer(65, 20)
    for one in cells:
        drawn = layout.cell(one.name)
        box = drawn.bbox()
        model = one.bbox()
        assert (box.left, box.bottom, box.right, box.top) == (model.x0, model.y0, model.x1, model.y1), one.name
        assert drawn.bbox_per_layer(diffusion).center().y == one.gate_y, one.name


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
    status = cli.main(["layout", "--design", str(LEAST), "--out", str(out), "--workdir", str(tmp_path)])
    assert status != 0
    assert "magic" in capsys.readouterr().err
    assert not out.exists()


def mirrored(shape):
    b = shape.box
    return shape.layer, (-b.x1, b.y0, -b.x0, b.y1), EXCHANGE.get(shape.net, shape.net)


def crossing_bands(plan):
    """The y ranges of the two crossings of the latch nodes, where qa and qb are drawn unalike."""
    rows = plan.rows
    bands = []
    for lower, upper in ((rows["D"], rows["U"]), (rows["P"], rows["Q"])):
        bands.append((lower.top, upper.bottom))
    return bands


@pytest.mark.parametrize("path", [LEAST, SIZING])
def test_cell_is_its_own_mirror_image(path):
    plan = build.plan(design.load(path))
    placed = sorted((one.name, x, y, exchanged(name)) for (one, x, y), name in zip(plan.instances, plan.names))
    assert placed == sorted((one.name, -x, y, name) for (one, x, y), name in zip(plan.instances, plan.names))
    bands = crossing_bands(plan)

    def outside(shape):
        return not any(lo < shape.box.y1 and shape.box.y0 < hi for lo, hi in bands)

    for layer in ("poly", "li", "licon", "mcon", "met1", "via", "met2"):
        latch = [s for s in plan.shapes if s.layer == layer and s.net in ("qa", "qb") and outside(s)]
        assert sorted(mirrored(s) for s in latch) == sorted((s.layer, (s.box.x0, s.box.y0, s.box.x1, s.box.y1),
                                                              s.net) for s in latch), layer


@pytest.mark.parametrize("path", [LEAST, SIZING])
def test_each_latch_node_crosses_once(path):
    """qa takes the met2 pair of the NMOS crossing and qb that of the PMOS crossing, so that neither
    latch node carries both."""
    plan = build.plan(design.load(path))
    (n_lo, n_hi), (p_lo, p_hi) = crossing_bands(plan)
    columns = {}
    for shape in plan.shapes:
        if shape.layer == "met2" and shape.net in ("qa", "qb"):
            for name, (lo, hi) in (("nmos", (n_lo, n_hi)), ("pmos", (p_lo, p_hi))):
                if lo <= shape.box.y0 and shape.box.y1 <= hi:
                    columns.setdefault((name, shape.net), []).append(shape.box)
    assert len(columns[("nmos", "qa")]) == 2 and len(columns[("nmos", "qb")]) == 1
    assert len(columns[("pmos", "qb")]) == 2 and len(columns[("pmos", "qa")]) == 1


def planted(gap, net="qb", layer="met1"):
    """The least sizing's plan with a qa box and a box of another net gap nm above it, clear of the cell."""
    plan = cell.draw(design.load(LEAST))
    plan.add(layer, Box(100000, 0, 101000, 260), "qa")
    plan.add(layer, Box(100000, 260 + gap, 101000, 520 + gap), net)
    return plan


def test_clash_check_passes_the_drawn_layouts():
    for path in (LEAST, SIZING):
        assert cell.clashes(cell.draw(design.load(path))) == []


@pytest.mark.parametrize("gap, clash", [(cell.MET_SPACE - 1, True), (cell.MET_SPACE, False)])
def test_clash_check_at_the_metal_spacing(gap, clash):
    found = cell.clashes(planted(gap))
    assert bool(found) == clash
    if clash:
        assert {found[0][1], found[0][3]} == {"qa", "qb"}


def test_clash_check_lets_a_net_touch_itself():
    assert cell.clashes(planted(0, net="qa")) == []


def test_clash_check_sees_a_short():
    found = cell.clashes(planted(-10))
    assert found and found[0][0] == "met1"


def test_plan_refuses_a_clash(monkeypatch):
    original = cell.Drawer.draw

    def draw(self):
        result = original(self)
        track = next(s for s in result.shapes if s.layer == "met1" and s.net == "qa")
        result.add("met1", track.box, "qb")
        return result

    monkeypatch.setattr(cell.Drawer, "draw", draw)
    with pytest.raises(LayoutError, match="qa and qb stand too close on met1|qb and qa stand too close on met1"):
        build.plan(design.load(LEAST))


NPC_ENCLOSURE = 100      # npc around a poly contact, kit rule licon.15
NPC_SPACE = 270          # npc to npc, kit rule npc.2
PLACED = ("nwell", "diff", "tap", "nsdm", "psdm")


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return result


def covered(box, cover):
    return (db.Region(box) - cover).is_empty()


def flat(layout, name):
    top = layout.cell("sense_amp")
    return db.Region(top.begin_shapes_rec(layout.layer(*build.LAYERS[name])))


def ring_faults(shapes, net, implant):
    """Cuts of a ring's net beyond the field that its tap encloses must stand on the ring: a licon in
    its tap and li1, an mcon in its tap, li1 and met1."""
    def drawn(layer):
        return region(s.box for s in shapes if s.layer == layer and s.net == net)

    tap = drawn("tap").merged()
    bands = list(tap.each())
    if len(bands) != 1 or bands[0].holes() != 1:
        return [f"the {net} tap is not one closed ring"]
    faults = []
    if not (tap - region(s.box for s in shapes if s.layer == implant)).is_empty():
        faults.append(f"the {net} ring's tap reaches out of {implant}")
    field = db.Region(db.Polygon(list(bands[0].each_point_hole(0))))
    for layer, covers in (("licon", ("tap", "li")), ("mcon", ("tap", "li", "met1"))):
        cuts = [db.Box(s.box.x0, s.box.y0, s.box.x1, s.box.y1) for s in shapes if s.layer == layer and s.net == net]
        cuts = [cut for cut in cuts if not covered(cut, field)]
        if not cuts:
            faults.append(f"no {layer} on the {net} ring")
        for name in covers:
            cover = drawn(name)
            faults += [f"{net} {layer} {cut} off the ring's {name}" for cut in cuts if not covered(cut, cover)]
    return faults


def gap_squared(a, b):
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return dx * dx + dy * dy


def chains(boxes, space):
    """Groups of boxes in which each box stands closer than space to another of its group."""
    groups = []
    for box in boxes:
        linked = [g for g in groups if any(gap_squared(box, other) < space * space for other in g)]
        groups = [g for g in groups if not any(g is other for other in linked)]
        groups.append([box] + [b for g in linked for b in g])
    return groups


def npc_faults(contacts, npc):
    """Every poly contact lies in npc with the kit's enclosure, and every npc polygon covers enclosed
    contacts that link up through gaps under the npc spacing, and reaches less than one npc spacing
    past them. A wider enclosure is legal, but npc a full spacing past its contacts covers field that
    no contact needs."""
    if not contacts:
        return ["no poly contacts"]
    enclosed = [c.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE) for c in contacts]
    faults = [f"poly contact {c} lacks npc" for c, e in zip(contacts, enclosed) if not covered(e, npc)]
    for polygon in npc.merged().each():
        served = [e for e in enclosed if polygon.inside(e.center())]
        if not served:
            faults.append(f"npc {polygon} covers no poly contact")
            continue
        reach = db.Box()
        for box in served:
            reach += box
        if not polygon.bbox().inside(reach.enlarged(NPC_SPACE - 1, NPC_SPACE - 1)):
            faults.append(f"npc {polygon} reaches past its contacts {reach}")
        if len(chains(served, NPC_SPACE)) > 1:
            faults.append(f"npc {polygon} joins contacts {NPC_SPACE} nm or more apart")
    return faults


@pytest.mark.parametrize("path", [LEAST, SIZING])
@pytest.mark.parametrize("net, implant", [("VSS", "psdm"), ("VDD", "nsdm")])
def test_ring_cuts_stand_on_their_ring(path, net, implant):
    assert ring_faults(build.plan(design.load(path)).shapes, net, implant) == []


@pytest.mark.parametrize("shift, fault", [(0, False), (1, True)])
@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_ring_check_at_the_ring_edge(layer, shift, fault):
    plan = cell.draw(design.load(LEAST))
    tap = region(s.box for s in plan.shapes if s.layer == "tap" and s.net == "VSS").bbox()
    plan.add(layer, Box(-85, tap.bottom - shift, 85, tap.bottom + 170 - shift), "VSS")
    assert bool(ring_faults(plan.shapes, "VSS", "psdm")) == fault


@pytest.mark.parametrize("removed", [1, 4])
def test_ring_check_needs_a_closed_ring(removed):
    plan = cell.draw(design.load(LEAST))
    sides = [s for s in plan.shapes if s.layer == "tap" and s.net == "VSS"]
    for side in sides[:removed]:
        plan.shapes.remove(side)
    assert ring_faults(plan.shapes, "VSS", "psdm") == ["the VSS tap is not one closed ring"]


def test_ring_check_sees_the_wrong_implant():
    plan = cell.draw(design.load(LEAST))
    assert ring_faults(plan.shapes, "VSS", "nsdm") == ["the VSS ring's tap reaches out of nsdm"]


@pytest.mark.parametrize("path", [LEAST, SIZING])
def test_box_before_routing_holds_the_placed_shapes(path, written, capsys):
    """The box before routing is the union of the device cells and of the well, tap and implants
    beside them, read from the written GDS."""
    layout = written(path)
    top = layout.cell("sense_amp")
    placed = db.Box()
    for instance in top.each_inst():
        placed += instance.bbox()
    for name in PLACED:
        placed += db.Region(top.shapes(layout.layer(*build.LAYERS[name]))).bbox()
    model, _ = build.boxes(design.load(path))
    assert (placed.left, placed.bottom, placed.right, placed.top) == (model.x0, model.y0, model.x1, model.y1)

    capsys.readouterr()
    assert cli.main(["area", "--design", str(path)]) == 0
    before = capsys.readouterr().out.splitlines()[0]
    assert before.startswith(f"before routing: {placed.width() / 1000:.3f} x {placed.height() / 1000:.3f} um ")


@pytest.mark.parametrize("path", [LEAST, SIZING])
def test_npc_covers_just_the_gate_contacts(path, written):
    layout = written(path)
    contacts = [p.bbox() for p in flat(layout, "licon").overlapping(flat(layout, "poly")).each()]
    assert npc_faults(contacts, flat(layout, "npc")) == []


def pair(gap):
    """Two poly contacts whose enclosed boxes stand gap nm apart."""
    return [db.Box(0, 0, 170, 170), db.Box(370 + gap, 0, 540 + gap, 170)]


@pytest.mark.parametrize("gap, fault", [(NPC_SPACE - 1, False), (NPC_SPACE, True)])
def test_npc_check_at_the_npc_spacing(gap, fault):
    contacts = pair(gap)
    npc = db.Region(db.Box(-100, -100, 640 + gap, 270))
    assert bool(npc_faults(contacts, npc)) == fault


def test_npc_check_lets_distant_contacts_have_own_boxes():
    contacts = pair(NPC_SPACE)
    npc = db.Region()
    for contact in contacts:
        npc.insert(contact.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE))
    assert npc_faults(contacts, npc) == []


@pytest.mark.parametrize("margin, fault", [(NPC_ENCLOSURE - 1, True), (NPC_ENCLOSURE, False),
                                           (NPC_ENCLOSURE + NPC_SPACE - 1, False),
                                           (NPC_ENCLOSURE + NPC_SPACE, True)])
def test_npc_check_at_the_enclosure(margin, fault):
    contact = db.Box(0, 0, 170, 170)
    npc = db.Region(db.Box(-margin, -NPC_ENCLOSURE, 170 + NPC_ENCLOSURE, 170 + NPC_ENCLOSURE))
    assert bool(npc_faults([contact], npc)) == fault


@pytest.mark.parametrize("contacts, npc", [([], db.Region(db.Box(0, 0, 370, 370))),
                                           ([db.Box(0, 0, 170, 170)], db.Region()),
                                           ([db.Box(0, 0, 170, 170)], db.Region(db.Box(2000, 0, 2370, 370)))])
def test_npc_check_refuses_missing_shapes(contacts, npc):
    assert npc_faults(contacts, npc)
