"""Stage-chain model of the sizer: geometry, error budget, settling, supply, headroom and area.

Every function takes numpy arrays of knobs and broadcasts over them, so that
the least-area search and the grid evaluate the same constraints.
"""

import math
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from chafold import budget, folding, gmid
from chafold.kit import KitError, get_kit, read_mismatch
from chafold.settling import Device, buffered_settle, cascade, diode_settle, slew

ROOT = Path(__file__).resolve().parent.parent

# binding corners of the specification and the 3.0 V crossings of its operating
# range, as (mos corner, temperature, supply, resistor corner)
CORNERS = {
    "tt": ("tt", 27, 3.3, "res_typ"),
    "ss": ("ss", 85, 3.3, "res_wcs"),
    "ff": ("ff", -40, 3.3, "res_bcs"),
}
CROSSINGS = {
    "ss_cold_3v0": ("ss", -40, 3.0, "res_wcs"),
    "ss_hot_3v0": ("ss", 85, 3.0, "res_wcs"),
    "ff_hot_3v0": ("ff", 85, 3.0, "res_bcs"),
}

# share of the converter's budgets left to the stage chain; the 100 ns settling
# row keeps 20 ns for the transconductor and for margin, and 0.2 mA of the
# supply row goes to fold_gm, fold_ref and fold_bias
SETTLING_SHARE = 0.8
FRONT_END_SUPPLY_MA = 0.2
FAIL_SHARE = 0.005
SAT_MARGIN_V = 0.05
REFERENCE_SPAN_V = 1.5

# drawn first-cut stage, the calibration of the layout factor
FIRST_CUT_AREA_UM2 = 23088.0

# bias of the fixed amplifiers (comparator, regulators, level shifter) unless
# the knobs set amplifier_ua, and the drain level that VCN sets on every NMOS mirror
AMPLIFIER_BIAS_A = 5e-6
AMPLIFIERS = 4
MIRROR_DRAIN_V = 0.5

# wiring capacitance of the signal nodes of the drawn stage, in farads: the sum
# of the capacitors on each net of the extracted first-cut stage (stage_nodes
# testbench report, tt)
WIRING = {"IIN": 0.121e-12, "WIN": 0.083e-12, "VGP": 0.163e-12, "E": 0.147e-12, "A": 0.057e-12, "IOUT": 0.083e-12}

# clamp node A: swing across the fold and drive current each way
CLAMP_SWING_PLAIN_V = 1.7
CLAMP_SWING_FIXED_V = 0.15
# swing of A across the fold with the split drive of the tracking structure
# (stage_fold schematic sweep of the class a stage at tt: 1.21 V to 0.62 V)
CLAMP_SWING_TRACKING_V = 0.6
CLAMP_PULL_DOWN_RATIO = 5.0

# a node settles to this fraction of the half LSB its stage weight allows
RESIDUE_SHARE = 1.0

# level of R above E in the structures whose rectifier trip tracks E: assumed
# for the buffered structure, and for the tracking structure the schematic
# sweep of its class a stage (0.33 V to 0.41 V at full excess over tt, ss, ff
# and the 3.0 V crossings)
TRACKING_LEVEL_V = {"buffered": 0.3, "tracking": 0.37}

COMPENSATION_F = 0.7e-12
# the tracking structure's gate capacitor MPCW on WIN takes this share of the
# Wilson bottom devices' gate area, so that WIN stays the dominant pole of the
# Wilson loop as the devices grow (the first cut's 20/12 um on 3 x 60/5 um is
# 0.27, and the stage_loops testbench found 25 degrees at 0.08 in class a)
COMPENSATION_SHARE = 0.3
COMPENSATION_L_UM = 12.0

# conductance of the Wilson nodes in units of the gm of one bottom device: WIN
# sees the loop through MP2, and the loop holds VGP well below 1/gm of its
# diode (G of 69, 99 and 125 uS at WIN and 300, 444 and 552 uS at VGP at
# r0 = 0, 10 and 20 uA in the stage_nodes testbench on the extracted stage, tt)
WIN_CONDUCTANCE = 0.64
VGP_CONDUCTANCE = 2.8

# chains that the specification holds as stretch targets
STRETCH_BITS = (7,)

KNOBS = {
    "gm_id_in": (3.0, 14.0),
    "gm_id_n": (3.0, 14.0),
    "gm_id_p": (3.0, 12.0),
    "i_max_ua": (10.0, 120.0),
    "pedestal_ua": (2.0, 40.0),
    "taper": (0.5, 1.0),
    "buffer_ua": (5.0, 80.0),
    "rppd_w_um": (0.5, 4.0),
}

# fixed devices of a stage (w, l, ng) that the sizer does not scale
FIXED = {
    "MNCL": (20.0, 1.0, 2),
    "MP5R": (20.0, 1.0, 2),
    "MNSF": (40.0, 1.0, 4),
    "MNSFB": (10.0, 10.0, 1),
    "MNCS": (40.0, 2.0, 4),
    "MPCS": (10.0, 10.0, 1),
    "MNI": (1.0, 1.0, 1),
    "MPI": (2.0, 1.0, 1),
    "MNA6": (40.0, 2.0, 4),
    "MNA78": (40.0, 2.0, 4),
    "MPA6": (10.0, 10.0, 1),
    "MPA78": (10.0, 10.0, 1),
    "MPCW": (20.0, 12.0, 2),
}
# fixed devices of the tracking structure's clamp, amplifier and comparator;
# MPFNB, MPCS and MPIB take the excess pedestal source's length and MNSFB and
# MNSEB the pedestal sink's size, so they run from the bias buses
FIXED_TRACKING = {
    "MP5R": (40.0, 1.0, 4),
    "MNCL": (20.0, 1.0, 2),
    "MPFN": (10.0, 1.0, 1),
    "MNSF": (4.0, 1.0, 1),
    "MNSE": (40.0, 1.0, 4),
    "MNCS": (3.0, 4.0, 1),
    "MNCA": (20.0, 10.0, 2),
    "MNI": (40.0, 1.0, 4),
    "MNV1": (1.0, 1.0, 1),
    "MPV1": (2.0, 1.0, 1),
    "MNV2": (1.0, 1.0, 1),
    "MPV2": (2.0, 1.0, 1),
    "MNA6": (40.0, 2.0, 4),
    "MNA78": (40.0, 2.0, 4),
    "MPA6": (5.0, 20.0, 1),
    "MPA78": (5.0, 20.0, 1),
}
COMPARATOR_BIAS_A = 2e-6
# followers drive the gates of the input mirror (IIN) and of the excess mirror
# (E); the Wilson loop already holds VGP at a low impedance
BUFFERED_NODES = 2
FOLLOWER = (10.0, 0.5, 2)
FOLLOWER_SINK = (10.0, 10.0, 1)
CASCODE_L_UM = 1.0
WILSON_TOP_RATIO = 2.0 / 3.0


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    bits: int
    dnl_lsb: float
    inl_lsb: float
    mc_lsb: float
    settling_ns: float
    supply_ma: float
    fail_share: float = FAIL_SHARE
    sat_margin_v: float = SAT_MARGIN_V
    area_um2: float = math.inf
    sources: dict = field(default_factory=dict)

    def with_limits(self, **changes):
        return replace(self, **changes)


