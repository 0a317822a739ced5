#-----------------------------------------------------------------
# test_switch_sweep.py  switch sweep reduction against known answers
#-----------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import switch_sweep  # noqa: E402

OFFSETS = switch_sweep.OFFSETS
CASES = os.path.join(os.path.dirname(__file__), "cases")


#-- even-order spread -----------------------------------------------
def test_spread_of_a_parabola():
    values = [100.0 + 400.0 * x * x for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, values, 0.30) == pytest.approx(36.0)
    assert switch_sweep.even_spread(OFFSETS, values, 0.10) == pytest.approx(4.0)


def test_spread_about_a_shifted_centre():
    values = [100.0 + 400.0 * (x - 0.05) ** 2 for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, values, 0.30, 0.05) == pytest.approx(36.0)


def test_peak_counts_most_about_its_own_centre():
    peak = [160.0 if abs(x - 0.05) < 1e-6 else 100.0 for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, peak, 0.30, 0.05) == pytest.approx(60.0)
    assert switch_sweep.even_spread(OFFSETS, peak, 0.30, 0.0) == pytest.approx(30.0)
    assert switch_sweep.even_spread(OFFSETS, peak, 0.30, -0.05) == pytest.approx(30.0)


def test_odd_part_does_not_count():
    even = [100.0 + 400.0 * x * x for x in OFFSETS]
    tilted = [r + 300.0 * x for r, x in zip(even, OFFSETS)]
    assert switch_sweep.even_spread(OFFSETS, tilted, 0.30) == pytest.approx(36.0)


def test_odd_part_about_a_shifted_centre_does_not_count():
    values = [50.0 + 200.0 * (x + 0.05) ** 2 - 80.0 * (x + 0.05) for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, values, 0.30, -0.05) == pytest.approx(18.0)


def test_spread_takes_the_worst_level_in_both_orders():
    bump = [100.0 + (50.0 if abs(abs(x) - 0.10) < 1e-6 else 0.0) for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, bump, 0.30) == pytest.approx(50.0)
    dip = [100.0 - (50.0 if abs(abs(x) - 0.25) < 1e-6 else 0.0) for x in OFFSETS]
    assert switch_sweep.even_spread(OFFSETS, dip, 0.30) == pytest.approx(50.0)


def test_level_off_the_grid_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.value_at(OFFSETS, [0.0] * len(OFFSETS), 0.0125)


def test_swing_off_the_step_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.even_spread(OFFSETS, [1.0] * len(OFFSETS), 0.31)


def test_span_beyond_the_sweep_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.even_spread(OFFSETS, [1.0] * len(OFFSETS), 0.30, 0.10)


#-- input gate budget -----------------------------------------------
def parabolas(centre):
    resistance = [20.0 + 500.0 * (x - centre) ** 2 for x in OFFSETS]
    capacitance = [1e-12 + 2e-12 * (x - centre) ** 2 for x in OFFSETS]
    return resistance, capacitance


def test_budget_of_parabolas_about_the_high_centre():
    resistance, capacitance = parabolas(0.05)
    budget = switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, 0.05)
    assert budget["r_centre"] == pytest.approx(20.0)
    assert budget["r_max"] == pytest.approx(65.0)
    assert budget["r_spread"] == pytest.approx(45.0)
    assert budget["c_spread"] == pytest.approx(0.18e-12)
    assert budget["cs_term"] == pytest.approx(72e-12)
    assert budget["source_term"] == pytest.approx(36e-12)
    assert budget["total"] == pytest.approx(108e-12)
    # (200 + 65)(1.6 + 1.18) pF against (200 + 20)(1.6 + 1.0) pF
    assert budget["rc_spread"] == pytest.approx(164.7e-12)


def test_budget_follows_the_source_resistance():
    resistance, capacitance = parabolas(0.0)
    single = switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, 0.0)
    double = switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, 0.0,
                                       source=400.0)
    assert double["source_term"] == pytest.approx(2 * single["source_term"])
    assert double["cs_term"] == pytest.approx(single["cs_term"])


