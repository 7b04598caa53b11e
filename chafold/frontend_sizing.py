"""Sizes of fold_gm and fold_ref from the stage design files, the gm/ID tables and the kit's mismatch data."""

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from chafold import frontend, gmid, sizing
from chafold.kit import KitError
from chafold.stage_bench import bus_levels

VREFP_V = 2.0
VREFN_V = 0.5
OVERRANGE_LSB = 4
VDD_V = 3.3
VDD_LOW_V = 3.0
COLD = ("ss", -40)
TYPICAL = ("tt", 27)

# gain row of the sizer: three sigma of the gain error within one LSB, of
# which fold_ref's 2R against fold_gm's R takes its own share first
GAIN_LIMIT_LSB = 1.0

# the offset step of OA1 between its two pairs lands in the INL, so three
# sigma of it is held to 0.2 LSB; the mirror loads take as much of each
# pair's offset variance
OFFSET_STEP_LSB = 0.2 / 3
LOAD_SHARE = 1.0
LOAD_GM_ID = 6.0
PAIR_GM_ID_RANGE = (4.0, 20.0)

# OA2 sees only VREFN, so its offset is an offset of the converter and its
# pair takes the area of a sigma of a third of an LSB
OA2_OFFSET_LSB = 1 / 3

# the shunt device MNY takes the highest gm/ID from Y_GM_ID down whose VGS at its
# least current leaves the follower MNYF this much over its VDSAT at tt; the rest
# of the saturation margin covers the corners
Y_GM_ID = 10.0
Y_L_UM = 1.0
FOLLOWER_HEADROOM_V = 0.1
FOLLOWER_GM_ID = 20.0
FOLLOWER_L_UM = 1.0

# OA2 only trims the DC level of Y, so it crosses over this many times below the
# follower loop at its least current
OA2_SPREAD = 10.0

PHASE_MARGIN_DEG = 60.0
# with OA1's input gates on X the model lands within 2 degrees of gm_loop at tt, and
# the corners take up to 5 degrees more, so the model is held to 55
OA1_PHASE_MARGIN_DEG = 55.0

# the output sink cascode is one finger of MNCP1, so that its larger VGS lowers OX
# and leaves MNOC its margin when stage 1's input node is low at ss
# the front end keeps the share of the settling row that the stage chain leaves
SETTLE_SHARE = 1 - sizing.SETTLING_SHARE
SETTLING_ROW_NS = 100.0

FINGER_UM = 10.0
GRID_UM = 0.005
UNIT_GM_IDS = np.round(np.arange(3.0, 16.01, 0.05), 3)


class FrontendError(Exception):
    pass


@dataclass(frozen=True)
class Rppd:
    weff_offset_um: float
    end_ohm_um: float
    area_f_um2: float
    edge_f_um: float
    model_xw_um: float = 0.0

    def width_um(self, drawn_um):
        """Width that the sheet resistance sees: the subcircuit's weff and the model card's xw on top."""
        return drawn_um + self.weff_offset_um + self.model_xw_um


