"""Command line of chafold."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from chafold.design import DesignError, load_design
from chafold.frontend_sizing import FrontendError
from chafold.gmid import TABLES, GmIdError
from chafold.kit import KitError
from chafold.sizing import SizingError


def _write_atomic(path, write):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _netlist(args):
    from chafold.netlist import netlist_text

    design = load_design(args.design)
    text = netlist_text(design)
    _write_atomic(args.output, lambda name: Path(name).write_text(text))


def _layout(args):
    from chafold.layout import build_layout_wells, chain_height, wells_text

    design = load_design(args.design)
    height = chain_height([design, *(load_design(path) for path in args.frame)])
    layout, wells = build_layout_wells(design, height)
    _write_atomic(args.output, lambda name: layout.write(name))
    if args.wells:
        frame = f" --frame {' '.join(args.frame)}" if args.frame else ""
        command = f"python -m chafold layout {args.design} -o {args.output}{frame} --wells {args.wells}"
        text = wells_text(design["name"], wells, command)
        _write_atomic(args.wells, lambda name: Path(name).write_text(text))


def _deck(module):
    """Action that writes a testbench deck with the bench_text of a chafold module."""

    def write(args):
        from importlib import import_module

        design = load_design(args.design)
        text = import_module(module).bench_text(design)
        _write_atomic(args.output, lambda name: Path(name).write_text(text))

    return write


def _tables(args):
    import time

    from chafold import gmid
    from chafold.kit import get_kit

    kit = get_kit(args.kit)
    folder = Path(args.output)
    start = time.monotonic()
    for kind in gmid.KINDS:
        for corner in gmid.CORNERS:
            for temp_c in gmid.TEMPS_C:
                text = gmid.table_text(kit, kind, corner, temp_c)
                path = folder / gmid.table_name(kind, corner, temp_c)
                _write_atomic(path, lambda name: Path(name).write_text(text))
                print(f"wrote {path}")
    print(f"{len(gmid.KINDS) * len(gmid.CORNERS) * len(gmid.TEMPS_C)} tables in {time.monotonic() - start:.1f} s")


def _pending_names(path):
    """Row names of a pending list; a limits folder without one waives nothing."""
    path = Path(path)
    if not path.exists():
        return set()
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise KitError(f"cannot read the pending list {path}: {err.strerror}") from None
    return {line.split()[0] for line in lines if line.strip()}


def _size(args):
    import json

    from chafold import sizer, sizing, sizing_report

    spec = sizing.read_spec(args.bits, args.limits)
    kitdata = sizing.read_kit(args.kit)
    structures = tuple(sizer.FREE) if args.structure == "all" else (args.structure,)
    results, refusals = [], []
    for structure in structures:
        try:
            results.append(sizer.size_chain(spec, kitdata, structure))
        except sizing.SizingError as err:
            refusals.append(str(err))
    command = f"python -m chafold size --bits {args.bits}"
    if not results:
        # the specification holds the 7-bit chain as a stretch target, printed and not gating
        if args.bits not in sizing.STRETCH_BITS:
            raise sizing.SizingError("; ".join(refusals))
        report = sizing_report.report_text(args.bits, [], None, command, refusals)
        _write_atomic(Path(args.report) / f"fold{args.bits}.rst", lambda name: Path(name).write_text(report))
        for refusal in refusals:
            print(f"chafold: {refusal} (a stretch chain, reported only)", file=sys.stderr)
        return
    # only a structure that chafold.stage builds gets design files; one that
    # settles in time wins by area, otherwise the faster one wins
    built = [r for r in results if r.structure in sizer.BUILT] or results
    chosen = min(
        built,
        key=lambda r: (not r.settling_met, float(r.evaluation.area_um2[0]) if r.settling_met else r.best_settling_ns),
    )
    if not chosen.settling_met:
        budget = "fold6" if args.bits < 6 else f"fold{args.bits}"
        pending = _pending_names(Path(args.limits) / "pending")
        if f"{budget}:spec:settling" not in pending and f"{budget}:*" not in pending:
            raise sizing.SizingError(
                f"settling cannot close: best {chosen.best_settling_ns:.1f} ns against {spec.settling_ns:g} ns, "
                f"and {budget}:spec:settling is not in {Path(args.limits) / 'pending'}"
            )
        print(f"chafold: settling is not met: best {chosen.best_settling_ns:.1f} ns against {spec.settling_ns:g} ns "
              f"({budget}:spec:settling stays pending)", file=sys.stderr)

    files = sizer.design_files(chosen, args.kit)
    report = sizing_report.report_text(args.bits, results, chosen.structure, command, refusals)
    for c, data in files.items():
        text = json.dumps(data, indent=1) + "\n"
        _write_atomic(Path(args.designs) / f"fold{args.bits}_stage_{c}.json", lambda name, t=text: Path(name).write_text(t))
    _write_atomic(Path(args.report) / f"fold{args.bits}.rst", lambda name: Path(name).write_text(report))
    for refusal in refusals:
        print(f"chafold: {refusal}", file=sys.stderr)
    for result in results:
        print(f"{result.structure}: area {float(result.evaluation.area_um2[0]):.0f} um2, "
              f"best settling {result.best_settling_ns:.1f} ns, {result.seconds:.0f} s")


def _frontend(args):
    import json

    from chafold import frontend_sizing, sizing
    from chafold.kit import get_kit

    kit = get_kit(args.kit)
    designs = {c: load_design(Path(args.designs) / f"fold{args.bits}_stage_{c}.json") for c in "abc"}
    command = f"python -m chafold frontend --bits {args.bits} --stages {args.stages} --rppd-w-um {args.rppd_w_um:g}"
    gm, ref, _ = frontend_sizing.design_files(designs, kit, sizing.read_kit(args.kit), args.rppd_w_um, args.bits,
                                              args.stages, command)
    for data in (gm, ref):
        text = json.dumps(data, indent=1) + "\n"
        _write_atomic(Path(args.designs) / f"{data['name']}.json", lambda name, t=text: Path(name).write_text(t))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, what in (
        ("netlist", _netlist, "SPICE netlist"),
        ("layout", _layout, "GDS layout"),
        ("bench", _deck("chafold.stage_bench"), "stage_fold testbench deck"),
        ("chain-bench", _deck("chafold.chain_bench"), "chain_probe testbench deck"),
        ("fold-bench", _deck("chafold.fold_model"), "fold_model testbench deck"),
    ):
        command = commands.add_parser(name, help=f"write the {what} of a design file")
        command.add_argument("design", help="design file (JSON)")
        command.add_argument("-o", "--output", required=True, help="file to write")
        if name == "layout":
            command.add_argument("--frame", nargs="+", default=[], metavar="DESIGN",
                                 help="the other designs of the chain, whose stages share the frame height")
            command.add_argument("--wells", metavar="FILE", help="also write the drawn n-wells with their nets (JSON)")
        command.set_defaults(action=action)

    command = commands.add_parser("tables", help="run the ngspice sweeps and write the gm/ID tables")
    command.add_argument("-o", "--output", default=str(TABLES), help=f"folder to write (default {TABLES})")
    command.add_argument("--kit", default="ihp-sg13g2", help="process kit (default ihp-sg13g2)")
    command.set_defaults(action=_tables)

    command = commands.add_parser("size", help="size the stage chain for least area and write its design files")
    command.add_argument("--bits", type=int, required=True, choices=(4, 5, 6, 7), help="resolution of the chain")
    command.add_argument("--structure", default="all", choices=("all", "plain", "buffered", "tracking"))
    command.add_argument("--limits", default="signoff", help="folder of the foldN.limits.toml files and the pending list")
    command.add_argument("--designs", default="designs/sized", help="folder for the design files")
    command.add_argument("--report", default="doc/sizing", help="folder for the generated report part")
    command.add_argument("--kit", default="ihp-sg13g2", help="process kit (default ihp-sg13g2)")
    command.set_defaults(action=_size)

    command = commands.add_parser("frontend", help="size fold_gm and fold_ref from the stage design files")
    command.add_argument("--bits", type=int, required=True, choices=(4, 5, 6, 7), help="resolution of the chain")
    command.add_argument("--stages", type=int, choices=(4, 5, 6, 7), help="copies of fold_ref (default: bits)")
    command.add_argument("--rppd-w-um", type=float, default=0.5, help="rppd width of R, the sizer's rppd_w_um")
    command.add_argument("--designs", default="designs/sized", help="folder of the stage design files and the output")
    command.add_argument("--kit", default="ihp-sg13g2", help="process kit (default ihp-sg13g2)")
    command.set_defaults(action=_frontend)
    args = parser.parse_args(argv)
    if getattr(args, "stages", 0) is None:
        args.stages = args.bits
    try:
        args.action(args)
    except (DesignError, GmIdError, KitError, SizingError, FrontendError) as err:
        print(f"chafold: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
