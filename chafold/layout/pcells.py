"""Loading the kit's PCell library into a standalone klayout.db layout."""

import importlib
import sys

import klayout.db as db

from chafold.kit import KitError
from chafold.layout.tech import get_tech


def _load_library(kit):
    base = kit.klayout_python
    for path in (base, base / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"the kit's KLayout Python folder {path} is missing")
        if str(path) not in sys.path:
            sys.path.append(str(path))
    importlib.import_module(get_tech(kit).pcell_module)


def _um(value):
    return f"{round(value, 3):g}u"


class PCells:
    """The kit's device PCells in one layout, one variant for each set of parameters."""

    def __init__(self, kit):
        _load_library(kit)
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = kit.technology
        self._variants = {}

    def mos(self, kind, width, length, fingers):
        name = {"nmos": self.kit.nmos_pcell, "pmos": self.kit.pmos_pcell}[kind]
        key = (name, round(width, 3), round(length, 3), fingers)
        if key not in self._variants:
            cell = self.layout.create_cell(name, self.kit.pcell_library, {"w": _um(width), "l": _um(length), "ng": fingers})
            if cell is None:
                raise KitError(f"the kit library {self.kit.pcell_library} has no PCell {name}")
            self._variants[key] = cell
        return self._variants[key]
