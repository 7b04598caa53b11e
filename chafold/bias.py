"""Topology of the bias cell fold_bias.

IBIAS enters a stacked NMOS diode pair whose outputs sink the pedestal P_i
from one VBP stack for each stage class and from the VCP diode. The first
class's VBP then drives PMOS copies that source P_i into the VBN stack of each
class and I_max/2 into the VCN diode. No bus
that carries the IBIAS current depends on a bus made later in the chain, so
the cell has one operating point with IBIAS flowing.
"""

from types import SimpleNamespace

from chafold.stage import nmos, pmos

CELL = "fold_bias"

# stage classes in chain order, as chafold.sizing.stage_classes names them
CLASSES = ("a", "b", "c")

# stage devices whose gates hang on each bus; VBN and VBP have one bus a class
BUS_GATES = ("VBN", "VBP", "VCN", "VCP")
CLASS_BUSES = ("VBN", "VBP")


def bus(name, stage_class):
    """Port of the cell that feeds the stage bus name in stage_class."""
    return f"{name}_{stage_class.upper()}" if name in CLASS_BUSES else name


def structure_name(classes):
    return "classes_" + "".join(classes)




def class_devices(stage_class, first):
    """The VBP and VBN stacks of one stage class with the mirror output and the copy that feed them."""
    s = stage_class.upper()
    vbn, vbp, copy = f"VBN_{s}", f"VBP_{s}", f"VBP_{first.upper()}"
    return (
        # pedestal sink of the VBP stack
        nmos(f"MNO1_{s}", f"DO1_{s}", "NB", "VSS", "reference_out"),
        nmos(f"MNOC1_{s}", vbp, "IBIAS", f"DO1_{s}", "reference_out_cascode"),

        # VBP stack, two units of the class's MPE with their cascodes
        pmos(f"MPB1_{s}", f"BPD_{s}", vbp, "VDD", "vbp_diode"),
        pmos(f"MPB2_{s}", f"BPD_{s}", vbp, "VDD", "vbp_diode"),
        pmos(f"MPBC1_{s}", vbp, "VCP", f"BPD_{s}", "vbp_cascode"),
        pmos(f"MPBC2_{s}", vbp, "VCP", f"BPD_{s}", "vbp_cascode"),

        # The copy into the VBN stack is made of the first class's MPE on its VBP. The
        # shorter MPE of class c alone would exceed the pedestal sigma.
        pmos(f"MPN1_{s}", f"NPD_{s}", copy, "VDD", "vbn_source"),
        pmos(f"MPN2_{s}", f"NPD_{s}", copy, "VDD", "vbn_source"),
        pmos(f"MPNC1_{s}", vbn, "VCP", f"NPD_{s}", "vbn_source_cascode"),
        pmos(f"MPNC2_{s}", vbn, "VCP", f"NPD_{s}", "vbn_source_cascode"),

        # VBN stack, a unit of the class's MNP1 with its cascode
        nmos(f"MNVB_{s}", f"BND_{s}", vbn, "VSS", "vbn_diode"),
        nmos(f"MNVBC_{s}", vbn, "VCN", f"BND_{s}", "vbn_cascode"),
    )


def devices(classes):
    first = classes[0].upper()
    return (
        # IBIAS reference, the cascode diode above the mirror diode
        nmos("MNBC", "IBIAS", "IBIAS", "NB", "reference_cascode"),
        nmos("MNB", "NB", "NB", "VSS", "reference"),

        # pedestal sink of the VCP diode
        nmos("MNO2", "DO2", "NB", "VSS", "reference_out"),
        nmos("MNOC2", "VCP", "IBIAS", "DO2", "reference_out_cascode"),
        pmos("MPCP", "VCP", "VCP", "VDD", "vcp_diode"),

        *(device for c in classes for device in class_devices(c, classes[0])),

        # I_max/2 source from the first class's VBP and the VCN diode
        pmos("MPK", "KPD", f"VBP_{first}", "VDD", "vcn_source"),
        pmos("MPKC", "VCN", "VCP", "KPD", "vcn_source_cascode"),
        nmos("MNCN", "VCN", "VCN", "VSS", "vcn_diode"),
    )


def ports(classes):
    class_ports = (bus(name, c) for c in classes for name in CLASS_BUSES)
    return ("IBIAS", *class_ports, "VCN", "VCP", "VDD", "VSS")


# the class sets of chains of one, two and three classes
STRUCTURES = {structure_name(CLASSES[:k]): CLASSES[:k] for k in range(1, len(CLASSES) + 1)}

PORTS = ports(CLASSES)
DEVICES = devices(CLASSES)


def circuit(structure=structure_name(CLASSES)):
    """Cell name, ports and devices of the bias cell for the stage classes that structure names."""
    if structure not in STRUCTURES:
        raise KeyError(structure)
    classes = STRUCTURES[structure]
    return SimpleNamespace(CELL=CELL, PORTS=ports(classes), DEVICES=devices(classes), STRUCTURE=structure,
                           CLASSES=classes)
