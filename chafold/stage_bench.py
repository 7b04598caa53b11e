"""Writer of the stage_fold testbench deck from a design file."""

import math
from pathlib import Path

from chafold import gmid
from chafold.design import DesignError, load_design

ROOT = Path(__file__).resolve().parent.parent

# devices left out of the saturation margin: the clamp pair, the clamp amplifier
# output stage and the bit comparator switch by design, and MPCW and MNCA are
# gate capacitors. MNSEB sinks the bias of the follower MNSE, whose source LE
# falls to about 0.15 V at zero excess; its current sets no ratio, and the
# rectifier_pass row sees the few millivolts its triode current moves R by.
UNSATURATED = {
    "plain": {"MP5R", "MNCL", "MNCS", "MPCS", "MNI", "MPI", "MPCW"},
    "tracking": {"MP5R", "MNCL", "MNCS", "MPCS", "MNI", "MPIB", "MNV1", "MPV1", "MNV2", "MPV2", "MNCA", "MPCW",
                 "MNSEB"},
}

REGULATOR_OUTPUTS = ("Y6", "Y78")
DC_NODES = ("A", "E", "R")
TRAN_NODES = ("A", "E")

RESOLUTION = 6
SWEEP_POINTS = 640
FINE_POINTS = 400
# the bias diodes are sized from the gm/ID tables at this corner
BIAS_CORNER = ("tt", 27)
BIAS_FINGER_UM = 10.0

# the slowest step of the class a stage on the tt schematic (A after the step
# from full scale to zero) settles in about 1 us; a hold of four times that
# leaves room for the slow corner and for the clamp, which is still being tuned
STEP_HOLD_US = 2.0
STEP_EDGE_NS = 1.0
FIRST_STEP_US = 0.1
TRAN_STEP_NS = 1.0

# input levels of the step sequence above the pedestal; above and below are the
# centres of the codes on either side of the stage 1 fold, half an LSB from the
# fold that the DC sweep finds, so that mismatch cannot put a step on the fold
# itself, and quarter and three_quarters lie at I_in = I_max/2 + I_max/8 and
# I_max/2 + 3 I_max/8
LEVEL_DRIVE = {
    "zero": "0",
    "top": "{i_max/2}",
    "above": "{fold_drive+lsb_drive/2}",
    "below": "{fold_drive-lsb_drive/2}",
    "quarter": "{5*i_max/16}",
    "three_quarters": "{7*i_max/16}",
}
STEP_LEVELS = (
    "zero", "top", "zero", "above", "zero", "below", "top", "above", "top", "below",
    "zero", "three_quarters", "top", "quarter", "top", "three_quarters", "zero", "quarter",
)
FOLD_LEVELS = {"above", "below"}


def _um(value):
    return f"{value:g}u"


def _size(design, name):
    size = design["devices"][name]
    return f"w={_um(size['w_um'])} l={_um(size['l_um'])} ng={size['ng']}"


def step_times_us():
    return [FIRST_STEP_US + k * STEP_HOLD_US for k in range(len(STEP_LEVELS) - 1)]


def end_time_us():
    return FIRST_STEP_US + (len(STEP_LEVELS) - 1) * STEP_HOLD_US


def step_kind(before, after):
    """Figure that a step counts in: fold for steps that start or end beside the fold, else full."""
    return "fold" if {before, after} & FOLD_LEVELS else "full"


def sweeps(design):
    """Start, stop and step in amperes of the fine and the coarse DC sweep of iin."""
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    lsb_in = i_max / 2 ** (RESOLUTION + 1)
    fine = (i_ped + i_max / 4 - lsb_in, i_ped + i_max / 4 + lsb_in, 2 * lsb_in / FINE_POINTS)
    coarse = (i_ped, i_ped + i_max / 2, i_max / 2 / SWEEP_POINTS)
    return {"fine": fine, "coarse": coarse}


