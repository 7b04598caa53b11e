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


def _tag(value):
    return f"{round(value, 3):g}".replace(".", "p")


class PCells:
    """The kit's device PCells in one layout, one static cell for each set of parameters.

    Each variant is copied into a static cell named after prefix and its
    parameters, so that the cells of several stages can share one GDS file.
    """

    def __init__(self, kit, prefix):
        _load_library(kit)
        self.kit = kit
        self.prefix = prefix
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = kit.technology
        self._variants = {}
        self.footprints = {}

    def mos(self, kind, width, length, fingers):
        name = {"nmos": self.kit.nmos_pcell, "pmos": self.kit.pmos_pcell}[kind]
        key = (name, round(width, 3), round(length, 3), fingers)
        if key not in self._variants:
            cell = self.layout.create_cell(name, self.kit.pcell_library, {"w": _um(width), "l": _um(length), "ng": fingers})
            if cell is None:
                raise KitError(f"the kit library {self.kit.pcell_library} has no PCell {name}")
            static = self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
            self.layout.delete_cell(cell.cell_index())
            static.name = f"{self.prefix}_{kind}_w{_tag(width)}_l{_tag(length)}_ng{fingers}"
            self._variants[key] = static
        return self._variants[key]

    def rppd(self, width, length):
        key = ("rppd", round(width, 3), round(length, 3))
        if key not in self._variants:
            cell = self.layout.create_cell("rppd", self.kit.pcell_library, {"w": _um(width), "l": _um(length), "b": 0})
            if cell is None:
                raise KitError(f"the kit library {self.kit.pcell_library} has no PCell rppd")
            static = self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
            self.layout.delete_cell(cell.cell_index())
            static.name = f"{self.prefix}_rppd_w{_tag(width)}_l{_tag(length)}"
            self._variants[key] = static
        return self._variants[key]
