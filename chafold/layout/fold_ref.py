"""The reference cell fold_ref, drawn in the frame of fold_gm."""

from chafold.layout.blocks import LayoutError
from chafold.layout.fold_gm import AMPLIFIER_ARRAYS, Edges, cell_blocks, draw_cell
from chafold.layout.pcells import PCells
from chafold.layout.tech import get_tech

REF_ARRAYS = {
    **AMPLIFIER_ARRAYS,
    "sources_p": ({"A": "MPA1T1", "B": "MPA1T2", "C": "MPA2T1", "D": "MPA2T2"}, ("ACDB",)),
}


def copy_names(design):
    """The replica pass device MPP, then one copy a stage in stage order."""
    return ("MPP", *(f"MPC{k}" for k in range(1, design["stages"] + 1)))


def draw_ref(design, height=None):
    """fold_ref at its own height, with IREF1 to IREFn leaving the top edge from left to right."""
    if height is not None:
        raise LayoutError("fold_ref takes its own height and shares no frame")
    pcells = PCells(design["kit"], design["name"])
    tech = get_tech(design["kit"])
    items = cell_blocks(pcells, tech, design, REF_ARRAYS, copy_names(design))
    irefs = tuple(f"IREF{k}" for k in range(1, design["stages"] + 1))
    return draw_cell(design, items, Edges(through=("VBN", "VBP", "VCN", "VCP"), left=("VREFP", "VREFN"), top=irefs))
