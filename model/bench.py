#!/usr/bin/env python3
#-----------------------------------------------------------------
# bench.py  model command bench at the sign-off's corner
#-----------------------------------------------------------------
"""Model SFDR at three input centres and settling against the transistors."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import extract  # noqa: E402
import sfdr  # noqa: E402

# coherent tone: 195 cycles in 1024 samples at 10 MS/s, 1.904 MHz
SAMPLES = 1024
CYCLES = 195
SOURCE_OHM = 200
NOISE_SEED = 1
TONE_AMPLITUDE = 0.5
AMPLITUDE_TOLERANCE = 0.01
HIGHEST_ORDER = 15

# input centres from vdd/2: figure, run folder, offset in V
TONES = (("sfdr_db", "tone", 0.0), ("sfdr_cm_low_db", "tone_cm_low", -0.05),
         ("sfdr_cm_high_db", "tone_cm_high", 0.05))
INPUT_SPAN = 0.25

# settle testbench: hold edges, hold ends and long-hold final times, s
STEPS = ((250.05e-9, 300e-9, 595e-9, "rising"), (350.05e-9, 400e-9, 795e-9, "falling"))
BAND = 1e-3
SPAN_TOLERANCE = 2e-3

ICARUS_MINUTES = 10


class BenchError(Exception):
    pass


#-----------------------------------------------------------------
# Model runs in Icarus
#-----------------------------------------------------------------

def run_model(testbench, folder, plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{testbench}.vvp"
    sources = [str(ROOT / "model" / "sylhold.sv"), str(ROOT / "model" / f"{testbench}.sv")]
    steps = (["iverilog", "-g2012", "-o", str(binary)] + sources,
             ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()])
    with open(folder / f"{testbench}.log", "w") as log:
        for command in steps:
            try:
                result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                        timeout=ICARUS_MINUTES * 60)
            except FileNotFoundError:
                raise BenchError(f"{command[0]} is not installed")
            except subprocess.TimeoutExpired:
                raise BenchError(f"{command[0]} ran past {ICARUS_MINUTES} minutes in {folder}")
            if result.returncode != 0:
                raise BenchError(f"{command[0]} failed with exit {result.returncode}, "
                                 f"see {folder}/{testbench}.log")
    text = (folder / f"{testbench}.log").read_text(errors="replace")
    if re.search(r"^(FATAL|ERROR|FAIL)", text, re.M):
        raise BenchError(f"{testbench} reported an error, see {folder}/{testbench}.log")


#-----------------------------------------------------------------
# Settling time
#-----------------------------------------------------------------

def settle_time(time, vout, edge, end, final, band=BAND):
    """Time from the hold edge to the last exit from the band about the final value."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or len(time) < 2:
        raise BenchError("settling waveform is not two equal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise BenchError("settling waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BenchError("settling waveform time does not increase")
    if time[0] > edge or time[-1] < end:
        raise BenchError(f"settling waveform does not cover {edge * 1e9:.2f} to {end * 1e9:.2f} ns")
    window = (time >= edge) & (time <= end)
    outside = np.abs(vout[window] - final) > band
    if not np.any(outside):
        return 0.0
    if outside[-1]:
        return end - edge
    last = np.nonzero(outside)[0][-1]
    t, v = time[window], vout[window]
    # exit point between the last sample outside and the next one inside
    error_out = abs(v[last] - final) - band
    error_in = abs(v[last + 1] - final) - band
    fraction = error_out / (error_out - error_in)
    return t[last] + fraction * (t[last + 1] - t[last]) - edge


def load_waveform(waveform):
    if not waveform.is_file():
        raise BenchError(f"missing {waveform}")
    try:
        data = np.loadtxt(waveform, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{waveform}: {error}")
    if data.shape[1] != 2:
        raise BenchError(f"{waveform}: expected two columns")
    return data.T


def finals(time, vout):
    return {name: float(np.interp(final_at, time, vout)) for _, _, final_at, name in STEPS}


def model_settling(waveform):
    time, vout = load_waveform(waveform)
    final = finals(time, vout)
    return {name: settle_time(time, vout, edge, end, final[name]) for edge, end, _, name in STEPS}


def tail_difference(model_wave, transistor_wave, start=10e-9):
    """Largest gap between the two settling errors from 10 ns into each hold to its end."""
    worst = 0.0
    waves = [load_waveform(model_wave), load_waveform(transistor_wave)]
    for edge, end, _, name in STEPS:
        grid = np.arange(edge + start, end, 0.05e-9)
        errors = [np.interp(grid, time, vout) - finals(time, vout)[name] for time, vout in waves]
        worst = max(worst, float(np.max(np.abs(errors[0] - errors[1]))))
    return worst


def span_difference(model_wave, transistor_wave):
    spans = []
    for time, vout in (load_waveform(model_wave), load_waveform(transistor_wave)):
        final = finals(time, vout)
        spans.append(final["rising"] - final["falling"])
    return spans[0] - spans[1]


def worst_difference(model, transistors):
    """The step on which model and transistors settle furthest apart."""
    if set(model) != set(transistors) or not model:
        raise BenchError("model and transistor settling cover different steps")
    name = max(sorted(model), key=lambda step: abs(model[step] - transistors[step]))
    return name, abs(model[name] - transistors[name])


def transistor_settling(log, folder):
    match = re.search(r"settle rising hold (\S+) ns, falling hold (\S+) ns", log)
    if not match:
        raise BenchError(f"no settling line in {folder}/run.log")
    span = re.search(r"span error (\S+) V", log)
    if not span or float(span.group(1)) > 3e-3:
        raise BenchError(f"the transistor finals do not span full scale, see {folder}/run.log")
    return {"rising": float(match.group(1)) * 1e-9, "falling": float(match.group(2)) * 1e-9}


#-----------------------------------------------------------------
# Tones and input gate
#-----------------------------------------------------------------

def tone_measurement(record):
    measurement = sfdr.measure(sfdr.load_samples(record), cycles=CYCLES)
    if abs(measurement.amplitude / TONE_AMPLITUDE - 1) > AMPLITUDE_TOLERANCE:
        raise BenchError(f"the model holds a tone of {measurement.amplitude:.4f} V for one of "
                         f"{TONE_AMPLITUDE} V in {record}, so its spurs are not judged")
    return measurement


def harmonic_order(spur_bin, cycles, samples, highest=HIGHEST_ORDER):
    """Lowest harmonic of the tone that folds onto the bin, None if none up to highest."""
    if not 0 < spur_bin <= samples // 2:
        raise BenchError(f"spur bin {spur_bin} lies outside 1 to {samples // 2}")
    for order in range(2, highest + 1):
        alias = order * cycles % samples
        if min(alias, samples - alias) == spur_bin:
            return order
    return None


def gate_span(track, centre, half_span=INPUT_SPAN):
    """Gate resistance at an input centre, and its least and greatest over the input's span."""
    levels = np.array([level for level, _, _ in track], dtype=float)
    ohms = np.array([resistance for _, resistance, _ in track], dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(ohms)):
        raise BenchError("the tracking table is not a rising list of levels")
    low, high = centre - half_span, centre + half_span
    if levels[0] > low + 1e-9 or levels[-1] < high - 1e-9:
        raise BenchError(f"the tracking table spans {levels[0]:+.2f} to {levels[-1]:+.2f} V, "
                         f"short of {low:+.2f} to {high:+.2f} V")
    inside = ohms[(levels >= low - 1e-9) & (levels <= high + 1e-9)]
    return float(np.interp(centre, levels, ohms)), float(inside.min()), float(inside.max())


#-----------------------------------------------------------------
# Bench
#-----------------------------------------------------------------

def run_tones(folder, params):
    """SFDR of the held tone at each input centre, the three runs side by side."""
    def run(run_name, offset):
        record = folder / run_name / "held.txt"
        started = clock.monotonic()
        run_model("tone_tb", folder / run_name, {"params": params, "out": record, "samples": SAMPLES,
                                                  "cycles": CYCLES, "seed": NOISE_SEED,
                                                  "source_ohm": SOURCE_OHM, "cm_offset": offset})
        return tone_measurement(record), clock.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TONES)) as pool:
        futures = [pool.submit(run, run_name, offset) for _, run_name, offset in TONES]
        concurrent.futures.wait(futures)
    return [(name, offset) + future.result() for (name, _, offset), future in zip(TONES, futures)]


