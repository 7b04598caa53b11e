"""SPICE netlist of a cell from its design file."""

# the kit's rppd subcircuit, whose third node is the body
RESISTOR_MODEL = "rppd"


def _um(value):
    return f"{value:g}u"


def netlist_text(design):
    kit = design["kit"]
    circuit = design["circuit"]
    models = {"nmos": kit.nmos_model, "pmos": kit.pmos_model, "rppd": RESISTOR_MODEL}
    lines = [
        f"* {design['name']}: written by chafold.netlist from its design file",
        f".subckt {design['name']} {' '.join(circuit.PORTS)}",
    ]
    for device in circuit.DEVICES:
        size = design["devices"][device.name]
        if device.kind == "rppd":
            lines.append(
                f"X{device.name} {device.plus} {device.minus} {device.bulk} {models[device.kind]} "
                f"w={_um(size['w_um'])} l={_um(size['l_um'])}"
            )
            continue
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{models[device.kind]} w={_um(size['w_um'])} l={_um(size['l_um'])} ng={size['ng']}"
        )
    lines.append(f".ends {design['name']}")
    return "\n".join(lines) + "\n"
