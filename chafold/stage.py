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


def _n(name, drain, gate, source, role):
    return Device(name, "nmos", drain, gate, source, "VSS", role)


def _p(name, drain, gate, source, role, bulk="VDD"):
    return Device(name, "pmos", drain, gate, source, bulk, role)


PLAIN = (
    # input diode and x2 mirror, wide-swing cascoded
    _n("MN2", "DIN", "IIN", "VSS", "input_mirror"),
    _n("MN12A", "DX2", "IIN", "VSS", "input_mirror"),
    _n("MN12B", "DX2", "IIN", "VSS", "input_mirror"),
    _n("MNC2", "IIN", "VCN", "DIN", "input_cascode"),
    _n("MNC12A", "WIN", "VCN", "DX2", "input_cascode"),
    _n("MNC12B", "WIN", "VCN", "DX2", "input_cascode"),

    # improved Wilson with three outputs; top devices in source-tied wells
    _p("MP2", "S1", "VGP", "VDD", "wilson_bottom"),
    _p("MP4", "VGP", "VGP", "VDD", "wilson_bottom"),
    _p("MP6", "S5", "VGP", "VDD", "wilson_bottom"),
    _p("MP1", "WIN", "WIN", "S1", "wilson_top", bulk="S1"),
    _p("MP3", "R", "WIN", "VGP", "wilson_top", bulk="VGP"),
    _p("MP5", "IOUT", "WIN", "S5", "wilson_top", bulk="S5"),
    _p("MPCW", "VDD", "WIN", "VDD", "compensation"),

    # I_max/2 reference copy and pedestal sinks on the rectifier node
    _n("MNR", "DR", "IREF", "VSS", "sink_mirror"),
    _n("MN4", "D4", "IREF", "VSS", "sink_mirror"),
    _n("MNP1", "DP", "VBN", "VSS", "sink_mirror"),
    _n("MNP2", "DP", "VBN", "VSS", "sink_mirror"),
    _n("MNCR", "IREF", "VCN", "DR", "sink_cascode"),
    _n("MNC4", "R", "VCN", "D4", "sink_cascode"),
    _n("MNCP1", "R", "VCN", "DP", "sink_cascode"),
    _n("MNCP2", "R", "VCN", "DP", "sink_cascode"),

    # two-sided clamp of the rectifier node and bit comparator
    _p("MP5R", "E", "A", "R", "rectifier", bulk="R"),
    _n("MNCL", "VDD", "A", "R", "rectifier"),
    _n("MNSF", "VDD", "R", "L", "comparator"),
    _n("MNSFB", "L", "VBN", "VSS", "comparator"),
    _n("MNCS", "A", "L", "VSS", "comparator"),
    _p("MPCS", "A", "VBP", "VDD", "comparator"),
    _n("MNI", "BIT", "A", "VSS", "comparator"),
    _p("MPI", "BIT", "A", "VDD", "comparator"),

    # x2 excess mirror with regulated cascodes and its pedestal source
    _p("MPE", "EP", "VBP", "VDD", "excess_pedestal"),
    _p("MPEC", "E", "VCP", "EP", "excess_pedestal"),
    _n("MN6", "X6", "E", "VSS", "excess_mirror"),
    _n("MN7", "X78", "E", "VSS", "excess_mirror"),
    _n("MN8", "X78", "E", "VSS", "excess_mirror"),
    _n("MNC6", "E", "Y6", "X6", "excess_cascode"),
    _n("MNC7", "IOUT", "Y78", "X78", "excess_cascode"),
    _n("MNC8", "IOUT", "Y78", "X78", "excess_cascode"),
    _n("MNA6", "Y6", "X6", "VSS", "excess_regulator"),
    _n("MNA78", "Y78", "X78", "VSS", "excess_regulator"),
    _p("MPA6", "Y6", "VBP", "VDD", "excess_regulator"),
    _p("MPA78", "Y78", "VBP", "VDD", "excess_regulator"),
)


SIGNAL_PATH = tuple(d for d in PLAIN if d.role not in ("rectifier", "comparator"))

TRACKING = SIGNAL_PATH + (
    # rectifier: MP5R passes the excess into E, MNCL supplies a deficit from
    # VDD through the level-shifted gate GN
    _p("MP5R", "E", "A", "R", "rectifier", bulk="R"),
    _n("MNCL", "VDD", "GN", "R", "rectifier"),
    _p("MPFN", "VSS", "A", "GN", "level_shift", bulk="GN"),
    _p("MPFNB", "GN", "VBP", "VDD", "level_shift"),

    # clamp amplifier: MNCS compares R with E through the follower MNSE; MNSF
    # gives the comparator its reference L
    _n("MNSF", "VDD", "R", "L", "clamp_amplifier"),
    _n("MNSFB", "L", "VBN", "VSS", "clamp_amplifier"),
    _n("MNSE", "VDD", "E", "LE", "clamp_amplifier"),
    _n("MNSEB", "LE", "VBN", "VSS", "clamp_amplifier"),
    _n("MNCS", "A", "R", "LE", "clamp_amplifier"),
    _p("MPCS", "A", "VBP", "VDD", "clamp_amplifier"),
    _n("MNCA", "VSS", "A", "VSS", "compensation"),

    # bit: A against the follower level L, then two inverters
    _n("MNI", "BN", "A", "L", "comparator"),
    _p("MPIB", "BN", "VBP", "VDD", "comparator"),
    _n("MNV1", "BB", "BN", "VSS", "comparator"),
    _p("MPV1", "BB", "BN", "VDD", "comparator"),
    _n("MNV2", "BIT", "BB", "VSS", "comparator"),
    _p("MPV2", "BIT", "BB", "VDD", "comparator"),
)

STRUCTURES = {"plain": PLAIN, "tracking": TRACKING}
DEVICES = PLAIN


def circuit(structure="plain"):
    """Cell name, ports and devices of one structure of the stage."""
    if structure not in STRUCTURES:
        raise KeyError(structure)
    return SimpleNamespace(CELL=CELL, PORTS=PORTS, DEVICES=STRUCTURES[structure], STRUCTURE=structure)
