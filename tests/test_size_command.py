import re
import subprocess
import sys
import time

import pytest

from chafold import sizing


def refusals(stderr):
    """{structure: (row, best value)} of the refusals on stderr."""
    found = re.findall(r"(\w+) chain, 4 bits: .*?(\w+) at \w+ cannot close\W+best (\S+) ", stderr)
    return {structure: (row, float(value)) for structure, row, value in found}


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    """The size command on a 4-bit chain whose stage chain may draw 0.1 mA."""
    output = tmp_path_factory.mktemp("sized")
    command = [sys.executable, "-m", "chafold", "size", "--bits", "4", "--limits", "tests/cases/sizing/supply_tight",
               "--designs", str(output), "--report", str(output)]
    start = time.perf_counter()
    run = subprocess.run(command, cwd=sizing.ROOT, capture_output=True, text=True, timeout=1200)
    print(f"size --bits 4 refused in {time.perf_counter() - start:.1f} s")
    return run, output


def test_supply_that_cannot_close_fails_the_command(refused):
    run, _ = refused
    assert run.returncode != 0


@pytest.mark.parametrize("structure", ["plain", "buffered"])
def test_refusal_names_the_supply_and_its_best_value(refused, structure):
    run, _ = refused
    row, value = refusals(run.stderr)[structure]
    assert row == "supply"
    assert 0.1 < value < 2.0


def test_refused_command_writes_nothing(refused):
    _, output = refused
    assert list(output.iterdir()) == []