def _pwl():
    edge = STEP_EDGE_NS * 1e-3
    points = [f"0 {LEVEL_DRIVE[STEP_LEVELS[0]]}"]
    for time, before, after in zip(step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        points.append(f"{time - edge / 2:.6g}u {LEVEL_DRIVE[before]}")
        points.append(f"{time + edge / 2:.6g}u {LEVEL_DRIVE[after]}")
    return " ".join(points)


def _diode(kind, corner, length_um, vgs, current):
    """Width and fingers of a diode of length_um that carries current at vgs, from the gm/ID tables."""
    density = float(gmid.current_density(kind, *corner, length_um, vgs))
    if not math.isfinite(density) or density <= 0:
        raise DesignError(f"the {kind} tables hold no {length_um:g} um device at VGS {vgs:.3f} V")
    width = round(current / density, 3)
    fingers = max(1, math.ceil(width / BIAS_FINGER_UM))
    return f"w={_um(width)} l={_um(length_um)} ng={fingers}"


def bus_levels(design):
    """VCN and the source-gate voltage under VDD of VCP that put the mirror drains MIRROR_DRAIN_V from their rail.

    The input cascode MNC2 at its fold current sets VCN, and the excess
    pedestal cascode MPEC at P_e sets VCP, each with its source MIRROR_DRAIN_V
    from the rail.
    """
    # imported here because the sizer needs scipy, which the python3 that runs the post script may lack
    from chafold.sizing import MIRROR_DRAIN_V

    devices = design["devices"]
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    cascode = devices["MNC2"]
    point = gmid.point("nmos", *BIAS_CORNER, cascode["l_um"], (i_max / 4 + i_ped) / cascode["w_um"], MIRROR_DRAIN_V)
    vcn = float(point.vgs) + MIRROR_DRAIN_V
    source = devices["MPEC"]
    point = gmid.point("pmos", *BIAS_CORNER, source["l_um"], i_ped / 2 / source["w_um"], MIRROR_DRAIN_V)
    vcp_below_vdd = float(point.vgs) + MIRROR_DRAIN_V
    if not (math.isfinite(vcn) and math.isfinite(vcp_below_vdd)):
        raise DesignError("the cascode of the input mirror or of the excess pedestal lies outside the gm/ID tables")
    return vcn, vcp_below_vdd


def bias_lines(design):
    """Bias buses VBN, VBP, VCP and VCN from kit devices fed by bench currents out of vddb."""
    vcn, vcp_below_vdd = bus_levels(design)
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    nmos, pmos = design["kit"].nmos_model, design["kit"].pmos_model
    vcn_diode = _diode("nmos", BIAS_CORNER, design["devices"]["MN2"]["l_um"], vcn, i_max / 2)
    vcp_diode = _diode("pmos", BIAS_CORNER, design["devices"]["MPE"]["l_um"], vcp_below_vdd, i_ped)
    return [
        "ibn vddb vbn {i_ped}",
        f"xbn bnd vbn 0 0 {nmos} {_size(design, 'MNP1')}",
        f"xbnc vbn vcn bnd 0 {nmos} {_size(design, 'MNCP1')}",
        "ibp vbp 0 {i_ped}",
        f"xbp1 bpd vbp vddb vddb {pmos} {_size(design, 'MPE')}",
        f"xbp2 bpd vbp vddb vddb {pmos} {_size(design, 'MPE')}",
        f"xbpc1 vbp vcp bpd vddb {pmos} {_size(design, 'MPEC')}",
        f"xbpc2 vbp vcp bpd vddb {pmos} {_size(design, 'MPEC')}",
        "icp vcp 0 {i_ped}",
        f"xcp vcp vcp vddb vddb {pmos} {vcp_diode}",
        "icn vddb vcn {i_max/2}",
        f"xcn vcn vcn 0 0 {nmos} {vcn_diode}",
    ]


def next_design(design):
    """Design of the stage that follows: the file named by next_design, else the same design."""
    path = design.get("next_design")
    if path is None:
        return design
    path = Path(path)
    return load_design(path if path.is_absolute() else ROOT / path)


def win_drop(design):
    """VDD less WIN of a stage at its fold: the source-gate voltages of a Wilson bottom and top device."""
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    wilson = i_max / 2 + 2 * i_ped
    drop = 0.0
    for name in ("MP2", "MP1"):
        size = design["devices"][name]
        drop += float(gmid.point("pmos", *BIAS_CORNER, size["l_um"], wilson / size["w_um"]).vgs)
    if not math.isfinite(drop):
        raise DesignError("the Wilson devices of the next stage lie outside the gm/ID tables")
    return drop


def load_lines(design):
    """Input of the next stage on node ld: its cascoded diode and x2 copy, whose drains vlw holds at its WIN."""
    following = next_design(design)
    nmos = following["kit"].nmos_model
    return [
        f"xld ldd ld 0 0 {nmos} {_size(following, 'MN2')}",
        f"xldc ld vcn ldd 0 {nmos} {_size(following, 'MNC2')}",
        f"xlda ldx ld 0 0 {nmos} {_size(following, 'MN12A')}",
        f"xldb ldx ld 0 0 {nmos} {_size(following, 'MN12B')}",
        f"xldca lw vcn ldx 0 {nmos} {_size(following, 'MNC12A')}",
        f"xldcb lw vcn ldx 0 {nmos} {_size(following, 'MNC12B')}",
        f"vlw lw 0 {{vdd-{win_drop(following):.4f}}}",
    ]


def _probe(net, ports):
    if net == "VSS":
        return None
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def _saturated(design):
    circuit = design["circuit"]
    return [device for device in circuit.DEVICES if device.name not in UNSATURATED[circuit.STRUCTURE]]


def _replicas(design):
    circuit = design["circuit"]
    models = {"nmos": design["kit"].nmos_model, "pmos": design["kit"].pmos_model}
    lines = []
    for device in _saturated(design):
        tag = device.name.lower()

        def across(net):
            terms = [_probe(net, circuit.PORTS), _probe(device.source, circuit.PORTS)]
            if terms[1] is None:
                return f"v({terms[0]})" if terms[0] else "0"
            return f"v({terms[0]})-v({terms[1]})" if terms[0] else f"-v({terms[1]})"

        lines.append(f"bg_{tag} rg_{tag} 0 v={across(device.gate)}")
        lines.append(f"bd_{tag} rd_{tag} 0 v={across(device.drain)}")
        lines.append(f"bb_{tag} rb_{tag} 0 v={across(device.bulk)}")
        lines.append(
            f"xr_{tag} rd_{tag} rg_{tag} 0 rb_{tag} {models[device.kind]} {_size(design, device.name)}"
        )
    return lines


def replica_vectors(design):
    models = {"nmos": design["kit"].nmos_model, "pmos": design["kit"].pmos_model}
    return [f"@n.xr_{device.name.lower()}.n{models[device.kind]}[vsat]" for device in _saturated(design)]


def node_vectors(nets):
    return [f"v(xdut.{net.lower()})" for net in nets]


def bench_text(design, transient=True):
    saved = " ".join(replica_vectors(design))
    dc_nodes = " ".join(node_vectors(REGULATOR_OUTPUTS + DC_NODES))
    tran_nodes = " ".join(node_vectors(TRAN_NODES))
    ranges = sweeps(design)
    fine_start, fine_stop, fine_step = (value * 1e6 for value in ranges["fine"])
    start, stop, step = (value * 1e6 for value in ranges["coarse"])
    ports = {port: port.lower() for port in design["circuit"].PORTS}
    ports["VSS"] = "0"
    dut = " ".join(ports[port] for port in design["circuit"].PORTS)
    residue = f"let residue = i(vout) - {design['i_ped_ua']:g}e-6"

    lines = [
        "stage_fold: DC transfer, margins and step settling of one folder stage",
        f"* written by python -m chafold bench from the design file of {design['name']}",
        f".param i_max={design['i_max_ua']:g}u i_ped={design['i_ped_ua']:g}u",
        ".param fold_drive={i_max/4} lsb_drive={i_max/128}",
        "",
        "* supplies; the bench bias runs from its own supply so that vdd carries the stage alone",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* residue input swept in DC, the stage's I_max/2 reference and the bias buses",
        "iin vddb iinm dc {i_ped}",
        "vinm iinm iin 0",
        "iref vddb iref {i_max/2}",
        *bias_lines(design),
        "",
        "* input steps on a source of their own, zero at time 0 and in the DC sweeps",
        f"istep vddb iinm dc 0 pwl({_pwl()})",
        "",
        "* next stage input with its x2 copy as the load, with a meter",
        "vout iout ld 0",
        *load_lines(design),
        "",
        f"xdut {dut} {design['name']}",
        "",
        "* replicas for the saturation margin of each stage device",
        *_replicas(design),
        "",
        ".control",
        "* The transient operating point that ngspice tries when a DC point fails to converge",
        "* runs the sources along their waveforms and returns a wrong point without an error.",
        "* Its zero step turns it off, so that a failing point stops the sweep short.",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all {saved}",
        "* each sweep ends half a step past its last point, so that rounding of the step cannot drop it",
        f"dc iin {fine_start:.9g}u {fine_stop + fine_step / 2:.9g}u {fine_step:.9g}u",
        residue,
        "wrdata stage_fine.txt residue v(bit)",
        f"dc iin {start:.9g}u {stop + step / 2:.9g}u {step:.9g}u",
        residue,
        "let supply = -i(vdd)",
        f"wrdata stage_dc.txt residue v(bit) supply {dc_nodes} {saved}",
    ]
    if transient:
        lines += [
            "* fold of this run: first sweep point with the bit high, less half a step",
            "let high = v(bit) gt v(vdd)/2",
            f"let fold_at = vecmin(high*i(vinm) + (1-high)) - {step / 2:.6g}e-6",
            "if fold_at < 0.5",
            f"  let shifted = fold_at - {design['i_ped_ua']:g}e-6",
            "  alterparam fold_drive = $&shifted",
            "  reset",
            "end",
            f"tran {TRAN_STEP_NS:g}n {end_time_us():.6g}u",
            residue,
            f"wrdata stage_tran.txt residue v(bit) i(vinm) {tran_nodes}",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
