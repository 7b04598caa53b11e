import math
from types import SimpleNamespace

import pytest

from chafold import frontend_sizing, sizing
from chafold.design import load_design
from chafold.kit import KitError, get_kit
from tests.test_stage_post import ROOT

SIZED = ROOT / "designs" / "sized"

# gm_lin and ref_copies at tt on the 6-bit design files (build/frontend_oa2, runs
# g_gm_lin_tt and g_ref_copies_tt): IOUT at VIN = 1.25 V into stage 1, and IREF1 at res_typ
MEASURED_IOUT_UA = 17.951
MEASURED_COPY_UA = 23.909

# gm_loop at tt on the same files (run g_gm_loop_tt): crossover in MHz and phase margin in degrees
MEASURED_OA1 = {("gm", "vrefn"): (0.547, 78.09), ("gm", "mid"): (1.762, 63.02), ("gm", "vrefp"): (2.224, 57.28),
                ("ref", "vrefp"): (1.769, 56.83)}
MEASURED_FOLLOWER_MHZ = {"gm": (56.63, 135.63), "ref": (126.81, 126.81)}
MEASURED_OA2_MHZ = {"gm": 3.509, "ref": 11.385}


@pytest.fixture(scope="module")
def sized():
    designs = {c: load_design(SIZED / f"fold6_stage_{c}.json") for c in "abc"}
    kit = get_kit("ihp-sg13g2")
    kitdata = sizing.read_kit()
    gm, ref, figures = frontend_sizing.size_frontend(designs, kit, kitdata, 0.5, 6, 6)
    return SimpleNamespace(designs=designs, kit=kit, kitdata=kitdata, gm=gm, ref=ref, figures=figures)


def test_resistor_length_by_hand(sized):
    # 1.5 V / 47.7318 uA, less two heads of 35 ohm um / 0.5 um, over 260 ohm per square of
    # 0.5 um widened by 6 nm in the subcircuit and 6 nm more on the model card
    resistance = 1.5 / 47.7318e-6
    assert resistance == pytest.approx(31426, abs=1)
    assert sized.gm["RX"]["l_um"] == pytest.approx((resistance - 140) * 0.512 / 260, abs=0.002)


def test_resistor_value_against_ngspice(sized):
    # ngspice operating points of rppd at res_typ, 27 C, 1 V across (build/frontend_loops/rppd)
    rppd = frontend_sizing.read_rppd(sized.kit)
    for length, width, simulated in ((60.887, 0.5, 31059.24), (10.0, 0.5, 5218.19), (60.0, 1.0, 15485.05)):
        value = frontend_sizing.resistor_value(length, width, 260.0, rppd)
        assert value == pytest.approx(simulated, rel=0.002)


def test_resistor_below_the_heads_is_refused(sized):
    rppd = frontend_sizing.read_rppd(sized.kit)
    with pytest.raises(frontend_sizing.FrontendError):
        frontend_sizing.resistor_length(139.0, 0.5, 260.0, rppd)
    assert frontend_sizing.resistor_length(141.0, 0.5, 260.0, rppd) > 0


def test_unit_sigma_is_the_stage_reference_copy(sized):
    # MN4 of class a: sigma^2 = ((gm/ID A_VT)^2 + A_beta^2) / (W L) at gm/ID near 12
    by_hand = math.sqrt(((12.03 * 0.007) ** 2 + 0.005**2) / (295.289 * 9.047))
    assert sized.figures["unit_sigma"] == pytest.approx(by_hand, rel=0.01)
    assert sized.figures["sigmas"]["gain_rest"] > sized.figures["unit_sigma"]


def test_unit_area_meets_its_sigma(sized):
    unit = sized.gm["MPP1"]
    variance = sizing.unit_variance("pmos", sized.figures["unit"]["gm_id"], sized.kitdata.mismatch)
    sigma = math.sqrt(variance / (unit["w_um"] * unit["l_um"]))
    assert sigma == pytest.approx(sized.figures["unit_sigma"], rel=0.01)


def test_pass_unit_is_the_least_gm_id_that_stays_saturated(sized):
    unit = sized.figures["unit"]
    assert min(unit["pass_margin_v"], unit["cascode_margin_v"]) >= sizing.SAT_MARGIN_V
    # one step lower in gm/ID has a larger VDSAT and misses the margin
    lower = unit["gm_id"] - 0.05
    steps = frontend_sizing.UNIT_GM_IDS
    frontend_sizing.UNIT_GM_IDS = steps[steps <= lower + 1e-9][-1:]
    try:
        loads = frontend_sizing._loads(sized.designs["a"], 6)
        with pytest.raises(frontend_sizing.FrontendError, match="saturated"):
            frontend_sizing.size_unit(sized.designs["a"], sized.kitdata, sized.figures["unit_sigma"], loads)
    finally:
        frontend_sizing.UNIT_GM_IDS = steps


