"""Routing channels below each band of blocks and the riser column."""

from collections import defaultdict

TRACK_PITCH = 0.44
TRACK_WIDTH = 0.21
TRACK_MARGIN = 0.8
TRACK_END = 0.15
TRACK_MIN_LENGTH = 0.5
MIN_HEIGHT = 3.2
STUB_WIDTH = 0.2
RISER_WIDTH = 0.2
RISER_MIN_LENGTH = 0.75
END_CAP = 0.145


def channel_height(terminals):
    count = len({terminal.net for terminal in terminals})
    return max(MIN_HEIGHT, 2 * TRACK_MARGIN + (count - 1) * TRACK_PITCH + TRACK_WIDTH)


def draw_channel(canvas, terminals, top, risers, metal2=()):
    """One Metal1 track for each net below top, a Metal2 stub from each terminal.

    The terminals of metal2 are already on Metal2 and take no Via1 of their
    own. Returns {net: track y} so that the caller can tie the risers.
    """
    by_net = defaultdict(list)
    for terminal in terminals:
        by_net[terminal.net].append((terminal, True))
    for terminal in metal2:
        by_net[terminal.net].append((terminal, False))

    tracks = {}
    y = top - TRACK_MARGIN - TRACK_WIDTH / 2
    for net in sorted(by_net):
        y = canvas.snap(y)
        tracks[net] = y
        xs = [terminal.x for terminal, _ in by_net[net]]
        if net in risers:
            xs.append(risers[net])
            canvas.via1(risers[net], y)
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        if right - left < TRACK_MIN_LENGTH:
            middle = (left + right) / 2
            left, right = middle - TRACK_MIN_LENGTH / 2, middle + TRACK_MIN_LENGTH / 2
        canvas.hbar("metal1", left, right, y, TRACK_WIDTH)
        for terminal, metal1 in by_net[net]:
            if metal1:
                canvas.via1(terminal.x, terminal.y)
            canvas.via1(terminal.x, y)
            canvas.vbar("metal2", terminal.x, y - END_CAP, terminal.y + END_CAP, STUB_WIDTH)
        y -= TRACK_PITCH
    return tracks


def draw_risers(canvas, risers, points):
    """A Metal2 riser for each net from its lowest to its highest point."""
    for net, x in risers.items():
        ys = points.get(net)
        if not ys:
            raise ValueError(f"net {net} has a riser and nothing to join")
        bottom, top = min(ys) - END_CAP, max(ys) + END_CAP
        if top - bottom < RISER_MIN_LENGTH:
            bottom = top - RISER_MIN_LENGTH
        canvas.vbar("metal2", x, bottom, top, RISER_WIDTH)
