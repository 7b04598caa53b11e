import json
import re

import numpy as np
import pytest

from chafold import chain_bench, stage_bench
from chafold.chain_bench import CODES, STAGES, bench_text, prepare, run_text, sweep_ua
from chafold.cli import main as cli_main
from chafold.design import DesignError, load_design
from chafold.netlist import netlist_text
from tests.test_stage_post import ROOT

DESIGN = ROOT / chain_bench.DESIGN
FIRST_CUT = ROOT / "designs" / "fold_stage.json"
DECK = ROOT / "benches" / "chain_probe.sp"


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def deck(design):
    return bench_text(design).splitlines()


def elements(lines):
    return {line.split()[0]: line for line in lines if line.strip() and line[0] not in "*.+"}


def test_committed_bench_matches_its_generator(design):
    committed = DECK.read_text()
    assert committed == bench_text(design)


def test_deck_opens_with_its_title_and_its_writer(deck):
    assert deck[0].startswith("chain_probe: ")
    assert "python -m chafold chain-bench from the design file of fold6_stage_a" in deck[1]


def test_bias_and_load_are_those_of_stage_fold(design, deck):
    stage_fold = elements(stage_bench.bench_text(design, transient=False).splitlines())
    chain = elements(deck)
    shared = [*stage_bench.bias_lines(design), *stage_bench.load_lines(design)]
    for line in shared:
        name = line.split()[0]
        assert chain[name] == line == stage_fold[name]
    assert "iref" not in chain and "vout" not in chain and "xdut" not in chain


def test_only_the_last_stage_drives_the_load(deck):
    chain = elements(deck)
    loaded = [name for name, line in chain.items() if "ld" in line.split()[1:3]]
    assert sorted(loaded) == ["vout6", "xld", "xlda", "xldb", "xldc"]
    assert chain["xldc"].split()[1] == "ld"


def test_six_stages_in_a_chain(deck):
    chain = elements(deck)
    for stage in range(1, STAGES + 1):
        nets = chain[f"xs{stage}"].split()[1:]
        ports = [f"in{stage}", f"out{stage}", f"g{STAGES - stage}", f"iref{stage}"]
        assert nets == [*ports, "vcn", "vcp", "vbn", "vbp", "vdd", "0", "fold6_stage_a"]
        following = f"in{stage + 1}" if stage < STAGES else "ld"
        assert chain[f"vout{stage}"].split()[1:] == [f"out{stage}", following, "0"]
        assert chain[f"iref{stage}"].split()[1:] == ["vddb", f"iref{stage}", "{i_max/2}"]
    assert chain["vinm"].split()[1:] == ["iinm", "in1", "0"]
    assert sum(line.endswith(" fold6_stage_a") for line in deck) == STAGES


def test_stage_netlist_comes_by_include_and_models_from_the_run(deck):
    assert ".include fold6_stage_a.spice" in deck
    assert not any(line.lower().startswith(".lib") for line in deck)


def test_sweep_spans_the_range_off_the_transitions(design, deck):
    start, stop, step, points = sweep_ua(design)
    lsb = design["i_max_ua"] / 2 / CODES
    assert step == pytest.approx(lsb / 32)
    assert start == pytest.approx(-4 * lsb + step / 2)
    assert stop == pytest.approx(design["i_max_ua"] / 2 + 4 * lsb - step / 2)
    assert (stop - start) / step + 1 == pytest.approx(points)
    first = next(line for line in deck if line.startswith("set sweep_from = "))
    assert float(first.split()[-1]) * 1e6 == pytest.approx(design["i_ped_ua"] + start, abs=step * 1e-6)
    line = next(line for line in deck if line.startswith("dc iin "))
    assert line.split()[2] == "$sweep_from"
    end, step_given = (float(word) * 1e6 for word in line.split()[3:])
    assert end == pytest.approx(design["i_ped_ua"] + stop + step / 2, abs=step * 1e-6)
    assert step_given == pytest.approx(step, rel=1e-9)
    grid = start + np.arange(points) * step
    assert np.min(np.abs(grid / lsb - np.round(grid / lsb))) == pytest.approx(1 / 64)


def test_sweep_restarts_a_bounded_number_of_times_without_the_transient_op(deck):
    assert "optran 1 1 1 0 10u 0" in deck
    assert f"repeat {chain_bench.RESTARTS + 1}" in deck
    assert deck.index("optran 1 1 1 0 10u 0") < next(index for index, line in enumerate(deck) if line.startswith("dc "))


def test_steps_are_held_and_edged_as_stated(deck):
    line = next(line for line in deck if line.startswith("iin "))
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(word.removesuffix("u")) for word in words[0::2]]
    assert times[0] == 0
    edges = np.reshape(times[1:], (-1, 2))
    assert len(edges) == len(chain_bench.STEP_LEVELS) - 1
    assert np.diff(edges, axis=1) == pytest.approx(1e-3)
    assert np.diff(edges.mean(axis=1)) == pytest.approx(chain_bench.STEP_HOLD_US)
    assert chain_bench.step_names()[:2] == ["up", "down"]
    for name in ("low_31", "low_32", "high_31", "high_32"):
        assert name in chain_bench.step_names()


