"""Topology of the folder stage cell fold_stage.

The netlister and the layout generator both read these tables; the sizes come
from the design file. The plain structure is the first cut. The tracking
structure holds R a fixed level above E and drives the clamp through a split
level shift, with the bit taken by a comparator on A.
"""

from dataclasses import dataclass
from types import SimpleNamespace

CELL = "fold_stage"

PORTS = ("IIN", "IOUT", "BIT", "IREF", "VCN", "VCP", "VBN", "VBP", "VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    role: str


def nmos(name, drain, gate, source, role):
    return Device(name, "nmos", drain, gate, source, "VSS", role)


def pmos(name, drain, gate, source, role, bulk="VDD"):
    return Device(name, "pmos", drain, gate, source, bulk, role)


PLAIN = (
    # input diode and x2 mirror, wide-swing cascoded
    nmos("MN2", "DIN", "IIN", "VSS", "input_mirror"),
    nmos("MN12A", "DX2", "IIN", "VSS", "input_mirror"),
    nmos("MN12B", "DX2", "IIN", "VSS", "input_mirror"),
    nmos("MNC2", "IIN", "VCN", "DIN", "input_cascode"),
    nmos("MNC12A", "WIN", "VCN", "DX2", "input_cascode"),
    nmos("MNC12B", "WIN", "VCN", "DX2", "input_cascode"),

    # improved Wilson with three outputs; top devices in source-tied wells
    pmos("MP2", "S1", "VGP", "VDD", "wilson_bottom"),
    pmos("MP4", "VGP", "VGP", "VDD", "wilson_bottom"),
    pmos("MP6", "S5", "VGP", "VDD", "wilson_bottom"),
    pmos("MP1", "WIN", "WIN", "S1", "wilson_top", bulk="S1"),
    pmos("MP3", "R", "WIN", "VGP", "wilson_top", bulk="VGP"),
    pmos("MP5", "IOUT", "WIN", "S5", "wilson_top", bulk="S5"),
    pmos("MPCW", "VDD", "WIN", "VDD", "compensation"),

    # I_max/2 reference copy and pedestal sinks on the rectifier node
    nmos("MNR", "DR", "IREF", "VSS", "sink_mirror"),
    nmos("MN4", "D4", "IREF", "VSS", "sink_mirror"),
    nmos("MNP1", "DP", "VBN", "VSS", "sink_mirror"),
    nmos("MNP2", "DP", "VBN", "VSS", "sink_mirror"),
    nmos("MNCR", "IREF", "VCN", "DR", "sink_cascode"),
    nmos("MNC4", "R", "VCN", "D4", "sink_cascode"),
    nmos("MNCP1", "R", "VCN", "DP", "sink_cascode"),
    nmos("MNCP2", "R", "VCN", "DP", "sink_cascode"),

    # two-sided clamp of the rectifier node and bit comparator
    pmos("MP5R", "E", "A", "R", "rectifier", bulk="R"),
    nmos("MNCL", "VDD", "A", "R", "rectifier"),
    nmos("MNSF", "VDD", "R", "L", "comparator"),
    nmos("MNSFB", "L", "VBN", "VSS", "comparator"),
    nmos("MNCS", "A", "L", "VSS", "comparator"),
    pmos("MPCS", "A", "VBP", "VDD", "comparator"),
    nmos("MNI", "BIT", "A", "VSS", "comparator"),
    pmos("MPI", "BIT", "A", "VDD", "comparator"),

    # x2 excess mirror with regulated cascodes and its pedestal source
    pmos("MPE", "EP", "VBP", "VDD", "excess_pedestal"),
    pmos("MPEC", "E", "VCP", "EP", "excess_pedestal"),
    nmos("MN6", "X6", "E", "VSS", "excess_mirror"),
    nmos("MN7", "X78", "E", "VSS", "excess_mirror"),
    nmos("MN8", "X78", "E", "VSS", "excess_mirror"),
    nmos("MNC6", "E", "Y6", "X6", "excess_cascode"),
    nmos("MNC7", "IOUT", "Y78", "X78", "excess_cascode"),
    nmos("MNC8", "IOUT", "Y78", "X78", "excess_cascode"),
    nmos("MNA6", "Y6", "X6", "VSS", "excess_regulator"),
    nmos("MNA78", "Y78", "X78", "VSS", "excess_regulator"),
    pmos("MPA6", "Y6", "VBP", "VDD", "excess_regulator"),
    pmos("MPA78", "Y78", "VBP", "VDD", "excess_regulator"),
)


SIGNAL_PATH = tuple(d for d in PLAIN if d.role not in ("rectifier", "comparator"))

TRACKING = SIGNAL_PATH + (
    # rectifier: MP5R passes the excess into E, MNCL supplies a deficit from
    # VDD through the level-shifted gate GN
    pmos("MP5R", "E", "A", "R", "rectifier", bulk="R"),
    nmos("MNCL", "VDD", "GN", "R", "rectifier"),
    pmos("MPFN", "VSS", "A", "GN", "level_shift", bulk="GN"),
    pmos("MPFNB", "GN", "VBP", "VDD", "level_shift"),

    # clamp amplifier: MNCS compares R with E through the follower MNSE; MNSF
    # gives the comparator its reference L
    nmos("MNSF", "VDD", "R", "L", "clamp_amplifier"),
    nmos("MNSFB", "L", "VBN", "VSS", "clamp_amplifier"),
    nmos("MNSE", "VDD", "E", "LE", "clamp_amplifier"),
    nmos("MNSEB", "LE", "VBN", "VSS", "clamp_amplifier"),
    nmos("MNCS", "A", "R", "LE", "clamp_amplifier"),
    pmos("MPCS", "A", "VBP", "VDD", "clamp_amplifier"),
    nmos("MNCA", "VSS", "A", "VSS", "compensation"),

    # bit: A against the follower level L, then two inverters
    nmos("MNI", "BN", "A", "L", "comparator"),
    pmos("MPIB", "BN", "VBP", "VDD", "comparator"),
    nmos("MNV1", "BB", "BN", "VSS", "comparator"),
    pmos("MPV1", "BB", "BN", "VDD", "comparator"),
    nmos("MNV2", "BIT", "BB", "VSS", "comparator"),
    pmos("MPV2", "BIT", "BB", "VDD", "comparator"),
)

STRUCTURES = {"plain": PLAIN, "tracking": TRACKING}
DEVICES = PLAIN


def circuit(structure="plain"):
    """Cell name, ports and devices of one structure of the stage."""
    if structure not in STRUCTURES:
        raise KeyError(structure)
    return SimpleNamespace(CELL=CELL, PORTS=PORTS, DEVICES=STRUCTURES[structure], STRUCTURE=structure)
