#-----------------------------------------------------------------
# test_extract.py  model parameters from known waveforms
#-----------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402

SLOPE = 1e7
CS = 1.6e-12
C_NEXT = 0.5e-12
C_LOAD = 0.75e-12


def resistance(level):
    return 30 + 100 * level ** 2 + 20 * level


def junction(level):
    return 1e-12 - 2e-12 * level ** 2


#-- track ramps -------------------------------------------------------
def write_track(folder, flip_sign=False):
    # the plate follows the input through R(plate) into Cs + Cj(plate)
    step = 0.01e-9
    fine = np.arange(0, 280e-9, step)
    level = np.interp(fine, [0, 20e-9, 110e-9, 150e-9, 240e-9, 280e-9],
                      [-0.45, -0.45, 0.45, 0.45, -0.45, -0.45])
    plate = np.empty_like(fine)
    plate[0] = level[0]
    for index in range(1, len(fine)):
        tau = resistance(plate[index - 1]) * (CS + junction(plate[index - 1]))
        plate[index] = level[index] + (plate[index - 1] - level[index]) * np.exp(-step / tau)
    current = (level - plate) / resistance(plate)
    lag = level - plate
    if flip_sign:
        lag = -lag
    rate = np.gradient(level, fine)
    keep = slice(None, None, 5)
    table = np.column_stack([fine, level, lag, current, CS * rate, C_NEXT * rate, C_LOAD * rate])[keep]
    np.savetxt(folder / "track_ramp.txt", table)


def test_track_reads_resistance_and_junction(tmp_path):
    write_track(tmp_path)
    values = extract.track_parameters(tmp_path)
    assert values["cs"] == pytest.approx(CS, rel=1e-3)
    assert values["c_hold"] == pytest.approx(C_NEXT + 2 * C_LOAD, rel=1e-3)
    for level, ohm, farad in values["track"]:
        assert ohm == pytest.approx(resistance(level), rel=2e-3)
        assert farad == pytest.approx(junction(level), rel=1e-2)


def test_track_resistance_not_mirrored(tmp_path):
    # the resistance rises with level here, so a table read backwards fails
    write_track(tmp_path)
    table = extract.track_parameters(tmp_path)["track"]
    assert table[-1][1] > table[0][1]


def test_track_with_lag_of_wrong_sign_fails(tmp_path):
    write_track(tmp_path, flip_sign=True)
    with pytest.raises(extract.ExtractError):
        extract.track_parameters(tmp_path)


def test_track_ramp_short_of_the_levels_fails(tmp_path):
    write_track(tmp_path)
    data = np.loadtxt(tmp_path / "track_ramp.txt")
    data[:, 1:3] *= 0.8
    np.savetxt(tmp_path / "track_ramp.txt", data)
    with pytest.raises(extract.ExtractError):
        extract.track_parameters(tmp_path)


def test_track_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.track_parameters(tmp_path)


