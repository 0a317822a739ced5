#!/usr/bin/env python3
#-----------------------------------------------------------------
# extract.py  model parameters from transistor runs at one corner
#-----------------------------------------------------------------
"""Run the model testbenches on the transistors and write a parameter file.

Called by the model command bench with the corner that the sign-off
sets in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# blocks that the sign-off supplies in its netlist
LISTED = ("bias", "core", "sampler", "phasegen")

# the named mismatch sample whose offset the model carries
MISMATCH_SEED = 11

# levels of the tracking table, V from half the supply
TRACK_LEVELS = np.round(np.arange(-0.40, 0.4001, 0.05), 2)

# input ramps of the tracking testbench: start, length and dwell, s
RAMP_START = 20e-9
RAMP_TIME  = 90e-9
RAMP_DWELL = 40e-9

# holds of the swing testbench: start, end, input level
SWING_HOLDS = ((250e-9, 550e-9, -0.5), (600e-9, 900e-9, -0.25), (950e-9, 1250e-9, 0.0),
               (1300e-9, 1600e-9, 0.25), (1750e-9, 2050e-9, 0.5))

NGSPICE_MINUTES = 15


class ExtractError(Exception):
    pass


#-----------------------------------------------------------------
# Corner and netlist
#-----------------------------------------------------------------

def corner_from_environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise ExtractError("missing " + ", ".join("SIGNOFF_" + name for name in missing))
    corner = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    return corner


def subckt_lines(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ExtractError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def cap_size(lines, nodes, where):
    """w and l of the one cap_cmim whose terminals are the given nodes."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in [word.lower() for word in words]:
            continue
        if {words[1].lower(), words[2].lower()} != nodes:
            continue
        size = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.I))
        found.append((size.get("w"), size.get("l")))
    if len(found) != 1 or None in found[0]:
        raise ExtractError(f"expected one cap_cmim across {sorted(nodes)} in {where}, found {len(found)}")
    return found[0]


def capacitor_sizes(netlist):
    text = pathlib.Path(netlist).read_text()
    sampler = subckt_lines(text, "sampler")
    core = subckt_lines(text, "core")
    nextstage = subckt_lines((ROOT / "benches" / "nextstage.spice").read_text(), "nextstage")
    cs = cap_size(sampler, {"sumn", "botp"}, "the sampler")
    load = cap_size(core, {"outp", "outn"}, "the core")
    following = cap_size(nextstage, {"capp", "vss"}, "the next stage")
    return {"cs_w": cs[0], "cs_l": cs[1], "load_w": load[0], "load_l": load[1],
            "next_w": following[0], "next_l": following[1]}


#-----------------------------------------------------------------
# Runs
#-----------------------------------------------------------------

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a named seed."""
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(?<!_mismatch)\s*$",
                          r"\1_mismatch", text, flags=re.M)
    if count != 5:
        raise ExtractError(f"the header has {count} model sections to switch to mismatch, not 5")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise ExtractError("the header has no seed option")
    return text


def write_deck(bench, folder, header, netlist, params=None):
    """The bench with the corner's header and netlist in place of its own cells."""
    lines = (ROOT / bench).read_text().splitlines()
    listed = {f"cells/{cell}.spice" for cell in LISTED}
    params = params or {}
    replaced = dict.fromkeys(params, 0)
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] in listed:
                continue
            line = f".include {ROOT / words[1]}"
        if line.startswith(".param"):
            for name, value in params.items():
                line, count = re.subn(rf"\b{name}\s*=\s*\S+", f"{name} = {value}", line)
                replaced[name] += count
        body.append(line)
    unset = [name for name, count in replaced.items() if count != 1]
    if unset:
        raise ExtractError(f"{bench} does not set {', '.join(unset)} once on a .param line")
    deck = [lines[0], f".include {header}", f".include {netlist}"] + body
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    if not os.environ.get("PDK_ROOT"):
        raise ExtractError("PDK_ROOT is not set, so the kit's .spiceinit cannot be read")
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\nset numdgt=10\n")
    return folder / "run.sp"


def run_ngspice(deck):
    folder = deck.parent
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment,
                                    timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ExtractError(f"ngspice ran past {NGSPICE_MINUTES} minutes in {folder}")
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise ExtractError(f"ngspice failed in {folder}: exit {result.returncode}"
                           + (f", {errors[0].strip()}" if errors else ""))
    return text


def figure(log, name, folder):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ExtractError(f"no figure {name} in {folder}/run.log")
    try:
        return float(match[-1])
    except ValueError:
        raise ExtractError(f"figure {name} in {folder}/run.log is not a number: {match[-1]}")


