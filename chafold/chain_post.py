"""Figures of the chain_probe testbench from the tables and the log of its run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from chafold.chain_bench import (
    CLOCK,
    CODES,
    DC_TABLE,
    DESIGN,
    LEVEL_CODES,
    LOG,
    RESTART,
    SKIP,
    STAGES,
    STEP_HOLD_US,
    STEP_LEVELS,
    TRAN_TABLE,
    bit_vectors,
    end_time_us,
    level_label,
    output_vectors,
    step_names,
    step_times_us,
    sweep_ua,
)
from chafold.design import DesignError, load_design
from chafold.stage_bench import STEP_EDGE_NS
from chafold.stage_post import BenchDataError, read_table

# ngspice ends its progress lines with a carriage return, so a line of the
# deck may follow one on the same line of the log
CLOCK_LINE = re.compile(rf"(?:^|\r){CLOCK} (\w+) ([0-9]+(?:\.[0-9]+)?)\s*$", re.M)
# a point whose plain iteration fails starts with dynamic gmin stepping (gmin
# stepping when gminsteps is above one), and the true gmin stepping that may
# follow is not counted again
STEPPING = {
    "gmin": re.compile(r"starting (?:dynamic )?gmin stepping", re.I),
    "source": re.compile(r"starting source stepping", re.I),
    "transient_op": re.compile(r"transient op started", re.I),
}
ABORTED = re.compile(r"simulation\(s\) aborted", re.I)
RESTART_LINE = re.compile(rf"(?:^|\r){RESTART} ([-+0-9.eE]+)\s*$", re.M)
SKIP_LINE = re.compile(rf"(?:^|\r){SKIP} ([-+0-9.eE]+)\s*$", re.M)
EVENTS = ("dc_start", "dc_end", "tran_start", "tran_end")


def gray_code(bits):
    """Binary code from Gray bits, stage 1 (the MSB) first on the last axis."""
    binary = np.logical_xor.accumulate(np.asarray(bits, dtype=bool), axis=-1)
    return binary @ (2 ** np.arange(bits.shape[-1] - 1, -1, -1))


def _counter(text, label, where):
    found = re.findall(rf"(?:^|\r){label} = ([0-9]+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchDataError(f"the log has {len(found)} lines of {label.lower()} {where}, not one")
    return int(found[0])


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err.strerror}") from None
    marks = {}
    for match in CLOCK_LINE.finditer(text):
        if match[1] in marks:
            raise BenchDataError(f"{path} has the clock line {match[1]} twice")
        marks[match[1]] = (float(match[2]), match.start())
    missing = [event for event in EVENTS if event not in marks]
    if missing:
        raise BenchDataError(f"{path} lacks the clock lines {', '.join(missing)}")
    places = [marks[event][1] for event in EVENTS]
    if places != sorted(places):
        raise BenchDataError(f"{path} has its clock lines out of order")

    sections = {
        "dc": text[places[0] : places[1]],
        "dc_after": text[places[1] : places[2]],
        "tran": text[places[2] : places[3]],
        "tran_after": text[places[3] :],
    }
    log = {
        "dc_wall_s": marks["dc_end"][0] - marks["dc_start"][0],
        "tran_wall_s": marks["tran_end"][0] - marks["tran_start"][0],
        "dc_iterations": _counter(sections["dc_after"], "Total iterations", "after the DC sweep"),
        "tran_points": _counter(sections["tran_after"], "Transient timepoints", "after the transient"),
        "tran_iterations": _counter(sections["tran_after"], "Transient iterations", "after the transient"),
    }
    for name in ("dc", "tran"):
        for method, pattern in STEPPING.items():
            log[f"{name}_{method}_points"] = len(pattern.findall(sections[name]))
        log[f"{name}_aborted"] = len(ABORTED.findall(sections[name]))
    log["dc_restarts"] = [float(value) for value in RESTART_LINE.findall(sections["dc"])]
    log["dc_skips"] = [float(value) for value in SKIP_LINE.findall(sections["dc"])]
    if log["dc_wall_s"] < 0 or log["tran_wall_s"] < 0:
        raise BenchDataError(f"{path} has a clock that runs backwards")
    return log


def _ideal_codes(r0, i_max, i_ped):
    lsb = i_max / 2 / CODES
    try:
        from chafold.folding import Chain, evaluate

        _, code, _ = evaluate(Chain.uniform(STAGES, i_max, i_ped), r0)
        code = np.asarray(code, dtype=int)
        if code.shape != r0.shape:
            raise ValueError(f"the ideal chain gave {code.shape} codes for {r0.shape} inputs")
        return code, "gray agreement is with the ideal chain of chafold.folding"
    except Exception as err:
        code = np.clip(np.floor(r0 / lsb), 0, CODES - 1).astype(int)
        return code, f"chafold.folding did not run ({err}); gray agreement is with floor(r0/LSB)"


def dc_figures(table, step, i_max, i_ped, vdd):
    lsb = i_max / 2 / CODES
    r0 = table["r0"]
    bits = np.column_stack([table[name] for name in bit_vectors()]) > vdd / 2
    code = gray_code(bits)
    ideal, note = _ideal_codes(r0, i_max, i_ped)
    notes = [note]

    wrong = code != ideal
    reach = 0.0
    if wrong.any():
        nearest = np.clip(np.round(r0[wrong] / lsb), 1, CODES - 1)
        reach = float(np.max(np.abs(r0[wrong] / lsb - nearest)))
    figures = {
        "gray_agreement": float(np.mean(~wrong)),
        "gray_disagree_points": int(np.count_nonzero(wrong)),
        "gray_disagree_reach_lsb": reach,
    }

    for k in (1, CODES - 1):
        reached = np.nonzero(code >= k)[0]
        if reached.size == 0:
            notes.append(f"the sweep never reaches code {k}; T_{k} is given as the end of the sweep")
            level = r0[-1] + step / 2
        else:
            level = r0[reached[0]] - step / 2
        figures[f"t_{k}_ua"] = level * 1e6
        figures[f"t_{k}_error_lsb"] = level / lsb - k
    return figures, code, notes


def _crossings(time, values, level):
    above = values > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _band_exit(time, distance, tolerance):
    """Time after which distance stays within tolerance, None if it ends outside."""
    outside = distance > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]
    last = np.nonzero(outside)[0][-1]
    fraction = (distance[last] - tolerance) / (distance[last] - distance[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def step_figures(dc_table, dc_code, tran_table, i_max, vdd):
    r0_sweep = dc_table["r0"]
    time = tran_table["_scale"]
    voltages = np.column_stack([tran_table[name] for name in bit_vectors()])
    bits = voltages > vdd / 2
    code = gray_code(bits)
    hold = STEP_HOLD_US * 1e-6
    figures, notes, settling = {}, [], {}

    for name, start_us, level in zip(step_names(), step_times_us(), STEP_LEVELS[1:]):
        start = start_us * 1e-6
        end = start + hold - STEP_EDGE_NS * 1e-9
        chosen = np.nonzero((time >= start) & (time < end))[0]
        if chosen.size < 2:
            raise BenchDataError(f"no transient samples between {start:g} s and {end:g} s")
        window = time[chosen]
        held = tran_table["r0"][chosen[-1]]
        if not r0_sweep[0] <= held <= r0_sweep[-1]:
            raise BenchDataError(f"the step {name} holds r0 at {held:g} A, outside the DC sweep")
        figures.setdefault(f"level_{level_label(level)}_ua", held * 1e6)
        nearest = int(np.argmin(np.abs(r0_sweep - held)))
        final_code = int(dc_code[nearest])
        final_bits = np.array([dc_table[vector][nearest] > vdd / 2 for vector in bit_vectors()])
        if final_code != LEVEL_CODES[level]:
            where = f"holds r0 at {held * 1e6:.6g} uA"
            notes.append(f"the step {name} {where}, which the DC sweep decodes as code {final_code}")

        settled = _code_settle(window, voltages[chosen], bits[chosen], code[chosen], final_code, vdd)
        if settled is None:
            notes.append(f"the bits of the step {name} do not reach code {final_code} in the hold")
            settled = hold
        else:
            settled -= start
        settling[name] = settled * 1e9
        figures[f"settle_{name}_ns"] = settling[name]

        for stage in range(1, STAGES + 1):
            column = stage - 1
            crossed = _crossings(window, voltages[chosen, column], vdd / 2)
            if bits[chosen[-1], column] != final_bits[column]:
                notes.append(f"the bit of stage {stage} ends the step {name} away from its DC state")
                last = hold
            else:
                last = crossed[-1] - start if crossed.size else 0.0
            figures[f"bit_{name}_stage{stage}_ns"] = last * 1e9

        for stage, vector in enumerate(output_vectors(), start=1):
            final = np.interp(held, r0_sweep, dc_table[vector])
            tolerance = 2 ** (stage - 1) * i_max / 256
            exit_time = _band_exit(window, np.abs(tran_table[vector][chosen] - final), tolerance)
            if exit_time is None:
                notes.append(f"the residue of stage {stage} ends the step {name} outside its band")
                exit_time = start + hold
            figures[f"residue_{name}_stage{stage}_ns"] = (exit_time - start) * 1e9

    worst = max(settling, key=settling.get)
    figures["settle_worst_ns"] = settling[worst]
    notes.append(f"the slowest step is {worst}")
    return figures, notes


def _code_settle(window, voltages, bits, code, final_code, vdd):
    wrong = code != final_code
    if wrong[-1]:
        return None
    if not wrong.any():
        return window[0]
    last = np.nonzero(wrong)[0][-1]
    span = slice(last, last + 2)
    changed = np.nonzero(bits[last] != bits[last + 1])[0]
    return max(_crossings(window[span], voltages[span, column], vdd / 2)[0] for column in changed)


def check_sweep(table, log, sweep, i_ped):
    """Every point of the sweep must be in the table once, or passed over in the log."""
    start, _, step, points = sweep
    start, step = start * 1e-6, step * 1e-6
    r0 = table["r0"]
    astray = np.nonzero(np.abs(r0 + i_ped - table["_scale"]) > step / 1000)[0]
    if astray.size:
        raise BenchDataError(
            f"{DC_TABLE} holds {astray.size} rows whose r0 is not their sweep value, "
            f"the first at {table['_scale'][astray[0]]:g} A"
        )
    if not np.all(np.diff(r0) > 0):
        raise BenchDataError(f"r0 does not rise through {DC_TABLE}")
    # a restart takes its first point from a six-digit print of the input, so
    # later points may lie a hundredth of a step off the sweep
    places = (r0 - start) / step
    index = np.round(places).astype(int)
    if np.any(np.abs(places - index) > 0.1) or index[0] < 0 or index[-1] >= points:
        raise BenchDataError(f"{DC_TABLE} holds points off the sweep")
    passed = {int(round((value - i_ped - start) / step)) for value in log["dc_skips"]}
    lost = set(range(points)) - set(index) - passed
    if lost:
        failed = f"; ngspice stopped the sweep {log['dc_aborted']} times" if log["dc_aborted"] else ""
        raise BenchDataError(f"{DC_TABLE} lacks {len(lost)} of the {points} points of the sweep{failed}")


def _supply(tables):
    levels = np.concatenate([table["v(vdd)"] for table in tables])
    vdd = float(np.median(levels))
    if vdd <= 0 or np.ptp(levels) > 1e-6 * vdd:
        span = f"from {levels.min():g} V to {levels.max():g} V"
        raise BenchDataError(f"the supply in the tables is not one level ({span})")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.chain_post")
    parser.add_argument("run", help="folder the chain_probe deck ran in")
    parser.add_argument("--design", default=DESIGN, help="design file of the stage")
    parser.add_argument("--log", default=None, help=f"output of ngspice (default: RUN/{LOG})")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    columns = ["r0", "v(vdd)", *bit_vectors(), *output_vectors()]
    try:
        design = load_design(args.design)
        i_max = design["i_max_ua"] * 1e-6
        i_ped = design["i_ped_ua"] * 1e-6
        log = read_log(args.log or folder / LOG)
        dc_table = read_table(folder / DC_TABLE, columns)
        check_sweep(dc_table, log, sweep_ua(design), i_ped)
        tran_table = read_table(folder / TRAN_TABLE, columns)
        if tran_table["_scale"][-1] < end_time_us() * 1e-6 * (1 - 1e-6):
            failed = "; ngspice aborted the transient" if log["tran_aborted"] else ""
            ends = tran_table["_scale"][-1]
            raise BenchDataError(f"{TRAN_TABLE} ends at {ends:g} s, before {end_time_us():g} us{failed}")
        vdd = _supply([dc_table, tran_table])
        figures, code, notes = dc_figures(dc_table, sweep_ua(design)[2] * 1e-6, i_max, i_ped, vdd)
        settling, step_notes = step_figures(dc_table, code, tran_table, i_max, vdd)
    except (BenchDataError, DesignError) as err:
        print(f"chafold.chain_post: {err}", file=sys.stderr)
        return 2

    values = {
        "dc_points": dc_table["r0"].size,
        "dc_wall_s": log["dc_wall_s"],
        "dc_cost_per_point_s": log["dc_wall_s"] / dc_table["r0"].size,
        "dc_iterations_per_point": log["dc_iterations"] / dc_table["r0"].size,
        **{f"dc_{method}_points": log[f"dc_{method}_points"] for method in STEPPING},
        "dc_restarts": len(log["dc_restarts"]),
        "dc_unsolved_points": len(log["dc_skips"]),
        "tran_wall_s": log["tran_wall_s"],
        "tran_points": log["tran_points"],
        "tran_cost_per_point_s": log["tran_wall_s"] / log["tran_points"],
        "tran_iterations_per_point": log["tran_iterations"] / log["tran_points"],
        **{f"tran_{method}_points": log[f"tran_{method}_points"] for method in STEPPING},
        **figures,
        **settling,
    }
    if log["dc_skips"]:
        passed = ", ".join(f"{(value - i_ped) * 1e6:.6g}" for value in log["dc_skips"])
        notes.insert(0, f"no operating point was found at r0 of {passed} uA, and the sweep passed over them")
    if log["dc_restarts"]:
        stops = ", ".join(f"{(value - i_ped) * 1e6:.6g}" for value in log["dc_restarts"])
        notes.insert(0, f"the sweep stopped and started again at r0 of {stops} uA")
    for note in notes + step_notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
