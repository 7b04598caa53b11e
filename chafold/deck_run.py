"""Runner of a committed testbench deck on a cell netlist with its n-well junctions added, under signoff."""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from chafold.kit import KitError, get_kit
from chafold.loop_bench import LOG_ERROR
from chafold.wells import WellsError, add_wells, read_junction, read_wells

DECK = "run.sp"
NETLIST = "cell_wells.spice"
LOG = "run.log"
FIGURE = re.compile(r"^\s*(note:|[A-Za-z_][\w.]*\s*=\s*\S)")


class DeckRunError(Exception):
    pass


def run_text(deck, header, netlist_file, cell):
    """The committed deck under a title of its own, with the header and the cell netlist included."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise DeckRunError("the deck has no title line")
    title = f"{lines[0].strip()} (with the n-well junctions of {cell}, by chafold.deck_run)"
    return "\n".join([title, f".include {header}", f".include {netlist_file}", *lines[1:]]) + "\n"


def prepare(folder, deck_path, header, netlist_path, wells_path, kit):
    folder = Path(folder)
    try:
        deck = Path(deck_path).read_text()
        netlist = Path(netlist_path).read_text()
    except OSError as err:
        raise DeckRunError(f"cannot read {err.filename}: {err.strerror}") from None
    if not Path(header).is_file():
        raise DeckRunError(f"cannot read the header {header}")
    cell, wells = read_wells(wells_path)
    text = add_wells(netlist, cell, wells, read_junction(kit))
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()

    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / NETLIST).write_text(text)
    (folder / DECK).write_text(run_text(deck, Path(header).resolve(), NETLIST, cell))


def simulate(folder, kit):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.name)
    with open(Path(folder) / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (Path(folder) / LOG).read_text(errors="replace")
    if done.returncode != 0:
        raise DeckRunError(f"ngspice exited with {done.returncode} (see {Path(folder) / LOG})")
    failed = [line.strip() for line in text.splitlines() if LOG_ERROR.match(line)]
    if failed:
        raise DeckRunError(f"ngspice reported: {failed[0]} (see {Path(folder) / LOG})")


def post(command, folder):
    """Run the post command from the current folder with SIGNOFF_DIR on the run folder; its figure and note lines."""
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()))
    done = subprocess.run(shlex.split(command), env=environment, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise DeckRunError(f"the post command exited with {done.returncode}: {command}")
    lines = [line for line in done.stdout.splitlines() if FIGURE.match(line)]
    if not any(not line.lstrip().startswith("note:") for line in lines):
        raise DeckRunError(f"the post command printed no figure: {command}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chafold.deck_run", description="run a deck on a cell netlist with its n-well junctions")
    parser.add_argument("deck", help="committed testbench deck")
    parser.add_argument("--wells", required=True, help="wells report of the cell (python -m chafold layout --wells)")
    parser.add_argument("--post", required=True, help="command that prints the figures from the run folder")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist (SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (SIGNOFF_HEADER)")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="process kit (default ihp-sg13g2)")
    args = parser.parse_args(argv)
    try:
        for name in ("netlist", "header", "run"):
            if not getattr(args, name):
                raise DeckRunError(f"no {name}: give --{name} or run under signoff")
        if shutil.which("ngspice") is None:
            raise DeckRunError("ngspice is not on PATH")
        kit = get_kit(args.kit)
        prepare(args.run, args.deck, args.header, args.netlist, args.wells, kit)
        simulate(args.run, kit)
        lines = post(args.post, args.run)
    except (DeckRunError, WellsError, KitError) as err:
        print(f"chafold.deck_run: {err}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