def test_run_deck_loads_the_corner_after_the_title(design, deck):
    lines = run_text("\n".join(deck), design["kit"], "ss", 3.3, 85).splitlines()
    assert lines[0] == deck[0]
    assert lines[1:4] == [".lib cornerMOShv.lib mos_ss", ".param vdd=3.3", ".temp 85"]
    assert lines[4:] == deck[1:]


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* kit init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


@pytest.fixture
def netlist(tmp_path, design):
    path = tmp_path / "schematic" / "fold6_stage_a.spice"
    path.parent.mkdir()
    path.write_text(netlist_text(design))
    return path


def test_prepare_fills_the_run_folder(design, kit_root, netlist):
    run = kit_root / "run"
    run.mkdir()
    for stale in (chain_bench.DC_TABLE, chain_bench.TRAN_TABLE, chain_bench.LOG):
        (run / stale).write_text("old\n")
    prepare(run, DECK, netlist, design, "tt", 3.3, 27)
    assert (run / ".spiceinit").read_text().endswith("set num_threads=1\n")
    assert (run / "fold6_stage_a.spice").read_text() == netlist.read_text()
    assert (run / "chain_probe.sp").read_text().splitlines()[1] == ".lib cornerMOShv.lib mos_tt"
    assert not any((run / stale).exists() for stale in (chain_bench.DC_TABLE, chain_bench.TRAN_TABLE, chain_bench.LOG))


def test_prepare_refuses_a_missing_netlist(design, kit_root):
    with pytest.raises(DesignError, match="cannot read"):
        prepare(kit_root / "run", DECK, kit_root / "absent.spice", design, "tt", 3.3, 27)


def test_prepare_refuses_a_netlist_without_the_stage(design, kit_root):
    other = kit_root / "other.spice"
    other.write_text(".subckt fold_ref IN OUT\n.ends\n")
    with pytest.raises(DesignError, match="no fold6_stage_a"):
        prepare(kit_root / "run", DECK, other, design, "tt", 3.3, 27)


def test_prepare_refuses_the_first_cut_stage(design, kit_root):
    first_cut = kit_root / "fold_stage.spice"
    first_cut.write_text(netlist_text(load_design(FIRST_CUT)))
    with pytest.raises(DesignError, match="no fold6_stage_a"):
        prepare(kit_root / "run", DECK, first_cut, design, "tt", 3.3, 27)


def test_prepare_refuses_a_deck_of_another_design(design, kit_root, netlist):
    other = dict(design, i_max_ua=design["i_max_ua"] * 1.001)
    deck = kit_root / "other.sp"
    deck.write_text(bench_text(other))
    with pytest.raises(DesignError, match="not written from this design file"):
        prepare(kit_root / "run", deck, netlist, design, "tt", 3.3, 27)


def test_prepare_refuses_a_deck_of_another_cell(design, kit_root, netlist):
    deck = kit_root / "other.sp"
    deck.write_text(bench_text(dict(design, name="fold6_stage_b")))
    with pytest.raises(DesignError, match=r"\.include fold6_stage_a\.spice"):
        prepare(kit_root / "run", deck, netlist, design, "tt", 3.3, 27)


def test_prepare_refuses_an_unknown_corner(design, kit_root, netlist):
    with pytest.raises(DesignError, match="unknown corner"):
        prepare(kit_root / "run", DECK, netlist, design, "fs", 3.3, 27)


def test_runner_stops_before_ngspice_without_a_netlist(kit_root, capsys):
    absent = kit_root / "absent.spice"
    arguments = ["--netlist", str(absent), "--deck", str(DECK), "--design", str(DESIGN)]
    code = chain_bench.main([str(kit_root / "run"), *arguments])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err
    assert not (kit_root / "run" / chain_bench.LOG).exists()


def test_deck_follows_a_changed_bias(design, monkeypatch):
    monkeypatch.setattr(stage_bench, "bias_lines", lambda design: ["ibn vddb vbn {2*i_ped}"])
    chain = elements(bench_text(design).splitlines())
    assert chain["ibn"] == "ibn vddb vbn {2*i_ped}"
    assert "xbn" not in chain


def test_command_writes_the_deck(tmp_path, design):
    output = tmp_path / "out" / "chain_probe.sp"
    assert cli_main(["chain-bench", str(DESIGN), "-o", str(output)]) == 0
    assert output.read_text() == bench_text(design)


def test_command_refuses_an_unknown_kit(tmp_path, capsys):
    data = json.loads(DESIGN.read_text())
    data["kit"] = "nokit"
    design = tmp_path / "nokit.json"
    design.write_text(json.dumps(data))
    output = tmp_path / "out" / "chain_probe.sp"
    assert cli_main(["chain-bench", str(design), "-o", str(output)]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.exists()
