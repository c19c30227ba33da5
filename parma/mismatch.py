import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from parma.design import L_MIN_UM, W_MIN_UM
from parma.errors import ParmaError

MODEL = Path(__file__).resolve().parent.parent / "models" / "mismatch.toml"
KINDS = ("nmos", "pmos")


class MismatchError(ParmaError):
    pass


def factor(w, l):
    """The kit's width and length factor on the threshold shift of one nfet_01v8 instance, w and l in um."""
    # models_fet.spice, subckt sky130_fd_pr__nfet_01v8: delvto = swx_vth*(0.008*8/l+0.992)
    # *(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999), and swx_vth holds the AGAUSS mismatch term.
    # The pfet_01v8 card adds its mismatch term outside the factor.
    return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)


@dataclass(frozen=True)
class Coefficients:
    a_vt: float
    a_beta: float
    scaled: bool


@dataclass(frozen=True)
class Sigma:
    vt: float
    beta: float


@dataclass(frozen=True)
class Model:
    """Pair mismatch: sigma of the threshold difference in V and of the relative current-factor
    difference, for two devices of nf fingers of w/l um each."""
    nmos: Coefficients
    pmos: Coefficients
    source: str

    def _area(self, w, l, nf):
        for key, value, least in (("w", w, W_MIN_UM), ("l", l, L_MIN_UM)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MismatchError(f"{key} = {value!r} is not a size in um")
            if value < least - 1e-9:
                raise MismatchError(f"{key} = {value:g} um is below the kit's least {key} of {least} um")
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise MismatchError(f"nf = {nf!r} must be a whole number of at least 1")
        return w * l * nf

    def sigma_vt(self, w, l, nf=1, nmos=True):
        coefficients = self.nmos if nmos else self.pmos
        sigma = coefficients.a_vt / math.sqrt(self._area(w, l, nf))
        return sigma * factor(w, l) if coefficients.scaled else sigma

    def sigma_beta(self, w, l, nf=1, nmos=True):
        coefficients = self.nmos if nmos else self.pmos
        return coefficients.a_beta / math.sqrt(self._area(w, l, nf))

    def device(self, device):
        """The pair sigmas of a parma.design.Device and its matched partner."""
        return Sigma(self.sigma_vt(device.w, device.l, device.nf, device.is_nmos),
                     self.sigma_beta(device.w, device.l, device.nf, device.is_nmos))


def _coefficient(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MismatchError(f"{where}: {key} must be a number of at least 0, not {value!r}")
    return float(value)


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{source}: not a readable mismatch model: {error}") from None

    kinds = {}
    for kind in KINDS:
        table = data.get(kind)
        where = f"{source}: [{kind}]"
        if not isinstance(table, dict):
            raise MismatchError(f"{source}: the model has no [{kind}] table")
        a_vt = _coefficient(table, "a_vt_mv_um", where)
        if a_vt == 0:
            raise MismatchError(f"{where}: a_vt_mv_um is 0, which no fit of the kit gives")
        a_beta = _coefficient(table, "a_beta_pct_um", where)
        scaled = table.get("kit_factor")
        if not isinstance(scaled, bool):
            raise MismatchError(f"{where}: kit_factor must be true or false, not {scaled!r}")
        kinds[kind] = Coefficients(a_vt / 1000, a_beta / 100, scaled)
    return Model(kinds["nmos"], kinds["pmos"], source)


def load(path=MODEL):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MismatchError(f"{path}: no mismatch model; `make fit` writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot read the mismatch model: {error}") from None
    return parse(text, str(path))