def read_spec(bits, folder=None):
    """Limits for an N-bit chain from the locked limits files.

    The 4- and 5-bit chains carry only the dnl, inl and gray rows, so their
    settling, supply and Monte Carlo budgets are those of the 6-bit chain,
    whose stages they share.
    """
    folder = Path(folder) if folder is not None else ROOT / "signoff"
    own = _limits(folder / f"fold{bits}.limits.toml")
    base = own if "settling" in own["spec"] else _limits(folder / "fold6.limits.toml")
    sources = {"own": str(folder / f"fold{bits}.limits.toml"), "budgets": base["path"]}
    mc = [corner.get("params", {}).get("dnl_mc_lsb") for corner in base["corner"]]
    if not mc or any(value is None for value in mc):
        raise SizingError(f"{base['path']}: a corner lacks the parameter dnl_mc_lsb")
    mc = [_number(value, base["path"], "dnl_mc_lsb") for value in mc]
    for name in ("settling", "supply"):
        if name not in base["spec"] or "max" not in base["spec"][name]:
            raise SizingError(f"limits file {base['path']}: no {name} row with a max")
    area = base["spec"].get("area", {}).get("max")
    return Spec(
        bits=bits,
        dnl_lsb=_number(own["spec"]["dnl"]["max"], own["path"], "dnl max"),
        inl_lsb=_number(own["spec"]["inl"]["max"], own["path"], "inl max"),
        mc_lsb=min(mc),
        settling_ns=_number(base["spec"]["settling"]["max"], base["path"], "settling max") * SETTLING_SHARE,
        supply_ma=_number(base["spec"]["supply"]["max"], base["path"], "supply max") - FRONT_END_SUPPLY_MA,
        area_um2=math.inf if area is None else _number(area, base["path"], "area max"),
        sources=sources,
    )


def _number(value, path, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"limits file {path}: {what} must be a positive number, not {value!r}")
    return float(value)


def _limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise SizingError(f"cannot read limits file {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"limits file {path} is not valid TOML: {err}") from None
    specs = {}
    for row in data.get("spec", []):
        if "name" not in row:
            raise SizingError(f"limits file {path}: a spec row has no name")
        specs[row["name"]] = row
    for name in ("dnl", "inl"):
        if name not in specs or "max" not in specs[name]:
            raise SizingError(f"limits file {path}: no {name} row with a max")
    if not data.get("corner"):
        raise SizingError(f"limits file {path}: no corners")
    return {"path": str(path), "spec": specs, "corner": data["corner"]}


def sheet_resistance(kit, section):
    """Sheet resistance of rppd in ohm from a section of the kit's cornerRES.lib."""
    path = kit.ngspice_models / "cornerRES.lib"
    try:
        text = path.read_text()
    except OSError as err:
        raise KitError(f"cannot read kit library {path}: {err.strerror}") from None
    match = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl", text, re.I | re.M | re.S)
    if not match:
        raise KitError(f"kit library {path} has no section {section}")
    value = re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", match.group(1), re.M)
    if not value:
        raise KitError(f"kit library {path}: section {section} does not set rsh_rppd")
    try:
        sheet = float(value.group(1))
    except ValueError:
        raise KitError(f"kit library {path}: rsh_rppd = {value.group(1)!r} is not a number") from None
    if not math.isfinite(sheet) or sheet <= 0:
        raise KitError(f"kit library {path}: rsh_rppd = {value.group(1)} in section {section} is not a positive number")
    return sheet


@dataclass(frozen=True)
class Kitdata:
    mismatch: object
    sheet: dict


def read_kit(name="ihp-sg13g2"):
    kit = get_kit(name)
    sections = {corner[3] for corner in (*CORNERS.values(), *CROSSINGS.values())}
    return Kitdata(read_mismatch(kit), {section: sheet_resistance(kit, section) for section in sections})


def stage_classes(bits):
    """Stage class of each stage: a for stages 1 and 2, b for 3, c from 4 on."""
    return tuple("a" if k < 2 else "b" if k == 2 else "c" for k in range(bits))


def chain_currents(knobs, bits):
    """Full-scale current of every stage and the interface pedestal, in amperes."""
    i_max = np.asarray(knobs["i_max_ua"], dtype=float) * 1e-6
    taper = np.asarray(knobs["taper"], dtype=float)
    scale = {"a": 1.0, "b": taper, "c": taper**2}
    return [i_max * scale[c] for c in stage_classes(bits)], np.asarray(knobs["pedestal_ua"], dtype=float) * 1e-6



def build_chain(i_max, pedestal):
    """The ideal folding chain of the model; the excess pedestal is half the interface pedestal."""
    stages = len(i_max)
    return folding.Chain(tuple(i_max), (pedestal,) * stages, (pedestal / 2,) * stages)


# matched device groups of a stage: kind, devices in the stage, and the group's
# current at the fold (I_in = I_max/2) as a function of (I_max, I_max of the
# previous stage, pedestal)
GROUPS = {
    "input": ("nmos", 1, lambda i, prior, p: prior / 4 + p),
    "input_out": ("nmos", 2, lambda i, prior, p: (i / prior) * (prior / 4 + p)),
    "wilson": ("pmos", 3, lambda i, prior, p: i / 2 + 2 * i / prior * p),
    "reference": ("nmos", 4, lambda i, prior, p: i / 2 + 0 * p),
    "sink": ("nmos", 3, lambda i, prior, p: i / prior * p),
    "source": ("pmos", 3, lambda i, prior, p: p / 2 + 0 * i),
    "excess": ("nmos", 3, lambda i, prior, p: p / 2 + 0 * i),
}


class _AreaLaw:
    """Length at which a device of a given gm/ID and current has a given gate area.

    At a fixed gm/ID the current density falls with L, so the area per ampere
    L / density rises with L; it is tabulated at tt 27 C on a fine L grid and
    inverted by interpolation.
    """

    def __init__(self, kind):
        table = gmid.load(kind, "tt", 27)
        self.l_um = np.exp(np.linspace(np.log(table.l_um[0]), np.log(table.l_um[-1]), 40))
        log_lengths = np.log(self.l_um)
        lowest = np.interp(log_lengths, table.log_l, table.log_id[0, :, 1])
        highest = np.interp(log_lengths, table.log_l, table.log_id[0, :, -2])
        self.gm_id = np.linspace(2.0, 24.0, 221)
        law = np.full((self.gm_id.size, self.l_um.size), np.nan)
        for j, length in enumerate(self.l_um):
            density = np.exp(np.linspace(lowest[j], highest[j], 200))
            values = gmid.point(kind, "tt", 27, length, density).gm_id
            keep = np.isfinite(values)
            order = np.argsort(values[keep])
            inverse = np.interp(
                self.gm_id, values[keep][order], np.log(density[keep][order]), left=np.nan, right=np.nan
            )
            law[:, j] = np.log(length) - inverse
        self.law = law

    def length(self, gm_id, current, area):
        """L in um (nan where no tabulated length gives that area)."""
        gm_id, current, area = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (gm_id, current, area)))
        position = np.interp(gm_id, self.gm_id, np.arange(self.gm_id.size), left=np.nan, right=np.nan)
        position = np.where(np.isfinite(position), position, 0.0)
        outside = (gm_id < self.gm_id[0]) | (gm_id > self.gm_id[-1]) | ~np.isfinite(gm_id)
        low = np.clip(np.floor(position).astype(int), 0, self.gm_id.size - 2)
        fraction = (position - low)[..., None]
        per_ampere = self.law[low] * (1 - fraction) + self.law[low + 1] * fraction
        target = np.log(area / current)[..., None]
        below = np.where(np.isfinite(per_ampere), per_ampere < target, True)
        index = below.sum(axis=-1)
        index = np.clip(index, 1, self.l_um.size - 1)
        lower = np.take_along_axis(per_ampere, (index - 1)[..., None], -1)[..., 0]
        upper = np.take_along_axis(per_ampere, index[..., None], -1)[..., 0]
        inside = np.isfinite(lower) & np.isfinite(upper) & (lower <= target[..., 0]) & (target[..., 0] <= upper)
        t = (target[..., 0] - lower) / (upper - lower)
        log_l = np.log(self.l_um)
        result = np.exp(log_l[index - 1] + t * (log_l[index] - log_l[index - 1]))
        return np.where(inside & ~outside, result, np.nan)

    def smallest(self, gm_id, current):
        """Area in um2 at the shortest length that reaches gm_id (nan where none does)."""
        gm_id, current = np.broadcast_arrays(np.asarray(gm_id, float), np.asarray(current, float))
        finite = np.isfinite(self.law)
        first = np.where(finite.any(axis=1), np.argmax(finite, axis=1), -1)
        shortest = np.where(first >= 0, self.law[np.arange(self.gm_id.size), np.maximum(first, 0)], np.nan)
        per_ampere = np.interp(gm_id, self.gm_id, shortest, left=np.nan, right=np.nan)
        return np.exp(per_ampere) * current * (1 + 1e-6)


