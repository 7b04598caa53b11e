from pathlib import Path

import numpy as np
import pytest

from chafold import grid, sizer, sizing

CASES = Path(__file__).resolve().parent / "cases" / "sizing"

# taper values of the small grid and the area a stand-in model gives each;
# 0.5 is the least area but misses the supply row
TAPER_AREA = {0.5: 1000.0, 0.75: 3000.0, 0.875: 2000.0, 1.0: 4000.0}


def stand_in(knobs, structure, spec, kitdata):
    taper = np.asarray(knobs["taper"], float)
    area = np.vectorize(TAPER_AREA.get)(taper).astype(float)
    supply = np.where(taper < 0.6, 2.0, 1.0)
    rows = [sizing.Row("supply", "tt", supply, 1.8, "max", "mA")]
    return sizing.Evaluation(knobs, structure, area, rows, {}, {})


def small_grid(tapers):
    values = {name: np.array([sizing.KNOBS[name][0]]) for name in sizer.FREE["buffered"]}
    values["taper"] = np.array(tapers)
    return values


@pytest.fixture
def model(monkeypatch):
    monkeypatch.setattr(sizing, "evaluate", stand_in)


@pytest.mark.parametrize("tapers", [[0.5, 0.75, 0.875, 1.0], [1.0, 0.875, 0.75, 0.5]], ids=["rising", "falling"])
def test_grid_picks_the_least_feasible_area(model, tapers):
    found = grid.search(None, None, "buffered", small_grid(tapers))
    assert found.knobs["taper"] == 0.875
    assert found.area_um2 == 2000.0
    assert (found.points, found.feasible) == (4, 3)


@pytest.mark.parametrize("tapers", [[0.5, 0.75, 0.875, 1.0], [1.0, 0.875, 0.75, 0.5]], ids=["rising", "falling"])
def test_grid_keeps_the_least_area_across_chunks(model, monkeypatch, tapers):
    monkeypatch.setattr(grid, "CHUNK", 1)
    found = grid.search(None, None, "buffered", small_grid(tapers))
    assert found.knobs["taper"] == 0.875
    assert found.area_um2 == 2000.0


def test_grid_without_a_feasible_point_has_no_area(model):
    found = grid.search(None, None, "buffered", small_grid([0.5]))
    assert found.knobs is None
    assert found.area_um2 == np.inf
    assert found.feasible == 0


def test_grid_of_the_largest_size_is_searched(model, monkeypatch):
    monkeypatch.setattr(grid, "MAX_POINTS", 4)
    assert grid.search(None, None, "buffered", small_grid([0.5, 0.75, 0.875, 1.0])).points == 4


def test_grid_one_point_too_large_is_refused(model, monkeypatch):
    monkeypatch.setattr(grid, "MAX_POINTS", 3)
    with pytest.raises(sizing.SizingError, match="the grid holds 4 points, more than 3"):
        grid.search(None, None, "buffered", small_grid([0.5, 0.75, 0.875, 1.0]))


def test_grid_one_point_past_two_million_is_refused(monkeypatch):
    def refuse(*args):
        raise AssertionError("a refused grid must not be evaluated")

    monkeypatch.setattr(sizing, "evaluate", refuse)
    values = small_grid(np.linspace(0.5, 1.0, 2_000_001))
    with pytest.raises(sizing.SizingError, match="the grid holds 2000001 points, more than 2000000"):
        grid.search(None, None, "buffered", values)


def test_axes_space_each_knob_evenly_over_its_range():
    values = grid.axes("buffered", {"taper": 3})
    assert values["taper"].tolist() == [0.5, 0.75, 1.0]
    assert values["gm_id_n"].tolist() == [sizing.KNOBS["gm_id_n"][0]]


# every knob over its whole range, three rounds of the same counts
COUNTS = {"gm_id_in": 6, "gm_id_n": 6, "gm_id_p": 6, "i_max_ua": 6, "pedestal_ua": 5, "taper": 3, "buffer_ua": 2,
          "rppd_w_um": 1}


@pytest.fixture(scope="module")
def sized():
    spec = sizing.read_spec(4, CASES / "feasible")
    kitdata = sizing.read_kit()
    result = sizer.size_chain(spec, kitdata, "buffered")
    print(f"sizer {float(result.evaluation.area_um2[0]):.0f} um2 in {result.seconds:.1f} s")
    return spec, kitdata, result


def test_sizer_point_is_feasible_in_the_grid_model(sized):
    spec, kitdata, result = sized
    knobs = {name: np.array([value]) for name, value in result.knobs.items()}
    assert sizing.evaluate(knobs, "buffered", spec, kitdata).feasible.tolist() == [True]


def test_sizer_area_agrees_with_the_grid(sized):
    spec, kitdata, result = sized
    found = grid.least_area(spec, kitdata, "buffered", COUNTS, rounds=3)
    area = float(result.evaluation.area_um2[0])
    print(f"sizer {area:.0f} um2 in {result.seconds:.1f} s; grid {found.area_um2:.0f} um2 over {found.points} "
          f"points ({found.feasible} feasible) in {found.seconds:.1f} s")
    assert area == pytest.approx(found.area_um2, rel=0.02)
