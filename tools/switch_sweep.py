#!/usr/bin/env python3
#-----------------------------------------------------------------
# switch_sweep.py  sampler switch resistance tables across corners
#-----------------------------------------------------------------
"""Run benches/switch_sweep.sp at each corner and write a Markdown table."""

import argparse
import glob
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# process, resistor, capacitor, temperature, supply
CORNERS = {
    "tt":           ("mos_tt", "res_typ", "cap_typ", 27,  1.20),
    "slow_cold":    ("mos_ss", "res_wcs", "cap_wcs", -40, 1.08),
    "slow_hot":     ("mos_ss", "res_wcs", "cap_wcs", 85,  1.08),
    "fast_cold":    ("mos_ff", "res_bcs", "cap_bcs", -40, 1.32),
    "fast_hot_low": ("mos_ff", "res_bcs", "cap_bcs", 85,  1.08),
}
DEFAULT_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot_low"]

# levels of the sweep, V from mid-rail
STEP    = 0.025
OFFSETS = [round(-0.35 + STEP * index, 3) for index in range(29)]

# input gate: centres, span about each, budgets
INPUT_CENTRES = (-0.05, 0.0, 0.05)
INPUT_SWING   = 0.30
INPUT_R_MAX   = 120.0
INPUT_SPREAD  = 60.0
INPUT_DELAY   = 160e-12
SOURCE_OHM    = 200.0

# other gates: swing about mid-rail and budget in ohm
SWITCHES = [
    ("flip gate",     "r_flip",      0.25, 700.0),
    ("output short",  "r_short",     0.25, None),
    ("equalizer",     "r_equalizer", 0.25, None),
    ("CMFB refresh",  "r_refresh",   0.25, None),
    ("CMFB transfer", "r_transfer",  0.25, None),
]
TOP_LEVELS = (0.70, 0.80, 0.90)
TOP_BUDGET = 300.0

# levels of the tables against level
TABLE_OFFSETS = [round(-0.35 + 0.05 * index, 2) for index in range(15)]

# switches of the core, typed out from the devices that carry them
CORE_GATES = {
    "ota_equalizer_gate": ("ota.spice", "xmeqn", "xmeqp"),
    "cmfb_refresh_gate":  ("cmfb.spice", "xmatpn", "xmatpp"),
    "cmfb_transfer_gate": ("cmfb.spice", "xmbtpn", "xmbtpp"),
}
SAMPLING_CAP = ("sampler.spice", "xcsp")

# gates judged, from the cell that holds each
GATES = [
    ("input gate",     "sampler.spice", "sampler_input_gate"),
    ("flip gate",      "sampler.spice", "sampler_flip_gate"),
    ("output short",   "sampler.spice", "sampler_short_gate"),
    ("top-plate gate", "sampler.spice", "sampler_top_gate"),
    ("equalizer",      "ota.spice",     "ota_equalizer_gate"),
    ("CMFB refresh",   "cmfb.spice",    "cmfb_refresh_gate"),
    ("CMFB transfer",  "cmfb.spice",    "cmfb_transfer_gate"),
]

# widest NMOS finger of the kit's fitted range, m
NMOS_FINGER_MAX = 10e-6

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9}


class SweepError(Exception):
    pass


#-----------------------------------------------------------------
# Cells typed out from the project's netlists
#-----------------------------------------------------------------

def device_words(path, name):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == name:
                return dict(word.split("=", 1) for word in words if "=" in word)
    raise SweepError(f"no device {name} in {path}")


def device_size(path, name):
    """w, l and ng of one device line of a cell file, as written there."""
    sizes = device_words(path, name)
    if "w" not in sizes or "l" not in sizes:
        raise SweepError(f"{name} in {path} has no w or l")
    return f"w={sizes['w']} l={sizes['l']} ng={sizes.get('ng', '1')}"


def capacitor_size(path, name):
    """w and l of one cap_cmim line of a cell file, as written there."""
    sizes = device_words(path, name)
    if "w" not in sizes or "l" not in sizes:
        raise SweepError(f"{name} in {path} has no w or l")
    return f"w={sizes['w']} l={sizes['l']}"


