import shutil
from pathlib import Path

import numpy as np
import pytest

from chafold import gmid
from chafold.cli import main
from chafold.gmid import GmIdError

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KEYS = [(kind, corner, temp) for kind in gmid.KINDS for corner in gmid.CORNERS for temp in gmid.TEMPS_C]


def operating_points():
    """Rows of tests/cases/gmid_op.txt, made by ngspice from tests/cases/gmid_op.sp."""
    lines = [line.split() for line in (CASES / "gmid_op.txt").read_text().splitlines() if not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    return [dict(zip(header, row)) for row in rows]


@pytest.mark.parametrize("row", operating_points(), ids=lambda row: row["device"])
def test_table_point_matches_direct_operating_point(row):
    width, current = float(row["w_um"]), abs(float(row["id_a"]))
    point = gmid.point(row["kind"], "tt", 27, float(row["l_um"]), current / width, vsb=float(row["vsb_v"]))
    assert point.vgs == pytest.approx(abs(float(row["vgs_v"])), rel=0.02)
    assert point.gm_id == pytest.approx(abs(float(row["gm_a_v"])) / current, rel=0.02)
    assert point.vdsat == pytest.approx(float(row["vdsat_v"]), rel=0.02)


def test_point_on_a_table_row_gives_that_row():
    table = gmid.load("nmos", "tt", 27)
    v, j, k = 1, 2, 20
    current = table.columns["id_per_um"][v, j, k]
    point = gmid.point("nmos", "tt", 27, gmid.L_UM[j], current, vsb=gmid.VSB_V[v])
    for field, column in (("vgs", "vgs_v"), ("gm_id", "gm_id"), ("gds_id", "gds_id"), ("vdsat", "vdsat_v"),
                          ("cgg_per_um", "cgg_per_um"), ("cj_per_um", "cj_per_um")):
        assert getattr(point, field) == pytest.approx(table.columns[column][v, j, k], rel=1e-9), field


def test_point_broadcasts_and_lies_between_the_neighbouring_lengths():
    lengths = np.array([[1.0], [1.5], [2.0]])
    currents = np.array([1e-8, 1e-7, 1e-6, 3e-6])
    point = gmid.point("pmos", "ss", 85, lengths, currents)
    assert point.vgs.shape == (3, 4)
    assert not np.isnan(point.vgs).any()
    low, middle, high = point.vgs
    assert np.all((np.minimum(low, high) <= middle) & (middle <= np.maximum(low, high)))


def test_outside_the_tables_is_nan():
    table = gmid.load("nmos", "tt", 27)
    top = table.columns["id_per_um"][0, 0].max()
    bottom = table.columns["id_per_um"][0, -1].min()
    cases = [
        (0.4, 1e-6, 0.0),  # shorter than the shortest L
        (25.0, 1e-7, 0.0),  # longer than the longest L
        (0.45, top * 1.01, 0.0),  # above the current of VGS = 2 V
        (20.0, bottom * 0.99, 0.0),  # below the current of VGS = 0.3 V
        (1.0, 0.0, 0.0),
        (1.0, -1e-6, 0.0),
        (1.0, 1e-6, -0.1),
        (1.0, 1e-6, 0.6),
        (np.nan, 1e-6, 0.0),
    ]
    lengths, currents, vsbs = (np.array(column) for column in zip(*cases))
    point = gmid.point("nmos", "tt", 27, lengths, currents, vsb=vsbs)
    for field in point:
        assert np.isnan(field).all()
    assert np.isnan(gmid.current_density("nmos", "tt", 27, [0.4, 25.0, 1.0, 1.0], [1.0, 1.0, 0.29, 2.01])).all()


def test_ends_of_the_ranges_are_inside():
    table = gmid.load("pmos", "tt", 27)
    # the current range of a point is where both the 0.5 V and the 1.5 V rows hold it
    low, high = table.columns["id_per_um_hi"][0, 0, 0], table.columns["id_per_um"][0, 0, -1]
    point = gmid.point("pmos", "tt", 27, 0.45, [low, high])
    assert not np.isnan(point.vgs).any()
    assert point.vgs[1] == pytest.approx(gmid.VGS_V[-1], rel=1e-9)
    assert np.isnan(gmid.point("pmos", "tt", 27, 0.45, [low * 0.999, high * 1.001]).gm_id).all()
    point = gmid.point("pmos", "tt", 27, 20.0, table.columns["id_per_um"][1, -1, 10], vsb=0.5)
    assert point.vgs == pytest.approx(gmid.VGS_V[10], rel=1e-9)


def test_vsb_between_the_tables_is_linear():
    table = gmid.load("nmos", "tt", 27)
    current = 2e-7
    ends = [gmid.point("nmos", "tt", 27, 5.0, current, vsb=vsb) for vsb in (0.0, 0.5)]
    middle = gmid.point("nmos", "tt", 27, 5.0, current, vsb=0.2)
    assert middle.vgs == pytest.approx(0.6 * ends[0].vgs + 0.4 * ends[1].vgs, rel=1e-12)
    assert table.columns["vgs_v"].shape == (2, len(gmid.L_UM), len(gmid.VGS_V))


def test_current_density_inverts_point():
    lengths = np.array([0.45, 1.0, 5.0, 20.0])
    vgs = np.array([0.4, 0.8, 1.2, 1.9])
    density = gmid.current_density("nmos", "ff", -40, lengths, vgs, vsb=0.5)
    back = gmid.point("nmos", "ff", -40, lengths, density, vsb=0.5)
    assert back.vgs == pytest.approx(vgs, rel=1e-9)


def test_deep_weak_inversion_has_a_slope_factor_of_the_kit():
    for kind, corner, temp in KEYS:
        table = gmid.load(kind, corner, temp)
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
        # every point stays below the ideal 1/Ut
        assert (table.columns["gm_id"] * thermal < 1).all(), (kind, corner, temp)
        if corner == "tt":
            # at the lowest gate voltage n = 1/(Ut gm/ID) is that of a bulk device, about 1.2 to 1.6
            slope = 1 / (thermal * table.columns["gm_id"][0, :, 0])
            assert ((slope > 1.2) & (slope < 1.6)).all(), (kind, temp, slope)


def test_gm_id_falls_with_current_density_in_strong_inversion():
    for kind, corner, temp in KEYS:
        table = gmid.load(kind, corner, temp)
        for j, length in enumerate(gmid.L_UM):
            column = table.columns["id_per_um"][0, j]
            currents = np.geomspace(column[20], column[-1], 50)  # VGS from 1.3 V up
            gm_id = gmid.point(kind, corner, temp, length, currents).gm_id
            assert (np.diff(gm_id) < 0).all(), (kind, corner, temp, length)


def test_all_tables_are_there_with_their_generator_named():
    total = 0
    for kind, corner, temp in KEYS:
        path = gmid.TABLES / gmid.table_name(kind, corner, temp)
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by python -m chafold tables from ")
        assert f"sg13_hv_{kind}" in first and f"mos_{corner}" in first and f"{temp} C" in first
        assert "kit ihp-sg13g2" in first
        total += path.stat().st_size
    assert total <= 700_000
    assert gmid.table_name("nmos", "tt", -40) == "nmos_tt_m40.txt"


@pytest.mark.parametrize("kind, corner, temp", [("nfet", "tt", 27), ("nmos", "sf", 27), ("nmos", "tt", 25)])
def test_unknown_table_is_refused(kind, corner, temp):
    with pytest.raises(GmIdError):
        gmid.load(kind, corner, temp)


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """A copy of the tables that load() reads instead of the package's."""
    folder = tmp_path / "tables"
    shutil.copytree(gmid.TABLES, folder)
    monkeypatch.setattr(gmid, "TABLES", folder)
    return folder / gmid.table_name("pmos", "ss", 85)


def test_missing_table_is_refused(copy):
    copy.unlink()
    with pytest.raises(GmIdError, match=rf"cannot read gm/ID table .*{copy.name}"):
        gmid.load("pmos", "ss", 85)


def test_short_table_is_refused(copy):
    lines = copy.read_text().splitlines()
    copy.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(GmIdError, match=rf"gm/ID table .*{copy.name} is short"):
        gmid.load("pmos", "ss", 85)


def test_table_cut_inside_a_line_is_refused(copy):
    text = copy.read_text()
    copy.write_text(text[: len(text) // 2])
    with pytest.raises(GmIdError, match=rf"{copy.name}"):
        gmid.load("pmos", "ss", 85)


def test_garbled_number_is_refused(copy):
    lines = copy.read_text().splitlines()
    words = lines[100].split()
    words[4] = words[4].replace(".", "x", 1) if "." in words[4] else words[4] + "x"
    lines[100] = " ".join(words)
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmIdError, match=rf"{copy.name}: line 101: '.*x.*' is not a number"):
        gmid.load("pmos", "ss", 85)


def test_missing_column_is_refused(copy):
    text = copy.read_text().replace(" gds_id_hi ", " gds_hi ", 1)
    copy.write_text(text)
    with pytest.raises(GmIdError, match=rf"{copy.name} lacks the columns gds_id_hi"):
        gmid.load("pmos", "ss", 85)


def test_tables_command_refuses_an_unknown_kit(tmp_path, capsys):
    output = tmp_path / "tables"
    assert main(["tables", "--kit", "nokit", "-o", str(output)]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.exists()
