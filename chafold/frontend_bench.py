"""Writers and runners of the front-end testbenches gm_lin, gm_loop, gm_step, ref_copies and startup."""

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

from chafold import frontend_post as post
from chafold.bias_sizing import BiasError
from chafold.design import DesignError, load_design
from chafold.netlist import netlist_text
from chafold.kit import KitError
from chafold.loop_bench import LoopBenchError, figures as loop_figures, joined_lines, read_loop_gain, run_deck, \
    split_net
from chafold.loop_post import LoopDataError, margins, response
from chafold.stage_bench import bias_lines, load_lines
from chafold.stage_post import BenchDataError

ROOT = Path(__file__).resolve().parent.parent

GM_CELL = "fold_gm"
REF_CELL = "fold_ref"
BIAS_CELL = "fold_bias"
DEFAULT_STAGE = "designs/sized/fold6_stage_a.json"
DEFAULT_REF = "designs/sized/fold6_ref.json"

# op-amp loops of fold_gm and fold_ref, broken at the op-amp outputs
LOOPS = (("oa1", "GP"), ("oa2", "GY"), ("fvf", "YA"))
LOOP_POINTS = (("vrefn", post.VREFN), ("mid", (post.VREFN + post.VREFP) / 2), ("vrefp", post.VREFP))
REF_POINT = "vrefp"
AC_START_HZ = 1e3
AC_STOP_HZ = 1e10
AC_PER_DECADE = 40

BENCHES = ("gm_lin", "gm_loop", "gm_step", "ref_copies", "startup")
TITLES = {
    "gm_lin": "DC transfer, saturation margins and supply of the transconductor",
    "gm_loop": "loop gain of OA1 and OA2 of the transconductor and the reference",
    "gm_step": "full-scale input steps of the transconductor",
    "ref_copies": "reference copies against the transconductor's full scale",
    "startup": "supply ramp with a fixed input",
}
RES_LIB = re.compile(r"(cornerRES\.lib['\"]?\s+)res_(typ|wcs|bcs)", re.IGNORECASE)
COPIES_TABLE = "ref_copies.txt"
CELLS_FILE = "cells.spice"
LOOPS_FILE = "loop_cells.spice"

TRAN_STEP_NS = 0.1
TRAN_MAX_STEP_NS = 1.0
STARTUP_MAX_STEP_NS = 10.0


class FrontendBenchError(Exception):
    pass