_AREA_LAWS = {}



def area_law(kind):
    if kind not in _AREA_LAWS:
        _AREA_LAWS[kind] = _AreaLaw(kind)
    return _AREA_LAWS[kind]


def group_currents(i_max, pedestal):
    """Fold-state current of every group in every stage, {group: [stage arrays]}."""
    currents = {}
    for name, (_, _, law) in GROUPS.items():
        currents[name] = [law(i_max[k], i_max[k - 1] if k else i_max[0], pedestal) for k in range(len(i_max))]
    return currents


def unit_variance(kind, gm_id, mismatch):
    avt = mismatch.nmos_avt_vum if kind == "nmos" else mismatch.pmos_avt_vum
    abeta = mismatch.nmos_abeta_um if kind == "nmos" else mismatch.pmos_abeta_um
    return budget.device_variance(gm_id, 1.0, avt, abeta)


def levels_to_states(chain_i, pedestal, r0):
    """Ideal input current, excess and output of every stage for inputs r0 (amperes).

    chain_i holds the stage full-scale currents; r0 broadcasts against them.
    Returns lists over stages of arrays.
    """
    current = r0 + pedestal
    inputs, excesses = [], []
    for k, i_max in enumerate(chain_i):
        prior = chain_i[k - 1] if k else chain_i[0]
        gain = 2 * i_max / prior
        inputs.append(current)
        excess = gain * current - i_max / 2 - gain * pedestal
        excesses.append(excess)
        current = gain * current - 2 * (np.maximum(excess, 0) + pedestal / 2) + pedestal * (2 - gain)
    return inputs, excesses


def step_levels(bits):
    """Steps of the settling model in LSB of r0: full scale up and down, then from
    both ends to the centres of the codes beside the first fold of every stage."""
    codes = 2**bits
    low, high = 0.5, codes - 0.5
    steps = [("full_up", low, high), ("full_down", high, low)]
    for stage in range(1, bits + 1):
        fold = 2 ** (bits - stage)
        for side, level in (("below", fold - 0.5), ("above", fold + 0.5)):
            for end, start in (("low", low), ("high", high)):
                if start != level:
                    steps.append((f"stage{stage}_{side}_from_{end}", start, level))
    return steps



def _solve_scale(sigma_unit, systematic, limit, target):
    """Area scale x at which the union bound with sigma_unit / sqrt(x) meets target (nan if none)."""
    systematic = np.broadcast_to(systematic, sigma_unit.shape)
    low = np.full(sigma_unit.shape[:-1], -12.0)
    high = np.full(sigma_unit.shape[:-1], 16.0)
    for _ in range(32):
        middle = (low + high) / 2
        failing = budget.union_failure(sigma_unit / np.exp(middle / 2)[..., None], systematic, limit) > target
        low = np.where(failing, middle, low)
        high = np.where(failing, high, middle)
    reachable = (np.abs(systematic) < limit).all(axis=-1) & (high < 15.9)
    return np.where(reachable, np.exp(high), np.nan)


class Budget:
    """Device-level mismatch bookkeeping of an N-stage chain.

    Device j of stage k is row k * len(DEVICES) + j of the weight arrays; its
    area is the scale times the base area of its (class, group) key, times
    its current ratio to the group's diode for the x2 input outputs.
    """

    def __init__(self, knobs, bits, inside_only=False):
        self.bits = bits
        self.classes = stage_classes(bits)
        self.i_max, self.pedestal = chain_currents(knobs, bits)
        self.chain = build_chain(self.i_max, self.pedestal)
        dnl, inl = folding.symbolic_weights(self.chain)
        matrix = budget.coefficient_matrix(bits)
        self.ratio_dnl = np.concatenate([dnl[name] for name in folding.RATIOS], axis=0)
        self.ratio_inl = np.concatenate([inl[name] for name in folding.RATIOS], axis=0)
        self.dnl = np.einsum("dr,rc...->dc...", matrix, self.ratio_dnl)
        currents = group_currents(self.i_max, self.pedestal)
        self.currents = currents
        self.rows = []
        for k in range(bits):
            c = self.classes[k]
            first = self.classes.index(c)
            for name, group, _ in budget.DEVICES:
                outside = inside_only and name in budget.OUTSIDE_STAGE
                key = (c, "input" if group == "input_out" else group)
                ratio = currents["input_out"][first] / currents["input"][first] if group == "input_out" else 1.0
                self.rows.append((key, group, ratio, outside))
        self.keys = sorted({row[0] for row in self.rows})

    def unit_variances(self, gm_id_of_group, mismatch):
        """Variance per um2 of every device row for gm/ID values {group: array}."""
        rows = []
        for _, group, _, outside in self.rows:
            kind = budget.GROUP_KIND[group]
            value = unit_variance(kind, gm_id_of_group[group], mismatch)
            rows.append(np.zeros_like(value) if outside else value)
        return np.stack(np.broadcast_arrays(*rows))

    def base_areas(self, unit):
        """Lagrange split of unit total variance over the keys, {key: area}."""
        shares, counts = {}, {}
        for key in self.keys:
            members = [j for j, row in enumerate(self.rows) if row[0] == key]
            ratio = np.stack([np.broadcast_to(np.asarray(self.rows[j][2], float), unit.shape[1:]) for j in members])
            contribution = self.dnl[members] ** 2 * (unit[members] / ratio)[:, None]
            shares[key] = contribution.sum(axis=0).max(axis=0)
            counts[key] = ratio.sum(axis=0)
        total = sum(np.sqrt(shares[key] * counts[key]) for key in self.keys)
        # a group that no code weighs keeps a token area here; its device size
        # comes from the shortest length in geometry_from_areas
        return {key: np.maximum(np.sqrt(shares[key] / counts[key]) * total, 1e-9) for key in self.keys}

    def device_areas(self, areas):
        return np.stack(np.broadcast_arrays(*[np.asarray(areas[key] * ratio) for key, _, ratio, _ in self.rows]))

    def sigma(self, unit, areas):
        """Sigma of the DNL of every code, [..., code]."""
        per_device = unit / self.device_areas(areas)
        return np.sqrt(np.einsum("dc...,d...->...c", self.dnl**2, per_device))

    def systematic(self, ratio_errors):
        """First-order DNL and INL [..., code] of ratio errors {ratio: [stage arrays]}."""
        stacked = np.concatenate(
            [np.stack(np.broadcast_arrays(*ratio_errors.get(name, [0.0] * self.bits))) for name in folding.RATIOS]
        )
        dnl = np.einsum("rc...,r...->...c", self.ratio_dnl, stacked)
        inl = np.einsum("rc...,r...->...c", self.ratio_inl, stacked)
        return dnl, inl


def group_gm_id(knobs, group):
    """Target gm/ID of a group at its fold current: the input mirror has its own knob."""
    if group in ("input", "input_out"):
        return np.asarray(knobs["gm_id_in"], float)
    return np.asarray(knobs["gm_id_n" if budget.GROUP_KIND[group] == "nmos" else "gm_id_p"], float)


