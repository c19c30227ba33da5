import re
import resource
from pathlib import Path

from parma import sim
from parma.errors import ParmaError

CONTROL = re.compile(r"^[ \t]*\.control\b", re.MULTILINE | re.IGNORECASE)


class CostError(ParmaError):
    pass


def _read(path, kind):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CostError(f"the {kind} {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CostError(f"the {kind} {path} cannot be read: {error}") from None


def with_options(bench, options, where="bench"):
    """The bench text with a line `.option X` for each option, just before its .control line."""
    control = CONTROL.search(bench)
    if not control:
        raise CostError(f"{where} has no .control line")
    lines = []
    for option in options:
        option = option.strip()
        if not option or len(option.splitlines()) > 1:
            raise CostError(f"the option {option!r} is not one line of the form klu or reltol=1e-4")
        lines.append(f".option {option}\n")
    return bench[:control.start()] + "".join(lines) + bench[control.start():]


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(bench_path, netlist_path, corner, seed=1, mismatch=False, options=()):
    """Runs the bench once on the cell netlist and returns the core seconds that ngspice used and
    the figures that the bench printed."""
    bench = with_options(_read(bench_path, "bench"), options, f"the bench {bench_path}")
    cells = _read(netlist_path, "netlist")

    # ngspice is a child of this process, so its time shows in RUSAGE_CHILDREN once sim.run has waited for it.
    # The run has no timeout, because the long runs are the ones worth timing.
    before = core_seconds()
    result = sim.run(bench, cells, corner, name=Path(bench_path).stem, mismatch=mismatch, seed=seed, timeout=None)
    return core_seconds() - before, result.figures
