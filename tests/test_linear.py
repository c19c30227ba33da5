import math

import numpy as np
import pytest

from parma import equations, linear
from parma.equations import Mismatch, Stack
from parma.linear import Circuit, Device, LinearError, Trajectory

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"


def figures(points, **values):
    table = {name: np.zeros(points) for name in linear.PARAMETERS}
    for name, value in values.items():
        table[name] = np.broadcast_to(np.asarray(value, dtype=float), (points,)).copy()
    return table


def trajectory(times, voltages, devices):
    times = np.asarray(times, dtype=float)
    return Trajectory(times, {net: np.broadcast_to(np.asarray(value, dtype=float), times.shape).copy()
                              for net, value in voltages.items()}, devices)


def pair_matrix(one, other, value):
    matrix = np.zeros((4, 4))
    matrix[one, one] = matrix[other, other] = value
    matrix[one, other] = matrix[other, one] = -value
    return matrix


# device stamps

def test_channel_rows():
    device = Device("M1", NMOS, "d", "g", "s", "b")
    conductance, _ = linear.stamps(device, figures(3, gm=1e-3, gds=1e-4, gmbs=2e-4))

    # drain row in mS: gds, gm, -(gm + gds + gmbs), gmbs; the source row is its negative
    for k in range(3):
        assert conductance[k, 0] * 1e3 == pytest.approx([0.1, 1.0, -1.3, 0.2], rel=1e-12)
        assert conductance[k, 2] * 1e3 == pytest.approx([-0.1, -1.0, 1.3, -0.2], rel=1e-12)
        assert not conductance[k, 1].any()
        assert not conductance[k, 3].any()


def test_overlap_gate_source():
    device = Device("M1", NMOS, "d", "g", "s", "b")
    _, capacitance = linear.stamps(device, figures(3, cgso=1.5e-15))

    # rows and columns d, g, s, b in fF
    expected = [[0.0, 0.0, 0.0, 0.0],
                [0.0, 1.5, -1.5, 0.0],
                [0.0, -1.5, 1.5, 0.0],
                [0.0, 0.0, 0.0, 0.0]]
    for k in range(3):
        assert capacitance[k] * 1e15 == pytest.approx(np.array(expected), abs=1e-9)


@pytest.mark.parametrize("name, one, other", [("cgdo", 1, 0), ("capbd", 3, 0), ("capbs", 3, 2)])
def test_two_terminal_capacitors(name, one, other):
    device = Device("M1", NMOS, "d", "g", "s", "b")
    _, capacitance = linear.stamps(device, figures(3, **{name: 0.7e-15}))
    assert capacitance[2] * 1e15 == pytest.approx(pair_matrix(one, other, 0.7), abs=1e-9)


@pytest.mark.parametrize("name, one, other", [("gbd", 3, 0), ("gbs", 3, 2)])
def test_junction_conductances(name, one, other):
    device = Device("M1", NMOS, "d", "g", "s", "b")
    conductance, _ = linear.stamps(device, figures(3, **{name: 2e-6}))
    assert conductance[1] * 1e6 == pytest.approx(pair_matrix(one, other, 2.0), abs=1e-9)


def test_first_point_takes_second_point_capacitances():
    device = Device("M1", NMOS, "d", "g", "s", "b")
    # cXY = (4 row + column + 1) fF at the second point, twice that at the third, none at the operating point
    values = {f"c{a}{b}": np.array([0.0, 1.0, 2.0]) * (4 * row + column + 1) * 1e-15
              for row, a in enumerate("dgsb") for column, b in enumerate("dgsb")}
    _, capacitance = linear.stamps(device, figures(3, **values))

    assert capacitance[1, 0, 1] * 1e15 == pytest.approx(2.0, rel=1e-12)  # cdg
    assert capacitance[1, 1, 0] * 1e15 == pytest.approx(5.0, rel=1e-12)  # cgd
    assert capacitance[2, 3, 3] * 1e15 == pytest.approx(32.0, rel=1e-12)  # cbb at the third point
    assert capacitance[0] * 1e15 == pytest.approx(capacitance[1] * 1e15, abs=1e-9)
    assert capacitance[0, 3, 3] * 1e15 == pytest.approx(16.0, rel=1e-12)


