"""Tests of the loop break that the fvfloop bench makes in a netlist."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "fvfloop.py"
specification = importlib.util.spec_from_file_location("fvfloop", SCRIPT)
fvfloop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(fvfloop)

CASES = Path(__file__).resolve().parent / "cases"


def netlist():
    return (CASES / "fvfloop_cells.spice").read_text()


def lines_of(text, cell):
    body = text.split(f".subckt {cell}", 1)[1]
    return body.split(".ends", 1)[0].splitlines()


def test_every_finger_of_the_shunt_moves():
    print("breaking follower A in an extracted-style netlist with two M4 fingers")
    text, fingers = fvfloop.broken_netlist(netlist(), "follower_a")
    assert fingers == 2
    shunts = [line for line in lines_of(text, "expcore") if line.startswith("X9 ") or line.startswith("X33 ")]
    assert all(line.split()[2] == "ya_break" for line in shunts)


def test_other_devices_on_the_node_keep_it():
    text, _ = fvfloop.broken_netlist(netlist(), "follower_a")
    body = lines_of(text, "expcore")
    follower = next(line for line in body if line.startswith("X142 "))
    assert follower.split()[1] == "ya"
    capacitor = next(line for line in body if line.startswith("X309 "))
    assert capacitor.split()[1] == "ya"


def test_break_closes_at_dc_and_drives_ac():
    text, _ = fvfloop.broken_netlist(netlist(), "follower_a")
    body = lines_of(text, "expcore")
    assert "lbreak ya ya_break 1t" in body
    assert "cbreak ya_break inject 1" in body
    assert "vinject inject 0 dc 0 ac 1" in body


def test_only_the_named_leaf_changes():
    print("breaking the return follower leaves expcore untouched")
    text, fingers = fvfloop.broken_netlist(netlist(), "return")
    assert fingers == 1
    assert lines_of(text, "expcore") == lines_of(netlist(), "expcore")
    shunt = next(line for line in lines_of(text, "expdiv") if line.startswith("xffs "))
    assert shunt.split()[2] == "rd_break"


def test_a_missing_shunt_is_an_error():
    text = netlist().replace("X9 xa ya", "X9 xa yq").replace("X33 xa ya", "X33 xa yq")
    with pytest.raises(fvfloop.LoopError):
        fvfloop.broken_netlist(text, "follower_a")
