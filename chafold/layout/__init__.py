"""Layout generators of the chafold cells."""

from chafold import bias, frontend, stage
from chafold.layout import fold_bias, fold_gm, fold_ref
from chafold.layout.blocks import LayoutError
from chafold.layout.fold_stage import draw_stage, frame_height
from chafold.layout.wells import Well, wells_text

BUILDERS = {
    stage.CELL: (draw_stage, frame_height),
    frontend.GM_CELL: (fold_gm.draw_gm, fold_gm.frame_height),
    frontend.REF_CELL: (fold_ref.draw_ref, fold_gm.frame_height),
    bias.CELL: (fold_bias.draw_bias, fold_bias.frame_height),
}


def build_layout(design, height=None):
    """The klayout.db.Layout of the design's cell, whose top cell carries the design's name.

    height is the frame height shared by a chain; by default the cell takes its own.
    """
    return BUILDERS[design["cell"]][0](design, height)[0]


def build_layout_wells(design, height=None):
    """The layout of build_layout and the n-wells drawn in it, each a Well with its net."""
    return BUILDERS[design["cell"]][0](design, height)


def chain_height(designs):
    """The frame height at which every design of a chain fits, so that they abut."""
    cells = {design["cell"] for design in designs}
    if len(cells) != 1:
        raise LayoutError(f"a chain frame is shared by one kind of cell, not {', '.join(sorted(cells))}")
    return BUILDERS[cells.pop()][1](designs)


__all__ = ["LayoutError", "Well", "build_layout", "build_layout_wells", "chain_height", "wells_text"]