def test_track_with_nan_fails(tmp_path):
    write_track(tmp_path)
    text = (tmp_path / "track_ramp.txt").read_text().splitlines()
    text[200] = " ".join(["nan"] * 7)
    (tmp_path / "track_ramp.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(extract.ExtractError):
        extract.track_parameters(tmp_path)


#-- swing holds -------------------------------------------------------
VDD = 1.2
T_HOLD = 2.5e-9
SLEW_RISE = 60e6
SLEW_FALL = 40e6
ERROR_1, ERROR_3 = 1.3e-3, 4.5e-3


def held_output(level):
    # vout + E(vout) = level, E = e1 v + e3 v^3
    vout = level
    for _ in range(50):
        vout = level - ERROR_1 * vout - ERROR_3 * vout ** 3
    return vout


def write_swing(folder, slew_rise=SLEW_RISE, slew_fall=SLEW_FALL):
    time = np.arange(0, 2050e-9, 0.05e-9)
    clk = np.zeros_like(time)
    vout = np.zeros_like(time)
    p1 = np.full_like(time, VDD)
    p1eb = np.zeros_like(time)
    for start, end, level in extract.SWING_HOLDS:
        edge = start + 0.05e-9
        inside = (time >= edge) & (time < end + 0.05e-9)
        clk[inside] = VDD
        p1[(time >= edge) & (time < end + 1.05e-9)] = 0
        p1eb[(time >= edge + 0.1e-9) & (time < end)] = VDD
        rate = slew_rise if level > 0 else slew_fall
        final = held_output(level)
        moving = np.clip(time - edge - T_HOLD, 0, None) * rate
        vout[inside] = np.sign(final) * np.minimum(moving[inside], abs(final))
    ocm = np.full_like(time, 0.58)
    np.savetxt(folder / "swing_wave.txt", np.column_stack([time, vout, ocm, clk, p1, p1eb]))


def test_swing_reads_gain_slew_and_timing(tmp_path):
    write_swing(tmp_path)
    values = extract.swing_parameters(tmp_path, VDD)
    error_1, error_2, error_3 = values["static_error"]
    assert error_1 == pytest.approx(ERROR_1, rel=1e-3)
    assert error_3 == pytest.approx(ERROR_3, rel=1e-2)
    assert abs(error_2) < 1e-3 * ERROR_1
    assert values["slew_rise"] == pytest.approx(SLEW_RISE, rel=1e-2)
    assert values["slew_fall"] == pytest.approx(SLEW_FALL, rel=1e-2)
    assert values["t_line"] == pytest.approx(T_HOLD, abs=0.05e-9)
    assert values["t_track"] == pytest.approx(1.0e-9, abs=0.05e-9)
    assert values["vocm"] == pytest.approx(0.58)


def test_swing_slews_not_swapped(tmp_path):
    write_swing(tmp_path, slew_rise=40e6, slew_fall=60e6)
    values = extract.swing_parameters(tmp_path, VDD)
    assert values["slew_rise"] == pytest.approx(40e6, rel=1e-2)
    assert values["slew_fall"] == pytest.approx(60e6, rel=1e-2)


def test_swing_without_step_fails(tmp_path):
    write_swing(tmp_path)
    data = np.loadtxt(tmp_path / "swing_wave.txt")
    data[:, 1] = 0
    np.savetxt(tmp_path / "swing_wave.txt", data)
    with pytest.raises(extract.ExtractError):
        extract.swing_parameters(tmp_path, VDD)


def test_swing_missing_column_fails(tmp_path):
    write_swing(tmp_path)
    data = np.loadtxt(tmp_path / "swing_wave.txt")
    np.savetxt(tmp_path / "swing_wave.txt", data[:, :5])
    with pytest.raises(extract.ExtractError):
        extract.swing_parameters(tmp_path, VDD)


#-- header and netlist ------------------------------------------------
HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = extract.mismatch_header(path, 11)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=11 " in text and "seed=1 " not in text


def test_mismatch_header_without_sections_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n")
    with pytest.raises(extract.ExtractError):
        extract.mismatch_header(path, 11)


def test_capacitor_sizes_need_exactly_one_match():
    lines = [".subckt core outp outn", "x1 outp outn cap_cmim w=22.5u l=22.5u", ".ends core"]
    assert extract.cap_size(lines, {"outp", "outn"}, "core") == ("22.5u", "22.5u")
    with pytest.raises(extract.ExtractError):
        extract.cap_size(lines + ["x2 outn outp cap_cmim w=1u l=1u"], {"outp", "outn"}, "core")
    with pytest.raises(extract.ExtractError):
        extract.cap_size(lines, {"sumn", "botp"}, "core")


#-- loop gain fit -----------------------------------------------------
B0 = 2 * np.pi * 50e6
ZEROS = np.array([-1 / (2 * np.pi * 300e6), 1 / (2 * np.pi * 800e6) ** 2])
POLES = np.array([1 / (2 * np.pi * 150e6) + 1 / (2 * np.pi * 2e9),
                  1 / (2 * np.pi * 150e6 * 2 * np.pi * 2e9) + 1 / (2 * np.pi * 250e6) ** 2,
                  1 / ((2 * np.pi * 250e6) ** 2 * 2 * np.pi * 2e9)])


def write_loop(folder):
    frequency = np.logspace(3, 10, 281)
    s = 2j * np.pi * frequency
    gain = B0 * (1 + ZEROS[0] * s + ZEROS[1] * s ** 2) / (
        s * (1 + POLES[0] * s + POLES[1] * s ** 2 + POLES[2] * s ** 3))
    np.savetxt(folder / "loop_gain.txt",
               np.column_stack([frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))]))
    grid = np.logspace(6, 10, 4001)
    loop = B0 * (1 + ZEROS[0] * 2j * np.pi * grid + ZEROS[1] * (2j * np.pi * grid) ** 2) / (
        2j * np.pi * grid * np.polyval(np.concatenate([POLES[::-1], [1]]), 2j * np.pi * grid))
    crossing = np.nonzero(np.abs(loop) < 1)[0][0]
    return grid[crossing], 180 + np.degrees(np.angle(loop[crossing]))


