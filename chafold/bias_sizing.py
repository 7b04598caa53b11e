"""Sizing, testbenches and start-up measurement of the bias cell fold_bias."""

import argparse
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from chafold import bias, folding, gmid
from chafold.design import DesignError, check_design, load_design
from chafold.kit import KitError, read_mismatch
from chafold.netlist import netlist_text

ROOT = Path(__file__).resolve().parent.parent

IBIAS_UA = 10.0
SIZING_CORNER = ("tt", 27)
CASCODE_L_UM = 1.0
FINGER_UM = 10.0
MIN_FINGER_UM = 0.3

# The NMOS mirror runs at a gm/ID of 8 per volt so that the stacked diodes at
# the IBIAS pin stay below about 1.9 V, which leaves 1.1 V for the external
# current source at 3.0 V.
MIRROR_GM_ID = 8.0
MIRROR_FINGERS_MAX = 40
RATIO_TOLERANCE = 1e-4

# sigma of each pedestal bus current (VBN and VBP) from the mirrors of the cell
PEDESTAL_SIGMA = 0.005

START_TOLERANCE = 0.01
SETTLED_SHARE = 0.1
SETTLED_DRIFT = 0.001
NMOS_BUSES = ("VBN", "VCN")
PMOS_BUSES = ("VBP", "VCP")


class BiasError(Exception):
    pass


# bus levels the stage expects

def bus_levels(stage):
    """VCN above VSS and VCP below VDD that the stage's sizer assumes, in volts."""
    from chafold.stage_bench import bus_levels as stage_levels

    return stage_levels(stage)


# mirror equations

def fingers_for(ratio, limit=MIRROR_FINGERS_MAX):
    """Finger counts (reference, output) whose quotient is ratio within RATIO_TOLERANCE."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise BiasError(f"a mirror ratio must be a positive number, not {ratio!r}")
    fraction = Fraction(ratio).limit_denominator(limit)
    if fraction.numerator < 1 or abs(float(fraction) / ratio - 1) > RATIO_TOLERANCE:
        raise BiasError(f"no finger pair of at most {limit} reference fingers gives the ratio {ratio:.6g}")
    return fraction.denominator, fraction.numerator


def density_at(kind, length_um, gm_id, corner=SIZING_CORNER):
    """Current per um of width (A/um) of a device of length_um at a gm/ID, from the tables."""
    table = gmid.load(kind, *corner)
    low = float(np.exp(table.log_id[0].min())) * 1.0001
    high = float(np.exp(table.log_id[0].max())) * 0.9999

    def gap(log_density):
        return float(gmid.point(kind, *corner, length_um, math.exp(log_density)).gm_id) - gm_id

    edges = np.linspace(math.log(low), math.log(high), 400)
    values = np.array([gap(x) for x in edges])
    crossing = np.flatnonzero(np.isfinite(values[:-1]) & np.isfinite(values[1:]) & (values[:-1] * values[1:] <= 0))
    if not crossing.size:
        raise BiasError(f"the {kind} tables hold no {length_um:g} um device at gm/ID {gm_id:g} per volt")
    k = crossing[-1]
    return math.exp(brentq(gap, edges[k], edges[k + 1], xtol=1e-9))


def unit_variance(kind, gm_id, mismatch):
    """Variance of a device's relative current error times its gate area (um2)."""
    avt = mismatch.nmos_avt_vum if kind == "nmos" else mismatch.pmos_avt_vum
    abeta = mismatch.nmos_abeta_um if kind == "nmos" else mismatch.pmos_abeta_um
    return (gm_id * avt) ** 2 + abeta**2


def length_for_area(kind, gm_id, current, area_um2):
    """Length at which a device at gm_id and current has area_um2, else the shortest length that exceeds it."""
    lengths = gmid.L_UM[0], gmid.L_UM[-1]

    def gap(log_length):
        length = math.exp(log_length)
        return length * current / density_at(kind, length, gm_id) - area_um2

    if gap(math.log(lengths[0])) >= 0:
        return lengths[0]
    if gap(math.log(lengths[1])) < 0:
        raise BiasError(f"no tabulated {kind} length reaches {area_um2:.0f} um2 at gm/ID {gm_id:g} per volt")
    return math.exp(brentq(gap, math.log(lengths[0]), math.log(lengths[1]), xtol=1e-6))