def test_first_point_takes_second_point_junctions():
    device = Device("M1", NMOS, "d", "g", "s", "b")
    # as ngspice gives them: junctions 0 at the operating point, overlaps at every point
    _, capacitance = linear.stamps(device, figures(3, capbd=[0.0, 0.14e-15, 0.14e-15], capbs=[0.0, 0.24e-15, 0.24e-15],
                                                   cgso=0.25e-15, cgdo=0.25e-15))
    assert capacitance[0] * 1e15 == pytest.approx(capacitance[1] * 1e15, abs=1e-9)


def test_missing_figure_is_named():
    device = Device("M1", NMOS, "d", "g", "s", "b")
    table = figures(3)
    del table["cgdo"]
    with pytest.raises(LinearError, match="cgdo of M1"):
        linear.stamps(device, table)


def test_channel_current_sign():
    table = figures(3, id=10e-6)
    assert linear.channel_current(Device("MN", NMOS, "d", "g", "s", "b"), table) * 1e6 == pytest.approx(10.0, rel=1e-12)
    assert linear.channel_current(Device("MP", PMOS, "d", "g", "s", "b"), table) * 1e6 == pytest.approx(-10.0, rel=1e-12)


# one net: a conductance to a fixed net and a capacitor

G = 1e-4
C = 10e-15


def rc_circuit(times):
    device = Device("MR", NMOS, "x", "g", "0", "0")
    points = len(times)
    return Circuit([device], trajectory(times, {"x": 0.9, "g": 0.0, "0": 0.0}, {"MR": figures(points, gds=G)}),
                   ["g", "0"], [("x", C)])


def test_rc_step_against_closed_form():
    conductance = G + linear.GMIN
    tau = C / conductance
    times = np.linspace(0, 5 * tau, 5001)
    step = times[1] - times[0]
    circuit = rc_circuit(times)
    current, charge = circuit.empty()
    current[1:, 0] = 1e-6
    deviation = circuit.respond([(current, charge)])[:, 0, 0]

    # 1 uA / 0.1 mS = 10 mV final; backward Euler decays by 1 / (1 + h / tau) a step where exp(-h / tau) is
    # exact, so the error peaks near t = tau at about (h / tau) / (2e) = 0.18 h / tau of 10 mV, 1.8 uV here
    closed = -1e-6 / conductance * (1 - np.exp(-times / tau))
    tolerance = 0.25 * step / tau * 1e-6 / conductance
    assert deviation[0] == 0
    assert deviation * 1e3 == pytest.approx(closed * 1e3, abs=tolerance * 1e3)
    assert deviation[-1] * 1e3 == pytest.approx(-10.0 * (1 - math.exp(-5)), rel=1e-3)


def test_dc_start():
    times = np.linspace(0, 1e-9, 11)
    circuit = rc_circuit(times)
    current, charge = circuit.empty()
    current[:, 0] = 1e-6
    deviation = circuit.respond([(current, charge)])[:, 0, 0]

    # -1 uA / 0.1 mS from the first point on
    assert deviation * 1e3 == pytest.approx(np.full(11, -10.0), rel=1e-6)


# two-sided stack of constant figures: input finger from x to the tail, latch NMOS from q to x, q held
# by a conductance to VDD

STACK = dict(id_input=60e-6, gm_input=1e-3, gds_input=2e-4, id_latch=40e-6, gm_latch=5e-4, gds_latch=4e-5,
             gmbs_latch=1e-4, gds_load=1e-4)


