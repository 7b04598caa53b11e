"""Writer of the chain_probe testbench deck, and runner of the deck in a run folder."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from chafold import stage_bench
from chafold.design import DesignError, load_design
from chafold.kit import KitError
from chafold.stage_bench import FIRST_STEP_US, RESOLUTION, STEP_EDGE_NS

STAGES = RESOLUTION
CODES = 2**STAGES
SWEEP_MARGIN_LSB = 4
POINTS_PER_LSB = 32
STEP_HOLD_US = 1.5
TRAN_STEP_NS = 0.5
RESTARTS = 64
TRANSITIONS = (1, CODES - 1, CODES // 2 - 1, CODES // 2, CODES // 2 + 1)

DECK = "chain_probe.sp"
LOG = "chain_probe.log"
DC_TABLE = "chain_dc.txt"
TRAN_TABLE = "chain_tran.txt"
CLOCK = "chain_clock"
RESTART = "chain_restart"
SKIP = "chain_skip"
CORNERS = ("tt", "ss", "ff")
DESIGN = "designs/sized/fold6_stage_a.json"

# levels of the step sequence in r0; low and high lie half an LSB outside
# T_1 and T_63, c31 and c32 are the centres of the codes beside the stage 1 fold
LEVEL_PARAMS = {"low": "level_low", "high": "level_high", "c31": "level_31", "c32": "level_32"}
LEVEL_CODES = {"low": 0, "high": CODES - 1, "c31": CODES // 2 - 1, "c32": CODES // 2}
STEP_LEVELS = ("low", "high", "low", "c31", "low", "c32", "high", "c31", "high", "c32")


def bit_net(stage):
    return f"g{STAGES - stage}"


def bit_vectors():
    return [f"v({bit_net(stage)})" for stage in range(1, STAGES + 1)]


def output_vectors():
    return [f"i(vout{stage})" for stage in range(1, STAGES + 1)]


def step_times_us():
    return [FIRST_STEP_US + k * STEP_HOLD_US for k in range(len(STEP_LEVELS) - 1)]


def end_time_us():
    return FIRST_STEP_US + (len(STEP_LEVELS) - 1) * STEP_HOLD_US


def level_label(level):
    return {"c31": str(CODES // 2 - 1), "c32": str(CODES // 2)}.get(level, level)


def step_names():
    names = []
    for before, after in zip(STEP_LEVELS, STEP_LEVELS[1:]):
        if (before, after) == ("low", "high"):
            names.append("up")
        elif (before, after) == ("high", "low"):
            names.append("down")
        else:
            names.append(f"{level_label(before)}_{level_label(after)}")
    return names


def netlist_name(design):
    return f"{design['name']}.spice"


def lsb_ua(design):
    return design["i_max_ua"] / 2 / CODES


def sweep_ua(design):
    """Start, stop and step of the DC sweep of r0 in uA, and its number of points."""
    lsb = lsb_ua(design)
    step = lsb / POINTS_PER_LSB
    # the points lie half a step off the nominal transitions, where one stage
    # rests at zero excess with its amplifier output in the dead zone; with
    # points on them the schematic sweep at tt stopped at r0 = 16 LSB
    start = -SWEEP_MARGIN_LSB * lsb + step / 2
    stop = design["i_max_ua"] / 2 + SWEEP_MARGIN_LSB * lsb - step / 2
    points = (CODES + 2 * SWEEP_MARGIN_LSB) * POINTS_PER_LSB
    return start, stop, step, points


def _drive(level):
    return f"{{i_ped+{LEVEL_PARAMS[level]}}}"


def _pwl():
    edge = STEP_EDGE_NS * 1e-3
    points = [f"0 {_drive(STEP_LEVELS[0])}"]
    for time, before, after in zip(step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        points.append(f"{time - edge / 2:.6g}u {_drive(before)}")
        points.append(f"{time + edge / 2:.6g}u {_drive(after)}")
    return " ".join(points)


def _instances(design):
    lines = []
    for stage in range(1, STAGES + 1):
        nets = {"IIN": f"in{stage}", "IOUT": f"out{stage}", "BIT": bit_net(stage), "IREF": f"iref{stage}", "VSS": "0"}
        following = f"in{stage + 1}" if stage < STAGES else "ld"
        ports = " ".join(nets.get(port, port.lower()) for port in design["circuit"].PORTS)
        lines.append(f"xs{stage} {ports} {design['name']}")
        lines.append(f"vout{stage} out{stage} {following} 0")
    return lines


def _decode():
    lines = []
    for stage in range(1, STAGES + 1):
        high = f"(v({bit_net(stage)}) gt v(vdd)/2)"
        binary = f"b{STAGES - stage}"
        if stage == 1:
            lines.append(f"let {binary} = {high}")
        else:
            lines.append(f"let {binary} = b{STAGES - stage + 1} ne {high}")
    weights = " + ".join(f"{2**bit}*b{bit}" for bit in range(STAGES - 1, -1, -1))
    lines.append(f"let code = {weights}")
    return lines


def _transition(k, half_step):
    return [
        f"let reached = code ge {k}",
        f"let first = vecmin(reached*r0 + (1-reached)) - {half_step:.9g}e-6",
        f"if first < $t_{k}",
        f'  set t_{k} = "$&first"',
        "end",
    ]


def _alter(name, value, found):
    return [
        f"if $t_{found} < 0.5",
        f"  let moved = {value}",
        f"  alterparam {name} = $&moved",
        "end",
    ]


def _clock(event):
    return f'shell date "+{CLOCK} {event} %s.%N"'


def bench_text(design):
    i_ped = design["i_ped_ua"]
    lsb = lsb_ua(design)
    start, stop, step, _ = sweep_ua(design)
    middle = CODES // 2
    end = (i_ped + stop + step / 2) * 1e-6
    references = [f"iref{stage} vddb iref{stage} {{i_max/2}}" for stage in range(1, STAGES + 1)]
    levels = " ".join(f"{LEVEL_PARAMS[name]}={{{LEVEL_CODES[name] + 0.5:g}*lsb_drive}}" for name in LEVEL_PARAMS)
    written = " ".join(["r0", "v(vdd)", *bit_vectors(), *output_vectors()])

    lines = [
        "chain_probe: DC transfer and step settling of six folder stages in a chain",
        f"* written by python -m chafold chain-bench from the design file of {design['name']} (make benches)",
        f".param i_max={design['i_max_ua']:g}u i_ped={i_ped:g}u",
        f".param lsb_drive={{i_max/{2 * CODES}}}",
        f".param {levels}",
        "",
        f"* the run folder holds the schematic or the extracted stage as {netlist_name(design)}",
        f".include {netlist_name(design)}",
        "",
        "* supplies, with the bench bias on its own so that vdd carries the stages alone",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* r0 on the pedestal into stage 1, one I_max/2 reference a stage, the bias buses of stage_fold",
        f"iin vddb iinm dc {{i_ped}} pwl({_pwl()})",
        "vinm iinm in1 0",
        *references,
        *stage_bench.bias_lines(design),
        "",
        "* stage k drives G[6-k] and meters its residue into the next input diode",
        *_instances(design),
        "",
        "* input of the next stage as the load of stage 6, as in stage_fold",
        *stage_bench.load_lines(design),
        "",
        ".control",
        "* The transient operating point that ngspice tries after source stepping drives iin",
        "* with its waveform instead of its sweep value. With a constant input it ended with a",
        "* stage 1 residue 0.4 uA away from that of the next sweep point. It is turned off by",
        "* its zero step.",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set sweep_from = {(i_ped + start) * 1e-6:.12g}",
        *(f"set t_{k} = 1" for k in TRANSITIONS),
        "",
        "* The sweep starts again from a fresh operating point where it stops, and a point",
        f"* that fails from scratch as well is passed over, {RESTARTS} times at most. On the",
        "* schematic at tt the sweep stopped just past several transitions.",
        _clock("dc_start"),
        f"repeat {RESTARTS + 1}",
        f"let skip = $sweep_from + {step:.12g}e-6",
        'set skip_from = "$&skip"',
        f"dc iin $sweep_from {end:.12g} {step:.12g}e-6",
        "if length(i(vinm)) > 0",
        f"let r0 = i(vinm) - {i_ped:g}e-6",
        f"wrdata {DC_TABLE} {written}",
        "set appendwrite",
        "unset wr_vecnames",
        "",
        "* transitions of this run, each the first sweep point at or past its code less half a step",
        *_decode(),
        *(line for k in TRANSITIONS for line in _transition(k, step / 2)),
        "",
        f"let resume = vecmax(i(vinm)) + {step:.12g}e-6",
        f"if resume > {end:.12g}",
        "break",
        "end",
        'set sweep_from = "$&resume"',
        f"echo {RESTART} $sweep_from",
        "else",
        f"echo {SKIP} $sweep_from",
        f"if $skip_from > {end:.12g}",
        "break",
        "end",
        'set sweep_from = "$skip_from"',
        "end",
        "end",
        _clock("dc_end"),
        "rusage totiter",
        "unset appendwrite",
        "set wr_vecnames",
        "echo t_1 = $t_1 t_63 = $t_63",
        *_alter("level_low", f"$t_1 - {lsb / 2:.9g}e-6", 1),
        *_alter("level_high", f"$t_{CODES - 1} + {lsb / 2:.9g}e-6", CODES - 1),
        *_alter("level_31", f"($t_{middle - 1} + $t_{middle})/2", middle),
        *_alter("level_32", f"($t_{middle} + $t_{middle + 1})/2", middle + 1),
        "reset",
        "",
        _clock("tran_start"),
        f"tran {TRAN_STEP_NS:g}n {end_time_us():.6g}u",
        _clock("tran_end"),
        "rusage tranpoints traniter",
        f"let r0 = i(vinm) - {i_ped:g}e-6",
        f"wrdata {TRAN_TABLE} {written}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_text(deck, kit, corner, vdd, temp):
    lines = deck.splitlines()
    models = [f".lib {kit.corner_lib} mos_{corner}", f".param vdd={vdd:g}", f".temp {temp:g}"]
    return "\n".join([lines[0], *models, *lines[1:]]) + "\n"


def prepare(folder, deck, netlist, design, corner, vdd, temp):
    folder = Path(folder)
    kit = design["kit"]
    if corner not in CORNERS:
        raise DesignError(f"unknown corner {corner!r}; the chain runs at {', '.join(CORNERS)}")
    try:
        text = Path(deck).read_text()
        stage = Path(netlist).read_text()
    except OSError as err:
        raise DesignError(f"cannot read {err.filename}: {err.strerror}") from None
    if f".subckt {design['name']} " not in stage.lower():
        raise DesignError(f"{netlist} holds no {design['name']} subcircuit")
    lines = text.splitlines()
    written = [line for line in bench_text(design).splitlines() if line.startswith((".param", ".include"))]
    stale = [line for line in written if line not in lines]
    if stale:
        raise DesignError(f"{deck} was not written from this design file ({stale[0]} is missing)")
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()

    folder.mkdir(parents=True, exist_ok=True)
    # remove the tables and the log of an earlier run, so that a run that stops
    # early cannot leave them to the post script
    for name in (DC_TABLE, TRAN_TABLE, LOG):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / netlist_name(design)).write_text(stage)
    (folder / DECK).write_text(run_text(text, kit, corner, vdd, temp))
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.chain_bench", description="run the chain_probe deck in a folder")
    parser.add_argument("folder", help="run folder, under build/ or /tmp")
    parser.add_argument("--netlist", required=True, help="stage netlist, schematic or extracted")
    parser.add_argument("--deck", default="benches/chain_probe.sp", help="chain_probe deck")
    parser.add_argument("--design", default=DESIGN, help="design file of the stage")
    parser.add_argument("--corner", default="tt", help="process corner of the kit's MOS models")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        folder = prepare(args.folder, args.deck, args.netlist, design, args.corner, args.vdd, args.temp)
    except (DesignError, KitError) as err:
        print(f"chafold.chain_bench: {err}", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        print("chafold.chain_bench: ngspice and stdbuf must be on PATH", file=sys.stderr)
        return 1

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=design["kit"].name)
    with open(folder / LOG, "w") as log:
        command = ["stdbuf", "-oL", "ngspice", "-b", DECK]
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
