import numpy as np
import pytest

from chafold import sizing
from chafold.design import load_design
from chafold.settling import Device, buffered_settle, diode_settle
from tests.cases import first_cut_runs as measured

FACTOR = 2.0
SETTLING_FACTOR = 1.4


@pytest.fixture(scope="module")
def kitdata():
    return sizing.read_kit()


@pytest.fixture(scope="module")
def design():
    return load_design(sizing.ROOT / "designs" / "fold_stage.json")


@pytest.fixture(scope="module")
def first_cut(design, kitdata):
    return sizing.predictions(design, kitdata)


@pytest.fixture(scope="module")
def pedestal_20(design, kitdata):
    return sizing.predictions(design, kitdata, pedestal_ua=20.0)


def within(model, simulation, factor):
    ratio = model / simulation
    return 1 / factor <= ratio <= factor


def test_fold_sigma_follows_ten_seeds(first_cut):
    assert within(first_cut["fold_sigma_lsb"], measured.FOLD_SIGMA_LSB, FACTOR)


@pytest.mark.xfail(strict=True, reason="model 0.0024 LSB against 0.0010 LSB: four terms of about 0.004 LSB cancel")
def test_systematic_fold_error_follows_stage_fold(first_cut):
    assert within(first_cut["fold_error_lsb"], measured.STAGE_FOLD[10.0]["fold_error_lsb"], FACTOR)


def test_systematic_fold_error_has_the_measured_sign(first_cut, pedestal_20):
    assert first_cut["fold_error_lsb"] > 0
    assert pedestal_20["fold_error_lsb"] > first_cut["fold_error_lsb"]


def test_supply_follows_stage_fold(first_cut, pedestal_20):
    assert within(first_cut["supply_ua"], measured.STAGE_FOLD[10.0]["supply_ua"], FACTOR)
    assert within(pedestal_20["supply_ua"], measured.STAGE_FOLD[20.0]["supply_ua"], FACTOR)


def test_saturation_margin_follows_stage_fold(first_cut):
    assert within(first_cut["sat_margin_mv"], measured.STAGE_FOLD[10.0]["sat_margin_mv"], FACTOR)


@pytest.mark.parametrize("node, key", [("E", "tau_e_ns"), ("IIN", "tau_iin_ns")])
def test_node_time_constant_follows_stage_nodes(first_cut, node, key):
    assert within(first_cut[key], measured.NODES[node]["tau_ns"], FACTOR)


@pytest.mark.xfail(strict=True, reason="model 287 ns against 204.75 ns, a factor of 1.402")
def test_full_range_settling_of_first_cut_within_factor(first_cut):
    assert within(first_cut["settle_ns"], measured.STAGE_FOLD[10.0]["settle_ns"], SETTLING_FACTOR)


def test_full_range_settling_of_pedestal_variant_within_factor(pedestal_20):
    assert within(pedestal_20["settle_ns"], measured.STAGE_FOLD[20.0]["settle_ns"], SETTLING_FACTOR)


@pytest.mark.parametrize("pedestal", [10.0, 20.0])
def test_fold_settling_within_factor(design, kitdata, pedestal, first_cut, pedestal_20):
    model = first_cut if pedestal == 10.0 else pedestal_20
    assert within(model["settle_fold_ns"], measured.STAGE_FOLD[pedestal]["settle_fold_ns"], SETTLING_FACTOR)


def test_settling_falls_with_the_pedestal_as_measured(first_cut, pedestal_20):
    assert pedestal_20["settle_ns"] < first_cut["settle_ns"]
    assert measured.STAGE_FOLD[20.0]["settle_ns"] < measured.STAGE_FOLD[10.0]["settle_ns"]


def mirror_device():
    return Device("nmos", "tt", 27, 20.0, 10.0, 20e-6)


def test_plain_mirror_settling_follows_bench():
    device = mirror_device()
    tolerance = 0.3125e-6 / 2
    up, _ = diode_settle(measured.MIRROR_PLAIN_PF * 1e-12, device, 10e-6, 30e-6, tolerance)
    down, _ = diode_settle(measured.MIRROR_PLAIN_PF * 1e-12, device, 30e-6, 10e-6, tolerance)
    assert within(up * 1e9, measured.MIRROR["plain"][0], FACTOR)
    assert within(down * 1e9, measured.MIRROR["plain"][1], FACTOR)


@pytest.mark.parametrize("case", [(10.0, 1.0), (20.0, 1.0), (40.0, 1.0), (40.0, 0.5), (80.0, 0.5)])
def test_buffered_mirror_settling_follows_bench(case):
    current_ua, input_pf = case
    device = mirror_device()
    follower = Device("nmos", "tt", 27, 10.0, 0.5, current_ua * 1e-6, 0.5)
    gate = measured.MIRROR_GATE_PF * 1e-12
    node = (input_pf + measured.MIRROR_INPUT_PF) * 1e-12
    tolerance = 0.3125e-6 / 2
    up, _ = buffered_settle(gate, node, device, follower, current_ua * 1e-6, 10e-6, 30e-6, tolerance)
    down, _ = buffered_settle(gate, node, device, follower, current_ua * 1e-6, 30e-6, 10e-6, tolerance)
    assert within(up * 1e9, measured.MIRROR[case][0], FACTOR)
    assert within(down * 1e9, measured.MIRROR[case][1], FACTOR)


def test_chain_model_bounds_the_slowest_step_of_the_probe(first_cut):
    slowest = max(first_cut["chain_ns"].values())
    assert slowest >= measured.CHAIN_SLOWEST_NS
    assert within(slowest, measured.CHAIN_SLOWEST_NS, FACTOR)


def test_chain_model_follows_the_full_scale_step_up(first_cut):
    assert within(first_cut["chain_ns"]["full_up"], measured.CHAIN["full_up"], FACTOR)


@pytest.mark.xfail(strict=True, reason="model 832 ns against 61 ns: the residue dips instead of sweeping when the excess falls")
def test_chain_model_follows_the_full_scale_step_down(first_cut):
    assert within(first_cut["chain_ns"]["full_down"], measured.CHAIN["full_down"], FACTOR)
