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

# swing about mid-rail and budget in ohm; the top gate is swept in volts
SWITCHES = [
    ("input gate", "r_input", 0.30, 120.0, 60.0),
    ("flip gate",  "r_flip",  0.25, 700.0, None),
    ("output short", "r_short", 0.25, None, None),
    ("equalizer", "r_equalizer", 0.25, None, None),
    ("CMFB refresh", "r_refresh", 0.25, None, None),
    ("CMFB transfer", "r_transfer", 0.25, None, None),
]
TOP_LEVELS = (0.70, 0.80, 0.90)
TOP_BUDGET = 300.0
CAP_OFFSETS = ("-0.30", "-0.20", "-0.10", "0", "0.10", "0.20", "0.30")


# switches of the core, typed out from the devices that carry them
CORE_GATES = {
    "ota_equalizer_gate": ("ota.spice", "xmeqn", "xmeqp"),
    "cmfb_refresh_gate":  ("cmfb.spice", "xmatpn", "xmatpp"),
    "cmfb_transfer_gate": ("cmfb.spice", "xmbtpn", "xmbtpp"),
}


class SweepError(Exception):
    pass


def device_size(path, name):
    """w, l and ng of one device line of a cell file, as written there."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == name:
                sizes = dict(word.split("=", 1) for word in words if "=" in word)
                if "w" not in sizes or "l" not in sizes:
                    raise SweepError(f"{name} in {path} has no w or l")
                return f"w={sizes['w']} l={sizes['l']} ng={sizes.get('ng', '1')}"
    raise SweepError(f"no device {name} in {path}")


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
    for name in ("switch_r.txt", "switch_top.txt", "switch_c.txt"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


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


def value_at(xs, ys, x):
    for i, xi in enumerate(xs):
        if abs(xi - x) < 1e-6:
            return ys[i]
    raise SweepError(f"no point at {x:.3f} V")


def even_spread(offsets, values, swing):
    """Largest |(R(+x) + R(-x))/2 - R(0)| for |x| <= swing."""
    mid = value_at(offsets, values, 0.0)
    worst = 0.0
    for x in offsets:
        if 0 < x <= swing + 1e-6:
            even = (value_at(offsets, values, x) + value_at(offsets, values, -x)) / 2
            worst = max(worst, abs(even - mid))
    return worst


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
    offsets = sweep.get("v-sweep")
    if offsets is None or len(offsets) != 25:
        raise SweepError(f"level sweep incomplete at {corner}")
    vdd = CORNERS[corner][4]
    result = {"vdd": vdd, "rows": [], "top": [], "cap": []}

    for label, name, swing, budget, spread_budget in SWITCHES:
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
            "budget": budget, "spread_budget": spread_budget,
        })

    if "r_top" not in top:
        raise SweepError(f"r_top missing at {corner}")
    for level in TOP_LEVELS:
        result["top"].append((level, value_at(top["v-sweep"], top["r_top"], level)))

    path = os.path.join(folder, "switch_c.txt")
    if not os.path.exists(path):
        raise SweepError(f"missing result {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0] == "cap":
                found[words[1]] = (float(words[2]), float(words[3]))
    for offset in CAP_OFFSETS:
        if offset not in found:
            raise SweepError(f"capacitance at offset {offset} missing at {corner}")
        c_on, c_off = found[offset]
        if not (math.isfinite(c_on) and math.isfinite(c_off) and c_on > 0 and c_off > 0):
            raise SweepError(f"bad capacitance at offset {offset} at {corner}")
        result["cap"].append((vdd / 2 + float(offset), c_on, c_off))
    return result


def verdict(value, limit):
    if limit is None:
        return ""
    return "pass" if value <= limit else "FAIL"


def write_doc(path, results):
    lines = []
    add = lines.append
    add("# Sampler switch resistance")
    add("")
    add("Each switch is swept on, with its NMOS body at vss and its PMOS body at vdd, "
        "across the levels it passes about mid-rail (vdd/2). The resistance is the "
        "small-signal value at each level. The even-order spread is the largest "
        "difference between (R(vdd/2 + x) + R(vdd/2 - x))/2 and R(vdd/2) within the "
        "swing, which is the part of the variation that sets tracking HD3 in a "
        "differential sampler. The tables are written by tools/switch_sweep.py from "
        "benches/switch_sweep.sp.")
    add("")
    add("## 1 Transmission gates")
    add("")
    add("The table below gives the resistance in ohm at the ends of the swing, at "
        "mid-rail and at its largest, with the budget where one applies. The "
        "equalizer and the two CMFB gates are typed out from the device sizes in "
        "cells/ota.spice and cells/cmfb.spice. Like the output short, they have a "
        "budget in time (reset within 5 ns of track, refresh within one track "
        "phase), which the function and settle testbenches cover.")
    add("")
    add("| Switch | Corner | Levels (V) | R low | R mid | R high | R max | Spread | Budget | Result |")
    add("|---|---|---|---|---|---|---|---|---|---|")
    for corner, res in results.items():
        for row in res["rows"]:
            checks = []
            budget = []
            if row["switch"] == "input gate":
                checks = [verdict(row["r_mid"], row["budget"]),
                          verdict(row["spread"], row["spread_budget"])]
                budget = [f"mid {row['budget']:.0f}", f"spread {row['spread_budget']:.0f}"]
            elif row["budget"] is not None:
                checks = [verdict(row["r_max"], row["budget"])]
                budget = [f"max {row['budget']:.0f}"]
            result = "FAIL" if "FAIL" in checks else ("pass" if checks else "")
            add(f"| {row['switch']} | {corner} | {row['low']:.2f} to {row['high']:.2f} "
                f"| {row['r_low']:.0f} | {row['r_mid']:.0f} | {row['r_high']:.0f} "
                f"| {row['r_max']:.0f} | {row['spread']:.0f} | {', '.join(budget)} | {result} |")
    add("")
    add("## 2 Top-plate gate")
    add("")
    add(f"The PMOS top-plate gate is swept near vcmi. The budget is {TOP_BUDGET:.0f} ohm.")
    add("")
    header = " | ".join(f"R at {level:.2f} V" for level in TOP_LEVELS)
    add(f"| Corner | {header} | Result |")
    add("|---|" + "---|" * len(TOP_LEVELS) + "---|")
    for corner, res in results.items():
        values = " | ".join(f"{r:.0f}" for _, r in res["top"])
        at_08 = dict(res["top"])[0.80]
        add(f"| {corner} | {values} | {verdict(at_08, TOP_BUDGET)} |")
    add("")
    add("## 3 Input gate capacitance")
    add("")
    add("The capacitance seen at the input end is given in fF against level at "
        "10 MHz. With the gate on, both ends sit at the level and the channel "
        "charge is included. With the gate off, the far end sits at mid-rail and "
        "only junction and overlap capacitance remain.")
    add("")
    add("| Corner | Level (V) | C on | C off |")
    add("|---|---|---|---|")
    for corner, res in results.items():
        for level, c_on, c_off in res["cap"]:
            add(f"| {corner} | {level:.2f} | {c_on * 1e15:.0f} | {c_off * 1e15:.0f} |")
    add("")
    with open(path, "w") as out:
        out.write("\n".join(lines))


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
        for corner in args.corners:
            results[corner] = run_corner(corner, args.work, pdk_root)
    except SweepError as error:
        print(f"switch_sweep: {error}", file=sys.stderr)
        return 1

    out = args.out if os.path.isabs(args.out) else os.path.join(os.getcwd(), args.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    write_doc(out, results)

    failed = [corner for corner, res in results.items()
              for row in res["rows"]
              if (row["switch"] == "input gate" and
                  (row["r_mid"] > row["budget"] or row["spread"] > row["spread_budget"]))
              or (row["switch"] == "flip gate" and row["r_max"] > row["budget"])]
    print(f"switch_sweep: wrote {out}")
    if failed:
        print(f"switch_sweep: budget missed at {', '.join(sorted(set(failed)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