def _size(w_um, l_um, ng):
    return {"w_um": round(w_um, 3), "l_um": round(l_um, 3), "ng": int(ng)}


def _fingers(w_um):
    return max(1, math.ceil(w_um / FINGER_UM - 1e-9))


def diode(kind, l_um, vgs, current, corner=SIZING_CORNER):
    """Size of a diode of length l_um that carries current at vgs, from the tables."""
    density = float(gmid.current_density(kind, *corner, l_um, vgs))
    if not math.isfinite(density) or density <= 0:
        raise BiasError(f"the {kind} tables hold no {l_um:g} um device at VGS {vgs:.3f} V")
    width = current / density
    return _size(width, l_um, _fingers(width))


def _copy_variance(stage, mismatch):
    """Variance of a pmos copy of a class's VBP stack, two units of its MPE on each side."""
    source = stage["devices"]["MPE"]
    pedestal = stage["i_ped_ua"] * 1e-6
    gm_id = float(gmid.point("pmos", *SIZING_CORNER, source["l_um"], pedestal / 2 / source["w_um"]).gm_id)
    if not math.isfinite(gm_id):
        raise BiasError(f"the MPE of {stage['name']} at P_i/2 lies outside the pmos tables")
    return 2 * unit_variance("pmos", gm_id, mismatch) / (2 * source["w_um"] * source["l_um"])


def size_cell(stages, mismatch, ibias_ua=IBIAS_UA):
    """Device sizes of fold_bias for {class: stage design}, first class first, and the record behind them."""
    if not isinstance(stages, dict) or not stages or not all(isinstance(stage, dict) for stage in stages.values()):
        raise BiasError("the bias cell needs {class: stage design} of at least one class")
    classes = tuple(stages)
    first = stages[classes[0]]
    devices = first["devices"]
    i_max = first["i_max_ua"] * 1e-6
    pedestal = first["i_ped_ua"] * 1e-6
    ibias = ibias_ua * 1e-6
    if not (math.isfinite(ibias) and ibias > 0):
        raise BiasError(f"IBIAS must be a positive current, not {ibias_ua!r} uA")
    for c, stage in stages.items():
        if stage["i_ped_ua"] != first["i_ped_ua"] or stage["kit"].name != first["kit"].name:
            raise BiasError(f"class {c} has a pedestal or kit of its own; every class must share P_i and the kit")
    vcn, vcp_below_vdd = bus_levels(first)

    # nmos mirror from IBIAS, sized for what the pmos copy leaves of the pedestal sigma
    reference_fingers, output_fingers = fingers_for(pedestal / ibias)
    copy_variance = _copy_variance(first, mismatch)
    left = PEDESTAL_SIGMA**2 - copy_variance
    if left <= 0:
        raise BiasError(f"the pmos copy alone has a sigma of {math.sqrt(copy_variance):.2%}, "
                        f"over the pedestal sigma of {PEDESTAL_SIGMA:.2%}")
    output_area = unit_variance("nmos", MIRROR_GM_ID, mismatch) * (1 + output_fingers / reference_fingers) / left
    mirror_l = length_for_area("nmos", MIRROR_GM_ID, pedestal, output_area)
    finger = pedestal / density_at("nmos", mirror_l, MIRROR_GM_ID) / output_fingers
    if finger < MIN_FINGER_UM:
        raise BiasError(f"the mirror finger of {finger:.3f} um is under the kit's {MIN_FINGER_UM} um")
    reference = _size(finger * reference_fingers, mirror_l, reference_fingers)
    output = _size(finger * output_fingers, mirror_l, output_fingers)
    reference_cascode = dict(reference, l_um=CASCODE_L_UM)
    output_cascode = dict(output, l_um=CASCODE_L_UM)

    # I_max/2 source in units of the first class's MPE, one finger of MPE's width a unit finger
    source = devices["MPE"]
    vcn_ratio = (i_max / 2) / (pedestal / 2)
    vcn_fingers = max(1, round(vcn_ratio * source["ng"]))
    vcn_source = _size(vcn_ratio * source["w_um"], source["l_um"], vcn_fingers)
    vcn_cascode = _size(vcn_ratio * devices["MPEC"]["w_um"], devices["MPEC"]["l_um"], vcn_fingers)

    sizes = {
        "MNBC": reference_cascode,
        "MNB": reference,
        "MNO2": output,
        "MNOC2": output_cascode,
        "MPCP": diode("pmos", source["l_um"], vcp_below_vdd, pedestal),
    }
    for c, stage in stages.items():
        s = c.upper()
        own = stage["devices"]
        sizes.update({
            f"MNO1_{s}": output,
            f"MNOC1_{s}": output_cascode,
            **{f"MPB{k}_{s}": dict(own["MPE"]) for k in (1, 2)},
            **{f"MPBC{k}_{s}": dict(own["MPEC"]) for k in (1, 2)},
            **{f"MPN{k}_{s}": dict(source) for k in (1, 2)},
            **{f"MPNC{k}_{s}": dict(devices["MPEC"]) for k in (1, 2)},
            f"MNVB_{s}": dict(own["MNP1"]),
            f"MNVBC_{s}": dict(own["MNCP1"]),
        })
    sizes.update({
        "MPK": vcn_source,
        "MPKC": vcn_cascode,
        "MNCN": diode("nmos", devices["MN2"]["l_um"], vcn, i_max / 2),
    })
    record = {
        "ibias_ua": ibias_ua,
        "pedestal_ratio": pedestal / ibias,
        "mirror_fingers": [reference_fingers, output_fingers],
        "mirror_ratio_error": output_fingers / reference_fingers / (pedestal / ibias) - 1,
        "mirror_gm_id": MIRROR_GM_ID,
        "mirror_area_um2": round(output_area, 1),
        "copy_sigma": math.sqrt(copy_variance),
        "mirror_sigma": math.sqrt(left),
        "pedestal_sigma": PEDESTAL_SIGMA,
        "vcn_ratio": vcn_ratio,
        "vcn_finger_um": vcn_source["w_um"] / vcn_fingers,
        "vcn_v": vcn,
        "vcp_below_vdd_v": vcp_below_vdd,
    }
    return sizes, record


