"""Topology of the transconductor fold_gm and the reference fold_ref.

The netlister and the layout generator read these tables; the sizes come
from the design files written by chafold.frontend_sizing. Both cells hold the
same two loops: OA1 forces X to its input through a cascoded PMOS pass device,
and the far end Y of the rppd resistor is held at VREFN by a flipped follower
(MNYF over the shunt device MNY) whose gate OA2 drives. The op-amps are written
into each cell device by device, with the prefix MNA1 or MPA1 for OA1 and MNA2
or MPA2 for OA2.
"""

from dataclasses import dataclass
from types import SimpleNamespace

from chafold.stage import nmos, pmos

GM_CELL = "fold_gm"
REF_CELL = "fold_ref"
CELLS = (GM_CELL, REF_CELL)

GM_PORTS = ("VIN", "VREFN", "IOUT", "VBN", "VBP", "VCN", "VCP", "VDD", "VSS")
REF_STAGES = (4, 5, 6, 7)


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    plus: str
    minus: str
    bulk: str
    role: str




def _r(name, plus, minus, role):
    return Resistor(name, "rppd", plus, minus, "VSS", role)


def opamp_complementary(tag, plus, minus, out):
    """OA1: an NMOS and a PMOS pair whose currents are summed in the PMOS load mirror.

    The PMOS pair's drains sit on NMOS diodes, because its sources (VIN plus
    one VSG) lie below the output level near VDD less the pass device's VSG.
    """
    return (
        # NMOS pair on the VBN tail, PMOS mirror load
        nmos(f"MNA{tag}P", f"LP{tag}", plus, f"TN{tag}", "oa_pair_n"),
        nmos(f"MNA{tag}M", out, minus, f"TN{tag}", "oa_pair_n"),
        nmos(f"MNA{tag}T", f"TN{tag}", "VBN", "VSS", "oa_tail"),
        pmos(f"MPA{tag}L", f"LP{tag}", f"LP{tag}", "VDD", "oa_load_p"),
        pmos(f"MPA{tag}O", out, f"LP{tag}", "VDD", "oa_load_p"),

        # PMOS pair in its own well on two VBP tail units; one NMOS mirror sinks from
        # the output, the other from the PMOS load's diode
        pmos(f"MPA{tag}P", f"LN{tag}", plus, f"TP{tag}", "oa_pair_p", bulk=f"TP{tag}"),
        pmos(f"MPA{tag}M", f"LM{tag}", minus, f"TP{tag}", "oa_pair_p", bulk=f"TP{tag}"),
        pmos(f"MPA{tag}T1", f"TP{tag}", "VBP", "VDD", "oa_tail"),
        pmos(f"MPA{tag}T2", f"TP{tag}", "VBP", "VDD", "oa_tail"),
        nmos(f"MNA{tag}L", f"LN{tag}", f"LN{tag}", "VSS", "oa_load_n"),
        nmos(f"MNA{tag}O", out, f"LN{tag}", "VSS", "oa_load_n"),
        nmos(f"MNA{tag}K", f"LM{tag}", f"LM{tag}", "VSS", "oa_load_n"),
        nmos(f"MNA{tag}J", f"LP{tag}", f"LM{tag}", "VSS", "oa_load_n"),
    )


def opamp_pmos(tag, plus, minus, out, well="VDD"):
    """OA2: a PMOS pair on two VBP tail units with an NMOS mirror load.

    The pair sits in the VDD well, because its output drives a follower gate one
    NMOS VGS above the input, and the body effect lifts the tail node so that
    the output device stays saturated.
    """
    return (
        pmos(f"MPA{tag}P", f"LN{tag}", plus, f"TP{tag}", "oa_pair_p", bulk=well),
        pmos(f"MPA{tag}M", out, minus, f"TP{tag}", "oa_pair_p", bulk=well),
        pmos(f"MPA{tag}T1", f"TP{tag}", "VBP", "VDD", "oa_tail"),
        pmos(f"MPA{tag}T2", f"TP{tag}", "VBP", "VDD", "oa_tail"),
        nmos(f"MNA{tag}L", f"LN{tag}", f"LN{tag}", "VSS", "oa_load_n"),
        nmos(f"MNA{tag}O", out, f"LN{tag}", "VSS", "oa_load_n"),
    )


