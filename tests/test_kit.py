import re
import shutil
from pathlib import Path

import pytest

from chafold.kit import KitError, Mismatch, get_kit, read_mismatch

KIT = get_kit("ihp-sg13g2")
LIBRARIES = ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "resistors_mod_mismatch.lib")

# edits laid over run-time copies of the kit's libraries: file, text, replacement
EDITS = {
    "missing_coefficient": ("sg13g2_moshv_mismatch.lib", r"(?m)^.*sg13g2_hv_pmos_factuo_mm\s*=.*$", ""),
    "garbled_line": ("sg13g2_moshv_mismatch.lib", r"(sg13g2_hv_nmos_delvto_mm\s*=\s*)0\.007", r"\g<1>0.0o7"),
    "rppd_without_smm_rsh": ("resistors_mod_mismatch.lib", None, None),
    "changed_law": ("sg13g2_moshv_mod_mismatch.lib", r"sg13g2_hv_pmos_delvto_mm/sqrt\(m\*l\*w\*1e12\)",
                    "sg13g2_hv_pmos_delvto_mm/sqrt(l*w*1e12)"),
}


def number_in(path, pattern):
    """A number read from a kit file by a pattern of its own, apart from the reader."""
    (value,) = re.findall(pattern, path.read_text())
    return float(value)


def _drop_rppd_coefficient(text):
    start = text.index(".subckt rppd")
    end = text.index(".ends", start)
    body = re.sub(r"(?m)^\+\s*smm_rsh\s*=.*$", "", text[start:end])
    return text[:start] + body + text[end:]


def case(tmp_path, name=None, drop=None):
    """Run-time copies of the kit's mismatch libraries with one edit applied."""
    folder = tmp_path / "models"
    folder.mkdir()
    for library in LIBRARIES:
        shutil.copy(KIT.ngspice_models / library, folder / library)
    if name:
        library, pattern, replacement = EDITS[name]
        path = folder / library
        text = path.read_text()
        edited = _drop_rppd_coefficient(text) if pattern is None else re.sub(pattern, replacement, text)
        assert edited != text, f"the edit {name} did not change {library}"
        path.write_text(edited)
    if drop:
        (folder / drop).unlink()
    return folder


def test_real_kit_mismatch_matches_its_files():
    models = KIT.ngspice_models
    mos = models / "sg13g2_moshv_mismatch.lib"
    rppd = (models / "resistors_mod_mismatch.lib").read_text()
    rppd = rppd[rppd.index(".subckt rppd"):rppd.index(".ends rppd")]
    expected = {
        "nmos_avt_vum": number_in(mos, r"sg13g2_hv_nmos_delvto_mm\s*=\s*(\S+)"),
        "nmos_abeta_um": number_in(mos, r"sg13g2_hv_nmos_factuo_mm\s*=\s*(\S+)"),
        "pmos_avt_vum": number_in(mos, r"sg13g2_hv_pmos_delvto_mm\s*=\s*(\S+)"),
        "pmos_abeta_um": number_in(mos, r"sg13g2_hv_pmos_factuo_mm\s*=\s*(\S+)"),
        # smm_rsh is in % um
        "rppd_arsh_um": float(re.search(r"smm_rsh\s*=\s*([0-9.eE+-]+)", rppd).group(1)) / 100,
    }
    mismatch = read_mismatch(KIT)
    assert isinstance(mismatch, Mismatch)
    for name, value in expected.items():
        read = getattr(mismatch, name)
        assert read > 0, name
        assert read == pytest.approx(value, rel=0.01), name


def test_real_kit_mismatch_has_the_expected_size():
    mismatch = read_mismatch(KIT)
    # about 7 mV um and 0.5 % um for NMOS, 4.5 mV um and 0.4 % um for PMOS
    assert 3e-3 < mismatch.nmos_avt_vum < 15e-3
    assert 2e-3 < mismatch.pmos_avt_vum < 10e-3
    assert 1e-3 < mismatch.nmos_abeta_um < 2e-2
    assert 1e-3 < mismatch.pmos_abeta_um < 2e-2
    assert 1e-3 < mismatch.rppd_arsh_um < 1e-1


def test_copied_libraries_are_read_with_rppd_taken_from_its_own_subcircuit(tmp_path):
    mismatch = read_mismatch(KIT, root=case(tmp_path))
    assert mismatch == Mismatch(0.007, 0.005, 0.0045, 0.004, 0.015)


@pytest.mark.parametrize(
    "drop", ["sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "resistors_mod_mismatch.lib"]
)
def test_missing_file_is_refused(tmp_path, drop):
    with pytest.raises(KitError, match=rf"cannot read kit library .*{re.escape(drop)}"):
        read_mismatch(KIT, root=case(tmp_path, drop=drop))


def test_missing_coefficient_is_refused(tmp_path):
    with pytest.raises(KitError, match=r"sg13g2_moshv_mismatch\.lib does not set the mismatch coefficient "
                                       r"sg13g2_hv_pmos_factuo_mm"):
        read_mismatch(KIT, root=case(tmp_path, "missing_coefficient"))


def test_garbled_line_is_refused(tmp_path):
    with pytest.raises(KitError, match=r"sg13g2_moshv_mismatch\.lib: cannot read the mismatch coefficient "
                                       r"sg13g2_hv_nmos_delvto_mm from '.*0\.0o7'"):
        read_mismatch(KIT, root=case(tmp_path, "garbled_line"))


def test_rppd_without_its_coefficient_is_refused(tmp_path):
    # rsil still sets smm_rsh, which must not stand in for rppd's
    with pytest.raises(KitError, match=r"resistors_mod_mismatch\.lib \(\.subckt rppd\) does not set the mismatch "
                                       r"coefficient smm_rsh"):
        read_mismatch(KIT, root=case(tmp_path, "rppd_without_smm_rsh"))


def test_changed_area_law_is_refused(tmp_path):
    with pytest.raises(KitError, match=r"sg13g2_moshv_mod_mismatch\.lib: mismatch coefficient "
                                       r"sg13g2_hv_pmos_delvto_mm is not used as"):
        read_mismatch(KIT, root=case(tmp_path, "changed_law"))


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; chafold knows ihp-sg13g2"):
        get_kit("nokit")
