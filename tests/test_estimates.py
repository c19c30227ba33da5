import re

import pytest

from parma import design, estimates, netlist, sim
from parma.equations import EquationError
from parma.errors import SimError
from parma.estimates import EstimateError

ROOT = sim.ROOT
CORNER = sim.Corner("tt", 1.98)
TOLERANCE = 0.35

# equation (2) ends at a split of VDD/2 between the latch outputs, so the delay bench is read there
# as well as at OUT, and the buffers stay out of both sides
LATCH_SPLIT = """\
let split_pos = v(xdut.qb) - v(xdut.qa)
let split_neg = v(xdut.qa) - v(xdut.qb)
meas tran latch_pos trig v(en) val=$&half rise=1 targ split_pos val=$&half rise=1
meas tran latch_neg trig v(en) val=$&half rise=2 targ split_neg val=$&half rise=1
let latch_pos_ps = latch_pos * 1e12
let latch_neg_ps = latch_neg * 1e12
print latch_pos_ps latch_neg_ps
"""


@pytest.fixture(scope="module")
def sizing():
    return design.load(ROOT / "designs" / "sense_amp.toml")


@pytest.fixture(scope="module")
def estimate(sizing, tmp_path_factory):
    return estimates.estimate(sizing, CORNER, folder=tmp_path_factory.mktemp("estimate"))


@pytest.fixture(scope="module")
def delay_run(sizing, tmp_path_factory):
    bench = (ROOT / "benches" / "delay.sp").read_text()
    # the first transient holds the read after idle of OUT and the back-to-back read of OUTB
    bench, count = re.subn(r"^destroy all\n", lambda match: LATCH_SPLIT + match[0], bench, count=1,
                           flags=re.MULTILINE)
    assert count == 1, "the delay bench no longer ends its first transient with destroy all"
    return sim.run(bench, netlist.render(sizing), CORNER, ["delay_pos_ps", "latch_pos_ps", "latch_neg_ps"],
                   name="delay", folder=tmp_path_factory.mktemp("delay"))


@pytest.fixture(scope="module")
def energy_run(sizing, tmp_path_factory):
    bench = (ROOT / "benches" / "energy.sp").read_text()
    return sim.run(bench, netlist.render(sizing), CORNER, ["energy_fj", "pin_fj"], name="energy",
                   folder=tmp_path_factory.mktemp("energy"))


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "equation (2) gives 64 ps against 124 ps (latch_pos) and 118 ps (latch_neg) at tt_1v98. The outputs "
    "fall by |V_THP| 54 ps after EN, not 23 ps, because the tail first pulls the common source and the "
    "series nodes down from 1.5 V. The regeneration from the split left then (about 70 mV, as the "
    "equation has it) takes 68 ps, not 41 ps, with a time constant of about 24 ps against "
    "C_L / g_m,eff = 15 ps at the balance point (0.87 V), while the outputs resolve between 1.4 V and 0.9 V"))
def test_delay(estimate, delay_run):
    predicted = estimate.delay * 1e12
    for name in ("latch_pos_ps", "latch_neg_ps"):
        measured = delay_run[name]
        assert abs(predicted / measured - 1) <= TOLERANCE, f"{predicted:.1f} ps against {name} = {measured:.1f} ps"


@pytest.mark.ngspice
def test_energy(estimate, energy_run):
    predicted = estimate.bench_energy * 1e15
    measured = energy_run["energy_fj"]
    assert abs(predicted / measured - 1) <= TOLERANCE, (
        f"{predicted:.1f} fJ ({estimate.energy * 1e15:.1f} fJ from equations (3) to (5), "
        f"{estimate.buffer_energy * 1e15:.1f} fJ buffer) against {measured:.1f} fJ")


@pytest.mark.ngspice
def test_clock_term_against_the_enable_pin(estimate, energy_run):
    # the clock term of equation (4) is the charge into the EN pin, which the energy bench prints apart
    predicted = estimate.clock_energy * 1e15
    measured = energy_run["pin_fj"]
    assert abs(predicted / measured - 1) <= 0.30, f"{predicted:.2f} fJ against {measured:.2f} fJ into EN"


