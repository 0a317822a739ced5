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


#-- finger widths ---------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("240u", 240e-6), ("0.3U", 0.3e-6), ("2meg", 2e6), ("10", 10.0), ("1e-6", 1e-6),
    ("150f", 150e-15),
])
def test_spice_numbers(text, value):
    assert switch_sweep.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["12x", "u", "", "nanu"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.spice_number(text)


def test_finger_width_divides_by_the_finger_count():
    assert switch_sweep.finger_width({"w": "240u", "ng": "4"}) == pytest.approx(60e-6)
    assert switch_sweep.finger_width({"w": "40u", "ng": "8"}) == pytest.approx(5e-6)
    assert switch_sweep.finger_width({"w": "12u"}) == pytest.approx(12e-6)


@pytest.mark.parametrize("sizes", [{"ng": "4"}, {"w": "40u", "ng": "2.5"},
                                   {"w": "40u", "ng": "0"}],
                         ids=["no_width", "half_finger", "no_finger"])
def test_bad_finger_sizes_fail(sizes):
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.finger_width(sizes)


def test_subcircuit_devices_are_read_from_their_own_subcircuit():
    path = os.path.join(CASES, "gate_subckts.spice")
    wide = switch_sweep.subckt_devices(path, "wide_gate")
    narrow = switch_sweep.subckt_devices(path, "narrow_gate")
    assert wide["nmos"]["w"] == "240u" and wide["nmos"]["ng"] == "4"
    assert narrow["nmos"]["w"] == "40u" and narrow["nmos"]["ng"] == "8"
    assert "ng" not in narrow["pmos"]
    assert set(switch_sweep.subckt_devices(path, "pmos_gate")) == {"pmos"}


def test_absent_subcircuit_fails():
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.subckt_devices(os.path.join(CASES, "gate_subckts.spice"), "no_gate")


def write_cells(folder, input_nmos):
    (folder / "sampler.spice").write_text(
        ".subckt sampler_input_gate a b on onb vdd vss\n"
        f"xn a on  b vss sg13_lv_nmos {input_nmos}\n"
        "xp a onb b vdd sg13_lv_pmos w=160u l=0.2u ng=32\n.ends\n"
        ".subckt sampler_flip_gate a b on onb vdd vss\n"
        "xn a on  b vss sg13_lv_nmos w=40u l=0.4u ng=8\n"
        "xp a onb b vdd sg13_lv_pmos w=40u l=0.3u ng=8\n.ends\n"
        ".subckt sampler_short_gate a b on onb vdd vss\n"
        "xn a on  b vss sg13_lv_nmos w=20u l=0.5u ng=4\n"
        "xp a onb b vdd sg13_lv_pmos w=20u l=0.3u ng=4\n.ends\n"
        ".subckt sampler_top_gate a b onb vdd\n"
        "xp a onb b vdd sg13_lv_pmos w=40u l=0.13u ng=8\n.ends\n")
    (folder / "ota.spice").write_text(
        "xmeqn o1p p1  o1n vss sg13_lv_nmos w=20u l=1u ng=2\n"
        "xmeqp o1p p1b o1n vdd sg13_lv_pmos w=40u l=1u ng=4\n")
    (folder / "cmfb.spice").write_text(
        "xmatpn rtp p1  vocm vss sg13_lv_nmos w=2u l=0.5u\n"
        "xmatpp rtp p1b vocm vdd sg13_lv_pmos w=4u l=0.5u\n"
        "xmbtpn rtp p2  outp vss sg13_lv_nmos w=2u l=0.5u\n"
        "xmbtpp rtp p2b outp vdd sg13_lv_pmos w=4u l=0.5u\n")


def test_every_gate_gets_its_finger_width(tmp_path):
    write_cells(tmp_path, "w=480u l=0.25u ng=48")
    gates = {gate["gate"]: gate for gate in switch_sweep.gate_sizes(str(tmp_path))}
    assert len(gates) == len(switch_sweep.GATES)
    assert gates["input gate"]["nmos"]["finger"] == pytest.approx(10e-6)
    assert gates["input gate"]["pmos"]["finger"] == pytest.approx(5e-6)
    assert gates["input gate"]["nmos"]["l"] == pytest.approx(0.25e-6)
    assert gates["equalizer"]["nmos"]["finger"] == pytest.approx(10e-6)
    assert gates["CMFB refresh"]["nmos"]["finger"] == pytest.approx(2e-6)
    assert gates["top-plate gate"]["nmos"] is None
    assert switch_sweep.finger_misses(list(gates.values())) == []


def test_wide_nmos_finger_is_a_miss(tmp_path):
    write_cells(tmp_path, "w=240u l=0.3u ng=4")
    gates = switch_sweep.gate_sizes(str(tmp_path))
    assert switch_sweep.finger_misses(gates) == ["input gate"]
    assert switch_sweep.finger_misses(list(reversed(gates))) == ["input gate"]


def test_gate_without_length_fails(tmp_path):
    write_cells(tmp_path, "w=480u ng=48")
    with pytest.raises(switch_sweep.SweepError):
        switch_sweep.gate_sizes(str(tmp_path))
