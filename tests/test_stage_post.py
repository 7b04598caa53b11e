import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chafold import gmid, stage_bench, stage_post
from chafold.design import DesignError, load_design
from chafold.sizing import MIRROR_DRAIN_V
from tests.cases import stage_traces as traces

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "fold_stage.json"
TRACKING = ROOT / "designs" / "sized" / "fold6_stage_a.json"
LSB = traces.I_MAX / 64


def limits():
    config = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row for row in config["spec"] if row["figure"].startswith("stage_fold.")}


def figures(folder, capsys):
    code = stage_post.main([str(DESIGN), "--run", str(folder), "--vdd", str(traces.VDD)])
    out = capsys.readouterr().out
    assert code == 0
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    values["_notes"] = [line for line in out.splitlines() if line.startswith("note:")]
    return values


def past_max(name, amount=0.01):
    return limits()[name]["max"] * (1 + amount)


def test_clean_trace_meets_every_row(tmp_path, capsys):
    traces.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    for name, row in limits().items():
        if "max" in row:
            assert values[name] <= row["max"], name
        if "min" in row:
            assert values[name] >= row["min"], name


def test_transfer_error_just_past_limit(tmp_path, capsys):
    traces.write_run(tmp_path, error=past_max("transfer_error_lsb") * LSB)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] > limits()["transfer_error_lsb"]["max"]


def test_transfer_error_just_inside_limit(tmp_path, capsys):
    traces.write_run(tmp_path, error=-0.99 * limits()["transfer_error_lsb"]["max"] * LSB)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] <= limits()["transfer_error_lsb"]["max"]


@pytest.mark.parametrize("low, high", [(0.05, -0.08), (-0.08, 0.05)])
def test_transfer_error_takes_largest_magnitude(tmp_path, capsys, low, high):
    def error(drive):
        return low * LSB * (drive < traces.I_MAX / 4) + high * LSB * (drive >= traces.I_MAX / 4)

    traces.write_run(tmp_path, error=error)
    assert figures(tmp_path, capsys)["transfer_error_lsb"] == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_fold_error_sign_and_size(tmp_path, capsys, sense):
    shift = sense * past_max("fold_error_abs_lsb")
    traces.write_run(tmp_path, fold_shift=shift * LSB)
    values = figures(tmp_path, capsys)
    assert values["fold_error_lsb"] == pytest.approx(shift, rel=1e-3)
    assert values["fold_error_abs_lsb"] > limits()["fold_error_abs_lsb"]["max"]


@pytest.mark.parametrize("sense", [1, -1])
def test_bit_offset_just_past_limit(tmp_path, capsys, sense):
    shift = sense * past_max("bit_offset_abs_lsb", 0.05)
    traces.write_run(tmp_path, bit_shift=shift * LSB)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_lsb"] == pytest.approx(shift, abs=0.01)
    assert values["bit_offset_abs_lsb"] > limits()["bit_offset_abs_lsb"]["max"]


@pytest.mark.parametrize("margins", [(0.049, 0.3), (0.3, 0.049)])
def test_saturation_takes_smallest_device(tmp_path, capsys, margins):
    traces.write_run(tmp_path, margins=margins)
    values = figures(tmp_path, capsys)
    assert values["sat_margin_mv"] == pytest.approx(49)
    assert values["sat_margin_mv"] < limits()["sat_margin_mv"]["min"]
    worst = traces.DEVICES[margins.index(0.049)]
    assert any(worst in note for note in values["_notes"])


@pytest.mark.parametrize(
    "regulators",
    [
        ((0.19, 2.0), (1.0, 2.0)),
        ((1.0, 2.0), (0.19, 2.0)),
        ((1.0, traces.VDD - 0.19), (1.0, 2.0)),
        ((1.0, 2.0), (1.0, traces.VDD - 0.19)),
    ],
)
def test_headroom_takes_nearest_rail(tmp_path, capsys, regulators):
    traces.write_run(tmp_path, regulators=regulators)
    values = figures(tmp_path, capsys)
    assert values["opamp_headroom_mv"] == pytest.approx(190)
    assert values["opamp_headroom_mv"] < limits()["opamp_headroom_mv"]["min"]