@pytest.mark.ngspice
def test_ngspice_error(sizing, tmp_path, monkeypatch):
    cells = netlist.render(sizing)
    broken = cells.replace("Xtail_0 s EN VSS VSS sky130_fd_pr__nfet_01v8", "Xtail_0 s EN VSS VSS nfet_unknown")
    monkeypatch.setattr(netlist, "render", lambda _: broken)
    with pytest.raises(SimError, match="estimate at tt 1.98 V 27 C: ngspice error"):
        estimates.estimate(sizing, CORNER, folder=tmp_path)


def synthetic(cells, **voltages):
    """Figures for every vector of the estimate deck: 1 fF for each capacitance, 100 uA, 1 mS and
    0.5 V for each current, g_m and threshold, and each state's outputs where that state puts them."""
    levels = {"precharged": (1.98, 1.98), "start": (1.98, 1.98), "metastable": (0.9, 0.9), "decided": (0.0, 1.98)}
    figures = {}
    for name in re.findall(r"^let (\S+) =", estimates.bench(cells, CORNER), re.MULTILINE):
        state, kind, rest = name.split("_", 2)
        if kind == "v":
            figures[name] = (voltages.get(name, levels[state][rest == "qb"]),)
        else:
            figures[name] = ({"id": 1e-4, "gm": 1e-3, "vth": -0.5}.get(rest, 1e-15),)
    return figures


def test_output_capacitance_counts_every_terminal(sizing):
    cells = netlist.render(sizing)
    estimate = estimates.extract(synthetic(cells), cells, CORNER)
    # on qa: 7 gates (latch_nb, latch_pb, buffer_na, buffer_pa) of 4 terms and 5 drains
    # (latch_na, latch_pa, precharge_a) of 3 terms
    assert estimate.c_load * 1e15 == pytest.approx(43, rel=1e-9)
    assert estimate.c_p * 1e15 == pytest.approx(43, rel=1e-9)
    # x nodes: 4 x (input drain + latch NMOS source) of 3 terms; s: 4 input sources and 2 tail drains
    assert estimate.c_x * 1e15 == pytest.approx(4 * 6 + 18, rel=1e-9)
    # EN: 2 tail and 2 precharge gates of 4 terms
    assert estimate.c_clock * 1e15 == pytest.approx(16, rel=1e-9)
    # OUT: 3 buffer drains of 3 terms and the 10 fF load
    assert estimate.c_output * 1e15 == pytest.approx(19, rel=1e-9)
    assert estimate.vt_p == pytest.approx(0.5, rel=1e-9)
    assert estimate.i_tail * 1e6 == pytest.approx(200, rel=1e-9)
    assert estimate.beta_input * 1e3 == pytest.approx((2e-3) ** 2 / (2 * 2e-4) * 1e3, rel=1e-9)


def test_bench_energy_by_hand(sizing):
    # (2 x 43 + 42 + 16 + 19) fF x 1.98 V^2 = 163 fF x 3.9204 V^2 = 639.0 fJ
    cells = netlist.render(sizing)
    estimate = estimates.extract(synthetic(cells), cells, CORNER)
    assert estimate.bench_energy * 1e15 == pytest.approx(639.0, abs=0.1)
    assert estimate.clock_energy * 1e15 == pytest.approx(16 * 1.98 ** 2, rel=1e-9)


def test_clock_capacitance_in_the_conducting_state(sizing):
    # gate terms of 5 fF on the tail when decided and 3 fF on the precharge devices when precharged, 1 fF
    # elsewhere: 2 x 4 x 5 + 2 x 4 x 3 = 64 fF, where the mean of the two states gives 40 fF and the
    # states exchanged 16 fF
    cells = netlist.render(sizing)
    figures = synthetic(cells)
    chosen = {"Xtail_": "decided", "Xprecharge_": "precharged"}
    for index, device in enumerate(estimates.devices(cells, "xdut.")):
        for prefix, state in chosen.items():
            if device.name.startswith(prefix):
                for parameter in estimates.TERMINALS["gate"]:
                    figures[estimates.vector(state, index, parameter)] = (5e-15 if prefix == "Xtail_" else 3e-15,)
    estimate = estimates.extract(figures, cells, CORNER)
    assert estimate.c_clock * 1e15 == pytest.approx(64, rel=1e-9)


