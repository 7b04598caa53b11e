"""Figures of the front-end testbenches gm_lin, gm_step, ref_copies and startup from the tables their decks write."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from chafold.stage_post import BenchDataError, check_sweep, least_saturation_margin, read_table, settled_after

RESOLUTION = 6
VREFP = 2.0
VREFN = 0.5
SPAN_V = VREFP - VREFN
LSB_V = SPAN_V / 2**RESOLUTION
SWEEP_MARGIN_LSB = 4
SWEEP_STEPS_PER_LSB = 32

# gm_step: VIN rests at VREFN, steps to VREFP and back, each level held this long
STEP_FIRST_US = 0.1
STEP_HOLD_US = 2.0
STEP_EDGE_NS = 1.0

# startup: VDD rises over RAMP_US from time 0 and the window closes at WINDOW_US
RAMP_US = 1.0
WINDOW_US = 20.0
STARTUP_SHARE = 0.01
STARTUP_VIN = (VREFP + VREFN) / 2
STARTUP_SIGNALS = ("iout", "v(vbn)", "v(vbp)", "v(vcn)", "v(vcp)")

RES_CORNERS = ("res_typ", "res_wcs", "res_bcs")

LIN_TABLE = "gm_lin.txt"
STEP_DC_TABLE = "gm_step_dc.txt"
STEP_TRAN_TABLE = "gm_step_tran.txt"
STARTUP_DC_TABLE = "startup_dc.txt"
STARTUP_TRAN_TABLE = "startup_tran.txt"


def copies_table(corner):
    return f"ref_copies_{corner}.txt"


def lsb_current(i_max):
    """One 6-bit LSB in IOUT, whose full scale is I_max/2."""
    return i_max / 2 / 2**RESOLUTION


def settle_band(i_max):
    """Half an LSB of VIN referred to IOUT, I_max/256; stage 1 doubles it to half of its own LSB."""
    return lsb_current(i_max) / 2


def ideal_iout(vin, i_max, i_ped):
    """(VIN - VREFN)/(2R) + P_i with R = 1.5 V / I_max."""
    return (np.asarray(vin) - VREFN) * i_max / (2 * SPAN_V) + i_ped


def lin_sweep():
    """Start, stop and step in volts of the VIN sweep of gm_lin."""
    margin = SWEEP_MARGIN_LSB * LSB_V
    return VREFN - margin, VREFP + margin, LSB_V / SWEEP_STEPS_PER_LSB


def step_times_us():
    return STEP_FIRST_US, STEP_FIRST_US + STEP_HOLD_US


def step_end_us():
    return STEP_FIRST_US + 2 * STEP_HOLD_US


def read_currents(path):
    """I_max and P_i in amperes from a design file that holds i_max_ua and i_ped_ua."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as err:
        raise BenchDataError(f"cannot read design file {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise BenchDataError(f"design file {path} is not valid JSON: {err}") from None
    values = []
    for key in ("i_max_ua", "i_ped_ua"):
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise BenchDataError(f"design file {path} holds no positive {key}")
        values.append(value * 1e-6)
    return tuple(values)


def check_end(table, end, what):
    time = table["_scale"]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError(f"the times of the {what} transient do not rise")
    if time[-1] < end * (1 - 1e-6):
        raise BenchDataError(f"the {what} transient stops at {time[-1]:.6g} s, short of {end:.6g} s")


def _at(x, y, where):
    return float(np.interp(where, x, y))


def lin_figures(table, i_max, i_ped):
    vin = table["_scale"]
    iout = table["iout"]
    lsb = lsb_current(i_max)
    figures, notes = {}, []

    low, high = _at(vin, iout, VREFN), _at(vin, iout, VREFP)
    full_scale = high - low
    if not full_scale > 0:
        raise BenchDataError("IOUT does not rise from VREFN to VREFP")
    figures["full_scale_ua"] = full_scale * 1e6
    figures["transconductance_us"] = full_scale / SPAN_V * 1e6
    figures["gain_error_lsb"] = (full_scale - i_max / 2) / lsb
    figures["gain_error_abs_lsb"] = abs(figures["gain_error_lsb"])
    figures["offset_error_lsb"] = (low - i_ped) / lsb
    figures["offset_error_abs_lsb"] = abs(figures["offset_error_lsb"])

    inside = (vin >= VREFN) & (vin <= VREFP)
    if np.count_nonzero(inside) < 3:
        raise BenchDataError("fewer than three sweep points lie between VREFN and VREFP")
    terminal = low + (vin - VREFN) * full_scale / SPAN_V
    deviation = (iout - terminal) / lsb
    worst = np.argmax(np.abs(deviation) * inside)
    figures["inl_lsb"] = float(abs(deviation[worst]))
    notes.append(f"largest terminal INL at VIN {vin[worst]:.4f} V")
    figures["inl_range_lsb"] = float(np.max(np.abs(deviation)))
    ideal = np.abs(iout - ideal_iout(vin, i_max, i_ped)) / lsb
    figures["inl_ideal_lsb"] = float(np.max(ideal[inside]))

    least, figures["sat_margin_mv"] = least_saturation_margin(table, "gm_lin")
    notes.append(f"smallest saturation margin in {least} at VIN {vin[np.argmin(table[least])]:.4f} V")
    figures["supply_ua"] = float(np.max(table["supply"]) * 1e6)
    figures["supply_core_ua"] = float(np.max(table["supply"] - iout) * 1e6)
    figures.update(bias_figures(table, notes))
    return figures, notes


def bias_figures(table, notes):
    """Supply of the bias cell, which a run on the stand-in bias does not have."""
    if "bias_supply" not in table:
        notes.append("the buses came from the stand-in bias, so no bias cell supply was measured")
        return {}
    return {"bias_supply_ua": float(np.max(table["bias_supply"]) * 1e6)}


def step_figures(dc_table, tran_table, i_max):
    vin = dc_table["_scale"]
    finals = {"up": _at(vin, dc_table["iout"], VREFP), "down": _at(vin, dc_table["iout"], VREFN)}
    band = settle_band(i_max)
    hold = STEP_HOLD_US * 1e-6
    time = tran_table["_scale"]
    figures, notes = {}, []
    for (direction, final), start_us in zip(finals.items(), step_times_us()):
        start = start_us * 1e-6
        chosen = (time >= start) & (time <= start + hold - STEP_EDGE_NS * 1e-9)
        if np.count_nonzero(chosen) < 3:
            raise BenchDataError(f"no transient samples in the window of the {direction} step")
        wrong = np.abs(tran_table["iout"][chosen] - final) > band
        settled = settled_after(time[chosen], wrong, start)
        if settled is None:
            notes.append(f"the {direction} step did not settle within its {STEP_HOLD_US:g} us window")
            settled = hold
        figures[f"settle_{direction}_ns"] = settled * 1e9
    direction = max(("up", "down"), key=lambda name: figures[f"settle_{name}_ns"])
    figures["settle_ns"] = figures[f"settle_{direction}_ns"]
    notes.append(f"slower step: {direction}")
    return figures, notes


def copy_figures(tables, copy_scales):
    """Error of each IREF copy against the transconductor's full scale times the copy's share of stage 1's I_max.

    tables maps a resistor corner to its table, and copy_scales gives I_max of
    each copy's stage class over I_max of stage 1, in the order IREF1, IREF2 and
    so on. A copy that feeds stage k moves that stage's transitions by its
    relative error times 2^(N-k) LSB.
    """
    if not tables:
        raise BenchDataError("no resistor corner was run")
    if not copy_scales:
        raise BenchDataError("no IREF copy was named")
    figures, notes = {}, []
    errors = {}
    for corner, table in tables.items():
        vin = table["_scale"]
        full_scale = _at(vin, table["iout"], VREFP) - _at(vin, table["iout"], VREFN)
        if not full_scale > 0:
            raise BenchDataError(f"IOUT does not rise from VREFN to VREFP at {corner}")
        figures[f"full_scale_{corner}_ua"] = full_scale * 1e6
        for k, scale in enumerate(copy_scales, start=1):
            column = f"iref{k}"
            if column not in table:
                raise BenchDataError(f"the {corner} table lacks the column {column}")
            copy = _at(vin, table[column], (VREFP + VREFN) / 2)
            relative = copy / (full_scale * scale) - 1
            figures[f"copy{k}_{corner}_pct"] = 100 * relative
            errors[corner, k] = relative
        if "ref_supply" not in table:
            raise BenchDataError(f"the {corner} table lacks the column ref_supply")
        middle = (VREFP + VREFN) / 2
        supply = _at(vin, table["ref_supply"], middle)
        copies = sum(_at(vin, table[f"iref{k}"], middle) for k in range(1, len(copy_scales) + 1))
        figures[f"ref_supply_{corner}_ua"] = supply * 1e6
        figures[f"ref_copies_{corner}_ua"] = copies * 1e6
        figures[f"ref_core_{corner}_ua"] = (supply - copies) * 1e6
        if not supply > copies:
            raise BenchDataError(f"fold_ref draws {supply * 1e6:.4g} uA at {corner}, no more than its copies")
    worst = max(errors, key=lambda key: abs(errors[key]))
    figures["copy_error_pct"] = 100 * abs(errors[worst])
    notes.append(f"largest copy error: IREF{worst[1]} at {worst[0]}")
    weighted = {key: abs(value) * 2 ** (RESOLUTION - key[1]) for key, value in errors.items()}
    worst = max(weighted, key=lambda key: weighted[key])
    figures["copy_error_lsb"] = weighted[worst]
    notes.append(f"largest copy error in LSB at the input: IREF{worst[1]} at {worst[0]}")
    figures.update(bias_figures(next(iter(tables.values())), notes))
    return figures, notes


def startup_figures(dc_table, tran_table, signals=STARTUP_SIGNALS):
    """Time from the start of the VDD ramp until each signal stays within STARTUP_SHARE of its DC value."""
    window = WINDOW_US * 1e-6
    time = tran_table["_scale"]
    figures, notes = {}, []
    times, late = {}, []
    for signal in signals:
        if signal not in dc_table or signal not in tran_table:
            raise BenchDataError(f"the start-up tables lack the column {signal}")
        final = _at(dc_table["_scale"], dc_table[signal], STARTUP_VIN)
        if final == 0:
            raise BenchDataError(f"{signal} is zero at the operating point, so no 1% band can be drawn")
        wrong = np.abs(tran_table[signal] - final) > STARTUP_SHARE * abs(final)
        settled = settled_after(time, wrong, 0.0)
        if settled is None:
            notes.append(f"{signal} is not within {100 * STARTUP_SHARE:g}% of {final:.6g} at the end of the window")
            late.append(signal)
            settled = window
        times[signal] = settled
        name = signal.replace("v(", "").replace(")", "")
        figures[f"startup_{name}_us"] = settled * 1e6
    slowest = max(times, key=lambda signal: times[signal])
    figures["startup_us"] = times[slowest] * 1e6
    figures["startup_after_ramp_us"] = max(0.0, times[slowest] * 1e6 - RAMP_US)
    figures["startup_settled"] = float(not late)
    notes.append(f"slowest to start: {slowest}")
    return figures, notes


def gm_lin(run, design):
    i_max, i_ped = read_currents(design)
    table = read_table(Path(run) / LIN_TABLE, ["iout", "supply"])
    check_sweep(table, *lin_sweep(), "gm_lin", "V", 1)
    return lin_figures(table, i_max, i_ped)


def gm_step(run, design):
    i_max, _ = read_currents(design)
    dc_table = read_table(Path(run) / STEP_DC_TABLE, ["iout"])
    check_sweep(dc_table, VREFN, VREFP, SPAN_V / 2, "gm_step DC", "V", 1)
    tran_table = read_table(Path(run) / STEP_TRAN_TABLE, ["iout"])
    check_end(tran_table, step_end_us() * 1e-6, "gm_step")
    return step_figures(dc_table, tran_table, i_max)


def ref_copies(run, design, copies):
    i_max, _ = read_currents(design)
    scales = [read_currents(path)[0] / i_max for path in copies]
    tables = {}
    for corner in RES_CORNERS:
        columns = ["iout", "ref_supply", *(f"iref{k}" for k in range(1, len(scales) + 1))]
        tables[corner] = read_table(Path(run) / copies_table(corner), columns)
        check_sweep(tables[corner], VREFN, VREFP, SPAN_V / 2, f"ref_copies {corner}", "V", 1)
    return copy_figures(tables, scales)


def startup(run, design):
    read_currents(design)
    dc_table = read_table(Path(run) / STARTUP_DC_TABLE, STARTUP_SIGNALS)
    scale = dc_table["_scale"]
    if not scale[0] <= STARTUP_VIN <= scale[-1]:
        raise BenchDataError(f"the start-up DC sweep does not reach VIN = {STARTUP_VIN:g} V")
    tran_table = read_table(Path(run) / STARTUP_TRAN_TABLE, STARTUP_SIGNALS)
    check_end(tran_table, WINDOW_US * 1e-6, "start-up")
    return startup_figures(dc_table, tran_table)


BENCHES = ("gm_lin", "gm_step", "ref_copies", "startup")


def figures_of(bench, run, design, copies=()):
    if bench == "gm_lin":
        return gm_lin(run, design)
    if bench == "gm_step":
        return gm_step(run, design)
    if bench == "ref_copies":
        if not copies:
            raise BenchDataError("ref_copies needs the design file of every copy's stage class (--copy)")
        return ref_copies(run, design, copies)
    if bench == "startup":
        return startup(run, design)
    raise BenchDataError(f"no bench named {bench}")


def print_figures(figures, notes):
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.frontend_post")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("design", help="design file with i_max_ua and i_ped_ua of stage 1")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    parser.add_argument("--copy", action="append", default=[], metavar="DESIGN",
                        help="design file of the stage class of IREF1, IREF2 and so on (ref_copies)")
    args = parser.parse_args(argv)
    try:
        figures, notes = figures_of(args.bench, args.run, args.design, args.copy)
    except (BenchDataError, ValueError) as err:
        print(f"chafold.frontend_post: {err}", file=sys.stderr)
        return 2
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
