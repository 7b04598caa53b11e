"""Brute-force grid over the sizer's knobs, on the same constraint functions."""

import itertools
import time
from dataclasses import dataclass

import numpy as np

from chafold import sizer, sizing

MAX_POINTS = 2_000_000
CHUNK = 4000


@dataclass
class GridResult:
    knobs: dict
    area_um2: float
    points: int
    feasible: int
    seconds: float


def axes(structure, counts, bounds=None):
    """Evenly spaced values of every free knob, {knob: array}."""
    bounds = bounds or {}
    result = {}
    for name in sizer.FREE[structure]:
        low, high = bounds.get(name, sizing.KNOBS[name])
        count = counts.get(name, 1)
        result[name] = np.array([low]) if count == 1 else np.linspace(low, high, count)
    return result


def search(spec, kitdata, structure, values, ignore=()):
    """Least feasible area over the product of the axis values, rows in ignore left out."""
    names = list(sizer.FREE[structure])
    total = int(np.prod([len(values[name]) for name in names]))
    if total > MAX_POINTS:
        raise sizing.SizingError(f"the grid holds {total} points, more than {MAX_POINTS}")
    start = time.perf_counter()
    best_area, best_knobs, feasible = np.inf, None, 0
    product = itertools.product(*(values[name] for name in names))
    while True:
        chunk = list(itertools.islice(product, CHUNK))
        if not chunk:
            break
        vector = np.array(chunk).T
        knobs = sizer.knobs_of(vector, structure)
        evaluation = sizing.evaluate(knobs, structure, spec, kitdata)
        ok = (sizer.penalty(evaluation, ignore=ignore) == 0) & np.isfinite(np.asarray(evaluation.area_um2, float))
        feasible += int(ok.sum())
        if ok.any():
            area = np.where(ok, np.asarray(evaluation.area_um2, float), np.inf)
            index = int(np.argmin(area))
            if area[index] < best_area:
                best_area = float(area[index])
                best_knobs = {name: float(np.asarray(value)[index]) for name, value in knobs.items()}
    return GridResult(best_knobs, best_area, total, feasible, time.perf_counter() - start)


def least_area(spec, kitdata, structure, counts, rounds=3, ignore=()):
    """Least feasible area from a grid over the whole knob range, then grids of
    the same counts over the cells around the best point of the round before.

    Every round is a full product grid; the rounds together hold at most
    MAX_POINTS points.
    """
    bounds = {name: sizing.KNOBS[name] for name in sizer.FREE[structure]}
    total = rounds * int(np.prod([counts.get(name, 1) for name in bounds]))
    if total > MAX_POINTS:
        raise sizing.SizingError(f"the grid holds {total} points over {rounds} rounds, more than {MAX_POINTS}")
    best, points, feasible, seconds = None, 0, 0, 0.0
    for _ in range(rounds):
        values = axes(structure, counts, bounds)
        found = search(spec, kitdata, structure, values, ignore)
        points += found.points
        feasible += found.feasible
        seconds += found.seconds
        if found.knobs is None:
            break
        if best is None or found.area_um2 < best.area_um2:
            best = found
        narrowed = {}
        for name, (low, high) in bounds.items():
            count = counts.get(name, 1)
            step = (high - low) / (count - 1) if count > 1 else 0.0
            centre = best.knobs[name]
            low_limit, high_limit = sizing.KNOBS[name]
            narrowed[name] = (max(low_limit, centre - step), min(high_limit, centre + step)) if count > 1 else (low, high)
        bounds = narrowed
    if best is None:
        return GridResult(None, np.inf, points, feasible, seconds)
    return GridResult(best.knobs, best.area_um2, points, feasible, seconds)
