"""Facts of the process kits that chafold can target."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    nmos_model: str
    pmos_model: str
    pcell_library: str
    nmos_pcell: str
    pmos_pcell: str
    ptap_pcell: str
    ntap_pcell: str
    technology: str
    min_width_um: float
    min_length_um: float
    corner_lib: str

    @property
    def root(self) -> Path:
        base = os.environ.get("PDK_ROOT")
        if not base:
            raise KitError("PDK_ROOT is not set")
        path = Path(base) / self.name
        if not path.is_dir():
            raise KitError(f"kit {self.name} is not installed under {base}")
        return path

    @property
    def klayout_python(self) -> Path:
        return self.root / "libs.tech" / "klayout" / "python"

    @property
    def ngspice_models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"


KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        nmos_model="sg13_hv_nmos",
        pmos_model="sg13_hv_pmos",
        pcell_library="SG13_dev",
        nmos_pcell="nmosHV",
        pmos_pcell="pmosHV",
        ptap_pcell="ptap1",
        ntap_pcell="ntap1",
        technology="sg13g2",
        min_width_um=0.3,
        min_length_um=0.45,
        corner_lib="cornerMOShv.lib",
    ),
}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r}; chafold knows {known}") from None


# Local mismatch of the thick-oxide devices and the rppd resistor.
#
# sg13g2_moshv_mismatch.lib sets the coefficients, and
# sg13g2_moshv_mod_mismatch.lib draws each device's shifts as
#     delvto = agauss(0, <name>_delvto_mm/sqrt(m*l*w*1e12), 1)
#     factuo = agauss(1, <name>_factuo_mm/sqrt(m*l*w*1e12), 1)
# with w (all fingers) and l in metres, so the sigma of one device is the
# coefficient over sqrt(W L) with W, L in um: delvto_mm is A_VT in V um and
# factuo_mm is A_beta (relative) in um.  ng does not enter.  The same file
# also varies w and l by an absolute sigma of dw_mm and dl_mm (3 nm); that
# part is not in Mismatch.
#
# In resistors_mod_mismatch.lib, .subckt rppd passes smm_rsh (in % um) and a
# unit normal nsmm_rsh to the r3_cmc model, which scales the sheet resistance
# by exp(0.01*nsmm_rsh*smm_rsh/sqrt(m*L*W)) with L, W in um, so the sigma of
# dR/R of one resistor is 0.01*smm_rsh/sqrt(W L).

MOS_MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"
MOS_MISMATCH_MODELS = "sg13g2_moshv_mod_mismatch.lib"
RES_MISMATCH_LIB = "resistors_mod_mismatch.lib"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MOS_LAW = "{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))"


@dataclass(frozen=True)
class Mismatch:
    nmos_avt_vum: float
    nmos_abeta_um: float
    pmos_avt_vum: float
    pmos_abeta_um: float
    rppd_arsh_um: float


def _library_text(folder, name):
    path = Path(folder) / name
    try:
        return path, path.read_text()
    except OSError as err:
        raise KitError(f"cannot read kit library {path}: {err.strerror}") from None


def _statements(text):
    """The lines of a SPICE library with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _coefficient(path, statements, name):
    """The value of `name = number` in the statements; KitError if absent or unreadable."""
    assignment = re.compile(rf"(?<![\w]){re.escape(name)}\s*=", re.IGNORECASE)
    value = re.compile(rf"(?<![\w]){re.escape(name)}\s*=\s*({_NUMBER})(?=\s|$)", re.IGNORECASE)
    setting = [line for line in statements if assignment.search(line)]
    if not setting:
        raise KitError(f"kit library {path} does not set the mismatch coefficient {name}")
    if len(setting) > 1:
        raise KitError(f"kit library {path} sets the mismatch coefficient {name} more than once")
    match = value.search(setting[0])
    if not match:
        raise KitError(f"kit library {path}: cannot read the mismatch coefficient {name} from {setting[0]!r}")
    number = float(match.group(1))
    if not math.isfinite(number) or number <= 0:
        raise KitError(f"kit library {path}: mismatch coefficient {name} must be positive, not {number:g}")
    return number


def _check_mos_law(path, text, name):
    """Every use of `name` in the device models must be the area law read above."""
    flat = re.sub(r"\s+", "", text)
    uses = [match.start() for match in re.finditer(rf"(?<![\w]){re.escape(name)}(?![\w])", flat)]
    law = _MOS_LAW.format(name=name)
    if not uses:
        raise KitError(f"kit library {path} does not use the mismatch coefficient {name}")
    for start in uses:
        if not flat.startswith(law, start) or not re.search(r"agauss\([01],$", flat[max(0, start - 12):start]):
            raise KitError(
                f"kit library {path}: mismatch coefficient {name} is not used as "
                f"agauss(nominal, {name}/sqrt(m*l*w*1e12), 1); chafold reads no other law"
            )


def _subcircuit(path, statements, name):
    inside, body = False, []
    for line in statements:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    if inside:
        raise KitError(f"kit library {path}: .subckt {name} has no .ends")
    raise KitError(f"kit library {path} has no .subckt {name}")


def read_mismatch(kit, root=None) -> Mismatch:
    """Mismatch coefficients of the kit's thick-oxide MOS and rppd, per device (W, L in um)."""
    folder = Path(root) if root is not None else kit.ngspice_models
    values = {}
    path, text = _library_text(folder, MOS_MISMATCH_LIB)
    statements = _statements(text)
    models_path, models_text = _library_text(folder, MOS_MISMATCH_MODELS)
    for kind, model in (("nmos", "sg13g2_hv_nmos"), ("pmos", "sg13g2_hv_pmos")):
        for field, suffix in (("avt_vum", "delvto_mm"), ("abeta_um", "factuo_mm")):
            name = f"{model}_{suffix}"
            values[f"{kind}_{field}"] = _coefficient(path, statements, name)
            _check_mos_law(models_path, models_text, name)

    path, text = _library_text(folder, RES_MISMATCH_LIB)
    body = _subcircuit(path, _statements(text), "rppd")
    flat = re.sub(r"\s+", "", " ".join(body)).lower()
    if "sw_mman=1" not in flat or "nsmm_rsh='gauss(1,1,(mm_ok!=1?0:1))'" not in flat:
        raise KitError(
            f"kit library {path}: .subckt rppd does not draw nsmm_rsh as a unit normal with sw_mman=1; "
            "chafold reads no other law for smm_rsh"
        )
    values["rppd_arsh_um"] = 0.01 * _coefficient(f"{path} (.subckt rppd)", body, "smm_rsh")
    return Mismatch(**values)
