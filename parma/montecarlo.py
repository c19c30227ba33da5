import hashlib
import math
import re
import resource
import tomllib
from functools import partial
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from parma import report, sim
from parma import workers as workers_module
from parma.errors import ParmaError, SimError

ROOT = sim.ROOT
BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "build" / "pex" / "sense_amp.spice"
LIMITS = ROOT / "signoff" / "sense_amp.limits.toml"
RUNS = ROOT / "build" / "mc"
DOC = ROOT / "doc" / "montecarlo.rst"

CELL = "sense_amp"
PORTS = ("BL", "BLB", "EN", "OUT", "OUTB", "VDD", "VSS")
CORNERS = ("tt_1v62", "tt_1v98")
SAMPLES = 500
FIRST_SEED = 1001
LEAST_SAMPLES = 2
CONFIDENCE = 0.95
FIGURE = "offset.offset_mv"
SIGMA_ROWS = ("offset_sigma", "offset_sigma_extremes")
THREE_SIGMA_ROW = "offset_3sigma"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE)
DEVICE = re.compile(r"^[xm]\S*\s", re.IGNORECASE | re.MULTILINE)


class MonteCarloError(ParmaError):
    pass


# statistics

@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    mean_bounds: tuple
    sigma_bounds: tuple
    least: float
    greatest: float

    @property
    def three_sigma(self):
        return self.mean - 3 * self.sigma, self.mean + 3 * self.sigma