def geometry_from_areas(knobs, model, areas):
    """Width and length of every matched group of every class, {class: {group: (w, l)}}."""
    result = {}
    for c in sorted(set(model.classes)):
        first = model.classes.index(c)
        groups = {}
        for group in GROUPS:
            if group == "input_out":
                continue
            kind = budget.GROUP_KIND[group]
            current = model.currents[group][first]
            # a group that no code weighs gets the area of its shortest tabulated length
            target = group_gm_id(knobs, group)
            area = np.maximum(areas[c, group], area_law(kind).smallest(target, current))
            length = area_law(kind).length(target, current, area)
            groups[group] = (area / length, length)
        w_in, l_in = groups["input"]
        ratio = model.currents["input_out"][first] / model.currents["input"][first]
        groups["input_out"] = (w_in * ratio, l_in)
        result[c] = groups
    return result


def first_cut_geometry(design, bits):
    """Group sizes of a drawn design file, the same for every class."""
    devices = design["devices"]

    def size(name):
        return (float(devices[name]["w_um"]), float(devices[name]["l_um"]))

    groups = {
        "input": size("MN2"),
        "input_out": size("MN12A"),
        "wilson": size("MP2"),
        "reference": size("MN4"),
        "sink": size("MNP1"),
        "source": size("MPE"),
        "excess": size("MN6"),
    }
    return {c: dict(groups) for c in set(stage_classes(bits))}


_POINTS = {}


def _remembered(kind, corner, temp_c, l_um, id_per_um, vsb=0.0):
    """gmid.point, remembered for the evaluation in progress."""
    density = np.asarray(id_per_um, float)
    length = np.asarray(l_um, float)
    key = (kind, corner, temp_c, vsb, density.shape, density.tobytes(), length.shape, length.tobytes())
    if key not in _POINTS:
        _POINTS[key] = gmid.point(kind, corner, temp_c, length, density, vsb)
    return _POINTS[key]


def _op(kind, corner, w_um, l_um, current, vsb=0.0):
    return _remembered(kind, corner[0], corner[1], l_um, np.asarray(current, float) / w_um, vsb)


def _fixed(name):
    w, l, _ = FIXED[name]
    return w, l


class Stage:
    """Sizes and currents of stage k at one corner, with its node voltages."""

    def __init__(self, k, geometry, model, knobs, corner, scale, structure):
        self.k = k
        self.corner = corner
        self.structure = structure
        c = model.classes[k]
        self.groups = geometry[c]
        self.i_max = model.i_max[k] * scale
        self.prior = (model.i_max[k - 1] if k else model.i_max[0]) * scale
        self.gain = 2 * self.i_max / self.prior
        self.pedestal = model.pedestal
        self.buffer = np.asarray(knobs.get("buffer_ua", 0.0), float) * 1e-6
        self.amplifier = np.asarray(knobs.get("amplifier_ua", AMPLIFIER_BIAS_A * 1e6), float) * 1e-6
        self.vdd = corner[2]

    def size(self, group):
        return self.groups[group]

    def top(self):
        w, _ = self.groups["wilson"]
        return w * WILSON_TOP_RATIO, CASCODE_L_UM

    def vgs(self, kind, size, current, vsb=0.0):
        return _op(kind, self.corner, size[0], size[1], current, vsb).vgs

    def follower_vgs(self):
        if self.structure != "buffered":
            return 0.0
        return self.vgs("nmos", FOLLOWER[:2], self.buffer, 0.5)

    def regulator(self):
        """Size of the regulator amplifier MNA78 and its bias current."""
        if self.structure != "tracking":
            return _fixed("MNA78"), self.amplifier
        w_e, l_e = self.size("source")
        w_a, l_a, _ = FIXED_TRACKING["MPA78"]
        return FIXED_TRACKING["MNA78"][:2], self.pedestal / 2 * (w_a / l_a) / (w_e / l_e)

    def clamp_level(self):
        return self.vgs("nmos", _fixed("MNSF"), self.amplifier, 0.5) + self.vgs("nmos", _fixed("MNCS"), self.amplifier)

    def input_node(self, current):
        return self.vgs("nmos", self.size("input"), current) + self.follower_vgs()

    def wilson_node(self, current):
        """Voltage of WIN for the Wilson branch current."""
        bottom = self.vgs("pmos", self.size("wilson"), current)
        return self.vdd - bottom - self.vgs("pmos", self.top(), current)

    def rectifier_node(self, excess_node):
        if self.structure in TRACKING_LEVEL_V:
            return excess_node + TRACKING_LEVEL_V[self.structure]
        return self.clamp_level()

    def excess_node(self, current):
        # the buffer of E holds its input node at the gate level, so E keeps its voltage
        return self.vgs("nmos", self.size("excess"), current)


def _ratio(point):
    """gds/gm of a cascode, whose drain sits about 1 V above its source.

    The tables give gds at 0.5 V and at 1.5 V; their geometric mean stands
    for the cascode's own drain-source voltage.
    """
    return np.sqrt(point.gds_id * point.gds_id_hi) / point.gm_id


def systematic_errors(stages):
    """Ratio errors {ratio: [stage]} from drain-voltage differences at the fold of each stage."""
    errors = {name: [] for name in folding.RATIOS}
    for index, stage in enumerate(stages):
        corner = stage.corner
        x = stage.prior / 4 + stage.pedestal
        wilson = stage.gain * x
        following = stages[index + 1] if index + 1 < len(stages) else stage
        v_in = stage.input_node(x)
        v_win = stage.wilson_node(wilson)
        v_e = stage.excess_node(stage.pedestal / 2)
        v_r = stage.rectifier_node(v_e)
        v_out = following.input_node(following.prior / 4 + following.pedestal) if following is not stage else v_in

        w_in, l_in = stage.size("input_out")
        mirror = _op("nmos", corner, w_in, l_in, wilson / 2)
        cascode = _op("nmos", corner, w_in, CASCODE_L_UM, wilson / 2, 0.5)
        errors["input_x2"].append((v_win - v_in) * mirror.gds_id * _ratio(cascode))

        bottom = _op("pmos", corner, *stage.size("wilson"), wilson)
        top = _op("pmos", corner, *stage.top(), wilson)
        wilson_factor = 2 * bottom.gds_id * _ratio(top)
        errors["wilson_r"].append((v_win - v_r) * wilson_factor)
        errors["wilson_out"].append((v_win - v_out) * wilson_factor)

        w_r, l_r = stage.size("reference")
        reference = _op("nmos", corner, w_r, l_r, stage.i_max / 2)
        reference_cascode = _op("nmos", corner, w_r, CASCODE_L_UM, stage.i_max / 2, 0.5)
        v_iref = reference.vgs
        errors["reference"].append((v_r - v_iref) * reference.gds_id * _ratio(reference_cascode))

        w_s, l_s = stage.size("sink")
        sink_current = stage.gain * stage.pedestal / 2
        sink = _op("nmos", corner, w_s, l_s, sink_current)
        sink_cascode = _op("nmos", corner, w_s, CASCODE_L_UM, sink_current, 0.5)
        errors["sink_pedestal"].append((v_r - sink.vgs) * sink.gds_id * _ratio(sink_cascode))

        w_e, l_e = stage.size("source")
        source = _op("pmos", corner, w_e, l_e, stage.pedestal / 2)
        source_cascode = _op("pmos", corner, w_e, CASCODE_L_UM, stage.pedestal / 2, 0.5)
        v_bias = stage.vdd - source.vgs - source_cascode.vgs
        errors["excess_pedestal"].append((v_bias - v_e) * source.gds_id * _ratio(source_cascode))

        w_x, l_x = stage.size("excess")
        excess = _op("nmos", corner, w_x, l_x, stage.pedestal / 2)
        excess_cascode = _op("nmos", corner, w_x, CASCODE_L_UM, stage.pedestal / 2, 0.5)
        regulator = _op("nmos", corner, *stage.regulator()[0], stage.regulator()[1])
        errors["excess_x2"].append(
            (v_out - v_e) * excess.gds_id * _ratio(excess_cascode) * _ratio(regulator)
        )
        errors["output_pedestal"].append(np.zeros_like(np.asarray(v_in)))
    return errors