def test_supply_just_past_limit(tmp_path, capsys):
    traces.write_run(tmp_path, supply=past_max("supply_ua") * 1e-6)
    assert figures(tmp_path, capsys)["supply_ua"] > limits()["supply_ua"]["max"]


def test_full_step_just_past_settling_limit(tmp_path, capsys):
    late = limits()["settle_ns"]["max"] + 1
    traces.write_run(tmp_path, settle_ns={0: late, 1: 3.0})
    values = figures(tmp_path, capsys)
    assert values["settle_ns"] == pytest.approx(late, abs=0.6)
    assert values["settle_ns"] > limits()["settle_ns"]["max"]


def test_full_step_just_inside_settling_limit(tmp_path, capsys):
    traces.write_run(tmp_path, settle_ns={0: limits()["settle_ns"]["max"] - 1})
    assert figures(tmp_path, capsys)["settle_ns"] <= limits()["settle_ns"]["max"]


@pytest.mark.parametrize("slow, other", [(2, 4), (4, 2)])
def test_fold_steps_take_the_slowest(tmp_path, capsys, slow, other):
    traces.write_run(tmp_path, settle_ns={slow: 30.0, other: 10.0})
    values = figures(tmp_path, capsys)
    assert values["settle_fold_ns"] == pytest.approx(30, abs=0.6)
    assert values["settle_ns"] < 10


def test_fold_steps_follow_a_shifted_fold(tmp_path, capsys):
    traces.write_run(tmp_path, fold_shift=0.6 * LSB, settle_ns={2: 12.0})
    values = figures(tmp_path, capsys)
    assert values["settle_fold_ns"] == pytest.approx(12, abs=0.6)


def test_step_that_never_settles_fails_with_a_note(tmp_path, capsys):
    traces.write_run(tmp_path, unsettled=(1,))
    values = figures(tmp_path, capsys)
    assert values["settle_ns"] > limits()["settle_ns"]["max"]
    assert any("did not settle" in note for note in values["_notes"])


def refused(folder, capsys, *extra):
    code = stage_post.main([str(DESIGN), "--run", str(folder), *extra])
    return code == 2, capsys.readouterr().err


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    (tmp_path / "stage_tran.txt").unlink()
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "cannot read" in error


def test_garbled_number_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    edit_line(tmp_path / "stage_dc.txt", 5, lambda line: line.replace("e", "x", 1))
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "not a number" in error


def test_missing_column_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    edit_line(tmp_path / "stage_dc.txt", 0, lambda line: line.replace("supply", "supplied"))
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "lacks the columns" in error


def test_short_file_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / "stage_fine.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "too few" in error


def test_unknown_supply_is_refused(tmp_path, capsys, monkeypatch):
    traces.write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    failed, error = refused(tmp_path, capsys)
    assert failed and "supply is unknown" in error


def test_residue_without_fold_fails_fold_error(tmp_path, capsys):
    traces.write_run(tmp_path, fold_shift=traces.I_MAX)
    values = figures(tmp_path, capsys)
    assert values["fold_error_abs_lsb"] == pytest.approx(32)
    assert any("does not rise and fall" in note for note in values["_notes"])


def test_bit_edge_outside_the_fine_window_comes_from_the_coarse_sweep(tmp_path, capsys):
    traces.write_run(tmp_path, bit_shift=3 * LSB)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_lsb"] == pytest.approx(3, abs=0.1)


def test_bit_that_never_switches_fails(tmp_path, capsys):
    traces.write_run(tmp_path, bit_shift=traces.I_MAX)
    values = figures(tmp_path, capsys)
    assert values["bit_offset_abs_lsb"] == pytest.approx(32)
    assert values["bit_offset_abs_lsb"] > limits()["bit_offset_abs_lsb"]["max"]