def test_maximum_stays_inside_the_span():
    resistance = [1000.0 if abs(x + 0.35) < 1e-6 else 30.0 for x in OFFSETS]
    capacitance = [1e-12] * len(OFFSETS)
    high = switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, 0.05)
    low = switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, -0.05)
    assert high["r_max"] == pytest.approx(30.0)
    assert low["r_max"] == pytest.approx(1000.0)


def test_every_centre_lies_on_the_sweep():
    resistance, capacitance = parabolas(0.0)
    for centre in switch_sweep.INPUT_CENTRES:
        switch_sweep.input_budget(OFFSETS, resistance, capacitance, 1.6e-12, centre)


def test_budget_misses_are_named():
    budget = {"r_max": 121.0, "r_spread": 59.0, "total": 161e-12}
    assert switch_sweep.input_misses(budget) == ["max", "delay"]
    budget = {"r_max": 119.0, "r_spread": 61.0, "total": 159e-12}
    assert switch_sweep.input_misses(budget) == ["spread"]


def test_worst_centre_in_both_orders():
    low = {"centre": -0.05, "total": 90e-12}
    high = {"centre": 0.05, "total": 120e-12}
    assert switch_sweep.worst_centre([low, high])["centre"] == 0.05
    assert switch_sweep.worst_centre([high, low])["centre"] == 0.05


def test_no_centre_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.worst_centre([])


#-- reading ngspice tables ------------------------------------------
def test_table_is_read_by_column():
    table = switch_sweep.read_table(os.path.join(CASES, "switch_r_small.txt"))
    assert table["r_input"] == [120.0, 80.0, 60.0]
    assert table["r_flip"] == [300.0, 250.0, 200.0]


READERS = [("read_table", "switch_r_garbled.txt"),
           ("read_capacitance", "switch_r_capacitance_garbled.txt")]


@pytest.mark.parametrize("reader, garbled", READERS, ids=["table", "capacitance"])
def test_garbled_input_fails(reader, garbled):
    with pytest.raises(switch_sweep.SweepError):
        getattr(switch_sweep, reader)(os.path.join(CASES, garbled))


@pytest.mark.parametrize("reader", [reader for reader, _ in READERS], ids=["table", "capacitance"])
def test_missing_input_fails(tmp_path, reader):
    with pytest.raises(switch_sweep.SweepError):
        getattr(switch_sweep, reader)(str(tmp_path / "absent.txt"))


def test_capacitance_is_read_by_level():
    levels, cs = switch_sweep.read_capacitance(os.path.join(CASES, "switch_r_capacitance.txt"))
    assert levels == {-0.025: (1.2e-12, 2.0e-13), 0.0: (1.1e-12, 2.1e-13),
                      0.025: (9.0e-13, 2.2e-13)}
    assert cs == pytest.approx(1.6e-12)


@pytest.mark.parametrize("text", [
    "cap 0.000 1.1e-12 2.1e-13\n",
    "cap 0.000 -1.1e-12 2.1e-13\ncs 1.6e-12\n",
    "cap 0.000 1.1e-12 2.1e-13\ncap 0 1.2e-12 2.1e-13\ncs 1.6e-12\n",
], ids=["no_cs", "negative", "repeated_level"])
def test_bad_capacitance_table_fails(tmp_path, text):
    path = tmp_path / "capacitance.txt"
    path.write_text(text)
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.read_capacitance(str(path))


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


def test_capacitor_size_is_read_from_its_own_line(tmp_path):
    path = tmp_path / "cap_cell.spice"
    path.write_text("xcsp  top  bottom  cap_cmim  w=32.6u  l=30u\n"
                    "xcsn  top  bottom  cap_cmim  w=10u\n")
    assert switch_sweep.capacitor_size(str(path), "xcsp") == "w=32.6u l=30u"
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.capacitor_size(str(path), "xcsn")


def test_absent_device_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.device_size(os.path.join(CASES, "gate_cell.spice"), "xmnone")
