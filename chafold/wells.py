"""Junction capacitance of the n-wells to the substrate, and its stand-in in a cell netlist.

Magic's extraction in the kit gives no capacitance between an n-well and the
substrate (doc/wells.rst), so a well tied to a net other than a supply loads
that net with nothing in the extracted netlist. The kit has no model of the
plain NWell to substrate junction. Its isolation well (.subckt ddnwpsub in
diodes.lib, NWell ring over nBuLay) is the nearest, and its capacitance
diodes doutcaparea (area and perimeter) and doutcapcorner (a fixed corner
length) are read here at xd = 0, a well without a PWell block around it.
"""

import ast
import json
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from chafold.kit import KitError, _library_text, _statements, _subcircuit

DIODES_LIB = "diodes.lib"
WELL_SUBCIRCUIT = "ddnwpsub"
AREA_MODEL = "doutcaparea_mod"
CORNER_MODEL = "doutcapcorner_mod"
CORNER_DIODE = "doutcapcorner"
GROUND = "VSS"
PREFIX = "cwell_"

# element letters and the number of nets that follow the name
NET_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}


class WellsError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    """Depletion capacitance of a well, per um2 of area and per um of edge, in F."""

    area_f_um2: float
    area_grading: float
    area_potential_v: float
    edge_f_um: float
    edge_grading: float
    edge_potential_v: float
    corner_f_um: float
    corner_grading: float
    corner_potential_v: float
    corner_um: float
    source: str


_OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}
_FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp, "abs": abs}


def _evaluate(text, names):
    """The value of a SPICE parameter expression of numbers, names and + - * / **."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in _FUNCTIONS
                and len(node.args) == 1 and not node.keywords):
            return _FUNCTIONS[node.func.id.lower()](value(node.args[0]))
        raise ValueError(ast.dump(node))

    try:
        return value(ast.parse(text.strip().strip("'{}"), mode="eval").body)
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError):
        return None


def _assignments(text):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)", text)}


def _model(path, body, name):
    models = [line for line in body if line.lower().split()[:2] == [".model", name]]
    if len(models) != 1:
        raise KitError(f"kit library {path}: .subckt {WELL_SUBCIRCUIT} has {len(models)} models {name}, not one")
    return _assignments(models[0].split(None, 3)[3] if len(models[0].split()) > 3 else "")


def _parameter(path, values, model, name, names):
    if name not in values:
        raise KitError(f"kit library {path}: model {model} of .subckt {WELL_SUBCIRCUIT} does not set {name}")
    number = _evaluate(values[name], names)
    if number is None or not math.isfinite(number) or number <= 0:
        raise KitError(f"kit library {path}: cannot read {name} = {values[name]} of model {model} as a positive number")
    return number


def read_junction(kit, root=None) -> Junction:
    """The well junction of the kit's ddnwpsub at xd = 0, areas in um2 and lengths in um."""
    folder = Path(root) if root is not None else kit.ngspice_models
    path, text = _library_text(folder, DIODES_LIB)
    body = _subcircuit(path, _statements(text), WELL_SUBCIRCUIT)

    # ddnwpsub passes its area in um2 and its edge in um to the diodes (scaling = 1e-6)
    defaults = {}
    for line in body:
        if line.lower().startswith(".param"):
            defaults.update(_assignments(line))
    for name, law in (("xd", "0"), ("scaling", "1e-6"), ("xds", "xd/scaling"), ("abus", "ab/(scaling*scaling)"),
                      ("pbs", "pb/scaling")):
        if re.sub(r"\s+", "", defaults.get(name, "")).lower() != law:
            raise KitError(f"kit library {path}: .subckt {WELL_SUBCIRCUIT} does not set {name}={law}; "
                           "chafold reads no other scaling")
    names = {"xds": 0.0}

    elements = {line.split()[0].lower(): line for line in body if not line.startswith(".")}
    area_line = [line for name, line in elements.items() if AREA_MODEL in line.lower().split()]
    if len(area_line) != 1 or not re.search(r"area=mf\*abus\s+pj=mf\*pbs(\s|$)", area_line[0], re.IGNORECASE):
        raise KitError(f"kit library {path}: .subckt {WELL_SUBCIRCUIT} has no diode of {AREA_MODEL} "
                       "with area=mf*abus pj=mf*pbs")
    corner_line = elements.get(CORNER_DIODE)
    corner = re.search(r"pj=mf\*(" + r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?" + r")(\s|$)", corner_line or "")
    if not corner or CORNER_MODEL not in corner_line.lower().split():
        raise KitError(f"kit library {path}: .subckt {WELL_SUBCIRCUIT} has no diode {CORNER_DIODE} "
                       f"of {CORNER_MODEL} with pj=mf*LENGTH")

    area = _model(path, body, AREA_MODEL)
    corners = _model(path, body, CORNER_MODEL)
    return Junction(
        area_f_um2=_parameter(path, area, AREA_MODEL, "cj", names),
        area_grading=_parameter(path, area, AREA_MODEL, "mj", names),
        area_potential_v=_parameter(path, area, AREA_MODEL, "vj", names),
        edge_f_um=_parameter(path, area, AREA_MODEL, "cjsw", names),
        edge_grading=_parameter(path, area, AREA_MODEL, "mjsw", names),
        edge_potential_v=_parameter(path, area, AREA_MODEL, "php", names),
        corner_f_um=_parameter(path, corners, CORNER_MODEL, "cjsw", names),
        corner_grading=_parameter(path, corners, CORNER_MODEL, "mjsw", names),
        corner_potential_v=_parameter(path, corners, CORNER_MODEL, "php", names),
        corner_um=float(corner.group(1)),
        source=f"{path} (.subckt {WELL_SUBCIRCUIT}, xd = 0)",
    )


