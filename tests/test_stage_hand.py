import os
import shutil
import subprocess

import numpy as np
import pytest

from chafold import gmid
from chafold.design import load_design
from chafold.netlist import netlist_text
from chafold.stage_bench import bench_text
from chafold.stage_post import dc_figures, read_table
from tests.test_stage_post import TRACKING

# hand calculation of the stage description at tt 27 C and 3.3 V, from the
# gm/ID tables and the design file of stage 1
CORNER = ("tt", 27)
VDD = 3.3
MIRROR_DRAIN_V = 0.5

# a reference 0.5% high moves the fold by 0.5% of I_max/2, which is 0.16 LSB of I_max/64
REFERENCE_SCALE = 1.005
HAND_REFERENCE_FOLD_SHIFT_LSB = 0.005 * 32

WITHIN = (0.6, 1.4)
DUT_MARGIN = "@n.xdut.xmn12a.nsg13_hv_nmos[vsat]"
REPLICA_MARGIN = "@n.xr_mn12a.nsg13_hv_nmos[vsat]"


def ratio_ok(measured, hand):
    return WITHIN[0] < measured / hand < WITHIN[1]


def vgs(kind, size, current, vsb=0.0):
    # the tables hold source-bulk voltages of 0 and 0.5 V only; LE reaches about 0.5 V at full scale
    vsb = min(vsb, 0.5)
    value = float(gmid.point(kind, *CORNER, size["l_um"], current / size["w_um"], vsb).vgs)
    assert np.isfinite(value), f"{size} at {current} A lies outside the gm/ID tables"
    return value


def currents(design):
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    source = design["devices"]["MPE"]
    load = design["devices"]["MPA6"]
    regulator = i_ped / 2 * (load["w_um"] / load["l_um"]) / (source["w_um"] / source["l_um"])
    return i_max, i_ped, regulator


def hand_supply(design):
    """Full scale: three Wilson branches, MPE and MPFNB at P_i/2, MNSF at P_i, MNSE with MPCS at P_i, two regulators."""
    i_max, i_ped, regulator = currents(design)
    return 3 * (i_max + 2 * i_ped) + 3 * i_ped + 2 * regulator


def hand_tracking_level(design, excess):
    """R less E: MNCS at P_i/2 and MNSE at the rest of P_i share the source LE."""
    devices = design["devices"]
    _, i_ped, _ = currents(design)
    e = vgs("nmos", devices["MN6"], excess + i_ped / 2)
    follower = vgs("nmos", devices["MNSE"], i_ped / 2)
    level = e - vgs("nmos", devices["MNSE"], i_ped / 2, e - follower)
    return vgs("nmos", devices["MNCS"], i_ped / 2, level) - vgs("nmos", devices["MNSE"], i_ped / 2, level), e


def simulate(folder, reference_scale=1.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = load_design(TRACKING)
    kit = design["kit"]
    init = (kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "stage.spice").write_text(netlist_text(design))
    deck = bench_text(design, transient=False)
    deck = deck.replace("iref vddb iref {i_max/2}", f"iref vddb iref {{{reference_scale}*i_max/2}}")
    deck = deck.replace("wrdata stage_dc.txt", f"wrdata stage_dut.txt {DUT_MARGIN}\nwrdata stage_dc.txt")
    deck = deck.replace("save all ", f"save all {DUT_MARGIN} ")
    lines = deck.split("\n")
    lines[1:1] = [f".lib {kit.corner_lib} mos_tt", ".include stage.spice", f".param vdd={VDD}", ".temp 27"]
    (folder / "stage.sp").write_text("\n".join(lines))
    environment = dict(os.environ, PDK=kit.name)
    run = subprocess.run(
        ["ngspice", "-b", "stage.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600
    )
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    nodes = ["residue", "v(bit)", "supply", "v(xdut.a)", "v(xdut.e)", "v(xdut.r)", "v(xdut.y6)", "v(xdut.y78)"]
    dc_table = read_table(folder / "stage_dc.txt", nodes)
    fine_table = read_table(folder / "stage_fine.txt", ["residue", "v(bit)"])
    figures, _ = dc_figures(dc_table, fine_table, design["i_max_ua"] * 1e-6, design["i_ped_ua"] * 1e-6, VDD)
    return design, folder, dc_table, figures


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stage_tt"))


def test_supply_matches_hand_calculation(typical):
    design, _, _, figures = typical
    assert abs(figures["supply_ua"] * 1e-6 / hand_supply(design) - 1) < 0.1


def test_rectifier_level_matches_hand_calculation(typical):
    design, _, _, figures = typical
    i_max, _, _ = currents(design)
    level, _ = hand_tracking_level(design, i_max / 2)
    assert ratio_ok(figures["rectifier_pass_mv"] * 1e-3, level)


def test_clamp_node_at_full_scale_matches_hand_calculation(typical):
    design, _, table, _ = typical
    i_max, _, _ = currents(design)
    level, e = hand_tracking_level(design, i_max / 2)
    a = e + level - vgs("pmos", design["devices"]["MP5R"], i_max / 2)
    assert ratio_ok(table["v(xdut.a)"][-1], a)


def test_regulator_headroom_matches_hand_calculation(typical):
    design, _, _, figures = typical
    devices = design["devices"]
    _, i_ped, regulator = currents(design)
    x6 = vgs("nmos", devices["MNA6"], regulator)
    y6 = x6 + vgs("nmos", devices["MNC6"], i_ped / 2, x6)
    assert abs(figures["opamp_headroom_mv"] * 1e-3 / min(y6, VDD - y6) - 1) < 0.1


def test_replica_margin_equals_the_device_in_the_stage(typical):
    design, folder, table, _ = typical
    dut = read_table(folder / "stage_dut.txt", [DUT_MARGIN])
    assert np.allclose(dut[DUT_MARGIN.lower()], table[REPLICA_MARGIN.lower()], atol=1e-4)
    i_max, i_ped, _ = currents(design)
    size = design["devices"]["MN12A"]
    point = gmid.point("nmos", *CORNER, size["l_um"], (i_max / 2 + i_ped) / size["w_um"])
    assert ratio_ok(table[REPLICA_MARGIN.lower()][-1], MIRROR_DRAIN_V - float(point.vdsat))


def test_reference_step_moves_fold_and_bit_together(tmp_path):
    _, _, _, figures = simulate(tmp_path, reference_scale=REFERENCE_SCALE)
    assert ratio_ok(figures["fold_error_lsb"], HAND_REFERENCE_FOLD_SHIFT_LSB)
    assert abs(figures["bit_offset_lsb"]) < 0.1 * HAND_REFERENCE_FOLD_SHIFT_LSB