def load_table(path, columns):
    if not path.is_file():
        raise ExtractError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 100 or not np.all(np.isfinite(data)):
        raise ExtractError(f"unexpected table in {path}")
    return data


#-----------------------------------------------------------------
# Track: gate resistance and tracked capacitance
#-----------------------------------------------------------------

def track_parameters(folder):
    data = load_table(folder / "track_ramp.txt", 7)
    time, level, lag, current, i_cs, i_next, i_load = data.T
    plate = level - lag

    # each ramp followed by its dwell, less 1 ns after every corner of
    # the input
    slope = 1e7
    fall_start = RAMP_START + RAMP_TIME + RAMP_DWELL
    corners = np.array([RAMP_START, RAMP_START + RAMP_TIME, fall_start, fall_start + RAMP_TIME])
    clear = np.all(np.abs(time[:, None] - corners - 0.5e-9) > 0.5e-9, axis=1)
    plate_rate = np.gradient(plate, time)
    peak = np.max(np.abs(current[clear & (time > RAMP_START)]))
    moving = np.abs(current) > 0.02 * peak
    up = clear & moving & (time > RAMP_START) & (time < fall_start) & (plate_rate > 0)
    down = clear & moving & (time > fall_start) & (plate_rate < 0)
    for ramp in (up, down):
        if (np.count_nonzero(ramp) < 100 or plate[ramp].min() > TRACK_LEVELS[0]
                or plate[ramp].max() < TRACK_LEVELS[-1]):
            raise ExtractError("the plate does not cross every level of the table on both ramps")

    def at_level(ramp, target):
        order = np.argsort(plate[ramp])
        resistance = lag[ramp] / current[ramp]
        tracked = current[ramp] / plate_rate[ramp]
        return (np.interp(target, plate[ramp][order], resistance[order]),
                np.interp(target, plate[ramp][order], tracked[order]))

    # capacitor copies, mean of the middle third of both ramps
    middle_up = np.abs(time - (RAMP_START + RAMP_TIME / 2)) < RAMP_TIME / 6
    middle_down = np.abs(time - (fall_start + RAMP_TIME / 2)) < RAMP_TIME / 6

    def capacitance(current_copy):
        return (np.mean(current_copy[middle_up]) - np.mean(current_copy[middle_down])) / (2 * slope)

    cs = capacitance(i_cs)
    c_hold = capacitance(i_next) + 2 * capacitance(i_load)
    table = []
    for target in TRACK_LEVELS:
        resistance_up, tracked_up = at_level(up, target)
        resistance_down, tracked_down = at_level(down, target)
        resistance = (resistance_up + resistance_down) / 2
        junction = (tracked_up + tracked_down) / 2 - cs
        if not (0 < resistance < 1e9 and 0 < cs + junction < 100 * cs):
            raise ExtractError(f"track level {target:+.2f} V: resistance {resistance:.4g} ohm, "
                               f"junction {junction:.4g} F out of range")
        table.append((target, resistance, junction))
    return {"cs": cs, "c_hold": c_hold, "track": table}


#-----------------------------------------------------------------
# Swing: static error, slew and phase timing
#-----------------------------------------------------------------

def crossing(time, wave, level, start, rising):
    window = time >= start
    t, v = time[window], wave[window]
    above = v >= level if rising else v <= level
    index = np.argmax(above)
    if not above[index] or index == 0:
        raise ExtractError(f"no crossing of {level:.3g} V after {start * 1e9:.1f} ns")
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return t[index - 1] + fraction * (t[index] - t[index - 1])