def settle_deck(folder, corner):
    """The transistors' settle testbench at the corner, its log and run time."""
    started = clock.monotonic()
    log = extract.run_ngspice(extract.write_deck("benches/settle.sp", folder / "settle",
                                                 corner["header"], corner["netlist"]))
    return log, clock.monotonic() - started


def compare_settling(folder, log, params):
    """Settling of the model's step against the transistors' settle testbench."""
    settle = folder / "settle"
    transistors = transistor_settling(log, settle)

    waveform = folder / "step" / "step_wave.txt"
    started = clock.monotonic()
    run_model("step_tb", folder / "step", {"params": params, "out": waveform,
                                           "source_ohm": SOURCE_OHM})
    step_seconds = clock.monotonic() - started
    model = model_settling(waveform)
    span = span_difference(waveform, settle / "settle_wave.txt")
    if abs(span) > SPAN_TOLERANCE:
        raise BenchError(f"the model's long-hold finals span {span * 1e3:+.2f} mV apart from the "
                         f"transistors', so its settling is not compared")
    tail = tail_difference(waveform, settle / "settle_wave.txt")
    return transistors, model, span, tail, step_seconds


def bench_model(folder):
    corner = extract.corner_from_environment()

    # The transistors' settle testbench needs no parameter, so it runs
    # beside the extraction.
    started = clock.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settle = pool.submit(settle_deck, folder, corner)
        values = extract.extract(folder / "params")
        extract_seconds = clock.monotonic() - started
        settle_log, deck_seconds = settle.result()
    params = folder / "params" / "sylhold.params"

    # input gate over each input's span
    gates = [gate_span(values["track"], offset) for _, _, offset in TONES]
    for (_, _, offset), (middle, least, greatest) in zip(TONES, gates):
        print(f"input gate about {offset:+.2f} V: {middle:.2f} ohm at the centre, {least:.2f} to "
              f"{greatest:.2f} ohm over +/-{INPUT_SPAN:.2f} V")

    # tones
    tones = run_tones(folder, params)
    for _, offset, measurement, _ in tones:
        order = harmonic_order(measurement.spur_bin, CYCLES, SAMPLES)
        kind = f"harmonic {order}" if order else f"no harmonic up to {HIGHEST_ORDER}"
        print(f"tone about {offset:+.2f} V, {CYCLES} cycles in {SAMPLES} samples: largest spur at "
              f"bin {measurement.spur_bin}, {kind}, {measurement.spur_dbc:.2f} dBc")
    for name, _, measurement, _ in tones:
        print(f"{name} = {measurement.sfdr_db:.2f}")
    middle, least, greatest = gates[0]
    print(f"gate_mid_ohm = {middle:.3f}")
    print(f"gate_spread_pct = {(greatest - least) / middle * 100:.2f}")
    print(f"gate_max_ohm = {max(gate[2] for gate in gates):.3f}")

    # settling against the transistors
    transistors, model, span, tail, step_seconds = compare_settling(folder, settle_log, params)
    for name in ("rising", "falling"):
        print(f"{name} step: transistors {transistors[name] * 1e9:.2f} ns, "
              f"model {model[name] * 1e9:.2f} ns")
    name, difference = worst_difference(model, transistors)
    print(f"model and transistors furthest apart on the {name} step, {difference * 1e9:.2f} ns")
    print(f"long-hold finals span {span * 1e3:+.3f} mV apart from the transistors'")
    print(f"settle_diff_ns = {difference * 1e9:.3f}")
    print(f"tail_diff_mv = {tail * 1e3:.3f}")
    print(f"model_settle_ns = {max(model.values()) * 1e9:.3f}")
    print(f"transistor_settle_ns = {max(transistors.values()) * 1e9:.3f}")

    # run times, for the CI budget
    steps = ", ".join(f"{step} {seconds:.1f}" for step, seconds in values["seconds"].items())
    tone_times = ", ".join(f"{offset:+.2f} V {seconds:.1f}" for _, offset, _, seconds in tones)
    print(f"run time: extraction {extract_seconds:.1f} s ({steps}), tones {tone_times} s, "
          f"settle deck {deck_seconds:.1f} s, model step {step_seconds:.1f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("bench: SIGNOFF_DIR is not an existing folder", file=sys.stderr)
        return 2
    try:
        bench_model(folder)
    except (extract.ExtractError, sfdr.SfdrError, BenchError) as error:
        print(f"bench model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
