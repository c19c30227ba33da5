import dataclasses
import re
from pathlib import Path

import pytest

from parma import design, netlist, sim

ROOT = Path(__file__).resolve().parent.parent
CORNER = sim.Corner("tt", 1.98)
TOLERANCE = 0.30

# gate capacitance in fF from the model bins at tt (continuous/models_fet.spice): cox from epsrox = 3.9
# and toxe, the length l - 2 dlc, and on each side cgso (cgdo), cgsl (cgdl) and cf per um of width


def gate_ff(w, l, toxe_nm, dlc_um, side_ff_per_um):
    cox = 3.9 * 8.854e-3 / (toxe_nm * 1e-3)
    return cox * w * (l - 2 * dlc_um) + 2 * w * side_ff_per_um


# nshort_model.32 (1 to 3 um by 0.15 to 0.18 um): toxe 4.148 nm, dlc 9.879 nm, cgso 2.449e-10 F/m, cf 1.407e-12 F/m
TAIL_FINGER_FF = gate_ff(1.0, 0.15, 4.148, 9.879e-3, 0.2449 + 0.0014)
# pshort_model.48 (0.42 to 0.55 um by 0.15 to 0.18 um): toxe 4.23 nm, dlc -3 nm, cgso 5.249e-11 F/m,
# cgsl 9.548e-12 F/m, cf 1.2e-11 F/m
PRECHARGE_FF = gate_ff(0.42, 0.15, 4.23, -3e-3, 0.0525 + 0.0095 + 0.012)

# the hand sizing: two tail fingers of 1.0/0.15 um and one precharge device of 0.42/0.15 um a side,
# 3.15 fF + 1.19 fF, which EN charges once a decision: 17.0 fJ at 1.98 V
PIN_HAND_FJ = (2 * TAIL_FINGER_FF + 2 * PRECHARGE_FF) * CORNER.vdd ** 2
# two more tail fingers: 12.4 fJ
WIDER_TAIL_HAND_FJ = 2 * TAIL_FINGER_FF * CORNER.vdd ** 2

# the charge into the pin in the EN-high and EN-low halves of the cycles that the figure counts
HALVES = "".join(
    f"meas tran into_high_{k} integ into_pin from={11 + 10 * k}n to={16 + 10 * k}n\n"
    f"meas tran into_low_{k} integ into_pin from={16 + 10 * k}n to={21 + 10 * k}n\n" for k in range(8))
HALVES += ("let into_high = " + " + ".join(f"into_high_{k}" for k in range(8)) + "\n"
           "let into_low = " + " + ".join(f"into_low_{k}" for k in range(8)) + "\n"
           "print into_high into_low\n")


def with_tail(sizing, nf):
    tail = design.check_device("tail", design.NMOS, 1.0, 0.15, nf, "tail")
    return dataclasses.replace(sizing, devices={**sizing.devices, "tail": tail})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sizing = design.load(ROOT / "designs" / "sense_amp.toml")
    bench = (ROOT / "benches" / "energy.sp").read_text()
    bench, count = re.subn(r"^print energy_fj.*\n", lambda match: HALVES + match[0], bench, count=1,
                           flags=re.MULTILINE)
    assert count == 1, "the energy bench no longer prints energy_fj on a line of its own"
    results = {}
    for nf in (2, 4):
        folder = tmp_path_factory.mktemp(f"energy_tail{nf}")
        results[nf] = sim.run(bench, netlist.render(with_tail(sizing, nf)), CORNER,
                              ["energy_fj", "pin_fj", "driver_fj", "charge_vdd", "into_high", "into_low"],
                              name=f"energy_tail{nf}", folder=folder)
    return results


def test_hand_figures():
    # a factor of 2 on either device, or the channel left out, moves these by more than 30%
    assert TAIL_FINGER_FF == pytest.approx(1.58, abs=0.01)
    assert PRECHARGE_FF == pytest.approx(0.597, abs=0.005)
    assert PIN_HAND_FJ == pytest.approx(17.0, abs=0.1)
    assert WIDER_TAIL_HAND_FJ == pytest.approx(12.4, abs=0.1)


@pytest.mark.ngspice
def test_enable_pin_charge_by_hand(runs):
    pin = runs[2]["pin_fj"]
    assert abs(pin / PIN_HAND_FJ - 1) <= TOLERANCE, f"{pin:.2f} fJ into EN against {PIN_HAND_FJ:.2f} fJ by hand"


@pytest.mark.ngspice
def test_enable_pin_charge_enters_while_enable_is_high(runs):
    # the charge taken while EN rises and stays high; a source turned round would count the falling edge
    high, low = runs[2]["into_high"], runs[2]["into_low"]
    assert high > 0
    assert low < 0.1 * high, f"{low:.3g} C into EN while it is low against {high:.3g} C while it is high"


@pytest.mark.ngspice
def test_energy_is_vdd_and_pin(runs):
    # the driver's own switching stays out of the figure, and the pin takes only part of its supply
    figures = runs[2]
    from_vdd = -figures["charge_vdd"] * CORNER.vdd / 8 * 1e15
    assert figures["energy_fj"] == pytest.approx(from_vdd + figures["pin_fj"], rel=1e-4)
    assert figures["pin_fj"] < 0.75 * figures["driver_fj"]


@pytest.mark.ngspice
def test_wider_tail_enable_charge(runs):
    added = runs[4]["pin_fj"] - runs[2]["pin_fj"]
    assert abs(added / WIDER_TAIL_HAND_FJ - 1) <= TOLERANCE, (
        f"{added:.2f} fJ against {WIDER_TAIL_HAND_FJ:.2f} fJ by hand")


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "two more tail fingers raise the energy by 19.7 fJ against a gate-capacitance hand figure of 12.4 fJ at "
    "tt_1v98 (schematic), of which the EN pin takes 11.0 fJ; the rest is drawn from VDD at the edges of EN, "
    "where the tail and the precharge devices conduct together, which a gate-capacitance figure leaves out"))
def test_wider_tail_energy(runs):
    added = runs[4]["energy_fj"] - runs[2]["energy_fj"]
    assert abs(added / WIDER_TAIL_HAND_FJ - 1) <= TOLERANCE, (
        f"{added:.2f} fJ against {WIDER_TAIL_HAND_FJ:.2f} fJ by hand")