def test_gm_pass_is_two_units_and_copy_one(sized):
    assert sized.gm["MPP1"] == sized.gm["MPP2"] == sized.gm["MPK"] == sized.ref["MPP"]


def test_copy_widths_follow_the_stage_full_scale(sized):
    a = sized.designs["a"]["i_max_ua"]
    for k, stage_class in enumerate(sizing.stage_classes(6), start=1):
        ratio = sized.designs[stage_class]["i_max_ua"] / a
        width = sized.ref[f"MPC{k}"]["w_um"]
        assert width / sized.ref["MPP"]["w_um"] == pytest.approx(ratio, abs=5e-4)
        assert abs(sized.figures["copy_errors"][k]) < 5e-4


def test_bias_units_are_the_stage_devices(sized):
    stage = sized.designs["a"]["devices"]
    for name in ("MNS1", "MNS2", "MNO", "MNA1T"):
        assert sized.gm[name] == stage["MNP1"]
    for name in ("MPY1", "MPO1", "MPA1T1", "MPA2T2"):
        assert sized.gm[name] == stage["MPE"]


def test_operating_point_against_hand(sized):
    # (VIN - VREFN) / 2R + P_i at VIN = 1.25 V, and I_max/2 of the replica
    iout = (1.25 - 0.5) / (2 * sized.figures["resistance_ohm"]) + 5.9091e-6
    assert MEASURED_IOUT_UA == pytest.approx(iout * 1e6, rel=0.03)
    assert MEASURED_COPY_UA == pytest.approx(47.7318 / 2, rel=0.03)


def test_follower_loop_meets_the_phase_rule(sized):
    for cell in ("gm", "ref"):
        loop = sized.figures["loops"][cell]["follower"]
        assert max(loop["crossover_hz"]) <= math.tan(math.radians(30)) * loop["second_pole_hz"] * (1 + 1e-9)


def test_oa2_crosses_over_a_tenth_of_the_follower_loop(sized):
    for cell in ("gm", "ref"):
        loops = sized.figures["loops"][cell]
        assert loops["oa2"]["crossover_hz"] == pytest.approx(
            min(loops["follower"]["crossover_hz"]) / frontend_sizing.OA2_SPREAD, rel=1e-9)


def test_follower_loop_by_hand():
    # R takes 1/R of the current at Y against the follower's 120 uS: share 0.7904, second pole 241.6 MHz,
    # 60 degrees put the crossover at 139.5 MHz, so YA needs 0.7904 * 300 uS / (2 pi 139.5 MHz)
    loop = frontend_sizing.follower_loop([100e-6, 300e-6], 120e-6, 31426.0, 100e-15, 10e-15)
    assert loop["share"] == pytest.approx(0.7904, rel=1e-3)
    assert loop["second_pole_hz"] == pytest.approx(241.6e6, rel=1e-3)
    assert loop["ya_f"] == pytest.approx(270.5e-15, rel=2e-3)
    assert loop["crossover_hz"] == pytest.approx((139.5e6 / 3, 139.5e6), rel=2e-3)
    swapped = frontend_sizing.follower_loop([300e-6, 100e-6], 120e-6, 31426.0, 100e-15, 10e-15)
    assert swapped == loop


def test_shunt_is_the_highest_gm_id_that_leaves_the_follower_headroom(sized):
    shunt = sized.figures["loops"]["gm"]["follower"]["shunt"]
    assert shunt["headroom_v"] >= frontend_sizing.FOLLOWER_HEADROOM_V
    higher = frontend_sizing._at_gm_id("nmos", shunt["gm_id"] + 0.25, shunt["full_a"], frontend_sizing.Y_L_UM)
    vgs = float(frontend_sizing._point("nmos", frontend_sizing.TYPICAL, frontend_sizing.Y_L_UM,
                                       shunt["least_a"] / higher["w_um"]).vgs)
    assert vgs - frontend_sizing.VREFN_V - shunt["follower_vdsat_v"] < frontend_sizing.FOLLOWER_HEADROOM_V


def test_shunt_without_headroom_is_refused():
    with pytest.raises(frontend_sizing.FrontendError, match="MNY"):
        frontend_sizing.size_shunt(0.5, 10e-6, 60e-6)


def test_mos_cap_past_the_tables_takes_their_top_bias():
    top = frontend_sizing._mos_cap("pmos", 400e-15, 9.0)
    assert top["w_um"] == pytest.approx(frontend_sizing._mos_cap("pmos", 400e-15, 4.0)["w_um"], rel=0.01)
    assert top["w_um"] < frontend_sizing._mos_cap("pmos", 400e-15)["w_um"]
    with pytest.raises(frontend_sizing.FrontendError, match="bias"):
        frontend_sizing._mos_cap("pmos", 400e-15, 0.0)


