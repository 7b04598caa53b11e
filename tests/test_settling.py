import math

import numpy as np
import pytest

from chafold import settling
from chafold.sizing import last_extreme


class ConstantGm:
    """Stand-in device whose gm does not depend on its current."""

    def __init__(self, gm, swing=0.0):
        self.value = gm
        self.swing = swing

    def gm(self, current):
        return np.full(np.shape(current), self.value)

    def gate_swing(self, low, high):
        return np.full(np.broadcast(low, high).shape, self.swing)


def test_diode_with_constant_gm_settles_in_the_closed_form_time():
    capacitance, gm = 1e-12, 100e-6
    time, tau = settling.diode_settle(capacitance, ConstantGm(gm), 10e-6, 30e-6, 0.1e-6)
    assert time == pytest.approx(capacitance / gm * math.log(20e-6 / 0.1e-6), rel=0.01)
    assert tau == pytest.approx(capacitance / gm, rel=1e-12)


def test_diode_falling_step_takes_the_same_time_as_the_rising_one():
    device = ConstantGm(100e-6)
    rising, _ = settling.diode_settle(1e-12, device, 10e-6, 30e-6, 0.1e-6)
    falling, _ = settling.diode_settle(1e-12, device, 30e-6, 10e-6, 0.1e-6)
    assert falling == pytest.approx(rising, rel=1e-9)


def test_step_below_the_tolerance_takes_no_time():
    time, tau = settling.diode_settle(1e-12, ConstantGm(100e-6), 10e-6, 10.05e-6, 0.1e-6)
    assert time == 0.0
    assert tau == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow_first", "slow_last"])
def test_cascade_takes_the_slowest_node_and_adds_the_other_time_constants(order):
    slow, fast = (50e-9, 10e-9), (20e-9, 4e-9)
    poles = [(slow, fast)[i] for i in order]
    assert settling.cascade(poles) == pytest.approx(50e-9 + 4e-9, rel=1e-12)


def test_cascade_adds_the_delays():
    assert settling.cascade([(50e-9, 10e-9), (20e-9, 4e-9)], [3e-9, 2e-9]) == pytest.approx(59e-9, rel=1e-12)


def test_cascade_picks_the_slowest_node_of_every_point():
    first = (np.array([50e-9, 20e-9]), np.array([10e-9, 4e-9]))
    second = (np.array([20e-9, 50e-9]), np.array([4e-9, 10e-9]))
    assert settling.cascade([first, second]) == pytest.approx([54e-9, 54e-9], rel=1e-12)


def buffered(gate, drain, start, final, swing=0.0):
    device, follower = ConstantGm(100e-6, swing), ConstantGm(400e-6)
    return settling.buffered_settle(gate, drain, device, follower, 20e-6, start, final, 0.1e-6)


def test_buffered_time_constant_follows_the_drain_capacitance_when_it_is_larger():
    # 1.7 x 0.2 pF / 400 uS is 0.85 ns against 2 pF / 100 uS
    time, tau = buffered(0.2e-12, 2e-12, 10e-6, 30e-6)
    assert tau == pytest.approx(2e-12 / 100e-6, rel=1e-12)
    assert time == pytest.approx(tau * math.log(200), rel=1e-9)


def test_buffered_time_constant_follows_the_gate_loop_when_it_is_larger():
    # 1.7 x 4 pF / 400 uS is 17 ns against 0.5 pF / 100 uS
    time, tau = buffered(4e-12, 0.5e-12, 10e-6, 30e-6)
    assert tau == pytest.approx(1.7 * 4e-12 / 400e-6, rel=1e-12)
    assert time == pytest.approx(tau * math.log(200), rel=1e-9)


def test_buffered_falling_step_slews_the_gate_on_the_follower_bias_first():
    rising, tau = buffered(1e-12, 2e-12, 10e-6, 30e-6, swing=0.3)
    falling, _ = buffered(1e-12, 2e-12, 30e-6, 10e-6, swing=0.3)
    assert falling - rising == pytest.approx(1e-12 * 0.3 / 20e-6, rel=1e-9)


def test_buffered_step_below_the_tolerance_takes_no_time():
    time, tau = buffered(1e-12, 2e-12, 10e-6, 10.05e-6, swing=0.3)
    assert time == 0.0
    assert tau == 0.0


@pytest.mark.parametrize(
    "values, extreme",
    [([0.0, 1.0, 3.0, 2.0, 1.0], 3.0), ([3.0, 2.0, 0.5, 1.0, 2.0], 0.5)],
    ids=["rising_then_falling", "falling_then_rising"],
)
def test_last_extreme_is_the_start_of_the_last_run(values, extreme):
    assert last_extreme(np.array(values)) == extreme


def test_last_extreme_of_a_monotonic_run_is_its_first_value():
    assert last_extreme(np.array([1.0, 2.0, 4.0])) == 1.0


def test_last_extreme_works_column_by_column():
    values = np.array([[0.0, 3.0], [1.0, 2.0], [3.0, 0.5], [2.0, 1.0], [1.0, 2.0]])
    assert last_extreme(values).tolist() == [3.0, 0.5]
