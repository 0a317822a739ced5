#!/usr/bin/env python3
#-----------------------------------------------------------------
# mismatch_record.py  settle figures over mismatch samples
#-----------------------------------------------------------------
"""Write the Markdown record of a settle run with mismatch samples."""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

SETTLE_LIMIT = 40.0

# figure, unit, title, largest is worst, limit
FIGURES = [
    ("settle_ns",       "ns", "Settling to 1 mV",                          True,  SETTLE_LIMIT),
    ("band_margin_mv",  "mV", "Band margin after the last exit",           False, 0.3),
    ("cm_excursion_mv", "mV", "Output CM from vocm once within 10 mV",     True,  15.0),
    ("ocm_level_mv",    "mV", "Output CM from vocm 40 ns into hold",       True,  15.0),
    ("ocm_mv",          "mV", "Output CM 40 ns into hold from its final",  True,  10.0),
]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
YIELD_ROW     = "settling_yield"
BENCH         = "settle"

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
MEAN_OF       = re.compile(r"mean of (\d+) samples")
CONDITIONS    = re.compile(r"^\* run at (.+)$", re.M)
SEED          = re.compile(r"^\.option\s.*\bseed=(\d+)", re.M)
CELL_TITLE    = re.compile(r"^\* (\w+)(, extracted by \w+)?$", re.M)


class RecordError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise RecordError(f"{path}: no {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read {what} ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: non-finite value '{text}'")
    return value


#==================================================================
# Sign-off table of the run
#==================================================================
def read_values(path):
    text = read_text(path, "values.csv")
    try:
        rows = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise RecordError(f"{path}: garbled ({error})") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise RecordError(f"{path}: garbled, header is not {','.join(VALUES_HEADER)}")

    values = []
    for line, cells in enumerate(rows[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise RecordError(f"{path}, line {line}: garbled, {len(cells)} fields "
                              f"against {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, cells))
        if not row["value"].strip():
            raise RecordError(f"{path}, line {line}: row {row['row']} has no value, "
                              "so it failed to run")
        row["value"] = number(row["value"], f"{path}, line {line}")
        values.append(row)
    return values


def read_table(path):
    text = read_text(path, "table.md")
    rows = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}: garbled, {len(cells)} columns against "
                              f"{len(TABLE_HEADER)}")
        if cells == TABLE_HEADER or set("".join(cells)) <= set("-"):
            continue
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    for row in rows:
        if row["Status"].startswith("not measured") or not row["Worst"]:
            raise RecordError(f"{path}: '{row['Row']}' was not measured, so it failed to run")
    return rows


def yield_row(values, path, expected):
    found = [row for row in values if row["row"] == YIELD_ROW]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} {YIELD_ROW} rows, expected one")
    row = found[0]
    count = MEAN_OF.search(row["where"])
    if count is None:
        raise RecordError(f"{path}: {YIELD_ROW} names no sample count ('{row['where']}')")
    if int(count.group(1)) != expected:
        raise RecordError(f"{path}: {YIELD_ROW} is the mean of {count.group(1)} samples, "
                          f"expected {expected}")
    return row


#==================================================================
# Samples
#==================================================================
def sample_folders(bench):
    if not os.path.isdir(bench):
        raise RecordError(f"{bench}: no {BENCH} runs")
    samples = {}
    for name in sorted(os.listdir(bench)):
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        index = int(match.group(2))
        if index in samples:
            raise RecordError(f"{bench}: sample {index} ran at more than one point")
        samples[index] = os.path.join(bench, name)
    return samples


def printed(text, name, where):
    found = re.findall(rf"^{name}\s*=[ \t]*(\S*)[ \t]*$", text, re.M)
    if not found or found == [""]:
        raise RecordError(f"{where}: no {name} printed, so the run failed")
    if len(found) > 1:
        raise RecordError(f"{where}: {name} printed {len(found)} times")
    return number(found[0], f"{where}, {name}")


