"""PRBS-15 generator of the controller testbench."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "controller" / "controller_tb.sv", ROOT / "tests" / "controller" / "prbs_tb.sv"]

# x^15 + x^14 + 1 from the all-ones seed: fifteen ones, fourteen zeros, then 1 0 0
FIRST_BITS = "11111111111111100000000000000100"


def reference_bits(count):
    """Bits of the recurrence b[n + 15] = b[n] ^ b[n + 1] from fifteen ones."""
    bits = [1] * 15
    while len(bits) < count:
        n = len(bits) - 15
        bits.append(bits[n] ^ bits[n + 1])
    return bits[:count]


def reference_period():
    bits = reference_bits(40000)
    start = bits[:15]
    for period in range(1, len(bits) - 15):
        if bits[period:period + 15] == start:
            return period
    raise AssertionError("the reference sequence does not repeat")


@pytest.fixture(scope="module")
def generator(tmp_path_factory):
    print("prbs: compiling the generator's testbench")
    vvp = tmp_path_factory.mktemp("prbs") / "prbs_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "prbs_tb", "-o", str(vvp), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def test_reference_matches_the_typed_bits():
    assert "".join(map(str, reference_bits(32))) == FIRST_BITS


def test_first_bits(generator):
    assert generator["first_bits"] == FIRST_BITS
    assert generator["first_bits"] == "".join(map(str, reference_bits(32)))


def test_period(generator):
    assert reference_period() == 32767
    assert int(generator["period"]) == 32767
