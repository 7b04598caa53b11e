"""Folding law of the stage chain, in numpy for numbers and in sympy for weights."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import sympy

# relative errors of the current ratios of one stage
RATIOS = (
    "input_x2",
    "wilson_r",
    "wilson_out",
    "reference",
    "sink_pedestal",
    "excess_pedestal",
    "excess_x2",
    "output_pedestal",
)


@dataclass(frozen=True)
class Chain:
    """Nominal currents of an N-stage chain, in amperes.

    i_max holds each stage's full-scale input current, pedestal the standing
    current that enters each stage with its residue, and excess_pedestal the
    standing current of each excess node. Stage 1 receives r0 + pedestal[0]
    with r0 from 0 to i_max[0]/2.
    """

    i_max: tuple
    pedestal: tuple
    excess_pedestal: tuple

    @classmethod
    def uniform(cls, stages, i_max, pedestal, excess_pedestal=None):
        if excess_pedestal is None:
            excess_pedestal = pedestal / 2
        return cls((i_max,) * stages, (pedestal,) * stages, (excess_pedestal,) * stages)

    @property
    def stages(self):
        return len(self.i_max)

    @property
    def codes(self):
        return 2**self.stages

    @property
    def lsb(self):
        return self.i_max[0] / 2 / self.codes

    def input_gain(self, k):
        previous = self.i_max[k - 1] if k else self.i_max[0]
        return 2 * self.i_max[k] / previous

    def output_pedestal(self, k):
        following = self.pedestal[k + 1] if k + 1 < self.stages else self.pedestal[k]
        return following - self.input_gain(k) * self.pedestal[k] + 2 * self.excess_pedestal[k]


def _error(errors, name, k):
    if errors is None or name not in errors:
        return 0.0
    return np.asarray(errors[name])[..., k]


def stage_currents(chain, k, current, errors=None):
    """Excess and output current of stage k (from 0) for its total input current."""
    gain = chain.input_gain(k) * (1 + _error(errors, "input_x2", k))
    wilson = gain * current
    into_r = wilson * (1 + _error(errors, "wilson_r", k))
    into_out = wilson * (1 + _error(errors, "wilson_out", k))
    sink = chain.i_max[k] / 2 * (1 + _error(errors, "reference", k)) + chain.input_gain(k) * chain.pedestal[k] * (
        1 + _error(errors, "sink_pedestal", k)
    )
    excess = into_r - sink
    drain = np.maximum(excess, 0) + chain.excess_pedestal[k] * (1 + _error(errors, "excess_pedestal", k))
    output = (
        into_out
        - 2 * (1 + _error(errors, "excess_x2", k)) * drain
        + chain.output_pedestal(k) * (1 + _error(errors, "output_pedestal", k))
    )
    return excess, output


def evaluate(chain, r0, errors=None):
    """Bits, Gray code, binary code and residues of the chain for inputs r0.

    errors maps ratio names to arrays whose last axis is the stage; leading
    axes broadcast against r0.
    """
    current = np.asarray(r0, dtype=float) + chain.pedestal[0]
    bits, residues = [], []
    for k in range(chain.stages):
        excess, current = stage_currents(chain, k, current, errors)
        bits.append(excess > 0)
        following = chain.pedestal[k + 1] if k + 1 < chain.stages else chain.pedestal[k]
        residues.append(current - following)
    bits = np.stack(bits, axis=-1)
    return bits, gray_to_binary(bits), np.stack(residues, axis=-1)


def gray_to_binary(bits):
    """Binary code from stage bits (stage 1, the MSB, first on the last axis)."""
    bits = np.asarray(bits, dtype=bool)
    binary = np.logical_xor.accumulate(bits, axis=-1)
    weights = 2 ** np.arange(bits.shape[-1] - 1, -1, -1)
    return (binary * weights).sum(axis=-1)


def ideal_code(chain, r0):
    codes = np.floor(np.asarray(r0, dtype=float) / chain.lsb)
    return np.clip(codes, 0, chain.codes - 1).astype(int)


def toggling_stage(code, stages):
    """Stage (from 0) whose bit changes between code - 1 and code."""
    code = int(code)
    trailing = (code & -code).bit_length() - 1
    return stages - 1 - trailing


@lru_cache(maxsize=None)
def _branches(chain):
    """For each transition, which earlier stages are folded there."""
    transitions = np.arange(1, chain.codes) * chain.lsb
    bits, _, _ = evaluate(chain, transitions)
    folded = bits.copy()
    for index, code in enumerate(range(1, chain.codes)):
        folded[index, toggling_stage(code, chain.stages) :] = False
    return folded


def transitions(chain, errors=None):
    """Transition inputs T_1 to T_(2^N - 1) in amperes of r0.

    The chain is affine in r0 between folds, so each transition is solved on
    the branch that the ideal chain takes there. errors broadcast as in
    evaluate, and the transitions form a new last axis.
    """
    folded = _branches(chain)
    codes = np.arange(1, chain.codes)
    toggles = np.array([toggling_stage(code, chain.stages) for code in codes])

    slope, offset = 1.0, chain.pedestal[0]
    solved = 0.0
    for k in range(chain.stages):
        view = {name: _per_transition(errors, name, k) for name in RATIOS}
        gain = chain.input_gain(k) * (1 + view["input_x2"])
        into_r = gain * (1 + view["wilson_r"])
        into_out = gain * (1 + view["wilson_out"])
        sink = chain.i_max[k] / 2 * (1 + view["reference"]) + chain.input_gain(k) * chain.pedestal[k] * (
            1 + view["sink_pedestal"]
        )
        excess_slope, excess_offset = into_r * slope, into_r * offset - sink
        here = toggles == k
        solved = np.where(here, -excess_offset / excess_slope, solved)
        bend = folded[:, k]
        drain_slope = np.where(bend, excess_slope, 0.0)
        drain_offset = np.where(bend, excess_offset, 0.0) + chain.excess_pedestal[k] * (1 + view["excess_pedestal"])
        mirror = 2 * (1 + view["excess_x2"])
        slope = into_out * slope - mirror * drain_slope
        offset = (
            into_out * offset
            - mirror * drain_offset
            + chain.output_pedestal(k) * (1 + view["output_pedestal"])
        )
    return solved


def _per_transition(errors, name, k):
    return np.asarray(_error(errors, name, k), dtype=float)[..., None]


def linearity(levels):
    """Terminal-based DNL (codes 1 to 2^N - 2) and INL (codes 1 to 2^N - 1) in LSB."""
    levels = np.asarray(levels, dtype=float)
    count = levels.shape[-1]
    lsb = (levels[..., -1] - levels[..., 0]) / (count - 1)
    dnl = np.diff(levels, axis=-1) / lsb[..., None] - 1
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(count)
    return dnl, inl


def search_transitions(chain, errors=None, window_lsb=2.0, iterations=60):
    """Transitions found by bisection on the forward chain, for checking the solver.

    Each transition is looked for within window_lsb of its ideal place, which
    must hold it and no other crossing of the same code.
    """
    codes = np.arange(1, chain.codes)
    low = (codes - window_lsb) * chain.lsb
    high = (codes + window_lsb) * chain.lsb
    shape = np.broadcast_shapes(*(np.shape(_error(errors, name, 0)) for name in RATIOS))
    low = np.broadcast_to(low, shape[:-1] + low.shape if shape else low.shape).copy()
    high = np.broadcast_to(high, low.shape).copy()
    expanded = None if errors is None else {name: np.asarray(value)[..., None, :] for name, value in errors.items()}
    for _ in range(iterations):
        middle = (low + high) / 2
        _, code, _ = evaluate(chain, middle, expanded)
        reached = code >= codes
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return (low + high) / 2


@lru_cache(maxsize=None)
def stage_law():
    """One stage of the folding law in sympy, with its partial derivatives.

    Returns lambdified functions of (current, i_max, pedestal, gain,
    excess_pedestal, output_pedestal) at zero error: the excess and its
    derivative with respect to the input current and to each ratio, and the
    output on the unfolded and the folded branch with the same derivatives.
    """
    current, i_max, pedestal, gain, excess_pedestal, output_pedestal = sympy.symbols(
        "current i_max pedestal gain excess_pedestal output_pedestal"
    )
    e = {name: sympy.Symbol(f"e_{name}") for name in RATIOS}
    wilson = gain * (1 + e["input_x2"]) * current
    sink = i_max / 2 * (1 + e["reference"]) + gain * pedestal * (1 + e["sink_pedestal"])
    excess = wilson * (1 + e["wilson_r"]) - sink
    outputs = []
    for folded in (False, True):
        drain = (excess if folded else 0) + excess_pedestal * (1 + e["excess_pedestal"])
        outputs.append(
            wilson * (1 + e["wilson_out"])
            - 2 * (1 + e["excess_x2"]) * drain
            + output_pedestal * (1 + e["output_pedestal"])
        )

    arguments = (current, i_max, pedestal, gain, excess_pedestal, output_pedestal)
    zero = {symbol: 0 for symbol in e.values()}

    def partials(expression):
        terms = [sympy.diff(expression, current)] + [sympy.diff(expression, e[name]) for name in RATIOS]
        return sympy.lambdify(arguments, [term.subs(zero) for term in terms], "numpy")

    return partials(excess), partials(outputs[0]), partials(outputs[1])


def symbolic_weights(chain):
    """DNL and INL weights of every ratio of every stage, from the law in sympy.

    The stage law's partial derivatives are composed along the chain at each
    ideal transition, and the implicit derivative of the toggling stage's zero
    excess gives the transition's move. Returns dicts of arrays
    dnl[ratio][stage, code] and inl[ratio][stage, code] in LSB per unit of
    relative ratio error, for codes 1 to 2^N - 2 and 1 to 2^N - 1. The
    chain's currents may be arrays, which then add trailing axes.
    """
    moved = transition_moves(chain) / chain.lsb
    count = moved.shape[0]
    slope = (moved[-1] - moved[0]) / (count - 1)
    ramp = np.arange(count).reshape((count,) + (1,) * (moved.ndim - 1))
    dnl_all = np.diff(moved, axis=0) - slope
    inl_all = moved - moved[0] - slope * ramp
    dnl = {name: np.moveaxis(dnl_all[:, r], 0, 1) for r, name in enumerate(RATIOS)}
    inl = {name: np.moveaxis(inl_all[:, r], 0, 1) for r, name in enumerate(RATIOS)}
    return dnl, inl


def transition_moves(chain):
    """Move of each transition per unit of each ratio error, [code, ratio, stage, ...] in amperes."""
    excess_law, unfolded_law, folded_law = stage_law()
    stages = chain.stages
    # the ideal chain folds at the same codes whatever its currents
    folded = _branches(Chain.uniform(stages, 1.0, 0.25))
    codes = np.arange(1, chain.codes)
    ratios = len(RATIOS)
    shape = np.broadcast(*chain.i_max, *chain.pedestal, *chain.excess_pedestal).shape
    moves = np.zeros((codes.size, ratios, stages) + shape)

    for index, code in enumerate(codes):
        toggle = toggling_stage(code, stages)
        current = code * chain.lsb + chain.pedestal[0]
        d_input = np.zeros((1 + ratios * stages,) + shape)
        d_input[0] = 1.0
        for k in range(toggle + 1):
            arguments = (
                current,
                chain.i_max[k],
                chain.pedestal[k],
                chain.input_gain(k),
                chain.excess_pedestal[k],
                chain.output_pedestal(k),
            )
            law = excess_law if k == toggle else folded_law if folded[index, k] else unfolded_law
            partial = [np.broadcast_to(np.asarray(term, dtype=float), shape) for term in law(*arguments)]
            d_next = partial[0] * d_input
            d_next[1 + k :: stages] += np.stack(partial[1:])
            if k == toggle:
                break
            current = _output(chain, k, current, folded[index, k])
            d_input = d_next
        moves[index] = (-d_next[1:] / d_next[0]).reshape((ratios, stages) + shape)
    return moves


def _output(chain, k, current, folded):
    excess = chain.input_gain(k) * current - chain.i_max[k] / 2 - chain.input_gain(k) * chain.pedestal[k]
    drain = (excess if folded else 0.0) + chain.excess_pedestal[k]
    return chain.input_gain(k) * current - 2 * drain + chain.output_pedestal(k)
