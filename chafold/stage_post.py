"""Figures of the stage_fold testbench from the data that its deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from chafold.design import DesignError, load_design
from chafold.stage_bench import REGULATOR_OUTPUTS, RESOLUTION, STEP_EDGE_NS, STEP_HOLD_US, STEP_LEVELS, step_times_us

RISING_FIT = (0.1, 0.45)
FALLING_FIT = (0.55, 0.9)
FULL_RANGE_LEVELS = {"zero", "top"}


class BenchDataError(Exception):
    pass


def read_table(path, required):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err.strerror}") from None
    if not lines:
        raise BenchDataError(f"{path} is empty")
    names = lines[0].split()
    if not names:
        raise BenchDataError(f"{path} has no header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise BenchDataError(f"{path} holds {len(rows)} rows, too few for a figure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise BenchDataError(f"{path} lacks the columns {', '.join(missing)}")
    table["_scale"] = data[:, 0]
    return table


def ideal_residue(stage_input, i_max):
    return stage_input - 2 * np.maximum(stage_input - i_max / 2, 0)


def _line_fit(x, y, lower, upper):
    chosen = (x >= lower) & (x <= upper)
    if np.count_nonzero(chosen) < 2:
        raise BenchDataError("too few sweep points to fit a side of the fold")
    slope, offset = np.polyfit(x[chosen], y[chosen], 1)
    return slope, offset


def fold_point(stage_input, residue, i_max):
    rising = _line_fit(stage_input, residue, RISING_FIT[0] * i_max, RISING_FIT[1] * i_max)
    falling = _line_fit(stage_input, residue, FALLING_FIT[0] * i_max, FALLING_FIT[1] * i_max)
    if not rising[0] > 0 > falling[0]:
        return None
    return (falling[1] - rising[1]) / (rising[0] - falling[0])


def first_crossing(x, y, level):
    above = y > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if edges.size == 0:
        return None
    k = edges[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def settling_time(time, residue, bit, start, end, final_residue, final_bit, tolerance, vdd):
    chosen = (time >= start) & (time < end)
    if np.count_nonzero(chosen) < 2:
        raise BenchDataError(f"no transient samples between {start:g} s and {end:g} s")
    window_time = time[chosen]
    wrong = (np.abs(residue[chosen] - final_residue) > tolerance) | ((bit[chosen] > vdd / 2) != final_bit)
    if wrong[-1]:
        return None
    if not wrong.any():
        return 0.0
    last = np.nonzero(wrong)[0][-1]
    return window_time[last + 1] - start


def dc_figures(table, fine_table, i_max, i_ped, vdd):
    lsb = i_max / 2**RESOLUTION
    stage_input = 2 * (table["_scale"] - i_ped)
    residue = table["residue"]
    figures = {}

    error = residue - ideal_residue(stage_input, i_max)
    figures["transfer_error_lsb"] = float(np.max(np.abs(error)) / lsb)

    fold = fold_point(stage_input, residue, i_max)
    notes = []
    if fold is None:
        notes.append("the residue does not rise and fall about a fold; the fold error is given as half the range")
        figures["fold_error_lsb"] = -(i_max / 2) / lsb
    else:
        figures["fold_point_ua"] = fold * 1e6
        figures["fold_error_lsb"] = (fold - i_max / 2) / lsb
    figures["fold_error_abs_lsb"] = abs(figures["fold_error_lsb"])

    reference = i_max / 2 if fold is None else fold
    bit_edge = first_crossing(2 * (fine_table["_scale"] - i_ped), fine_table["v(bit)"], vdd / 2)
    if bit_edge is None:
        bit_edge = first_crossing(stage_input, table["v(bit)"], vdd / 2)
        notes.append("the bit does not rise within one LSB of the nominal fold; the coarse sweep gives its edge")
    if bit_edge is None:
        notes.append("the bit never rises through VDD/2 over the sweep; the offset is given as the distance to the far end")
        bit_edge = stage_input[0] if reference - stage_input[0] > stage_input[-1] - reference else stage_input[-1]
    figures["bit_offset_lsb"] = (bit_edge - reference) / lsb
    figures["bit_offset_abs_lsb"] = abs(figures["bit_offset_lsb"])

    margins = {name: values for name, values in table.items() if name.endswith("[vsat]")}
    if not margins:
        raise BenchDataError("the DC table holds no saturation margins")
    worst = min(margins, key=lambda name: margins[name].min())
    figures["sat_margin_mv"] = float(margins[worst].min() * 1e3)
    notes.append(f"smallest saturation margin in {worst}")

    headroom = min(
        float(np.min(np.minimum(table[f"v(xdut.{net.lower()})"], vdd - table[f"v(xdut.{net.lower()})"])))
        for net in REGULATOR_OUTPUTS
    )
    figures["opamp_headroom_mv"] = headroom * 1e3
    figures["supply_ua"] = float(np.max(table["supply"]) * 1e6)
    return figures, notes


def step_figures(dc_table, tran_table, i_max, i_ped, vdd):
    lsb = i_max / 2**RESOLUTION
    sweep = dc_table["_scale"] - i_ped
    order = np.argsort(sweep)
    time = tran_table["_scale"]
    results = {"full": [], "fold": []}
    notes = []
    for start_us, before, after in zip(step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        start = start_us * 1e-6
        end = start + STEP_HOLD_US * 1e-6 - STEP_EDGE_NS * 1e-9
        held = np.nonzero(time < end)[0]
        if held.size == 0 or time[held[-1]] <= start:
            raise BenchDataError(f"no transient samples between {start:g} s and {end:g} s")
        drive = tran_table["i(vinm)"][held[-1]] - i_ped
        final_residue = np.interp(drive, sweep[order], dc_table["residue"][order])
        final_bit = np.interp(drive, sweep[order], dc_table["v(bit)"][order]) > vdd / 2
        settled = settling_time(
            time, tran_table["residue"], tran_table["v(bit)"], start, end, final_residue, final_bit, lsb / 2, vdd
        )
        kind = "full" if {before, after} <= FULL_RANGE_LEVELS else "fold"
        if settled is None:
            notes.append(f"the step from {before} to {after} at {start_us:g} us did not settle in its window")
            settled = STEP_HOLD_US * 1e-6
        results[kind].append(settled)
    return {
        "settle_ns": max(results["full"]) * 1e9,
        "settle_fold_ns": max(results["fold"]) * 1e9,
    }, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.stage_post")
    parser.add_argument("design", help="design file of the stage under test")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise BenchDataError("the supply is unknown: give --vdd or set SIGNOFF_VDD")
        vdd = float(vdd)
        i_max = design["i_max_ua"] * 1e-6
        i_ped = design["i_ped_ua"] * 1e-6
        dc_columns = ["residue", "v(bit)", "supply"] + [f"v(xdut.{net.lower()})" for net in REGULATOR_OUTPUTS]
        dc_table = read_table(Path(args.run) / "stage_dc.txt", dc_columns)
        fine_table = read_table(Path(args.run) / "stage_fine.txt", ["residue", "v(bit)"])
        tran_table = read_table(Path(args.run) / "stage_tran.txt", ["residue", "v(bit)", "i(vinm)"])
        figures, notes = dc_figures(dc_table, fine_table, i_max, i_ped, vdd)
        settling, step_notes = step_figures(dc_table, tran_table, i_max, i_ped, vdd)
    except (BenchDataError, DesignError, ValueError) as err:
        print(f"chafold.stage_post: {err}", file=sys.stderr)
        return 2
    figures.update(settling)
    for note in notes + step_notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
