"""Reading and checking a design file."""

import json
import math
import re
from pathlib import Path

from chafold import bias, frontend, stage
from chafold.kit import KitError, get_kit

CIRCUITS = {stage.CELL: stage, frontend.GM_CELL: frontend, frontend.REF_CELL: frontend, bias.CELL: bias}


# least drawn width of an rppd resistor in the kit's device model
RPPD_MIN_WIDTH_UM = 0.5


class DesignError(Exception):
    pass


def _frontend_circuit(data, origin):
    stages = None
    if data["cell"] == frontend.REF_CELL:
        stages = data.get("stages")
        if isinstance(stages, bool) or stages not in frontend.REF_STAGES:
            raise DesignError(f"{origin}: fold_ref needs stages, one of "
                              f"{', '.join(map(str, frontend.REF_STAGES))}, not {stages!r}")
    return frontend.circuit(data["cell"], stages)


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def load_design(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise DesignError(f"cannot read design file {path}: {err.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise DesignError(f"design file {path} is not valid JSON: {err}") from None
    if not isinstance(data, dict):
        raise DesignError(f"design file {path} must hold a JSON object")
    return check_design(data, str(path))


def check_design(data, origin="design"):
    for key in ("kit", "cell", "i_max_ua", "i_ped_ua", "devices"):
        if key not in data:
            raise DesignError(f"{origin}: missing key {key!r}")
    try:
        kit = get_kit(data["kit"])
    except KitError as err:
        raise DesignError(f"{origin}: {err}") from None
    module = CIRCUITS.get(data["cell"])
    if module is None:
        raise DesignError(f"{origin}: unknown cell {data['cell']!r}")
    if module is frontend:
        circuit = _frontend_circuit(data, origin)
    else:
        structure = data.get("structure", "plain")
        if structure not in module.STRUCTURES:
            raise DesignError(f"{origin}: {data['cell']} has no circuit of the {structure!r} structure")
        circuit = module.circuit(structure)
    _positive(data["i_max_ua"], "i_max_ua")
    _positive(data["i_ped_ua"], "i_ped_ua")

    devices = data["devices"]
    if not isinstance(devices, dict):
        raise DesignError(f"{origin}: devices must be an object")
    names = {device.name for device in circuit.DEVICES}
    missing = sorted(names - devices.keys())
    extra = sorted(devices.keys() - names)
    if missing:
        raise DesignError(f"{origin}: no size for {', '.join(missing)}")
    if extra:
        raise DesignError(f"{origin}: {', '.join(extra)} not in {data['cell']}")
    resistors = {device.name for device in circuit.DEVICES if device.kind == "rppd"}
    for name, size in devices.items():
        if not isinstance(size, dict):
            raise DesignError(f"{origin}: {name} must be an object with w_um, l_um and ng")
        width = _positive(size.get("w_um"), f"{name}.w_um")
        length = _positive(size.get("l_um"), f"{name}.l_um")
        if name in resistors:
            if width < RPPD_MIN_WIDTH_UM:
                raise DesignError(f"{name}: rppd width {width:g} um is under the kit's {RPPD_MIN_WIDTH_UM} um")
            continue
        fingers = size.get("ng")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{name}.ng must be a whole number of at least 1, not {fingers!r}")
        if width / fingers < kit.min_width_um:
            raise DesignError(f"{name}: finger width {width / fingers:g} um is under the kit's {kit.min_width_um} um")
        if length < kit.min_length_um:
            raise DesignError(f"{name}: length {length:g} um is under the kit's {kit.min_length_um} um")
    name = data.get("name", data["cell"])
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise DesignError(f"{origin}: name must be a lower-case cell name, not {name!r}")
    data = dict(data)
    data["kit"] = kit
    data["circuit"] = circuit
    data["name"] = name
    return data
