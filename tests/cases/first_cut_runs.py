"""Figures of the first-cut stage (designs/fold_stage.json) measured on its extracted layout at tt.

stage_fold: `signoff sim signoff/stage.toml stage_fold --corner tt`. The
20 uA pedestal variant is the same deck written by chafold.stage_bench from
a copy of the design file with i_ped_ua = 20, run with ngspice on the same
extracted netlist and read by chafold.stage_post. The fold sigma is the ten
seeds of `signoff sim signoff/stage.toml stage_fold --corner tt --samples
10`. Node figures come from benches/stage_nodes.sp (other signal nodes held
at AC ground for C, the low-frequency conductance for G) and the mirror
figures from benches/buffered_mirror.sp, outputs straight into 1.65 V.
"""

STAGE_FOLD = {
    10.0: {
        "supply_ua": 205.063,
        "sat_margin_mv": 76.94,
        "fold_error_lsb": 0.00100,
        "settle_ns": 204.75,
        "settle_fold_ns": 222.25,
        "steps_ns": {
            "zero_top": 149.2,
            "top_zero": 204.8,
            "zero_above": 133.3,
            "zero_below": 105.3,
            "top_above": 222.3,
            "top_below": 172.8,
        },
    },
    20.0: {
        "supply_ua": 290.104,
        "sat_margin_mv": -3.36,
        "fold_error_lsb": 0.00686,
        "settle_ns": 155.75,
        "settle_fold_ns": 181.75,
        "steps_ns": {
            "zero_top": 131.2,
            "top_zero": 155.7,
            "zero_above": 181.8,
            "zero_below": 83.8,
            "top_above": 169.3,
            "top_below": 104.3,
        },
    },
}

FOLD_SIGMA_LSB = 0.22

NODES = {
    "E": {"c_pf": 2.09, "g_us": 34.14, "tau_ns": 61.2},
    "IIN": {"c_pf": 1.966, "g_us": 58.24, "tau_ns": 33.8},
}

# up and down settling in ns of the x2 mirror of three 20/10 um devices, 10 to 30 uA
MIRROR = {
    "plain": (83.0, 119.3),
    (10.0, 1.0): (90.7, 157.2),
    (20.0, 1.0): (72.2, 80.8),
    (40.0, 1.0): (48.5, 35.0),
    (40.0, 0.5): (55.9, 61.5),
    (80.0, 0.5): (36.5, 35.2),
}
MIRROR_GATE_PF = 1.883
MIRROR_INPUT_PF = 0.027
MIRROR_PLAIN_PF = 1.657

# benches/chain_probe.sp on six copies of the extracted first-cut stage at tt,
# read by chafold.chain_post: time to the last bit crossing, in ns
CHAIN = {
    "full_up": 375.4,
    "full_down": 61.2,
    "stage1_below_from_low": 370.8,
    "stage1_above_from_low": 408.9,
    "stage1_below_from_high": 438.0,
    "stage1_above_from_high": 510.2,
}
CHAIN_SLOWEST_NS = 510.2