def test_loop_fit_recovers_known_loop(tmp_path):
    ugf, margin = write_loop(tmp_path)
    values = extract.loop_parameters(tmp_path, ugf, margin)
    poles = np.array([pole for pole, _ in values["loop_modes"]])
    residues = np.array([residue for _, residue in values["loop_modes"]])
    pairs = poles.imag > 0
    poles = np.concatenate([poles, poles[pairs].conj()])
    residues = np.concatenate([residues, residues[pairs].conj()])
    frequency = np.array([1e6, 10e6, 50e6, 150e6, 500e6])
    s = 2j * np.pi * frequency
    known = B0 * (1 + ZEROS[0] * s + ZEROS[1] * s ** 2) / (
        s * (1 + POLES[0] * s + POLES[1] * s ** 2 + POLES[2] * s ** 3))
    fitted = extract.loop_response(values["loop_ugf"] * 2 * np.pi, poles, residues, frequency)
    assert np.abs(fitted / known - 1) == pytest.approx(np.zeros(5), abs=1e-2)
    assert values["loop_ugf"] == pytest.approx(B0 / (2 * np.pi), rel=1e-2)
    assert values["group_delay"] == pytest.approx(POLES[0] - ZEROS[0], rel=1e-2)


def test_loop_fit_against_other_crossing_fails(tmp_path):
    ugf, margin = write_loop(tmp_path)
    with pytest.raises(extract.ExtractError):
        extract.loop_parameters(tmp_path, 2 * ugf, margin)
    with pytest.raises(extract.ExtractError):
        extract.loop_parameters(tmp_path, ugf, margin + 10)


def test_loop_missing_table_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.loop_parameters(tmp_path, 50e6, 60)


#-- decks -------------------------------------------------------------
def test_deck_sets_every_capacitor_size(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    sizes = {"cs_w": "1u", "cs_l": "2u", "next_w": "3u", "next_l": "4u", "load_w": "5u", "load_l": "6u"}
    deck = extract.write_deck("benches/model/track.sp", tmp_path / "run", "h.spice", "n.spice", sizes)
    text = deck.read_text()
    assert all(f"{name} = {value}" in text for name, value in sizes.items())
    assert ".include cells/" not in text and "cells/sampler.spice" not in text


def test_deck_with_unknown_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(extract.ExtractError):
        extract.write_deck("benches/model/track.sp", tmp_path / "run", "h.spice", "n.spice",
                           {"cs_width": "1u"})


#-----------------------------------------------------------------
# Hold start
#-----------------------------------------------------------------

def test_hold_start_one_group_delay_before_the_line():
    start, late = extract.hold_start(2.0e-9, 0.8e-9, 0.1e-9)
    assert start == pytest.approx(1.2e-9)
    assert late == 0.0


def test_hold_start_not_before_the_sample():
    start, late = extract.hold_start(1.0e-9, 0.9e-9, 0.15e-9)
    assert start == pytest.approx(0.15e-9 + extract.MODEL_STEP)
    assert late == pytest.approx(0.15e-9 + extract.MODEL_STEP - 0.1e-9)


def test_hold_start_far_before_the_sample_fails():
    with pytest.raises(extract.ExtractError, match="before the sampling"):
        extract.hold_start(0.5e-9, 1.0e-9, 0.2e-9)
