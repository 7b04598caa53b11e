"""Facts of the process kits that chafold can target."""

import os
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
