"""Synthetic chain_probe tables in the format that the deck writes with wrdata, and its log."""

from pathlib import Path

import numpy as np

from chafold import chain_bench
from chafold.chain_bench import (
    CLOCK,
    CODES,
    DC_TABLE,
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
    output_vectors,
    step_names,
    step_times_us,
    sweep_ua,
)
from chafold.design import load_design

DESIGN = Path(__file__).resolve().parents[2] / chain_bench.DESIGN
VDD = 3.3
I_MAX = load_design(DESIGN)["i_max_ua"] * 1e-6
I_PED = load_design(DESIGN)["i_ped_ua"] * 1e-6
LSB = I_MAX / 2 / CODES
SAMPLE = 0.5e-9
HOLD_NS = STEP_HOLD_US * 1e3
BIT_DELAY_NS = 20.0
RESIDUE_DELAY_NS = 30.0


def sweep():
    start, stop, step, points = sweep_ua({"i_max_ua": I_MAX * 1e6})
    return start * 1e-6 + np.arange(points) * step * 1e-6, step * 1e-6


def tolerance(stage):
    return 2 ** (stage - 1) * I_MAX / 256


def gray_bits(r0, shift=0.0):
    """Stage bits (stage 1 first) of an ideal chain whose transitions lie shift above k LSB."""
    code = np.clip(np.floor((np.asarray(r0) - shift) / LSB), 0, CODES - 1).astype(int)
    gray = code ^ (code >> 1)
    return np.stack([(gray >> (STAGES - stage)) & 1 for stage in range(1, STAGES + 1)], axis=-1).astype(bool)


def residues(r0):
    current, found = np.asarray(r0, dtype=float), []
    for _ in range(STAGES):
        doubled = 2 * current
        current = doubled - 2 * np.maximum(doubled - I_MAX / 2, 0)
        found.append(current)
    return np.stack(found, axis=-1)


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_dc(folder, shift=0.0, flipped=None, rows=None, missing=()):
    """flipped is (stage, low, high): that bit is inverted for r0 from low to high;
    rows cuts the sweep short and missing leaves points out by their index."""
    r0, _ = sweep()
    bits = gray_bits(r0, shift)
    if flipped is not None:
        stage, low, high = flipped
        inside = (r0 >= low) & (r0 <= high)
        bits[inside, stage - 1] = ~bits[inside, stage - 1]
    columns = [r0 + I_PED, r0, np.full_like(r0, VDD), *(bits.T * VDD), *(residues(r0).T + I_PED)]
    if rows is not None:
        columns = [column[:rows] for column in columns]
    if missing:
        kept = np.setdiff1d(np.arange(len(columns[0])), missing)
        columns = [column[kept] for column in columns]
    _write(folder / DC_TABLE, ["i-sweep", "r0", "v(vdd)", *bit_vectors(), *output_vectors()], columns)


def levels(shift=0.0):
    return {name: (code + 0.5) * LSB + shift for name, code in LEVEL_CODES.items()}


