import re


def with_gate_offset(cells, volts):
    """Puts a source in series with the BL gate of every input_a finger, so that the gate sits `volts` below BL."""
    shifted, count = re.subn(r"^(Xinput_a_\d+ \S+ )BL ", r"\1bl_gate ", cells, flags=re.MULTILINE)
    assert count > 0, "no input_a finger has its gate on BL"
    return shifted.replace(".ends sense_amp", f"Voffset BL bl_gate {volts}\n.ends sense_amp")


def with_load(cells, node, farads):
    return cells.replace(".ends sense_amp", f"Cextra {node} VSS {farads}\n.ends sense_amp")
