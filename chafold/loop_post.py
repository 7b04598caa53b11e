"""Loop gain, margins and ringing of the stage_loops testbench.

T is the return ratio, positive and real at low frequency for a negative
feedback loop, and the closed loop goes as 1/(1 + T). The phase margin is 180
degrees plus the phase of T at the last downward crossing of |T| = 1. The gain
margin is -20 log10 |T| where T is negative and real, which is where its phase
crosses an odd multiple of 180 degrees.
"""

from dataclasses import dataclass

import numpy as np

MIN_POINTS = 20
UNDECIDED_MARGIN = 0.0
RINGING_FLOOR = 1e-3
FINAL_SHARE = 0.05


class LoopDataError(Exception):
    pass


@dataclass(frozen=True)
class Margins:
    phase_margin_deg: float
    gain_margin_db: float
    crossover_hz: float | None
    phase_crossover_hz: float | None
    note: str | None = None

    @property
    def undecided(self):
        return self.note is not None and self.note.startswith("undecided")


def tian_loop_gain(voltage_drive, voltage_current, current_drive, current_current):
    """Loop gain from the two injections at the break.

    The break source runs from the driven side (the original net) to the probe
    side, and the injected current enters the driven side. Each run gives the
    voltage of the driven side and the current through the break source, the
    voltage run with the break source at 1 and the current source at 0, and the
    current run the other way round.
    """
    arrays = [
        np.asarray(value, dtype=complex) for value in (voltage_drive, voltage_current, current_drive, current_current)
    ]
    if len({array.shape for array in arrays}) != 1:
        raise LoopDataError("the four injection results differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopDataError("an injection result is not finite")
    a, c, d, b = arrays
    combined = 2 * (c * d - a * b) + a + b
    if np.any(combined == 1):
        raise LoopDataError("the injections give an infinite loop gain")
    return combined / (1 - combined)


def response(loop_gain):
    """Magnitude and unwrapped phase in degrees of a complex loop gain."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    return np.abs(loop_gain), np.degrees(np.unwrap(np.angle(loop_gain)))


def _check(freq, magnitude, phase):
    arrays = [np.asarray(value, dtype=float) for value in (freq, magnitude, phase)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise LoopDataError("frequency, magnitude and phase differ in length")
    if arrays[0].size < MIN_POINTS:
        raise LoopDataError(f"{arrays[0].size} frequency points, fewer than {MIN_POINTS}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopDataError("a frequency, magnitude or phase is not finite")
    if arrays[0][0] <= 0 or np.any(np.diff(arrays[0]) <= 0):
        raise LoopDataError("the frequencies are not positive and rising")
    if np.any(arrays[1] < 0):
        raise LoopDataError("a magnitude is negative")
    return arrays


def _crossing(freq, level, k, target):
    """Frequency and fraction of the step between points k and k+1 where level reaches target."""
    t = (target - level[k]) / (level[k + 1] - level[k])
    log_f = np.log10(freq[k]) + t * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    return 10**log_f, t


def margins(freq, magnitude, phase):
    freq, magnitude, phase = _check(freq, magnitude, phase)
    phase = np.degrees(np.unwrap(np.radians(phase)))
    phase -= 360 * np.ceil((phase[0] - 180) / 360)
    gain_db = 20 * np.log10(np.maximum(magnitude, 1e-300))

    if magnitude[-1] >= 1:
        note = f"undecided: |T| is {magnitude[-1]:.3g} at {freq[-1]:.3g} Hz, the top of the sweep"
        return Margins(UNDECIDED_MARGIN, UNDECIDED_MARGIN, None, None, note)

    turns = np.floor((phase + 180) / 360)
    phase_points = []
    for k in np.nonzero(np.diff(turns) != 0)[0]:
        target = 360 * max(turns[k], turns[k + 1]) - 180
        f, t = _crossing(freq, phase, k, target)
        phase_points.append((f, gain_db[k] + t * (gain_db[k + 1] - gain_db[k])))

    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if down.size == 0:
        return Margins(180.0, float(-gain_db.max()), None, None, "no crossover: |T| stays below 1")

    k = down[-1]
    crossover, t = _crossing(freq, gain_db, k, 0.0)
    margin = 180 + phase[k] + t * (phase[k + 1] - phase[k])
    margin = float(margin - 360 * np.ceil((margin - 180) / 360))

    if phase_points:
        f_phase, worst_db = max(phase_points, key=lambda point: point[1])
        return Margins(margin, float(-worst_db), float(crossover), float(f_phase))
    note = "the phase of T does not reach -180 degrees in the sweep; the gain margin is |T| at its top"
    return Margins(margin, float(-gain_db[-1]), float(crossover), None, note)


def least(values):
    """Name and value of the smallest entry; the first one listed wins a tie."""
    if not values:
        raise LoopDataError("no values to choose from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def two_pole_overshoot(phase_margin_deg):
    """Step overshoot of the closed loop T/(1 + T) for T = wn^2 / (s (s + 2 zeta wn))."""
    if phase_margin_deg <= 0:
        return 1.0
    if phase_margin_deg >= 90:
        return 0.0
    slope = np.tan(np.radians(phase_margin_deg))
    zeta = ((4 / slope**2 + 2) ** 2 - 4) ** -0.25
    if zeta >= 1:
        return 0.0
    return float(np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)))


def ringing(time, value, start):
    """Ratio of the second swing of a step response about its final value to the first.

    The swings are the stationary extrema after start, merged where two in a
    row lie on one side of the final value. Successive swings of a damped
    two-pole response shrink by the overshoot factor of that pair of poles,
    whatever zero the path to the observed net adds, so the ratio is compared
    with two_pole_overshoot. Only the first pair is used, because a slower
    loop elsewhere in the stage leaves a tail that later swings ride on.
    Swings under RINGING_FLOOR of the largest deviation are numerical noise
    and are left out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise LoopDataError("time and value differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise LoopDataError("a transient sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise LoopDataError("the transient times do not rise")
    after = time > start
    if np.count_nonzero(after) < MIN_POINTS or np.count_nonzero(~after) < 1:
        raise LoopDataError(f"too few transient samples either side of {start:g} s")
    if np.ptp(value) == 0:
        raise LoopDataError("the observed net does not move after the step")

    window = time[after]
    tail = window >= window[-1] - FINAL_SHARE * (window[-1] - start)
    deviation = value[after] - value[after][tail].mean()
    floor = RINGING_FLOOR * np.abs(deviation).max()

    slope = np.sign(np.diff(deviation))
    moving = np.nonzero(slope)[0]
    turns = moving[1:][slope[moving[1:]] != slope[moving[:-1]]]
    swings = []
    for index in turns:
        swing = deviation[index]
        if abs(swing) <= floor:
            continue
        if swings and np.sign(swing) == np.sign(swings[-1]):
            if abs(swing) > abs(swings[-1]):
                swings[-1] = swing
            continue
        if len(swings) == 2:
            break
        swings.append(swing)
    if len(swings) < 2:
        return 0.0
    return float(abs(swings[1] / swings[0]))