def stack_circuit():
    times = np.linspace(0, 1e-9, 101)
    points = times.size
    devices, parameters = [], {}
    for side, bit in (("a", "bl"), ("b", "blb")):
        input_finger = Device(f"I{side}", NMOS, f"x{side}", bit, "tail", "0")
        latch_finger = Device(f"N{side}", NMOS, f"q{side}", "gn", f"x{side}", "0")
        load = Device(f"L{side}", NMOS, f"q{side}", "gl", "vdd", "vdd")
        devices += [input_finger, latch_finger, load]
        parameters[input_finger.name] = figures(points, id=STACK["id_input"], gm=STACK["gm_input"],
                                                gds=STACK["gds_input"], gmbs=1.5e-4)
        parameters[latch_finger.name] = figures(points, id=STACK["id_latch"], gm=STACK["gm_latch"],
                                                gds=STACK["gds_latch"], gmbs=STACK["gmbs_latch"])
        parameters[load.name] = figures(points, gds=STACK["gds_load"])
    voltages = {"bl": 1.6, "blb": 1.6, "tail": 0.1, "gn": 1.8, "gl": 0.0, "vdd": 1.8, "0": 0.0,
                "xa": 0.3, "xb": 0.3, "qa": 1.2, "qb": 1.2}
    fixed = ["bl", "blb", "tail", "gn", "gl", "vdd", "0"]
    circuit = Circuit(devices, trajectory(times, voltages, parameters), fixed,
                      [(net, 1e-15) for net in ("xa", "xb", "qa", "qb")])
    return circuit, {device.name: device for device in devices}


def test_stack_latch_threshold_by_hand():
    circuit, named = stack_circuit()
    split = circuit.gate_shift([(named["Ia"], 0.5), (named["Ib"], -0.5)])
    # side a's thresholds 10 mV higher: gate shifts of -10 mV
    latch, input_ = circuit.trips(split, [circuit.gate_shift([(named["Na"], -0.01)]),
                                          circuit.gate_shift([(named["Ia"], -0.01)])])

    # gm_N gds_I / (gm_I (gm_N + gmbs_N + gds_N)) = 0.5 mS * 0.2 mS / (1 mS * 0.64 mS) = 0.15625, 1.5625 mV;
    # with gmbs_N of the other sign it would be 0.1 / 0.44 = 0.227, 2.27 mV
    assert latch * 1e3 == pytest.approx(1.5625, rel=1e-6)
    assert input_ * 1e3 == pytest.approx(10.0, rel=1e-9)


def test_stack_agrees_with_stack_offset():
    circuit, named = stack_circuit()
    split = circuit.gate_shift([(named["Ia"], 0.5), (named["Ib"], -0.5)])
    # current factors 10 % higher on side b, as the bench applies them
    trips = circuit.trips(split, [
        circuit.current_share([(named["Ia"], -0.05), (named["Ib"], 0.05)], False),
        circuit.current_share([(named["Na"], -0.05), (named["Nb"], 0.05)], False),
        circuit.gate_shift([(named["Na"], -0.01)])])
    stack = Stack(current_input=STACK["id_input"], current_latch=STACK["id_latch"], gm_input=STACK["gm_input"],
                  gds_input=STACK["gds_input"], gm_latch=STACK["gm_latch"],
                  g_latch=STACK["gm_latch"] + STACK["gmbs_latch"] + STACK["gds_latch"])

    # 0.1 * 60 uA / 1 mS = 6 mV; 0.1 * 40 uA * 0.2 mS / (1 mS * 0.64 mS) = 1.25 mV; 1.5625 mV
    assert [trip * 1e3 for trip in trips] == pytest.approx([6.0, 1.25, 1.5625], rel=1e-6)
    for trip, mismatch in zip(trips, (Mismatch(input_beta=0.1), Mismatch(latch_beta=0.1), Mismatch(latch_vt=0.01))):
        assert trip * 1e3 == pytest.approx(equations.stack_offset(stack, mismatch) * 1e3, rel=1e-6)


# drain current shares on a ramp