def y_devices():
    """OA2, the flipped follower on Y and their compensation.

    The follower MNYF carries a constant current from MPYF1 and MPYF2, and its
    drain YA drives the shunt device MNY, so Y stays a low impedance even where
    OA2 is slow or its loop is broken. Y rises with GY, so OA2 takes Y on its
    inverting input.
    """
    return (
        # OA2 sets the follower gate so that Y sits at VREFN
        *opamp_pmos("2", "VREFN", "Y", "GY"),
        nmos("MNA2C", "VSS", "GY", "VSS", "compensation"),

        # flipped follower: MNYF from GY to Y, MNY shunts Y from YA
        nmos("MNYF", "YA", "GY", "Y", "y_follower"),
        pmos("MPYF1", "YA", "VBP", "VDD", "y_follower_source"),
        pmos("MPYF2", "YA", "VBP", "VDD", "y_follower_source"),
        nmos("MNY", "Y", "YA", "VSS", "y_device"),
        pmos("MPYC", "VDD", "YA", "VDD", "compensation"),
    )


GM_DEVICES = (
    # OA1 forces X to VIN through the pass device; its MOS capacitor on GP
    *opamp_complementary("1", "X", "VIN", "GP"),
    pmos("MPA1C", "VDD", "GP", "VDD", "compensation"),

    # pass device of two units and its half copy to IOUT, cascoded on VCP
    pmos("MPP1", "PX", "GP", "VDD", "pass_mirror"),
    pmos("MPP2", "PX", "GP", "VDD", "pass_mirror"),
    pmos("MPK", "KX", "GP", "VDD", "pass_mirror"),
    pmos("MPPC1", "X", "VCP", "PX", "pass_cascode"),
    pmos("MPPC2", "X", "VCP", "PX", "pass_cascode"),
    pmos("MPKC", "IOUT", "VCP", "KX", "pass_cascode"),

    # R from X to Y
    _r("RX", "X", "Y", "resistor"),

    # standing current I_s = 2 P_i out of X, uncascoded because X falls to 0.41 V
    nmos("MNS1", "X", "VBN", "VSS", "standing_sink"),
    nmos("MNS2", "X", "VBN", "VSS", "standing_sink"),

    *y_devices(),
    pmos("MPY1", "Y", "VBP", "VDD", "y_source"),
    pmos("MPY2", "Y", "VBP", "VDD", "y_source"),

    # I_s/2 removed from IOUT and the stage pedestal P_i added to it
    nmos("MNO", "OX", "VBN", "VSS", "output_sink"),
    nmos("MNOC", "IOUT", "VCN", "OX", "output_sink"),
    pmos("MPO1", "OP", "VBP", "VDD", "output_source"),
    pmos("MPO2", "OP", "VBP", "VDD", "output_source"),
    pmos("MPOC1", "IOUT", "VCP", "OP", "output_source"),
    pmos("MPOC2", "IOUT", "VCP", "OP", "output_source"),
)


def ref_ports(stages):
    return ("VREFP", "VREFN", *(f"IREF{k}" for k in range(1, stages + 1)), "VBN", "VBP", "VCN", "VCP", "VDD", "VSS")


def ref_devices(stages):
    """Devices of fold_ref for a chain of `stages` stages."""
    if stages not in REF_STAGES:
        raise ValueError(f"fold_ref is built for {', '.join(map(str, REF_STAGES))} stages, not {stages!r}")
    copies = []
    for k in range(1, stages + 1):
        copies.append(pmos(f"MPC{k}", f"CX{k}", "GP", "VDD", "copy_array"))
        copies.append(pmos(f"MPCC{k}", f"IREF{k}", "VCP", f"CX{k}", "copy_cascode"))
    return (
        # OA1 forces X to VREFP through the replica pass device
        *opamp_complementary("1", "X", "VREFP", "GP"),
        pmos("MPA1C", "VDD", "GP", "VDD", "compensation"),
        pmos("MPP", "PX", "GP", "VDD", "pass_mirror"),
        pmos("MPPC", "X", "VCP", "PX", "pass_cascode"),

        # 2R as two units of R in series
        _r("RX1", "X", "M", "resistor"),
        _r("RX2", "M", "Y", "resistor"),

        *y_devices(),

        # one copy a stage, and a dummy at each end of the array
        *copies,
        pmos("MPD1", "VDD", "VDD", "VDD", "dummy"),
        pmos("MPD2", "VDD", "VDD", "VDD", "dummy"),
    )


def circuit(cell, stages=None):
    """Cell name, ports and devices of fold_gm, or of fold_ref for `stages` stages."""
    if cell == GM_CELL:
        return SimpleNamespace(CELL=cell, PORTS=GM_PORTS, DEVICES=GM_DEVICES, STRUCTURE="gm")
    if cell == REF_CELL:
        return SimpleNamespace(CELL=cell, PORTS=ref_ports(stages), DEVICES=ref_devices(stages), STRUCTURE="ref")
    raise KeyError(cell)
