"""Command line of chafold."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from chafold.design import DesignError, load_design
from chafold.kit import KitError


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
    from chafold.layout import build_layout

    design = load_design(args.design)
    layout = build_layout(design)
    _write_atomic(args.output, lambda name: layout.write(name))


def _bench(args):
    from chafold.stage_bench import bench_text

    design = load_design(args.design)
    text = bench_text(design)
    _write_atomic(args.output, lambda name: Path(name).write_text(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, what in (
        ("netlist", _netlist, "SPICE netlist"),
        ("layout", _layout, "GDS layout"),
        ("bench", _bench, "stage_fold testbench deck"),
    ):
        command = commands.add_parser(name, help=f"write the {what} of a design file")
        command.add_argument("design", help="design file (JSON)")
        command.add_argument("-o", "--output", required=True, help="file to write")
        command.set_defaults(action=action)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (DesignError, KitError) as err:
        print(f"chafold: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