class StageNodes:
    """Capacitance and devices of the signal nodes of one stage at one corner."""

    def __init__(self, stage):
        corner = stage.corner
        name, temp = corner[0], corner[1]
        x = stage.prior / 4 + stage.pedestal
        wilson = stage.gain * x
        w_in, l_in = stage.size("input")
        w_out, _ = stage.size("input_out")
        w_w, l_w = stage.size("wilson")
        w_top, l_top = stage.top()
        w_x, l_x = stage.size("excess")
        w_e, _ = stage.size("source")
        p_in = _op("nmos", corner, w_in, l_in, x)
        p_w = _op("pmos", corner, w_w, l_w, wilson)
        p_top = _op("pmos", corner, w_top, l_top, wilson)
        p_x = _op("nmos", corner, w_x, l_x, stage.pedestal / 2)
        junction_n = p_in.cj_per_um
        junction_p = p_top.cj_per_um

        self.input_gates = p_in.cgg_per_um * (w_in + 2 * w_out)
        self.input_drains = junction_n * (w_in + 2 * w_out) / 2
        self.output_drains = junction_p * w_top + junction_n * 2 * w_x
        if stage.structure == "tracking":
            compensation = COMPENSATION_SHARE * 3 * w_w * p_w.cgg_per_um
        else:
            compensation = COMPENSATION_F
        self.win = p_top.cgg_per_um * 3 * w_top + compensation + junction_n * 2 * w_out + WIRING["WIN"]
        self.vgp = p_w.cgg_per_um * 3 * w_w + WIRING["VGP"]
        self.excess_gates = p_x.cgg_per_um * 3 * w_x
        self.excess_drains = junction_p * (FIXED["MP5R"][0] + w_e) + junction_n * w_x
        clamp = _op("pmos", corner, *_fixed("MP5R"), stage.amplifier).cgg_per_um * FIXED["MP5R"][0]
        clamp = clamp + _op("nmos", corner, *_fixed("MNCL"), stage.amplifier).cgg_per_um * FIXED["MNCL"][0]
        self.clamp = clamp + WIRING["A"]

        self.input_device = Device("nmos", name, temp, w_in, l_in, x, point=_remembered)
        self.win_device = Device("pmos", name, temp, w_w, l_w, wilson, ratio=WIN_CONDUCTANCE, point=_remembered)
        self.wilson_device = Device("pmos", name, temp, w_w, l_w, wilson, ratio=VGP_CONDUCTANCE, point=_remembered)
        self.excess_device = Device("nmos", name, temp, w_x, l_x, stage.pedestal / 2, point=_remembered)
        if stage.structure == "buffered":
            self.n_follower = Device("nmos", name, temp, FOLLOWER[0], FOLLOWER[1], stage.buffer, 0.5, point=_remembered)
        self.stage = stage


def stage_times(nodes, previous_output_drains, currents, tolerance_in, tolerance_out, tolerance_excess=None):
    """Settling of every node of one stage for one step, and the slew time of A.

    tolerance_in applies to the input diode, tolerance_out to the Wilson
    nodes and tolerance_excess (half of tolerance_out unless given) to E.
    """
    stage = nodes.stage
    buffered = stage.structure == "buffered"
    x_a, x_b = currents
    if tolerance_excess is None:
        tolerance_excess = tolerance_out / 2
    gain = stage.gain
    e_a = gain * x_a - stage.i_max / 2 - gain * stage.pedestal
    e_b = gain * x_b - stage.i_max / 2 - gain * stage.pedestal
    input_node = nodes.input_gates + nodes.input_drains + previous_output_drains + WIRING["IIN"]
    if buffered:
        input_x = nodes.input_drains + previous_output_drains + WIRING["IIN"]
        t_in = buffered_settle(
            nodes.input_gates, input_x, nodes.input_device, nodes.n_follower, stage.buffer, x_a, x_b, tolerance_in
        )
    else:
        t_in = diode_settle(input_node, nodes.input_device, x_a, x_b, tolerance_in)
    t_vgp = diode_settle(nodes.vgp, nodes.wilson_device, gain * x_a, gain * x_b, tolerance_out)
    t_win = diode_settle(nodes.win, nodes.win_device, gain * x_a, gain * x_b, tolerance_out)

    pedestal = stage.pedestal / 2
    d_a, d_b = np.maximum(e_a, 0) + pedestal, np.maximum(e_b, 0) + pedestal
    if buffered:
        t_e = buffered_settle(
            nodes.excess_gates, nodes.excess_drains + WIRING["E"], nodes.excess_device, nodes.n_follower,
            stage.buffer, d_a, d_b, tolerance_excess,
        )
    else:
        t_e = diode_settle(nodes.excess_gates + nodes.excess_drains + WIRING["E"], nodes.excess_device,
                           d_a, d_b, tolerance_excess)

    crossing = (e_a > 0) != (e_b > 0)
    if buffered:
        t_a = slew(nodes.clamp, CLAMP_SWING_FIXED_V, stage.amplifier)
    elif stage.structure == "tracking":
        t_a = slew(nodes.clamp, CLAMP_SWING_TRACKING_V, stage.pedestal / 2)
    else:
        rising = (e_a > 0) & (e_b <= 0)
        current = np.where(rising, stage.amplifier, CLAMP_PULL_DOWN_RATIO * stage.amplifier)
        t_a = slew(nodes.clamp, CLAMP_SWING_PLAIN_V, current)
    t_a = np.where(crossing, t_a, 0.0)
    return {"IIN": t_in, "WIN": t_win, "VGP": t_vgp, "E": t_e}, t_a


def chain_settling(stages, nodes, bits, levels=None):
    """Settling time of every step of the chain, {step: seconds}.

    While stage 1 moves, the residues after it sweep through their range, so
    every stage recovers from the last extreme its input reaches on the way
    (the input taken along a straight path from the start to the end level).
    The nodes of all stages form one cascade. The final code needs every
    stage's excess on its final side, so a stage's input needs settling only
    to the margin of its own excess and of every excess after it, divided
    by the gains on the way (bit_margins). A stage's bit is final when the
    nodes before its comparator have settled and node A has slewed across the
    dead zone; the residue passed on does not wait for A, because E follows
    the excess current whichever side of the clamp conducts. The chain has
    settled when the last bit has.
    """
    model_i = [stage.i_max for stage in stages]
    pedestal = stages[0].pedestal
    lsb = model_i[0] / 2 / 2**bits
    results = {}
    path = np.linspace(0.0, 1.0, PATH_POINTS).reshape((PATH_POINTS,) + (1,) * np.ndim(model_i[0]))
    for name, start_lsb, end_lsb in levels or step_levels(bits):
        inputs, excesses = levels_to_states(model_i, pedestal, (start_lsb + (end_lsb - start_lsb) * path) * lsb)
        x_b = [x[-1] for x in inputs]
        x_a = [last_extreme(x) for x in inputs]
        margins = bit_margins(stages, [e[-1] for e in excesses])
        poles = []
        settle = 0.0
        for k, stage in enumerate(stages):
            previous = nodes[k - 1].output_drains if k else 0.0
            following = margins[k + 1] if k + 1 < len(stages) else np.inf
            own, t_a = stage_times(nodes[k], previous, (x_a[k], x_b[k]), margins[k], stage.gain * margins[k],
                                   following / 2)
            front = [own["IIN"], own["WIN"], own["VGP"]]
            settle = np.maximum(settle, cascade(poles + front, [t_a]))
            poles = poles + front + [own["E"]]
        results[name] = settle
    return results


