import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from chafold import gmid, sizer, sizing
from chafold.design import load_design
from chafold.kit import KitError, get_kit

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SIGNOFF = sizing.ROOT / "signoff"
FIRST_CUT = sizing.ROOT / "designs" / "fold_stage.json"
KIT = get_kit("ihp-sg13g2")

# name, limit and sense of every row kind that evaluate writes, at the signoff 6-bit limits
ROW_KINDS = {
    "yield": (0.005, "max"),
    "dnl_systematic": (0.5, "max"),
    "inl_systematic": (0.5, "max"),
    "settling": (80.0, "max"),
    "supply": (1.8, "max"),
    "sat_margin": (0.05, "min"),
    "resistor_gain": (1.0, "max"),
}


def evaluation(rows, area=1000.0):
    return sizing.Evaluation({}, "plain", np.asarray(area, float), rows, {}, {})


@pytest.fixture(scope="module")
def first_cut():
    design = load_design(FIRST_CUT)
    knobs = {name: np.array([value]) for name, value in sizing.first_cut_knobs(design).items()}
    geometry = sizing.first_cut_geometry(design, 6)
    spec = sizing.read_spec(6)
    return sizing.evaluate(knobs, "plain", spec, sizing.read_kit(), geometry=geometry, inside_only=True)


# limits files

@pytest.mark.parametrize("bits", [4, 5, 6, 7])
def test_signoff_limits_give_the_chain_budgets(bits):
    spec = sizing.read_spec(bits)
    assert (spec.bits, spec.dnl_lsb, spec.inl_lsb, spec.mc_lsb) == (bits, 0.5, 0.5, 0.75)
    assert spec.settling_ns == pytest.approx(0.8 * 100)
    assert spec.supply_ma == pytest.approx(2.0 - 0.2)


@pytest.mark.parametrize("bits, budgets", [(4, 6), (5, 6), (6, 6), (7, 7)])
def test_budgets_come_from_the_six_bit_file_below_six_bits(bits, budgets):
    spec = sizing.read_spec(bits)
    assert spec.sources["budgets"] == str(SIGNOFF / f"fold{budgets}.limits.toml")


def test_four_bit_chain_takes_the_budgets_of_the_six_bit_file_beside_it():
    spec = sizing.read_spec(4, CASES / "feasible")
    assert spec.settling_ns == pytest.approx(0.8 * 1000)


