import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from parma import design as design_module
from parma.errors import ParmaError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
PORTS = ("BL", "BLB", "EN", "OUT", "OUTB", "VDD", "VSS")

INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([^\s=]+)(\s.*)?$", re.IGNORECASE)


@dataclass(frozen=True)
class Instance:
    """A transistor instance line: X name, drain, gate, source, bulk, model and its parameters."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str = ""

    @classmethod
    def parse(cls, line):
        """The instance on the line, or None where the line is not a four-terminal X instance."""
        match = INSTANCE.match(line.rstrip())
        return cls(*match.groups(default="")) if match else None

    @property
    def channel(self):
        return self.drain, self.source

    def line(self):
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model}{self.parameters}"


def render(design, template="sense_amp.spice.j2"):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(cell=design.cell, source=design.source, d=design.devices)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; a view is read by the other tools
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write(design_path, out_path):
    design = design_module.load(design_path)
    try:
        text = render(design)
    except jinja2.TemplateError as error:
        raise ParmaError(f"netlist template failed: {error}") from None
    write_atomic(out_path, text)
    return design
