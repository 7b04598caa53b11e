"""Figures of the stage_fold testbench from the data that its deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from chafold.design import DesignError, load_design
from chafold.stage_bench import (
    REGULATOR_OUTPUTS,
    RESOLUTION,
    STEP_EDGE_NS,
    STEP_HOLD_US,
    STEP_LEVELS,
    end_time_us,
    step_kind,
    step_times_us,
    sweeps,
)

RISING_FIT = (0.1, 0.45)
FALLING_FIT = (0.55, 0.9)

# A and E count as settled within the range of their DC values over the final
# input plus and minus half an LSB, widened by this floor. ngspice solves each
# node only to its default reltol of 1e-3 (3.3 mV at the supply), in the DC
# sweep and in the transient alike, while ringing, oscillation and slewing on
# A and E reach tens of millivolts or more.
BAND_FLOOR_V = 5e-3

DC_COLUMNS = ("residue", "v(bit)", "supply", *(f"v(xdut.{net})" for net in ("y6", "y78", "a", "e", "r")))
FINE_COLUMNS = ("residue", "v(bit)")
TRAN_COLUMNS = ("residue", "v(bit)", "i(vinm)", "v(xdut.a)", "v(xdut.e)")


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


def check_sweep(table, start, stop, step, what, unit="uA", factor=1e6):
    """Refuse a DC table that does not cover its sweep, as when a point failed to converge.

    Values are in SI units, and the messages give them times factor in unit.
    """
    scale = table["_scale"]
    if abs(scale[0] - start) > step / 2 or scale[-1] < stop - step / 2:
        raise BenchDataError(
            f"the {what} sweep runs from {scale[0] * factor:.6g} {unit} to {scale[-1] * factor:.6g} {unit} "
            f"where the deck sweeps {start * factor:.6g} {unit} to {stop * factor:.6g} {unit}; "
            "a point failed to converge"
        )
    gaps = np.diff(scale)
    if np.any(gaps <= 0) or np.any(gaps > 1.5 * step):
        raise BenchDataError(f"the {what} sweep is not in steps of {step * factor:.6g} {unit}")


def check_transient(table, end):
    time = table["_scale"]
    if time[-1] < end - STEP_EDGE_NS * 1e-9:
        raise BenchDataError(f"the transient stops at {time[-1] * 1e6:.6g} us, short of {end * 1e6:.6g} us")


def node_band(drive, values, final, half_width, floor):
    """Range of a node's DC values over final plus and minus half_width, widened by floor each side."""
    lower, upper = final - half_width, final + half_width
    inside = values[(drive >= lower) & (drive <= upper)]
    span = np.concatenate([inside, np.interp([lower, upper], drive, values)])
    return span.min() - floor, span.max() + floor


def settled_after(window_time, wrong, start):
    """Time from start until wrong stays false to the end of the window; None if it is wrong at the end."""
    if wrong[-1]:
        return None
    if not wrong.any():
        return 0.0
    last = np.nonzero(wrong)[0][-1]
    return float(window_time[last + 1] - start)


def least_saturation_margin(table, what):
    """The [vsat] column of the table with the least value, and that value in mV."""
    margins = {name: values for name, values in table.items() if name.endswith("[vsat]")}
    if not margins:
        raise BenchDataError(f"the {what} table holds no saturation margins")
    least = min(margins, key=lambda name: margins[name].min())
    return least, float(margins[least].min() * 1e3)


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

    worst, figures["sat_margin_mv"] = least_saturation_margin(table, "DC")
    notes.append(f"smallest saturation margin in {worst}")

    headroom = min(
        float(np.min(np.minimum(table[f"v(xdut.{net.lower()})"], vdd - table[f"v(xdut.{net.lower()})"])))
        for net in REGULATOR_OUTPUTS
    )
    figures["opamp_headroom_mv"] = headroom * 1e3
    figures["supply_ua"] = float(np.max(table["supply"]) * 1e6)

    conducting = stage_input > reference
    if not conducting.any():
        raise BenchDataError("no sweep point lies above the fold")
    figures["rectifier_pass_mv"] = float(np.min(table["v(xdut.r)"][conducting] - table["v(xdut.e)"][conducting]) * 1e3)
    figures["clamp_floor_mv"] = float(np.min(table["v(xdut.a)"][stage_input >= i_max / 2]) * 1e3)
    return figures, notes


def step_figures(dc_table, tran_table, i_max, i_ped, vdd):
    lsb = i_max / 2**RESOLUTION
    # the stage input is twice the drive, so half an LSB of input is a quarter LSB of drive
    half_lsb_drive = lsb / 4
    drive = dc_table["_scale"] - i_ped
    order = np.argsort(drive)
    drive = drive[order]
    final_of = {name: dc_table[name][order] for name in ("residue", "v(bit)", "v(xdut.a)", "v(xdut.e)")}
    time = tran_table["_scale"]
    hold = STEP_HOLD_US * 1e-6
    kinds = {"full": "settle_ns", "fold": "settle_fold_ns"}
    results = {name: [] for name in ("settle_ns", "settle_fold_ns", "settle_a_ns", "settle_e_ns")}
    notes = []
    for start_us, before, after in zip(step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        start = start_us * 1e-6
        end = start + hold - STEP_EDGE_NS * 1e-9
        chosen = (time >= start) & (time < end)
        if np.count_nonzero(chosen) < 2:
            raise BenchDataError(f"no transient samples between {start:g} s and {end:g} s")
        window = time[chosen]
        final = tran_table["i(vinm)"][np.nonzero(chosen)[0][-1]] - i_ped
        final_residue = np.interp(final, drive, final_of["residue"])
        final_bit = np.interp(final, drive, final_of["v(bit)"]) > vdd / 2
        wrong = {
            "residue": np.abs(tran_table["residue"][chosen] - final_residue) > lsb / 2,
            "BIT": (tran_table["v(bit)"][chosen] > vdd / 2) != final_bit,
        }
        for net in ("a", "e"):
            low, high = node_band(drive, final_of[f"v(xdut.{net})"], final, half_lsb_drive, BAND_FLOOR_V)
            values = tran_table[f"v(xdut.{net})"][chosen]
            wrong[net.upper()] = (values < low) | (values > high)
        step = f"{before} to {after} at {start_us:g} us"
        late = [name for name, mask in wrong.items() if mask[-1]]
        if late:
            notes.append(f"the step from {step} did not settle in its window ({', '.join(late)})")
        any_wrong = np.logical_or.reduce(list(wrong.values()))
        for figure, mask in ((kinds[step_kind(before, after)], any_wrong), ("settle_a_ns", wrong["A"]),
                             ("settle_e_ns", wrong["E"])):
            settled = settled_after(window, mask, start)
            results[figure].append((hold if settled is None else settled, step))
    figures = {}
    for figure, steps in results.items():
        settled, step = max(steps, key=lambda item: item[0])
        figures[figure] = settled * 1e9
        notes.append(f"slowest step of {figure}: {step}")
    return figures, notes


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
        dc_table = read_table(Path(args.run) / "stage_dc.txt", DC_COLUMNS)
        fine_table = read_table(Path(args.run) / "stage_fine.txt", FINE_COLUMNS)
        tran_table = read_table(Path(args.run) / "stage_tran.txt", TRAN_COLUMNS)
        ranges = sweeps(design)
        check_sweep(dc_table, *ranges["coarse"], "coarse")
        check_sweep(fine_table, *ranges["fine"], "fine")
        check_transient(tran_table, end_time_us() * 1e-6)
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
