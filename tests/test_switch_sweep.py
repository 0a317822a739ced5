#-----------------------------------------------------------------
# test_switch_sweep.py  switch sweep reduction against known answers
#-----------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import switch_sweep  # noqa: E402

OFFSETS = [round(-0.30 + 0.025 * i, 3) for i in range(25)]
CASES = os.path.join(os.path.dirname(__file__), "cases")


#-- even-order spread -----------------------------------------------
def test_spread_of_a_parabola():
    values = [100.0 + 400.0 * x * x for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, values, 0.30) == pytest.approx(36.0)
    assert switch_sweep.even_spread(OFFSETS, values, 0.10) == pytest.approx(4.0)


def test_odd_part_does_not_count():
    even = [100.0 + 400.0 * x * x for x in OFFSETS]
    tilted = [r + 300.0 * x for r, x in zip(even, OFFSETS)]
    assert switch_sweep.even_spread(OFFSETS, tilted, 0.30) == pytest.approx(36.0)


def test_spread_takes_the_worst_level_in_both_orders():
    bump = [100.0 + (50.0 if abs(abs(x) - 0.10) < 1e-6 else 0.0) for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, bump, 0.30) == pytest.approx(50.0)
    dip = [100.0 - (50.0 if abs(abs(x) - 0.25) < 1e-6 else 0.0) for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, dip, 0.30) == pytest.approx(50.0)


def test_level_off_the_grid_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.value_at(OFFSETS, [0.0] * 25, 0.0125)


#-- reading ngspice tables ------------------------------------------
def test_table_is_read_by_column():
    table = switch_sweep.read_table(os.path.join(CASES, "switch_r_small.txt"))
    assert table["r_input"] == [120.0, 80.0, 60.0]
    assert table["r_flip"] == [300.0, 250.0, 200.0]


def test_garbled_table_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.read_table(os.path.join(CASES, "switch_r_garbled.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.read_table(str(tmp_path / "absent.txt"))


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("level r_input\n")
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.read_table(str(path))


#-- core gate sizes -------------------------------------------------
def test_device_size_is_read_from_its_own_line():
    path = os.path.join(CASES, "gate_cell.spice")
    assert switch_sweep.device_size(path, "xmeqn") == "w=20u l=1u ng=2"
    assert switch_sweep.device_size(path, "xmeqp") == "w=40u l=0.5u ng=1"


def test_device_without_length_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.device_size(os.path.join(CASES, "gate_cell.spice"), "xmbad")


def test_absent_device_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.device_size(os.path.join(CASES, "gate_cell.spice"), "xmnone")
