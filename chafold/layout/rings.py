"""Closed guard rings of tap diffusion with contacts and a Metal1 strap."""

from dataclasses import dataclass

import klayout.db as db

from chafold.layout.devices import Terminal

CONTACT_PITCH = 0.6
STRAP_WIDTH = 0.3


@dataclass(frozen=True)
class Ring:
    outer: db.DBox
    tie: Terminal


def _frame(canvas, layer, inner, outer):
    canvas.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.box(layer, outer.left, inner.top, outer.right, outer.top)
    canvas.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    canvas.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def _steps(start, stop, pitch):
    count = max(1, int((stop - start) / pitch))
    return [start + (stop - start) * k / count for k in range(count + 1)]


def draw_ring(canvas, inner, tap, net):
    """Draw a ptap or ntap ring just outside inner and return it with its tie point."""
    tech = canvas.tech
    width = tech.tap_width
    outer = inner.enlarged(width, width)
    _frame(canvas, "activ", inner, outer)

    centre = inner.enlarged(width / 2, width / 2)
    half = STRAP_WIDTH / 2
    _frame(canvas, "metal1", centre.enlarged(-half, -half), centre.enlarged(half, half))
    for y in (centre.bottom, centre.top):
        for x in _steps(centre.left, centre.right, CONTACT_PITCH):
            canvas.contact(canvas.snap(x), y)
    for x in (centre.left, centre.right):
        for y in _steps(centre.bottom, centre.top, CONTACT_PITCH)[1:-1]:
            canvas.contact(x, canvas.snap(y))

    if tap == "ptap":
        margin = tech.psd_enclosure
        _frame(canvas, "psd", inner.enlarged(-margin, -margin), outer.enlarged(margin, margin))
    elif tap == "ntap":
        well = outer.enlarged(tech.nwell_enclosure, tech.nwell_enclosure)
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)
    else:
        raise ValueError(f"unknown tap kind {tap!r}")

    return Ring(outer, Terminal(net, centre.left, centre.bottom))