def statistics(values, what="the set"):
    """Mean and sample sigma of values, with their two-sided confidence bounds (Student's t for the
    mean, chi-square with n - 1 degrees of freedom for the sigma)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < LEAST_SAMPLES:
        raise MonteCarloError(f"{what} has {values.size} values, and a sigma needs at least {LEAST_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError(f"{what} holds a value that is not finite")

    count = len(values)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    tail = (1 - CONFIDENCE) / 2
    spread = stats.t.ppf(1 - tail, count - 1) * sigma / math.sqrt(count)
    sigma_low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    sigma_high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return Statistics(count, mean, sigma, (mean - spread, mean + spread), (sigma_low, sigma_high),
                      float(values.min()), float(values.max()))


# limits

@dataclass(frozen=True)
class Limits:
    sigma_row: str
    sigma_max: float
    sigma_stretch: bool
    three_sigma_row: str
    three_sigma_min: float
    three_sigma_max: float
    three_sigma_stretch: bool
    signoff_samples: int


def _number(row, key, path):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MonteCarloError(f"{path}: row {row.get('name')} has no number for {key}")
    return float(value)


def _row(rows, name, statistic, path):
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise MonteCarloError(f"{path} has {len(found)} rows named {name}, not one")
    row = found[0]
    if row.get("figure") != FIGURE or row.get("statistic") != statistic:
        raise MonteCarloError(f"{path}: row {name} is not the {statistic} of {FIGURE}")
    return row


def _covers(row, corner, names):
    return corner in row.get("corners", names)


def read_limits(corners, path=LIMITS):
    """Returns the sigma and 3-sigma limits of the offset at each corner from the limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise MonteCarloError(f"the limits file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"the limits file {path} cannot be read: {error}") from None

    rows = table.get("spec", [])
    names = [corner.get("name") for corner in table.get("corner", [])]
    sigma_rows = [row for row in rows if row.get("name") in SIGMA_ROWS]
    if not sigma_rows:
        raise MonteCarloError(f"{path} has no row named {' or '.join(SIGMA_ROWS)}")
    three = _row(rows, THREE_SIGMA_ROW, "3sigma", path)

    limits = {}
    for corner in corners:
        covering = [row for row in sigma_rows if _covers(row, corner, names)]
        if len(covering) != 1:
            raise MonteCarloError(f"{path}: {len(covering)} of the rows {', '.join(SIGMA_ROWS)} hold corner "
                                  f"{corner}, not one")
        sigma = _row(rows, covering[0]["name"], "sigma", path)
        if not _covers(three, corner, names):
            raise MonteCarloError(f"{path}: row {THREE_SIGMA_ROW} does not hold corner {corner}")
        samples = sigma.get("samples")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise MonteCarloError(f"{path}: row {sigma['name']} has no sample count")
        limits[corner] = Limits(sigma["name"], _number(sigma, "max", path), bool(sigma.get("stretch")),
                                three["name"], _number(three, "min", path), _number(three, "max", path),
                                bool(three.get("stretch")), samples)
    return limits


# netlist

def read_netlist(path):
    """Reads the cell netlist and checks that it defines the cell with the bench's ports."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MonteCarloError(f"the netlist {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"the netlist {path} cannot be read: {error}") from None

    cells = [match for match in SUBCKT.finditer(text) if match[1].lower() == CELL]
    if len(cells) != 1:
        raise MonteCarloError(f"the netlist {path} defines {CELL} {len(cells)} times, not once")
    ports = tuple(port.upper() for port in cells[0][2].split())
    if ports != PORTS:
        raise MonteCarloError(f"the netlist {path}: {CELL} has ports {' '.join(ports) or 'none'}, "
                              f"not {' '.join(PORTS)}")
    end = ENDS.search(text, cells[0].end())
    if not end:
        raise MonteCarloError(f"the netlist {path}: {CELL} has no .ends")
    if not DEVICE.search(text, cells[0].end(), end.start()):
        raise MonteCarloError(f"the netlist {path}: {CELL} holds no device")
    return text


# runs

@dataclass(frozen=True)
class Job:
    corner: str
    index: int
    seed: int
    folder: Path

    def __str__(self):
        return f"sample {self.index} (seed {self.seed}) at {self.corner}"


@dataclass(frozen=True)
class Sample:
    corner: str
    index: int
    seed: int
    offset_mv: float
    b2b_mv: float
    steps: int
    cpu_s: float
    log: Path


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _failure(job, message, log=None):
    where = f" (log {log})" if log else ""
    return SimError(f"{job}: {message}{where}")


def run_sample(job, bench, cells):
    """Runs one mismatch sample of the offset bench in its own folder. A worker process runs one
    sample at a time, so the growth of its children's CPU time is that of this ngspice run."""
    before = _children_cpu()
    try:
        result = sim.run(bench, cells, job.corner, name="offset", folder=job.folder, mismatch=True,
                         seed=job.seed)
    except SimError as error:
        raise _failure(job, str(error)) from None
    cpu = _children_cpu() - before

    if "offset_mv" not in result:
        output = result.log.read_text(errors="replace")
        reasons = [line.strip() for line in output.splitlines() if line.startswith("offset:")]
        reason = reasons[0] if reasons else "the bench gave no reason"
        raise _failure(job, f"no offset_mv printed, {reason}", result.log)
    try:
        figures = [result[name] for name in ("offset_mv", "offset_b2b_mv", "offset_steps")]
    except SimError as error:
        raise _failure(job, str(error)) from None
    offset, b2b, steps = figures
    if steps != int(steps) or steps < 1:
        raise _failure(job, f"offset_steps = {steps} is not a step count", result.log)
    return Sample(job.corner, job.index, job.seed, offset, b2b, int(steps), cpu, result.log)


@dataclass(frozen=True)
class CornerResult:
    corner: str
    samples: tuple
    limits: Limits

    @property
    def offset(self):
        return statistics([sample.offset_mv for sample in self.samples], f"the offsets at {self.corner}")

    @property
    def b2b(self):
        return statistics([sample.b2b_mv for sample in self.samples], f"the back-to-back offsets at {self.corner}")

    @property
    def slope(self):
        """The least-squares slope of the offset after idle against the back-to-back offset."""
        idle = np.array([sample.offset_mv for sample in self.samples])
        b2b = np.array([sample.b2b_mv for sample in self.samples])
        spread = float(((b2b - b2b.mean()) ** 2).sum())
        if spread == 0:
            raise MonteCarloError(f"the back-to-back offsets at {self.corner} are all equal, so they have no slope")
        return float(((b2b - b2b.mean()) * (idle - idle.mean())).sum() / spread)

    @property
    def cpu(self):
        return statistics([sample.cpu_s for sample in self.samples], f"the CPU times at {self.corner}")

    @property
    def steps(self):
        return statistics([sample.steps for sample in self.samples], f"the step counts at {self.corner}")

    def holds(self):
        offset, limits = self.offset, self.limits
        low, high = offset.three_sigma
        return (offset.sigma_bounds[1] <= limits.sigma_max,
                limits.three_sigma_min <= low and high <= limits.three_sigma_max)


@dataclass(frozen=True)
class MonteCarlo:
    corners: tuple
    netlist: Path
    digest: str
    samples: int
    first_seed: int
    limits_path: Path
    runs: Path
    bench: Path
    bench_digest: str

    @property
    def seeds(self):
        return list(range(self.first_seed, self.first_seed + self.samples))


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def checked_count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MonteCarloError(f"the {name} must be a whole number of at least {least}, not {value!r}")
    return value


def checked_corners(names):
    names = list(names)
    if not names:
        raise MonteCarloError("no corner was given")
    if len(set(names)) != len(names):
        raise MonteCarloError(f"a corner is given twice in {','.join(names)}")
    for name in names:
        corner = sim.Corner.named(name)
        if corner.process not in sim.PROCESSES:
            raise MonteCarloError(f"corner {name}: unknown process {corner.process!r}; the kit's processes "
                                  f"are {', '.join(sim.PROCESSES)}")
    return names


def run(netlist=NETLIST, corners=CORNERS, samples=SAMPLES, first_seed=FIRST_SEED, workers=None, runs=RUNS,
        limits=LIMITS, bench=BENCH):
    """Runs every sample at every corner as its own ngspice process, workers at a time."""
    corners = checked_corners(corners)
    checked_count(samples, "sample count", LEAST_SAMPLES)
    checked_count(first_seed, "first seed", 1)
    workers = checked_count(workers_module.available() if workers is None else workers, "worker count", 1)
    bounds = read_limits(corners, limits)
    netlist = Path(netlist)
    cells = read_netlist(netlist)
    try:
        bench_text = Path(bench).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"the bench {bench} cannot be read: {error}") from None

    runs = Path(runs)
    jobs = [Job(corner, index, first_seed + index, runs / corner / str(first_seed + index))
            for index in range(samples) for corner in corners]
    samples_run = workers_module.run_all(partial(run_sample, bench=bench_text, cells=cells), jobs, workers,
                                         ("mc", "runs"))
    results = dict(zip(jobs, samples_run))

    per_corner = tuple(CornerResult(corner, tuple(results[job] for job in jobs if job.corner == corner),
                                    bounds[corner]) for corner in corners)
    return MonteCarlo(per_corner, netlist, _digest(cells), samples, first_seed, Path(limits), runs, Path(bench),
                      _digest(bench_text))