def swing_parameters(folder, vdd):
    data = load_table(folder / "swing_wave.txt", 6)
    time, vout, ocm, clk, p1, p1eb = data.T
    half = vdd / 2

    # static error of the held output against the input, at the end of
    # each 300 ns hold, as a cubic in the output with its zero removed
    held = [np.interp(end - 5e-9, time, vout) for _, end, _ in SWING_HOLDS]
    outputs = np.array(held)
    errors = np.array([level for _, _, level in SWING_HOLDS]) - outputs
    zero = np.interp(0.0, outputs, errors)
    error_1, error_2, error_3 = np.linalg.lstsq(np.vstack([outputs, outputs ** 2, outputs ** 3]).T,
                                                errors - zero, rcond=None)[0]

    # slew between 40 and 80 % of each full-scale step, past the feedthrough kick
    first, last = SWING_HOLDS[0][0], SWING_HOLDS[-1][0]
    final_fall = held[0]
    final_rise = held[-1]
    rise_40 = crossing(time, vout, 0.4 * final_rise, last, True)
    rise_80 = crossing(time, vout, 0.8 * final_rise, last, True)
    fall_40 = crossing(time, vout, 0.4 * final_fall, first, False)
    fall_80 = crossing(time, vout, 0.8 * final_fall, first, False)
    slew_rise = 0.4 * final_rise / (rise_80 - rise_40)
    slew_fall = 0.4 * -final_fall / (fall_80 - fall_40)

    # hold start where the slew line leaves zero, mean of both steps
    clock_rise_last = crossing(time, clk, half, last - 1e-9, True)
    clock_rise_first = crossing(time, clk, half, first - 1e-9, True)
    start_rise = rise_40 - 0.4 * final_rise / slew_rise - clock_rise_last
    start_fall = fall_40 - 0.4 * -final_fall / slew_fall - clock_rise_first
    t_line = (start_rise + start_fall) / 2

    # sampling instant: the top-plate gate opens
    t_sample = crossing(time, p1eb, half, last - 1e-9, True) - clock_rise_last
    # track start: the input gate closes after the clock falls
    clock_fall = crossing(time, clk, half, SWING_HOLDS[2][1] - 1e-9, False)
    t_track = crossing(time, p1, half, SWING_HOLDS[2][1] - 1e-9, True) - clock_fall
    vocm = np.mean([np.interp(end - 5e-9, time, ocm) for _, end, _ in SWING_HOLDS])

    for name, value in (("t_line", t_line), ("t_sample", t_sample), ("t_track", t_track)):
        if not 0 < value < 20e-9:
            raise ExtractError(f"{name} {value * 1e9:.3f} ns out of range")
    return {"static_error": (error_1, error_2, error_3), "slew_rise": slew_rise,
            "slew_fall": slew_fall, "t_line": t_line, "t_sample": t_sample, "t_track": t_track,
            "vocm": vocm}


#-----------------------------------------------------------------
# Loop: integrator, zeros and poles of the loop gain in hold
#-----------------------------------------------------------------

# order and band of the fit, and the scale of s that keeps it well conditioned
LOOP_ZEROS = 5
LOOP_POLES = 6
LOOP_BAND = (3e5, 2e9)
LOOP_SCALE = 2 * math.pi * 1e8


