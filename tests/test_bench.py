#-----------------------------------------------------------------
# test_bench.py  measurements of the model bench
#-----------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

EDGE = 250.05e-9
END = 300e-9


def exponential(tau, step=0.5, final=0.5, spacing=0.05e-9):
    time = np.arange(200e-9, 320e-9, spacing)
    vout = np.where(time < EDGE, 0.0, final - step * np.exp(-(time - EDGE) / tau))
    return time, vout


#-- known answers ---------------------------------------------------
def test_exponential_settles_at_tau_log_ratio():
    tau = 3e-9
    time, vout = exponential(tau)
    expected = tau * math.log(0.5 / 1e-3)
    assert bench.settle_time(time, vout, EDGE, END, 0.5) == pytest.approx(expected, abs=0.02e-9)


def test_doubled_tau_doubles_time():
    short = bench.settle_time(*exponential(2e-9), EDGE, END, 0.5)
    long = bench.settle_time(*exponential(4e-9), EDGE, END, 0.5)
    assert long == pytest.approx(2 * short, rel=1e-3)


def test_negative_step_same_as_positive():
    time, vout = exponential(3e-9)
    rising = bench.settle_time(time, vout, EDGE, END, 0.5)
    falling = bench.settle_time(time, -vout, EDGE, END, -0.5)
    assert falling == pytest.approx(rising, abs=1e-15)


def test_last_exit_not_first_entry():
    # ringing: enters the band at the first zero crossing of the error,
    # leaves it again, and stays inside only after the envelope falls
    time = np.arange(200e-9, 320e-9, 0.01e-9)
    after = np.clip(time - EDGE, 0, None)
    envelope = 0.5 * np.exp(-after / 4e-9)
    vout = np.where(time < EDGE, 0.0, 0.5 - envelope * np.cos(2 * math.pi * after / 10e-9))
    settled = bench.settle_time(time, vout, EDGE, END, 0.5)
    assert settled > 4e-9 * math.log(0.5 / 1e-3) - 5e-9
    assert np.all(np.abs(vout[(time > EDGE + settled + 0.02e-9) & (time <= END)] - 0.5) <= 1e-3)


def test_never_settled_reads_whole_hold():
    time, vout = exponential(40e-9)
    assert bench.settle_time(time, vout, EDGE, END, 0.5) == pytest.approx(END - EDGE)


#-- worst of the two steps --------------------------------------------
def test_worst_difference_rising_larger():
    model = {"rising": 20e-9, "falling": 18e-9}
    transistors = {"rising": 24e-9, "falling": 19e-9}
    assert bench.worst_difference(model, transistors) == ("rising", pytest.approx(4e-9))


def test_worst_difference_falling_larger():
    model = {"rising": 20e-9, "falling": 18e-9}
    transistors = {"rising": 21e-9, "falling": 25e-9}
    assert bench.worst_difference(model, transistors) == ("falling", pytest.approx(7e-9))


def test_worst_difference_sign_of_gap_ignored():
    model = {"rising": 26e-9, "falling": 18e-9}
    transistors = {"rising": 21e-9, "falling": 19e-9}
    assert bench.worst_difference(model, transistors) == ("rising", pytest.approx(5e-9))


#-- bad inputs --------------------------------------------------------
def test_waveform_with_nan_fails():
    time, vout = exponential(3e-9)
    vout[100] = np.nan
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, vout, EDGE, END, 0.5)


def test_waveform_short_of_hold_end_fails():
    time, vout = exponential(3e-9)
    keep = time < 290e-9
    with pytest.raises(bench.BenchError):
        bench.settle_time(time[keep], vout[keep], EDGE, END, 0.5)


def test_time_going_back_fails():
    time, vout = exponential(3e-9)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, vout, EDGE, END, 0.5)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.model_settling(tmp_path / "step_wave.txt")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "step_wave.txt"
    path.write_text("0 0\n1e-9 zero\n")
    with pytest.raises(bench.BenchError):
        bench.model_settling(path)


def test_transistor_log_without_settling_line_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.transistor_settling("settle_ns = 21.3\n", tmp_path)


def test_transistor_log_with_wrong_span_fails(tmp_path):
    log = ("settle rising hold 21.3 ns, falling hold 19.9 ns\n"
           "final values 0.49 V and -0.49 V, span error 0.02 V\n")
    with pytest.raises(bench.BenchError):
        bench.transistor_settling(log, tmp_path)


def test_transistor_log_read():
    log = ("settle rising hold 21.3272 ns, falling hold 19.8754 ns\n"
           "final values 0.4993 V and -0.4994 V, span error 0.0013 V\n")
    settled = bench.transistor_settling(log, ROOT)
    assert settled == {"rising": pytest.approx(21.3272e-9), "falling": pytest.approx(19.8754e-9)}


#-- finals and tails against the transistors ---------------------------
def write_wave(path, tau, final_rise=0.5, final_fall=-0.5):
    time = np.arange(0, 800e-9, 0.05e-9)
    vout = np.zeros_like(time)
    for edge, stop, value in ((250.05e-9, 300e-9, final_rise), (350.05e-9, 400e-9, final_fall),
                              (450.05e-9, 600e-9, final_rise), (650.05e-9, 800e-9, final_fall)):
        inside = (time >= edge) & (time < stop)
        vout[inside] = value * (1 - np.exp(-(time[inside] - edge) / tau))
    np.savetxt(path, np.column_stack([time, vout]), header="time_s vout_diff")
    return path


