import numpy as np
import pytest
from scipy import signal

from chafold.loop_post import (
    LoopDataError,
    least,
    margins,
    response,
    ringing,
    tian_loop_gain,
    two_pole_overshoot,
)

# rows of the stage_loops bench
PHASE_MARGIN_MIN_DEG = 45
GAIN_MARGIN_MIN_DB = 10

FREQ = np.logspace(3, 10, 281)
S = 2j * np.pi * FREQ


def integrator_pole(phase_margin_deg, pole_hz=50e6):
    """T = wu / (s (1 + s/p)) with its crossover placed for the given phase margin."""
    pole = 2 * np.pi * pole_hz
    crossover = pole * np.tan(np.radians(90 - phase_margin_deg))
    unity = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    return unity / (S * (1 + S / pole))


def three_poles(gain_margin_db, pole_hz=1e6):
    # the phase reaches -180 degrees at sqrt(3) p, where |T| is T0/8
    dc_gain = 8 / 10 ** (gain_margin_db / 20)
    return dc_gain / (1 + S / (2 * np.pi * pole_hz)) ** 3


def measured(loop_gain, freq=FREQ):
    return margins(freq, *response(loop_gain))


def injections(y11, y12, y21, y22):
    """Driven-side voltage and break current for the voltage run and the current run of a two-port."""
    results = []
    for voltage, current in ((1, 0), (0, 1)):
        # unknowns vx, vy, i through the break source from x to y
        matrix = np.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
        vx, _, through = np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))
        results += [vx, through]
    return results


def test_tian_gives_the_return_ratio_of_a_bilateral_two_port():
    y11, y12, y21, y22 = 2e-5 + 3e-6j, 1.5e-3 - 2e-5j, 4e-6 + 1e-6j, 7e-6 + 9e-6j
    drive_v, break_v, drive_i, break_i = injections(y11, y12, y21, y22)
    assert tian_loop_gain(drive_v, break_v, drive_i, break_i) == pytest.approx((y12 + y21) / (y11 + y22))


def test_tian_does_not_depend_on_the_direction_of_the_break():
    y11, y12, y21, y22 = 2e-5 + 3e-6j, 1.5e-3 - 2e-5j, 4e-6 + 1e-6j, 7e-6 + 9e-6j
    forward = tian_loop_gain(*injections(y11, y12, y21, y22))
    reverse = tian_loop_gain(*injections(y22, y21, y12, y11))
    assert forward == pytest.approx(reverse)


def test_negative_feedback_gives_positive_loop_gain():
    # diode: the gate on the probe side sinks gm vy from the driven side
    gm, driven, load = 1e-4, 1e-7, 0.0
    loop_gain = tian_loop_gain(*injections(driven, gm, 0.0, load))
    assert loop_gain.real == pytest.approx(gm / driven)
    assert abs(loop_gain.imag) < 1e-9 * abs(loop_gain)


def test_positive_feedback_fails_the_phase_margin():
    result = measured(-integrator_pole(60))
    assert result.phase_margin_deg < PHASE_MARGIN_MIN_DEG


def test_two_pole_loop_has_its_designed_margin():
    assert measured(integrator_pole(60)).phase_margin_deg == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("pole_hz, dc_gain", [(1e4, 3e3), (2e5, 30)])
def test_two_finite_poles_have_the_computed_margin(pole_hz, dc_gain):
    p1, p2 = 2 * np.pi * pole_hz, 2 * np.pi * 40e6
    # |T| = 1 where (1 + w^2/p1^2)(1 + w^2/p2^2) = T0^2, a quadratic in w^2
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - dc_gain**2])
    crossover = np.sqrt(roots[roots > 0][0])
    expected = 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))
    result = measured(dc_gain / ((1 + S / p1) * (1 + S / p2)))
    assert result.phase_margin_deg == pytest.approx(expected, abs=0.1)
    assert result.crossover_hz == pytest.approx(crossover / (2 * np.pi), rel=0.01)


def test_phase_margin_just_past_limit():
    assert measured(integrator_pole(PHASE_MARGIN_MIN_DEG - 0.1)).phase_margin_deg < PHASE_MARGIN_MIN_DEG


def test_phase_margin_just_inside_limit():
    assert measured(integrator_pole(PHASE_MARGIN_MIN_DEG + 0.1)).phase_margin_deg >= PHASE_MARGIN_MIN_DEG


def test_gain_margin_of_three_poles():
    result = measured(three_poles(12))
    assert result.gain_margin_db == pytest.approx(12, abs=0.05)
    assert result.phase_crossover_hz == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)


def test_gain_margin_just_past_limit():
    assert measured(three_poles(GAIN_MARGIN_MIN_DB - 0.1)).gain_margin_db < GAIN_MARGIN_MIN_DB


def test_gain_margin_just_inside_limit():
    assert measured(three_poles(GAIN_MARGIN_MIN_DB + 0.1)).gain_margin_db >= GAIN_MARGIN_MIN_DB


def test_loop_below_unity_has_no_crossover():
    result = measured(0.5 / (1 + S / (2 * np.pi * 1e6)) ** 3)
    assert result.phase_margin_deg == 180
    assert result.gain_margin_db == pytest.approx(-20 * np.log10(0.5), abs=0.01)
    assert result.crossover_hz is None


