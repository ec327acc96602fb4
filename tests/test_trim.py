"""Tests of the trim bench's replay of the SAR's search, on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
specification = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim)

CASES = Path(__file__).parent / "cases"
CODES = np.arange(32)
DB = 2.8e-6


def sweep_samples():
    _, samples = trim.staircases()
    return samples


def test_staircases_visit_every_code_one_unit_at_a_time():
    print("evaluating the GTRIM staircases at the sample times")
    points, samples = trim.staircases()
    levels = [np.interp(samples, *np.transpose(bit_points)) for bit_points in points]
    codes = [sum(int(round(level[index])) << bit for bit, level in enumerate(levels)) for index in range(len(samples))]
    assert codes[0] == 16
    assert sorted(codes) == list(range(32))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))


def test_known_record_gives_known_code():
    print("replaying the search on a record with DA 3.1 % low at mid code")
    ia, ib = trim.read_currents(CASES / "trim_currents.txt", sweep_samples())
    assert ia == pytest.approx(DB * (1 - 0.031 + (CODES - 16) * 0.00625), rel=1e-9)
    code, steps = trim.search(ia, ib)
    assert code == 0b10100
    assert [visited for _, visited in steps] == [16, 16, 24, 20, 22, 21, 20]
    assert trim.imbalance_pct(ia[16], ib[16]) == pytest.approx(-3.1488, abs=1e-4)
    assert trim.imbalance_pct(ia[code], ib[code]) == pytest.approx(-0.6018, abs=1e-4)


def test_search_ends_at_zero_when_da_always_carries_more():
    print("DA above DB at every code")
    ia = DB * (1.2 + CODES * 0.00625)
    code, steps = trim.search(ia, np.full(32, DB))
    assert code == 0
    assert [visited for _, visited in steps] == [16, 16, 8, 4, 2, 1, 0]


def test_search_ends_at_all_ones_when_da_always_carries_less():
    print("DA below DB at every code, DB moving with the code")
    ia = DB * (0.7 + CODES * 0.00625)
    code, steps = trim.search(ia, DB * (1 + 1e-3 * (CODES % 3)))
    assert code == 31
    assert [visited for _, visited in steps] == [16, 16, 24, 28, 30, 31, 31]


def test_equal_currents_clear_the_bit():
    print("DA equal to DB at the MSB")
    ia = DB * (1 + (CODES - 16) * 0.00625)
    code, _ = trim.search(ia, np.full(32, DB))
    assert code == 15


def test_swapped_branches_give_the_opposite_code():
    ia = DB * (1 - 0.031 + (CODES - 16) * 0.00625)
    ib = np.full(32, DB)
    assert trim.search(ia, ib)[0] == 20
    assert trim.search(ib, ia)[0] == 0


@pytest.mark.parametrize("name", ["trim_currents_short.txt", "trim_currents_garbled.txt", "missing.txt"])
def test_bad_records_fail(name):
    print(f"reading {name}")
    with pytest.raises(trim.spice.SimulationError):
        trim.read_currents(CASES / name, sweep_samples())


def test_text_in_the_record_fails(tmp_path):
    record = tmp_path / "currents.txt"
    record.write_text("0 1e-6 0 1e-6\ntran: timestep too small\n")
    with pytest.raises(trim.spice.SimulationError):
        trim.read_currents(record, sweep_samples())


@pytest.mark.parametrize("pairs", [31, 33])
def test_search_needs_a_pair_for_every_code(pairs):
    with pytest.raises(ValueError):
        trim.search(np.full(pairs, DB), np.full(pairs, DB))


def test_search_refuses_currents_that_are_not_numbers():
    ia = np.full(32, DB)
    ia[5] = np.nan
    with pytest.raises(ValueError):
        trim.search(ia, np.full(32, DB))