def test_missing_vector(sizing):
    cells = netlist.render(sizing)
    figures = synthetic(cells)
    index = next(index for index, device in enumerate(estimates.devices(cells, "xdut."))
                 if device.name == "Xlatch_pa_1")
    del figures[estimates.vector("metastable", index, "gm")]
    with pytest.raises(EstimateError, match=r"printed metastable_\d+_gm \(gm of m.xdut.xlatch_pa_1.* 0 times"):
        estimates.extract(figures, cells, CORNER)


def test_state_not_reached(sizing):
    cells = netlist.render(sizing)
    figures = synthetic(cells, decided_v_qa=1.2)
    with pytest.raises(EstimateError, match="qa is at 1.2 V in the decided state, not below 10 % of VDD"):
        estimates.extract(figures, cells, CORNER)


def test_no_tail_current(sizing):
    cells = netlist.render(sizing)
    figures = synthetic(cells)
    for index, device in enumerate(estimates.devices(cells, "xdut.")):
        if device.name.startswith("Xtail_"):
            figures[estimates.vector("start", index, "id")] = (0.0,)
    estimate = estimates.extract(figures, cells, CORNER)
    with pytest.raises(EquationError, match="i_tail = 0.0 must be a positive number"):
        estimate.delay


def test_cell_without_devices():
    with pytest.raises(EstimateError, match="no nfet_01v8 or pfet_01v8 instance"):
        estimates.extract({}, ".subckt sense_amp BL BLB EN OUT OUTB VDD VSS\n.ends sense_amp\n", CORNER)


# the fixture and the operating points

def test_bitlines_at_the_common_mode_of_the_benches(sizing):
    # the delay and energy benches hold one bitline at VDD and the other 50 mV below
    deck = estimates.bench(netlist.render(sizing), CORNER)
    levels = re.findall(r"^Vblb? blb? 0 (\S+)$", deck, re.MULTILINE)
    assert [float(level) for level in levels] == [pytest.approx(1.955, abs=1e-9)] * 2


def test_fixture_is_that_of_the_benches(sizing):
    deck = estimates.bench(netlist.render(sizing), CORNER)
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    assert fixture in deck
    for name in ("delay", "energy", "offset", "balance"):
        assert ".include $ROOT/benches/fixture.sp" in (ROOT / "benches" / f"{name}.sp").read_text()
    assert estimates.fixture()[1] * 1e15 == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("Vdd vdd 0 {vdd}\n", "no single load"),
    ("Cout out 0 ten\n", "no single load"),
    ("Cout out 0 10f\nCout out 0 20f\n", "no single load"),
])
def test_bad_fixture_refused(sizing, tmp_path, text, message):
    path = tmp_path / "fixture.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(EstimateError, match=message):
        estimates.bench(netlist.render(sizing), CORNER, path)


def volts_of(state, node, fraction):
    return {f"{state}_v_{node}": fraction * CORNER.vdd}


@pytest.mark.parametrize("state, node, fraction, holds", [
    ("decided", "qa", 0.099, True),
    ("decided", "qa", 0.101, False),
    ("metastable", "qa", 0.101, True),
    ("metastable", "qa", 0.099, False),
    ("metastable", "qa", 0.899, True),
    ("metastable", "qa", 0.901, False),
    ("decided", "qb", 0.901, True),
    ("decided", "qb", 0.899, False),
    ("precharged", "qa", 0.899, False),
])
def test_state_voltage_just_inside_and_past_its_limit(sizing, state, node, fraction, holds):
    cells = netlist.render(sizing)
    figures = synthetic(cells, **volts_of(state, node, fraction))
    if holds:
        estimates.extract(figures, cells, CORNER)
    else:
        with pytest.raises(EstimateError, match=f"{node} is at .* in the {state} state"):
            estimates.extract(figures, cells, CORNER)


@pytest.mark.parametrize("state, node, level", [("decided", "qa", 0.1), ("metastable", "qa", 0.1),
                                                ("metastable", "qa", 0.9), ("decided", "qb", 0.9)])
def test_state_voltage_exactly_at_its_limit_fails(sizing, state, node, level):
    cells = netlist.render(sizing)
    figures = synthetic(cells, **{f"{state}_v_{node}": level * CORNER.vdd})
    with pytest.raises(EstimateError, match=f"{node} is at .* in the {state} state"):
        estimates.extract(figures, cells, CORNER)