def band_edge(net, level, side):
    """Offset of a net that puts it just past (side 1.05) or just inside (0.95) its band at a step's final level."""
    drive = traces.level_drives()[level]
    curve = {"a": traces.node_a, "e": traces.node_e}[net]
    final = curve(drive)
    reach = [curve(drive + sign * LSB / 4) for sign in (-1, 1)]
    low = min(final, *reach) - stage_post.BAND_FLOOR_V
    high = max(final, *reach) + stage_post.BAND_FLOOR_V
    return side * ((high - final) if side > 0 else (final - low))


@pytest.mark.parametrize("net", ["a", "e"])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("step, level", [(1, "zero"), (12, "quarter")])
def test_node_just_past_its_band_does_not_settle(tmp_path, capsys, net, sense, step, level):
    offset = band_edge(net, level, sense) * 1.05
    traces.write_run(tmp_path, node_offset={(net, step): offset})
    values = figures(tmp_path, capsys)
    assert values[f"settle_{net}_ns"] == pytest.approx(stage_bench.STEP_HOLD_US * 1e3)
    assert values["settle_ns"] == pytest.approx(stage_bench.STEP_HOLD_US * 1e3)
    assert any("did not settle" in note and net.upper() in note for note in values["_notes"])


@pytest.mark.parametrize("net", ["a", "e"])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("step, level", [(1, "zero"), (12, "quarter")])
def test_node_just_inside_its_band_settles(tmp_path, capsys, net, sense, step, level):
    offset = band_edge(net, level, sense) * 0.95
    traces.write_run(tmp_path, node_offset={(net, step): offset})
    values = figures(tmp_path, capsys)
    assert values[f"settle_{net}_ns"] < 1
    assert values["settle_ns"] < limits()["settle_ns"]["max"]


def test_band_follows_the_slope_of_the_node():
    drive = np.linspace(0, 1, 11)
    values = 2 * drive
    low, high = stage_post.node_band(drive, values, 0.45, 0.1, 0.005)
    assert (low, high) == pytest.approx((0.695, 1.105))


@pytest.mark.parametrize("net", ["a", "e"])
@pytest.mark.parametrize("slow, other", [(1, 13), (13, 1)])
def test_node_settling_takes_the_slowest_step(tmp_path, capsys, net, slow, other):
    traces.write_run(tmp_path, node_late={(net, slow): 300.0, (net, other): 100.0})
    values = figures(tmp_path, capsys)
    assert values[f"settle_{net}_ns"] == pytest.approx(300, abs=0.6)
    assert values["settle_ns"] == pytest.approx(300, abs=0.6)
    step = f"{stage_bench.STEP_LEVELS[slow]} to {stage_bench.STEP_LEVELS[slow + 1]}"
    assert any(f"slowest step of settle_{net}_ns: {step}" in note for note in values["_notes"])


@pytest.mark.parametrize("net", ["a", "e"])
def test_late_node_beside_the_fold_counts_in_the_fold_figure(tmp_path, capsys, net):
    traces.write_run(tmp_path, node_late={(net, 8): 250.0})
    values = figures(tmp_path, capsys)
    assert values["settle_fold_ns"] == pytest.approx(250, abs=0.6)
    assert values["settle_ns"] < limits()["settle_ns"]["max"]


def test_quarter_steps_count_in_the_full_range_figure():
    kinds = {(before, after): stage_bench.step_kind(before, after)
             for before, after in zip(stage_bench.STEP_LEVELS, stage_bench.STEP_LEVELS[1:])}
    for level in ("quarter", "three_quarters"):
        assert kinds[("zero", level)] == kinds[("top", level)] == "full"
    assert kinds[("top", "below")] == kinds[("below", "zero")] == "fold"


def r_with_dips(dips, gap=0.4):
    """R a gap above E, less dips of depth volts at stage inputs given as shares of I_max."""

    def r(drive):
        values = traces.node_e(drive) + gap
        for share, depth in dips:
            values[np.argmin(np.abs(2 * drive - share * traces.I_MAX))] -= depth
        return values

    return r


@pytest.mark.parametrize("deep, shallow", [(0.6, 0.9), (0.9, 0.6)])
def test_rectifier_pass_takes_the_least_point_above_the_fold(tmp_path, capsys, deep, shallow):
    traces.write_run(tmp_path, dc_nodes={"r": r_with_dips([(deep, 0.15), (shallow, 0.05), (0.3, 0.3)])})
    assert figures(tmp_path, capsys)["rectifier_pass_mv"] == pytest.approx(250)


