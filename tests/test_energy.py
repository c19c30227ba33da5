import dataclasses
from pathlib import Path

import pytest

from parma import design, netlist, sim

ROOT = Path(__file__).resolve().parent.parent
CORNER = sim.Corner("tt", 1.98)
DECISIONS = 8
TOLERANCE = 0.35

# hand figure for two more tail fingers of 1.0/0.15 um, from nshort_model.32 of nfet_01v8 at tt
# (the bin of 1 to 3 um by 0.15 to 0.18 um in continuous/models_fet.spice)
# cox from epsrox = 3.9 and toxe = 4.148 nm, in fF/um2
COX = 3.9 * 8.854e-3 / 4.148e-3
# capacitance length is l - 2 dlc, with dlc = 9.879 nm
CHANNEL_FF = COX * 2.0 * (0.15 - 2 * 9.879e-3)
# cgso = cgdo = 2.449e-10 F/m and cf = 1.407e-12 F/m on each side, in fF/um
OVERLAP_FF = 2.0 * 2 * (0.2449 + 0.0014)
# 2.17 fF + 0.99 fF = 3.15 fF, which EN charges once a decision: 12.4 fJ at 1.98 V
HAND_FJ = (CHANNEL_FF + OVERLAP_FF) * CORNER.vdd ** 2


def with_tail(sizing, nf):
    tail = design.check_device("tail", design.NMOS, 1.0, 0.15, nf, "tail")
    return dataclasses.replace(sizing, devices={**sizing.devices, "tail": tail})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sizing = design.load(ROOT / "designs" / "sense_amp.toml")
    bench = (ROOT / "benches" / "energy.sp").read_text()
    results = {}
    for nf in (2, 4):
        folder = tmp_path_factory.mktemp(f"energy_tail{nf}")
        results[nf] = sim.run(bench, netlist.render(with_tail(sizing, nf)), CORNER,
                              ["energy_fj", "charge_en"], name=f"energy_tail{nf}", folder=folder)
    return results


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the wider tail also draws about 7 fJ more from VDD, half at each edge of EN, where the tail and the "
    "precharge devices conduct together; a gate-capacitance figure leaves this out, and on the hand sizing "
    "the difference was 20.5 fJ against 12.4 fJ, of which the EN supply drew 11.8 fJ"))
def test_wider_tail_energy(runs):
    added = runs[4]["energy_fj"] - runs[2]["energy_fj"]
    assert abs(added / HAND_FJ - 1) <= TOLERANCE, f"{added:.2f} fJ against {HAND_FJ:.2f} fJ by hand"


@pytest.mark.ngspice
def test_wider_tail_enable_charge(runs):
    # the share drawn by the EN inverters' own supply is the gate charge alone
    added = -(runs[4]["charge_en"] - runs[2]["charge_en"]) * CORNER.vdd / DECISIONS * 1e15
    assert abs(added / HAND_FJ - 1) <= TOLERANCE, f"{added:.2f} fJ against {HAND_FJ:.2f} fJ by hand"
