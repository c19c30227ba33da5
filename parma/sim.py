import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from parma.errors import SimError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sim"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT_S = 600
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
# the solver of signoff/sense_amp.toml, so that both give the same figures
OPTIONS = "klu"

# the files of the kit's own `.lib PROCESS` section, in its order
KIT_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|simulation interrupted|aborted|timestep too small",
                   re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.MULTILINE | re.IGNORECASE)
# a bench names its includes from the project's root, as signoff reads them
INCLUDE_ROOT = re.compile(r"^([ \t]*\.include[ \t]+[\"']?)\$ROOT/", re.MULTILINE | re.IGNORECASE)
# ngspice prints vector names in lower case, and a .meas result adds from=, at= and the like
FIGURE_START = re.compile(r"[a-z_][a-z0-9_]*\s*=")
FIGURE = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)((?:\s+[a-z]+=\s*\S+)*)\s*")


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float = 27.0

    @classmethod
    def named(cls, name):
        match = re.fullmatch(r"([a-z]+)_(\d+)v(\d+)", name)
        if not match:
            raise SimError(f"corner {name!r} is not of the form tt_1v98")
        return cls(match[1], float(f"{match[2]}.{match[3]}"))

    def __str__(self):
        return f"{self.process} {self.vdd:g} V {self.temp:g} C"


@dataclass(frozen=True)
class Result:
    figures: dict
    folder: Path
    log: Path

    def all(self, name):
        return list(self.figures.get(name, ()))

    def __getitem__(self, name):
        values = self.figures.get(name, ())
        if len(values) != 1:
            raise SimError(f"{name} was printed {len(values)} times, not once (log {self.log})")
        return values[0]

    def __contains__(self, name):
        return name in self.figures


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


def header(corner, mismatch=False, seed=1):
    if corner.process not in PROCESSES:
        raise SimError(f"unknown process {corner.process!r}; the kit's processes are {', '.join(PROCESSES)}")
    root = kit_root()
    files = [root / name.format(process=corner.process) for name in KIT_FILES]
    for path in files:
        if not path.is_file():
            raise SimError(f"the kit has no {path}")

    lines = [
        f".param MC_MM_SWITCH={int(bool(mismatch))}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    # with .option seed every reset draws the same mismatch sample again, so a Monte Carlo
    # loop over reset passes seed=None and seeds the generator in its control block
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".option {OPTIONS}"]
    return "\n".join(lines) + "\n"


def deck(bench, cells, corner, name="bench", mismatch=False, seed=1):
    # an extracted netlist may end in .end, which would stop ngspice before the bench
    cells = END.sub("", cells)
    bench = INCLUDE_ROOT.sub(lambda match: f"{match[1]}{ROOT}/", bench)
    parts = [f"* {name} at {corner}\n", header(corner, mismatch, seed), cells, bench]
    text = "\n".join(part.rstrip("\n") + "\n" for part in parts if part.strip())
    if not END.search(text):
        text += ".end\n"
    return text


def parse(output, where):
    figures = {}
    for line in output.splitlines():
        if not FIGURE_START.match(line):
            continue
        match = FIGURE.fullmatch(line)
        value = None
        if match:
            try:
                value = float(match[2])
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise SimError(f"{where}: garbled figure line {line.strip()!r}")
        figures.setdefault(match[1], []).append(value)
    return {name: tuple(values) for name, values in figures.items()}


def run(bench, cells, corner, expect=(), *, name="bench", folder=None, mismatch=False, seed=1,
        timeout=TIMEOUT_S):
    """Runs the bench deck text on the cell netlist text at one corner and returns its figures."""
    if isinstance(corner, str):
        corner = Corner.named(corner)
    text = deck(bench, cells, corner, name, mismatch, seed)
    where = f"{name} at {corner}"
    if not NGspiceSimulator.is_available():
        raise SimError(f"{where}: ngspice is not installed or not on the PATH")

    if folder is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{name}-{corner.process}_{corner.vdd:g}v-", dir=RUNS))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    log = path.with_suffix(".log")
    console = path.with_suffix(".exe.log")
    for stale in (log, console, path.with_suffix(".raw")):
        stale.unlink(missing_ok=True)
    path.write_text(text)
    # ngspice otherwise runs two OpenMP threads in the device loads. Its BSIM4 parameter check
    # clamps the kit's A2 of 1.0885 to 1 at ff, which moved some trip points by 0.25 mV against
    # signoff, which turns the check off; so the check is off here too.
    (folder / ".spiceinit").write_text(SPICEINIT)

    NGspiceSimulator.set_compatibility_mode("hsa")
    try:
        status = NGspiceSimulator.run(path, timeout=timeout, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimError(f"{where}: ngspice ran over {timeout} s (log {log})") from None
    except (SpiceSimulatorError, OSError) as error:
        raise SimError(f"{where}: ngspice could not be started: {error}") from None

    if not log.is_file():
        raise SimError(f"{where}: ngspice wrote no log (status {status}, console {console})")
    output = log.read_text(errors="replace")
    messages = output + "\n" + (console.read_text(errors="replace") if console.is_file() else "")
    errors = list(dict.fromkeys(line.strip().rstrip(":") for line in messages.splitlines() if ERROR.search(line)))
    if errors:
        raise SimError(f"{where}: ngspice error: {' / '.join(errors[:3])} (log {log})")
    if status != 0:
        raise SimError(f"{where}: ngspice exited with status {status} (log {log})")

    figures = parse(output, f"{where} (log {log})")
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimError(f"{where}: ngspice printed no {', '.join(missing)} (log {log})")
    return Result(figures, folder, log)