def bit_margins(stages, excesses):
    """Largest error of each stage's input current that leaves every bit from it on final."""
    margins = [None] * len(stages)
    following = np.inf
    for k in range(len(stages) - 1, -1, -1):
        following = np.minimum(np.abs(excesses[k]), following) / stages[k].gain
        margins[k] = following
    return margins


PATH_POINTS = 65


def last_extreme(values):
    """Value at the start of the last monotonic run of values along axis 0."""
    steps = np.diff(values, axis=0)
    direction = np.sign(values[-1] - values[-2])
    against = (np.sign(steps) == -direction) & (np.abs(steps) > 0)
    count = values.shape[0]
    index = np.arange(count - 1).reshape((count - 1,) + (1,) * (values.ndim - 1))
    last = np.max(np.where(against, index, -1), axis=0) + 1
    return np.take_along_axis(values, last[None], 0)[0]


def supply_current(stages, points=129):
    """Largest current from VDD of all stages over the input range, in amperes."""
    model_i = [stage.i_max for stage in stages]
    pedestal = stages[0].pedestal
    r0 = np.linspace(0, 1, points).reshape((points,) + (1,) * np.ndim(model_i[0])) * model_i[0] / 2
    inputs, excesses = levels_to_states(model_i, pedestal, r0)
    total = 0.0
    for stage, x, e in zip(stages, inputs, excesses):
        buffers = BUFFERED_NODES * stage.buffer if stage.structure == "buffered" else 0.0
        extra = np.maximum(pedestal * (2 - stage.gain), 0)
        if stage.structure == "tracking":
            # two followers at P_i, the level shift and the amplifier load at P_i/2,
            # the comparator pull-up and the two regulators
            w_e, l_e = stage.size("source")
            w_a, l_a, _ = FIXED_TRACKING["MPA6"]
            amplifiers = 3 * pedestal + COMPARATOR_BIAS_A + pedestal * (w_a / l_a) / (w_e / l_e)
        else:
            amplifiers = AMPLIFIERS * stage.amplifier
        total = total + 3 * stage.gain * x + pedestal / 2 + amplifiers + np.maximum(-e, 0)
        total = total + buffers + extra
    return np.max(total, axis=0)


def saturation_margins(stages):
    """Smallest VDS - VDSAT of every device class over the chain, {name: array} in volts."""
    margins = {}

    def keep(name, value):
        margins[name] = value if name not in margins else np.minimum(margins[name], value)

    for index, stage in enumerate(stages):
        corner = stage.corner
        following = stages[index + 1] if index + 1 < len(stages) else stage
        x_top = stage.prior / 2 + stage.pedestal
        wilson = stage.gain * x_top
        w_in, l_in = stage.size("input")
        w_out, _ = stage.size("input_out")
        mirror = _op("nmos", corner, w_out, l_in, wilson / 2)
        cascode = _op("nmos", corner, w_out, CASCODE_L_UM, wilson / 2, 0.5)
        keep("input_mirror", MIRROR_DRAIN_V - mirror.vdsat)
        keep("input_cascode", stage.wilson_node(wilson) - MIRROR_DRAIN_V - cascode.vdsat)

        bottom_gate = stage.vdd - stage.vgs("pmos", stage.size("wilson"), wilson)
        top = _op("pmos", corner, *stage.top(), wilson)
        excess_top = stage.i_max / 2 + stage.pedestal / 2
        v_e = stage.excess_node(excess_top)
        v_r = stage.rectifier_node(v_e)
        low_output = following.input_node(following.pedestal)
        high_output = following.input_node(following.prior / 2 + following.pedestal)
        keep("wilson_top_r", bottom_gate - v_r - top.vdsat)
        keep("wilson_top_out", bottom_gate - high_output - top.vdsat)
        bottom = _op("pmos", corner, *stage.size("wilson"), wilson)
        keep("wilson_bottom", stage.vgs("pmos", stage.size("wilson"), wilson) - bottom.vdsat)

        w_r, l_r = stage.size("reference")
        reference = _op("nmos", corner, w_r, l_r, stage.i_max / 2)
        reference_cascode = _op("nmos", corner, w_r, CASCODE_L_UM, stage.i_max / 2, 0.5)
        keep("reference", MIRROR_DRAIN_V - reference.vdsat)
        keep("reference_cascode", v_r - MIRROR_DRAIN_V - reference_cascode.vdsat)

        w_x, l_x = stage.size("excess")
        excess = _op("nmos", corner, w_x, l_x, excess_top)
        excess_cascode = _op("nmos", corner, w_x, CASCODE_L_UM, excess_top, 0.5)
        regulated = stage.vgs("nmos", *stage.regulator())
        keep("excess_mirror", regulated - excess.vdsat)
        keep("excess_cascode", low_output - regulated - excess_cascode.vdsat)

        w_e, l_e = stage.size("source")
        source = _op("pmos", corner, w_e, l_e, stage.pedestal / 2)
        source_cascode = _op("pmos", corner, w_e, CASCODE_L_UM, stage.pedestal / 2, 0.5)
        keep("excess_source", stage.vdd - v_e - source.vdsat - source_cascode.vdsat)

        # rectifier headroom at full excess: the pass device and the drive of A
        pass_device = _op("pmos", corner, *_fixed("MP5R"), stage.i_max / 2)  # bulk tied to R
        driver = _op("nmos", corner, *_fixed("MNCS"), stage.amplifier)
        keep("rectifier_pass", v_r - v_e)
        if stage.structure == "plain":
            keep("clamp_drive", v_r - pass_device.vgs - driver.vdsat)
    return margins


def gate_area(geometry, classes, structure, inside_only=False):
    """Sum of W L of the chain's devices in um2, stages and their bias copies."""
    fixed = sum(w * l for w, l, _ in (FIXED_TRACKING if structure == "tracking" else FIXED).values())
    if structure == "buffered":
        fixed += BUFFERED_NODES * (FOLLOWER[0] * FOLLOWER[1] + FOLLOWER_SINK[0] * FOLLOWER_SINK[1])
    total = 0.0
    for c in classes:
        groups = geometry[c]
        w_in, l_in = groups["input"]
        w_out, _ = groups["input_out"]
        w_w, l_w = groups["wilson"]
        area = w_in * l_in + 2 * w_out * l_in + (w_in + 2 * w_out) * CASCODE_L_UM
        area = area + 3 * w_w * l_w + 3 * w_w * WILSON_TOP_RATIO * CASCODE_L_UM
        for group, count in (("reference", 2), ("sink", 2), ("excess", 3)):
            w, l = groups[group]
            area = area + count * (w * l + w * CASCODE_L_UM)
        w_e, l_e = groups["source"]
        area = area + w_e * l_e + w_e * CASCODE_L_UM
        if structure == "tracking":
            # MNSFB and MNSEB at the sink's size, MPFNB, MPCS and MPIB at most the source's,
            # and the Wilson compensation
            w_s, l_s = groups["sink"]
            area = area + 2 * w_s * l_s + 3 * w_e * l_e + COMPENSATION_SHARE * 3 * w_w * l_w
        if not inside_only:
            w_r, l_r = groups["reference"]
            w_s, l_s = groups["sink"]
            area = area + 2 * w_r * l_r + w_s * l_s + 2 * w_e * l_e
        total = total + area + fixed
    return total


def resistor_area(knobs, kitdata):
    """Gate-equivalent area of fold_gm's R and fold_ref's 2R in rppd, with a dummy at each end."""
    width = np.asarray(knobs["rppd_w_um"], float)
    resistance = REFERENCE_SPAN_V / (np.asarray(knobs["i_max_ua"], float) * 1e-6)
    length = resistance * width / kitdata.sheet["res_typ"]
    return 5 * width * length, length


