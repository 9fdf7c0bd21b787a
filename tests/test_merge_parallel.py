"""Merging of parallel fingers in an extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, gate, source, ad=0.3, as_=0.5, w=1.0, l=0.15):
    return f"{name} {drain} {gate} {source} VSS {NFET} ad={ad} pd=2 as={as_} ps=4 w={w} l={l}"


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


def test_flipped_fingers_merge_with_their_junctions():
    lines = [".subckt top A B G VSS", finger("X0", "A", "G", "B", ad=0.3, as_=0.5), finger("X1", "B", "G", "A", ad=0.7, as_=0.2), ".ends"]
    text, found, kept = merge_parallel.merge(lines)
    assert (found, kept) == (2, 1)
    nets, values = fields(text[1])
    assert nets == ["X0", "A", "G", "B", "VSS", NFET]
    assert float(values["w"]) == pytest.approx(2.0)
    assert float(values["nf"]) == 2
    # X1's drain is A's side once flipped, so A collects 0.3 + 0.2 and B 0.5 + 0.7
    assert float(values["ad"]) == pytest.approx(0.5)
    assert float(values["as"]) == pytest.approx(1.2)
    assert text[0] == lines[0] and text[2] == ".ends"


def test_other_gate_or_length_stays_apart():
    lines = [finger("X0", "A", "G", "B"), finger("X1", "A", "H", "B"), finger("X2", "A", "G", "B", l=0.5), "C1 A B 1f"]
    text, found, kept = merge_parallel.merge(lines)
    assert (found, kept) == (3, 3)
    assert text[-1] == "C1 A B 1f"


def test_same_nets_in_two_subcircuits_stay_apart():
    lines = [".subckt one A B G VSS", finger("X0", "A", "G", "B"), ".ends", ".subckt two A B G VSS", finger("X0", "A", "G", "B"), ".ends"]
    text, found, kept = merge_parallel.merge(lines)
    assert (found, kept) == (2, 2)
    assert [line.split()[0] for line in text] == [".subckt", "X0", ".ends", ".subckt", "X0", ".ends"]
    assert all(float(fields(text[index])[1]["w"]) == pytest.approx(1.0) for index in (1, 4))


def test_garbled_values_fail():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([finger("X0", "A", "G", "B").replace("w=1.0", "w=1u")])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([finger("X0", "A", "G", "B").replace(" w=1.0", "")])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([finger("X0", "A", "G", "B"), "+ w=2"])


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["C1 A B 1f"])