@pytest.mark.parametrize(
    "bits, folder, message",
    [
        (5, "feasible", r"cannot read limits file .*fold5\.limits\.toml"),
        (4, "no_budgets", r"cannot read limits file .*fold6\.limits\.toml"),
        (6, "garbled", r"fold6\.limits\.toml is not valid TOML"),
        (6, "no_dnl", r"fold6\.limits\.toml: no dnl row with a max"),
        (6, "no_mc", r"fold6\.limits\.toml: a corner lacks the parameter dnl_mc_lsb"),
    ],
    ids=["missing_own", "missing_budgets", "garbled", "no_dnl", "no_mc"],
)
def test_bad_limits_are_refused(bits, folder, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_spec(bits, CASES / folder)


def test_budgets_without_a_supply_row_are_refused():
    with pytest.raises(sizing.SizingError, match="supply"):
        sizing.read_spec(6, CASES / "no_supply")


def test_budgets_with_a_settling_limit_in_text_are_refused():
    with pytest.raises(sizing.SizingError, match="settling"):
        sizing.read_spec(6, CASES / "text_settling")


# kit

def kit_copy(tmp_path, old=None, new=None):
    text = (KIT.ngspice_models / "cornerRES.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "cornerRES.lib").write_text(text)
    return SimpleNamespace(ngspice_models=tmp_path)


def test_typical_sheet_resistance_of_rppd_is_read():
    assert sizing.sheet_resistance(KIT, "res_typ") == 260.0


def test_missing_resistor_section_is_refused(tmp_path):
    kit = kit_copy(tmp_path, ".LIB res_typ\n", ".LIB res_typical\n")
    with pytest.raises(KitError, match="has no section res_typ"):
        sizing.sheet_resistance(kit, "res_typ")


def test_garbled_sheet_resistance_is_refused(tmp_path):
    kit = kit_copy(tmp_path, "rsh_rppd  = 260.0", "rsh_rppd  = 26o.0")
    with pytest.raises(KitError, match=r"rsh_rppd = '26o\.0' is not a number"):
        sizing.sheet_resistance(kit, "res_typ")


def test_section_without_rppd_is_refused(tmp_path):
    kit = kit_copy(tmp_path, "  .param rsh_rppd  = 260.0\n", "")
    with pytest.raises(KitError, match="section res_typ does not set rsh_rppd"):
        sizing.sheet_resistance(kit, "res_typ")


def test_missing_resistor_library_is_refused(tmp_path):
    with pytest.raises(KitError, match="cannot read kit library .*cornerRES.lib"):
        sizing.sheet_resistance(SimpleNamespace(ngspice_models=tmp_path), "res_typ")


@pytest.mark.parametrize("value", ["nan", "0", "-260.0"])
def test_sheet_resistance_that_is_not_positive_is_refused(tmp_path, value):
    kit = kit_copy(tmp_path, "rsh_rppd  = 260.0", f"rsh_rppd  = {value}")
    with pytest.raises(KitError):
        sizing.sheet_resistance(kit, "res_typ")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        sizing.read_kit("nokit")


# rows and feasibility

def step_past(limit, sense, inside):
    """A value just inside or just past a limit."""
    toward = -1 if (sense == "max") == inside else 1
    return limit * (1 + toward * 1e-3)


@pytest.mark.parametrize("name", ROW_KINDS)
def test_value_just_inside_the_limit_is_feasible(name):
    limit, sense = ROW_KINDS[name]
    row = sizing.Row(name, "tt", np.array([step_past(limit, sense, True)]), limit, sense, "")
    assert row.slack[0] > 0
    assert evaluation([row]).feasible.tolist() == [True]


@pytest.mark.parametrize("name", ROW_KINDS)
def test_value_just_past_the_limit_is_infeasible(name):
    limit, sense = ROW_KINDS[name]
    row = sizing.Row(name, "tt", np.array([step_past(limit, sense, False)]), limit, sense, "")
    assert row.slack[0] < 0
    assert evaluation([row]).feasible.tolist() == [False]


def test_value_on_the_limit_is_feasible():
    row = sizing.Row("supply", "tt", np.array([1.8]), 1.8, "max", "mA")
    assert evaluation([row]).feasible.tolist() == [True]


def test_undefined_row_is_infeasible():
    row = sizing.Row("settling", "tt", np.array([np.nan]), 80.0, "max", "ns")
    assert evaluation([row]).feasible.tolist() == [False]


def test_undefined_area_is_infeasible():
    row = sizing.Row("supply", "tt", np.array([1.0]), 1.8, "max", "mA")
    assert evaluation([row], area=[np.nan]).feasible.tolist() == [False]


def test_evaluate_writes_every_row_kind_with_its_limit_and_sense(first_cut):
    kinds = {row.name: (row.limit, row.sense) for row in first_cut.rows}
    assert kinds == ROW_KINDS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worst_first", "worst_last"])
def test_worst_row_is_the_least_normalised_slack(order):
    # 5 ns of 80 ns is the smaller share, though the larger slack
    rows = [sizing.Row("settling", "tt", np.array([75.0]), 80.0, "max", "ns"),
            sizing.Row("supply", "tt", np.array([1.5]), 1.8, "max", "mA")]
    rows = [rows[i] for i in order]
    index, slack = evaluation(rows).worst()
    assert rows[index[0]].name == "settling"
    assert slack[0] == pytest.approx(5.0 / 80.0)


def test_worst_row_is_an_undefined_one():
    rows = [sizing.Row("supply", "tt", np.array([1.5]), 1.8, "max", "mA"),
            sizing.Row("settling", "tt", np.array([np.nan]), 80.0, "max", "ns")]
    index, slack = evaluation(rows).worst()
    assert index.tolist() == [1]
    assert slack.tolist() == [-math.inf]


# geometry

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("gm_id, current, area", [(4.0, 40e-6, 50.0), (8.0, 10e-6, 200.0), (12.0, 5e-6, 1000.0)])
def test_area_law_length_gives_the_target_gm_id(kind, gm_id, current, area):
    length = sizing.area_law(kind).length(gm_id, current, area)
    width = area / length
    point = gmid.point(kind, "tt", 27, length, current / width)
    assert point.gm_id == pytest.approx(gm_id, rel=0.02)


@pytest.mark.parametrize("area", [1e-3, 1e6], ids=["below_shortest", "above_longest"])
def test_area_law_is_undefined_outside_the_tabulated_lengths(area):
    assert np.isnan(sizing.area_law("nmos").length(8.0, 10e-6, area))


@pytest.mark.parametrize("figure", [lambda law: law.length(30.0, 10e-6, 200.0), lambda law: law.smallest(30.0, 10e-6)],
                         ids=["length", "smallest"])
def test_area_law_is_undefined_above_the_tabulated_gm_id(figure):
    assert np.isnan(figure(sizing.area_law("nmos")))


def test_layout_factor_turns_the_first_cut_gate_area_into_its_drawn_area():
    geometry = sizing.first_cut_geometry(load_design(FIRST_CUT), 1)
    gates = sizing.gate_area(geometry, ("a",), "plain", inside_only=True)
    assert sizing.layout_factor() * gates == pytest.approx(23088.0, rel=1e-9)


def test_every_group_of_a_four_bit_chain_is_sized():
    # stage 4 is class c alone, and no code weighs its excess and source groups
    chosen = {"gm_id_in": 10.0, "gm_id_n": 10.0, "gm_id_p": 8.0, "i_max_ua": 24.0, "pedestal_ua": 3.0, "taper": 0.8,
              "buffer_ua": 7.0, "rppd_w_um": 0.5}
    knobs = {name: np.array([chosen[name]]) for name in sizer.FREE["buffered"]}
    geometry, _ = sizing.size_geometry(knobs, "buffered", sizing.read_spec(4), sizing.read_kit())
    sizes = [np.asarray(value) for groups in geometry.values() for size in groups.values() for value in size]
    assert all(np.isfinite(value).all() for value in sizes)


# first cut

def test_one_first_cut_stage_draws_its_measured_supply(first_cut):
    model = first_cut.details["model"]
    knobs = first_cut.knobs
    stage = sizing.Stage(0, first_cut.geometry, model, knobs, sizing.CORNERS["tt"], 1.0, "plain")
    assert float(sizing.supply_current([stage])[0]) == pytest.approx(205e-6, rel=0.02)


def test_first_cut_stage_one_fold_sigma_is_near_its_measured_figure(first_cut):
    # ten seeds of stage_fold on the extracted first cut gave 0.22 LSB
    sigma = float(sizing.fold_sigma(first_cut)[0])
    assert 0.22 / 1.5 <= sigma <= 0.22 * 1.5
