"""The stage_loops testbench: loop gain, margins and ringing of every loop of the folder stage."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from chafold.design import DesignError, load_design
from chafold.kit import KitError
from chafold.loop_post import (
    MIN_POINTS,
    LoopDataError,
    least,
    margins,
    response,
    ringing,
    tian_loop_gain,
    two_pole_overshoot,
)
from chafold.stage_bench import bias_lines, load_lines
from chafold.stage_post import BenchDataError, read_table
from chafold.wells import WellsError, add_wells, read_junction, read_wells

# loops and their break nets, where every gate on the net moves to the probe side
LOOPS = (
    ("wilson", "WIN"),
    ("clamp", "A"),
    ("regulator_6", "X6"),
    ("regulator_78", "X78"),
    ("input_diode", "IIN"),
    ("excess_diode", "E"),
    ("reference_diode", "IREF"),
)

# residue r at each point as a share of I_max, driven into IIN as r + P_i
POINTS = (
    ("zero", 0.0),
    ("fold", 0.25),
    ("mid_excess", 0.375),
    ("full", 0.5),
)

PROBE = "loop_probe"
BREAK_SOURCE = "vloop"
INJECTION = "iloop"
AC_START_HZ = 1e3
AC_STOP_HZ = 1e10
AC_PER_DECADE = 40

# ringing step into the break net, timed in periods of the crossover at the worst point
STEP_SHARE = 0.01
STEP_DELAY_PERIODS = 2
STEP_EDGE_PERIODS = 0.01
STEP_WINDOW_PERIODS = 60
STEP_MAX_STEP_PERIODS = 0.02

LOG_ERROR = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class LoopBenchError(Exception):
    pass


def joined_lines(text):
    """The lines of a SPICE text with every continuation line joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_net(netlist, cell, net, models):
    """The netlist with every gate of the cell on net moved to the probe side of a break.

    Returns the new text and the names of the moved devices. A device line is
    one whose model field is a kit MOS model (Xn drain gate source bulk model).
    """
    lines = joined_lines(netlist)
    header = [".subckt", cell.lower()]
    starts = [k for k, line in enumerate(lines) if [field.lower() for field in line.split()[:2]] == header]
    if len(starts) != 1:
        raise LoopBenchError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise LoopBenchError(f"the subcircuit {cell} has no .ends")
    end = ends[0]

    target = net.lower()
    ports = [port.lower() for port in lines[start].split()[2:]]
    nets = set(ports)
    moved, drivers = [], 0
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() in models:
            terminals = [field.lower() for field in fields[1:5]]
            nets.update(terminals)
            drivers += sum(terminal == target for k, terminal in enumerate(terminals) if k != 1)
            if terminals[1] == target:
                fields[2] = PROBE
                moved.append(fields[0])
                line = " ".join(fields)
        body.append(line)
    if PROBE in nets:
        raise LoopBenchError(f"the subcircuit {cell} already has a net named {PROBE}")
    if not moved:
        raise LoopBenchError(f"no gate of {cell} lies on net {net}")
    if not drivers and target not in ports:
        raise LoopBenchError(f"net {net} of {cell} has gates only, so no loop passes through it")

    body += [
        f"{BREAK_SOURCE} {net} {PROBE} dc 0 ac 1",
        f"{INJECTION} 0 {net} dc 0 ac 0 pulse(0 {{loop_step}} {{loop_delay}} {{loop_edge}} {{loop_edge}} 1 2)",
    ]
    text = "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"
    return text, moved


def input_drive(design, share):
    return (design["i_ped_ua"] + share * design["i_max_ua"]) * 1e-6


def net_vector(design, net):
    ports = design["circuit"].PORTS
    return f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"


def _circuit_lines(design, header, cell_file, step=0.0, delay=0.0, edge=1e-12):
    ports = {port: port.lower() for port in design["circuit"].PORTS}
    ports["VSS"] = "0"
    dut = " ".join(ports[port] for port in design["circuit"].PORTS)
    return [
        f".include {header}",
        f".include {cell_file}",
        f".param i_max={design['i_max_ua']:g}u i_ped={design['i_ped_ua']:g}u",
        f".param loop_step={step:.6g} loop_delay={delay:.6g} loop_edge={edge:.6g}",
        "",
        "* supplies, with the bench bias on its own supply",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* residue input, reference and bias buses",
        "iin vddb iin dc {i_ped}",
        "iref vddb iref {i_max/2}",
        *bias_lines(design),
        "",
        "* next stage input as the load, with a meter",
        "vout iout ld 0",
        *load_lines(design),
        "",
        f"xdut {dut} {design['name']}",
    ]


def ac_table(loop, point, run):
    return f"loop_{loop}_{point}_{run}.txt"


