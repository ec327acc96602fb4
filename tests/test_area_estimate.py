"""Tests of the area estimate."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from area_estimate import NetlistError, parse, read_circuits, table, totals  # noqa: E402


def test_leaf_areas_by_kind():
    print("reading the two-level case")
    blocks = read_circuits([CASES / "area_case.sp"])
    areas, uncounted = totals(blocks, "unit")
    assert areas["mos"] == pytest.approx(2 * 0.5 * 3 + 4 * 1)
    assert areas["resistor"] == pytest.approx(10.0)
    assert areas["mim"] == pytest.approx(100.0)
    assert uncounted == set()


def test_parent_adds_its_children_and_its_own_devices():
    blocks = read_circuits([CASES / "area_case.sp"])
    areas, uncounted = totals(blocks, "pair")
    assert areas["mos"] == pytest.approx(2 * 7.0)
    assert areas["resistor"] == pytest.approx(2 * 10.0 + 0.5 * 20 * 2)
    assert areas["mim"] == pytest.approx(2 * 100.0)
    assert uncounted == {"sky130_fd_sc_hd__inv_1"}


def test_m_and_mult_together_count_once():
    print("a kit device with m and mult of 13 is thirteen units")
    text = ".subckt limiter A B AVDD\nxl A B AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=13 mult=13\n.ends limiter\n"
    areas, _ = totals(parse(text, "limiter case"), "limiter")
    assert areas["mos"] == pytest.approx(13.0)


def test_drawn_area_is_the_factor_times_the_device_area():
    blocks = read_circuits([CASES / "area_case.sp"])
    rows, notes = table(blocks, factor=2.0)
    unit = next(row for row in rows if row.startswith("| unit "))
    assert unit.split("|")[5].strip() == "117"
    assert unit.split("|")[6].strip() == "234"
    assert any("sky130_fd_sc_hd__inv_1" in note for note in notes)


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nxn X X X X sky130_fd_pr__nfet_01v8 w=1\n.ends a\n", "no l="),
    (".subckt a X\nxn X X X X sky130_fd_pr__nfet_01v8 w=one l=1\n.ends a\n", "not a number"),
    (".subckt a X\nxn X X X X sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    (".subckt a X\nxd X X sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1\n.ends a\n", "no area rule"),
    (".subckt a X\nxn X X X X sky130_fd_pr__nfet_01v8 w=0 l=1\n.ends a\n", "no area"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        parse(text, "case")


def test_self_instance_fails():
    blocks = {}
    blocks.update(parse(".subckt a X\nxa X a\n.ends a\n", "case"))
    with pytest.raises(NetlistError, match="instantiates itself"):
        totals(blocks, "a")


def test_command_prints_the_table_and_fails_on_a_garbled_file():
    print("running the script on both cases")
    good = subprocess.run([sys.executable, "scripts/area_estimate.py", str(CASES / "area_case.sp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "estimates from device areas" in good.stdout
    assert "| pair (all below it) | 14 | 40 | 200 | 254 |" in good.stdout
    bad = subprocess.run([sys.executable, "scripts/area_estimate.py", str(CASES / "area_garbled.sp")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "no l=" in bad.stderr


def test_missing_file_fails():
    result = subprocess.run([sys.executable, "scripts/area_estimate.py", str(CASES / "no_such_circuit.sp")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