def class_designs(stage_path):
    """{class: stage design path} of the chain whose first class is at stage_path, from foldN_stage_*.json beside it."""
    stage_path = Path(stage_path)
    prefix, _, first = stage_path.stem.rpartition("_stage_")
    if not prefix or first != bias.CLASSES[0]:
        raise BiasError(f"{stage_path} is not the design file of a chain's class {bias.CLASSES[0]} stage")
    found = sorted(stage_path.parent.glob(f"{prefix}_stage_*.json"))
    paths = {path.stem.rpartition("_stage_")[2]: path for path in found}
    classes = tuple(paths)
    if structure_for(classes) is None:
        raise BiasError(f"the stage classes {', '.join(classes) or 'none'} beside {stage_path} are not a chain's "
                        f"leading classes of {', '.join(bias.CLASSES)}")
    return {c: stage_path.parent / paths[c].name for c in classes}


def structure_for(classes):
    name = bias.structure_name(classes)
    return name if name in bias.STRUCTURES else None


def design_data(stage_path, kit_root=None):
    """Contents of the fold_bias design file for the chain whose class a stage design is at stage_path."""
    paths = class_designs(stage_path)
    stages = {c: load_design(path) for c, path in paths.items()}
    first = stages[bias.CLASSES[0]]
    try:
        mismatch = read_mismatch(first["kit"], kit_root)
    except KitError as err:
        raise BiasError(str(err)) from None
    sizes, record = size_cell(stages, mismatch)
    bits = int(first["name"].split("_")[0].removeprefix("fold"))
    return {
        "generator": f"written by python -m chafold.bias_sizing size {stage_path} (chafold.bias_sizing); do not edit",
        "kit": first["kit"].name,
        "cell": bias.CELL,
        "name": f"fold{bits}_bias",
        "structure": structure_for(tuple(stages)),
        "stage_design": str(stage_path),
        "class_designs": {c: str(path) for c, path in paths.items()},
        "i_max_ua": first["i_max_ua"],
        "i_ped_ua": first["i_ped_ua"],
        "ibias_ua": IBIAS_UA,
        "sizing": record,
        "devices": sizes,
    }