def write_tran(
    folder,
    shift=0.0,
    bit_delay_ns=None,
    residue_delay_ns=None,
    glitches=(),
    offsets=(),
    stuck=(),
    end_us=None,
):
    """Every bit and residue of a step moves to its final value after its delay.

    bit_delay_ns and residue_delay_ns map (step, stage) to a delay; glitches
    are (step, stage, at_ns, width_ns, volts) pulses on a bit; offsets are
    (step, stage, amps, until_ns) added to a residue; stuck are (step, stage)
    bits that keep their earlier state for the whole hold.
    """
    bit_delay_ns = bit_delay_ns or {}
    residue_delay_ns = residue_delay_ns or {}
    count = int(round((end_us or end_time_us()) * 1e-6 / SAMPLE)) + 1
    time = np.arange(count) * SAMPLE
    held = levels(shift)
    r0 = np.full(count, held[STEP_LEVELS[0]])
    bits = np.tile(gray_bits(r0[:1], shift).astype(float) * VDD, (count, 1))
    outputs = np.tile(residues(r0[:1]) + I_PED, (count, 1))

    for name, start_us, before, after in zip(step_names(), step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        first = int(round(start_us * 1e-6 / SAMPLE))
        r0[first:] = held[after]
        old_bits, new_bits = gray_bits(held[before], shift) * VDD, gray_bits(held[after], shift) * VDD
        old_out, new_out = residues(held[before]) + I_PED, residues(held[after]) + I_PED
        for stage in range(1, STAGES + 1):
            column = stage - 1
            switch = first + int(round(bit_delay_ns.get((name, stage), BIT_DELAY_NS) * 1e-9 / SAMPLE))
            if (name, stage) in stuck:
                switch = count
            bits[first:switch, column] = old_bits[column]
            bits[switch:, column] = new_bits[column]
            settle = first + int(round(residue_delay_ns.get((name, stage), RESIDUE_DELAY_NS) * 1e-9 / SAMPLE))
            outputs[first:settle, column] = old_out[column]
            outputs[settle:, column] = new_out[column]
        for step, stage, amps, until_ns in offsets:
            if step == name:
                last = first + int(round(until_ns * 1e-9 / SAMPLE))
                outputs[first:last, stage - 1] += amps
        for step, stage, at_ns, width_ns, volts in glitches:
            if step == name:
                begin = first + int(round(at_ns * 1e-9 / SAMPLE))
                bits[begin : begin + int(round(width_ns * 1e-9 / SAMPLE)), stage - 1] = volts

    columns = [time, r0, np.full(count, VDD), *bits.T, *outputs.T]
    _write(folder / TRAN_TABLE, ["time", "r0", "v(vdd)", *bit_vectors(), *output_vectors()], columns)


def log_text(dc_wall_s=1152.0, dc_notes=(), tran_notes=(), dc_iterations=23040, stops=(), skips=(), drop=()):
    """stops are the inputs of iin at which the DC sweep is aborted and started
    again, and skips those at which the fresh start fails as well."""
    clock = {"dc_start": 1000.0, "dc_end": 1000.0 + dc_wall_s, "tran_start": 2200.0, "tran_end": 2280.0}
    lines = ["", "Circuit: chain_probe: dc transfer and step settling of six folder stages in a chain", ""]
    lines.append(f"{CLOCK} dc_start {clock['dc_start']:.9f}")
    lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *dc_notes]
    for current in stops:
        lines += [
            "Error: The operating point could not be simulated successfully.",
            "doAnalyses: Too many iterations without convergence",
            "dc simulation(s) aborted",
            f"{RESTART} {current:.6g}",
        ]
    for current in skips:
        lines += ["Error: The operating point could not be simulated successfully.", "dc simulation(s) aborted"]
        lines += ["Warning from checkvalid: vector vinm is not available or has zero length.", f"{SKIP} {current:.6g}"]
    lines.append(f" Reference value :  3.12451e-05\r{CLOCK} dc_end {clock['dc_end']:.9f}")
    lines += [f"Total iterations = {dc_iterations}", "t_1 = 3.125000e-07", "t_63 = 1.968750e-05"]
    lines.append(f"{CLOCK} tran_start {clock['tran_start']:.9f}")
    lines += [*tran_notes, "No. of Data Rows : 27201"]
    lines.append(f"{CLOCK} tran_end {clock['tran_end']:.9f}")
    lines += ["Transient timepoints = 27201", "", "Transient iterations = 54402"]
    return "\n".join(line for line in lines if not any(word in line for word in drop)) + "\n"


def write_run(folder, dc=None, tran=None, log=None):
    write_dc(folder, **(dc or {}))
    write_tran(folder, **(tran or {}))
    (folder / LOG).write_text(log_text(**(log or {})))