def resistor_gain_sigma(knobs, kitdata):
    """Sigma of the ratio of fold_ref's 2R to fold_gm's R, as a relative gain error."""
    area, length = resistor_area(knobs, kitdata)
    width = np.asarray(knobs["rppd_w_um"], float)
    unit = kitdata.mismatch.rppd_arsh_um / np.sqrt(width * length)
    return unit * np.sqrt(1 + 1 / 2)


@dataclass
class Row:
    name: str
    corner: str
    value: object
    limit: float
    sense: str
    unit: str

    @property
    def slack(self):
        value = np.asarray(self.value, float)
        return self.limit - value if self.sense == "max" else value - self.limit


@dataclass
class Evaluation:
    knobs: dict
    structure: str
    area_um2: object
    rows: list
    geometry: dict
    details: dict

    @property
    def feasible(self):
        ok = np.isfinite(np.asarray(self.area_um2, float))
        for row in self.rows:
            slack = row.slack
            ok = ok & np.isfinite(slack) & (slack >= 0)
        return ok

    def worst(self):
        """Row of least normalised slack for every point (index into rows)."""
        slacks = np.stack([np.nan_to_num(row.slack / _scale_of(row), nan=-np.inf) for row in self.rows])
        return np.argmin(slacks, axis=0), np.min(slacks, axis=0)


def _scale_of(row):
    return abs(row.limit) if row.limit else 1.0


def _gm_ids(geometry, model, corner, scale):
    """gm/ID of every group at its fold current, with I_max moved by the resistor corner."""
    name, temp = corner[0], corner[1]
    currents = group_currents([i_max * scale for i_max in model.i_max], model.pedestal)
    result = {}
    for group, (kind, _, _) in GROUPS.items():
        values = {}
        for c in set(model.classes):
            first = model.classes.index(c)
            w, l = geometry[c][group]
            values[c] = _remembered(kind, name, temp, l, currents[group][first] / w).gm_id
        result[group] = values
    return result


def _unit_at(model, gm_ids, mismatch):
    rows = []
    for key, group, _, outside in model.rows:
        value = unit_variance(budget.GROUP_KIND[group], gm_ids[group][key[0]], mismatch)
        rows.append(np.zeros_like(value) if outside else value)
    return np.stack(np.broadcast_arrays(*rows))


def _stages(geometry, model, knobs, corner, structure, kitdata):
    scale = kitdata.sheet["res_typ"] / kitdata.sheet[corner[3]]
    return [Stage(k, geometry, model, knobs, corner, scale, structure) for k in range(model.bits)], scale


def _areas_of(geometry, model):
    return {key: geometry[key[0]][key[1]][0] * geometry[key[0]][key[1]][1] for key in model.keys}


def size_geometry(knobs, structure, spec, kitdata, inside_only=False):
    """Geometry of least matched area that meets the yield target at every corner."""
    model = Budget(knobs, spec.bits, inside_only)
    unit = model.unit_variances({g: group_gm_id(knobs, g) for g in GROUPS}, kitdata.mismatch)
    base = model.base_areas(unit)
    scale = _solve_scale(model.sigma(unit, base), 0.0, spec.mc_lsb, spec.fail_share)
    geometry = geometry_from_areas(knobs, model, {key: base[key] * scale for key in base})

    scales = []
    for corner in CORNERS.values():
        stages, current_scale = _stages(geometry, model, knobs, corner, structure, kitdata)
        dnl, _ = model.systematic(systematic_errors(stages))
        corner_unit = _unit_at(model, _gm_ids(geometry, model, corner, current_scale), kitdata.mismatch)
        scales.append(_solve_scale(model.sigma(corner_unit, base), dnl, spec.mc_lsb, spec.fail_share))
    # the lengths move a little with the new areas, so the scale keeps a small margin
    scale = np.max(np.stack(np.broadcast_arrays(*scales)), axis=0) * 1.03
    return geometry_from_areas(knobs, model, {key: base[key] * scale for key in base}), model


def evaluate(knobs, structure, spec, kitdata, geometry=None, inside_only=False, detail=False):
    """Every constraint row and the area of the chain for arrays of knobs."""
    knobs = {name: np.asarray(value, float) for name, value in knobs.items()}
    _POINTS.clear()
    if geometry is None:
        geometry, model = size_geometry(knobs, structure, spec, kitdata, inside_only)
    else:
        model = Budget(knobs, spec.bits, inside_only)
    areas = _areas_of(geometry, model)
    rows, details = [], {"settling": {}, "sigma_msb": {}, "systematic": {}, "margins": {}}
    msb = [2 ** (spec.bits - 1) - 2, 2 ** (spec.bits - 1) - 1]

    for corner_name, corner in CORNERS.items():
        stages, current_scale = _stages(geometry, model, knobs, corner, structure, kitdata)
        ratio_errors = systematic_errors(stages)
        dnl, inl = model.systematic(ratio_errors)
        unit = _unit_at(model, _gm_ids(geometry, model, corner, current_scale), kitdata.mismatch)
        sigma = model.sigma(unit, areas)
        failure = budget.union_failure(sigma, dnl, spec.mc_lsb)
        rows.append(Row("yield", corner_name, failure, spec.fail_share, "max", "share"))
        rows.append(Row("dnl_systematic", corner_name, np.abs(dnl).max(axis=-1), spec.dnl_lsb, "max", "LSB"))
        rows.append(Row("inl_systematic", corner_name, np.abs(inl).max(axis=-1), spec.inl_lsb, "max", "LSB"))
        details["sigma_msb"][corner_name] = sigma[..., msb].max(axis=-1)
        details["systematic"][corner_name] = (dnl, inl, ratio_errors)

        nodes = [StageNodes(stage) for stage in stages]
        times = chain_settling(stages, nodes, spec.bits)
        details.setdefault("stage_settling", {})[corner_name] = stage_settling(stages[0], nodes[0], spec.bits)
        worst = np.max(np.stack(np.broadcast_arrays(*times.values())), axis=0)
        rows.append(Row("settling", corner_name, worst * 1e9, spec.settling_ns, "max", "ns"))
        details["settling"][corner_name] = times
        rows.append(Row("supply", corner_name, supply_current(stages) * 1e3, spec.supply_ma, "max", "mA"))

    for corner_name, corner in {**CORNERS, **CROSSINGS}.items():
        stages, _ = _stages(geometry, model, knobs, corner, structure, kitdata)
        margins = saturation_margins(stages)
        details["margins"][corner_name] = margins
        least = np.min(np.stack(np.broadcast_arrays(*margins.values())), axis=0)
        rows.append(Row("sat_margin", corner_name, least, spec.sat_margin_v, "min", "V"))

    gain_sigma = resistor_gain_sigma(knobs, kitdata)
    rows.append(Row("resistor_gain", "tt", 3 * gain_sigma * 2**spec.bits, 1.0, "max", "LSB"))
    resistor, _ = resistor_area(knobs, kitdata)
    gates = gate_area(geometry, model.classes, structure, inside_only)
    area = layout_factor(kitdata) * (gates + resistor)
    details["gate_area_um2"] = gates
    details["resistor_area_um2"] = resistor
    details["model"] = model
    details["kitdata"] = kitdata
    details["mc_lsb"] = spec.mc_lsb
    return Evaluation(knobs, structure, area, rows, geometry, details)


_FACTOR = {}


def layout_factor(kitdata=None):
    """Drawn area per um2 of gate, from the first-cut stage and its drawn 23,088 um2."""
    if "value" not in _FACTOR:
        from chafold.design import load_design

        design = load_design(ROOT / "designs" / "fold_stage.json")
        geometry = first_cut_geometry(design, 1)
        gates = gate_area(geometry, ("a",), "plain", inside_only=True)
        _FACTOR["value"] = FIRST_CUT_AREA_UM2 / float(gates)
    return _FACTOR["value"]


