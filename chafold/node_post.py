"""Conductance, capacitance and time constant of each signal node from the stage_nodes tables."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from chafold.stage_post import BenchDataError, read_table

NODES = ("IIN", "DIN", "DX2", "WIN", "VGP", "S1", "S5", "R", "A", "E", "X6", "X78", "IOUT", "L", "Y6", "Y78")
RESIDUES_UA = (0, 10, 20)
COLUMNS = ("frequency", "real(y)", "imag(y)")

# a decade is flat when the spread of Im(Y)/omega over it is at most this fraction of its median
FLATNESS = 0.1

# above about 3 GHz the gate resistance of the large devices lowers Im(Y)/omega
BAND_TOP_HZ = 3.2e9
POLE_RISE = np.sqrt(2)
GRID_TOLERANCE = 1e-6

NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?f?")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def table_path(run, node, residue_ua):
    return Path(run) / f"y_{node.lower()}_{residue_ua:g}.txt"


def read_admittance(path):
    table = read_table(path, COLUMNS)
    frequency = table["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchDataError(f"{path}: the frequency does not rise from a positive start")
    return frequency, table["real(y)"] + 1j * table["imag(y)"]


def capacitance_of(frequency, admittance):
    return admittance.imag / (2 * np.pi * frequency)


def flat_decades(frequency, admittance):
    """Index ranges of every decade up to BAND_TOP_HZ over which Im(Y)/omega is positive and flat."""
    capacitance = capacitance_of(frequency, admittance)
    decades = []
    for start in range(frequency.size):
        stop = np.searchsorted(frequency, 10 * frequency[start] * (1 + GRID_TOLERANCE), side="right")
        if frequency[stop - 1] < 10 * frequency[start] * (1 - GRID_TOLERANCE):
            break
        if frequency[stop - 1] > BAND_TOP_HZ * (1 + GRID_TOLERANCE):
            break
        window = capacitance[start:stop]
        if np.all(window > 0) and window.max() - window.min() <= FLATNESS * np.median(window):
            decades.append((start, stop))
    return decades


def pole_frequency(frequency, admittance):
    """Frequency at which abs(Y) first reaches POLE_RISE times its low-frequency value, or None."""
    magnitude = np.abs(admittance)
    level = POLE_RISE * magnitude[0]
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        return float(frequency[0])
    x = np.log([frequency[k - 1], frequency[k]])
    y = np.log([magnitude[k - 1], magnitude[k]])
    return float(np.exp(np.interp(np.log(level), y, x)))


def node_figures(frequency, admittance):
    conductance = float(admittance.real[0])
    capacitance = capacitance_of(frequency, admittance)
    figures = {"g_us": conductance * 1e6}
    notes = []
    decades = flat_decades(frequency, admittance)
    if decades and decades[0][0] == 0:
        start, stop = decades[0]
        figures["c_lf_pf"] = float(np.median(capacitance[start:stop])) * 1e12
    else:
        notes.append("Im(Y)/omega is not flat over the lowest decade")

    # the highest flat decade is taken because the loops that hold a node at
    # low frequency have lost their gain there, so the node's own capacitance shows
    if decades:
        start, stop = decades[-1]
        band = float(np.median(capacitance[start:stop]))
        figures["c_pf"] = band * 1e12
        figures["band_mhz"] = float(np.sqrt(frequency[start] * frequency[stop - 1])) * 1e-6
        figures["band_g_us"] = float(np.median(admittance.real[start:stop])) * 1e6
        if conductance > 0:
            figures["tau_ns"] = band / conductance * 1e9
    else:
        notes.append("no flat decade")

    pole = pole_frequency(frequency, admittance)
    if pole is None:
        notes.append("no pole")
    else:
        figures["pole_mhz"] = pole * 1e-6
        figures["tau_pole_ns"] = 1e9 / (2 * np.pi * pole)
    return figures, notes


def wiring_capacitance(extracted, schematic):
    """Extracted less schematic Im(Y)/omega, point by point over the highest flat decade of the extracted run."""
    frequency, admittance = extracted
    reference_frequency, reference_admittance = schematic
    if frequency.shape != reference_frequency.shape or not np.allclose(frequency, reference_frequency, rtol=GRID_TOLERANCE):
        raise BenchDataError("the two runs were swept over different frequencies")
    decades = flat_decades(frequency, admittance)
    if not decades:
        return None
    start, stop = decades[-1]
    difference = capacitance_of(frequency, admittance) - capacitance_of(frequency, reference_admittance)
    return float(np.median(difference[start:stop]))


def run_tables(run):
    return {
        (node, residue): read_admittance(table_path(run, node, residue)) for residue in RESIDUES_UA for node in NODES
    }


def spice_number(text):
    found = NUMBER.fullmatch(text.lower())
    if found is None:
        raise BenchDataError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def capacitor_sums(path):
    """Sum of the capacitors attached to each net of a netlist, by lower-case net name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err.strerror}") from None
    sums = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchDataError(f"{path}:{number}: a capacitor needs two nets and a value")
        try:
            value = spice_number(fields[3])
        except BenchDataError as err:
            raise BenchDataError(f"{path}:{number}: {err}") from None
        for net in {fields[1].lower(), fields[2].lower()}:
            sums[net] = sums.get(net, 0.0) + value
    if not sums:
        raise BenchDataError(f"{path} holds no capacitors")
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.node_post")
    parser.add_argument("run", help="folder the stage_nodes deck wrote into")
    parser.add_argument("--schematic", help="folder of a run on the schematic, for the wiring capacitance")
    parser.add_argument("--netlist", help="extracted netlist whose capacitors are summed by net")
    args = parser.parse_args(argv)
    lines, notes = [], []
    try:
        tables = run_tables(args.run)
        reference = run_tables(args.schematic) if args.schematic else None
        sums = capacitor_sums(args.netlist) if args.netlist else None
        for (node, residue), table in tables.items():
            tag = f"{node.lower()}_{residue:g}"
            figures, missing = node_figures(*table)
            notes += [f"{node} at r0 {residue:g} uA: {text}" for text in missing]
            if reference is not None:
                if "c_lf_pf" in figures:
                    plain = node_figures(*reference[(node, residue)])[0]
                    if "c_lf_pf" in plain:
                        figures["wiring_lf_pf"] = figures["c_lf_pf"] - plain["c_lf_pf"]
                wiring = wiring_capacitance(table, reference[(node, residue)])
                if wiring is not None:
                    figures["wiring_pf"] = wiring * 1e12
            lines += [f"{tag}_{name} = {value:.6g}" for name, value in figures.items()]
    except BenchDataError as err:
        print(f"chafold.node_post: {err}", file=sys.stderr)
        return 2

    if sums is not None:
        lines += [f"{node.lower()}_netlist_pf = {sums.get(node.lower(), 0.0) * 1e12:.6g}" for node in NODES]
    for note in notes:
        print(f"note: {note}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