def ramp_circuit(model):
    times = np.linspace(0, 1e-9, 11)
    device = Device("M1", model, "d", "g", "s", "0")
    # C[d, d] = cdd + cgdo + capbd = 2.5 fF, C[d, g] = cdg - cgdo = -0.8 fF, C[d, s] = cds = 0.4 fF
    table = figures(times.size, id=10e-6, gm=1e-4, gds=1e-5, cdd=2e-15, cdg=-0.5e-15, cgd=0.7e-15, cds=0.4e-15,
                    cgdo=0.3e-15, capbd=0.2e-15)
    # drain rises at 1 V/ns, gate at 0.5 V/ns, source and bulk stay
    voltages = {"d": 0.2 + 1e9 * times, "g": 0.1 + 0.5e9 * times, "s": 0.05, "0": 0.0}
    return Circuit([device], trajectory(times, voltages, {"M1": table}), ["g", "0"]), device


def test_current_share_of_channel_current():
    circuit, device = ramp_circuit(NMOS)
    current, charge = circuit.current_share([(device, 0.05)], False)

    # 0.05 * 10 uA into the drain and out of the source
    assert current[:, circuit.index["d"]] * 1e6 == pytest.approx(np.full(11, 0.5), rel=1e-12)
    assert current[:, circuit.index["s"]] * 1e6 == pytest.approx(np.full(11, -0.5), rel=1e-12)
    assert not charge.any()


def test_current_share_with_terminal_current():
    circuit, device = ramp_circuit(NMOS)
    current, charge = circuit.current_share([(device, 0.05)], True)

    # 2.5 fF * 1 V/ns - 0.8 fF * 0.5 V/ns = 2.1 uA of charging current; 0.05 * 12.1 uA = 0.605 uA
    assert current[:, circuit.index["d"]] * 1e6 == pytest.approx(np.full(11, 0.605), rel=1e-9)
    assert current[:, circuit.index["s"]] * 1e6 == pytest.approx(np.full(11, -0.605), rel=1e-9)
    assert not charge.any()


def test_current_share_of_pmos():
    circuit, device = ramp_circuit(PMOS)
    channel, _ = circuit.current_share([(device, 0.05)], False)
    terminal, _ = circuit.current_share([(device, 0.05)], True)

    # the channel current into the drain is -10 uA; the charging current keeps its sign: 0.05 * (-10 + 2.1) uA
    assert channel[:, circuit.index["d"]] * 1e6 == pytest.approx(np.full(11, -0.5), rel=1e-12)
    assert terminal[:, circuit.index["d"]] * 1e6 == pytest.approx(np.full(11, -0.395), rel=1e-9)


def test_load_charge_follows_voltage():
    circuit, _ = ramp_circuit(NMOS)
    current, charge = circuit.load([("D", 3e-15)])

    # 3 fF * (0.2 V + 1 V/ns t)
    times = circuit.trajectory.times
    assert charge[:, circuit.index["d"]] * 1e15 == pytest.approx(3 * (0.2 + 1e9 * times), rel=1e-12)
    assert not charge[:, circuit.index["s"]].any()
    assert not current.any()


# refusals

@pytest.mark.parametrize("times", [[0.0, 1e-12, 1e-12], [0.0, 2e-12, 1e-12], [0.0, 1e-12, math.inf],
                                   [0.0, 1e-12]])
def test_time_axis_must_rise(times):
    with pytest.raises(LinearError, match="time axis"):
        trajectory(times, {"x": 0.0}, {})


def test_time_axis_with_small_steps_is_taken():
    assert trajectory([0.0, 1e-18, 2e-18], {"x": 0.0}, {}).times.size == 3


def test_voltage_must_be_finite():
    with pytest.raises(LinearError, match="net x"):
        trajectory([0.0, 1e-12, 2e-12], {"x": [0.0, math.nan, 0.0]}, {})


def test_voltage_must_cover_every_point():
    with pytest.raises(LinearError, match="net x"):
        Trajectory(np.array([0.0, 1e-12, 2e-12]), {"x": np.zeros(2)}, {})


def test_device_figures_must_be_finite():
    table = figures(3)
    table["gm"][1] = math.nan
    with pytest.raises(LinearError, match="device MR"):
        trajectory([0.0, 1e-12, 2e-12], {"x": 0.0}, {"MR": table})


