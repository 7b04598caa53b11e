"""Least-area search of the stage chain and the design files it writes."""

import math
import time
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from chafold import sizing

SEED = 7
POPULATION = 30
GENERATIONS = 30
STARTS = 4
FINGER_UM = 10.0

FREE = {
    "plain": ("gm_id_in", "gm_id_n", "gm_id_p", "i_max_ua", "pedestal_ua", "taper", "rppd_w_um"),
    "buffered": ("gm_id_in", "gm_id_n", "gm_id_p", "i_max_ua", "pedestal_ua", "taper", "buffer_ua", "rppd_w_um"),
}
FREE["tracking"] = FREE["plain"]
FIXED_KNOBS = {"plain": {"buffer_ua": 0.0}, "buffered": {}, "tracking": {"buffer_ua": 0.0}}

# structures that chafold.stage can build; the others are sized for comparison
BUILT = ("tracking",)


@dataclass
class Result:
    structure: str
    spec: sizing.Spec
    knobs: dict
    evaluation: sizing.Evaluation
    seconds: float
    best_settling_ns: float
    settling_met: bool
    fastest_knobs: dict
    fastest: sizing.Evaluation


def knobs_of(vector, structure):
    vector = np.asarray(vector, float)
    knobs = {name: vector[i] for i, name in enumerate(FREE[structure])}
    knobs.update({name: np.full(vector.shape[1:], value) for name, value in FIXED_KNOBS[structure].items()})
    return knobs


def penalty(evaluation, ignore=()):
    """Sum of normalised shortfalls of every row not in ignore; inf where a row is undefined."""
    total = 0.0
    for row in evaluation.rows:
        if row.name in ignore:
            continue
        slack = np.asarray(row.slack, float) / sizing._scale_of(row)
        total = total + np.where(np.isfinite(slack), np.maximum(-slack, 0.0), np.inf)
    return total


def worst_settling(evaluation):
    rows = [np.asarray(row.value, float) for row in evaluation.rows if row.name == "settling"]
    return np.max(np.stack(rows), axis=0)


# an infeasible point ranks behind every feasible one, by its shortfall
INFEASIBLE = 1e9
UNDEFINED = 1e12


def _ranked(value, shortfall):
    ranked = np.where(shortfall > 0, INFEASIBLE * (1 + shortfall), value)
    return np.where(np.isfinite(ranked), ranked, UNDEFINED)


def _search(objective, structure, seed):
    bounds = [sizing.KNOBS[name] for name in FREE[structure]]
    found = optimize.differential_evolution(
        objective,
        bounds,
        seed=seed,
        popsize=POPULATION,
        maxiter=GENERATIONS,
        tol=1e-6,
        polish=False,
        vectorized=True,
        updating="deferred",
        init="sobol",
    )
    # the least area often lies in a basin away from the population's best, so
    # several of the best members are refined and the best result is kept
    order = np.argsort(found.population_energies)[:STARTS]
    starts = np.array([found.x] + [found.population[i] for i in order]).T
    points, values = _refine(objective, starts, bounds)
    return points[:, int(np.argmin(values))]


def _refine(objective, starts, bounds, iterations=30):
    """Compass search from every column of starts, all trial steps of a round in one batch."""
    low = np.array([b[0] for b in bounds])[:, None]
    high = np.array([b[1] for b in bounds])[:, None]
    points = np.asarray(starts, float).copy()
    dims, count = points.shape
    values = np.asarray(objective(points), float)
    step = np.repeat((high - low) / 16, count, axis=1)
    for _ in range(iterations):
        trials = np.repeat(points[:, None, :], 2 * dims, axis=1)
        for i in range(dims):
            trials[i, 2 * i] = np.minimum(trials[i, 2 * i] + step[i], high[i])
            trials[i, 2 * i + 1] = np.maximum(trials[i, 2 * i + 1] - step[i], low[i])
        tried = np.asarray(objective(trials.reshape(dims, -1)), float).reshape(2 * dims, count)
        best = np.argmin(tried, axis=0)
        better = tried[best, np.arange(count)] < values
        chosen = trials[:, best, np.arange(count)]
        points = np.where(better, chosen, points)
        values = np.where(better, tried[best, np.arange(count)], values)
        step = np.where(better, step, step / 2)
    return points, values