def capacitance(junction, area_um2, perimeter_um, volts=0.0):
    """Depletion capacitance in F of one well with the substrate volts below it."""
    if not volts >= 0:
        raise WellsError(f"a well {volts:g} V from the substrate is not reverse biased")
    if not (area_um2 > 0 and perimeter_um > 0):
        raise WellsError(f"a well of {area_um2:g} um2 and {perimeter_um:g} um is not drawn")
    return (
        junction.area_f_um2 * area_um2 / (1 + volts / junction.area_potential_v) ** junction.area_grading
        + junction.edge_f_um * perimeter_um / (1 + volts / junction.edge_potential_v) ** junction.edge_grading
        + junction.corner_f_um * junction.corner_um
        / (1 + volts / junction.corner_potential_v) ** junction.corner_grading
    )


def read_wells(path):
    """The cell name and wells of a wells report of python -m chafold layout --wells."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as err:
        raise WellsError(f"cannot read the wells report {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise WellsError(f"{path} is not a wells report: {err}") from None
    if not isinstance(report, dict) or not isinstance(report.get("cell"), str) or not isinstance(report.get("wells"), list):
        raise WellsError(f"{path} is not a wells report: it needs a cell name and a list of wells")
    wells = []
    for index, well in enumerate(report["wells"], start=1):
        try:
            net, area, perimeter = well["net"], float(well["area_um2"]), float(well["perimeter_um"])
        except (KeyError, TypeError, ValueError):
            raise WellsError(f"{path}: well {index} needs a net, area_um2 and perimeter_um") from None
        if not isinstance(net, str) or not net or not (area > 0 and perimeter > 0) or math.isinf(area + perimeter):
            raise WellsError(f"{path}: well {index} has no net or no positive area and perimeter")
        wells.append((net, area, perimeter))
    if not wells:
        raise WellsError(f"{path} holds no well")
    return report["cell"], wells


def well_capacitances(junction, wells, ports, voltages=None):
    """{net: F} for the wells whose net is not a port, each well at the net's voltage (default 0 V)."""
    skipped = {port.lower() for port in ports}
    levels = {net.lower(): volts for net, volts in (voltages or {}).items()}
    totals = {}
    for net, area, perimeter in wells:
        if net.lower() in skipped:
            continue
        if voltages is not None and net.lower() not in levels:
            raise WellsError(f"no voltage is given for the well net {net}")
        volts = levels.get(net.lower(), 0.0)
        totals[net] = totals.get(net, 0.0) + capacitance(junction, area, perimeter, volts)
    return totals


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _cell_nets(cell, lines):
    nets = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.$;":
            continue
        letter = words[0][0].lower()
        if letter == "x":
            found = words[1:-1]
        elif letter in NET_COUNTS:
            found = words[1:1 + NET_COUNTS[letter]]
        else:
            raise WellsError(f".subckt {cell}: cannot read the nets of {words[0]}")
        for net in found:
            nets.setdefault(net.lower(), net)
    return nets


def add_wells(netlist, cell, wells, junction, voltages=None, ground=GROUND):
    """The netlist with a capacitor from each well net of the cell that is not a port to ground.

    Net names match whatever their case, and take the netlist's spelling.
    """
    lines = _logical_lines(netlist)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise WellsError(f"the netlist holds {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] == [".ends"]]
    if not ends:
        raise WellsError(f".subckt {cell} has no .ends")
    end = ends[0]
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    port_names = {port.lower(): port for port in ports}
    if ground.lower() not in port_names:
        raise WellsError(f".subckt {cell} has no port {ground}")

    body = lines[start + 1:end]
    nets = {**_cell_nets(cell, body), **port_names}
    missing = sorted({net for net, _, _ in wells if net.lower() not in nets})
    if missing:
        raise WellsError(f".subckt {cell} has no net {', '.join(missing)} of the wells report")
    names = {line.split()[0].lower() for line in body if line.split()}
    totals = well_capacitances(junction, wells, ports, voltages)
    bias = "at 0 V" if voltages is None else "at the voltages given"
    added = [f"* n-well junctions to the substrate, {bias}, from {junction.source}"]
    for net, farads in totals.items():
        name = f"{PREFIX}{net.lower()}"
        if name in names:
            raise WellsError(f".subckt {cell} already has an element {name}")
        added.append(f"{name} {nets[net.lower()]} {port_names[ground.lower()]} {farads:.6g}")
    return "\n".join([*lines[:end], *added, *lines[end:]]) + "\n"
