import numpy as np
import pytest

from chafold import chain_post, folding
from chafold.chain_bench import DC_TABLE, LOG, TRAN_TABLE
from tests.cases import chain_traces as traces

DESIGN = traces.DESIGN
LSB = traces.LSB


def run(folder, capsys):
    code = chain_post.main([str(folder), "--design", str(DESIGN)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(folder, capsys):
    code, out, err = run(folder, capsys)
    assert code == 0, err
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    values["_notes"] = [line for line in out.splitlines() if line.startswith("note:")]
    return values


def refused(folder, capsys):
    code, out, err = run(folder, capsys)
    assert code != 0
    assert not any(line.startswith("settle_") for line in out.splitlines())
    return err


def test_clean_run(tmp_path, capsys):
    traces.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    _, step = traces.sweep()
    assert values["dc_points"] == 2304
    assert values["gray_agreement"] == 1
    assert values["gray_disagree_points"] == 0
    assert values["t_1_ua"] == pytest.approx(LSB * 1e6, abs=step * 1e6 / 2)
    assert values["t_63_ua"] == pytest.approx(63 * LSB * 1e6, abs=step * 1e6 / 2)
    assert values["level_low_ua"] == pytest.approx(0.5 * LSB * 1e6, rel=1e-5)
    assert values["level_32_ua"] == pytest.approx(32.5 * LSB * 1e6, rel=1e-5)
    assert values["settle_up_ns"] == pytest.approx(traces.BIT_DELAY_NS, abs=0.5)
    assert values["bit_up_stage1_ns"] == pytest.approx(traces.BIT_DELAY_NS, abs=0.5)
    assert values["bit_up_stage3_ns"] == 0
    assert any("chafold.folding" in note for note in values["_notes"])
    assert not any("do not reach" in note or "outside its band" in note for note in values["_notes"])


def test_wall_time_and_cost_per_point(tmp_path, capsys):
    traces.write_run(tmp_path, log={"dc_wall_s": 1152.0, "dc_iterations": 46080})
    values = figures(tmp_path, capsys)
    assert values["dc_wall_s"] == pytest.approx(1152.0)
    assert values["dc_cost_per_point_s"] == pytest.approx(0.5)
    assert values["dc_iterations_per_point"] == pytest.approx(20)
    assert values["tran_wall_s"] == pytest.approx(80.0)
    assert values["tran_points"] == 27201


def test_stepping_is_counted_by_analysis(tmp_path, capsys):
    point = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    hard = [
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Warning: True gmin stepping failed",
        "Note: Starting source stepping",
        "Warning: source stepping failed",
        "Note: Transient op started",
        "Note: Transient op finished successfully",
    ]
    traces.write_run(tmp_path, log={"dc_notes": point * 3 + hard, "tran_notes": point * 2})
    values = figures(tmp_path, capsys)
    assert values["dc_gmin_points"] == 4
    assert values["dc_source_points"] == 1
    assert values["dc_transient_op_points"] == 1
    assert values["tran_gmin_points"] == 2
    assert values["tran_source_points"] == 0


def test_gray_disagreement_counts_points_and_reach(tmp_path, capsys):
    r0, _ = traces.sweep()
    low, high = 10.3 * LSB, 10.6 * LSB
    traces.write_run(tmp_path, dc={"flipped": (4, low, high)})
    values = figures(tmp_path, capsys)
    inside = r0[(r0 >= low) & (r0 <= high)] / LSB
    assert values["gray_disagree_points"] == inside.size
    assert values["gray_agreement"] == pytest.approx(1 - inside.size / r0.size)
    assert values["gray_disagree_reach_lsb"] == pytest.approx(np.minimum(inside - 10, 11 - inside).max())


def test_shifted_transitions(tmp_path, capsys):
    shift = 0.1 * LSB
    traces.write_run(tmp_path, dc={"shift": shift}, tran={"shift": shift})
    values = figures(tmp_path, capsys)
    _, step = traces.sweep()
    assert values["t_1_error_lsb"] == pytest.approx(0.1, abs=step / LSB / 2)
    assert values["t_63_error_lsb"] == pytest.approx(0.1, abs=step / LSB / 2)
    # three points of each transition lie between k LSB and k LSB + shift
    assert values["gray_disagree_points"] == 3 * 63
    assert values["gray_disagree_reach_lsb"] == pytest.approx(2.5 / 32)


def test_ideal_code_falls_back_to_floor(tmp_path, capsys, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("no chain")

    monkeypatch.setattr(folding, "evaluate", broken)
    traces.write_run(tmp_path)
    values = figures(tmp_path, capsys)
    assert values["gray_agreement"] == 1
    assert any("floor(r0/LSB)" in note and "no chain" in note for note in values["_notes"])


@pytest.mark.parametrize("first, second", [(40.0, 90.0), (90.0, 40.0)])
def test_step_settles_with_the_latest_bit(tmp_path, capsys, first, second):
    delays = {("low_32", 1): first, ("low_32", 2): second}
    traces.write_run(tmp_path, tran={"bit_delay_ns": delays})
    values = figures(tmp_path, capsys)
    assert values["settle_low_32_ns"] == pytest.approx(max(first, second), abs=0.5)
    assert values["bit_low_32_stage1_ns"] == pytest.approx(first, abs=0.5)
    assert values["bit_low_32_stage2_ns"] == pytest.approx(second, abs=0.5)


@pytest.mark.parametrize("up, down", [(200.0, 300.0), (300.0, 200.0)])
def test_worst_step_is_the_slowest(tmp_path, capsys, up, down):
    traces.write_run(tmp_path, tran={"bit_delay_ns": {("up", 1): up, ("down", 1): down}})
    values = figures(tmp_path, capsys)
    assert values["settle_worst_ns"] == pytest.approx(max(up, down), abs=0.5)
    slowest = "up" if up > down else "down"
    assert f"note: the slowest step is {slowest}" in values["_notes"]


def test_late_glitch_of_the_last_bit_sets_the_settling(tmp_path, capsys):
    glitch = ("down", 6, 700.0, 70.0, traces.VDD)
    traces.write_run(tmp_path, tran={"glitches": [glitch]})
    values = figures(tmp_path, capsys)
    assert values["settle_down_ns"] == pytest.approx(770.0, abs=0.5)
    assert values["bit_down_stage6_ns"] == pytest.approx(770.0, abs=0.5)
    assert values["bit_down_stage1_ns"] == pytest.approx(traces.BIT_DELAY_NS, abs=0.5)


@pytest.mark.parametrize("volts, counted", [(traces.VDD / 2 + 0.01, True), (traces.VDD / 2 - 0.01, False)])
def test_glitch_counts_once_past_half_supply(tmp_path, capsys, volts, counted):
    traces.write_run(tmp_path, tran={"glitches": [("high_31", 5, 400.0, 10.0, volts)]})
    values = figures(tmp_path, capsys)
    if counted:
        assert values["bit_high_31_stage5_ns"] == pytest.approx(410.0, abs=0.5)
        assert values["settle_high_31_ns"] == pytest.approx(410.0, abs=0.5)
    else:
        assert values["bit_high_31_stage5_ns"] == 0
        assert values["settle_high_31_ns"] == pytest.approx(traces.BIT_DELAY_NS, abs=0.5)


@pytest.mark.parametrize("stage", [1, 6])
@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_residue_band_scales_with_the_stage(tmp_path, capsys, stage, scale):
    offset = ("31_low", stage, scale * traces.tolerance(stage), 150.0)
    traces.write_run(tmp_path, tran={"offsets": [offset]})
    values = figures(tmp_path, capsys)
    levels = traces.levels()
    moved = abs(traces.residues(levels["c31"]) - traces.residues(levels["low"]))[stage - 1] > traces.tolerance(stage)
    settled = 150.0 if scale > 1 else traces.RESIDUE_DELAY_NS if moved else 0.0
    assert values[f"residue_31_low_stage{stage}_ns"] == pytest.approx(settled, abs=0.5)


def test_bits_that_never_reach_the_code_give_the_hold(tmp_path, capsys):
    traces.write_run(tmp_path, tran={"stuck": [("up", 1)]})
    values = figures(tmp_path, capsys)
    assert values["settle_up_ns"] == pytest.approx(traces.HOLD_NS)
    assert values["bit_up_stage1_ns"] == pytest.approx(traces.HOLD_NS)
    assert values["settle_worst_ns"] == pytest.approx(traces.HOLD_NS)
    assert any("step up do not reach code 63" in note for note in values["_notes"])
    assert any("stage 1 ends the step up" in note for note in values["_notes"])


def test_residue_that_never_enters_its_band_gives_the_hold(tmp_path, capsys):
    offset = ("high_32", 3, 1.5 * traces.tolerance(3), traces.HOLD_NS)
    traces.write_run(tmp_path, tran={"offsets": [offset]})
    values = figures(tmp_path, capsys)
    assert values["residue_high_32_stage3_ns"] == pytest.approx(traces.HOLD_NS)
    assert any("residue of stage 3 ends the step high_32" in note for note in values["_notes"])


def test_hold_that_decodes_to_another_code_is_noted(tmp_path, capsys):
    traces.write_run(tmp_path, dc={"shift": 0.7 * LSB})
    values = figures(tmp_path, capsys)
    assert any("decodes as code 30" in note for note in values["_notes"])


@pytest.mark.parametrize("name", [DC_TABLE, TRAN_TABLE, LOG])
def test_missing_input_is_refused(tmp_path, capsys, name):
    traces.write_run(tmp_path)
    (tmp_path / name).unlink()
    assert "cannot read" in refused(tmp_path, capsys)


@pytest.mark.parametrize("name", [DC_TABLE, TRAN_TABLE])
def test_garbled_number_is_refused(tmp_path, capsys, name):
    traces.write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in refused(tmp_path, capsys)


@pytest.mark.parametrize("name", [DC_TABLE, TRAN_TABLE])
def test_cut_row_is_refused(tmp_path, capsys, name):
    traces.write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert "fields" in refused(tmp_path, capsys)


def test_missing_column_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / TRAN_TABLE
    path.write_text(path.read_text().replace("i(vout4)", "i(vmeter4)", 1))
    assert "i(vout4)" in refused(tmp_path, capsys)


def test_restarts_of_the_sweep_are_counted_and_placed(tmp_path, capsys):
    stops = (traces.I_PED + 1.2549e-6, traces.I_PED + 11.2549e-6)
    traces.write_run(tmp_path, log={"stops": stops})
    values = figures(tmp_path, capsys)
    assert values["dc_restarts"] == 2
    assert "note: the sweep stopped and started again at r0 of 1.2549, 11.2549 uA" in values["_notes"]


def test_points_passed_over_are_counted_and_named(tmp_path, capsys):
    r0, _ = traces.sweep()
    traces.write_run(tmp_path, dc={"missing": [800, 801]}, log={"skips": traces.I_PED + r0[[800, 801]]})
    values = figures(tmp_path, capsys)
    assert values["dc_unsolved_points"] == 2
    assert values["dc_points"] == 2302
    note = next(note for note in values["_notes"] if "no operating point" in note)
    named = [float(word) for word in note.split(" of ")[1].split(" uA")[0].split(", ")]
    assert named == pytest.approx(r0[[800, 801]] * 1e6, abs=1e-3)


def test_point_missing_without_a_word_in_the_log_is_refused(tmp_path, capsys):
    r0, _ = traces.sweep()
    traces.write_run(tmp_path, dc={"missing": [800, 801]}, log={"skips": [traces.I_PED + r0[800]]})
    assert "lacks 1 of the 2304" in refused(tmp_path, capsys)


@pytest.mark.parametrize("index", [0, 2303])
def test_end_point_missing_is_refused(tmp_path, capsys, index):
    traces.write_run(tmp_path, dc={"missing": [index]})
    assert "lacks 1 of the 2304" in refused(tmp_path, capsys)


def test_short_sweep_is_refused_with_the_stops(tmp_path, capsys):
    traces.write_run(tmp_path, dc={"rows": 640}, log={"stops": [traces.I_PED + 5e-6] * 17})
    error = refused(tmp_path, capsys)
    assert "lacks 1664 of the 2304" in error and "stopped the sweep 17 times" in error


def test_sweep_one_point_short_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path, dc={"rows": 2303})
    assert "lacks 1 of the 2304" in refused(tmp_path, capsys)


def test_short_transient_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path, tran={"end_us": 13.0})
    assert "before" in refused(tmp_path, capsys)


@pytest.mark.parametrize("drop", ["dc_end", "tran_start", "Total iterations", "Transient timepoints"])
def test_log_without_a_line_is_refused(tmp_path, capsys, drop):
    traces.write_run(tmp_path, log={"drop": (drop,)})
    refused(tmp_path, capsys)


def test_log_with_clock_lines_out_of_order_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / LOG
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if "dc_start" in line)
    end = next(index for index, line in enumerate(lines) if "dc_end" in line)
    lines[start], lines[end] = lines[end], lines[start]
    path.write_text("\n".join(lines) + "\n")
    assert "order" in refused(tmp_path, capsys)


