import tomllib
from dataclasses import dataclass
from pathlib import Path

from parma.errors import DesignError

GRID_UM = 0.005
W_MIN_UM = 0.42
L_MIN_UM = 0.15
W_MAX_UM = 20.0
L_MAX_UM = 4.0
NF_MAX = 16

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

# every device of the current-controlled latch, with its kind
DEVICES = {
    "input_a": NMOS,
    "input_b": NMOS,
    "latch_na": NMOS,
    "latch_nb": NMOS,
    "latch_pa": PMOS,
    "latch_pb": PMOS,
    "precharge_a": PMOS,
    "precharge_b": PMOS,
    "tail": NMOS,
    "buffer_na": NMOS,
    "buffer_pa": PMOS,
    "buffer_nb": NMOS,
    "buffer_pb": PMOS,
}

PAIRS = [
    ("input_a", "input_b"),
    ("latch_na", "latch_nb"),
    ("latch_pa", "latch_pb"),
    ("precharge_a", "precharge_b"),
    ("buffer_na", "buffer_nb"),
    ("buffer_pa", "buffer_pb"),
]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int

    @property
    def is_nmos(self):
        return self.model == NMOS


@dataclass(frozen=True)
class Design:
    cell: str
    origin: str
    devices: dict
    source: str

    def __getitem__(self, name):
        return self.devices[name]


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def check_device(name, model, w, l, nf, where):
    if w < W_MIN_UM - 1e-9:
        raise DesignError(f"{where}: w = {w:g} um is below the kit's least width of {W_MIN_UM} um")
    if l < L_MIN_UM - 1e-9:
        raise DesignError(f"{where}: l = {l:g} um is below the kit's least length of {L_MIN_UM} um")
    if w > W_MAX_UM or l > L_MAX_UM:
        raise DesignError(f"{where}: w = {w:g} um, l = {l:g} um is outside the sizes this tool draws "
                          f"(w up to {W_MAX_UM} um, l up to {L_MAX_UM} um)")
    for key, value in (("w", w), ("l", l)):
        if not on_grid(value):
            raise DesignError(f"{where}: {key} = {value:g} um is off the {GRID_UM * 1000:g} nm grid")
    if not 1 <= nf <= NF_MAX:
        raise DesignError(f"{where}: nf = {nf} must lie between 1 and {NF_MAX}")
    return Device(name, model, round(w, 3), round(l, 3), nf)


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not a readable TOML design: {error}") from None

    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise DesignError(f"{source}: the design names no cell")
    table = data.get("device")
    if not isinstance(table, dict):
        raise DesignError(f"{source}: the design has no [device.NAME] tables")

    unknown = sorted(set(table) - set(DEVICES))
    if unknown:
        raise DesignError(f"{source}: unknown devices {', '.join(unknown)}")
    missing = [name for name in DEVICES if name not in table]
    if missing:
        raise DesignError(f"{source}: no sizing for {', '.join(missing)}")

    devices = {}
    for name, model in DEVICES.items():
        entry = table[name]
        where = f"{source}: device {name}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where} is not a table")
        extra = sorted(set(entry) - {"w", "l", "nf"})
        if extra:
            raise DesignError(f"{where}: unknown keys {', '.join(extra)}")
        for key in ("w", "l", "nf"):
            if key not in entry:
                raise DesignError(f"{where}: {key} is missing")
        nf = entry["nf"]
        if isinstance(nf, bool) or not isinstance(nf, int):
            raise DesignError(f"{where}: nf must be a whole number, not {nf!r}")
        w = _number(where, "w", entry["w"])
        l = _number(where, "l", entry["l"])
        devices[name] = check_device(name, model, w, l, nf, where)

    for a, b in PAIRS:
        da, db = devices[a], devices[b]
        if (da.w, da.l, da.nf) != (db.w, db.l, db.nf):
            raise DesignError(f"{source}: {a} and {b} are a matched pair and must have the same w, l and nf")

    # each input finger is drawn in series with a latch NMOS finger on one diffusion
    inp, lat = devices["input_a"], devices["latch_na"]
    if (inp.w, inp.nf) != (lat.w, lat.nf):
        raise DesignError(f"{source}: the input pair and the latch NMOS pair share their diffusion, "
                          f"so they need the same w and nf (input {inp.w:g} um x {inp.nf}, "
                          f"latch {lat.w:g} um x {lat.nf})")

    return Design(cell, str(data.get("origin", "")), devices, source)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot read the design: {error}") from None
    return parse(text, str(path))
