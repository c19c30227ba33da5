import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parma import report, sim
from parma import workers as workers_module
from parma.design import NMOS, PMOS, W_MIN_UM
from parma.errors import ParmaError, SimError
from parma.mismatch import factor

ROOT = sim.ROOT
RUNS = ROOT / "build" / "fit"
MODEL = ROOT / "models" / "mismatch.toml"
DOC = ROOT / "doc" / "mismatch.rst"

CORNER = sim.Corner("tt", 1.8, 27.0)
VDS = 1.8
GATE_STEP = 0.05
GATE_POINTS = 5
LEAST_AREAS = 5
LEAST_SAMPLES = 2
L_RANGE = (0.15, 2.0)
GRID_UM = 0.01
FIRST_SEED = 101
MODELS = {"nmos": NMOS, "pmos": PMOS}

# kit's matching constants (sw_mm_vth0 in models_global.spice) times sqrt(2) for a pair, V um
KIT_A_VT = {"nmos": 3.356e-3 * math.sqrt(2), "pmos": 5.856e-3 * math.sqrt(2)}

# finger widths that the layout draws first, then lengths up to 2 um at other aspect ratios
SIZES = {
    "nmos": ((2.55, 0.2), (0.84, 0.15), (1.0, 0.15), (0.42, 0.15), (1.1, 0.35), (0.84, 1.0),
             (2.0, 1.0), (4.0, 2.0)),
    "pmos": ((0.84, 0.15), (0.42, 0.15), (1.0, 0.15), (1.1, 0.35), (0.84, 1.0), (2.0, 1.0),
             (4.0, 2.0)),
}


# pairs outside the fitted single-finger set, on which the fitted model is checked (design review R1)
CHECKS = (("nmos", 0.42, 0.15, 1), ("nmos", 1.1, 0.35, 2))


class FitError(ParmaError):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def area(self):
        return self.w * self.l

    @property
    def name(self):
        text = f"{self.kind}_{self.w:g}x{self.l:g}"
        return text if self.fingers == 1 else f"{text}x{self.fingers}"

    def __str__(self):
        text = f"{self.kind} {self.w:g}/{self.l:g} um"
        return text if self.fingers == 1 else f"{text}, {self.fingers} fingers"


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def check_size(size):
    if size.kind not in MODELS:
        raise FitError(f"unknown device {size.kind!r}; the fit knows {', '.join(MODELS)}")
    if size.w < W_MIN_UM - 1e-9:
        raise FitError(f"{size}: w is below the kit's least width of {W_MIN_UM} um")
    if not L_RANGE[0] - 1e-9 <= size.l <= L_RANGE[1] + 1e-9:
        raise FitError(f"{size}: l lies outside the fitted lengths of {L_RANGE[0]} to {L_RANGE[1]} um")
    for key, value in (("w", size.w), ("l", size.l)):
        if not _on_grid(value):
            raise FitError(f"{size}: {key} is off the {GRID_UM * 1000:g} nm grid")
    if isinstance(size.fingers, bool) or not isinstance(size.fingers, int) or size.fingers < 1:
        raise FitError(f"{size}: the finger count must be a whole number of at least 1")
    return size


def check_sizes(sizes):
    """Checks a {kind: ((w, l), ...)} table of single-finger sizes and returns it as Size lists."""
    unknown = sorted(set(sizes) - set(MODELS))
    if unknown:
        raise FitError(f"unknown devices {', '.join(unknown)}; the fit knows {', '.join(MODELS)}")
    checked = {}
    for kind in MODELS:
        entries = [check_size(Size(kind, float(w), float(l))) for w, l in sizes.get(kind, ())]
        areas = {round(size.area, 6) for size in entries}
        if len(areas) < LEAST_AREAS:
            raise FitError(f"a fit needs at least {LEAST_AREAS} W·L values for each device, "
                           f"and {kind} has {len(areas)}")
        if len(set(entries)) != len(entries):
            raise FitError(f"{kind} lists a size twice")
        checked[kind] = entries
    return checked


# decks

def _devices(size):
    lines = []
    for side in "ab":
        for finger in range(1, size.fingers + 1):
            lines.append(f"X{side}{finger} d{side} g 0 0 {size.model} w={size.w:g} l={size.l:g}")
    return lines