def read_rppd(kit):
    """Width offsets, end resistance and capacitances of the kit's rppd subcircuit and its model card."""
    path = kit.ngspice_models / "resistors_mod.lib"
    try:
        text = path.read_text()
    except OSError as err:
        raise KitError(f"cannot read kit library {path}: {err.strerror}") from None
    body = re.search(r"^\.subckt\s+rppd\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KitError(f"kit library {path} has no .subckt rppd")
    values = {}
    for key, pattern in (
        ("weff", r"weff\s*=\s*w\s*\+\s*([\d.eE+-]+)"),
        ("rzspec", r"rzspec\s*=\s*([\d.eE+-]+)"),
        ("cax", r"cax\s*=\s*([\d.eE+-]+)"),
        ("cpx", r"cpx\s*=\s*([\d.eE+-]+)"),
    ):
        match = re.search(pattern, body.group(0))
        if not match:
            raise KitError(f"kit library {path}: .subckt rppd does not set {key}")
        values[key] = float(match.group(1))

    # the r3_cmc card widens weff once more by xw (in um), which the sheet resistance also sees
    card = re.search(r"^\.model\s+res_rppd\s.*?(?=^[^+\s]|\Z)", body.group(0), re.M | re.S | re.I)
    xw = re.search(r"^\+\s*xw\s*=\s*([\d.eE+-]+)", card.group(0), re.M | re.I) if card else None
    if not xw:
        raise KitError(f"kit library {path}: the rppd model card res_rppd does not set xw")
    return Rppd(values["weff"] * 1e6, values["rzspec"] * 1e6, values["cax"], values["cpx"], float(xw.group(1)))


def resistor_length(resistance, width_um, sheet, rppd):
    """Drawn length of an rppd unit of a resistance with the end resistance of both heads."""
    ends = 2 * rppd.end_ohm_um / width_um
    if resistance <= ends:
        raise FrontendError(f"{resistance:.0f} ohm is below the {ends:.0f} ohm of the rppd heads")
    return (resistance - ends) * rppd.width_um(width_um) / sheet


def resistor_value(length_um, width_um, sheet, rppd):
    """Resistance of an rppd unit as the model computes it at zero bias."""
    return sheet * length_um / rppd.width_um(width_um) + 2 * rppd.end_ohm_um / width_um


def _fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def _size(width, length):
    return {"w_um": round(float(width), 3), "l_um": round(float(length), 3), "ng": _fingers(width)}


def _copy(design, name):
    return dict(design["devices"][name])


def _point(kind, corner, length, density, vsb=0.0):
    figures = gmid.point(kind, *corner, length, density, vsb)
    if not np.isfinite(figures.vgs):
        raise FrontendError(f"a {kind} device of {length:g} um at {density:.3g} A/um lies outside the "
                            f"{corner[0]} {corner[1]} C gm/ID table")
    return figures


def _cap(kind, size, density):
    """Gate capacitance in farads of a device at a current density."""
    return float(_point(kind, TYPICAL, size["l_um"], density).cgg_per_um) * size["w_um"]


def _junction(kind, size):
    return float(gmid.point(kind, *TYPICAL, 1.0, 1e-7).cj_per_um) * size["w_um"]


@dataclass
class Loads:
    i_max: float
    i_ped: float
    lsb: float
    resistance: float
    top: float


def _loads(design, bits):
    i_max = design["i_max_ua"] * 1e-6
    i_ped = design["i_ped_ua"] * 1e-6
    lsb = (VREFP_V - VREFN_V) / 2**bits
    resistance = sizing.REFERENCE_SPAN_V / i_max
    return Loads(i_max, i_ped, lsb, resistance, (VREFP_V + OVERRANGE_LSB * lsb - VREFN_V) / resistance)


def unit_sigma(design, kitdata, rppd_w_um, bits):
    """Sigma of one pass unit: the stage budget's reference copy, or the gain row's rest, whichever is less."""
    mismatch = kitdata.mismatch
    reference = design["devices"]["MN4"]
    i_max = design["i_max_ua"] * 1e-6
    gm_id = float(_point("nmos", TYPICAL, reference["l_um"], i_max / 2 / reference["w_um"]).gm_id)
    copy = math.sqrt(sizing.unit_variance("nmos", gm_id, mismatch) / (reference["w_um"] * reference["l_um"]))

    # gain: fold_gm's copy of half its pass pair (1 + 1/2) and fold_ref's pass unit against a stage copy (2)
    knobs = {"rppd_w_um": rppd_w_um, "i_max_ua": design["i_max_ua"]}
    resistor = 3 * float(sizing.resistor_gain_sigma(knobs, kitdata)) * 2**bits
    if resistor >= GAIN_LIMIT_LSB:
        raise FrontendError(f"the resistor ratio alone takes {resistor:.2f} LSB of the {GAIN_LIMIT_LSB} LSB gain row")
    rest = math.sqrt(GAIN_LIMIT_LSB**2 - resistor**2) / (3 * 2**bits)
    gain = rest / math.sqrt(1.5 + 2)
    return min(copy, gain), {"reference_copy": copy, "gain_rest": gain, "resistor_lsb": resistor}


def size_unit(design, kitdata, sigma, loads):
    """Pass unit: least gm/ID (least area) whose pass device and cascode stay saturated at the top, cold and 3.0 V."""
    _, vcp_below = bus_levels(design)
    law = sizing.area_law("pmos")
    x_top = VREFP_V + OVERRANGE_LSB * loads.lsb
    unit_top = (loads.top + 2 * loads.i_ped) / 2
    unit_fold = loads.i_max / 2
    for gm_id in UNIT_GM_IDS:
        area = sizing.unit_variance("pmos", gm_id, kitdata.mismatch) / sigma**2
        length = float(law.length(gm_id, unit_fold, area))
        if not math.isfinite(length):
            continue
        width = area / length
        density = unit_top / width
        cold = gmid.point("pmos", *COLD, length, density)
        cascode = gmid.point("pmos", *COLD, sizing.CASCODE_L_UM, density, 0.5)
        if not (np.isfinite(cold.vdsat) and np.isfinite(cascode.vgs)):
            continue
        pass_vds = vcp_below - float(cascode.vgs)
        cascode_vds = VDD_LOW_V - pass_vds - x_top
        pass_margin = pass_vds - float(cold.vdsat)
        cascode_margin = cascode_vds - float(cascode.vdsat)
        if min(pass_margin, cascode_margin) >= sizing.SAT_MARGIN_V:
            return {"gm_id": float(gm_id), "w_um": width, "l_um": length, "pass_margin_v": pass_margin,
                    "cascode_margin_v": cascode_margin, "pass_vds_v": pass_vds}
    raise FrontendError("no pass unit in the gm/ID tables keeps its pass device and cascode saturated "
                        f"at VIN = {x_top:.3f} V and VDD = {VDD_LOW_V} V, {COLD[0]} {COLD[1]} C")


def _pair(kind, gm_id, current, sigma_offset, mismatch):
    """Input pair device for an input offset sigma: each device gets sigma/sqrt(2), less the load's share."""
    sigma_vt = sigma_offset / math.sqrt(2 * (1 + LOAD_SHARE))
    # unit_variance is of the current; over (gm/ID)^2 it is the variance of the input voltage
    area = sizing.unit_variance(kind, gm_id, mismatch) / gm_id**2 / sigma_vt**2
    return _at_area(kind, gm_id, current, area)


def _at_area(kind, gm_id, current, area):
    """Device of a gm/ID at a current with at least the given gate area."""
    law = sizing.area_law(kind)
    least = float(law.smallest(gm_id, current))
    if not math.isfinite(least):
        raise FrontendError(f"no {kind} device in the tables reaches gm/ID {gm_id:.2f} at {current * 1e6:.2f} uA")
    area = max(area, least * 1.001)
    length = float(law.length(gm_id, current, area))
    if not math.isfinite(length):
        raise FrontendError(f"no {kind} length in the tables gives gm/ID {gm_id:.2f} at {area:.1f} um2")
    return _size(area / length, length)


def _load(kind, pair_kind, pair_gm_id, pair_size, current, mismatch):
    """Mirror load whose input-referred offset variance is LOAD_SHARE of the pair's."""
    pair_var = sizing.unit_variance(pair_kind, pair_gm_id, mismatch) / (pair_size["w_um"] * pair_size["l_um"])
    for gm_id in np.arange(LOAD_GM_ID, PAIR_GM_ID_RANGE[1] + 1e-9, 0.05):
        area = sizing.unit_variance(kind, gm_id, mismatch) / (LOAD_SHARE * pair_var)
        try:
            return _at_area(kind, float(gm_id), current, area)
        except FrontendError:
            continue
    raise FrontendError(f"no {kind} mirror load reaches its offset area at {current * 1e6:.2f} uA")


def _crossover(resistance, node_cap):
    """Unity-gain frequency that a second pole at the resistor node allows for the phase margin."""
    second = 1 / (2 * math.pi * resistance * node_cap)
    return math.tan(math.radians(90 - PHASE_MARGIN_DEG)) * second, second


def _settling_crossover(bits):
    time = SETTLING_ROW_NS * 1e-9 * SETTLE_SHARE
    return math.log(2 ** (bits + 1)) / (2 * math.pi * time)


def _loop(gm_device, resistance, node_cap, gate_cap, bits, settles=True):
    """Op-amp gm of one loop: dominant pole on the driven gate, second pole on the resistor node.

    A loop that only holds a DC level (settles False) takes the crossover
    that the phase margin allows.
    """
    phase_limited, second = _crossover(resistance, node_cap)
    target = min(phase_limited, _settling_crossover(bits)) if settles else phase_limited
    return {"crossover_hz": target, "second_pole_hz": second, "phase_limited_hz": phase_limited,
            "settling_hz": _settling_crossover(bits), "gm_s": 2 * math.pi * target * gate_cap / (gm_device * resistance),
            "gm_device_s": gm_device, "resistance": resistance, "gate_f": gate_cap}


def _at_gm_id(kind, gm_id, current, length):
    """Device of a length that runs at a gm/ID at a current (tt table)."""
    density = float(np.exp(np.interp(gm_id, *_gm_id_curve(kind, length))))
    return _size(current / density, length)


def size_shunt(follower_vdsat, least, full):
    """MNY: the highest gm/ID at full current whose VGS at the least current clears the follower's headroom."""
    for gm_id in np.arange(Y_GM_ID, PAIR_GM_ID_RANGE[0] - 1e-9, -0.25):
        size = _at_gm_id("nmos", float(gm_id), full, Y_L_UM)
        vgs = float(_point("nmos", TYPICAL, Y_L_UM, least / size["w_um"]).vgs)
        headroom = vgs - VREFN_V - follower_vdsat
        if headroom >= FOLLOWER_HEADROOM_V:
            return size, {"gm_id": float(gm_id), "vgs_least_v": vgs, "headroom_v": headroom, "least_a": least,
                          "full_a": full, "follower_vdsat_v": follower_vdsat}
    raise FrontendError(f"no MNY down to gm/ID {PAIR_GM_ID_RANGE[0]} leaves the follower {FOLLOWER_HEADROOM_V} V "
                        f"over its VDSAT at {least * 1e6:.2f} uA")


def follower_loop(gm_shunt, gm_follower, resistance, y_cap, ya_fixed):
    """Capacitance on YA and the crossovers of the follower loop.

    The loop runs from YA through MNY into Y and back through the common-gate
    follower, whose source conductance sets the second pole on Y. R takes its
    share of MNY's current at Y, and the loop crosses over at the rest of gm of
    MNY over the capacitance on YA, highest at full scale.
    """
    share = gm_follower / (gm_follower + 1 / resistance)
    second = (gm_follower + 1 / resistance) / (2 * math.pi * y_cap)
    highest = math.tan(math.radians(90 - PHASE_MARGIN_DEG)) * second
    ya_cap = max(share * max(gm_shunt) / (2 * math.pi * highest), ya_fixed)
    return {"second_pole_hz": second, "share": share, "ya_f": ya_cap, "compensation_f": ya_cap - ya_fixed,
            "crossover_hz": tuple(share * gm / (2 * math.pi * ya_cap) for gm in (min(gm_shunt), max(gm_shunt)))}


def oa2_loop(gm_pair, follower_crossover, gy_fixed):
    """Capacitance on GY for an OA2 crossover OA2_SPREAD below the follower loop; the follower passes Y at unity."""
    crossover = follower_crossover / OA2_SPREAD
    gy_cap = max(gm_pair / (2 * math.pi * crossover), gy_fixed)
    return {"crossover_hz": gm_pair / (2 * math.pi * gy_cap), "gy_f": gy_cap, "compensation_f": gy_cap - gy_fixed}


def _diode_pole(kind, diode, mirror, drains, current):
    """Pole in Hz of a mirror's diode node: its gm over both gates and the drains on the node."""
    density = current / diode["w_um"]
    gm = float(_point(kind, TYPICAL, diode["l_um"], density).gm_id) * current
    cap = _cap(kind, diode, density) + _cap(kind, mirror, current / mirror["w_um"]) + _junction(kind, diode)
    cap += sum(_junction(drain_kind, size) for drain_kind, size in drains)
    return gm / (2 * math.pi * cap)


def oa1_response(freq, point, gp_cap):
    """Loop gain of OA1 broken at GP, from gm and C at GP, X and the three mirror nodes.

    The NMOS pair reaches GP directly and through the LP1 mirror, the PMOS pair
    through LN1 and through LM1 then LP1, so each path adds a pole and a zero
    at about twice that pole.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    lp, ln, lm = (1 + s / point["poles_hz"][name] / (2 * math.pi) for name in ("LP1", "LN1", "LM1"))
    nmos = point["gm_n_s"] / 2 * (1 + 1 / lp)
    pmos = point["gm_p_s"] / 2 * (1 / ln + 1 / (lm * lp))
    x_node = point["gm_pass_s"] * point["resistance"] / (1 + s * point["resistance"] * point["x_f"])
    return (nmos + pmos) / (s * gp_cap) * x_node


def phase_margin(response, low_hz=1e3, high_hz=1e10):
    """Unity-gain frequency and phase margin of a loop gain given as a function of frequency."""
    def excess(log_f):
        return math.log(abs(complex(response(10**log_f))))

    if excess(math.log10(low_hz)) <= 0 or excess(math.log10(high_hz)) >= 0:
        raise FrontendError("the loop gain does not cross unity between "
                            f"{low_hz:.3g} Hz and {high_hz:.3g} Hz")
    crossover = 10 ** brentq(excess, math.log10(low_hz), math.log10(high_hz), xtol=1e-9)
    phase = math.degrees(np.angle(complex(response(crossover))))
    return crossover, 180 + phase - 360 * math.ceil(phase / 360)


def oa1_compensation(points, fixed_cap, margin_deg):
    """MOS capacitance on GP that gives the least phase margin over the input points."""
    def least(extra):
        return min(phase_margin(lambda f, p=p: oa1_response(f, p, fixed_cap + extra))[1] for p in points)

    if least(0.0) >= margin_deg:
        return 0.0
    high = 1e-12
    for _ in range(12):
        if least(high) >= margin_deg:
            return brentq(lambda extra: least(extra) - margin_deg, 0.0, high, xtol=1e-16)
        high *= 2
    raise FrontendError(f"no capacitance on GP up to {high * 1e12:.0f} pF gives OA1 {margin_deg} degrees")


def _pair_gm_id(kind, least_gm_id, current, sigma_offset, mismatch):
    """Least gm/ID from least_gm_id up whose offset area the tables can give at the pair current."""
    low, high = PAIR_GM_ID_RANGE
    for gm_id in np.arange(max(least_gm_id, low), high + 1e-9, 0.05):
        try:
            return float(gm_id), _pair(kind, float(gm_id), current, sigma_offset, mismatch)
        except FrontendError:
            continue
    raise FrontendError(f"no {kind} pair between gm/ID {least_gm_id:.2f} and {high} reaches its offset area "
                        f"at {current * 1e6:.2f} uA")


def _output_cascode(stage):
    cascode = stage["devices"]["MNCP1"]
    finger = round(cascode["w_um"] / cascode["ng"] / GRID_UM) * GRID_UM
    return {"w_um": round(finger, 3), "l_um": cascode["l_um"], "ng": 1}


def _mos_cap(kind, farads, vgs=None):
    """Square-ish MOS capacitor of at least the given capacitance, at a gate bias where one is given.

    The tables end below the largest gate bias, so a higher bias is taken at the
    highest one that they hold.
    """
    length = 10.0
    density = 1e-7 if kind == "nmos" else 2e-8
    if vgs is not None:
        for level in np.arange(vgs, 0.0, -0.05):
            density = float(gmid.current_density(kind, *TYPICAL, length, float(level)))
            if np.isfinite(density):
                break
        else:
            raise FrontendError(f"no {kind} capacitor bias up to {vgs:.2f} V lies in the tables")
    per_um = float(_point(kind, TYPICAL, length, density).cgg_per_um)
    width = max(farads / per_um, 2.0)
    return _size(math.ceil(width / GRID_UM) * GRID_UM, length)


def size_frontend(designs, kit, kitdata, rppd_w_um, bits, stages):
    """Design dictionaries of fold_gm and fold_ref and the figures behind them."""
    stage_a = designs["a"]
    loads = _loads(stage_a, bits)
    mismatch = kitdata.mismatch
    rppd = read_rppd(kit)
    sigma, sigmas = unit_sigma(stage_a, kitdata, rppd_w_um, bits)
    unit = size_unit(stage_a, kitdata, sigma, loads)
    unit_size = _size(unit["w_um"], unit["l_um"])
    cascode = _size(unit["w_um"], sizing.CASCODE_L_UM)
    length = resistor_length(loads.resistance, rppd_w_um, kitdata.sheet["res_typ"], rppd)
    resistor = {"w_um": rppd_w_um, "l_um": round(length, 3)}
    resistor_cap = rppd.area_f_um2 * rppd_w_um * length + rppd.edge_f_um * 2 * (length + rppd_w_um)
    side = loads.i_ped / 2
    top = loads.top + 2 * loads.i_ped

    # OA1 pairs: the offset step between the pairs lands in the INL
    step_sigma = OFFSET_STEP_LSB * loads.lsb / math.sqrt(2)
    # OA2: offset only
    oa2_sigma = OA2_OFFSET_LSB * loads.lsb

    # flipped follower on two VBP units; MNY carries it, P_i and the resistor current
    follower_current = loads.i_ped
    follower = _at_gm_id("nmos", FOLLOWER_GM_ID, follower_current, FOLLOWER_L_UM)
    follower_point = _point("nmos", TYPICAL, FOLLOWER_L_UM, follower_current / follower["w_um"], VREFN_V)
    y_least = loads.i_ped + follower_current - OVERRANGE_LSB * loads.lsb / loads.resistance
    y_current = loads.top + loads.i_ped + follower_current
    mny, shunt = size_shunt(float(follower_point.vdsat), y_least, y_current)

    # first estimate of the pair sizes at the middle of their range, then the loops set the gm/ID
    results = {}
    for cell, pass_units, gate_units, resistance, pass_current in (
        ("gm", 2, 3, loads.resistance, top),
        ("ref", 1, 1 + stages, 2 * loads.resistance, loads.i_max / 2),
    ):
        gm_pass = float(_point("pmos", TYPICAL, unit["l_um"], pass_current / pass_units / unit["w_um"]).gm_id) * pass_current
        gate_cap = gate_units * _cap("pmos", unit_size, pass_current / pass_units / unit["w_um"])
        x_cap = pass_units * _junction("pmos", cascode) + resistor_cap * (1 if cell == "gm" else 2) / 2
        if cell == "gm":
            x_cap += 2 * _junction("nmos", stage_a["devices"]["MNP1"])
        oa1 = _loop(gm_pass, resistance, x_cap, gate_cap, bits, cell == "gm")
        y_cap = _junction("nmos", mny) + resistor_cap * (1 if cell == "gm" else 2) / 2
        if cell == "gm":
            y_cap += 2 * _junction("pmos", stage_a["devices"]["MPE"])
        results[cell] = {"oa1": oa1, "gm_pass_s": gm_pass, "gate_f": gate_cap, "x_f": x_cap, "y_f": y_cap}

    # the replica shares its op-amp pairs with fold_gm and takes the compensation they need; both
    # pairs of OA1 conduct in the middle of the range, so each gives half of the loop's gm there
    oa1_least = results["gm"]["oa1"]["gm_s"] / 2 / side
    gm_id_n, pair_n = _pair_gm_id("nmos", oa1_least, side, step_sigma, mismatch)
    gm_id_p, pair_p = _pair_gm_id("pmos", oa1_least, side, step_sigma, mismatch)
    oa2_gm_id, pair_2 = _pair_gm_id("pmos", PAIR_GM_ID_RANGE[0], side, oa2_sigma, mismatch)
    oa1_gm_id = max(gm_id_n, gm_id_p)
    opamps = {
        "MNA1P": pair_n, "MNA1M": pair_n,
        "MPA1P": pair_p, "MPA1M": pair_p,
        "MPA2P": pair_2, "MPA2M": pair_2,
        "MPA1L": _load("pmos", "nmos", gm_id_n, pair_n, side, mismatch),
        "MNA1L": _load("nmos", "pmos", gm_id_p, pair_p, side, mismatch),
        "MNA2L": _load("nmos", "pmos", oa2_gm_id, pair_2, side, mismatch),
        "MNA1T": _copy(stage_a, "MNP1"),
        "MPA1T1": _copy(stage_a, "MPE"), "MPA1T2": _copy(stage_a, "MPE"),
        "MPA2T1": _copy(stage_a, "MPE"), "MPA2T2": _copy(stage_a, "MPE"),
        "MNY": mny, "MNYF": follower,
        "MPYF1": _copy(stage_a, "MPE"), "MPYF2": _copy(stage_a, "MPE"),
    }
    opamps["MPA1O"] = dict(opamps["MPA1L"])
    opamps["MNA1O"] = dict(opamps["MNA1L"])
    opamps["MNA1K"] = dict(opamps["MNA1L"])
    opamps["MNA1J"] = dict(opamps["MNA1L"])
    opamps["MNA2O"] = dict(opamps["MNA2L"])

    # OA1 compensation from the poles of GP, X and the mirror nodes at each input point
    poles = {
        "LP1": _diode_pole("pmos", opamps["MPA1L"], opamps["MPA1O"],
                           [("nmos", pair_n), ("nmos", opamps["MNA1J"])], side),
        "LN1": _diode_pole("nmos", opamps["MNA1L"], opamps["MNA1O"], [("pmos", pair_p)], side),
        "LM1": _diode_pole("nmos", opamps["MNA1K"], opamps["MNA1J"], [("pmos", pair_p)], side),
    }
    gm_n, gm_p = gm_id_n * side, gm_id_p * side

    # OA1's inputs load X with about half their gate capacitance, because the tail node follows
    x_inputs = (_cap("nmos", pair_n, side / pair_n["w_um"]) + _cap("pmos", pair_p, side / pair_p["w_um"])) / 2
    gp_drains = sum(_junction(kind, opamps[name]) for kind, name in
                    (("pmos", "MPA1O"), ("nmos", "MNA1O"), ("nmos", "MNA1M")))
    span = VREFP_V - VREFN_V
    for cell, pass_units, resistance, currents in (
        ("gm", 2, loads.resistance, {"vrefn": 2 * loads.i_ped, "mid": span / 2 / loads.resistance + 2 * loads.i_ped,
                                     "vrefp": span / loads.resistance + 2 * loads.i_ped}),
        ("ref", 1, 2 * loads.resistance, {"vrefp": loads.i_max / 2}),
    ):
        oa1 = results[cell]["oa1"]
        points = []
        for name, current in currents.items():
            density = current / pass_units / unit["w_um"]
            gm_pass = float(_point("pmos", TYPICAL, unit["l_um"], density).gm_id) * current
            pairs = {"vrefn": (0.0, gm_p), "mid": (gm_n, gm_p), "vrefp": (gm_n, gm_p)}[name]
            points.append({"name": name, "gm_n_s": pairs[0], "gm_p_s": pairs[1], "gm_pass_s": gm_pass,
                           "resistance": resistance, "x_f": results[cell]["x_f"] + x_inputs, "poles_hz": poles,
                           "pass_current": current})
        fixed = results[cell]["gate_f"] + gp_drains
        oa1["compensation_f"] = oa1_compensation(points, fixed, OA1_PHASE_MARGIN_DEG)
        oa1["gp_f"] = fixed + oa1["compensation_f"]
        oa1["points"] = {point["name"]: dict(zip(("crossover_hz", "phase_margin_deg"), phase_margin(
            lambda f, q=point: oa1_response(f, q, oa1["gp_f"])))) for point in points}
        oa1["mirror_poles_hz"] = poles
        oa1["x_inputs_f"] = x_inputs

        # GP swings by the pass unit's VSG between the ends of the range on OA1's tail current
        vsg = [float(_point("pmos", TYPICAL, unit["l_um"], current / pass_units / unit["w_um"]).vgs)
               for current in (min(currents.values()), max(currents.values()))]
        oa1["gp_swing_v"] = abs(vsg[1] - vsg[0])
        oa1["slew_s"] = oa1["gp_f"] * oa1["gp_swing_v"] / (2 * side)
        slowest = min(value["crossover_hz"] for value in oa1["points"].values())
        oa1["settle_s"] = oa1["slew_s"] + math.log(2 ** (bits + 1)) / (2 * math.pi * slowest)

        # follower loop on YA and OA2 on GY, with MNY at the cell's least and greatest current
        shunt_currents = (y_least, y_current) if cell == "gm" else (loads.i_max / 2 + follower_current,) * 2
        gm_shunt = [float(_point("nmos", TYPICAL, Y_L_UM, current / mny["w_um"]).gm_id) * current
                    for current in shunt_currents]
        gm_follower = float(follower_point.gm_id) * follower_current
        y_cap = results[cell]["y_f"] + _cap("nmos", follower, follower_current / follower["w_um"]) + \
            _cap("pmos", pair_2, side / pair_2["w_um"])
        ya_fixed = _cap("nmos", mny, shunt_currents[1] / mny["w_um"]) + _junction("nmos", follower) + \
            2 * _junction("pmos", stage_a["devices"]["MPE"])
        fvf = follower_loop(gm_shunt, gm_follower, resistance, y_cap, ya_fixed)
        gy_fixed = _cap("nmos", follower, follower_current / follower["w_um"]) + \
            _junction("nmos", opamps["MNA2O"]) + _junction("pmos", pair_2)
        ya_level = float(_point("nmos", TYPICAL, Y_L_UM, shunt_currents[0] / mny["w_um"]).vgs)
        results[cell]["follower"] = dict(fvf, gm_shunt_s=gm_shunt, gm_follower_s=gm_follower, y_f=y_cap,
                                         ya_fixed_f=ya_fixed, shunt=shunt, cap_vsg_v=VDD_V - ya_level)
        results[cell]["oa2"] = dict(oa2_loop(oa2_gm_id * side, fvf["crossover_hz"][0], gy_fixed),
                                    gm_s=oa2_gm_id * side, gy_fixed_f=gy_fixed,
                                    cap_vgs_v=VREFN_V + float(follower_point.vgs))

    gm_devices = dict(opamps)
    gm_devices.update({
        "MPA1C": _mos_cap("pmos", results["gm"]["oa1"]["compensation_f"]),
        "MNA2C": _mos_cap("nmos", results["gm"]["oa2"]["compensation_f"], results["gm"]["oa2"]["cap_vgs_v"]),
        "MPYC": _mos_cap("pmos", results["gm"]["follower"]["compensation_f"], results["gm"]["follower"]["cap_vsg_v"]),
        "MPP1": unit_size, "MPP2": unit_size, "MPK": unit_size,
        "MPPC1": cascode, "MPPC2": cascode, "MPKC": cascode,
        "RX": resistor,
        "MNS1": _copy(stage_a, "MNP1"), "MNS2": _copy(stage_a, "MNP1"),
        "MPY1": _copy(stage_a, "MPE"), "MPY2": _copy(stage_a, "MPE"),
        "MNO": _copy(stage_a, "MNP1"), "MNOC": _output_cascode(stage_a),
        "MPO1": _copy(stage_a, "MPE"), "MPO2": _copy(stage_a, "MPE"),
        "MPOC1": _copy(stage_a, "MPEC"), "MPOC2": _copy(stage_a, "MPEC"),
    })

    ref_devices = dict(opamps)
    ref_devices.update({
        "MPA1C": _mos_cap("pmos", results["ref"]["oa1"]["compensation_f"]),
        "MNA2C": _mos_cap("nmos", results["ref"]["oa2"]["compensation_f"], results["ref"]["oa2"]["cap_vgs_v"]),
        "MPYC": _mos_cap("pmos", results["ref"]["follower"]["compensation_f"], results["ref"]["follower"]["cap_vsg_v"]),
        "MPP": unit_size, "MPPC": cascode,
        "RX1": resistor, "RX2": resistor,
        "MPD1": unit_size, "MPD2": unit_size,
    })
    copy_errors = {}
    for k, stage_class in enumerate(sizing.stage_classes(stages), start=1):
        ratio = designs[stage_class]["i_max_ua"] / stage_a["i_max_ua"]
        fingers = unit_size["ng"]
        finger = round(unit_size["w_um"] / fingers * ratio / GRID_UM) * GRID_UM
        width = round(finger * fingers, 3)
        ref_devices[f"MPC{k}"] = {"w_um": width, "l_um": unit_size["l_um"], "ng": fingers}
        ref_devices[f"MPCC{k}"] = {"w_um": width, "l_um": sizing.CASCODE_L_UM, "ng": fingers}
        copy_errors[k] = width / (unit_size["w_um"] * ratio) - 1

    figures = {
        "resistance_ohm": loads.resistance, "unit": unit, "unit_sigma": sigma, "sigmas": sigmas,
        "loops": results, "oa1_pair_gm_id": (gm_id_n, gm_id_p), "oa2_pair_gm_id": oa2_gm_id,
        "copy_errors": copy_errors, "resistor_cap_f": resistor_cap, "lsb_v": loads.lsb,
        "standing_ua": 2 * loads.i_ped * 1e6, "offset_step_sigma_v": step_sigma * math.sqrt(2),
    }
    return gm_devices, ref_devices, figures


def _gm_id_curve(kind, length):
    """(gm/ID, log density) along the tt table at one length, gm/ID rising."""
    density = np.exp(np.linspace(np.log(1e-9), np.log(3e-5), 400))
    values = gmid.point(kind, *TYPICAL, length, density).gm_id
    keep = np.isfinite(values)
    order = np.argsort(values[keep])
    return values[keep][order], np.log(density[keep][order])


# budget term that each device group answers to, written into the design files
BASIS = {
    "pass": "copy spread: sigma of one unit within the stage budget's reference copy and the gain row's rest",
    "pass_saturation": "pass device and cascode saturated at VIN = VREFP + 4 LSB, VDD = 3.0 V, ss -40 C",
    "resistor": "transconductor gain: R = 1.5 V / I_max in rppd of the sizer's width",
    "oa1_pairs": "offset step between the pairs (INL), and the OA1 loop's unity-gain target",
    "oa1_loads": "offset: the loads take as much offset variance as the pairs",
    "oa2": "offset of the converter only, at the least gm/ID of the range",
    "y_follower": "MNYF at gm/ID 20 on two VBP units; MNY at the highest gm/ID from 10 down that leaves MNYF "
                  "0.1 V over its VDSAT at its least current",
    "compensation": "OA1: 55 degrees in the model of GP, X and the mirror poles at VREFN, mid-range and VREFP; "
                    "follower loop: 60 degrees against the pole of Y on the follower's gm at full scale; "
                    "OA2: a tenth of the follower loop's least crossover",
    "output_cascode": "MNOC as one finger of MNCP1, for its margin at ss on stage 1's input node",
    "bias_units": "pedestal, standing current and tails in units of MNP1, MNCP1, MPE and MPEC of stage class a",
    "copies": "one unit a stage, width scaled by the stage's I_max over class a on the 5 nm grid",
}


def design_files(designs, kit, kitdata, rppd_w_um, bits, stages, command):
    """The fold_gm and fold_ref design dictionaries as written to their files, and the figures."""
    gm_devices, ref_devices, figures = size_frontend(designs, kit, kitdata, rppd_w_um, bits, stages)
    stage_a = designs["a"]
    common = {
        "generator": f"written by {command} (chafold.frontend_sizing); do not edit",
        "kit": kit.name,
        "i_max_ua": stage_a["i_max_ua"],
        "i_ped_ua": stage_a["i_ped_ua"],
        "rppd_w_um": rppd_w_um,
        "resistance_ohm": round(figures["resistance_ohm"], 1),
        "basis": BASIS,
    }
    gm = {**common, "cell": frontend.GM_CELL, "name": f"fold{bits}_gm",
          "standing_ua": round(figures["standing_ua"], 4), "devices": gm_devices}
    ref = {**common, "cell": frontend.REF_CELL, "name": f"fold{bits}_ref", "stages": stages,
           "copy_errors": {str(k): round(v, 6) for k, v in figures["copy_errors"].items()}, "devices": ref_devices}
    gm["generator"] = ref["generator"] = common["generator"]
    return gm, ref, figures
