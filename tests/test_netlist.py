import re
from collections import Counter
from pathlib import Path

import pytest

from parma import design, netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def committed(monkeypatch):
    # the committed netlist names its design by the path relative to the project
    monkeypatch.chdir(ROOT)
    sizing = design.load("designs/sense_amp.toml")
    return sizing, netlist.render(sizing)


def test_one_instance_per_finger(committed):
    sizing, text = committed
    instances = re.findall(r"^X(\w+)_\d+\s", text, re.MULTILINE)
    assert Counter(instances) == {name: device.nf for name, device in sizing.devices.items()}


def test_no_multiplier(committed):
    _, text = committed
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_port_order(committed):
    _, text = committed
    subckt = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "sense_amp", "BL", "BLB", "EN", "OUT", "OUTB", "VDD", "VSS"]]


def test_committed_netlist_is_fresh(committed):
    _, text = committed
    assert (ROOT / "cells" / "sense_amp.spice").read_text() == text