def read_sample(folder):
    log = os.path.join(folder, "run.log")
    text = read_text(log, "run.log, so the run failed")
    error = re.search(r"^Error:.*$", text, re.M)
    if error:
        raise RecordError(f"{log}: ngspice reported '{error.group(0).strip()}', "
                          "so the run failed")
    figures = {name: printed(text, name, log) for name, *_ in FIGURES}

    deck = read_text(os.path.join(folder, "run.sp"), "deck")
    conditions = CONDITIONS.search(deck)
    seed = SEED.search(deck)
    if conditions is None or seed is None:
        raise RecordError(f"{folder}: the deck names no corner or seed")
    cells = read_text(os.path.join(folder, "cells.spice"), "cells")
    titles = CELL_TITLE.findall(cells)
    return {
        "figures":    figures,
        "conditions": conditions.group(1).strip(),
        "seed":       int(seed.group(1)),
        "extracted":  sorted(cell for cell, how in titles if how),
        "schematic":  sorted(cell for cell, how in titles if not how),
        "wires":      bool(re.search(r"^\.subckt\s+wires\b", deck, re.M)),
    }


def read_samples(run, expected):
    folders = sample_folders(os.path.join(run, "spec", BENCH))
    if len(folders) != expected:
        raise RecordError(f"{run}: {len(folders)} samples, expected {expected}")
    if sorted(folders) != list(range(1, expected + 1)):
        raise RecordError(f"{run}: samples are not numbered 1 to {expected}")
    samples = [read_sample(folders[index]) for index in sorted(folders)]
    for key in ("conditions", "extracted", "schematic", "wires"):
        if len({repr(sample[key]) for sample in samples}) != 1:
            raise RecordError(f"{run}: the samples differ in {key}")
    return samples


#==================================================================
# Statistics
#==================================================================
def statistics(values, largest_is_worst):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError(f"{values.size} sample, a sigma needs two")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    if largest_is_worst:
        return {"worst": float(values.max()), "mean": mean, "sigma": sigma,
                "bound": mean + 3 * sigma, "count": int(values.size)}
    return {"worst": float(values.min()), "mean": mean, "sigma": sigma,
            "bound": mean - 3 * sigma, "count": int(values.size)}


def beyond(value, largest_is_worst, limit):
    return value > limit if largest_is_worst else value < limit


def summarize(samples):
    summary = {}
    for name, unit, title, largest_is_worst, limit in FIGURES:
        values = [sample["figures"][name] for sample in samples]
        stats = statistics(values, largest_is_worst)
        stats["outside"] = sum(beyond(value, largest_is_worst, limit) for value in values)
        summary[name] = stats
    summary["late"] = sum(sample["figures"]["settle_ns"] > SETTLE_LIMIT for sample in samples)
    return summary


def misses(summary):
    lines = []
    for name, unit, title, largest_is_worst, limit in FIGURES:
        stats = summary[name]
        side = "over" if largest_is_worst else "under"
        if stats["outside"]:
            lines.append(f"{stats['outside']} of {stats['count']} samples have {name} "
                         f"{side} {limit:g} {unit} (worst {stats['worst']:.3f} {unit}).")
        elif beyond(stats["bound"], largest_is_worst, limit):
            sign = "plus" if largest_is_worst else "minus"
            lines.append(f"Every sample holds {name}, but the mean {sign} 3 sigma lies "
                         f"{side} {limit:g} {unit} ({stats['bound']:.3f} {unit}).")
    return lines


#==================================================================
# Page
#==================================================================
def source_text(sample):
    parts = []
    if sample["extracted"]:
        parts.append(f"{', '.join(sample['extracted'])} extracted from its layout")
    if sample["schematic"]:
        blocks = ", ".join(sample["schematic"])
        parts.append(f"{blocks} from their schematics")
    text = " and ".join(parts) if parts else "no block named in the netlist"
    if sample["wires"]:
        text += ", with the estimated wire loads between the blocks"
    return text


def limit_text(largest_is_worst, limit):
    return f"at most {limit:g}" if largest_is_worst else f"at least {limit:g}"


