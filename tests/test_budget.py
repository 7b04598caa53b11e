import numpy as np
import pytest
from scipy.stats import norm

from chafold import budget, folding
from chafold.kit import get_kit, read_mismatch

CHAIN = folding.Chain.uniform(6, 40e-6, 10e-6)
DEVIATIONS = np.full(CHAIN.stages * len(budget.DEVICES), 0.0025)


def test_union_failure_of_one_code_is_the_gaussian_tail_share():
    sigma, systematic, limit = 0.2, 0.1, 0.5
    expected = norm.sf((limit - systematic) / sigma) + norm.cdf((-limit - systematic) / sigma)
    assert budget.union_failure(np.array([sigma]), systematic, limit) == pytest.approx(expected, rel=1e-9)


def test_union_failure_sums_every_code():
    sigma = np.array([0.15, 0.3, 0.22])
    systematic = np.array([0.05, -0.1, 0.0])
    single = [budget.union_failure(sigma[[c]], systematic[[c]], 0.5) for c in range(3)]
    assert budget.union_failure(sigma, systematic, 0.5) == pytest.approx(sum(single), rel=1e-12)


@pytest.fixture(scope="module")
def draws():
    _, dnl = budget.monte_carlo(CHAIN, DEVIATIONS, {}, 0.75, draws=20000, seed=1)
    return dnl


def test_analytic_msb_sigma_matches_monte_carlo(draws):
    sigma = budget.dnl_sigma(budget.code_weights(CHAIN), DEVIATIONS**2)
    # codes 31 and 32
    msb = [30, 31]
    assert draws[:, msb].std(axis=0) == pytest.approx(sigma[msb], rel=0.05)


def test_monte_carlo_failure_share_falls_as_the_limit_rises():
    limits = (0.3, 0.5, 0.75, 1.0)
    shares = [budget.monte_carlo(CHAIN, DEVIATIONS, {}, limit, draws=4000, seed=1)[0] for limit in limits]
    assert all(later < earlier for earlier, later in zip(shares, shares[1:]))


def test_monte_carlo_with_as_many_draws_as_transitions_keeps_one_row_a_draw():
    chain = folding.Chain.uniform(4, 40e-6, 10e-6)
    deviations = np.full(chain.stages * len(budget.DEVICES), 0.01)
    _, dnl = budget.monte_carlo(chain, deviations, {}, 0.75, draws=chain.codes - 1, seed=1)
    assert dnl.shape == (chain.codes - 1, chain.codes - 2)


def test_device_variance_of_the_kit_nmos_matches_the_hand_figure():
    mismatch = read_mismatch(get_kit("ihp-sg13g2"))
    variance = budget.device_variance(5.0, 200.0, mismatch.nmos_avt_vum, mismatch.nmos_abeta_um)
    # (5 x 7 mV um)^2 + (0.5 % um)^2 over 200 um2, a sigma of 0.25 %
    assert variance == pytest.approx(6.25e-6, rel=1e-6)