def test_loop_models_against_gm_loop(sized):
    # the models keep the loops' shape within a few degrees; their crossovers run 10% to 45% high
    # because the MOS capacitors on GP and GY hold more than the tables give at their bias
    for (cell, point), (crossover_mhz, margin) in MEASURED_OA1.items():
        model = sized.figures["loops"][cell]["oa1"]["points"][point]
        assert 0.6 < crossover_mhz * 1e6 / model["crossover_hz"] < 1.0
        assert margin == pytest.approx(model["phase_margin_deg"], abs=3.0)
    for cell, measured in MEASURED_FOLLOWER_MHZ.items():
        for value, model in zip(measured, sized.figures["loops"][cell]["follower"]["crossover_hz"]):
            assert 0.7 < value * 1e6 / model < 1.3
    for cell, value in MEASURED_OA2_MHZ.items():
        assert 0.6 < value * 1e6 / sized.figures["loops"][cell]["oa2"]["crossover_hz"] < 1.0


def test_oa1_least_margin_is_the_model_target(sized):
    for cell in ("gm", "ref"):
        margins = [point["phase_margin_deg"] for point in sized.figures["loops"][cell]["oa1"]["points"].values()]
        assert min(margins) == pytest.approx(frontend_sizing.OA1_PHASE_MARGIN_DEG, abs=0.01)


def test_oa1_crossover_by_hand(sized):
    # one pole at GP: fc = (gm_n + gm_p) gm_pass R / (2 pi C_GP), before the mirror poles take their share
    oa1 = sized.figures["loops"]["gm"]["oa1"]
    point = {"gm_n_s": 25e-6, "gm_p_s": 25e-6, "gm_pass_s": 200e-6, "resistance": 31426.0, "x_f": 1e-18,
             "poles_hz": {"LP1": 1e15, "LN1": 1e15, "LM1": 1e15}}
    crossover, margin = frontend_sizing.phase_margin(lambda f: frontend_sizing.oa1_response(f, point, 20e-12))
    assert crossover == pytest.approx(50e-6 * 200e-6 * 31426 / (2 * math.pi * 20e-12), rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    assert oa1["points"]["mid"]["crossover_hz"] < min(oa1["mirror_poles_hz"].values())


def test_oa1_poles_cost_phase_in_both_orders(sized):
    base = {"gm_n_s": 25e-6, "gm_p_s": 25e-6, "gm_pass_s": 200e-6, "resistance": 31426.0, "x_f": 1e-18}
    slow_lp = dict(base, poles_hz={"LP1": 4e6, "LN1": 40e6, "LM1": 40e6})
    slow_ln = dict(base, poles_hz={"LP1": 40e6, "LN1": 4e6, "LM1": 40e6})
    margins = [frontend_sizing.phase_margin(lambda f, p=p: frontend_sizing.oa1_response(f, p, 20e-12))[1]
               for p in (slow_lp, slow_ln)]
    assert max(margins) < 85
    extra = frontend_sizing.oa1_compensation([slow_lp, slow_ln], 20e-12, 80.0)
    assert extra > 0
    assert frontend_sizing.oa1_compensation([slow_ln, slow_lp], 20e-12, 80.0) == pytest.approx(extra, rel=1e-6)


def test_loop_without_unity_crossing_is_refused():
    with pytest.raises(frontend_sizing.FrontendError, match="unity"):
        frontend_sizing.phase_margin(lambda f: 0.5 + 0j)


def test_rppd_card_without_xw_is_refused(tmp_path):
    (tmp_path / "resistors_mod.lib").write_text(
        ".subckt rppd 1 2 bn\n.param w=0.5e-6\n+weff=w+0.006e-6\n+rzspec=35e-6\n+cax=90e-18\n+cpx=25e-18\n"
        ".model res_rppd r3_cmc\n+rsh=260\n.ends rppd\n")
    with pytest.raises(KitError, match="xw"):
        frontend_sizing.read_rppd(SimpleNamespace(ngspice_models=tmp_path))


def test_garbled_rppd_library_is_refused(tmp_path, sized):
    (tmp_path / "resistors_mod.lib").write_text(".subckt rppd 1 2 bn\n.param w=0.5e-6\n.ends rppd\n")
    with pytest.raises(KitError, match="weff"):
        frontend_sizing.read_rppd(SimpleNamespace(ngspice_models=tmp_path))


def test_missing_rppd_library_is_refused(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        frontend_sizing.read_rppd(SimpleNamespace(ngspice_models=tmp_path))


def test_committed_files_match_the_generator(sized):
    import json

    for cell, devices in (("gm", sized.gm), ("ref", sized.ref)):
        committed = json.loads((SIZED / f"fold6_{cell}.json").read_text())
        assert committed["devices"] == devices