# outputs

def summary(result):
    lines = []
    for corner in result.corners:
        offset, cpu = corner.offset, corner.cpu
        lines.append(
            f"{corner.corner}: n {offset.count}, mean {offset.mean:+.2f} mV "
            f"(95% {offset.mean_bounds[0]:+.2f} to {offset.mean_bounds[1]:+.2f}), sigma {offset.sigma:.2f} mV "
            f"(95% {offset.sigma_bounds[0]:.2f} to {offset.sigma_bounds[1]:.2f}), "
            f"CPU {cpu.mean:.2f} s/run mean, {cpu.greatest:.2f} s max")
    return lines


def provenance(result, command, run_name, revision, literal=False):
    quote = report.quoter(literal)
    return (f"{report.run_label(command, run_name, literal)}, git commit {revision}, netlist {quote(report.shown(result.netlist))} (sha256 {result.digest}), "
            f"bench {quote(report.shown(result.bench))} (sha256 {result.bench_digest}), "
            f"{result.samples} samples at each corner, {report.seed_text(result.seeds)}")


def _mv(value, sign=True):
    return f"{value:+.2f}" if sign else f"{value:.2f}"


def _range(bounds, sign=True):
    return f"{_mv(bounds[0], sign)} to {_mv(bounds[1], sign)}"


def _row_name(name, stretch):
    return f"``{name}`` (stretch)" if stretch else f"``{name}``"


def _netlist_text(result):
    shown = report.shown(result.netlist)
    if Path(result.netlist).resolve() == NETLIST:
        return (f"the netlist that sign-off simulates (``{shown}``): Magic's R and C extraction of the layout,"
                f" with its supply networks reduced by ``parma pex``. ``make mc`` builds the layout and extracts"
                f" it before the run, so the netlist is that of the commit named below")
    return f"the netlist ``{shown}``"