def read_bias(path):
    """A fold_bias design file, checked against the topology, as a design the netlister takes."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as err:
        raise BiasError(f"cannot read {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise BiasError(f"{path} is not valid JSON: {err}") from None
    if not isinstance(data, dict) or data.get("cell") != bias.CELL:
        raise BiasError(f"{path} is not a {bias.CELL} design file")
    for key in ("ibias_ua", "structure"):
        if key not in data:
            raise BiasError(f"{path}: missing key {key!r}")
    try:
        return check_design(data, str(path))
    except DesignError as err:
        raise BiasError(str(err)) from None


def cell_netlist(design):
    return netlist_text(design)


# gate loads of the buses

def chain_stages(bits, folder=ROOT / "designs" / "sized"):
    """Stage designs of a chain in order, stage 1 first."""
    from chafold.sizing import stage_classes

    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise BiasError(f"a chain needs a whole number of bits, not {bits!r}")
    cache = {}
    for c in stage_classes(bits):
        if c not in cache:
            cache[c] = load_design(Path(folder) / f"fold{bits}_stage_{c}.json")
    return [cache[c] for c in stage_classes(bits)]


def bus_gates(stages):
    """{cell port: [(stage number, device, size)]} of every stage gate on a bias bus."""
    gates = {}
    for number, stage in enumerate(stages, start=1):
        c = stage.get("stage_class", bias.CLASSES[0])
        for device in stage["circuit"].DEVICES:
            if device.gate in bias.BUS_GATES:
                gates.setdefault(bias.bus(device.gate, c), []).append((number, device, stage["devices"][device.name]))
    return gates


def gate_capacitance(kind, size, corner=SIZING_CORNER):
    """Gate capacitance (F) of a device in strong inversion, from the tables at 2.0 V."""
    table = gmid.load(kind, *corner)
    per_um = np.interp(math.log(size["l_um"]), table.log_l, table.columns["cgg_per_um"][0, :, -1])
    return float(per_um) * size["w_um"]


def chain_classes(stages):
    """Stage classes of a chain in the order they first appear."""
    return tuple(dict.fromkeys(stage.get("stage_class", bias.CLASSES[0]) for stage in stages))


def bus_summary(stages):
    """{bus: (gate count, gate area in um2, capacitance in F)} of the stage gates on each bus."""
    summary = {}
    for bus, entries in bus_gates(stages).items():
        area = sum(size["w_um"] * size["l_um"] for _, _, size in entries)
        capacitance = sum(gate_capacitance(device.kind, size) for _, device, size in entries)
        summary[bus] = (len(entries), area, capacitance)
    return summary


def load_text(stages, kit, name="bias_load"):
    """Subcircuit of every stage gate on the buses, each a MOS capacitor to its own rail."""
    models = {"nmos": kit.nmos_model, "pmos": kit.pmos_model}
    rails = {"nmos": "VSS", "pmos": "VDD"}
    gates = bus_gates(stages)
    ports = [port for port in bias.circuit(structure_for(chain_classes(stages))).PORTS if port in gates]
    lines = [f".subckt {name} {' '.join(ports)} VDD VSS"]
    for bus, entries in gates.items():
        for number, device, size in entries:
            rail = rails[device.kind]
            lines.append(f"Xs{number}_{device.name} {rail} {bus} {rail} {rail} {models[device.kind]} "
                         f"w={size['w_um']:g}u l={size['l_um']:g}u ng={size['ng']}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# start-up measurement

def trace_buses(classes=bias.CLASSES):
    """(nmos buses, pmos buses) of the cell for the stage classes, as node names of the testbenches."""
    def nodes(names):
        return tuple(dict.fromkeys(bias.bus(name, c).lower() for name in names for c in classes))

    return nodes(NMOS_BUSES), nodes(PMOS_BUSES)


def read_trace(path, columns=("time", *trace_buses()[0], *trace_buses()[1], "vdd")):
    """Columns of a wrdata file with named columns; BiasError on a missing, short or garbled file."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as err:
        raise BiasError(f"cannot read {path}: {err.strerror}") from None
    if len(lines) < 3:
        raise BiasError(f"{path} is short: {len(lines)} lines")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in header and f"v({name})" not in header]
    if missing:
        raise BiasError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BiasError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BiasError(f"{path} has rows of unequal length or values that are not finite")
    return {name: data[:, header.index(name) if name in header else header.index(f"v({name})")] for name in columns}


