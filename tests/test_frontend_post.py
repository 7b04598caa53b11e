import tomllib
from pathlib import Path

import numpy as np
import pytest

from chafold import frontend_post as post
from tests.cases.frontend import traces

ROOT = Path(__file__).resolve().parents[1]
STAGE_DESIGN = ROOT / "designs" / "sized" / "fold6_stage_a.json"
LSB = post.lsb_current(traces.I_MAX)

# rows proposed for the front-end configuration until signoff/frontend.toml holds its own
PROPOSED = {
    "gm_lin.inl_lsb": {"max": 0.1},
    "gm_lin.sat_margin_mv": {"min": 50},
    "gm_step.settle_ns": {"max": 20},
    "ref_copies.copy_error_lsb": {"max": 0.1},
    "startup.startup_settled": {"min": 1},
    "gm_loop.phase_margin_deg": {"min": 45},
    "gm_loop.gain_margin_db": {"min": 10},
}


def limit(figure, side):
    path = ROOT / "signoff" / "frontend.toml"
    if path.exists():
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["figure"] == figure and side in row:
                return row[side]
    return PROPOSED[figure][side]


def run(bench, folder, capsys, *extra):
    code = post.main([bench, str(STAGE_DESIGN), "--run", str(folder), *extra])
    captured = capsys.readouterr()
    values = {"_notes": [line for line in captured.out.splitlines() if line.startswith("note:")]}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, captured.err


def figures(bench, folder, capsys, *extra):
    code, values, error = run(bench, folder, capsys, *extra)
    assert code == 0, error
    return values


def refused(bench, folder, capsys, *extra):
    code, _, error = run(bench, folder, capsys, *extra)
    return code == 2, error


COPIES = ("--copy", str(STAGE_DESIGN), "--copy", str(STAGE_DESIGN), "--copy", str(STAGE_DESIGN))


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def bow(amplitude):
    """An IOUT error that is zero at VREFN and VREFP and peaks at mid-range."""
    return lambda vin: amplitude * np.clip(1 - ((vin - 1.25) / 0.75) ** 2, 0, None)


# gm_lin

def test_ideal_line_gives_the_hand_transconductance(tmp_path, capsys):
    traces.write_lin(tmp_path)
    values = figures("gm_lin", tmp_path, capsys)
    # 1/(2R) with R = 1.5 V / I_max
    assert values["transconductance_us"] == pytest.approx(traces.I_MAX / 3.0 * 1e6, rel=1e-6)
    assert values["full_scale_ua"] == pytest.approx(traces.I_MAX / 2 * 1e6, rel=1e-6)
    for name in ("inl_lsb", "inl_ideal_lsb", "gain_error_lsb", "offset_error_lsb"):
        assert abs(values[name]) < 1e-6, name


def test_inl_just_past_limit(tmp_path, capsys):
    row = limit("gm_lin.inl_lsb", "max")
    traces.write_lin(tmp_path, error=bow(1.01 * row * LSB))
    assert figures("gm_lin", tmp_path, capsys)["inl_lsb"] > row


def test_inl_just_inside_limit(tmp_path, capsys):
    row = limit("gm_lin.inl_lsb", "max")
    traces.write_lin(tmp_path, error=bow(-0.99 * row * LSB))
    assert figures("gm_lin", tmp_path, capsys)["inl_lsb"] <= row


@pytest.mark.parametrize("low, high", [(0.05, -0.08), (-0.08, 0.05)])
def test_inl_takes_the_largest_magnitude(tmp_path, capsys, low, high):
    def error(vin):
        return LSB * (low * ((vin > 0.6) & (vin < 1.2)) + high * ((vin > 1.3) & (vin < 1.9)))

    traces.write_lin(tmp_path, error=error)
    values = figures("gm_lin", tmp_path, capsys)
    assert values["inl_lsb"] == pytest.approx(0.08, rel=1e-6)
    assert values["inl_ideal_lsb"] == pytest.approx(0.08, rel=1e-6)