def loop_fit(frequency, gain):
    """Fit s T(s) = b0 N(s) / D(s), N of LOOP_ZEROS and D of LOOP_POLES, N(0) = D(0) = 1.

    Sanathanan-Koerner iterations of Levy's linear least squares on the
    relative error, in s scaled by LOOP_SCALE, over LOOP_BAND. Poles that
    land in the right half plane are reflected and the numerator fitted
    again, as in vector fitting. Returns b0 in rad/s, the poles and
    residues of N(s)/D(s) in rad/s, and the largest log error.
    """
    band = (frequency >= LOOP_BAND[0]) & (frequency <= LOOP_BAND[1])
    s = 2j * np.pi * frequency[band] / LOOP_SCALE
    target = s * gain[band]

    def solve(columns, rhs, weight):
        matrix = np.array(columns).T * weight[:, None]
        rhs = rhs * weight
        return np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                               np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]

    weight = 1 / np.abs(target)
    for _ in range(30):
        columns = ([s ** k for k in range(LOOP_ZEROS + 1)]
                   + [-target * s ** k for k in range(1, LOOP_POLES + 1)])
        solution = solve(columns, target, weight)
        numerator = solution[:LOOP_ZEROS + 1]
        denominator = np.concatenate([[1.0], solution[LOOP_ZEROS + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s) * target)

    # reflect unstable poles, then the numerator alone again
    poles = np.roots(denominator[::-1])
    if np.any(poles.real >= 0):
        poles = np.where(poles.real >= 0, -poles.real + 1j * poles.imag, poles)
        denominator = np.real(np.poly(poles))[::-1]
        denominator = denominator / denominator[0]
        base = np.polyval(denominator[::-1], s)
        numerator = solve([s ** k / base for k in range(LOOP_ZEROS + 1)], target,
                          1 / np.abs(target))
        poles = np.roots(denominator[::-1])
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    misfit = float(np.max(np.abs(np.log(fitted / target))))

    # partial fractions of N(s)/D(s), in rad/s
    b0 = numerator[0]
    shape = numerator / b0
    slope = np.polyder(denominator[::-1])
    residues = np.polyval(shape[::-1], poles) / np.polyval(slope, poles)
    return b0 * LOOP_SCALE, poles * LOOP_SCALE, residues * LOOP_SCALE, misfit


def loop_response(b0, poles, residues, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    shape = np.sum(residues / (s[:, None] - poles), axis=1)
    return b0 * shape / s


def loop_parameters(folder, ugf, phase_margin):
    table = folder / "loop_gain.txt"
    if not table.is_file():
        raise ExtractError(f"missing {table}")
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise ExtractError(f"unexpected table in {table}")
    frequency, gain_db, phase_deg = data.T
    gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    b0, poles, residues, misfit = loop_fit(frequency, gain)
    if misfit > 0.5 or b0 <= 0 or np.any(poles.real >= 0):
        raise ExtractError(f"the loop gain fit misses by a factor {math.exp(misfit):.2f}")
    if abs(np.real(np.sum(-residues / poles)) - 1) > 1e-3:
        raise ExtractError("the loop gain fit's modes do not add up to its dc gain")

    # the fit's crossover and margin must be the testbench's
    grid = np.logspace(6, 10, 4001)
    fitted = loop_response(b0, poles, residues, grid)
    crossing = np.nonzero(np.abs(fitted) < 1)[0][0]
    fit_ugf = grid[crossing]
    fit_margin = 180 + math.degrees(np.angle(fitted[crossing]))
    if abs(fit_ugf / ugf - 1) > 0.05 or abs(fit_margin - phase_margin) > 3:
        raise ExtractError(f"the loop gain fit crosses at {fit_ugf / 1e6:.1f} MHz with "
                           f"{fit_margin:.1f} deg, the testbench at {ugf / 1e6:.1f} MHz with "
                           f"{phase_margin:.1f} deg")

    # one line per real pole or conjugate pair, the pair's upper pole
    modes = [(pole, residue) for pole, residue in zip(poles, residues) if pole.imag >= 0]
    group_delay = float(np.real(np.sum(residues / poles ** 2)))
    return {"loop_ugf": b0 / (2 * math.pi), "loop_modes": modes, "loop_misfit": misfit,
            "group_delay": group_delay}


#-----------------------------------------------------------------
# Parameter file
#-----------------------------------------------------------------

UNITS = (
    ("vdd",          "V",     "supply"),
    ("temp",         "C",     "junction temperature"),
    ("cs",           "F",     "sampling capacitance per side"),
    ("c_hold",       "F",     "load of each output in hold"),
    ("beta",         "",      "feedback factor in hold"),
    ("loop_ugf",     "Hz",    "integrator of the loop gain in hold, b0/2pi"),
    ("slew_rise",    "V/s",   "differential output, positive step"),
    ("slew_fall",    "V/s",   "differential output, negative step"),
    ("offset",       "V",     f"held output at zero input, mismatch sample seed {MISMATCH_SEED}"),
    ("vocm",         "V",     "output common mode in hold"),
    ("t_sample",     "s",     "clock rise to the sampling instant"),
    ("t_hold",       "s",     "clock rise to the start of the hold loop"),
    ("t_track",      "s",     "clock fall to the start of track"),
    ("gain_a1",      "",      "static error times beta, linear"),
    ("gain_a2",      "1/V",   "static error times beta, square"),
    ("gain_a3",      "1/V2",  "static error times beta, cube"),
)


def write_parameters(path, corner, values):
    lines = [f"# sylhold model parameters at {corner}, written by model/extract.py",
             "# from transistor runs of this corner; do not edit",
             f"# loop testbench: crossover {values['ugf'] / 1e6:.2f} MHz, phase margin "
             f"{values['phase_margin']:.2f} deg, fitted within a factor "
             f"{math.exp(values['loop_misfit']):.3f} from {LOOP_BAND[0] / 1e6:g} MHz to {LOOP_BAND[1] / 1e9:g} GHz",
             f"# hold start: {values['t_hold_late'] * 1e12:.1f} ps later than the transistors' slew line "
             f"asks, held one model step after the sampling instant where the line asks earlier"]
    for name, unit, about in UNITS:
        numbers = " ".join(f"{value:<13.6g}" for value in np.atleast_1d(values[name]))
        lines.append(f"{name:<14} {numbers:<28} # {unit:<5} {about}")
    lines.append("# loop_mode: pole and residue, real and imaginary parts (rad/s); a pole with")
    lines.append("# positive imaginary part stands for its conjugate pair")
    for pole, residue in values["loop_modes"]:
        lines.append(f"loop_mode      {pole.real:<+13.6e} {pole.imag:<+13.6e} {residue.real:<+13.6e} "
                     f"{residue.imag:+.6e}")
    lines.append("# track: level from vdd/2 (V), gate resistance (ohm), junction capacitance (F)")
    for level, resistance, junction in values["track"]:
        lines.append(f"track          {round(level, 2) + 0.0:<+7.2f} {resistance:<12.6g} {junction:.6g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


#-----------------------------------------------------------------
# Hold start
#-----------------------------------------------------------------

# STEP_NS of model/sylhold.sv, which its testbenches keep; the hold loop
# starts at least one step after the sampling instant, since the model
# takes the held value there
MODEL_STEP = 20e-12
# a later start than the line asks moves the model's settling by as much;
# a tenth of the model_agreement row's 5 ns is the most accepted
HOLD_LATE_MOST = 0.5e-9


def hold_start(t_line, group_delay, t_sample):
    """Clock rise to the start of the model's hold loop, and how late it is.

    The model's slew line leaves zero one group delay of its loop after
    the loop starts, so the loop starts at t_line less the group delay.
    Where that falls before the sampling instant (the transistors' line
    leaves zero early at slow_hot, where the output slews slowest after a
    fast first kick), the loop starts one model step after the sample
    instead, and the second value says how much later than the line asks.
    """
    asked = t_line - group_delay
    start = max(asked, t_sample + MODEL_STEP)
    late = start - asked
    if late > HOLD_LATE_MOST:
        raise ExtractError(f"the transistors' slew line asks the hold loop to start at "
                           f"{asked * 1e9:.3f} ns, {late * 1e9:.3f} ns before the sampling "
                           f"instant's {t_sample * 1e9:.3f} ns allows")
    return start, late


#-----------------------------------------------------------------
# Main
#-----------------------------------------------------------------

def run_decks(decks):
    """Run independent decks side by side, one ngspice thread each.

    Returns name -> (log, seconds). A failure of any deck is raised once
    every deck has ended.
    """
    def run(deck):
        started = time.monotonic()
        log = run_ngspice(deck)
        return log, time.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run, deck) for name, deck in decks.items()}
        concurrent.futures.wait(futures.values())
    return {name: future.result() for name, future in futures.items()}


def extract(out):
    corner = corner_from_environment()
    out = pathlib.Path(out)
    values = {"vdd": corner["vdd"], "temp": corner["temp"], "seconds": {}}

    # decks, each in its own folder
    offset_folder = out / "offset"
    offset_folder.mkdir(parents=True, exist_ok=True)
    header = offset_folder / "mismatch_header.spice"
    header.write_text(mismatch_header(corner["header"], MISMATCH_SEED))
    decks = {
        "track":  write_deck("benches/model/track.sp", out / "track", corner["header"],
                             corner["netlist"], capacitor_sizes(corner["netlist"])),
        "swing":  write_deck("benches/model/swing.sp", out / "swing", corner["header"],
                             corner["netlist"]),
        "loop":   write_deck("benches/loop.sp", out / "loop", corner["header"], corner["netlist"]),
        "offset": write_deck("benches/model/offset.sp", offset_folder, header, corner["netlist"]),
    }

    # The four runs share nothing, so they run side by side.
    runs = run_decks(decks)
    logs = {name: log for name, (log, _) in runs.items()}
    values["seconds"] = {name: seconds for name, (_, seconds) in runs.items()}

    values.update(track_parameters(out / "track"))
    values.update(swing_parameters(out / "swing", corner["vdd"]))

    folder = out / "loop"
    values["beta"] = figure(logs["loop"], "beta", folder)
    values["phase_margin"] = figure(logs["loop"], "pm_deg", folder)
    values["ugf"] = figure(logs["loop"], "ugf_mhz", folder) * 1e6
    values.update(loop_parameters(folder, values["ugf"], values["phase_margin"]))

    # the model carries the static error as g(vo) / beta
    for order, error in enumerate(values["static_error"], start=1):
        values[f"gain_a{order}"] = values["beta"] * error

    values["t_hold"], values["t_hold_late"] = hold_start(values["t_line"], values["group_delay"],
                                                         values["t_sample"])

    values["offset"] = figure(logs["offset"], "offset_v", offset_folder)

    write_parameters(out / "sylhold.params", corner["corner"], values)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the runs and sylhold.params")
    args = parser.parse_args()
    try:
        values = extract(args.out)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 2
    middle = dict((level, resistance) for level, resistance, _ in values["track"])[0.0]
    print(f"model parameters written to {args.out}/sylhold.params (gate {middle:.1f} ohm at mid-rail)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