def settle_time(time, value, rail, tolerance=START_TOLERANCE):
    """Time after which value stays within tolerance of its final value, measured from its rail.

    BiasError when the trace is not monotonic in time or its last SETTLED_SHARE
    still drifts, because its final value is then unknown.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 3 or np.any(np.diff(time) <= 0):
        raise BiasError("a start-up trace needs at least three samples at rising times")
    rail = np.broadcast_to(np.asarray(rail, float), time.shape)
    level = np.abs(value - rail)
    final = level[-1]
    if not final > 0:
        raise BiasError("a bus ends on its rail")
    tail = time >= time[-1] - SETTLED_SHARE * (time[-1] - time[0])
    if np.ptp(level[tail]) > SETTLED_DRIFT * final:
        raise BiasError(f"a bus still moves by {np.ptp(level[tail]) / final:.2%} over the last "
                        f"{SETTLED_SHARE:.0%} of the run")
    outside = np.flatnonzero(np.abs(level - final) > tolerance * final)
    if not outside.size:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= time.size:
        raise BiasError("a bus leaves its band on the last sample")
    # the crossing into the band, interpolated between the last sample outside and the next one
    before, after = abs(level[last] - final), abs(level[last + 1] - final)
    edge = tolerance * final
    share = (before - edge) / (before - after) if before != after else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]))


def startup_figures(path, classes=bias.CLASSES):
    """Start-up time of every bus in seconds from the wrdata file of the start-up bench."""
    nmos, pmos = trace_buses(classes)
    trace = read_trace(path, ("time", *nmos, *pmos, "vdd"))
    figures = {}
    for bus in nmos:
        figures[bus] = settle_time(trace["time"], trace[bus], 0.0)
    for bus in pmos:
        figures[bus] = settle_time(trace["time"], trace[bus], trace["vdd"])
    return figures


def hand_startup(capacitance, level, current):
    """Time (s) for a bus of capacitance to reach level (V) from its rail on a constant current."""
    if not (capacitance > 0 and current > 0 and level > 0):
        raise BiasError("a start-up estimate needs a positive capacitance, level and current")
    return capacitance * level / current


# chain figures of pedestal errors

def _chain(stages):
    i_max = tuple(stage["i_max_ua"] * 1e-6 for stage in stages)
    pedestal = stages[0]["i_ped_ua"] * 1e-6
    return folding.Chain(i_max, (pedestal,) * len(stages), (pedestal / 2,) * len(stages))


def pedestal_sensitivity(stages):
    """Largest transition move, DNL and INL in LSB per 1% of the VBN and of the VBP current in every stage."""
    chain = _chain(stages)
    base = folding.transitions(chain)
    result = {}
    for bus, ratio in (("vbn", "sink_pedestal"), ("vbp", "excess_pedestal")):
        moved = folding.transitions(chain, {ratio: np.full(len(stages), 0.01)})
        dnl, inl = folding.linearity(moved)
        result[bus] = (float(np.max(np.abs(moved - base)) / chain.lsb), float(np.max(np.abs(dnl))),
                       float(np.max(np.abs(inl))))
    return result


def class_linearity(stages, sink_errors, source_errors):
    """Largest abs DNL and INL (LSB) of the chain with each stage's pedestal sink and source off by the given errors."""
    chain = _chain(stages)
    errors = {"sink_pedestal": np.asarray(sink_errors, float), "excess_pedestal": np.asarray(source_errors, float)}
    if any(values.shape != (len(stages),) or not np.all(np.isfinite(values)) for values in errors.values()):
        raise BiasError(f"give one finite pedestal error for each of the {len(stages)} stages")
    dnl, inl = folding.linearity(folding.transitions(chain, errors))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def chain_figures(figures, stages):
    """{rppd case: (DNL, INL)} of the chain with each stage's pedestal errors from the probes of a levels run."""
    result = {}
    for case in LEVEL_CASES:
        errors = []
        for kind in ("sink", "source"):
            names = [f"{case}_{kind}_{stage.get('stage_class', bias.CLASSES[0])}_error" for stage in stages]
            missing = [name for name in names if name not in figures]
            if missing:
                raise BiasError(f"the levels figures hold no {missing[0]}")
            errors.append([figures[name] for name in names])
        result[case] = class_linearity(stages, *errors)
    return result


# testbenches

def resistor_scales(kit):
    """I_max at each rppd corner over I_max at res_typ, {section: scale}."""
    from chafold.sizing import sheet_resistance

    typical = sheet_resistance(kit, "res_typ")
    return {section: typical / sheet_resistance(kit, section) for section in ("res_typ", "res_wcs", "res_bcs")}


def _device(name, drain, gate, source, bulk, model, size):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={size['w_um']:g}u l={size['l_um']:g}u ng={size['ng']}"