def test_error_outside_the_reference_range_counts_in_the_range_figure_only(tmp_path, capsys):
    traces.write_lin(tmp_path, error=lambda vin: 0.3 * LSB * (vin < post.VREFN - post.LSB_V))
    values = figures("gm_lin", tmp_path, capsys)
    assert values["inl_lsb"] < 1e-6
    assert values["inl_range_lsb"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("sense", [1, -1])
def test_gain_and_offset_error_sign_and_size(tmp_path, capsys, sense):
    traces.write_lin(tmp_path, gain=1 + sense * 0.01, offset=sense * 0.2 * LSB)
    values = figures("gm_lin", tmp_path, capsys)
    # a 1% gain error moves the full scale by 0.01 x 64 LSB
    assert values["gain_error_lsb"] == pytest.approx(sense * 0.64, rel=1e-6)
    assert values["offset_error_lsb"] == pytest.approx(sense * 0.2, rel=1e-6)
    assert values["gain_error_abs_lsb"] == pytest.approx(0.64, rel=1e-6)
    assert values["inl_lsb"] < 1e-6


@pytest.mark.parametrize("margins", [(0.049, 0.3), (0.3, 0.049)])
def test_saturation_takes_the_smallest_device(tmp_path, capsys, margins):
    traces.write_lin(tmp_path, margins=margins)
    values = figures("gm_lin", tmp_path, capsys)
    assert values["sat_margin_mv"] == pytest.approx(49)
    assert values["sat_margin_mv"] < limit("gm_lin.sat_margin_mv", "min")
    worst = traces.DEVICES[margins.index(0.049)]
    assert any(worst in note for note in values["_notes"])


def test_saturation_just_inside_limit(tmp_path, capsys):
    row = limit("gm_lin.sat_margin_mv", "min")
    traces.write_lin(tmp_path, margins=(0.3, lambda vin: 0.3 - (0.3 - 1.01 * row / 1e3) * (vin > 2.0)))
    assert figures("gm_lin", tmp_path, capsys)["sat_margin_mv"] == pytest.approx(1.01 * row)


@pytest.mark.parametrize("spoil", ["missing", "garbled", "short", "cut", "column", "design"])
def test_bad_gm_lin_data_is_refused(tmp_path, capsys, spoil):
    traces.write_lin(tmp_path, points=2 if spoil == "short" else 1000 if spoil == "cut" else None)
    table = tmp_path / post.LIN_TABLE
    if spoil == "missing":
        table.unlink()
    elif spoil == "garbled":
        edit_line(table, 7, lambda line: line.replace("e", "x", 1))
    elif spoil == "column":
        edit_line(table, 0, lambda line: line.replace("iout", "iin"))
    elif spoil == "design":
        bad = tmp_path / "bad.json"
        bad.write_text('{"i_max_ua": 47.7}\n')
        code = post.main(["gm_lin", str(bad), "--run", str(tmp_path)])
        assert code == 2 and "i_ped_ua" in capsys.readouterr().err
        return
    failed, error = refused("gm_lin", tmp_path, capsys)
    assert failed, spoil
    assert error


def test_supply_is_split_from_the_output(tmp_path, capsys):
    traces.write_lin(tmp_path, supply=80e-6)
    values = figures("gm_lin", tmp_path, capsys)
    # the core draws the supply less IOUT, most at the bottom of the sweep (VREFN - 4 LSB)
    low_iout = traces.I_PED - post.SWEEP_MARGIN_LSB * post.LSB_V * traces.I_MAX / (2 * post.SPAN_V)
    assert values["supply_ua"] == pytest.approx(80, rel=1e-6)
    assert values["supply_core_ua"] == pytest.approx((80e-6 - low_iout) * 1e6, rel=1e-6)
    assert "bias_supply_ua" not in values
    assert any("stand-in bias" in note for note in values["_notes"])


def test_bias_supply_is_reported_when_present(tmp_path, capsys):
    traces.write_lin(tmp_path)
    edit_line(tmp_path / post.LIN_TABLE, 0, lambda line: line.replace(" supply", " bias_supply"))
    failed, error = refused("gm_lin", tmp_path, capsys)
    assert failed and "supply" in error
    traces.write_lin(tmp_path, supply=70e-6, bias_supply=25e-6)
    values = figures("gm_lin", tmp_path, capsys)
    assert values["bias_supply_ua"] == pytest.approx(25, rel=1e-6)
    assert values["supply_ua"] == pytest.approx(70, rel=1e-6)


def test_saturation_columns_are_required(tmp_path, capsys):
    traces.write_lin(tmp_path, margins=())
    failed, error = refused("gm_lin", tmp_path, capsys)
    assert failed and "saturation" in error


# gm_step

def test_clean_steps_settle(tmp_path, capsys):
    traces.write_step(tmp_path, settle_ns=(5.0, 7.0))
    values = figures("gm_step", tmp_path, capsys)
    assert values["settle_up_ns"] == pytest.approx(5.0, abs=0.3)
    assert values["settle_down_ns"] == pytest.approx(7.0, abs=0.3)


def test_settling_just_past_limit(tmp_path, capsys):
    row = limit("gm_step.settle_ns", "max")
    traces.write_step(tmp_path, settle_ns=(row + 1, 5.0))
    assert figures("gm_step", tmp_path, capsys)["settle_ns"] > row


def test_settling_just_inside_limit(tmp_path, capsys):
    row = limit("gm_step.settle_ns", "max")
    traces.write_step(tmp_path, settle_ns=(5.0, row - 1))
    assert figures("gm_step", tmp_path, capsys)["settle_ns"] <= row


@pytest.mark.parametrize("up, down", [(30.0, 10.0), (10.0, 30.0)])
def test_slower_step_is_taken(tmp_path, capsys, up, down):
    traces.write_step(tmp_path, settle_ns=(up, down))
    values = figures("gm_step", tmp_path, capsys)
    assert values["settle_ns"] == pytest.approx(30.0, abs=0.3)
    slower = "up" if up > down else "down"
    assert any(f"slower step: {slower}" in note for note in values["_notes"])


def test_band_is_half_an_input_lsb(tmp_path, capsys):
    traces.write_step(tmp_path, final_offset=1.01 * post.settle_band(traces.I_MAX))
    values = figures("gm_step", tmp_path, capsys)
    assert values["settle_ns"] == pytest.approx(post.STEP_HOLD_US * 1e3)
    traces.write_step(tmp_path, final_offset=0.99 * post.settle_band(traces.I_MAX))
    assert figures("gm_step", tmp_path, capsys)["settle_ns"] < 10
    # I_max/256 in IOUT is half of stage 1's LSB of I_max/64 after its x2 input mirror
    assert 2 * post.settle_band(traces.I_MAX) == pytest.approx(traces.I_MAX / 64 / 2)


def test_step_that_never_settles_fails_with_a_note(tmp_path, capsys):
    traces.write_step(tmp_path, unsettled=(1,))
    values = figures("gm_step", tmp_path, capsys)
    assert values["settle_down_ns"] == pytest.approx(post.STEP_HOLD_US * 1e3)
    assert values["settle_ns"] > limit("gm_step.settle_ns", "max")
    assert any("did not settle" in note for note in values["_notes"])


@pytest.mark.parametrize("spoil", ["missing", "garbled", "short", "dc"])
def test_bad_gm_step_data_is_refused(tmp_path, capsys, spoil):
    traces.write_step(tmp_path, tran_end=3e-6 if spoil == "short" else None)
    if spoil == "missing":
        (tmp_path / post.STEP_TRAN_TABLE).unlink()
    elif spoil == "garbled":
        edit_line(tmp_path / post.STEP_TRAN_TABLE, 40, lambda line: line.replace("e", "x", 1))
    elif spoil == "dc":
        path = tmp_path / post.STEP_DC_TABLE
        path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    failed, error = refused("gm_step", tmp_path, capsys)
    assert failed and error


# ref_copies

def test_copies_that_match_the_full_scale_have_no_error(tmp_path, capsys):
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0))
    values = figures("ref_copies", tmp_path, capsys, *COPIES)
    assert values["copy_error_pct"] < 1e-6
    assert values["copy_error_lsb"] < 1e-6