@pytest.mark.parametrize("side, least", [(-1, 400), (1, 100)])
def test_rectifier_pass_starts_at_the_first_point_above_the_fold(tmp_path, capsys, side, least):
    traces.write_run(tmp_path, dc_nodes={"r": r_with_dips([(0.5 + side / 640, 0.3)])})
    assert figures(tmp_path, capsys)["rectifier_pass_mv"] == pytest.approx(least)


def a_with_dips(dips):
    def a(drive):
        values = traces.node_a(drive)
        for share, level in dips:
            values[np.argmin(np.abs(2 * drive - share * traces.I_MAX))] = level
        return values

    return a


@pytest.mark.parametrize("low, high", [(0.6, 0.95), (0.95, 0.6)])
def test_clamp_floor_takes_the_least_a_over_the_excess_half(tmp_path, capsys, low, high):
    traces.write_run(tmp_path, dc_nodes={"a": a_with_dips([(low, 0.21), (high, 0.33), (0.2, 0.05)])})
    assert figures(tmp_path, capsys)["clamp_floor_mv"] == pytest.approx(210)


@pytest.mark.parametrize("share, least", [(0.5 - 1 / 640, 500), (0.5, 50)])
def test_clamp_floor_starts_at_half_the_range(tmp_path, capsys, share, least):
    traces.write_run(tmp_path, dc_nodes={"a": a_with_dips([(share, 0.05)])})
    assert figures(tmp_path, capsys)["clamp_floor_mv"] == pytest.approx(least, abs=0.5)


def test_clean_trace_gives_the_new_rows(tmp_path, capsys):
    traces.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    assert values["clamp_floor_mv"] == pytest.approx(traces.A_EXCESS[0] * 1e3)
    assert values["rectifier_pass_mv"] == pytest.approx((traces.R_LEVEL - traces.E_LEVELS[1]) * 1e3, rel=1e-6)


@pytest.mark.parametrize("table, column", [("stage_dc.txt", "v(xdut.r)"), ("stage_dc.txt", "v(xdut.a)"),
                                           ("stage_tran.txt", "v(xdut.e)")])
def test_missing_node_column_is_refused(tmp_path, capsys, table, column):
    traces.write_run(tmp_path)
    edit_line(tmp_path / table, 0, lambda line: line.replace(column, "v(xdut.x)"))
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "lacks the columns" in error


@pytest.mark.parametrize("option", [{"points": 640}, {"points": 300}, {"fine_points": 399}])
def test_sweep_stopped_by_a_failing_point_is_refused(tmp_path, capsys, option):
    traces.write_run(tmp_path, **option)
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "failed to converge" in error


def test_sweep_with_a_missing_point_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / "stage_dc.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + lines[102:]) + "\n")
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "not in steps" in error


def test_short_transient_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path, tran_end=(stage_bench.end_time_us() - 0.01) * 1e-6)
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "transient stops" in error


def test_garbled_transient_node_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    edit_line(tmp_path / "stage_tran.txt", 40, lambda line: line + " 1.0")
    failed, error = refused(tmp_path, capsys, "--vdd", "3.3")
    assert failed and "fields" in error


@pytest.fixture(scope="module")
def tracking():
    return load_design(TRACKING)


@pytest.fixture(scope="module")
def tracking_deck(tracking):
    return stage_bench.bench_text(tracking).splitlines()


def element(deck, name):
    return next(line.split() for line in deck if line.split() and line.split()[0] == name)


def test_deck_instantiates_the_named_cell(tracking, tracking_deck):
    assert element(tracking_deck, "xdut")[-1] == "fold6_stage_a"


def test_swept_source_has_no_waveform_and_the_step_starts_at_zero(tracking_deck):
    assert element(tracking_deck, "iin") == ["iin", "vddb", "iinm", "dc", "{i_ped}"]
    step = " ".join(element(tracking_deck, "istep"))
    assert step.startswith("istep vddb iinm dc 0 pwl(0 0 ")
    sweeps = [line for line in tracking_deck if line.startswith("dc ")]
    assert sweeps and all(line.split()[1] == "iin" for line in sweeps)


