import re

from chafold.design import load_design
from chafold.netlist import netlist_text
from chafold.stage import DEVICES, PORTS
from chafold.stage_bench import bench_text
from tests.test_stage_post import DESIGN, ROOT, TRACKING


def lines():
    return netlist_text(load_design(DESIGN)).splitlines()


def test_subcircuit_has_the_stage_ports_in_order():
    header = next(line for line in lines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["fold_stage", *PORTS]


def test_every_device_uses_a_kit_model_without_multiplier():
    devices = [line for line in lines() if line.startswith("X")]
    assert len(devices) == len(DEVICES)
    for line in devices:
        assert line.split()[5] in ("sg13_hv_nmos", "sg13_hv_pmos")
        assert not re.search(r"\bm\s*=", line)


def test_sizes_come_from_the_design_file():
    device = next(line for line in lines() if line.startswith("XMN2 "))
    size = load_design(DESIGN)["devices"]["MN2"]
    assert f"w={size['w_um']:g}u l={size['l_um']:g}u ng={size['ng']}" in device


def test_committed_bench_matches_its_generator():
    committed = (ROOT / "benches" / "stage_fold.sp").read_text()
    assert committed == bench_text(load_design(TRACKING))
