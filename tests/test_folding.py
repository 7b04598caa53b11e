import numpy as np
import pytest

from chafold import folding

UNIFORM = folding.Chain.uniform(6, 40e-6, 10e-6)
TAPERED = folding.Chain((40e-6, 40e-6, 30e-6, 22.5e-6, 22.5e-6, 22.5e-6), (10e-6,) * 6, (5e-6,) * 6)


def gray(code, stages):
    value = code ^ (code >> 1)
    return [bool(value >> (stages - 1 - k) & 1) for k in range(stages)]


@pytest.mark.parametrize("stages", [4, 6])
def test_code_centres_give_every_code(stages):
    chain = folding.Chain.uniform(stages, 40e-6, 10e-6)
    centres = (np.arange(chain.codes) + 0.5) * chain.lsb
    _, code, _ = folding.evaluate(chain, centres)
    assert code.tolist() == list(range(chain.codes))


def test_stage_bits_at_code_centres_are_the_gray_code():
    chain = folding.Chain.uniform(4, 40e-6, 10e-6)
    centres = (np.arange(chain.codes) + 0.5) * chain.lsb
    bits, _, _ = folding.evaluate(chain, centres)
    assert bits.tolist() == [gray(code, 4) for code in range(chain.codes)]


@pytest.mark.parametrize(
    "bits, code",
    [
        ([0, 0, 0, 0], 0),
        ([0, 0, 0, 1], 1),
        ([0, 0, 1, 1], 2),
        ([0, 1, 0, 0], 7),
        ([1, 1, 0, 0], 8),
        ([1, 0, 1, 1], 13),
        ([1, 0, 0, 0], 15),
    ],
)
def test_gray_patterns_decode_to_their_codes(bits, code):
    assert folding.gray_to_binary(bits) == code


def test_solved_transitions_match_bisection_for_small_errors():
    rng = np.random.default_rng(11)
    errors = {name: rng.normal(0.0, 0.002, (8, UNIFORM.stages)) for name in folding.RATIOS}
    solved = folding.transitions(UNIFORM, errors)
    searched = folding.search_transitions(UNIFORM, errors)
    assert solved.shape == (8, UNIFORM.codes - 1)
    assert np.abs(solved - searched).max() < 1e-6 * UNIFORM.lsb


def test_solved_transitions_of_the_ideal_chain_sit_on_the_lsb_grid():
    levels = folding.transitions(UNIFORM) / UNIFORM.lsb
    assert levels == pytest.approx(np.arange(1, UNIFORM.codes), abs=1e-9)


def test_draws_as_many_as_transitions_stay_draws():
    chain = folding.Chain.uniform(4, 40e-6, 10e-6)
    rng = np.random.default_rng(3)
    errors = {"reference": rng.normal(0.0, 0.01, (chain.codes - 1, chain.stages))}
    assert folding.transitions(chain, errors).shape == (chain.codes - 1, chain.codes - 1)


@pytest.mark.parametrize("chain", [UNIFORM, TAPERED], ids=["uniform", "tapered"])
def test_symbolic_weights_match_finite_differences(chain):
    dnl_weights, inl_weights = folding.symbolic_weights(chain)
    largest_dnl = max(np.abs(dnl_weights[name]).max() for name in folding.RATIOS)
    largest_inl = max(np.abs(inl_weights[name]).max() for name in folding.RATIOS)
    step = 1e-4
    for name in folding.RATIOS:
        for k in range(chain.stages):
            moved = np.zeros(chain.stages)
            moved[k] = step
            dnl_up, inl_up = folding.linearity(folding.transitions(chain, {name: moved}))
            dnl_down, inl_down = folding.linearity(folding.transitions(chain, {name: -moved}))
            dnl_slope = (dnl_up - dnl_down) / (2 * step)
            inl_slope = (inl_up - inl_down) / (2 * step)
            assert np.abs(dnl_slope - dnl_weights[name][k]).max() < 0.05 * largest_dnl, (name, k)
            assert np.abs(inl_slope - inl_weights[name][k]).max() < 0.05 * largest_inl, (name, k)


@pytest.mark.parametrize("stage", [0, 1], ids=["stage1", "stage2"])
def test_one_percent_reference_error_moves_the_msb_codes_by_a_third_lsb(stage):
    error = np.zeros(UNIFORM.stages)
    error[stage] = 0.01
    dnl, _ = folding.linearity(folding.transitions(UNIFORM, {"reference": error}))
    # code k is dnl[k - 1] wide
    for code in (31, 32):
        assert 0.25 <= abs(dnl[code - 1]) <= 0.35, code