def test_loop_above_unity_at_the_top_is_undecided_and_fails():
    # a zero at 1 MHz holds |T| at 10 up to the top of the sweep
    result = measured(1e4 / (1 + S / (2 * np.pi * 1e3)) * (1 + S / (2 * np.pi * 1e6)))
    assert result.undecided
    assert result.phase_margin_deg < PHASE_MARGIN_MIN_DEG
    assert result.gain_margin_db < GAIN_MARGIN_MIN_DB


def test_last_downward_crossing_sets_the_phase_margin():
    # |T| falls under 1 near 3 kHz, rises again through a double zero and falls through 1 near 60 MHz
    hz = 2 * np.pi
    loop_gain = 1.2 / (1 + S / (hz * 5e3)) * (1 + S / (hz * 5e4)) ** 2 / (1 + S / (hz * 5e6)) ** 2
    assert measured(loop_gain).crossover_hz > 1e7


@pytest.mark.parametrize("first, second", [(50.0, 40.0), (40.0, 50.0)])
def test_least_picks_the_smaller_value_in_either_order(first, second):
    name, value = least({"wilson": first, "clamp": second})
    assert value == min(first, second)
    assert name == ("wilson" if first < second else "clamp")


def test_least_of_nothing_fails():
    with pytest.raises(LoopDataError):
        least({})


@pytest.mark.parametrize("cut", [0, 5, 19])
def test_short_response_fails(cut):
    magnitude, phase = response(integrator_pole(60))
    with pytest.raises(LoopDataError):
        margins(FREQ[:cut], magnitude[:cut], phase[:cut])


@pytest.mark.parametrize("spoil", ["nan", "length", "order", "negative"])
def test_garbled_response_fails(spoil):
    freq = FREQ.copy()
    magnitude, phase = response(integrator_pole(60))
    if spoil == "nan":
        phase[100] = np.nan
    elif spoil == "length":
        magnitude = magnitude[:-1]
    elif spoil == "order":
        freq[[10, 11]] = freq[[11, 10]]
    else:
        magnitude[50] = -magnitude[50]
    with pytest.raises(LoopDataError):
        margins(freq, magnitude, phase)


def test_tian_rejects_unequal_lengths():
    with pytest.raises(LoopDataError):
        tian_loop_gain(np.ones(5), np.ones(5), np.ones(4), np.ones(5))


def closed_loop_step(phase_margin_deg, zero_hz=None):
    """Step response of T/(1 + T) for the integrator and pole loop, with an optional zero on the path."""
    pole = 2 * np.pi * 50e6
    crossover = pole * np.tan(np.radians(90 - phase_margin_deg))
    unity = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    numerator = [unity * pole]
    if zero_hz is not None:
        numerator = np.polymul(numerator, [1 / (2 * np.pi * zero_hz), 1])
    system = signal.lti(numerator, [1, pole, unity * pole])
    time = np.linspace(0, 40 / (crossover / (2 * np.pi)), 20000)
    _, output = signal.step(system, T=time)
    delay = 1e-9
    return np.concatenate([[-delay], time]), np.concatenate([[0.0], output])


@pytest.mark.parametrize("phase_margin_deg", [30, 45, 60])
def test_ringing_of_a_two_pole_loop_matches_its_phase_margin(phase_margin_deg):
    time, output = closed_loop_step(phase_margin_deg)
    expected = two_pole_overshoot(measured(integrator_pole(phase_margin_deg)).phase_margin_deg)
    assert ringing(time, output, 0.0) == pytest.approx(expected, rel=0.03)


def test_ringing_ignores_a_zero_on_the_observed_path():
    time, output = closed_loop_step(40, zero_hz=3e6)
    assert ringing(time, output, 0.0) == pytest.approx(two_pole_overshoot(40), rel=0.05)


def test_ringing_ignores_the_tail_of_a_slower_loop():
    time, output = closed_loop_step(40)
    tail = 0.03 * np.exp(-np.maximum(time, 0) / (5 * time[-1])) * (time > 0)
    assert ringing(time, output - tail, 0.0) == pytest.approx(two_pole_overshoot(40), rel=0.1)


def test_two_pole_overshoot_at_45_degrees():
    assert two_pole_overshoot(45) == pytest.approx(0.234, abs=0.002)


def test_first_order_step_does_not_ring():
    time = np.linspace(-1e-9, 1e-6, 2000)
    output = np.where(time > 0, 1 - np.exp(-time / 1e-7), 0.0)
    assert ringing(time, output, 0.0) == 0.0


def test_noise_after_a_settled_decay_does_not_ring():
    time = np.linspace(-1e-9, 1e-6, 4000)
    output = np.where(time > 0, np.exp(-time / 5e-8), 0.0)
    rng = np.random.default_rng(1)
    output[time > 5e-7] += 1e-9 * rng.standard_normal(np.count_nonzero(time > 5e-7))
    assert ringing(time, output, 0.0) == 0.0


@pytest.mark.parametrize("spoil", ["nan", "short", "flat", "order"])
def test_garbled_step_fails(spoil):
    time, output = closed_loop_step(45)
    if spoil == "nan":
        output[500] = np.nan
    elif spoil == "short":
        time, output = time[:10], output[:10]
    elif spoil == "flat":
        output = np.zeros_like(output)
    else:
        time[[100, 101]] = time[[101, 100]]
    with pytest.raises(LoopDataError):
        ringing(time, output, 0.0)