def page(corner, command, samples, summary, yield_figure):
    first = samples[0]
    count = len(samples)
    seeds = [sample["seed"] for sample in samples]
    if seeds == list(range(seeds[0], seeds[0] + count)):
        seeds = f"{seeds[0]} to {seeds[-1]}"
    else:
        seeds = ", ".join(str(seed) for seed in seeds)
    lines = [
        f"# Settling mismatch at {corner}",
        "",
        "Written by tools/mismatch_record.py from the run named below. Do not edit by hand.",
        "",
        "## 1 Run",
        "",
        f"The settle testbench was run with {count} mismatch samples of fixed seeds "
        f"({seeds}) by the command below.",
        "",
        f"    {command}",
        "",
        f"Every sample ran at {corner} ({first['conditions']}), with the kit's mismatch "
        f"sections. The netlist held the {source_text(first)}. No sample without "
        "mismatch is counted here.",
        "",
        "## 2 Figures",
        "",
        f"The table below gives each figure over the {count} samples. The worst is the "
        "largest, except for the band margin, where it is the smallest. Sigma is the "
        "sample standard deviation. The 3 sigma column holds the mean plus three sigma, "
        "and the mean minus three sigma for the band margin. The limits are those of "
        "the settling, output_cm_settling and ocm_level rows, the 15 mV that the plan's "
        "section on margins sets for the excursion, and a band margin of 0.3 mV kept "
        "inside the 1 mV band.",
        "",
        "| Figure | Unit | Limit | Worst | Mean | Sigma | 3 sigma | Samples | Outside |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, unit, title, largest_is_worst, limit in FIGURES:
        stats = summary[name]
        lines.append(f"| {title} ({name}) | {unit} | {limit_text(largest_is_worst, limit)} "
                     f"| {stats['worst']:.3f} | {stats['mean']:.3f} | {stats['sigma']:.3f} "
                     f"| {stats['bound']:.3f} | {stats['count']} | {stats['outside']} |")
    lines += [
        "",
        f"{summary['late']} of the {count} samples settle later than {SETTLE_LIMIT:g} ns. "
        f"The sign-off's {YIELD_ROW} row reads {yield_figure['value']:g} for the run "
        f"({yield_figure['where']}).",
        "",
        "## 3 Misses",
        "",
    ]
    found = misses(summary)
    if found:
        lines.append("The figures below are not met.")
        lines.append("")
        lines += [f"- {line}" for line in found]
    else:
        lines.append("Every sample meets every limit above, and so does every mean "
                     "plus or minus 3 sigma.")
    lines += [
        "",
        "## 4 Samples",
        "",
        "The figures of each sample are listed below.",
        "",
        "| Seed | " + " | ".join(f"{name} ({unit})" for name, unit, *_ in FIGURES) + " |",
        "|---" * (len(FIGURES) + 1) + "|",
    ]
    for sample in samples:
        cells = [f"{sample['figures'][name]:.3f}" for name, *_ in FIGURES]
        lines.append(f"| {sample['seed']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", found


#==================================================================
# Main
#==================================================================
def record(run, corner, command, out, expected):
    values_path = os.path.join(run, "spec", "values.csv")
    values = read_values(values_path)
    read_table(os.path.join(run, "spec", "table.md"))
    yield_figure = yield_row(values, values_path, expected)
    samples = read_samples(run, expected)
    summary = summarize(samples)
    text, found = page(corner, command, samples, summary, yield_figure)

    folder = os.path.dirname(out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    return summary, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the signoff sim run (its --out)")
    parser.add_argument("--corner", required=True, help="corner or crossing of the run")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--out", required=True, help="Markdown page to write")
    parser.add_argument("--samples", type=int, default=40, help="expected sample count")
    args = parser.parse_args()

    try:
        summary, found = record(args.run, args.corner, args.command, args.out, args.samples)
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.samples} samples, {summary['late']} over "
          f"{SETTLE_LIMIT:g} ns, {len(found)} of {len(FIGURES)} figures not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
