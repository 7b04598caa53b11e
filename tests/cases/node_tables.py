"""Synthetic stage_nodes admittance tables in the format that the deck writes with wrdata."""

import numpy as np

from chafold.node_post import COLUMNS, NODES, RESIDUES_UA, table_path

# the sweep of the deck, 20 points a decade from 1 Hz to 10 GHz
FREQUENCY = np.logspace(0, 10, 201)
CONDUCTANCE = 34e-6
CAPACITANCE = 2e-12


def from_capacitance(capacitance, conductance=CONDUCTANCE, frequency=FREQUENCY):
    return conductance + 2j * np.pi * frequency * capacitance


def single_pole(conductance=CONDUCTANCE, capacitance=CAPACITANCE, frequency=FREQUENCY):
    return from_capacitance(np.full(frequency.size, capacitance), conductance, frequency)


def ramp(spread, frequency=FREQUENCY):
    """Capacitance rising as a power of frequency, so that every decade has the given spread."""
    ratio = (spread + np.sqrt(spread**2 + 4)) / 2
    return from_capacitance(CAPACITANCE * frequency ** (2 * np.log10(ratio)), frequency=frequency)


def two_bands(lower, upper, split=1e5):
    return from_capacitance(np.where(FREQUENCY < split, lower, upper))


def top_decade_only(top):
    """Flat over the decade that ends at top, rising steeply below it."""
    frequency = top * np.logspace(-10, 0, 201)
    capacitance = np.where(frequency >= top / 10 * (1 - 1e-9), CAPACITANCE, CAPACITANCE * frequency / top * 1e3)
    return frequency, from_capacitance(capacitance, frequency=frequency)


def rising_magnitude(rise, corner=1e6):
    """Real admittance that rises smoothly from CONDUCTANCE to rise times it."""
    u = (FREQUENCY / corner) ** 2
    return CONDUCTANCE * (1 + (rise - 1) * u / (1 + u)) + 0j


def write_table(path, frequency, admittance, names=COLUMNS):
    rows = np.column_stack([frequency, admittance.real, admittance.imag])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, shapes=None, frequency=FREQUENCY):
    folder.mkdir(parents=True, exist_ok=True)
    shapes = shapes or {}
    for residue in RESIDUES_UA:
        for node in NODES:
            admittance = shapes.get((node, residue), single_pole(frequency=frequency))
            write_table(table_path(folder, node, residue), frequency, admittance)


def write_netlist(path, capacitors):
    lines = ["* fold_stage", ".subckt fold_stage IIN IOUT VDD VSS", "X0 e e VSS VSS sg13_hv_nmos w=1u l=1u"]
    lines += [f"C{k} {first} {second} {value}" for k, (first, second, value) in enumerate(capacitors)]
    lines.append(".ends fold_stage")
    path.write_text("\n".join(lines) + "\n")