def _stacks(c, stage, previous, gate, tag, nmos):
    """The I_max/2 reference diode and the input diode at both ends of its range, cascoded from gate."""
    size = stage["devices"]
    stacks = (
        ("r", f"{{kres*{stage['i_max_ua']:g}u/2}}", "MNCR", "MNR"),
        ("l", "{i_ped}", "MNC2", "MN2"),
        ("h", f"{{kres*{previous['i_max_ua']:g}u/2+i_ped}}", "MNC2", "MN2"),
    )
    lines, margins = [], []
    for end, current, cascode, mirror in stacks:
        top, bottom = f"{tag}{end}t_{c}", f"{tag}{end}b_{c}"
        devices = (f"x{tag}{end}_{cascode.lower()}_{c}", f"x{tag}{end}_{mirror.lower()}_{c}")
        lines += [
            f"i{tag}{end}_{c} vddr {top} {current}",
            _device(devices[0], top, gate, bottom, "0", nmos, size[cascode]),
            _device(devices[1], bottom, top, "0", "0", nmos, size[mirror]),
        ]
        margins += [(name.removeprefix("x"), f"@n.{name}.n{nmos}[vsat]") for name in devices]
    return lines, margins


def _replicas(stages, nmos, pmos):
    """Stacks of each stage class on the buses: the VCN cascodes at their currents and the pedestal devices.

    The stacks are built twice, once on VCN of the cell and once on the
    bench's diode vcnt, whose current follows I_max over the resistor corners.
    """
    lines, margins, probes = [], [], []
    seen = set()
    for number, stage in enumerate(stages, start=1):
        c = stage.get("stage_class", str(number))
        if c in seen:
            continue
        seen.add(c)
        previous = stages[number - 2] if number > 1 else stage
        size = stage["devices"]
        lines.append(f"* class {c}: VCN stacks on the cell and on the tracking diode")
        for gate, tag in (("vcn", ""), ("vcnt", "t")):
            stack_lines, stack_margins = _stacks(c, stage, previous, gate, tag, nmos)
            lines += stack_lines
            margins += stack_margins
        lines += [
            f"* class {c}: pedestal sink on R and pedestal source on E",
            f"vsink_{c} ps_{c} 0 {SINK_DRAIN_V}",
            _device(f"xp_mncp1_{c}", f"ps_{c}", "vcn", f"pd_{c}", "0", nmos, size["MNCP1"]),
            _device(f"xp_mnp1_{c}", f"pd_{c}", f"vbn_{c}", "0", "0", nmos, size["MNP1"]),
            f"vsource_{c} pe_{c} 0 {SOURCE_DRAIN_V}",
            _device(f"xp_mpec_{c}", f"pe_{c}", "vcp", f"pq_{c}", "vddr", pmos, size["MPEC"]),
            _device(f"xp_mpe_{c}", f"pq_{c}", f"vbp_{c}", "vddr", "vddr", pmos, size["MPE"]),
        ]
        pedestal = stage["i_ped_ua"] * 1e-6
        probes.append((c, f"-i(vsink_{c})/{pedestal:.6g}-1", f"i(vsource_{c})/{pedestal / 2:.6g}-1"))
    return lines, margins, probes


# drain levels of the pedestal probes: R at the fold and E at zero excess, from
# the node table of the stage description
SINK_DRAIN_V = 1.0
SOURCE_DRAIN_V = 0.67
LEVEL_CASES = ("res_typ", "res_wcs", "res_bcs")