def size_chain(spec, kitdata, structure, seed=SEED):
    """Least-area knobs of one structure for a specification.

    The search first finds the least settling that the other constraints
    allow. When that meets the settling budget, the least-area point meets
    every row. When it does not, the least-area point meets every row but
    settling, and the result also holds the fastest point.
    """
    start = time.perf_counter()

    def evaluate(vector):
        return sizing.evaluate(knobs_of(vector, structure), structure, spec, kitdata)

    def fastest(vector):
        evaluation = evaluate(vector)
        return _ranked(worst_settling(evaluation), penalty(evaluation, ignore=("settling",)))

    quick = _search(fastest, structure, seed)
    best = evaluate(quick[:, None])
    best_settling = float(worst_settling(best)[0])
    if not np.isfinite(np.asarray(best.area_um2, float)[0]):
        raise sizing.SizingError(
            f"{structure} chain, {spec.bits} bits: no point tried has a geometry; the mismatch budget asks for "
            f"devices longer than the gm/ID tables hold ({sizing.area_law('nmos').l_um[-1]:g} um) or a gm/ID "
            f"outside them"
        )
    if float(penalty(best, ignore=("settling",))[0]) > 0:
        rows = [row for row in best.rows if row.name != "settling"]
        row = min(rows, key=lambda r: float(np.nan_to_num(np.asarray(r.slack, float)[0] / sizing._scale_of(r), nan=-np.inf)))
        raise sizing.SizingError(
            f"{structure} chain, {spec.bits} bits: no point closes every constraint but settling; "
            f"{row.name} at {row.corner} cannot close, best {float(np.asarray(row.value)[0]):.4g} {row.unit} "
            f"against {row.sense} {row.limit:g}"
        )
    settling_met = best_settling <= spec.settling_ns
    ignore = () if settling_met else ("settling",)

    def area(vector):
        evaluation = evaluate(vector)
        return _ranked(np.asarray(evaluation.area_um2, float), penalty(evaluation, ignore=ignore))

    least = _search(area, structure, seed)
    knobs = knobs_of(least[:, None], structure)
    evaluation = sizing.evaluate(knobs, structure, spec, kitdata)
    if float(penalty(evaluation, ignore=ignore)[0]) > 0:
        raise sizing.SizingError(f"{structure} chain, {spec.bits} bits: the least-area search ended on an infeasible point")
    return Result(
        structure,
        spec,
        _scalars(knobs),
        evaluation,
        time.perf_counter() - start,
        best_settling,
        settling_met,
        _scalars(knobs_of(quick[:, None], structure)),
        best,
    )


def _scalars(knobs):
    return {name: float(np.asarray(value).ravel()[0]) for name, value in knobs.items()}


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def _device(w, l):
    w = float(w)
    return {"w_um": round(w, 3), "l_um": round(float(l), 3), "ng": fingers(w)}