def test_copies_track_the_full_scale_over_the_resistor_corners(tmp_path, capsys):
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), full_scale={"res_wcs": 0.9, "res_bcs": 1.1})
    values = figures("ref_copies", tmp_path, capsys, *COPIES)
    assert values["copy_error_pct"] < 1e-6
    assert values["full_scale_res_wcs_ua"] == pytest.approx(0.9 * traces.I_MAX / 2 * 1e6, rel=1e-6)


def test_copy_error_just_past_limit(tmp_path, capsys):
    row = limit("ref_copies.copy_error_lsb", "max")
    # a stage 1 copy moves the MSB transition by 32 times its relative error
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), errors={("res_typ", 1): 1.01 * row / 32})
    assert figures("ref_copies", tmp_path, capsys, *COPIES)["copy_error_lsb"] > row


def test_copy_error_just_inside_limit(tmp_path, capsys):
    row = limit("ref_copies.copy_error_lsb", "max")
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), errors={("res_bcs", 2): -0.99 * row / 16})
    assert figures("ref_copies", tmp_path, capsys, *COPIES)["copy_error_lsb"] <= row


@pytest.mark.parametrize("first, second", [(0.002, -0.004), (-0.004, 0.002)])
def test_worst_copy_is_picked_in_either_order(tmp_path, capsys, first, second):
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), errors={("res_wcs", 1): first, ("res_bcs", 3): second})
    values = figures("ref_copies", tmp_path, capsys, *COPIES)
    assert values["copy_error_pct"] == pytest.approx(0.4, rel=1e-6)
    # IREF1 weighs 32 and IREF3 weighs 8
    expected = max(abs(first) * 32, abs(second) * 8)
    assert values["copy_error_lsb"] == pytest.approx(expected, rel=1e-6)
    assert values["copy1_res_wcs_pct"] == pytest.approx(100 * first, rel=1e-6)