def levels_text(design, stages, netlist_path):
    """Deck of the bus levels with the chain's gate load and the stage stacks that hang on VCN."""
    kit = design["kit"]
    nmos, pmos = kit.nmos_model, kit.pmos_model
    replicas, margins, probes = _replicas(stages, nmos, pmos)
    scales = resistor_scales(kit)
    lines = [
        f"levels: bus levels of {design['name']} with the gate load of the chain",
        f"* written by python -m chafold.bias_sizing bench levels from the design file of {design['name']}",
        f".include {netlist_path}",
        f".param ibias={design['ibias_ua']:g}u i_ped={design['i_ped_ua']:g}u kres=1",
        "vdd vdd 0 {vdd}",
        "vddr vddr 0 {vdd}",
        "ibias vdd ibias {ibias}",
        *instances(design, stages),
        "* the bench's VCN diode, whose current follows I_max over the resistor corners",
        f"itrack vddr vcnt {{kres*{design['i_max_ua']:g}u/2}}",
        _device("xtrack", "vcnt", "vcnt", "0", "0", nmos, design["devices"]["MNCN"]),
        "",
        *replicas,
        "",
        ".control",
        "optran 1 1 1 0 10u 0",
    ]
    for case in LEVEL_CASES:
        lines += [f"alterparam kres = {scales[case]:.6f}", "reset", "op"]
        for name, expression in _level_values(margins, probes, design["circuit"].CLASSES):
            tag = f"{case}_{name}"
            lines += [f"let {tag} = {expression}", f'echo "{tag} = $&{tag}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _level_values(margins, probes, classes):
    values = [(f"vbn_{c}_v", f"v(vbn_{c})") for c in classes]
    values += [(f"vbp_{c}_drop_v", f"v(vdd)-v(vbp_{c})") for c in classes]
    values += [
        ("vcn_v", "v(vcn)"), ("vcn_tracking_v", "v(vcnt)"), ("vcp_drop_v", "v(vdd)-v(vcp)"),
        ("ibias_pin_v", "v(ibias)"), ("supply_ua", "-i(vdd)*1e6"),
    ]
    values += [(f"margin_{name}_mv", f"{vector}*1e3") for name, vector in margins]
    for c, sink, source in probes:
        values += [(f"sink_{c}_error", sink), (f"source_{c}_error", source)]
    return values


def level_names(design, stages):
    """Names of every figure that the levels deck prints."""
    _, margins, probes = _replicas(stages, design["kit"].nmos_model, design["kit"].pmos_model)
    classes = design["circuit"].CLASSES
    return [f"{case}_{name}" for case in LEVEL_CASES for name, _ in _level_values(margins, probes, classes)]


def _nodes(ports, supply="vdd"):
    return " ".join({"VDD": supply, "VSS": "0"}.get(port, port.lower()) for port in ports)


def instances(design, stages):
    """The cell and the chain's gate load on nodes named after the ports in lower case."""
    load = [port for port in design["circuit"].PORTS if port in bus_gates(stages)]
    return [
        f"xbias {_nodes(design['circuit'].PORTS)} {design['name']}",
        f"xload {_nodes(load)} vdd 0 {design['name']}_load",
    ]


def startup_text(design, stages, netlist_path, stop_us=40.0, compliance_v=0.2):
    """Deck of the start-up transient: VDD from 0 to its value in 1 us, IBIAS from VDD through a limited source."""
    buses = [bus for group in trace_buses(design["circuit"].CLASSES) for bus in group]
    return "\n".join([
        f"startup: {design['name']} with VDD ramped from 0 in 1 us and IBIAS fed from VDD",
        f"* written by python -m chafold.bias_sizing bench startup from the design file of {design['name']}",
        f".include {netlist_path}",
        f".param ibias={design['ibias_ua']:g}u",
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "* the external source gives IBIAS only while it has compliance_v across it",
        f"bibias vdd ibias i={{ibias}}*max(0,min(1,(v(vdd)-v(ibias))/{compliance_v:g}))",
        *instances(design, stages),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5n {stop_us:g}u 0 10n",
        f"wrdata startup.txt {' '.join(f'v({bus})' for bus in buses)} v(vdd)",
        ".endc",
        ".end",
        "",
    ])


def stage_text(deck, stage, design, netlist_path):
    """The stage_fold deck with the bench bias lines replaced by the bias cell on vddb, on the stage class's buses.

    The buses of the other classes are left on nodes of their own, where their
    stacks carry P_i as in the chain.
    """
    from chafold.stage_bench import bias_lines

    old = bias_lines(stage)
    lines = deck.splitlines()
    starts = [k for k in range(len(lines)) if lines[k:k + len(old)] == old]
    if len(starts) != 1:
        raise BiasError(f"the deck holds the bench bias lines of {stage['name']} {len(starts)} times, not once")
    k = starts[0]
    c = stage.get("stage_class", bias.CLASSES[0])
    if c not in design["circuit"].CLASSES:
        raise BiasError(f"{design['name']} has no buses for stage class {c}")
    own = {bias.bus(name, c): name.lower() for name in bias.CLASS_BUSES}
    rails = {"VDD": "vddb", "VSS": "0"}
    nodes = " ".join(own.get(port, rails.get(port, port.lower())) for port in design["circuit"].PORTS)
    new = [
        f".include {netlist_path}",
        f"ibias vddb ibias {design['ibias_ua']:g}u",
        f"xbias {nodes} {design['name']}",
    ]
    title = f"{lines[0]} (buses from {design['name']}, class {c})"
    return "\n".join([title, *lines[1:k], *new, *lines[k + len(old):]]) + "\n"


def read_figures(text, names):
    """{name: value} of the "name = number" lines of a run log; BiasError when one is missing or garbled."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name, value = words[0].strip(), words[1].strip()
        if name in names:
            try:
                number = float(value)
            except ValueError:
                raise BiasError(f"{name} reads {value!r}, not a number") from None
            if not math.isfinite(number):
                raise BiasError(f"{name} is not finite")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BiasError(f"the run printed no {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    return found


# command line

def _write(path, text):
    try:
        Path(path).write_text(text)
    except OSError as err:
        raise BiasError(f"cannot write {path}: {err.strerror}") from None


def _size_command(args):
    data = design_data(args.stage)
    _write(args.output, json.dumps(data, indent=1) + "\n")


def _netlist_command(args):
    design = read_bias(args.design)
    text = cell_netlist(design)
    if args.load:
        stages = chain_stages(args.load)
        text += load_text(stages, design["kit"], f"{design['name']}_load")
    _write(args.output, text)


def _bench_command(args):
    design = read_bias(args.design)
    netlist = Path(args.netlist).resolve()
    if args.kind == "levels":
        text = levels_text(design, chain_stages(args.bits), netlist)
    elif args.kind == "startup":
        text = startup_text(design, chain_stages(args.bits), netlist)
    else:
        if not args.stage:
            raise BiasError("the stage deck needs --stage with the stage_fold deck")
        stage = load_design(design["stage_design"] if Path(design["stage_design"]).is_absolute()
                            else ROOT / design["stage_design"])
        try:
            deck = Path(args.stage).read_text()
        except OSError as err:
            raise BiasError(f"cannot read {args.stage}: {err.strerror}") from None
        text = stage_text(deck, stage, design, netlist)
    _write(args.output, text)


def _levels_command(args):
    design = read_bias(args.design)
    try:
        text = Path(args.log).read_text(errors="replace")
    except OSError as err:
        raise BiasError(f"cannot read {args.log}: {err.strerror}") from None
    stages = chain_stages(args.bits)
    figures = read_figures(text, level_names(design, stages))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for case, (dnl, inl) in chain_figures(figures, stages).items():
        print(f"{case}_chain_dnl_lsb = {dnl:.6g}")
        print(f"{case}_chain_inl_lsb = {inl:.6g}")


def _startup_command(args):
    figures = startup_figures(args.trace)
    for bus, seconds in figures.items():
        print(f"startup_{bus}_us = {seconds * 1e6:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.bias_sizing", description="fold_bias sizing and start-up figures")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="write the fold_bias design file from a stage design file")
    size.add_argument("stage")
    size.add_argument("-o", "--output", required=True)
    size.set_defaults(action=_size_command)
    netlist = commands.add_parser("netlist", help="write the fold_bias netlist, with the chain's bus load if asked")
    netlist.add_argument("design")
    netlist.add_argument("-o", "--output", required=True)
    netlist.add_argument("--load", type=int, help="add the gate load of the chain of this many bits")
    netlist.set_defaults(action=_netlist_command)
    bench = commands.add_parser("bench", help="write a testbench deck of the bias cell")
    bench.add_argument("kind", choices=("levels", "startup", "stage"))
    bench.add_argument("design")
    bench.add_argument("--netlist", required=True, help="netlist of the cell and its load")
    bench.add_argument("--bits", type=int, default=6)
    bench.add_argument("--stage", help="the stage_fold deck whose bias lines the cell replaces")
    bench.add_argument("-o", "--output", required=True)
    bench.set_defaults(action=_bench_command)
    levels = commands.add_parser("levels", help="print the figures of a levels run from its log")
    levels.add_argument("design")
    levels.add_argument("log")
    levels.add_argument("--bits", type=int, default=6)
    levels.set_defaults(action=_levels_command)
    startup = commands.add_parser("startup", help="print the start-up time of each bus from a start-up trace")
    startup.add_argument("trace")
    startup.set_defaults(action=_startup_command)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (BiasError, DesignError, KitError, gmid.GmIdError) as err:
        print(f"chafold.bias_sizing: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
