"""Mismatch and systematic error budget of the folder chain."""

import numpy as np
from scipy.special import erfc

from chafold import folding

# devices of one stage that set its current ratios, with the weight of each
# device's relative current error in each ratio; a device whose ratio is a
# copy of a bias diode in fold_bias or fold_ref is listed with that diode
DEVICES = (
    ("MN2", "input", {"input_x2": -1.0}),
    ("MN12A", "input_out", {"input_x2": 0.5}),
    ("MN12B", "input_out", {"input_x2": 0.5}),
    ("MP2", "wilson", {"wilson_r": -1.0, "wilson_out": -1.0}),
    ("MP4", "wilson", {"wilson_r": 1.0}),
    ("MP6", "wilson", {"wilson_out": 1.0}),
    ("MNR", "reference", {"reference": -1.0}),
    ("MN4", "reference", {"reference": 1.0}),
    ("ref_copy", "reference", {"reference": 1.0}),
    ("ref_diode", "reference", {"reference": -1.0}),
    ("MNP1", "sink", {"sink_pedestal": 0.5}),
    ("MNP2", "sink", {"sink_pedestal": 0.5}),
    ("vbn_diode", "sink", {"sink_pedestal": -1.0}),
    ("MPE", "source", {"excess_pedestal": 1.0}),
    ("vbp_diode_1", "source", {"excess_pedestal": -0.5}),
    ("vbp_diode_2", "source", {"excess_pedestal": -0.5}),
    ("MN6", "excess", {"excess_x2": -1.0}),
    ("MN7", "excess", {"excess_x2": 0.5}),
    ("MN8", "excess", {"excess_x2": 0.5}),
)

# the fold_ref copy and its diode sit outside the stage, so the stage_fold
# testbench (an ideal IREF) does not see them
OUTSIDE_STAGE = {"ref_copy", "ref_diode"}

GROUP_KIND = {
    "input": "nmos",
    "input_out": "nmos",
    "wilson": "pmos",
    "reference": "nmos",
    "sink": "nmos",
    "source": "pmos",
    "excess": "nmos",
}


def coefficient_matrix(stages, devices=DEVICES):
    """Matrix [stage * device, ratio * stage] mapping device errors to ratio errors."""
    count = len(devices)
    matrix = np.zeros((stages * count, len(folding.RATIOS) * stages))
    for k in range(stages):
        for d, (_, _, weights) in enumerate(devices):
            for name, weight in weights.items():
                matrix[k * count + d, folding.RATIOS.index(name) * stages + k] = weight
    return matrix


def device_variance(gm_id, area_um2, avt_vum, abeta_um):
    """Variance of a device's relative current error at fixed gate voltage."""
    return ((gm_id * avt_vum) ** 2 + abeta_um**2) / area_um2


def code_weights(chain):
    """DNL weights [code, stage * device] from the law, device by device."""
    dnl, _ = folding.symbolic_weights(chain)
    ratio_weights = np.concatenate([dnl[name] for name in folding.RATIOS], axis=0)
    return (coefficient_matrix(chain.stages) @ ratio_weights).T


def dnl_sigma(weights, variances):
    """Sigma of the DNL of each code for device variances [..., stage * device]."""
    return np.sqrt(np.einsum("cd,...d->...c", weights**2, variances))


def union_failure(sigma, systematic, limit):
    """Union bound on the share of dies with abs(DNL) above limit at some code."""
    sigma = np.maximum(sigma, 1e-30)
    above = 0.5 * erfc((limit - systematic) / sigma / np.sqrt(2))
    below = 0.5 * erfc((limit + systematic) / sigma / np.sqrt(2))
    return (above + below).sum(axis=-1)


def monte_carlo(chain, deviations, systematic, limit, draws=20000, seed=1):
    """Share of draws whose largest abs(DNL) exceeds limit, and the DNL of every draw.

    deviations holds one sigma a device [stage * device] and systematic the
    ratio errors {ratio: [stage]} that every draw shares.
    """
    generator = np.random.default_rng(seed)
    matrix = coefficient_matrix(chain.stages)
    device_errors = generator.standard_normal((draws, deviations.size)) * deviations
    ratio_errors = device_errors @ matrix
    errors = {}
    for r, name in enumerate(folding.RATIOS):
        errors[name] = ratio_errors[:, r * chain.stages : (r + 1) * chain.stages] + np.asarray(
            systematic.get(name, np.zeros(chain.stages))
        )
    levels = folding.transitions(chain, errors)
    dnl, _ = folding.linearity(levels)
    worst = np.abs(dnl).max(axis=-1)
    return float(np.mean(worst > limit)), dnl


def systematic_linearity(chain, systematic):
    """DNL and INL of the chain with only the systematic ratio errors."""
    errors = {name: np.asarray(value, dtype=float) for name, value in systematic.items()}
    levels = folding.transitions(chain, errors)
    return folding.linearity(levels)