def test_row_that_is_not_its_sweep_point_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / DC_TABLE
    lines = path.read_text().splitlines()
    fields = lines[1200].split()
    fields[1] = f"{0.15625e-6:.12e}"
    lines[1200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "not their sweep value" in refused(tmp_path, capsys)


@pytest.mark.parametrize("offset, accepted", [(0.09, True), (0.11, False)])
def test_points_may_lie_a_little_off_the_sweep(tmp_path, capsys, offset, accepted):
    traces.write_run(tmp_path)
    path = tmp_path / DC_TABLE
    lines = path.read_text().splitlines()
    _, step = traces.sweep()
    for number in range(1500, len(lines)):
        fields = lines[number].split()
        fields[0] = f"{float(fields[0]) + offset * step:.12e}"
        fields[1] = f"{float(fields[1]) + offset * step:.12e}"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    if accepted:
        assert figures(tmp_path, capsys)["dc_points"] == 2304
    else:
        assert "off the sweep" in refused(tmp_path, capsys)


def test_sweep_that_runs_back_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / DC_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1000:1010]) + "\n")
    assert "does not rise" in refused(tmp_path, capsys)


def test_supply_that_moves_is_refused(tmp_path, capsys):
    traces.write_run(tmp_path)
    path = tmp_path / DC_TABLE
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "3.0e+00"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "supply" in refused(tmp_path, capsys)
