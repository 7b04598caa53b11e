"""Text of the generated parts of the sizing report."""

import numpy as np

from chafold import sizing

# a row whose normalised slack is under this share is named as binding
BINDING_SHARE = 0.05

KNOB_TEXT = {
    "gm_id_in": ("gm/ID of the input mirror at the fold", "1/V"),
    "gm_id_n": ("gm/ID of the other matched NMOS at the fold", "1/V"),
    "gm_id_p": ("gm/ID of the matched PMOS at the fold", "1/V"),
    "i_max_ua": ("full-scale current of stages 1 and 2", "uA"),
    "pedestal_ua": ("interface pedestal P_i", "uA"),
    "taper": ("I_max of stage 3 to stage 2, and of stage 4 on to stage 3", ""),
    "buffer_ua": ("bias of each gate buffer", "uA"),
    "rppd_w_um": ("width of the rppd units of R and 2R", "um"),
}

GROUP_TEXT = {
    "input": "input diode MN2",
    "input_out": "x2 input outputs MN12A, MN12B",
    "wilson": "Wilson bottom MP2, MP4, MP6",
    "reference": "I_max/2 copy MNR, MN4",
    "sink": "pedestal sinks MNP1, MNP2",
    "source": "excess pedestal source MPE",
    "excess": "excess mirror MN6, MN7, MN8",
}


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def _number(value, digits=4):
    value = float(np.asarray(value).ravel()[0])
    if not np.isfinite(value):
        return "none"
    return f"{value:.{digits}g}"


def _knob_list(knobs, structure):
    return ", ".join(
        f"{name} {value:.4g}" for name, value in knobs.items() if name != "buffer_ua" or structure == "buffered"
    )


def binding_rows(evaluation):
    rows = []
    for row in evaluation.rows:
        share = float(np.asarray(row.slack).ravel()[0]) / sizing._scale_of(row)
        if share < BINDING_SHARE:
            rows.append(row)
    return rows


def structure_section(result, title):
    evaluation = result.evaluation
    spec = result.spec
    lines = [title, "~" * len(title), ""]
    lines.append(
        f"Least area {_number(evaluation.area_um2, 5)} um2, from {_number(evaluation.details['gate_area_um2'], 5)} um2 "
        f"of gate and {_number(evaluation.details['resistor_area_um2'], 3)} um2 of rppd times the layout factor "
        f"{sizing.layout_factor():.3f}. The search took {result.seconds:.0f} s."
    )
    lines.append("")
    if result.settling_met:
        lines.append(f"The least-area point meets every row, settling ({spec.settling_ns:g} ns) included.")
    else:
        fastest = result.fastest
        supply = max(float(np.asarray(row.value).ravel()[0]) for row in fastest.rows if row.name == "supply")
        lines.append(
            f"No point meets the settling budget of {spec.settling_ns:g} ns. The least settling that every other "
            f"row allows is {result.best_settling_ns:.0f} ns, at an area of {_number(fastest.area_um2, 4)} um2 and a "
            f"supply of {supply:.3f} mA (knobs {_knob_list(result.fastest_knobs, result.structure)}). The least-area "
            f"point below meets every row but settling."
        )
    lines.append("")
    knob_rows = []
    for name, value in result.knobs.items():
        if name == "buffer_ua" and result.structure != "buffered":
            continue
        text, unit = KNOB_TEXT[name]
        knob_rows.append((name, text, f"{value:.4g}", unit))
    lines += _table(("Knob", "Meaning", "Value", "Unit"), knob_rows)
    lines.append("")

    size_rows = []
    for c in sorted(evaluation.geometry):
        for group, (w, l) in evaluation.geometry[c].items():
            size_rows.append((c, GROUP_TEXT[group], _number(w, 4), _number(l, 3)))
    lines += _table(("Class", "Devices", "W (um)", "L (um)"), size_rows)
    lines.append("")

    checks = []
    for corner in sizing.CORNERS:
        check = sizing.monte_carlo_check(evaluation, corner)
        checks.append((corner, f"{check['union_bound']:.4f}", f"{check['mc_failure']:.4f}",
                       f"{check['model_sigma_msb']:.4f}", f"{check['mc_sigma_msb']:.4f}"))
    lines.append(
        "The sizer's Monte Carlo of the numpy chain (20,000 draws, seed 1) at the least-area point, beside "
        "the union bound that the search uses and the analytic sigma of the DNL at the MSB codes:"
    )
    lines.append("")
    lines += _table(("Corner", "Union bound", "Monte Carlo share", "Sigma, model (LSB)", "Sigma, draws (LSB)"), checks)
    lines.append("")

    binding = binding_rows(evaluation)
    constraint_rows = []
    for row in evaluation.rows:
        slack = float(np.asarray(row.slack).ravel()[0])
        mark = "unmet" if not slack >= 0 else "binding" if row in binding else ""
        constraint_rows.append(
            (row.name, row.corner, _number(row.value), f"{row.sense} {row.limit:g}", _number(row.slack), row.unit, mark)
        )
    lines += _table(("Row", "Corner", "Value", "Limit", "Slack", "Unit", ""), constraint_rows)
    lines.append("")
    met = [row for row in binding if float(np.asarray(row.slack).ravel()[0]) >= 0]
    unmet = [row for row in binding if not float(np.asarray(row.slack).ravel()[0]) >= 0]
    names = sorted({f"{row.name} at {row.corner}" for row in met})
    lines.append("Binding: " + (", ".join(names) if names else "none") + ".")
    if unmet:
        lines.append("Unmet: " + ", ".join(sorted({f"{row.name} at {row.corner}" for row in unmet})) + ".")
    lines.append("")
    return lines


def report_text(bits, results, chosen, command, refusals=()):
    lines = [
        f".. generated by {command} (chafold.sizing_report); do not edit",
        "",
    ]
    title = f"{bits}-bit chain"
    lines += [title, "-" * len(title), ""]
    chosen_text = (
        f"The design files of the stage classes hold the {chosen} structure."
        if chosen else "No structure closes, so no design files are written."
    )
    lines.append(
        f"{chosen_text} Limits come from "
        f"the {bits}-bit limits file, with the settling, supply and Monte Carlo budgets of the "
        f"{'6' if bits < 6 else bits}-bit chain."
    )
    lines.append("")
    for refusal in refusals:
        lines += [f"The search refused the {refusal}.", ""]
    for result in results:
        lines += structure_section(result, f"{result.structure.capitalize()} structure, {bits} bits")
    return "\n".join(lines).rstrip() + "\n"
