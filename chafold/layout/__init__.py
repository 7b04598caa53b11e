"""Layout generators of the chafold cells."""

from chafold import stage
from chafold.layout.blocks import LayoutError
from chafold.layout.fold_stage import build_stage

BUILDERS = {stage.CELL: build_stage}


def build_layout(design):
    """The klayout.db.Layout of the design's cell, whose top cell carries the cell's name."""
    return BUILDERS[design["cell"]](design)


__all__ = ["LayoutError", "build_layout"]