def ac_deck(design, loop, net, header, cell_file, source, points=POINTS):
    lines = [
        f"stage_loops: loop gain of the {loop} loop of {design['name']}, broken at {net}",
        f"* written by python -m chafold.loop_bench from {source}",
        *_circuit_lines(design, header, cell_file),
        "",
        ".control",
        "* a failed operating point must stop the run rather than fall back to a transient one",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for point, share in points:
        for run, voltage, current in (("v", 1, 0), ("i", 0, 1)):
            lines += [
                f"alter @iin[dc] = {input_drive(design, share):.9g}",
                f"alter @v.xdut.{BREAK_SOURCE}[acmag] = {voltage}",
                f"alter @i.xdut.{INJECTION}[acmag] = {current}",
                f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
                f"let probe_re = real(v(xdut.{PROBE}))",
                f"let probe_im = imag(v(xdut.{PROBE}))",
                f"let break_re = real(i(v.xdut.{BREAK_SOURCE}))",
                f"let break_im = imag(i(v.xdut.{BREAK_SOURCE}))",
                f"wrdata {ac_table(loop, point, run)} probe_re probe_im break_re break_im",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_table(loop):
    return f"loop_{loop}_step.txt"


def step_deck(design, loop, net, header, cell_file, source, share, crossover_hz):
    period = 1 / crossover_hz
    delay = STEP_DELAY_PERIODS * period
    edge = STEP_EDGE_PERIODS * period
    stop = delay + STEP_WINDOW_PERIODS * period
    step = STEP_SHARE * design["i_max_ua"] * 1e-6
    lines = [
        f"stage_loops: step into the break net {net} of the {loop} loop of {design['name']}",
        f"* written by python -m chafold.loop_bench from {source}",
        *_circuit_lines(design, header, cell_file, step, delay, edge),
        "",
        ".control",
        "* a failed operating point must stop the run rather than fall back to a transient one",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter @iin[dc] = {input_drive(design, share):.9g}",
        f"tran {edge:.6g} {stop:.6g} 0 {STEP_MAX_STEP_PERIODS * period:.6g}",
        f"let loop_net = {net_vector(design, net)}",
        f"wrdata {step_table(loop)} loop_net",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck_name, text, environment):
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log_name = Path(deck_name).with_suffix(".log").name
    with open(folder / log_name, "w") as log:
        done = subprocess.run(
            ["ngspice", "-b", deck_name], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT
        )
    log_text = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0:
        raise LoopBenchError(f"ngspice exited with {done.returncode} on {deck_name} (see {log_name})")
    failed = [line.strip() for line in log_text.splitlines() if LOG_ERROR.match(line)]
    if failed:
        raise LoopBenchError(f"ngspice reported on {deck_name}: {failed[0]}")


def read_loop_gain(folder, loop, point):
    columns = ["probe_re", "probe_im", "break_re", "break_im"]
    runs = {}
    for run in ("v", "i"):
        try:
            runs[run] = read_table(Path(folder) / ac_table(loop, point, run), columns)
        except BenchDataError as err:
            raise LoopDataError(str(err)) from None
    freq = runs["v"]["_scale"]
    if freq.size < MIN_POINTS:
        raise LoopDataError(f"{ac_table(loop, point, 'v')} holds {freq.size} frequencies, fewer than {MIN_POINTS}")
    if runs["i"]["_scale"].shape != freq.shape or not np.allclose(runs["i"]["_scale"], freq, rtol=1e-9):
        raise LoopDataError(f"the two injections of {loop} at {point} differ in frequency")
    probe_v = runs["v"]["probe_re"] + 1j * runs["v"]["probe_im"]
    break_v = runs["v"]["break_re"] + 1j * runs["v"]["break_im"]
    probe_i = runs["i"]["probe_re"] + 1j * runs["i"]["probe_im"]
    break_i = runs["i"]["break_re"] + 1j * runs["i"]["break_im"]
    return freq, tian_loop_gain(probe_v + 1, break_v, probe_i, break_i)


def read_step(folder, loop, crossover_hz):
    try:
        table = read_table(Path(folder) / step_table(loop), ["loop_net"])
    except BenchDataError as err:
        raise LoopDataError(str(err)) from None
    start = (STEP_DELAY_PERIODS + STEP_EDGE_PERIODS) / crossover_hz
    return ringing(table["_scale"], table["loop_net"], start)


def prepare(folder, design):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = design["kit"]
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    for stale in list(folder.glob("loop_*.txt")) + list(folder.glob("loop_*.log")):
        stale.unlink()
    return dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.name)


def measure(design, netlist_text, header, folder, source, loops=LOOPS, points=POINTS, transient=True):
    """Run the decks of the given loops and points; returns the margins, ringing and notes."""
    folder = Path(folder)
    environment = prepare(folder, design)
    models = {design["kit"].nmos_model.lower(), design["kit"].pmos_model.lower()}
    results, ring, notes = {}, {}, []
    cells = {}
    for loop, net in loops:
        text, moved = split_net(netlist_text, design["name"], net, models)
        cells[loop] = f"loop_{loop}.spice"
        (folder / cells[loop]).write_text(text)
        notes.append(f"{loop}: broken at {net}, {len(moved)} gates moved ({' '.join(moved)})")
        deck = ac_deck(design, loop, net, header, cells[loop], source, points)
        run_deck(folder, f"loop_{loop}.sp", deck, environment)
        for point, _ in points:
            freq, loop_gain = read_loop_gain(folder, loop, point)
            magnitude, phase = response(loop_gain)
            results[loop, point] = margins(freq, magnitude, phase)
            if results[loop, point].note:
                notes.append(f"{loop} at {point}: {results[loop, point].note}")

    if transient:
        shares = dict(POINTS)
        for loop, net in loops:
            measured = {point: results[loop, point] for point, _ in points}
            point, _ = least({point: (m.phase_margin_deg, m.gain_margin_db) for point, m in measured.items()})
            crossover = measured[point].crossover_hz
            if crossover is None:
                state = "undecided" if measured[point].undecided else "without a crossover"
                notes.append(f"{loop}: {state} at {point}, its least margin, so no step is run")
                continue
            deck = step_deck(design, loop, net, header, cells[loop], source, shares[point], crossover)
            run_deck(folder, f"loop_{loop}_step.sp", deck, environment)
            ring[loop] = read_step(folder, loop, crossover)
            predicted = two_pole_overshoot(measured[point].phase_margin_deg)
            notes.append(
                f"{loop}: step at {point}, ringing {100 * ring[loop]:.3g}%, "
                f"a two-pole loop of {measured[point].phase_margin_deg:.1f} degrees gives {100 * predicted:.3g}%"
            )
    return results, ring, notes


def figures(results, ring):
    values = {}
    phase = {key: result.phase_margin_deg for key, result in results.items()}
    gain = {key: result.gain_margin_db for key, result in results.items()}
    worst_phase, values["phase_margin_deg"] = least(phase)
    worst_gain, values["gain_margin_db"] = least(gain)
    for (loop, point), result in results.items():
        values[f"pm_{loop}_{point}"] = result.phase_margin_deg
        values[f"gm_{loop}_{point}"] = result.gain_margin_db
        if result.crossover_hz is not None:
            values[f"fc_{loop}_{point}_mhz"] = result.crossover_hz / 1e6
    for loop, value in ring.items():
        values[f"ringing_{loop}"] = 100 * value
    return values, worst_phase, worst_gain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.loop_bench", description="run the stage_loops testbench")
    parser.add_argument("design", help="design file of the stage under test")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist (SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (SIGNOFF_HEADER)")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--loop", action="append", choices=[loop for loop, _ in LOOPS], help="one loop only")
    parser.add_argument("--point", action="append", choices=[point for point, _ in POINTS], help="one point only")
    parser.add_argument("--no-step", action="store_true", help="leave out the ringing transient")
    parser.add_argument("--wells", help="wells report of the cell; adds its n-well junctions to the netlist")
    args = parser.parse_args(argv)
    try:
        for name in ("netlist", "header", "run"):
            if not getattr(args, name):
                raise LoopBenchError(f"no {name}: give --{name} or run under signoff")
        if shutil.which("ngspice") is None:
            raise LoopBenchError("ngspice is not on PATH")
        design = load_design(args.design)
        try:
            netlist = Path(args.netlist).read_text()
        except OSError as err:
            raise LoopBenchError(f"cannot read {args.netlist}: {err.strerror}") from None
        if not Path(args.header).is_file():
            raise LoopBenchError(f"cannot read {args.header}")
        if args.wells:
            cell, wells = read_wells(args.wells)
            if cell != design["name"]:
                raise LoopBenchError(f"the wells report {args.wells} is of {cell}, not of {design['name']}")
            netlist = add_wells(netlist, cell, wells, read_junction(design["kit"]))
        loops = [entry for entry in LOOPS if not args.loop or entry[0] in args.loop]
        points = [entry for entry in POINTS if not args.point or entry[0] in args.point]
        results, ring, notes = measure(
            design, netlist, Path(args.header).resolve(), args.run, args.design, loops, points, not args.no_step
        )
        values, worst_phase, worst_gain = figures(results, ring)
    except (LoopBenchError, LoopDataError, DesignError, KitError, WellsError) as err:
        print(f"chafold.loop_bench: {err}", file=sys.stderr)
        return 2
    notes.append(f"least phase margin: {worst_phase[0]} at {worst_phase[1]}")
    notes.append(f"least gain margin: {worst_gain[0]} at {worst_gain[1]}")
    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