def design_files(result, kit_name="ihp-sg13g2"):
    """One design file a stage class, {class: data}."""
    evaluation = result.evaluation
    model = evaluation.details["model"]
    files = {}
    for c in sorted(set(model.classes)):
        stage = model.classes.index(c)
        groups = {group: (float(np.asarray(w)[0]), float(np.asarray(l)[0])) for group, (w, l) in evaluation.geometry[c].items()}
        w_in, l_in = groups["input"]
        w_out, _ = groups["input_out"]
        w_w, l_w = groups["wilson"]
        w_top = w_w * sizing.WILSON_TOP_RATIO
        devices = {
            "MN2": _device(w_in, l_in),
            "MN12A": _device(w_out, l_in),
            "MN12B": _device(w_out, l_in),
            "MNC2": _device(w_in, sizing.CASCODE_L_UM),
            "MNC12A": _device(w_out, sizing.CASCODE_L_UM),
            "MNC12B": _device(w_out, sizing.CASCODE_L_UM),
            "MP2": _device(w_w, l_w),
            "MP4": _device(w_w, l_w),
            "MP6": _device(w_w, l_w),
            "MP1": _device(w_top, sizing.CASCODE_L_UM),
            "MP3": _device(w_top, sizing.CASCODE_L_UM),
            "MP5": _device(w_top, sizing.CASCODE_L_UM),
        }
        for names, group in ((("MNR", "MN4"), "reference"), (("MNP1", "MNP2"), "sink"), (("MN6", "MN7", "MN8"), "excess")):
            w, l = groups[group]
            for name in names:
                devices[name] = _device(w, l)
        for name, group in (("MNCR", "reference"), ("MNC4", "reference"), ("MNCP1", "sink"), ("MNCP2", "sink"),
                            ("MNC6", "excess"), ("MNC7", "excess"), ("MNC8", "excess")):
            devices[name] = _device(groups[group][0], sizing.CASCODE_L_UM)
        w_e, l_e = groups["source"]
        devices["MPE"] = _device(w_e, l_e)
        devices["MPEC"] = _device(w_e, sizing.CASCODE_L_UM)
        i_max = float(np.asarray(model.i_max[stage])[0]) * 1e6
        pedestal = result.knobs["pedestal_ua"]
        if result.structure == "tracking":
            for name, (w, l, ng) in sizing.FIXED_TRACKING.items():
                devices[name] = {"w_um": w, "l_um": l, "ng": ng}
            for name in ("MPFNB", "MPCS"):
                devices[name] = dict(devices["MPE"])
            for name in ("MNSFB", "MNSEB"):
                devices[name] = dict(devices["MNP1"])
            pull_up = w_e * sizing.COMPARATOR_BIAS_A * 1e6 / (pedestal / 2)
            devices["MPIB"] = _device(pull_up, l_e)
            compensation = sizing.COMPENSATION_SHARE * 3 * w_w * l_w / sizing.COMPENSATION_L_UM
            devices["MPCW"] = _device(compensation, sizing.COMPENSATION_L_UM)
        else:
            for name, (w, l, ng) in sizing.FIXED.items():
                devices[name] = {"w_um": w, "l_um": l, "ng": ng}
        data = {
            "generator": f"written by python -m chafold size --bits {result.spec.bits} (chafold.sizer); do not edit",
            "kit": kit_name,
            "cell": "fold_stage",
            "name": f"fold{result.spec.bits}_stage_{c}",
            "structure": result.structure,
            "stage_class": c,
            "stages": [k + 1 for k, cls in enumerate(model.classes) if cls == c],
            "i_max_ua": round(i_max, 4),
            "i_ped_ua": round(pedestal, 4),
            "devices": devices,
        }
        if 1 in data["stages"]:
            # the stage_fold testbench's fold_ratio divides the measured fold error by this
            data["fold_sigma_lsb"] = round(float(np.asarray(sizing.fold_sigma(evaluation)).ravel()[0]), 4)
        if result.structure == "buffered":
            data["buffers"] = {
                "follower": {"w_um": sizing.FOLLOWER[0], "l_um": sizing.FOLLOWER[1], "ng": sizing.FOLLOWER[2]},
                "sink": {"w_um": sizing.FOLLOWER_SINK[0], "l_um": sizing.FOLLOWER_SINK[1], "ng": sizing.FOLLOWER_SINK[2]},
                "current_ua": round(result.knobs["buffer_ua"], 4),
                "nodes": ["IIN", "E"],
            }
        files[c] = data
    return files