@pytest.mark.parametrize("net", ["x", "g"])
def test_missing_net_voltage(net):
    voltages = {"x": 0.9, "g": 0.0, "0": 0.0}
    del voltages[net]
    device = Device("MR", NMOS, "x", "g", "0", "0")
    with pytest.raises(LinearError, match=f"voltage of net {net}"):
        Circuit([device], trajectory([0.0, 1e-12, 2e-12], voltages, {"MR": figures(3, gds=G)}), ["g", "0"])


def test_missing_device():
    known = Device("MR", NMOS, "x", "g", "0", "0")
    unknown = Device("MS", NMOS, "x", "g", "0", "0")
    with pytest.raises(LinearError, match="figures of MS"):
        Circuit([known, unknown], trajectory([0.0, 1e-12, 2e-12], {"x": 0.9, "g": 0.0, "0": 0.0},
                                             {"MR": figures(3, gds=G)}), ["g", "0"])


def test_missing_figure_through_circuit():
    table = figures(3, gds=G)
    del table["capbs"]
    device = Device("MR", NMOS, "x", "g", "0", "0")
    with pytest.raises(LinearError, match="capbs of MR"):
        Circuit([device], trajectory([0.0, 1e-12, 2e-12], {"x": 0.9, "g": 0.0, "0": 0.0}, {"MR": table}), ["g", "0"])


# trips on two outputs, each a conductance to VDD with no capacitance

def outputs_circuit(points):
    times = np.linspace(0, 1e-9, points)
    devices = [Device("La", NMOS, "qa", "gl", "vdd", "vdd"), Device("Lb", NMOS, "qb", "gl", "vdd", "vdd")]
    parameters = {device.name: figures(points, gds=G) for device in devices}
    voltages = {"qa": 1.2, "qb": 1.2, "gl": 0.0, "vdd": 1.8}
    return Circuit(devices, trajectory(times, voltages, parameters), ["gl", "vdd"]), devices


def test_trips_refuses_a_split_without_gain():
    circuit, devices = outputs_circuit(4)
    # the loads have no gm, so a gate shift of theirs moves nothing
    split = circuit.gate_shift([(devices[0], 0.5), (devices[1], -0.5)])
    with pytest.raises(LinearError, match="no deviation"):
        circuit.trips(split, [circuit.empty()])


# greatest |a| negative with a smaller positive after or before it, and positive with a smaller negative
@pytest.mark.parametrize("split_mv, peak", [([0.5, -3.0, 2.0, 1.0], 1), ([2.0, 0.5, -3.0, 1.0], 2),
                                            ([-2.0, 0.5, 3.0, 1.0], 2), ([0.5, 3.0, -2.0, 1.0], 1)])
def test_trips_reads_greatest_magnitude(split_mv, peak):
    circuit, _ = outputs_circuit(4)
    qa, qb = circuit.index["qa"], circuit.index["qb"]
    ratios = np.array([0.1, 0.2, 0.3, 0.4])
    deviation = np.array(split_mv) * 1e-3

    # a deviation d on qa - qb from currents -d g / 2 into qa and +d g / 2 into qb; the injection leaves
    # ratio * d through qb alone
    split = circuit.empty()
    split[0][:, qa] = -deviation * G / 2
    split[0][:, qb] = deviation * G / 2
    injection = circuit.empty()
    injection[0][:, qb] = ratios * deviation * G

    (trip,) = circuit.trips(split, [injection])
    assert trip == pytest.approx(-ratios[peak], rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda circuit: circuit.load([("vdd", 1e-15)]),
    lambda circuit: circuit.load([("nowhere", 1e-15)]),
    lambda circuit: Circuit(circuit.devices, circuit.trajectory, ["gl", "vdd"], [("gl", 1e-15)]),
    lambda circuit: circuit.trips(circuit.empty(), [circuit.empty()], positive="vdd"),
    lambda circuit: circuit.trips(circuit.empty(), [circuit.empty()], negative="nowhere"),
])
def test_nets_that_are_not_free_are_refused(call):
    circuit, _ = outputs_circuit(4)
    with pytest.raises(LinearError, match="is not a free net of the cell"):
        call(circuit)
