"""Writer of the stage_fold testbench deck from a design file."""

# devices left out of the saturation margin: the clamp pair, the comparator gain
# stage and the bit inverter switch by design, and MPCW is a gate capacitor
UNSATURATED = {"MP5R", "MNCL", "MNCS", "MPCS", "MNI", "MPI", "MPCW"}

REGULATOR_OUTPUTS = ("Y6", "Y78")

RESOLUTION = 6
SWEEP_POINTS = 640
FINE_POINTS = 400
# VCN comes from a diode of this fraction of the input device's width at I_max/2,
# a little under the usual quarter so that the input cascode keeps its margin at
# the smallest input current
VCN_WIDTH_RATIO = 0.3
STEP_HOLD_US = 1.2
STEP_EDGE_NS = 1.0
FIRST_STEP_US = 0.1

# input levels of the step sequence; above and below are the centres of the codes
# on either side of the stage 1 fold, half an LSB from the fold that the DC sweep
# finds, so that mismatch cannot put a step on the fold itself
LEVEL_DRIVE = {
    "zero": "{i_ped}",
    "top": "{i_ped+i_max/2}",
    "above": "{i_ped+fold_drive+lsb_drive/2}",
    "below": "{i_ped+fold_drive-lsb_drive/2}",
}
STEP_LEVELS = ("zero", "top", "zero", "above", "zero", "below", "top", "above", "top", "below")


def _um(value):
    return f"{value:g}u"


def _size(design, name, width_scale=1.0):
    size = design["devices"][name]
    return f"w={_um(size['w_um'] * width_scale)} l={_um(size['l_um'])} ng={size['ng']}"


def step_times_us():
    return [FIRST_STEP_US + k * STEP_HOLD_US for k in range(len(STEP_LEVELS) - 1)]


def _pwl():
    edge = STEP_EDGE_NS * 1e-3
    points = [f"0 {LEVEL_DRIVE[STEP_LEVELS[0]]}"]
    for time, before, after in zip(step_times_us(), STEP_LEVELS, STEP_LEVELS[1:]):
        points.append(f"{time - edge / 2:.6g}u {LEVEL_DRIVE[before]}")
        points.append(f"{time + edge / 2:.6g}u {LEVEL_DRIVE[after]}")
    return " ".join(points)


def _probe(net, ports):
    if net == "VSS":
        return None
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def _replicas(design):
    circuit = design["circuit"]
    models = {"nmos": design["kit"].nmos_model, "pmos": design["kit"].pmos_model}
    lines = []
    for device in circuit.DEVICES:
        if device.name in UNSATURATED:
            continue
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
    return [
        f"@n.xr_{device.name.lower()}.n{models[device.kind]}[vsat]"
        for device in design["circuit"].DEVICES
        if device.name not in UNSATURATED
    ]


def bench_text(design, transient=True):
    kit = design["kit"]
    nmos, pmos = kit.nmos_model, kit.pmos_model
    saved = " ".join(replica_vectors(design))
    nodes = " ".join(f"v(xdut.{net.lower()})" for net in REGULATOR_OUTPUTS)
    sweep_step = design["i_max_ua"] / 2 / SWEEP_POINTS
    stop = design["i_ped_ua"] + design["i_max_ua"] / 2
    lsb_in = design["i_max_ua"] / 2 ** (RESOLUTION + 1)
    fine_start = design["i_ped_ua"] + design["i_max_ua"] / 4 - lsb_in
    fine_stop = design["i_ped_ua"] + design["i_max_ua"] / 4 + lsb_in
    fine_step = 2 * lsb_in / FINE_POINTS
    end_us = FIRST_STEP_US + (len(STEP_LEVELS) - 1) * STEP_HOLD_US
    ports = {port: port.lower() for port in design["circuit"].PORTS}
    ports["VSS"] = "0"
    dut = " ".join(ports[port] for port in design["circuit"].PORTS)

    lines = [
        "stage_fold: DC transfer, margins and step settling of one folder stage",
        "* written by chafold.stage_bench from designs/fold_stage.json (make benches/stage_fold.sp)",
        f".param i_max={design['i_max_ua']:g}u i_ped={design['i_ped_ua']:g}u",
        ".param fold_drive={i_max/4} lsb_drive={i_max/128}",
        "",
        "* supplies; the bench bias runs from its own supply so that vdd carries the stage alone",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* residue input, the stage's I_max/2 reference and the bias buses",
        f"iin vddb iinm dc {{i_ped}} pwl({_pwl()})",
        "vinm iinm iin 0",
        "iref vddb iref {i_max/2}",
        "ibn vddb vbn {i_ped}",
        f"xbn bnd vbn 0 0 {nmos} {_size(design, 'MNP1')}",
        f"xbnc vbn vcn bnd 0 {nmos} {_size(design, 'MNCP1')}",
        "ibp vbp 0 {i_ped}",
        f"xbp1 bpd vbp vddb vddb {pmos} {_size(design, 'MPE')}",
        f"xbp2 bpd vbp vddb vddb {pmos} {_size(design, 'MPE')}",
        f"xbpc1 vbp vcp bpd vddb {pmos} {_size(design, 'MPEC')}",
        f"xbpc2 vbp vcp bpd vddb {pmos} {_size(design, 'MPEC')}",
        "icp vcp 0 {i_ped}",
        f"xcp vcp vcp vddb vddb {pmos} {_size(design, 'MPE', 0.5)}",
        "icn vddb vcn {i_max/2}",
        f"xcn vcn vcn 0 0 {nmos} {_size(design, 'MN2', VCN_WIDTH_RATIO)}",
        "",
        "* next stage input diode as the load, with a meter",
        "vout iout ld 0",
        f"xld ldd ld 0 0 {nmos} {_size(design, 'MN2')}",
        f"xldc ld vcn ldd 0 {nmos} {_size(design, 'MNC2')}",
        "",
        f"xdut {dut} fold_stage",
        "",
        "* replicas for the saturation margin of each stage device",
        *_replicas(design),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all {saved}",
        f"dc iin {fine_start:.9g}u {fine_stop:.9g}u {fine_step:.9g}u",
        f"let residue = i(vout) - {design['i_ped_ua']:g}e-6",
        "wrdata stage_fine.txt residue v(bit)",
        f"dc iin {design['i_ped_ua']:g}u {stop:g}u {sweep_step:.6g}u",
        f"let residue = i(vout) - {design['i_ped_ua']:g}e-6",
        "let supply = -i(vdd)",
        f"wrdata stage_dc.txt residue v(bit) supply {nodes} {saved}",
    ]
    if transient:
        lines += [
            "* fold of this run: first sweep point with the bit high, less half a step",
            "let high = v(bit) gt v(vdd)/2",
            f"let fold_at = vecmin(high*i(vinm) + (1-high)) - {sweep_step / 2:.6g}e-6",
            "if fold_at < 0.5",
            f"  let shifted = fold_at - {design['i_ped_ua']:g}e-6",
            "  alterparam fold_drive = $&shifted",
            "  reset",
            "end",
            f"tran 0.5n {end_us:.6g}u",
            f"let residue = i(vout) - {design['i_ped_ua']:g}e-6",
            "wrdata stage_tran.txt residue v(bit) i(vinm)",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