def first_cut_knobs(design):
    return {
        "gm_id_in": 0.0,
        "gm_id_n": 0.0,
        "gm_id_p": 0.0,
        "i_max_ua": float(design["i_max_ua"]),
        "pedestal_ua": float(design["i_ped_ua"]),
        "taper": 1.0,
        "buffer_ua": 0.0,
        "rppd_w_um": 0.5,
    }


STAGE_STEPS = (
    ("zero_top", 0.0, 0.5),
    ("top_zero", 0.5, 0.0),
    ("zero_above", 0.0, 0.25),
    ("zero_below", 0.0, 0.25),
    ("top_above", 0.5, 0.25),
    ("top_below", 0.5, 0.25),
)


def stage_settling(stage, nodes, bits):
    """Settling of one stage alone for the stage_fold steps, {step: seconds}.

    Levels are fractions of I_max of the input r; the fold steps end half an
    LSB above or below the fold. The residue must come within half an LSB
    (I_max / 2^(N+1)) and the input diode within a quarter.
    """
    lsb = stage.i_max / 2 / 2**bits
    results = {}
    for name, start, end in STAGE_STEPS:
        shift = lsb / 2 if name.endswith("above") else -lsb / 2 if name.endswith("below") else 0.0
        x_a = start * stage.i_max + stage.pedestal
        x_b = end * stage.i_max + shift + stage.pedestal
        own, t_a = stage_times(nodes, 0.0, (x_a, x_b), lsb / 2, lsb)
        front = [own["IIN"], own["WIN"], own["VGP"]]
        results[name] = np.maximum(cascade(front, [t_a]), cascade(front + [own["E"]]))
    return results


def fold_sigma(evaluation, corner="tt"):
    """Sigma of the stage 1 fold point in LSB from the devices of stage 1 and its bench bias."""
    model = evaluation.details["model"]
    moves = folding.transition_moves(model.chain)[2 ** (model.bits - 1) - 1] / model.chain.lsb
    stages = model.bits
    matrix = budget.coefficient_matrix(stages)
    ratio_moves = moves.reshape((len(folding.RATIOS) * stages,) + moves.shape[2:])
    device_moves = np.einsum("dr,r...->d...", matrix, ratio_moves)
    areas = _areas_of(evaluation.geometry, model)
    unit = _unit_at(model, _gm_ids(evaluation.geometry, model, CORNERS[corner], 1.0), evaluation.details["kitdata"].mismatch)
    per_device = unit / model.device_areas(areas)
    first = len(budget.DEVICES)
    return np.sqrt(np.sum(device_moves[:first] ** 2 * per_device[:first], axis=0))


def fold_shift(evaluation, corner="tt"):
    """Systematic move of the stage 1 fold in LSB, from the ratio errors of stage 1."""
    model = evaluation.details["model"]
    moves = folding.transition_moves(model.chain)[2 ** (model.bits - 1) - 1] / model.chain.lsb
    _, _, errors = evaluation.details["systematic"][corner]
    return sum(moves[r, 0] * np.asarray(errors[name][0]) for r, name in enumerate(folding.RATIOS))


# stage_fold leaves these out of its saturation margin (the clamp pair and the
# comparator switch by design)
STAGE_FOLD_MARGINS = (
    "input_mirror", "input_cascode", "wilson_top_r", "wilson_top_out", "wilson_bottom",
    "reference", "reference_cascode", "excess_mirror", "excess_cascode", "excess_source",
)


def predictions(design, kitdata, bits=6, pedestal_ua=None, corner="tt"):
    """The model's figures for the stage of a drawn design file, as stage_fold measures them.

    The chain is bits copies of the stage, each fed with an ideal IREF as in
    the stage_fold testbench; pedestal_ua overrides the design's pedestal.
    """
    knobs = first_cut_knobs(design)
    if pedestal_ua is not None:
        knobs["pedestal_ua"] = pedestal_ua
    # the stage_fold testbench biases the amplifiers from VBN and VBP, which
    # carry the pedestal: 10/10 um units at P_i / 2 in the first cut
    knobs["amplifier_ua"] = knobs["pedestal_ua"] / 2
    spec = read_spec(bits)
    evaluation = evaluate(knobs, "plain", spec, kitdata, geometry=first_cut_geometry(design, bits), inside_only=True)
    stages, _ = _stages(evaluation.geometry, evaluation.details["model"], knobs, CORNERS[corner], "plain", kitdata)
    nodes = StageNodes(stages[0])
    alone = evaluation.details["stage_settling"][corner]
    margins = evaluation.details["margins"][corner]
    full = [alone["zero_top"], alone["top_zero"]]
    beside = [alone[name] for name in ("zero_above", "zero_below", "top_above", "top_below")]
    excess_node = nodes.excess_gates + nodes.excess_drains + WIRING["E"]
    input_node = nodes.input_gates + nodes.input_drains + WIRING["IIN"]
    return {
        "fold_sigma_lsb": float(np.asarray(fold_sigma(evaluation, corner))),
        "fold_error_lsb": float(np.asarray(fold_shift(evaluation, corner))),
        "settle_ns": float(np.max(full)) * 1e9,
        "settle_fold_ns": float(np.max(beside)) * 1e9,
        "steps_ns": {name: float(value) * 1e9 for name, value in alone.items()},
        "supply_ua": float(supply_current(stages[:1])) * 1e6,
        "sat_margin_mv": float(min(np.asarray(margins[name]) for name in STAGE_FOLD_MARGINS)) * 1e3,
        "tau_e_ns": float(excess_node / nodes.excess_device.gm(stages[0].pedestal / 2)) * 1e9,
        "tau_iin_ns": float(input_node / nodes.input_device.gm(stages[0].pedestal)) * 1e9,
        "chain_ns": {name: float(value) * 1e9 for name, value in evaluation.details["settling"][corner].items()},
    }


def monte_carlo_check(evaluation, corner="tt", draws=20000, seed=1):
    """The sizer's Monte Carlo of the numpy chain at one evaluated point.

    Returns the share of draws whose largest abs(DNL) exceeds the Monte Carlo
    limit, the union bound of the analytic model, and the sigma of the DNL at
    the MSB codes from the draws and from the model.
    """
    model = evaluation.details["model"]
    spec_limit = evaluation.details["mc_lsb"]
    chain = folding.Chain(
        tuple(float(np.asarray(i).ravel()[0]) for i in model.i_max),
        (float(np.asarray(model.pedestal).ravel()[0]),) * model.bits,
        (float(np.asarray(model.pedestal).ravel()[0]) / 2,) * model.bits,
    )
    stages, scale = _stages(evaluation.geometry, model, evaluation.knobs, CORNERS[corner], evaluation.structure,
                            evaluation.details["kitdata"])
    unit = _unit_at(model, _gm_ids(evaluation.geometry, model, CORNERS[corner], scale),
                    evaluation.details["kitdata"].mismatch)
    variance = unit / model.device_areas(_areas_of(evaluation.geometry, model))
    deviations = np.sqrt(variance.reshape(variance.shape[0], -1)[:, 0])
    _, _, errors = evaluation.details["systematic"][corner]
    systematic = {name: np.array([float(np.asarray(v).ravel()[0]) for v in values]) for name, values in errors.items()}
    share, dnl = budget.monte_carlo(chain, deviations, systematic, spec_limit, draws, seed)
    msb = [2 ** (model.bits - 1) - 2, 2 ** (model.bits - 1) - 1]
    failure = [row for row in evaluation.rows if row.name == "yield" and row.corner == corner][0]
    return {
        "mc_failure": share,
        "union_bound": float(np.asarray(failure.value).ravel()[0]),
        "mc_sigma_msb": float(np.std(dnl[:, msb], axis=0).max()),
        "model_sigma_msb": float(np.asarray(evaluation.details["sigma_msb"][corner]).ravel()[0]),
    }