def test_reference_supply_is_split_into_copies_and_core(tmp_path, capsys):
    traces.write_copies(tmp_path, scales=(1.0, 0.5, 0.25), core=30e-6)
    values = figures("ref_copies", tmp_path, capsys, *COPIES)
    copies = (1.0 + 0.5 + 0.25) * traces.I_MAX / 2
    assert values["ref_copies_res_typ_ua"] == pytest.approx(copies * 1e6, rel=1e-6)
    assert values["ref_core_res_typ_ua"] == pytest.approx(30, rel=1e-6)
    assert values["ref_supply_res_typ_ua"] == pytest.approx((copies + 30e-6) * 1e6, rel=1e-6)


def test_reference_supply_below_its_copies_fails(tmp_path, capsys):
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), core=-1e-6)
    failed, error = refused("ref_copies", tmp_path, capsys, *COPIES)
    assert failed and "no more than its copies" in error


@pytest.mark.parametrize("spoil", ["corner", "column", "garbled", "short", "no_copy", "supply"])
def test_bad_ref_copies_data_is_refused(tmp_path, capsys, spoil):
    traces.write_copies(tmp_path, scales=(1.0, 1.0, 1.0), points=2 if spoil == "short" else 3)
    extra = COPIES
    if spoil == "corner":
        (tmp_path / post.copies_table("res_bcs")).unlink()
    elif spoil == "column":
        extra = COPIES + ("--copy", str(STAGE_DESIGN))
    elif spoil == "garbled":
        edit_line(tmp_path / post.copies_table("res_wcs"), 2, lambda line: line.replace("e", "x", 1))
    elif spoil == "no_copy":
        extra = ()
    elif spoil == "supply":
        edit_line(tmp_path / post.copies_table("res_typ"), 0, lambda line: line.replace("ref_supply", "ref_other"))
    failed, error = refused("ref_copies", tmp_path, capsys, *extra)
    assert failed and error


# startup

def test_clean_start_up(tmp_path, capsys):
    traces.write_startup(tmp_path)
    values = figures("startup", tmp_path, capsys)
    assert values["startup_settled"] == 1
    assert values["startup_us"] == pytest.approx(1.2, abs=0.01)
    assert values["startup_after_ramp_us"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("vbn, vcp", [(3.0, 2.0), (2.0, 3.0)])
def test_slowest_signal_is_taken(tmp_path, capsys, vbn, vcp):
    traces.write_startup(tmp_path, start_us={"v(vbn)": vbn, "v(vcp)": vcp})
    values = figures("startup", tmp_path, capsys)
    assert values["startup_us"] == pytest.approx(3.0, abs=0.01)
    assert values["startup_vbn_us"] == pytest.approx(vbn, abs=0.01)
    slowest = "v(vbn)" if vbn > vcp else "v(vcp)"
    assert any(f"slowest to start: {slowest}" in note for note in values["_notes"])


def test_signal_that_never_arrives_fails(tmp_path, capsys):
    traces.write_startup(tmp_path, never=("iout",))
    values = figures("startup", tmp_path, capsys)
    assert values["startup_settled"] < limit("startup.startup_settled", "min")
    assert values["startup_us"] == pytest.approx(post.WINDOW_US)
    assert any("iout is not within" in note for note in values["_notes"])


@pytest.mark.parametrize("share, settled", [(1.01 * post.STARTUP_SHARE, 0), (0.99 * post.STARTUP_SHARE, 1)])
def test_start_up_band_edges(tmp_path, capsys, share, settled):
    traces.write_startup(tmp_path, end_share={"v(vcn)": share})
    assert figures("startup", tmp_path, capsys)["startup_settled"] == settled


@pytest.mark.parametrize("spoil", ["short", "column", "garbled", "missing", "dc_range"])
def test_bad_start_up_data_is_refused(tmp_path, capsys, spoil):
    traces.write_startup(tmp_path, tran_end=10e-6 if spoil == "short" else None)
    if spoil == "column":
        edit_line(tmp_path / post.STARTUP_TRAN_TABLE, 0, lambda line: line.replace("v(vbp)", "v(vbx)"))
    elif spoil == "garbled":
        edit_line(tmp_path / post.STARTUP_TRAN_TABLE, 30, lambda line: line.replace("e", "x", 1))
    elif spoil == "missing":
        (tmp_path / post.STARTUP_DC_TABLE).unlink()
    elif spoil == "dc_range":
        path = tmp_path / post.STARTUP_DC_TABLE
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[4:]) + "\n")
        traces._write(path, ["v-sweep", "iout", *traces.BUSES],
                      [np.array([1.26, 1.27, 1.28]), *(np.ones(3) for _ in range(5))])
    failed, error = refused("startup", tmp_path, capsys)
    assert failed and error
