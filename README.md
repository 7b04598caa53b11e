# Chafold

Chafold sizes and compiles a current-mode cascaded folding A/D converter on IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) with rppd resistors at 3.3 V. A transconductor turns the input voltage into a current, and a chain of identical folder stages folds that current once per bit. Each stage delivers one bit of a Gray code and passes its residue to the next, so an N-bit converter (fold4 to fold7) has N stages and its area grows linearly with resolution. The Python package `chafold` sizes the devices for least area within the error budget, writes SPICE netlists with its own netlister and draws each cell with klayout.db. The symbol, LEF, Verilog-A model and datasheet of the 6-bit instance fold6 are to be made from the same design files.

The folder stage (fold_stage) is the only cell built so far. The cells and views that are still missing are listed in signoff/pending.

## Building and testing

The project installs into a virtual environment with its test extra:

```
python3 -m venv .venv
.venv/bin/pip install -e '.[test]'
export PATH=$PWD/.venv/bin:$PATH
```

| Command | Result |
| --- | --- |
| `make` | The netlist (build/spice/fold_stage.spice) and layout (build/gds/fold_stage.gds) from designs/fold_stage.json |
| `make test` | `make`, then the Python tests in tests/, then `signoff run` on signoff/stage.toml and signoff/fold6.toml |
| `make benches` | The stage_fold testbench deck (benches/stage_fold.sp), which is generated from the design file and committed |

A netlist or layout is rebuilt only when its design file or a chafold source that it reads has changed, and `make -n` prints the plan without running it. `PYTHON` selects the interpreter (python3 by default). `PDK_ROOT` defaults to /opt/pdk, and `PDK` is set to ihp-sg13g2 for every command.

## Required tools

The following tools are needed on the machine. The project does not ship them.

| Tool | Use |
| --- | --- |
| ngspice | Simulation of the benches |
| KLayout | DRC with the kit deck (the klayout Python module is a package dependency) |
| Magic | Extraction for LVS and parasitics |
| Netgen | LVS comparison |
| signoff | Every sign-off check |
| IHP SG13G2 PDK | Models, PCells and rule decks under $PDK_ROOT/ihp-sg13g2 |

`.ci/run` installs ngspice, KLayout and Netgen from Debian when they are missing. Magic and signoff are not packaged by Debian and must already be on PATH.

## Sign-off

Each configuration signoff/NAME.toml lists the cells with their layout and schematic. A chain's configuration (signoff/fold6.toml) includes its locked limits signoff/NAME.limits.toml, and signoff/stage.toml holds the folder stage's own rows with the reason for each limit. Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the design is still not signed off.

The limits files and the most that signoff/pending may hold are locked. The copies are refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and compared with `signoff lock`. They are never edited in this repository.

## Continuous integration

`bash .ci/run` works from the root of a clone. It installs the missing tools where Debian has them, creates .venv, installs the project with its test extra, runs `make test` and prints signoff/pending. It exits non-zero when a test or a sign-off run fails.
