import math

import numpy as np
import pytest

from chafold import sizer, sizing


def evaluation(*rows):
    return sizing.Evaluation({}, "buffered", np.array([1000.0]), list(rows), {}, {})


def supply(value):
    return sizing.Row("supply", "tt", np.array([value]), 1.8, "max", "mA")


def margin(value):
    return sizing.Row("sat_margin", "ss", np.array([value]), 0.05, "min", "V")


def settling(value):
    return sizing.Row("settling", "ss", np.array([value]), 80.0, "max", "ns")


def test_penalty_of_a_feasible_point_is_zero():
    assert sizer.penalty(evaluation(supply(1.7), margin(0.06))).tolist() == [0.0]


def test_penalty_past_a_limit_is_the_normalised_shortfall():
    assert sizer.penalty(evaluation(supply(1.7), margin(0.04)))[0] == pytest.approx(0.01 / 0.05)


def test_penalty_adds_the_shortfalls_of_every_row():
    assert sizer.penalty(evaluation(supply(1.98), margin(0.04)))[0] == pytest.approx(0.1 + 0.2)


def test_penalty_of_an_undefined_row_is_infinite():
    assert sizer.penalty(evaluation(supply(1.7), margin(np.nan))).tolist() == [math.inf]


def test_penalty_leaves_out_the_ignored_rows():
    assert sizer.penalty(evaluation(supply(1.7), settling(120.0)), ignore=("settling",)).tolist() == [0.0]


def test_worst_settling_is_the_slowest_corner():
    rows = [sizing.Row("settling", corner, np.array([value]), 80.0, "max", "ns")
            for corner, value in (("tt", 60.0), ("ss", 75.0), ("ff", 50.0))]
    assert sizer.worst_settling(evaluation(*rows)).tolist() == [75.0]


def test_knobs_of_maps_each_row_of_the_vector_to_its_knob():
    names = sizer.FREE["buffered"]
    vector = np.arange(len(names) * 3, dtype=float).reshape(len(names), 3)
    knobs = sizer.knobs_of(vector, "buffered")
    assert list(knobs) == list(names)
    for i, name in enumerate(names):
        assert knobs[name].tolist() == vector[i].tolist(), name


def test_knobs_of_the_plain_structure_holds_the_buffers_off():
    vector = np.ones((len(sizer.FREE["plain"]), 3))
    knobs = sizer.knobs_of(vector, "plain")
    assert set(knobs) == set(sizer.FREE["buffered"])
    assert knobs["buffer_ua"].tolist() == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("width, count", [(0.5, 1), (10.0, 1), (10.5, 2), (30.0, 3)])
def test_fingers_are_at_most_ten_um_wide(width, count):
    assert sizer.fingers(width) == count
