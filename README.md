# Chafold

Chafold sizes and compiles a current-mode cascaded folding A/D converter on IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) with rppd resistors at 3.3 V. A transconductor turns the input voltage into a current, and a chain of identical folder stages folds that current once per bit. Each stage delivers one bit of a Gray code and passes its residue to the next, so an N-bit converter (fold4 to fold7) has N stages and its area grows linearly with resolution. The Python package `chafold` sizes the devices for least area within the error budget, writes SPICE netlists with its own netlister and draws each cell with klayout.db. The symbol, LEF, Verilog-A model and datasheet of the 6-bit instance fold6 are to be made from the same design files.

The folder stage (fold_stage, sized as the stage classes fold6_stage_a to _c) is built and signed off to its open rows. The transconductor fold6_gm, the reference fold6_ref and the bias cell fold6_bias have netlists, layouts and testbenches, and are described in the front-end document. The cells, rows and views that are still missing or unmet are listed in signoff/pending.

## Building and testing

On a fresh machine two commands set up, build and test the project:

```
make
make test
```

| Command | Result |
| --- | --- |
| `make` | Creates the virtual environment .venv with the package and its test extra when it is missing, sizes the stage chain for 4 to 7 bits (design files under designs/sized/ and the generated parts of the sizing report under doc/sizing/), sizes the 6-bit front end from the stage design files (designs/sized/fold6_gm.json, fold6_ref.json and fold6_bias.json), and builds the netlists (build/spice/) and layouts (build/gds/) of the 6-bit stage classes and the three front-end cells |
| `make test` | `make`, then the Python tests in tests/, then `signoff run` on signoff/stage.toml, signoff/fold6.toml and signoff/frontend.toml |
| `make benches` | The testbench decks under benches/ (stage_fold, chain_probe, fold_model, and gm_lin, gm_loop, gm_step, ref_copies and startup of the front end), which are generated from the design files and committed |

A target is rebuilt only when its inputs have changed, and `make -n` prints the plan without running it. `PDK_ROOT` defaults to /opt/pdk, and `PDK` is set to ihp-sg13g2 for every command. The sizer's own commands are `python -m chafold size --bits N`, which writes the design files of one chain and its report part, and `python -m chafold tables`, which runs the ngspice sweeps behind the committed gm/ID tables in chafold/tables/. The front end is sized by `python -m chafold frontend --bits 6` (fold_gm and fold_ref) and `python -m chafold.bias_sizing size designs/sized/fold6_stage_a.json -o designs/sized/fold6_bias.json`. The sizer and its model are described in the Sizer document, with its comparison against simulation and its verdict.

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

Each configuration signoff/NAME.toml lists the cells with their layout and schematic. A chain's configuration (signoff/fold6.toml) includes its locked limits signoff/NAME.limits.toml, signoff/stage.toml holds the folder stage's own rows and signoff/frontend.toml those of the transconductor, reference and bias cells, each with the reason for its limit. Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the design is still not signed off.

The limits files and the most that signoff/pending may hold are locked. The copies are refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and compared with `signoff lock`. They are never edited in this repository.

## Continuous integration

`bash .ci/run` works from the root of a clone. It installs the missing tools where Debian has them, runs `make test` (which creates .venv) and prints signoff/pending. It exits non-zero when a test or a sign-off run fails.