def spice_number(text):
    """A SPICE number with an optional scale suffix, such as 240u."""
    lowered = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            number, scale = lowered[:-len(suffix)], SCALES[suffix]
            break
    else:
        number, scale = lowered, 1.0
    try:
        value = float(number) * scale
    except ValueError:
        raise SweepError(f"garbled number {text!r}")
    if not math.isfinite(value):
        raise SweepError(f"garbled number {text!r}")
    return value


def subckt_devices(path, subckt):
    """NMOS and PMOS sizes of one subcircuit, by device type."""
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
                inside = True
            elif keyword == ".ends" and inside:
                break
            elif inside and keyword.startswith("x"):
                for kind in ("nmos", "pmos"):
                    if f"sg13_lv_{kind}" in (word.lower() for word in words):
                        if kind in devices:
                            raise SweepError(f"two {kind.upper()} devices in {subckt} of {path}")
                        devices[kind] = dict(word.split("=", 1) for word in words if "=" in word)
    if not devices:
        raise SweepError(f"no subcircuit {subckt} with MOS devices in {path}")
    return devices


def finger_width(sizes):
    """Width of one finger, w over ng, in m."""
    if "w" not in sizes:
        raise SweepError(f"device sizes {sizes} have no w")
    fingers = spice_number(sizes.get("ng", "1"))
    if fingers < 1 or fingers != int(fingers):
        raise SweepError(f"finger count {sizes.get('ng')!r} is not a whole number")
    return spice_number(sizes["w"]) / fingers


def gate_sizes(cells):
    """Devices and finger widths of every gate judged."""
    gates = []
    for label, cell, subckt in GATES:
        path = os.path.join(cells, cell)
        if subckt in CORE_GATES:
            _, nmos, pmos = CORE_GATES[subckt]
            devices = {"nmos": device_words(path, nmos), "pmos": device_words(path, pmos)}
        else:
            devices = subckt_devices(path, subckt)
        row = {"gate": label}
        for kind in ("nmos", "pmos"):
            sizes = devices.get(kind)
            if sizes is None:
                row[kind] = None
                continue
            if "l" not in sizes:
                raise SweepError(f"{kind.upper()} of {label} has no l")
            row[kind] = {"w": spice_number(sizes["w"]), "l": spice_number(sizes["l"]),
                         "ng": round(spice_number(sizes.get("ng", "1"))),
                         "finger": finger_width(sizes)}
        gates.append(row)
    return gates


def finger_misses(gates, limit=NMOS_FINGER_MAX):
    """Gates whose NMOS fingers are wider than the kit's fitted range."""
    return [gate["gate"] for gate in gates
            if gate["nmos"] is not None and gate["nmos"]["finger"] > limit * (1 + 1e-9)]