def _bench(size, control):
    # the PMOS pair is the NMOS one mirrored about ground, source and body at 0 V
    sign = 1 if size.kind == "nmos" else -1
    lines = ["Vg g 0 0", f"Vda da 0 {sign * VDS:g}", f"Vdb db 0 {sign * VDS:g}", *_devices(size),
             "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep(size, gates):
    sign = 1 if size.kind == "nmos" else -1
    step = gates[1] - gates[0]
    return f"dc vg {sign * gates[0]:.4f} {sign * gates[-1]:.4f} {sign * step:.4f}"


def nominal_bench(size):
    gates = np.round(np.arange(0.3, VDS + 1e-9, 0.01), 4)
    return _bench(size, [_sweep(size, gates), "let gate = abs(v(g))", "let ida = abs(i(vda))",
                         "echo nominal gate $&gate a $&ida"])


def _card_threshold(size, side):
    # threshold of the BSIM4 device inside the kit's subckt, averaged over the fingers of one side
    terms = [f"@m.x{side}{finger}.m{size.model}[vth]" for finger in range(1, size.fingers + 1)]
    return f"let vth{side} = ({' + '.join(terms)}) / {size.fingers}"


def monte_carlo_bench(size, gates, samples, seed):
    # set rndseed alone leaves the generator unseeded in ngspice 45, and every run then draws
    # other samples; setseed reseeds it, so a seed gives the same samples every time
    control = [
        f"setseed {seed}",
        "let sample = 0",
        f"while sample < {samples}",
        "  reset",
        f"  {_sweep(size, gates)}",
        "  let gate = abs(v(g))",
        "  let ida = abs(i(vda))",
        "  let idb = abs(i(vdb))",
        f"  {_card_threshold(size, 'a')}",
        f"  {_card_threshold(size, 'b')}",
        "  echo pair $&sample gate $&gate a $&ida b $&idb card $&vtha $&vthb",
        "  let sample = sample + 1",
        "end",
    ]
    return _bench(size, control)


# output of the decks

def _numbers(tokens, where):
    try:
        values = np.array([float(token) for token in tokens])
    except ValueError:
        raise SimError(f"{where}: garbled number in {' '.join(tokens)!r}") from None
    if not np.all(np.isfinite(values)):
        raise SimError(f"{where}: ngspice printed a value that is not finite")
    return values


def _record(line, start, labels, where):
    tokens = line.split()
    fields = {}
    position = start
    for index, label in enumerate(labels):
        if position >= len(tokens) or tokens[position] != label:
            raise SimError(f"{where}: garbled line {line.strip()[:80]!r}, expected {label!r}")
        end = len(tokens) if index == len(labels) - 1 else position + 1
        while end < len(tokens) and tokens[end] != labels[index + 1]:
            end += 1
        fields[label] = tokens[position + 1:end]
        position = end
    return fields


def read_nominal(text, where):
    lines = [line for line in text.splitlines() if line.startswith("nominal")]
    if len(lines) != 1:
        raise SimError(f"{where}: ngspice printed {len(lines)} nominal sweeps, not one")
    fields = _record(lines[0], 1, ("gate", "a"), where)
    gates, current = _numbers(fields["gate"], where), _numbers(fields["a"], where)
    if len(gates) < 3 or len(gates) != len(current):
        raise SimError(f"{where}: the nominal sweep has {len(gates)} gate voltages and {len(current)} currents")
    return gates, current


def read_samples(text, samples, points, where):
    """Reads the gate voltages, both drain currents and both model-card thresholds of every sample,
    in order, from the log."""
    lines = [line for line in text.splitlines() if line.startswith("pair")]
    if len(lines) != samples:
        raise SimError(f"{where}: ngspice printed {len(lines)} samples, not {samples}")
    gates = None
    currents = np.empty((2, samples, points))
    card = np.empty((2, samples))
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 2 or tokens[1] != str(index):
            raise SimError(f"{where}: garbled line {line.strip()[:80]!r}, expected sample {index}")
        fields = _record(line, 2, ("gate", "a", "b", "card"), where)
        row = [_numbers(fields[label], where) for label in ("gate", "a", "b", "card")]
        if [len(values) for values in row] != [points, points, points, 2]:
            raise SimError(f"{where}: sample {index} has {[len(values) for values in row]} values, "
                           f"not {points} for each of gate, a and b and 2 for card")
        if gates is None:
            gates = row[0]
        elif not np.allclose(row[0], gates, rtol=0, atol=1e-6):
            raise SimError(f"{where}: sample {index} was swept over other gate voltages")
        currents[0, index], currents[1, index] = row[1], row[2]
        card[:, index] = row[3]
    if np.any(currents <= 0):
        raise SimError(f"{where}: a drain current is not positive, so the device is off at these gate voltages")
    if samples > 1 and np.any(np.all(currents[0, 1:] == currents[0, :-1], axis=1)):
        raise SimError(f"{where}: two successive resets drew the same mismatch sample, "
                       f"so the deck does not draw a new one on reset")
    return gates, currents, card


# extraction and fits

def square_law(gates, currents):
    """Threshold and current factor of the straight line sqrt(Id) = sqrt(beta/2) (Vgs - VT), fitted
    to the last axis of currents (A) at the gate voltages (V)."""
    gates = np.asarray(gates, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if gates.ndim != 1 or len(gates) < 3 or currents.shape[-1] != len(gates):
        raise FitError(f"a square-law fit needs at least 3 gate voltages with one current each, "
                       f"not {len(gates)} and {currents.shape[-1]}")
    if np.any(~np.isfinite(currents)) or np.any(currents <= 0):
        raise FitError("a square-law fit needs positive drain currents")
    root = np.sqrt(currents)
    centred = gates - gates.mean()
    slope = (root * centred).sum(axis=-1) / (centred ** 2).sum()
    if np.any(slope <= 0):
        raise FitError("sqrt(Id) does not rise with the gate voltage")
    intercept = root.mean(axis=-1) - slope * gates.mean()
    return -intercept / slope, 2 * slope ** 2


@dataclass(frozen=True)
class Pair:
    size: Size
    seed: int
    gates: tuple
    dvt: np.ndarray
    dbeta: np.ndarray
    dvt_card: np.ndarray
    log: Path

    @property
    def samples(self):
        return len(self.dvt)

    @property
    def sigma_vt(self):
        return float(np.std(self.dvt, ddof=1))

    @property
    def sigma_beta(self):
        return float(np.std(self.dbeta, ddof=1))

    @property
    def sigma_card(self):
        return float(np.std(self.dvt_card, ddof=1))

    @property
    def correlation(self):
        return float(np.corrcoef(self.dvt, self.dbeta)[0, 1])


def gate_window(size, folder):
    """Gate voltages centred where the nominal sqrt(Id) is steepest, so that sqrt(Id) is nearly
    straight over them and a threshold shift changes the fitted slope least."""
    result = sim.run(nominal_bench(size), "", CORNER, name=f"nominal {size}", folder=folder, seed=None,
                     timeout=None)
    gates, current = read_nominal(result.log.read_text(errors="replace"), f"nominal {size} (log {result.log})")
    return steepest_window(gates, current, VDS)


def steepest_window(gates, current, top):
    """GATE_POINTS gate voltages GATE_STEP apart, centred where sqrt(Id) rises fastest and kept
    between the first swept gate voltage and top."""
    steepest = gates[np.argmax(np.gradient(np.sqrt(current), gates))]
    half = GATE_STEP * (GATE_POINTS - 1) / 2
    centre = min(max(round(float(steepest), 2), gates[0] + half), top - half)
    return tuple(round(centre + GATE_STEP * (index - (GATE_POINTS - 1) / 2), 4) for index in range(GATE_POINTS))


def run_pair(size, samples, seed, folder, gates=None):
    """Runs samples Monte Carlo draws of one pair in one ngspice process and returns the differences."""
    check_size(size)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST_SAMPLES:
        raise FitError(f"a pair needs at least {LEAST_SAMPLES} samples, not {samples!r}")
    folder = Path(folder)
    if gates is None:
        gates = gate_window(size, folder / "nominal")
    result = sim.run(monte_carlo_bench(size, gates, samples, seed), "", CORNER, name=f"mismatch {size}",
                     folder=folder / "monte_carlo", mismatch=True, seed=None, timeout=None)
    where = f"mismatch {size}, seed {seed} (log {result.log})"
    printed, currents, card = read_samples(result.log.read_text(errors="replace"), samples, len(gates), where)
    if not np.allclose(printed, gates, rtol=0, atol=1e-6):
        raise SimError(f"{where}: ngspice swept {printed.tolist()} V, not {list(gates)} V")
    vt, beta = square_law(printed, currents)
    return Pair(size, seed, tuple(gates), vt[0] - vt[1], (beta[0] - beta[1]) / ((beta[0] + beta[1]) / 2),
                card[0] - card[1], result.log)


@dataclass(frozen=True)
class Law:
    """sigma = coefficient * x through the origin, with each residual as measured / predicted - 1."""
    coefficient: float
    x: tuple
    sigma: tuple

    @classmethod
    def fitted(cls, x, sigma):
        x, sigma = np.asarray(x, dtype=float), np.asarray(sigma, dtype=float)
        # weights of 1/x^2, because the error of a sample sigma grows with the sigma itself
        return cls(float(np.mean(sigma / x)), tuple(x), tuple(sigma))

    def predict(self, x):
        return self.coefficient * np.asarray(x)

    @property
    def residuals(self):
        return tuple(float(value) for value in np.asarray(self.sigma) / self.predict(self.x) - 1)


@dataclass(frozen=True)
class DeviceFit:
    kind: str
    pairs: tuple
    vt_pure: Law
    vt: Law
    beta: Law
    card: Law

    @property
    def scaled(self):
        return self.kind == "nmos"


@dataclass(frozen=True)
class Check:
    pair: Pair
    predicted: float

    @property
    def residual(self):
        return self.pair.sigma_vt / self.predicted - 1


@dataclass(frozen=True)
class Fit:
    devices: dict
    samples: int
    checks: tuple = ()

    @property
    def seeds(self):
        return [pair.seed for device in self.devices.values() for pair in device.pairs] + \
               [check.pair.seed for check in self.checks]


def fit_device(kind, pairs):
    inverse_root = [1 / math.sqrt(pair.size.area) for pair in pairs]
    scaled = [x * factor(pair.size.w, pair.size.l) if kind == "nmos" else x
              for x, pair in zip(inverse_root, pairs)]
    vt_sigma = [pair.sigma_vt for pair in pairs]
    return DeviceFit(kind, tuple(pairs), Law.fitted(inverse_root, vt_sigma), Law.fitted(scaled, vt_sigma),
                     Law.fitted(inverse_root, [pair.sigma_beta for pair in pairs]),
                     Law.fitted(scaled, [pair.sigma_card for pair in pairs]))


def predicted_sigma_vt(device, size):
    scale = factor(size.w, size.l) if device.scaled else 1.0
    return device.vt.coefficient * scale / math.sqrt(size.area * size.fingers)


def fit(sizes=SIZES, samples=500, first_seed=FIRST_SEED, workers=None, runs=RUNS, checks=CHECKS):
    """Runs the Monte Carlo of every size in parallel, one ngspice process and one folder a size,
    fits A_VT and A_beta of each device, and holds the fitted model against the check pairs."""
    checked = check_sizes(sizes)
    check_pairs = [check_size(Size(kind, float(w), float(l), fingers)) for kind, w, l, fingers in checks]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST_SAMPLES:
        raise FitError(f"a fit needs at least {LEAST_SAMPLES} samples a size, not {samples!r}")
    workers = workers_module.available() if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise FitError(f"the worker count must be at least 1, not {workers!r}")

    jobs = [size for kind in MODELS for size in checked[kind]] + check_pairs
    runs = Path(runs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_pair, size, samples, first_seed + index, runs / size.name)
                   for index, size in enumerate(jobs)]
        try:
            pairs = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    fitted = pairs[:len(pairs) - len(check_pairs)]
    devices = {kind: fit_device(kind, [pair for pair in fitted if pair.size.kind == kind]) for kind in MODELS}
    tests = tuple(Check(pair, predicted_sigma_vt(devices[pair.size.kind], pair.size))
                  for pair in pairs[len(fitted):])
    return Fit(devices, samples, tests)


# outputs





def provenance(result, run_name, revision, literal=False):
    name = f"``{run_name}``" if literal else run_name
    return f"{name}, {result.samples} samples a size, {report.seed_text(result.seeds)}, git commit {revision}"


def render_model(result, command, provenance_text, revision):
    lines = [
        "# written by `parma fit`; do not edit",
        f"# command: {command}",
        f"# {provenance_text}",
        "",
        f"samples = {result.samples}",
        f'corner = "{CORNER.process}"',
        f"temperature_c = {CORNER.temp:g}",
        f"vds_v = {VDS:g}",
        f'commit = "{revision}"',
    ]
    for kind, device in result.devices.items():
        lines += [
            "",
            f"[{kind}]",
            f'model = "{MODELS[kind]}"',
            f"kit_factor = {'true' if device.scaled else 'false'}",
            f"a_vt_mv_um = {device.vt.coefficient * 1000:.4f}",
            f"a_vt_pure_mv_um = {device.vt_pure.coefficient * 1000:.4f}",
            f"a_beta_pct_um = {device.beta.coefficient * 100:.5f}",
            f"a_vt_card_mv_um = {device.card.coefficient * 1000:.4f}",
        ]
        for index, pair in enumerate(device.pairs):
            gates = ", ".join(f"{gate:g}" for gate in pair.gates)
            lines += [
                "",
                f"[[{kind}.size]]",
                f"w_um = {pair.size.w:g}",
                f"l_um = {pair.size.l:g}",
                f"seed = {pair.seed}",
                f"gates_v = [{gates}]",
                f"sigma_vt_mv = {pair.sigma_vt * 1000:.4f}",
                f"sigma_beta_pct = {pair.sigma_beta * 100:.5f}",
                f"sigma_vt_card_mv = {pair.sigma_card * 1000:.4f}",
                f"residual_vt_pct = {device.vt.residuals[index] * 100:.2f}",
                f"residual_vt_pure_pct = {device.vt_pure.residuals[index] * 100:.2f}",
                f"residual_beta_pct = {device.beta.residuals[index] * 100:.2f}",
            ]
    return "\n".join(lines) + "\n"




def _percent(value):
    return f"{value * 100:+.1f} %"


def render_doc(result, provenance_text, plot_name):
    nmos, pmos = result.devices["nmos"], result.devices["pmos"]
    error = 100 / math.sqrt(2 * (result.samples - 1))
    hand = KIT_A_VT["nmos"] * factor(1.0, 0.15) / math.sqrt(0.15)
    model_hand = nmos.vt.coefficient * factor(1.0, 0.15) / math.sqrt(0.15)
    ratio = {kind: device.vt.coefficient / device.card.coefficient for kind, device in result.devices.items()}
    card_error = {kind: device.card.coefficient / KIT_A_VT[kind] - 1 for kind, device in result.devices.items()}
    pairs = [pair for device in result.devices.values() for pair in device.pairs]
    following = sum(abs(pair.correlation) > 0.9 for pair in pairs)

    lines = [
        ".. written by `parma fit`; do not edit",
        "",
        "Mismatch model",
        "==============",
        "",
        "The offset equations and the optimiser take the mismatch of every matched pair from a model",
        "that is fitted to ngspice Monte Carlo runs of the kit's ``sky130_fd_pr__nfet_01v8`` and",
        "``sky130_fd_pr__pfet_01v8`` devices. For two devices of nf fingers, each finger w by L µm, the",
        "standard deviation of the threshold difference is",
        "",
        ".. math::",
        "",
        r"   \sigma(\Delta V_T) = \frac{A_{VT}\,F(w, L)}{\sqrt{w L n_f}} \;\text{(NMOS)}, \qquad",
        r"   \sigma(\Delta V_T) = \frac{A_{VT}}{\sqrt{w L n_f}} \;\text{(PMOS)},",
        "",
        "and that of the relative current-factor difference is A_β/sqrt(w·L·nf). The factor",
        "F(w, L) = (0.064/L + 0.992)(0.245/w + 0.965)(0.056/(w·L) + 0.999) is the one by which the",
        "kit's NMOS model card scales the threshold shift of every instance, with w the width of that",
        "instance. The PMOS card has no such factor. Fingers are separate instances with independent",
        "draws, so nf fingers divide both sigmas by sqrt(nf). ``parma.mismatch`` evaluates the model",
        "from ``models/mismatch.toml``, which ``parma fit`` writes together with this page.",
        "",
        *report.table("Fitted coefficients of a pair",
                ["Device", "A_VT (mV·µm)", "A_VT, pure law (mV·µm)", "A_β (%·µm)",
                 "A_VT of the card's Vth (mV·µm)", "A_VT from the kit's constant (mV·µm)"],
                [[kind.upper(), f"{device.vt.coefficient * 1000:.2f}", f"{device.vt_pure.coefficient * 1000:.2f}",
                  f"{device.beta.coefficient * 100:.3f}", f"{device.card.coefficient * 1000:.2f}",
                  f"{KIT_A_VT[kind] * 1000:.2f}"] for kind, device in result.devices.items()]),
        "The NMOS A_VT is fitted with F divided out, and it is the coefficient that the model uses.",
        "The pure law is equation (1) of \"Analytical Design and Verification of a High-Precision",
        "Comparator\" (section II.3), ΔV_TH = A_VTH/sqrt(W·L), fitted without F. It is given with its",
        "residuals below and is not used for the NMOS device. For the PMOS device both forms are the",
        "same fit.",
        "",
        "Method",
        "------",
        "",
        "Every size is simulated as a pair of identical single devices with a common gate and source,",
        f"at the typical process and {CORNER.temp:g} °C, with both drains held at |Vds| = {VDS:g} V so that",
        "the devices stay in saturation. One ngspice process loads the models and draws all samples",
        "of a size by ``reset``, with MC_MM_SWITCH = 1 and a fixed seed for each size. The deck has no",
        "``.option seed``, because with it every ``reset`` draws the same sample again.",
        "",
        f"The drain current of each device is taken at {GATE_POINTS} gate voltages {GATE_STEP * 1000:g} mV apart,",
        "centred on the gate voltage at which the square root of the nominal current rises fastest,",
        "where sqrt(Id) is nearly straight. A straight line fitted to sqrt(Id) against Vgs,",
        "sqrt(Id) = sqrt(β/2)(Vgs − VT), gives the threshold VT and the current factor β of the device.",
        "Every sample gives ΔVT = VT_a − VT_b and Δβ/β = (β_a − β_b)/((β_a + β_b)/2). The threshold",
        "that the BSIM4 model of each device reports (``vth``) is recorded as well, and its pair",
        "difference is fitted in the same way as a check on the extraction.",
        "",
        "The sample sigmas are fitted against 1/sqrt(W·L), or against F/sqrt(W·L), by a line through",
        "the origin. Each size is weighted by the inverse square of its abscissa, so that every size",
        "counts by its relative error. That error is about the same for all sizes, because the",
        f"standard error of a sample sigma is a fixed fraction of it ({error:.1f} % for {result.samples} samples).",
        "A residual is the measured sigma divided by the predicted one, minus one.",
        "",
        "Results",
        "-------",
        "",
    ]

    for device in (nmos, pmos):
        name = device.kind.upper()
        rows = []
        for index, pair in enumerate(device.pairs):
            size = pair.size
            scale = factor(size.w, size.l) if device.scaled else 1.0
            rows.append([f"{size.w:g}/{size.l:g}", f"{size.area:.4g}", f"{scale:.3f}", f"{pair.seed}",
                         f"{pair.sigma_vt * 1000:.2f}",
                         f"{device.vt_pure.predict(device.vt_pure.x[index]) * 1000:.2f}",
                         _percent(device.vt_pure.residuals[index]),
                         f"{device.vt.predict(device.vt.x[index]) * 1000:.2f}",
                         _percent(device.vt.residuals[index]),
                         f"{pair.sigma_card * 1000:.2f}"])
        lines += report.table(f"Threshold of the {name} pairs",
                        ["w/L (µm)", "W·L (µm²)", "F", "Seed", "σ(ΔVT) (mV)", "Pure law (mV)", "Residual",
                         "Model (mV)", "Residual", "σ(ΔVth) of the card (mV)"], rows)

    for device in (nmos, pmos):
        name = device.kind.upper()
        rows = [[f"{pair.size.w:g}/{pair.size.l:g}", f"{pair.sigma_beta * 100:.3f}",
                 f"{device.beta.predict(device.beta.x[index]) * 100:.3f}", _percent(device.beta.residuals[index]),
                 f"{pair.correlation:+.2f}"] for index, pair in enumerate(device.pairs)]
        lines += report.table(f"Current factor of the {name} pairs",
                        ["w/L (µm)", "σ(Δβ/β) (%)", "A_β law (%)", "Residual", "Correlation with ΔVT"], rows)

    if result.checks:
        lines += [
            "The fitted model is held against Monte Carlo runs of pairs that were not fitted, with",
            "seeds of their own: a single NMOS finger of the smallest size, where F is largest, and",
            "two NMOS devices of two fingers each, whose four instances draw their thresholds",
            "independently.",
            "",
            *report.table("Model against pairs outside the fit",
                    ["Pair", "Seed", "σ(ΔVT) (mV)", "Model (mV)", "Residual"],
                    [[str(check.pair.size), f"{check.pair.seed}", f"{check.pair.sigma_vt * 1000:.2f}",
                      f"{check.predicted * 1000:.2f}", _percent(check.residual)] for check in result.checks]),
        ]

    lines += [
        f".. figure:: {plot_name}",
        "",
        "   Sigma of the pair differences against 1/sqrt(W·L), with the fitted lines. For the NMOS",
        "   threshold the crosses are the model with F at each size.",
        f"   Made by {provenance_text}.",
        "",
        "The current factors of the kit's continuous models do not vary, so A_β was expected near",
        "zero. What the fit finds is the change of slope that the line fit reads from each threshold",
        f"shift. The correlation of Δβ/β with ΔVT exceeds 0.9 in magnitude at {following} of the {len(pairs)} sizes.",
        "A_β is reported as found.",
        "",
        "Hand check",
        "----------",
        "",
        "The kit gives the mismatch between two devices as its matching constant times",
        "sqrt(2/(W·L)), with ``sw_mm_vth0`` = 3.356e-3 V·µm for the NMOS device and 5.856e-3 V·µm for",
        "the PMOS device in ``models_global.spice``. A_VT of a pair is therefore",
        f"{KIT_A_VT['nmos'] * 1000:.2f} mV·µm for the NMOS device and {KIT_A_VT['pmos'] * 1000:.2f} mV·µm for the PMOS",
        f"device. With F, an NMOS pair of 1/0.15 µm has {hand * 1000:.1f} mV, and the model gives",
        f"{model_hand * 1000:.1f} mV. The thresholds that the model cards report give",
        f"{nmos.card.coefficient * 1000:.2f} mV·µm ({_percent(card_error['nmos'])}) and "
        f"{pmos.card.coefficient * 1000:.2f} mV·µm ({_percent(card_error['pmos'])}) against these constants.",
        f"The line fit of sqrt(Id) gives {ratio['nmos']:.2f} (NMOS) and {ratio['pmos']:.2f} (PMOS) times the A_VT",
        "of the card's thresholds, because the part of each threshold shift that it reads as a change",
        "of slope is missing from its ΔVT.",
    ]
    return "\n".join(lines) + "\n"


def render_plot(result, provenance_text, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(9, 7), sharex="col")
    for column, (kind, device) in enumerate(result.devices.items()):
        x = np.array(device.vt_pure.x)
        span = np.linspace(0, x.max() * 1.05, 50)
        top, bottom = axes[0][column], axes[1][column]

        top.plot(x, np.array(device.vt_pure.sigma) * 1000, "o", label="Monte Carlo")
        top.plot(span, device.vt_pure.predict(span) * 1000, "-",
                 label=f"pure law, A_VT = {device.vt_pure.coefficient * 1000:.2f} mV·µm")
        if device.scaled:
            top.plot(x, device.vt.predict(device.vt.x) * 1000, "x", markersize=8,
                     label=f"model with F, A_VT = {device.vt.coefficient * 1000:.2f} mV·µm")
        top.set_title(f"{kind.upper()} ({MODELS[kind]})", fontsize=9)
        top.set_ylabel("σ(ΔVT) (mV)")
        top.legend(fontsize=7)

        bottom.plot(x, np.array(device.beta.sigma) * 100, "o", label="Monte Carlo")
        bottom.plot(span, device.beta.predict(span) * 100, "-",
                    label=f"A_β = {device.beta.coefficient * 100:.3f} %·µm")
        bottom.set_xlabel("1/sqrt(W·L) (1/µm)")
        bottom.set_ylabel("σ(Δβ/β) (%)")
        bottom.legend(fontsize=7)
        for axis in (top, bottom):
            axis.set_xlim(left=0)
            axis.set_ylim(bottom=0)
            axis.grid(alpha=0.3)

    report.save_figure(figure, provenance_text, path, fontsize=8)




def write(result, command, run_name, model=MODEL, doc=DOC):
    """Writes the model, the page and its plot, each through a temporary file, and renames them only
    when all three are complete."""
    model, doc = Path(model), Path(doc)
    plot = doc.with_suffix(".png")
    revision = report.commit()
    made_by = provenance(result, run_name, revision)
    model_text = render_model(result, command, made_by, revision)
    doc_text = render_doc(result, provenance(result, run_name, revision, literal=True), plot.name)
    return report.write_together([(model, lambda path: path.write_text(model_text, encoding="utf-8")),
                                  (doc, lambda path: path.write_text(doc_text, encoding="utf-8")),
                                  (plot, lambda path: render_plot(result, made_by, path))])