def _seed_sentence(result):
    signoff = max(corner.limits.signoff_samples for corner in result.corners)
    overlap = set(result.seeds) & set(range(1, signoff + 1))
    if overlap:
        return f"These include seeds that sign-off draws for its rows (seeds 1 to {signoff})."
    return f"Sign-off draws seeds 1 to {signoff} for its rows, so none of these samples is one that judges them."


def render_doc(result, provenance_text, plot_name):
    names = ", ".join(corner.corner for corner in result.corners)
    limits_file = report.shown(result.limits_path)
    offset_rows, state_rows, limit_rows, cost_rows = [], [], [], []
    for corner in result.corners:
        offset, b2b, cpu, steps = corner.offset, corner.b2b, corner.cpu, corner.steps
        limits = corner.limits
        sigma_holds, three_holds = corner.holds()
        offset_rows.append([corner.corner, f"{offset.count}", _mv(offset.mean), _range(offset.mean_bounds),
                            _mv(offset.sigma, False), _range(offset.sigma_bounds, False),
                            _range(offset.three_sigma), _range((offset.least, offset.greatest))])
        # the slope refuses back-to-back offsets without spread, whose sigma would divide by zero
        slope = corner.slope
        state_rows.append([corner.corner, _mv(offset.sigma, False), _mv(b2b.sigma, False),
                           f"{offset.sigma / b2b.sigma:.3f}", f"{slope:.3f}", _mv(offset.mean), _mv(b2b.mean)])
        limit_rows.append([corner.corner, _row_name(limits.sigma_row, limits.sigma_stretch),
                           f"σ at most {limits.sigma_max:g}", f"upper bound of σ {_mv(offset.sigma_bounds[1], False)}",
                           "yes" if sigma_holds else "no"])
        limit_rows.append([corner.corner, _row_name(limits.three_sigma_row, limits.three_sigma_stretch),
                           f"{limits.three_sigma_min:+g} to {limits.three_sigma_max:+g}",
                           f"mean ± 3σ {_range(offset.three_sigma)}", "yes" if three_holds else "no"])
        cost_rows.append([corner.corner, f"{cpu.mean:.2f}", f"{cpu.greatest:.2f}", f"{steps.mean:.1f}",
                          f"{steps.greatest:.0f}"])

    lines = [
        ".. written by `parma mc`; do not edit",
        "",
        "Offset Monte Carlo",
        "==================",
        "",
        "The input-referred offset of the sense amplifier is the bitline split BL − BLB above which",
        "OUT goes high. Its spread over the kit's mismatch is measured here with more samples than",
        "the sign-off rows use, so that the sigma is known closely enough to judge the margin of those",
        f"rows. {result.samples} samples were run at each corner ({names}).",
        "",
        "Method",
        "------",
        "",
        f"Every sample is one ngspice run of ``{report.shown(result.bench)}``, the bench that sign-off runs, on",
        f"{_netlist_text(result)}. The kit's mismatch is switched on (MC_MM_SWITCH = 1) and",
        "``.option seed`` is set to the seed of the sample, so the run keeps one mismatch sample over",
        f"every decision. The seeds are {report.seed_text(result.seeds).removeprefix('seeds ')} at every corner.",
        _seed_sentence(result),
        f"Each run uses one thread and has its own folder ``{report.shown(result.runs)}/CORNER/SEED``. A sample that",
        "fails or prints no offset fails the whole run, and nothing is written.",
        "",
        "The bench bisects the trip point twice. The read after idle starts from the operating point",
        "with EN low, where the common source and the input-pair drains have charged to their DC",
        "values. Its offset is the figure of the sign-off rows and of the tables below. The",
        "back-to-back read follows an EN cycle at the same split by 5 ns, which leaves those nodes",
        "lower. The bench prints the shift of the common source at the deciding edge for both.",
        "",
        "The sigma is the sample standard deviation with n − 1 in the denominator. Its 95% confidence",
        "bounds are σ·sqrt((n − 1)/χ²) with the chi-square quantiles at 0.975 and 0.025 for n − 1",
        "degrees of freedom, and those of the mean are mean ± t·σ/sqrt(n) with Student's t at 0.975",
        "for n − 1 degrees of freedom.",
        "",
        "Results",
        "-------",
        "",
        f"The figures of this page come from {provenance_text}.",
        "",
        *report.table("Offset over the mismatch samples (mV)",
                    ["Corner", "Samples", "Mean", "Mean, 95% bounds", "σ", "σ, 95% bounds", "Mean ± 3σ",
                     "Least to greatest"], offset_rows),
        "The two states are compared sample by sample below. The slope is the least-squares slope of",
        "the offset after idle against the back-to-back offset.",
        "",
        *report.table("Offset after idle and back to back (mV)",
                    ["Corner", "σ after idle", "σ back to back", "Ratio of σ", "Slope", "Mean after idle",
                     "Mean back to back"], state_rows),
        f".. figure:: {plot_name}",
        "",
        "   Offset after idle of every sample at each corner, with the mean, mean ± 3σ and the limits of",
        f"   the 3-sigma row, and the back-to-back offsets in outline. Made by {provenance_text}.",
        "",
        f"The limits are read from ``{limits_file}``. A sigma row is taken to hold when the upper 95%",
        "bound of σ is at most its maximum (design review R10), and a 3-sigma row when mean − 3σ and",
        "mean + 3σ lie within its limits. A stretch row is printed by sign-off and gates nothing.",
        "",
        *report.table("Offset against the limits (mV)", ["Corner", "Row", "Limit", "Figure", "Holds"], limit_rows),
        "Cost",
        "----",
        "",
        "The CPU time of a run is that of its ngspice process, loading of the models included, as the",
        "operating system accounts it for the finished child process. The CI budget allows 5 s of a",
        "core for each offset run on the extracted netlist (design review R9).",
        "",
        *report.table("Cost of an offset run", ["Corner", "CPU time, mean (s)", "CPU time, greatest (s)",
                                              "Decisions, mean", "Decisions, greatest"], cost_rows),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def render_plot(result, provenance_text, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    count = len(result.corners)
    columns = min(count, 3)
    rows = math.ceil(count / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(4.2 * columns, 3.4 * rows), squeeze=False)
    for axis, corner in zip(axes.flat, result.corners):
        offset, limits = corner.offset, corner.limits
        values = [sample.offset_mv for sample in corner.samples]
        b2b = [sample.b2b_mv for sample in corner.samples]
        bins = max(10, min(40, round(math.sqrt(len(values)) * 1.5)))
        edges = np.histogram_bin_edges(values + b2b, bins=bins)
        axis.hist(values, bins=edges, color="tab:blue", alpha=0.7, label=f"{offset.count} samples after idle")
        axis.hist(b2b, bins=edges, histtype="step", color="tab:gray", label="back to back")
        axis.axvline(offset.mean, color="black", linewidth=1, label=f"mean {offset.mean:+.2f} mV")
        for index, edge in enumerate(offset.three_sigma):
            axis.axvline(edge, color="black", linestyle="--", linewidth=1,
                         label=f"mean ± 3σ, σ = {offset.sigma:.2f} mV" if index == 0 else None)
        for index, edge in enumerate((limits.three_sigma_min, limits.three_sigma_max)):
            axis.axvline(edge, color="tab:red", linestyle=":", linewidth=1.2,
                         label=f"{limits.three_sigma_row} limits" if index == 0 else None)
        axis.set_title(corner.corner, fontsize=9)
        axis.set_xlabel("offset (mV)")
        axis.set_ylabel("samples")
        axis.set_ylim(top=axis.get_ylim()[1] * 1.5)
        axis.legend(fontsize=7, loc="upper left", ncol=2)
        axis.grid(alpha=0.3)
    for axis in list(axes.flat)[count:]:
        axis.set_visible(False)

    report.save_figure(figure, provenance_text, path)


def write(result, command, run_name, doc=DOC):
    """Writes the page and its plot, each through a temporary file, and renames them only when both
    are complete."""
    doc = Path(doc)
    plot = doc.with_suffix(".png")
    revision = report.commit()
    doc_text = render_doc(result, provenance(result, command, run_name, revision, literal=True), plot.name)
    made_by = provenance(result, command, run_name, revision)
    return report.write_together([(doc, lambda path: path.write_text(doc_text, encoding="utf-8")),
                                  (plot, lambda path: render_plot(result, made_by, path))])