def test_transient_fallback_is_off_before_the_first_sweep(tracking_deck):
    first_sweep = next(k for k, line in enumerate(tracking_deck) if line.startswith("dc "))
    assert "optran 1 1 1 0 10u 0" in tracking_deck[:first_sweep]


def test_replicas_cover_every_device_that_must_stay_saturated(tracking, tracking_deck):
    replicas = {line.split()[0][3:].upper() for line in tracking_deck if line.startswith("xr_")}
    switching = {"MP5R", "MNCL", "MNCS", "MPCS", "MNI", "MPIB", "MNV1", "MPV1", "MNV2", "MPV2", "MNCA", "MPCW",
                 "MNSEB"}
    names = {device.name for device in tracking["circuit"].DEVICES}
    assert replicas == names - switching
    assert {"MPFN", "MPFNB", "MNSE", "MNSF", "MNSFB"} <= replicas


def test_vcn_diode_gives_the_mirror_drain_level(tracking):
    vcn, vcp_below_vdd = stage_bench.bus_levels(tracking)
    cascode = tracking["devices"]["MNC2"]
    current = (tracking["i_max_ua"] / 4 + tracking["i_ped_ua"]) * 1e-6
    vgs = float(gmid.point("nmos", "tt", 27, cascode["l_um"], current / cascode["w_um"], 0.5).vgs)
    assert vcn - vgs == pytest.approx(MIRROR_DRAIN_V)
    width = float(element(stage_bench.bias_lines(tracking), "xcn")[6][2:-1])
    length = tracking["devices"]["MN2"]["l_um"]
    density = float(gmid.current_density("nmos", "tt", 27, length, vcn))
    assert width * density == pytest.approx(tracking["i_max_ua"] / 2 * 1e-6, rel=1e-3)
    assert 0.5 < vcp_below_vdd < 3.3 - 0.5


def test_load_is_the_next_stage_input(tmp_path, tracking):
    following = json.loads(TRACKING.read_text())
    following["devices"]["MN2"]["w_um"] = following["devices"]["MN12A"]["w_um"] = 77.0
    path = tmp_path / "next.json"
    path.write_text(json.dumps(following))
    design = dict(tracking, next_design=str(path))
    lines = {line.split()[0]: line for line in stage_bench.load_lines(design)}
    assert set(lines) == {"xld", "xldc", "xlda", "xldb", "xldca", "xldcb", "vlw"}
    assert "w=77u" in lines["xld"] and "w=77u" in lines["xlda"]
    assert lines["vlw"].split()[1:3] == ["lw", "0"]
    same = {line.split()[0]: line for line in stage_bench.load_lines(tracking)}
    assert f"w={tracking['devices']['MN2']['w_um']:g}u" in same["xld"]


def test_missing_next_design_is_refused(tracking):
    with pytest.raises(DesignError):
        stage_bench.load_lines(dict(tracking, next_design=str(ROOT / "tests" / "cases" / "stage_fold" / "none.json")))


@pytest.mark.parametrize("first, second", [(0.12, 0.04), (0.04, 0.12)])
def test_least_saturation_margin_is_picked_in_either_order(first, second):
    table = {
        "@n.xr_mn2.nsg13_hv_nmos[vsat]": np.array([0.3, first]),
        "@n.xr_mp2.nsg13_hv_pmos[vsat]": np.array([second, 0.5]),
        "residue": np.array([-1.0, -1.0]),
    }
    name, value = stage_post.least_saturation_margin(table, "test")
    assert name == ("@n.xr_mn2.nsg13_hv_nmos[vsat]" if first < second else "@n.xr_mp2.nsg13_hv_pmos[vsat]")
    assert value == pytest.approx(40.0)


def test_least_saturation_margin_refuses_a_table_without_margins():
    with pytest.raises(stage_post.BenchDataError, match="no saturation margins"):
        stage_post.least_saturation_margin({"residue": np.array([0.1])}, "test")
