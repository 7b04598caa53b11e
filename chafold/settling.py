"""Large-signal settling of the signal nodes of a folder stage."""

import numpy as np

from chafold import gmid

THERMAL_VOLTAGE_27C = 0.025852

# Gauss-Legendre points on the logarithm of the distance to the final current
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(6)


def thermal_voltage(temp_c):
    return THERMAL_VOLTAGE_27C * (temp_c + 273.15) / 300.15


class Device:
    """A device of fixed size whose gm follows the EKV interpolation.

    gm/ID = 2 / (n U_T (1 + sqrt(1 + 4 IC))) with IC = I / I_spec. The slope
    factor n comes from the table's weakest inversion at the device's length
    and the specific current from the table's gm/ID at the reference current,
    so that the fit is exact there. A node held by a loop sees ratio times
    the device's gm.
    """

    def __init__(self, kind, corner, temp_c, w_um, l_um, reference_a, vsb=0.0, ratio=1.0, point=gmid.point):
        self.ratio = ratio
        self.w_um = np.asarray(w_um, dtype=float)
        self.l_um = np.asarray(l_um, dtype=float)
        ut = thermal_voltage(temp_c)
        weak = point(kind, corner, temp_c, self.l_um, _weak_density(kind, corner, temp_c, self.l_um), vsb)
        self.n_ut = 1.0 / weak.gm_id
        here = point(kind, corner, temp_c, self.l_um, np.asarray(reference_a) / self.w_um, vsb)
        self.point = here
        root = np.maximum(2.0 / (self.n_ut * here.gm_id) - 1.0, 1.0 + 1e-9)
        level = (root**2 - 1.0) / 4.0
        self.i_spec = np.asarray(reference_a) / level
        self.ut = ut

    def gm(self, current):
        level = np.asarray(current) / self.i_spec
        return self.ratio * 2.0 * current / (self.n_ut * (1.0 + np.sqrt(1.0 + 4.0 * level)))

    def gate_swing(self, low, high):
        """Gate-voltage difference between two currents, from the EKV charge law."""
        return self._vp(high) - self._vp(low)

    def _vp(self, current):
        level = np.maximum(np.asarray(current) / self.i_spec, 1e-12)
        q = np.sqrt(0.25 + level) - 0.5
        return self.n_ut * (2.0 * q + np.log(q))


def _weak_density(kind, corner, temp_c, l_um):
    table = gmid.load(kind, corner, temp_c)
    lowest = np.exp(table.log_id[0, :, 1])
    return np.exp(np.interp(np.log(l_um), table.log_l, np.log(lowest)))


def diode_settle(capacitance, device, start, final, tolerance):
    """Time for a diode-connected node to bring its current within tolerance of final.

    The node integrates C dV/dt = I_final - I(V), so the time is the integral
    of C / (gm(I) |I_final - I|) dI from the start current to the tolerance,
    taken on the logarithm of the distance.
    """
    distance = np.abs(np.asarray(final) - np.asarray(start))
    tolerance = np.minimum(np.asarray(tolerance, float), np.maximum(distance, 1e-30))
    upper = np.log(np.maximum(distance, tolerance))
    lower = np.log(tolerance)
    half = (upper - lower) / 2
    middle = (upper + lower) / 2
    direction = np.sign(np.asarray(start) - np.asarray(final))
    total = 0.0
    for x, w in zip(_NODES, _WEIGHTS):
        current = final + direction * np.exp(middle + half * x)
        total = total + w / device.gm(np.maximum(current, 1e-12))
    moving = distance > tolerance
    tau = np.where(moving, capacitance / device.gm(np.maximum(final, 1e-12)), 0.0)
    return np.where(moving, capacitance * half * total, 0.0), tau


def buffered_settle(gate_capacitance, input_capacitance, device, follower, follower_current, start, final, tolerance):
    """Settling of a mirror whose gates are driven by a source follower.

    The input node X (a cascode drain) and the gate node G form a two-pole
    loop. Its compensation sets C_X so that the loop's unity-gain frequency
    gm / C_X stays below gm_f / (1.7 C_G), which leaves about 60 degrees of
    phase margin, and the node settles with that time constant. When the
    current falls the follower can only sink its own bias, so G slews at
    I_b / C_G first. Returns the settling time and the time constant.
    """
    gm_follower = follower.gm(follower_current)
    distance = np.abs(np.asarray(final) - np.asarray(start))
    tolerance = np.minimum(np.asarray(tolerance, float), np.maximum(distance, 1e-30))
    # the loop's tail follows the gm at the larger of the two currents in both
    # directions (buffered_mirror testbench, 40 uA and 1 pF: 48.5 ns up, 35 ns down)
    loop_gm = device.gm(np.maximum(np.maximum(start, final), 1e-12))
    compensation = np.maximum(input_capacitance, 1.7 * loop_gm * gate_capacitance / gm_follower)
    tau = compensation / loop_gm
    tail = tau * np.log(np.maximum(distance, tolerance) / tolerance)
    falling = np.asarray(final) < np.asarray(start)
    slew = np.where(falling, gate_capacitance * np.abs(device.gate_swing(final, start)) / follower_current, 0.0)
    moving = distance > tolerance
    return np.where(moving, slew + tail, 0.0), np.where(moving, tau, 0.0)


def slew(capacitance, swing, current):
    return capacitance * swing / current


def cascade(poles, delays=()):
    """Settling of a cascade of nodes from each node's own (time, time constant).

    The slowest node's own settling sets the tail and every other node adds
    its time constant as a delay (the Elmore sum), or its own settling time
    where that is shorter, so poles in series do not each spend their whole
    settling time; slewing nodes add their slew time.
    """
    times = np.stack(np.broadcast_arrays(*[t for t, _ in poles]))
    taus = np.stack(np.broadcast_arrays(*[tau for _, tau in poles]))
    # a node that needs less than one time constant delays the rest by its own time only
    delay = np.minimum(taus, times)
    slowest = np.argmax(times, axis=0)
    others = delay.sum(axis=0) - np.take_along_axis(delay, slowest[None], 0)[0]
    return times.max(axis=0) + others + sum(delays)
