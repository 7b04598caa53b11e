"""The fold_model testbench: stage 1 fold error over the sizer's predicted sigma."""

import argparse
import math
import os
import sys
from pathlib import Path

from chafold.design import DesignError, load_design
from chafold.stage_bench import RESOLUTION, bias_lines, load_lines
from chafold.stage_post import FALLING_FIT, RISING_FIT, BenchDataError, check_sweep, fold_point, read_table

TABLE = "fold_dc.txt"

# The stage input runs over I_max in five steps, which put two points in each
# fit window (0.2 and 0.4, 0.6 and 0.8 of I_max) and none on a window edge,
# where rounding of the sweep value would decide whether a point is fitted.
# Two points are enough because the residue is straight to within 0.001 LSB
# over both windows.
SWEEP_STEPS = 5


def sweep(design):
    """Start, stop and step in amperes of the DC sweep of iin."""
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    return i_ped, i_ped + i_max / 2, i_max / 2 / SWEEP_STEPS


def bench_text(design):
    start, stop, step = (value * 1e6 for value in sweep(design))
    ports = {port: port.lower() for port in design["circuit"].PORTS}
    ports["VSS"] = "0"
    dut = " ".join(ports[port] for port in design["circuit"].PORTS)
    lines = [
        "fold_model: stage 1 fold point of one folder stage from a DC sweep",
        f"* written by python -m chafold fold-bench from the design file of {design['name']}",
        f".param i_max={design['i_max_ua']:g}u i_ped={design['i_ped_ua']:g}u",
        "",
        "* supplies; the bench bias runs from its own supply so that vdd carries the stage alone",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* residue input swept in DC, the stage's I_max/2 reference and the bias buses",
        "iin vddb iin dc {i_ped}",
        "iref vddb iref {i_max/2}",
        *bias_lines(design),
        "",
        "* next stage input with its x2 copy as the load, with a meter",
        "vout iout ld 0",
        *load_lines(design),
        "",
        f"xdut {dut} {design['name']}",
        "",
        ".control",
        "* A DC point that fails to converge must stop the sweep short rather than fall back",
        "* to the transient operating point, which can return a wrong point without an error.",
        "optran 1 1 1 0 10u 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc iin {start:.9g}u {stop + step / 2:.9g}u {step:.9g}u",
        f"let residue = i(vout) - {design['i_ped_ua']:g}e-6",
        f"wrdata {TABLE} residue",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def predicted_sigma(design):
    sigma = design.get("fold_sigma_lsb")
    if sigma is None:
        raise DesignError(f"{design['name']} has no fold_sigma_lsb; the sizer writes it for the stage 1 class only")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0:
        raise DesignError(f"fold_sigma_lsb must be a positive number, not {sigma!r}")
    return float(sigma)


def fold_error(design, table):
    """Fold point less I_max/2, in LSB of the stage input at the converter's resolution."""
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    check_sweep(table, *sweep(design), "fold")
    stage_input = 2 * (table["_scale"] - i_ped)
    fold = fold_point(stage_input, table["residue"], i_max)
    if fold is None:
        raise BenchDataError("the residue does not rise and fall about a fold")
    # a fold inside a fit window bends that window's line, and the crossing is no longer the fold
    if not RISING_FIT[1] * i_max < fold < FALLING_FIT[0] * i_max:
        raise BenchDataError(
            f"the fitted sides cross at {fold * 1e6:.6g} uA, outside the gap of the fit windows "
            f"({RISING_FIT[1] * i_max * 1e6:.6g} uA to {FALLING_FIT[0] * i_max * 1e6:.6g} uA)"
        )
    return (fold - i_max / 2) / (i_max / 2**RESOLUTION)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.fold_model")
    parser.add_argument("design", help="design file of the stage 1 class, with fold_sigma_lsb")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        sigma = predicted_sigma(design)
        error = fold_error(design, read_table(Path(args.run) / TABLE, ("residue",)))
    except (BenchDataError, DesignError) as err:
        print(f"chafold.fold_model: {err}", file=sys.stderr)
        return 2
    print(f"fold_error_lsb = {error:.6g}")
    print(f"fold_ratio = {error / sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
