import json
import re

import pytest

from chafold import frontend
from chafold.design import DesignError, check_design, load_design
from chafold.netlist import netlist_text
from tests.test_stage_post import ROOT

GM = ROOT / "designs" / "sized" / "fold6_gm.json"
REF = ROOT / "designs" / "sized" / "fold6_ref.json"


def lines(path):
    return netlist_text(load_design(path)).splitlines()


def test_gm_ports_in_order():
    header = next(line for line in lines(GM) if line.startswith(".subckt"))
    assert header.split()[1:] == ["fold6_gm", *frontend.GM_PORTS]


def test_ref_ports_follow_the_stage_count():
    assert frontend.ref_ports(4) == ("VREFP", "VREFN", "IREF1", "IREF2", "IREF3", "IREF4",
                                     "VBN", "VBP", "VCN", "VCP", "VDD", "VSS")
    header = next(line for line in lines(REF) if line.startswith(".subckt"))
    assert header.split()[1:] == ["fold6_ref", *frontend.ref_ports(6)]


@pytest.mark.parametrize("stages", [3, 8, "6"])
def test_ref_refuses_a_stage_count_outside_4_to_7(stages):
    with pytest.raises(ValueError):
        frontend.ref_devices(stages)


def test_only_kit_devices_and_no_multiplier():
    for path in (GM, REF):
        for line in lines(path):
            if line.startswith("X"):
                assert re.search(r"\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b", line)
                assert not re.search(r"\bm\s*=", line)


def test_resistor_line_has_body_on_vss():
    resistor = next(line for line in lines(GM) if line.startswith("XRX "))
    size = load_design(GM)["devices"]["RX"]
    assert resistor == f"XRX X Y VSS rppd w={size['w_um']:g}u l={size['l_um']:g}u"


def test_ref_two_units_of_r_in_series():
    ref = load_design(REF)
    assert ref["devices"]["RX1"] == ref["devices"]["RX2"] == load_design(GM)["devices"]["RX"]
    names = [line.split()[0] for line in lines(REF) if line.startswith("XRX")]
    assert names == ["XRX1", "XRX2"]


def test_vin_and_references_see_gates_only():
    for cell, stages, inputs in ((frontend.GM_CELL, None, ("VIN", "VREFN")),
                                 (frontend.REF_CELL, 5, ("VREFP", "VREFN"))):
        for device in frontend.circuit(cell, stages).DEVICES:
            if device.kind == "rppd":
                assert device.plus not in inputs and device.minus not in inputs
            else:
                assert device.drain not in inputs and device.source not in inputs and device.bulk not in inputs


def test_unique_device_names():
    for cell, stages in ((frontend.GM_CELL, None), (frontend.REF_CELL, 7)):
        names = [device.name for device in frontend.circuit(cell, stages).DEVICES]
        assert len(names) == len(set(names))


def test_design_files_name_their_generator():
    for path in (GM, REF):
        assert "chafold.frontend_sizing" in json.loads(path.read_text())["generator"]


def _data(path):
    return json.loads(path.read_text())


def test_ref_without_stage_count_is_refused():
    data = _data(REF)
    del data["stages"]
    with pytest.raises(DesignError, match="stages"):
        check_design(data)


def test_narrow_resistor_is_refused():
    data = _data(GM)
    data["devices"]["RX"]["w_um"] = 0.4
    with pytest.raises(DesignError, match="rppd width"):
        check_design(data)


def test_missing_resistor_size_is_refused():
    data = _data(GM)
    del data["devices"]["RX"]
    with pytest.raises(DesignError, match="no size for RX"):
        check_design(data)


def test_wrong_kit_is_refused():
    data = _data(GM)
    data["kit"] = "nokit"
    with pytest.raises(DesignError, match="nokit"):
        check_design(data)


def test_garbled_design_file_is_refused(tmp_path):
    path = tmp_path / "fold6_gm.json"
    path.write_text(GM.read_text()[:200])
    with pytest.raises(DesignError, match="not valid JSON"):
        load_design(path)


def test_y_is_held_by_a_flipped_follower_under_oa2():
    for cell, stages in ((frontend.GM_CELL, None), (frontend.REF_CELL, 6)):
        devices = {device.name: device for device in frontend.circuit(cell, stages).DEVICES}
        follower, shunt = devices["MNYF"], devices["MNY"]
        assert (follower.drain, follower.gate, follower.source) == ("YA", "GY", "Y")
        assert (shunt.drain, shunt.gate, shunt.source) == ("Y", "YA", "VSS")

        # Y rises with GY through the follower, so the output side of OA2 takes Y on its gate
        assert (devices["MPA2M"].drain, devices["MPA2M"].gate) == ("GY", "Y")
        assert (devices["MPA2P"].drain, devices["MPA2P"].gate) == ("LN2", "VREFN")
        assert devices["MPA2P"].bulk == devices["MPA2M"].bulk == "VDD"
        assert [devices[name].drain for name in ("MPYF1", "MPYF2")] == ["YA", "YA"]
        assert devices["MPYC"].gate == "YA"