def write_core_gates(path):
    lines = ["* Written by tools/switch_sweep.py from the core's cells.", ""]
    for gate, (cell, nmos, pmos) in CORE_GATES.items():
        cell_path = os.path.join(ROOT, "cells", cell)
        lines += [f".subckt {gate} a b on onb vdd vss",
                  f"xn a on  b vss sg13_lv_nmos {device_size(cell_path, nmos)}",
                  f"xp a onb b vdd sg13_lv_pmos {device_size(cell_path, pmos)}",
                  f".ends {gate}", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


def write_sampling_cap(path):
    cell, name = SAMPLING_CAP
    size = capacitor_size(os.path.join(ROOT, "cells", cell), name)
    with open(path, "w") as out:
        out.write("* Written by tools/switch_sweep.py from the sampler's Cs.\n\n"
                  ".subckt sampling_cap top bottom\n"
                  f"xc top bottom cap_cmim {size}\n"
                  ".ends sampling_cap\n")


def write_folder(folder, corner, pdk_root):
    mos, res, cap, temp, vdd = CORNERS[corner]
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(os.path.join(folder, "corner.lib"), "w") as out:
        out.write(f"* corner {corner}\n")
        out.write(f".lib {models}/cornerMOSlv.lib {mos}\n")
        out.write(f".lib {models}/cornerRES.lib {res}\n")
        out.write(f".lib {models}/cornerCAP.lib {cap}\n")
        out.write(f".temp {temp}\n")
        out.write(f".param vdd={vdd}\n")

    osdi = sorted(glob.glob(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech",
                                         "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise SweepError(f"no OSDI models under {pdk_root}")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        out.write("set numdgt=10\n")
        for path in osdi:
            out.write(f"osdi {path}\n")

    shutil.copy(os.path.join(ROOT, "benches", "switch_sweep.sp"), folder)
    shutil.copy(os.path.join(ROOT, "cells", "sampler.spice"), folder)
    write_core_gates(os.path.join(folder, "core_gates.spice"))
    write_sampling_cap(os.path.join(folder, "sampling_cap.spice"))
    for name in ("switch_r.txt", "switch_top.txt", "switch_c.txt"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


#-----------------------------------------------------------------
# Reading ngspice output
#-----------------------------------------------------------------

def read_table(path):
    if not os.path.exists(path):
        raise SweepError(f"missing result {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise SweepError(f"empty result {path}")
    names = lines[0]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise SweepError(f"garbled row in {path}: {row}")
        for name, text in zip(names, row):
            value = float(text)
            if not math.isfinite(value):
                raise SweepError(f"non-finite value in {path}")
            columns[name].append(value)
    return columns


def positive(text, path):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"garbled number {text!r} in {path}")
    if not (math.isfinite(value) and value > 0):
        raise SweepError(f"capacitance {text} in {path} is not a positive number")
    return value


def read_capacitance(path):
    """Input gate capacitance on and off by level, and Cs, in F."""
    if not os.path.exists(path):
        raise SweepError(f"missing result {path}")
    levels = {}
    cs = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "cap" and len(words) == 4:
                try:
                    offset = round(float(words[1]), 3)
                except ValueError:
                    raise SweepError(f"garbled level {words[1]!r} in {path}")
                if offset in levels:
                    raise SweepError(f"level {offset:+.3f} V twice in {path}")
                levels[offset] = (positive(words[2], path), positive(words[3], path))
            elif words[0] == "cs" and len(words) == 2 and cs is None:
                cs = positive(words[1], path)
            else:
                raise SweepError(f"garbled line in {path}: {line.strip()}")
    if not levels:
        raise SweepError(f"no capacitance in {path}")
    if cs is None:
        raise SweepError(f"no sampling capacitance in {path}")
    return levels, cs


#-----------------------------------------------------------------
# Reduction
#-----------------------------------------------------------------

def value_at(xs, ys, x):
    for i, xi in enumerate(xs):
        if abs(xi - x) < 1e-6:
            return ys[i]
    raise SweepError(f"no point at {x:.3f} V")


def even_spread(offsets, values, swing, centre=0.0):
    """Largest |(f(c + x) + f(c - x))/2 - f(c)| for 0 < x <= swing."""
    middle = value_at(offsets, values, centre)
    steps = round(swing / STEP)
    if steps < 1 or abs(steps * STEP - swing) > 1e-6:
        raise SweepError(f"swing {swing} V is not a whole number of {STEP} V steps")
    worst = 0.0
    for step in range(1, steps + 1):
        x = step * STEP
        even = (value_at(offsets, values, centre + x) + value_at(offsets, values, centre - x)) / 2
        worst = max(worst, abs(even - middle))
    return worst


def input_budget(offsets, resistance, capacitance, cs, centre,
                 swing=INPUT_SWING, source=SOURCE_OHM):
    """Resistance and tracking-delay figures of the input gate about one centre."""
    inside = [r for x, r in zip(offsets, resistance) if abs(x - centre) <= swing + 1e-6]
    if len(inside) != 2 * round(swing / STEP) + 1:
        raise SweepError(f"the sweep does not cover {centre:+.2f} V plus or minus {swing} V")
    r_spread = even_spread(offsets, resistance, swing, centre)
    c_spread = even_spread(offsets, capacitance, swing, centre)
    delay = [(source + r) * (cs + c) for r, c in zip(resistance, capacitance)]
    return {
        "centre": centre,
        "r_centre": value_at(offsets, resistance, centre),
        "r_max": max(inside),
        "r_spread": r_spread,
        "c_spread": c_spread,
        "cs_term": cs * r_spread,
        "source_term": source * c_spread,
        "total": cs * r_spread + source * c_spread,
        "rc_spread": even_spread(offsets, delay, swing, centre),
    }


def input_misses(budget):
    misses = []
    if budget["r_max"] > INPUT_R_MAX:
        misses.append("max")
    if budget["r_spread"] > INPUT_SPREAD:
        misses.append("spread")
    if budget["total"] > INPUT_DELAY:
        misses.append("delay")
    return misses


def worst_centre(budgets):
    """The centre whose two-term sum is largest."""
    if not budgets:
        raise SweepError("no input centre to judge")
    return max(budgets, key=lambda budget: budget["total"])


#-----------------------------------------------------------------
# One corner
#-----------------------------------------------------------------

def run_corner(corner, work, pdk_root):
    folder = os.path.join(work, corner)
    os.makedirs(folder, exist_ok=True)
    write_folder(folder, corner, pdk_root)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2",
               PDK_ROOT=pdk_root)
    with open(os.path.join(folder, "switch_sweep.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "switch_sweep.sp"], cwd=folder,
                              env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SweepError(f"ngspice failed at {corner} (see {folder}/switch_sweep.log)")

    sweep = read_table(os.path.join(folder, "switch_r.txt"))
    top = read_table(os.path.join(folder, "switch_top.txt"))
    offsets = [round(x, 3) for x in sweep.get("v-sweep", [])]
    if offsets != OFFSETS:
        raise SweepError(f"level sweep incomplete at {corner}")
    vdd = CORNERS[corner][4]
    result = {"vdd": vdd, "input": [], "rows": [], "top": []}

    for label, name, swing, budget in SWITCHES:
        if name not in sweep:
            raise SweepError(f"{name} missing at {corner}")
        values = sweep[name]
        inside = [r for x, r in zip(offsets, values) if abs(x) <= swing + 1e-6]
        result["rows"].append({
            "switch": label,
            "low": vdd / 2 - swing, "high": vdd / 2 + swing,
            "r_low": value_at(offsets, values, -swing),
            "r_mid": value_at(offsets, values, 0.0),
            "r_high": value_at(offsets, values, swing),
            "r_max": max(inside),
            "spread": even_spread(offsets, values, swing),
            "budget": budget,
        })

    if "r_top" not in top:
        raise SweepError(f"r_top missing at {corner}")
    for level in TOP_LEVELS:
        result["top"].append((level, value_at(top["v-sweep"], top["r_top"], level)))

    levels, cs = read_capacitance(os.path.join(folder, "switch_c.txt"))
    missing = [x for x in OFFSETS if x not in levels]
    if missing:
        raise SweepError(f"capacitance at {missing[0]:+.3f} V missing at {corner}")
    if "r_input" not in sweep:
        raise SweepError(f"r_input missing at {corner}")
    resistance = sweep["r_input"]
    c_on = [levels[x][0] for x in OFFSETS]
    for centre in INPUT_CENTRES:
        result["input"].append(input_budget(OFFSETS, resistance, c_on, cs, centre))
    result["cs"] = cs
    result["curve"] = [(x, value_at(OFFSETS, resistance, x)) + levels[round(x, 3)]
                       for x in TABLE_OFFSETS]
    return result


#-----------------------------------------------------------------
# Document
#-----------------------------------------------------------------

def verdict(value, limit):
    if limit is None:
        return ""
    return "pass" if value <= limit else "FAIL"


def device_text(device):
    if device is None:
        return "none", ""
    fingers = "finger" if device["ng"] == 1 else "fingers"
    return (f"{device['w'] * 1e6:g}/{device['l'] * 1e6:g} um, {device['ng']} {fingers}",
            f"{device['finger'] * 1e6:g}")


def write_doc(path, results, gates):
    lines = []
    add = lines.append
    add("# Sampler switch resistance")
    add("")
    add("Each switch is swept on, with its NMOS body at vss and its PMOS body at vdd, "
        "across the levels it passes. The resistance is the small-signal value at each "
        "level, read with 10 uA. The even-order spread of a quantity about a centre c is "
        "the largest difference between (f(c + x) + f(c - x))/2 and f(c) within the span, "
        "which is the part of the variation that sets tracking HD3 in a differential "
        "sampler. This page is written by tools/switch_sweep.py from "
        "benches/switch_sweep.sp (`make sweep`), and is not edited by hand.")
    add("")
    add("## 1 Gates judged")
    add("")
    add("The gates below are read from the cells when the sweep runs. An NMOS finger "
        f"may be at most {NMOS_FINGER_MAX * 1e6:g} um wide, the widest finger that the "
        "kit's model was fitted on, because beyond it the model's narrow-width term "
        "goes on lowering the threshold. The table below gives each gate's devices as "
        "width over length, and the width of one finger in um.")
    add("")
    add("| Gate | NMOS | NMOS finger | PMOS | PMOS finger | Result |")
    add("|---|---|---|---|---|---|")
    wide = finger_misses(gates)
    for gate in gates:
        nmos, nmos_finger = device_text(gate["nmos"])
        pmos, pmos_finger = device_text(gate["pmos"])
        result = "FAIL (finger)" if gate["gate"] in wide else "pass"
        add(f"| {gate['gate']} | {nmos} | {nmos_finger} | {pmos} | {pmos_finger} | {result} |")
    add("")
    add("## 2 Input gate about each input centre")
    add("")
    add("The input common mode may sit 50 mV to either side of vdd/2, so the input gate "
        f"is judged about three centres, each over plus or minus {INPUT_SWING:.2f} V "
        f"(0.19 to 0.89 V at 1.08 V). Its resistance must stay within {INPUT_R_MAX:.0f} "
        f"ohm over the span, with an even-order spread of at most {INPUT_SPREAD:.0f} ohm. "
        "The tracking delay has two even-order terms, Cs times the spread of the gate's "
        f"resistance and the {SOURCE_OHM:.0f} ohm source times the spread of the "
        "capacitance at the input node (C on in section 5), and their sum must stay "
        f"within {INPUT_DELAY * 1e12:.0f} ps. Cs is the sampler's own capacitor at the "
        "corner.")
    add("")
    add(f"The RC column gives the even-order spread of ({SOURCE_OHM:.0f} ohm + R)(Cs + C on), "
        "the product that the real-number model's tracking uses. It also counts the gate "
        "resistance working into its own capacitance and is not judged here. The table "
        "below gives resistance in ohm, capacitance in fF and delay in ps.")
    add("")
    add("| Corner | Centre (V) | Levels (V) | R centre | R max | R spread | C spread "
        "| Cs term | Source term | Sum | RC | Result |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, res in results.items():
        vdd = res["vdd"]
        for budget in res["input"]:
            centre = vdd / 2 + budget["centre"]
            misses = input_misses(budget)
            result = "FAIL (" + ", ".join(misses) + ")" if misses else "pass"
            add(f"| {corner} | {centre:.2f} | {centre - INPUT_SWING:.2f} to "
                f"{centre + INPUT_SWING:.2f} | {budget['r_centre']:.0f} | {budget['r_max']:.0f} "
                f"| {budget['r_spread']:.0f} | {budget['c_spread'] * 1e15:.0f} "
                f"| {budget['cs_term'] * 1e12:.0f} | {budget['source_term'] * 1e12:.0f} "
                f"| {budget['total'] * 1e12:.0f} | {budget['rc_spread'] * 1e12:.0f} | {result} |")
    add("")
    add("## 3 Other transmission gates")
    add("")
    add("The table below gives the resistance in ohm at the ends of the swing about "
        "mid-rail, at mid-rail and at its largest, with the budget where one applies. The "
        "equalizer and the two CMFB gates are typed out from the device sizes in "
        "cells/ota.spice and cells/cmfb.spice. Like the output short, they have a "
        "budget in time (reset within 5 ns of track, refresh within one track "
        "phase), which the function and settle testbenches cover.")
    add("")
    add("| Switch | Corner | Levels (V) | R low | R mid | R high | R max | Spread | Budget | Result |")
    add("|---|---|---|---|---|---|---|---|---|---|")
    for corner, res in results.items():
        for row in res["rows"]:
            budget = f"max {row['budget']:.0f}" if row["budget"] is not None else ""
            add(f"| {row['switch']} | {corner} | {row['low']:.2f} to {row['high']:.2f} "
                f"| {row['r_low']:.0f} | {row['r_mid']:.0f} | {row['r_high']:.0f} "
                f"| {row['r_max']:.0f} | {row['spread']:.0f} | {budget} "
                f"| {verdict(row['r_max'], row['budget'])} |")
    add("")
    add("## 4 Top-plate gate")
    add("")
    add(f"The PMOS top-plate gate is swept near vcmi. The budget is {TOP_BUDGET:.0f} ohm "
        "at 0.80 V, as the table below shows.")
    add("")
    header = " | ".join(f"R at {level:.2f} V" for level in TOP_LEVELS)
    add(f"| Corner | {header} | Result |")
    add("|---|" + "---|" * len(TOP_LEVELS) + "---|")
    for corner, res in results.items():
        values = " | ".join(f"{r:.0f}" for _, r in res["top"])
        at_08 = dict(res["top"])[0.80]
        add(f"| {corner} | {values} | {verdict(at_08, TOP_BUDGET)} |")
    add("")
    add("## 5 Input gate against level")
    add("")
    add("The sampling capacitor Cs reads as below at each corner.")
    add("")
    add("| Corner | Cs (pF) |")
    add("|---|---|")
    for corner, res in results.items():
        add(f"| {corner} | {res['cs'] * 1e12:.3f} |")
    add("")
    corners = list(results)
    columns = " | ".join(corners)
    rule = "|---|" + "---|" * len(corners)
    for title, index, scale, text in (
            ("resistance in ohm", 1, 1.0,
             "The input gate's resistance is given below against the level's offset "
             "from vdd/2."),
            ("capacitance on in fF", 2, 1e15,
             "The capacitance seen at the input end with the gate on is given below at "
             "10 MHz. Both ends sit at the level, and the channel charge is included."),
            ("capacitance off in fF", 3, 1e15,
             "With the gate off the far end sits at mid-rail, and only junction and "
             "overlap capacitance remain, as the table below shows.")):
        add(text)
        add("")
        add(f"| Offset (V), {title} | {columns} |")
        add(rule)
        for row_index, offset in enumerate(TABLE_OFFSETS):
            values = " | ".join(f"{results[corner]['curve'][row_index][index] * scale:.0f}"
                                for corner in corners)
            add(f"| {offset:+.2f} | {values} |")
        add("")
    with open(path, "w") as out:
        out.write("\n".join(lines))


#-----------------------------------------------------------------
# Main
#-----------------------------------------------------------------

def misses(results, gates):
    missed = [f"NMOS fingers of the {gate}" for gate in finger_misses(gates)]
    for corner, res in results.items():
        for budget in res["input"]:
            if input_misses(budget):
                missed.append(f"input gate at {corner}, centre {budget['centre']:+.2f} V")
        for row in res["rows"]:
            if row["budget"] is not None and row["r_max"] > row["budget"]:
                missed.append(f"{row['switch']} at {corner}")
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/switch_sweep.md")
    parser.add_argument("--corners", nargs="+", default=DEFAULT_CORNERS,
                        choices=sorted(CORNERS))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "switch_sweep"))
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if shutil.which("ngspice") is None:
        print("switch_sweep: ngspice is not on PATH", file=sys.stderr)
        return 2

    results = {}
    try:
        gates = gate_sizes(os.path.join(ROOT, "cells"))
        for corner in args.corners:
            results[corner] = run_corner(corner, args.work, pdk_root)
    except SweepError as error:
        print(f"switch_sweep: {error}", file=sys.stderr)
        return 1

    out = args.out if os.path.isabs(args.out) else os.path.join(os.getcwd(), args.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    write_doc(out, results, gates)
    print(f"switch_sweep: wrote {out}")

    for gate in gates:
        fingers = ", ".join(f"{kind.upper()} {gate[kind]['finger'] * 1e6:g} um"
                            for kind in ("nmos", "pmos") if gate[kind] is not None)
        print(f"switch_sweep: {gate['gate']} fingers {fingers}")

    for corner, res in results.items():
        for budget in res["input"]:
            print(f"switch_sweep: {corner} centre {budget['centre']:+.2f} V "
                  f"{budget['cs_term'] * 1e12:.0f} + {budget['source_term'] * 1e12:.0f} "
                  f"= {budget['total'] * 1e12:.0f} ps, R max {budget['r_max']:.0f} ohm")

    # The page is written first, so a miss is still recorded.
    missed = misses(results, gates)
    if missed:
        print("switch_sweep: budget missed: " + "; ".join(missed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