def subcircuit(netlist, cell):
    """Ports and body lines of the subcircuit named cell, matched without regard to case."""
    lines = joined_lines(netlist)
    starts = [k for k, line in enumerate(lines) if [f.lower() for f in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise FrontendBenchError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start].split()[2:], lines[start + 1:end]
    raise FrontendBenchError(f"the subcircuit {cell} has no .ends")


def holds(netlist, cell):
    return any([f.lower() for f in line.split()[:2]] == [".subckt", cell.lower()] for line in joined_lines(netlist))


def design_cell(path, cell):
    """Subcircuit name and data of a design file of the given cell, read from its "name" and "cell" keys."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as err:
        raise FrontendBenchError(f"cannot read design file {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise FrontendBenchError(f"design file {path} is not valid JSON: {err}") from None
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise FrontendBenchError(f"{path} is not a {cell} design file")
    name = data.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise FrontendBenchError(f"design file {path} names no subcircuit")
    return name, data


def bias_of(path):
    """Name and IBIAS in amperes of a fold_bias design file, or None for the stand-in bias."""
    if path is None:
        return None
    name, data = design_cell(path, BIAS_CELL)
    ibias = data.get("ibias_ua")
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) or not ibias > 0:
        raise FrontendBenchError(f"design file {path} holds no positive ibias_ua")
    return {"name": name, "ibias": ibias * 1e-6}


def mos_devices(netlist, cell, models):
    """Name, model, drain, gate, source, bulk and size of every MOS device of the cell."""
    _, body = subcircuit(netlist, cell)
    devices = []
    for line in body:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() in models:
            devices.append((fields[0][1:], fields[5].lower(), *(f.upper() for f in fields[1:5]), " ".join(fields[6:])))
    if not devices:
        raise FrontendBenchError(f"the subcircuit {cell} holds no device of the models {', '.join(sorted(models))}")
    return devices


def saturated(devices, unsaturated=()):
    """Devices that must stay saturated: all but MOS capacitors and dummies (drain on source) and those named."""
    named = {name.upper() for name in unsaturated}
    return [device for device in devices if device[2] != device[4] and device[0].upper() not in named]


def node(net, ports):
    """Bench node of a net of the device under test: the port's node, or the net inside xdut."""
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def replica_lines(devices, ports):
    """Replicas outside the cell driven with the terminal voltages of each device, for its saturation margin."""
    lines = []
    for name, model, drain, gate, source, bulk, size in devices:
        tag = name.lower()

        def across(net):
            plus, minus = node(net, ports), node(source, ports)
            terms = [f"v({plus})" if plus != "0" else "", f"v({minus})" if minus != "0" else ""]
            if not terms[1]:
                return terms[0] or "0"
            return f"{terms[0]}-{terms[1]}" if terms[0] else f"-{terms[1]}"

        lines += [
            f"bg_{tag} rg_{tag} 0 v={across(gate)}",
            f"bd_{tag} rd_{tag} 0 v={across(drain)}",
            f"bb_{tag} rb_{tag} 0 v={across(bulk)}",
            f"xr_{tag} rd_{tag} rg_{tag} 0 rb_{tag} {model} {size}",
        ]
    return lines


def replica_vectors(devices):
    return [f"@n.xr_{name.lower()}.n{model}[vsat]" for name, model, *_ in devices]


def instance(name, cell, ports, nodes):
    return f"{name} {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell}"


def supply_lines(ramp=False):
    """One source a cell: vdd feeds fold_gm, vddr fold_ref and vddb the bias."""
    value = f"dc {{vdd}} pwl(0 0 {post.RAMP_US:g}u {{vdd}})" if ramp else "{vdd}"
    return [
        "* supplies ramped together" if ramp else "* supplies",
        f"vdd vdd 0 {value}",
        f"vddr vddr 0 {value}",
        f"vddb vddb 0 {value}",
    ]


def reference_lines(vin=None):
    vin = f"vin vin 0 dc {(post.VREFN + post.VREFP) / 2:g}" if vin is None else vin
    return [vin, f"vrefp vrefp 0 {post.VREFP:g}", f"vrefn vrefn 0 {post.VREFN:g}"]


def bus_nodes(ports, stage):
    """Bench nodes of the bias cell's ports; the buses of stage 1's class (VBN_A, VBP_A) feed the front end."""
    suffix = "_" + stage["name"].rsplit("_", 1)[-1].upper()
    nodes = {}
    for port in ports:
        if port.endswith(suffix) and port[:-len(suffix)] in ("VBN", "VBP"):
            nodes[port] = port[:-len(suffix)].lower()
    if "VBN" not in ports and "VBN" not in {bus.upper() for bus in nodes.values()}:
        raise FrontendBenchError(f"the bias cell has no VBN bus for {stage['name']} (ports {' '.join(ports)})")
    return nodes


def chain_load(stage, name):
    """Subcircuit of the gate load that the stages of the stage design's chain put on the bias buses."""
    from chafold import bias_sizing

    found = re.match(r"fold(\d+)_stage_", stage["name"])
    if found is None:
        raise FrontendBenchError(f"the stage design {stage['name']} names no chain")
    return bias_sizing.load_text(bias_sizing.chain_stages(int(found.group(1))), stage["kit"], name)


def bias_block(netlist, stage, bias):
    """The bias cell on IBIAS with a meter in its VDD, or the stand-in bias of the stage testbench."""
    if bias is None:
        return ["* bias buses from the stand-in bias of the stage testbench", *bias_lines(stage)]
    name = bias["name"]
    ports = [port.upper() for port in subcircuit(netlist, name)[0]]
    nodes = bus_nodes(ports, stage)
    lines = [
        f"* bias buses from {name}, metered in its VDD",
        f"ibias vddb ibias {bias['ibias']:g}",
        "vbiasm vddb vddbias 0",
        instance("xbias", name, ports, {**nodes, "IBIAS": "ibias", "VDD": "vddbias", "VSS": "0"}),
    ]
    load = chain_load(stage, f"{name}_load")
    load_ports = [port.upper() for port in subcircuit(load, f"{name}_load")[0]]
    lines += ["* gate load of the chain on the buses, drawn in the testbench so that a committed deck holds it",
              *load.strip().splitlines(),
              instance("xbiasload", f"{name}_load", load_ports, {**nodes, "VDD": "vddb", "VSS": "0"})]
    return lines


def _header(bench, source):
    return [f"{bench}: {TITLES[bench]}", f"* written by {source}"]


def _dut(netlist, cell):
    ports, _ = subcircuit(netlist, cell)
    return [port.upper() for port in ports]


def _params(stage):
    return f".param i_max={stage['i_max_ua']:g}u i_ped={stage['i_ped_ua']:g}u"


def _gm_bench(netlist, stage, cell, bias, name="xdut"):
    """Bias, stage 1 input as the load of IOUT with a meter, and fold_gm on vdd."""
    ports = _dut(netlist, cell)
    return ports, [
        *bias_block(netlist, stage, bias),
        "",
        "* stage 1 input as the load, with a meter",
        "vout iout ld 0",
        *load_lines(stage),
        "",
        instance(name, cell, ports, {"VSS": "0"}),
    ]


def _common(netlist, stage, cell, bias, ramp=False, vin=None):
    ports, lines = _gm_bench(netlist, stage, cell, bias)
    return ports, [_params(stage), "", *supply_lines(ramp), *reference_lines(vin), "", *lines]


def _supply_vectors(bias):
    lines = ["let supply = -i(vdd)"]
    names = ["supply"]
    if bias is not None:
        lines.append("let bias_supply = i(vbiasm)")
        names.append("bias_supply")
    return lines, names


def _control(lines):
    return [
        ".control",
        "* a failed operating point must stop the run rather than fall back to a transient one",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
        *lines,
        ".endc",
        ".end",
    ]


def gm_lin_text(netlist, stage, cell, bias, source, unsaturated=()):
    models = {stage["kit"].nmos_model, stage["kit"].pmos_model}
    ports, lines = _common(netlist, stage, cell, bias)
    devices = saturated(mos_devices(netlist, cell, models), unsaturated)
    start, stop, step = post.lin_sweep()
    vectors = " ".join(replica_vectors(devices))
    supplies, names = _supply_vectors(bias)
    text = [
        *_header("gm_lin", source),
        *lines,
        "",
        "* replicas for the saturation margin of each device",
        *replica_lines(devices, ports),
        "",
        *_control([
            f"save all {vectors}",
            "* the sweep ends half a step past its last point, so that rounding of the step cannot drop it",
            f"dc vin {start:.9g} {stop + step / 2:.9g} {step:.9g}",
            "let iout = i(vout)",
            *supplies,
            f"wrdata {post.LIN_TABLE} iout {' '.join(names)} {vectors}",
        ]),
    ]
    return "\n".join(text) + "\n"


def _step_wave():
    edge = post.STEP_EDGE_NS * 1e-3
    up, down = post.step_times_us()
    low, high = f"{post.VREFN:g}", f"{post.VREFP:g}"
    points = [f"0 {low}", f"{up - edge / 2:.6g}u {low}", f"{up + edge / 2:.6g}u {high}",
              f"{down - edge / 2:.6g}u {high}", f"{down + edge / 2:.6g}u {low}"]
    return f"vin vin 0 dc {low} pwl({' '.join(points)})"


def gm_step_text(netlist, stage, cell, bias, source):
    _, lines = _common(netlist, stage, cell, bias, vin=_step_wave())
    half = post.SPAN_V / 2
    text = [
        *_header("gm_step", source),
        *lines,
        "",
        *_control([
            f"dc vin {post.VREFN:g} {post.VREFP + half / 2:g} {half:g}",
            "let iout = i(vout)",
            f"wrdata {post.STEP_DC_TABLE} iout",
            f"tran {TRAN_STEP_NS:g}n {post.step_end_us():g}u 0 {TRAN_MAX_STEP_NS:g}n",
            "let iout = i(vout)",
            f"wrdata {post.STEP_TRAN_TABLE} iout v(vin)",
        ]),
    ]
    return "\n".join(text) + "\n"


def startup_text(netlist, stage, cell, bias, source):
    _, lines = _common(netlist, stage, cell, bias, ramp=True, vin=f"vin vin 0 dc {post.STARTUP_VIN:g}")
    signals = " ".join(post.STARTUP_SIGNALS[1:])
    text = [
        *_header("startup", source),
        *lines,
        "",
        *_control([
            f"dc vin {post.STARTUP_VIN - 2e-3:g} {post.STARTUP_VIN + 2.5e-3:g} 1m",
            "let iout = i(vout)",
            f"wrdata {post.STARTUP_DC_TABLE} iout {signals}",
            f"tran {TRAN_STEP_NS:g}n {post.WINDOW_US:g}u 0 {STARTUP_MAX_STEP_NS:g}n",
            "let iout = i(vout)",
            f"wrdata {post.STARTUP_TRAN_TABLE} iout {signals}",
        ]),
    ]
    return "\n".join(text) + "\n"


def _size(design, name):
    size = design["devices"][name]
    return f"w={size['w_um']:g}u l={size['l_um']:g}u ng={size['ng']}"


def copy_load_lines(k, design):
    """The IREF input of stage k: its cascoded diode MNR under MNCR, with a meter."""
    nmos = design["kit"].nmos_model
    return [
        f"viref{k} iref{k} rl{k} 0",
        f"xrlc{k} rl{k} vcn rld{k} 0 {nmos} {_size(design, 'MNCR')}",
        f"xrl{k} rld{k} rl{k} 0 0 {nmos} {_size(design, 'MNR')}",
    ]


def _ref_bench(netlist, ref_cell, copies, name="xref"):
    """fold_ref on vddr between VREFP and VREFN, each IREF copy into the reference input of its stage."""
    ports = _dut(netlist, ref_cell)
    irefs = [port for port in ports if re.fullmatch(r"IREF\d+", port)]
    if len(irefs) != len(copies):
        raise FrontendBenchError(f"{ref_cell} has {len(irefs)} IREF ports, and {len(copies)} copy designs were given")
    loads = []
    for k, design in enumerate(copies, start=1):
        loads += copy_load_lines(k, design)
    return [
        instance(name, ref_cell, ports, {"VDD": "vddr", "VSS": "0"}),
        "",
        "* IREF inputs of the stages, each of its own class",
        *loads,
    ]


def ref_copies_text(netlist, stage, copies, bias, source, gm_cell, ref_cell):
    _, lines = _common(netlist, stage, gm_cell, bias)
    half = post.SPAN_V / 2
    columns = " ".join(f"iref{k}" for k in range(1, len(copies) + 1))
    supplies, names = _supply_vectors(bias)
    text = [
        *_header("ref_copies", source),
        *lines,
        *_ref_bench(netlist, ref_cell, copies),
        "",
        *_control([
            f"dc vin {post.VREFN:g} {post.VREFP + half / 2:g} {half:g}",
            "let iout = i(vout)",
            *(f"let iref{k} = i(viref{k})" for k in range(1, len(copies) + 1)),
            "let ref_supply = -i(vddr)",
            *supplies,
            f"wrdata {COPIES_TABLE} iout {columns} ref_supply {' '.join(names)}",
        ]),
    ]
    return "\n".join(text) + "\n"


def loop_cell(cell, loop):
    return f"{cell}_{loop}"


def loop_names(loops):
    """Bench loop names (gm_oa1, ref_oa2 and so on) with the points each is measured at."""
    names = []
    for kind in ("gm", "ref"):
        for loop, _ in loops:
            names.append((f"{kind}_{loop}", LOOP_POINTS if kind == "gm" else [p for p in LOOP_POINTS if p[0] == REF_POINT]))
    return names


def broken_cells(netlist, gm_cell, ref_cell, loops, models):
    """A copy of each cell for each loop, renamed after the loop, with the loop broken at its net."""
    texts, notes = [], []
    for cell in (gm_cell, ref_cell):
        for loop, net in loops:
            ports, _ = subcircuit(netlist, cell)
            alone = "\n".join([f".subckt {cell} {' '.join(ports)}", *subcircuit(netlist, cell)[1], f".ends {cell}"])
            text, moved = split_net(alone, cell, net, models)
            lines = text.splitlines()
            lines[0] = f".subckt {loop_cell(cell, loop)} {' '.join(ports)}"
            lines[-1] = f".ends {loop_cell(cell, loop)}"
            texts.append("\n".join(lines))
            notes.append(f"{cell} {loop}: broken at {net}, {len(moved)} gates moved ({' '.join(moved)})")
    return "\n".join(texts) + "\n", notes


def loop_text(netlist, stage, copies, bias, source, gm_cell, ref_cell, loops=LOOPS):
    """Each loop in a bench of its own, wrapped as a subcircuit on the shared ideal sources."""
    ports = ["vin", "vrefp", "vrefn", "vdd", "vddr", "vddb"]
    body = [
        *_header("gm_loop", source),
        _params(stage),
        ".param loop_step=0 loop_delay=0 loop_edge=1p",
        "",
        *supply_lines(),
        *reference_lines(),
    ]
    for kind, cell in (("gm", gm_cell), ("ref", ref_cell)):
        for loop, net in loops:
            name = f"{kind}_{loop}"
            if kind == "gm":
                _, lines = _gm_bench(netlist, stage, loop_cell(cell, loop), bias)
            else:
                lines = [*bias_block(netlist, stage, bias), "", *_ref_bench(netlist, loop_cell(cell, loop), copies, "xdut")]
            body += ["", f"* {loop} of {cell} broken at {net}", f".subckt bench_{name} {' '.join(ports)}", *lines,
                     f".ends bench_{name}", f"x{name} {' '.join(ports)} bench_{name}"]

    control = []
    for point, vin in LOOP_POINTS:
        control.append(f"alter vin dc = {vin:.9g}")
        for run, voltage, current in (("v", 1, 0), ("i", 0, 1)):
            for name, points in loop_names(loops):
                control += [f"alter @v.x{name}.xdut.vloop[acmag] = {voltage}",
                            f"alter @i.x{name}.xdut.iloop[acmag] = {current}"]
            control.append(f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}")
            for name, points in loop_names(loops):
                if point not in dict(points):
                    continue
                control += [
                    f"let probe_re = real(v(x{name}.xdut.loop_probe))",
                    f"let probe_im = imag(v(x{name}.xdut.loop_probe))",
                    f"let break_re = real(i(v.x{name}.xdut.vloop))",
                    f"let break_im = imag(i(v.x{name}.xdut.vloop))",
                    f"wrdata loop_{name}_{point}_{run}.txt probe_re probe_im break_re break_im",
                ]
    return "\n".join(body + [""] + _control(control)) + "\n"


def loop_values(folder, loops=LOOPS):
    """Margins of every loop at its points from the tables of the gm_loop deck."""
    results, notes = {}, []
    for name, points in loop_names(loops):
        for point, _ in points:
            freq, loop_gain = read_loop_gain(folder, name, point)
            results[name, point] = margins(freq, *response(loop_gain))
            if results[name, point].note:
                notes.append(f"{name} at {point}: {results[name, point].note}")
    values, worst_phase, worst_gain = loop_figures(results, {})
    crossings = {key: result.crossover_hz for key, result in results.items() if result.crossover_hz is not None}
    if crossings:
        slowest = min(crossings, key=lambda key: crossings[key])
        values["crossover_min_mhz"] = crossings[slowest] / 1e6
        notes.append(f"lowest unity-gain frequency: {slowest[0]} at {slowest[1]}")
    notes.append(f"least phase margin: {worst_phase[0]} at {worst_phase[1]}")
    notes.append(f"least gain margin: {worst_gain[0]} at {worst_gain[1]}")
    return values, notes


def with_includes(deck, header, *netlist_files):
    """The deck with the header and the cell netlists included under its title."""
    lines = deck.splitlines()
    return "\n".join([lines[0], f".include {header}", *(f".include {name}" for name in netlist_files), *lines[1:]]) + "\n"


def with_resistor_corner(header_text, corner):
    if not RES_LIB.search(header_text):
        raise FrontendBenchError("the header loads no resistor corner of cornerRES.lib")
    return RES_LIB.sub(lambda match: f"{match.group(1)}{corner}", header_text)


def prepare(folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    for stale in list(folder.glob("*.txt")):
        if stale.name.startswith(("gm_", "loop_", "ref_copies", "startup_")):
            stale.unlink()
    return dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.name)


def stage_copies(stage_path):
    """Class design files of stage 1, 2 and so on, from the "stages" lists of the chain's class files."""
    stage_path = Path(stage_path)
    prefix = stage_path.name.split("_stage_")[0]
    classes = {}
    for path in sorted(stage_path.parent.glob(f"{prefix}_stage_*.json")):
        for k in json.loads(path.read_text()).get("stages", []):
            classes[k] = path
    if not classes or sorted(classes) != list(range(1, len(classes) + 1)):
        raise FrontendBenchError(f"the class files {prefix}_stage_*.json do not name stages 1 to n")
    return [classes[k] for k in sorted(classes)]


def command_source(argv):
    return "python -m chafold.frontend_bench " + " ".join(argv)


def _path(name):
    return Path(name) if Path(name).is_absolute() else ROOT / name


def design_netlists(args):
    """Schematic netlists of fold_gm, fold_ref and the bias cell written from the design files."""
    from chafold import bias_sizing

    texts = [netlist_text(load_design(_path(args.design)))]
    if args.bench in ("gm_loop", "ref_copies"):
        texts.append(netlist_text(load_design(_path(args.ref))))
    if args.bias:
        texts.append(bias_sizing.cell_netlist(bias_sizing.read_bias(_path(args.bias))))
    return "\n".join(texts)


def deck_text(args, netlist, source):
    """The bench deck without includes; the replicas of gm_lin come from the netlist given."""
    stage = load_design(_path(args.stage))
    gm_cell, _ = design_cell(_path(args.design), GM_CELL)
    bias = bias_of(_path(args.bias) if args.bias else None)
    if args.bench in ("gm_loop", "ref_copies"):
        ref_cell, _ = design_cell(_path(args.ref), REF_CELL)
        copies = [load_design(path) for path in (args.copy or stage_copies(_path(args.stage)))]
        if args.bench == "gm_loop":
            models = {stage["kit"].nmos_model.lower(), stage["kit"].pmos_model.lower()}
            cells, _ = broken_cells(netlist, gm_cell, ref_cell, args.loops, models)
            return loop_text(netlist + cells, stage, copies, bias, source, gm_cell, ref_cell, args.loops)
        return ref_copies_text(netlist, stage, copies, bias, source, gm_cell, ref_cell)
    if args.bench == "gm_lin":
        return gm_lin_text(netlist, stage, gm_cell, bias, source, args.unsaturated)
    if args.bench == "gm_step":
        return gm_step_text(netlist, stage, gm_cell, bias, source)
    return startup_text(netlist, stage, gm_cell, bias, source)


def _committed(args, bench_deck):
    """The committed deck in place of the written one, when one is given; its title must name the bench."""
    if not args.committed:
        return bench_deck
    try:
        text = Path(args.committed).read_text()
    except OSError as err:
        raise FrontendBenchError(f"cannot read {args.committed}: {err.strerror}") from None
    if not text.startswith(f"{args.bench}: "):
        raise FrontendBenchError(f"{args.committed} is not a {args.bench} deck")
    return text


def run_bench(args, source):
    stage = load_design(_path(args.stage))
    kit = stage["kit"]
    texts = []
    for name in args.netlist:
        try:
            texts.append(Path(name).read_text())
        except OSError as err:
            raise FrontendBenchError(f"cannot read {name}: {err.strerror}") from None
    netlist = "\n".join(texts)
    header = Path(args.header)
    if not header.is_file():
        raise FrontendBenchError(f"cannot read the header {header}")
    folder = Path(args.run)
    environment = prepare(folder, kit)
    (folder / CELLS_FILE).write_text(netlist)
    deck = _committed(args, deck_text(args, netlist, source))

    if args.bench == "gm_loop":
        models = {kit.nmos_model.lower(), kit.pmos_model.lower()}
        gm_cell, _ = design_cell(_path(args.design), GM_CELL)
        ref_cell, _ = design_cell(_path(args.ref), REF_CELL)
        cells, notes = broken_cells(netlist, gm_cell, ref_cell, args.loops, models)
        (folder / LOOPS_FILE).write_text(cells)
        run_deck(folder, "gm_loop.sp", with_includes(deck, header.resolve(), CELLS_FILE, LOOPS_FILE), environment)
        values, more = loop_values(folder, args.loops)
        return values, notes + more

    if args.bench == "ref_copies":
        copies = [str(path) for path in (args.copy or stage_copies(_path(args.stage)))]
        header_text = header.read_text()
        for corner in post.RES_CORNERS:
            corner_header = folder / f"header_{corner}.spice"
            corner_header.write_text(with_resistor_corner(header_text, corner))
            run_deck(folder, f"ref_copies_{corner}.sp", with_includes(deck, corner_header.name, CELLS_FILE), environment)
            (folder / COPIES_TABLE).replace(folder / post.copies_table(corner))
        return post.ref_copies(folder, _path(args.stage), copies)

    run_deck(folder, f"{args.bench}.sp", with_includes(deck, header.resolve(), CELLS_FILE), environment)
    return post.figures_of(args.bench, folder, _path(args.stage))


def parser():
    parser = argparse.ArgumentParser(prog="chafold.frontend_bench", description="run a front-end testbench")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("design", help="fold_gm design file, whose name is the subcircuit of the transconductor")
    parser.add_argument("--ref", default=DEFAULT_REF, help=f"fold_ref design file (default {DEFAULT_REF})")
    parser.add_argument("--bias", help="fold_bias design file; without it the stand-in bias of the stage testbench")
    parser.add_argument("--stage", default=DEFAULT_STAGE, help=f"stage 1 design file (default {DEFAULT_STAGE})")
    parser.add_argument("--netlist", action="append", metavar="FILE",
                        help="netlist of one or more cells, repeated as needed (SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (SIGNOFF_HEADER)")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--loop", action="append", metavar="NAME=NET", help="a loop to break (gm_loop)")
    parser.add_argument("--copy", action="append", metavar="DESIGN", help="class design file of IREF1, IREF2 and so on")
    parser.add_argument("--unsaturated", action="append", default=[], metavar="DEVICE",
                        help="a device left out of the saturation margin")
    parser.add_argument("--committed", metavar="DECK", help="run this committed deck in place of the written one")
    parser.add_argument("--deck", help="write the deck without includes, from the design files' netlists, and stop")
    return parser


def parse(argv):
    args = parser().parse_args(argv)
    args.loops = [tuple(entry.split("=", 1)) for entry in args.loop] if args.loop else LOOPS
    return args


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parse(argv)
    source = command_source(argv)
    try:
        if any(len(loop) != 2 for loop in args.loops):
            raise FrontendBenchError("a loop is given as NAME=NET")
        if args.deck:
            text = deck_text(args, design_netlists(args), source)
            Path(args.deck).write_text(text)
            return 0
        if not args.netlist and os.environ.get("SIGNOFF_NETLIST"):
            args.netlist = [os.environ["SIGNOFF_NETLIST"]]
        for name in ("netlist", "header", "run"):
            if not getattr(args, name):
                raise FrontendBenchError(f"no {name}: give --{name} or run under signoff")
        if shutil.which("ngspice") is None:
            raise FrontendBenchError("ngspice is not on PATH")
        figures, notes = run_bench(args, source)
    except (FrontendBenchError, LoopBenchError, LoopDataError, BenchDataError, BiasError, DesignError, KitError,
            OSError) as err:
        print(f"chafold.frontend_bench: {err}", file=sys.stderr)
        return 2
    post.print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