def test_span_difference_sign_and_size(tmp_path):
    model = write_wave(tmp_path / "model.txt", 3e-9, 0.5, -0.499)
    transistors = write_wave(tmp_path / "transistors.txt", 3e-9, 0.499, -0.499)
    assert bench.span_difference(model, transistors) == pytest.approx(1e-3, abs=1e-6)
    assert bench.span_difference(transistors, model) == pytest.approx(-1e-3, abs=1e-6)


def test_tail_difference_known_gap(tmp_path):
    model = write_wave(tmp_path / "model.txt", 2e-9)
    transistors = write_wave(tmp_path / "transistors.txt", 4e-9)
    # the gap from 10 ns on is largest at 10 ns
    expected = 0.5 * (np.exp(-10 / 4) - np.exp(-10 / 2))
    assert bench.tail_difference(model, transistors) == pytest.approx(expected, rel=1e-2)
    assert bench.tail_difference(transistors, model) == pytest.approx(expected, rel=1e-2)


def test_tail_difference_missing_file_fails(tmp_path):
    model = write_wave(tmp_path / "model.txt", 2e-9)
    with pytest.raises(bench.BenchError):
        bench.tail_difference(model, tmp_path / "absent.txt")


#-- spur order ----------------------------------------------------------
def test_harmonic_order_of_folded_spurs():
    # 195 cycles in 1024 samples: second at 390, third folds to 439, fifth to 49
    assert bench.harmonic_order(390, 195, 1024) == 2
    assert bench.harmonic_order(439, 195, 1024) == 3
    assert bench.harmonic_order(49, 195, 1024) == 5


def test_spur_of_no_low_harmonic_reads_none():
    assert bench.harmonic_order(1, 195, 1024) is None


@pytest.mark.parametrize("spur_bin", [0, 513, -3])
def test_spur_bin_outside_the_spectrum_fails(spur_bin):
    with pytest.raises(bench.BenchError):
        bench.harmonic_order(spur_bin, 195, 1024)


#-- input gate over the span ------------------------------------------
def gate_table(ohms_at):
    levels = np.round(np.arange(-0.40, 0.4001, 0.05), 2)
    return [(level, ohms_at(level), 0.5e-12) for level in levels]


def test_gate_span_known_answer():
    # peak of 150 ohm at +0.30 V, inside the high centre's span only
    table = gate_table(lambda level: 150.0 if abs(level - 0.30) < 1e-9 else 60.0 + 100 * level)
    assert bench.gate_span(table, 0.0) == pytest.approx((60.0, 35.0, 85.0))
    assert bench.gate_span(table, 0.05) == pytest.approx((65.0, 40.0, 150.0))
    assert bench.gate_span(table, -0.05) == pytest.approx((55.0, 30.0, 80.0))


def test_gate_span_picks_the_worst_either_way():
    rising = gate_table(lambda level: 60.0 + 100 * level)
    falling = gate_table(lambda level: 60.0 - 100 * level)
    assert bench.gate_span(rising, 0.0)[1:] == pytest.approx((35.0, 85.0))
    assert bench.gate_span(falling, 0.0)[1:] == pytest.approx((35.0, 85.0))
    assert bench.gate_span(rising, 0.05)[2] == pytest.approx(90.0)
    assert bench.gate_span(falling, 0.05)[2] == pytest.approx(80.0)


def test_gate_span_beyond_the_table_fails():
    table = [row for row in gate_table(lambda level: 60.0) if abs(row[0]) <= 0.25 + 1e-9]
    assert bench.gate_span(table, 0.0) == pytest.approx((60.0, 60.0, 60.0))
    with pytest.raises(bench.BenchError):
        bench.gate_span(table, 0.05)


def test_gate_span_of_garbled_table_fails():
    table = gate_table(lambda level: 60.0)
    with pytest.raises(bench.BenchError):
        bench.gate_span(table[::-1], 0.0)
    table[8] = (table[8][0], float("nan"), table[8][2])
    with pytest.raises(bench.BenchError):
        bench.gate_span(table, 0.0)


#-- held tone ---------------------------------------------------------
def write_tone(path, amplitude=0.5, second_dbc=-70.0):
    index = np.arange(bench.SAMPLES)
    phase = 2 * np.pi * bench.CYCLES * index / bench.SAMPLES
    record = amplitude * np.sin(phase) + amplitude * 10 ** (second_dbc / 20) * np.sin(2 * phase)
    np.savetxt(path, record)
    return path


def test_tone_measurement_known_spur(tmp_path):
    measurement = bench.tone_measurement(write_tone(tmp_path / "held.txt"))
    assert measurement.sfdr_db == pytest.approx(70.0, abs=0.01)
    assert measurement.spur_bin == 390


def test_tone_of_wrong_amplitude_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.tone_measurement(write_tone(tmp_path / "held.txt", amplitude=0.25))
    with pytest.raises(bench.BenchError):
        bench.tone_measurement(write_tone(tmp_path / "held.txt", amplitude=1.0))


def test_missing_or_garbled_tone_fails(tmp_path):
    with pytest.raises(bench.sfdr.SfdrError):
        bench.tone_measurement(tmp_path / "absent.txt")
    path = tmp_path / "held.txt"
    path.write_text("0.1\n0.2 0.3\n")
    with pytest.raises(bench.sfdr.SfdrError):
        bench.tone_measurement(path)
