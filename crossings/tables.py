#!/usr/bin/env python3
#------------------------------------------------------------------
# tables.py  crossing pages from the signoff sim runs
#------------------------------------------------------------------
"""Write doc/crossings/ from the runs that make crossings leaves."""

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "crossings", "crossings.limits.toml")
CONFIG = "crossings/crossings.toml"

# verdict table columns
COLUMNS = [
    ("function",           "Function (mV)"),
    ("settling",           "Settling (ns)"),
    ("output_cm_settling", "Output CM (mV)"),
    ("ocm_level",          "CM from vocm (mV)"),
    ("dc_gain",            "Gain (dB)"),
    ("phase_margin",       "Loop PM (deg)"),
    ("cm_phase_margin",    "CM PM (deg)"),
    ("fvf_phase_margin",   "FVF PM (deg)"),
    ("startup",            "Start-up (us)"),
    ("noise",              "Noise (uV)"),
    ("cm_excursion",       "CM excursion (mV)"),
    ("band_margin",        "Band margin (mV)"),
    ("error_amp_headroom", "Error amp room (mV)"),
    ("phase_delay",        "Phase delay (ns)"),
    ("phase_gap",          "Phase gap (ns)"),
    ("wakeup",             "Wake-up (us)"),
    ("pd_current",         "PD current (uA)"),
]

NETLISTS = re.compile(r"Not a sign-off\. (.+?); runs in")
FINALS = re.compile(r"final values (\S+) V and (\S+) V, span error (\S+) V")
HOLDS  = re.compile(r"settle rising hold (\S+) ns, falling hold (\S+) ns")


#==================================================================
# Reading the runs
#==================================================================
def read_text(path):
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return handle.read()


def read_status(run):
    text = read_text(run + ".status")
    if text is None or not text.strip().lstrip("-").isdigit():
        return None
    return int(text.strip())


def read_table(run):
    text = read_text(os.path.join(run, "spec", "table.md"))
    if text is None:
        return None, []
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        rows.append(dict(zip(["about", "limit", "worst", "unit", "where",
                              "least", "greatest", "status"], cells)))
    return text, rows


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        return []
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def row_reasons(run):
    # The run folder's path is left out, so the pages do not depend on it.
    text = read_text(run + ".log") or ""
    reasons = []
    for line in text.splitlines():
        if line.startswith("row ") and "met on the" not in line.split(":")[0]:
            reasons.append(re.sub(r"; see \S+$", "", line[4:]))
        elif line.startswith("SIGNOFF"):
            reasons.append(line)
    return reasons


def settle_finals(run):
    base = os.path.join(run, "spec", "settle")
    points = []
    if not os.path.isdir(base):
        return points
    corner = os.path.basename(run).split(".")[0]
    for folder in sorted(os.listdir(base)):
        text = read_text(os.path.join(base, folder, "run.log")) or ""
        finals = FINALS.search(text)
        holds = HOLDS.search(text)
        label = folder[len(corner):].strip("_") if folder.startswith(corner) else folder
        label = re.sub(r"([a-z_]+?)_(-?[0-9.]+)", r"\1=\2", label).replace("_", " ")
        label = label.replace("cm offset", "cm_offset") or "nominal"
        if finals is None or holds is None:
            points.append((label, None))
            continue
        points.append((label, {
            "positive":  float(finals.group(1)),
            "negative":  float(finals.group(2)),
            "span_mv":   float(finals.group(3)) * 1e3,
            "rising_ns": float(holds.group(1)),
            "falling_ns": float(holds.group(2)),
        }))
    return points


#==================================================================
# One run
#==================================================================
class Run:
    def __init__(self, folder, limits):
        self.folder = folder
        self.status = read_status(folder)
        self.table, rows = read_table(folder)
        self.values = read_values(folder)
        stretch = {spec["name"] for spec in limits["spec"] if spec.get("stretch")}
        reasons = row_reasons(folder)
        self.short = [line for line in reasons if line.split(",")[0] in stretch]
        self.reasons = [line for line in reasons if line not in self.short]
        self.finals = settle_finals(folder)
        found = NETLISTS.search(read_text(folder + ".log") or "")
        self.netlists = found.group(1) if found else None
        by_about = {spec["about"]: spec for spec in limits["spec"]}
        self.rows = {}
        for row in rows:
            spec = by_about.get(row["about"])
            if spec is not None:
                self.rows[spec["name"]] = row

    def ran(self):
        return self.status is not None and self.table is not None

    def verdict(self, name):
        row = self.rows.get(name)
        if row is None:
            return None
        if row["status"].startswith("met"):
            return "met"
        if row["status"].startswith("not measured") or not row["worst"]:
            return "no figure"
        return "missed"


def describe(corner):
    passives = corner.get("res", "typical")
    return (f"{corner['process']} transistors, {corner['vdd']:.2f} V, "
            f"{corner['temp']} C, {passives} passives")


#==================================================================
# Pages
#==================================================================
def finals_table(run):
    lines = ["| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) "
             "| Negative final (V) | Span error (mV) |",
             "|---|---|---|---|---|---|"]
    for name, point in run.finals:
        if point is None:
            lines.append(f"| {name} | no figure | | | | |")
            continue
        lines.append(f"| {name} | {point['rising_ns']:.2f} | {point['falling_ns']:.2f} "
                     f"| {point['positive']:.5f} | {point['negative']:.5f} "
                     f"| {point['span_mv']:.2f} |")
    return "\n".join(lines)


def run_section(run, command):
    text = [f"The run was `{command}`."]
    if not run.ran():
        status = "no exit status" if run.status is None else f"exit status {run.status}"
        text.append(f"It wrote no table ({status}), so every row it holds is a miss. "
                    "The sign-off printed the following.")
        text.append("```\n" + "\n".join(run.reasons or ["(nothing)"]) + "\n```")
        return "\n\n".join(text)
    if run.netlists:
        text.append(f"The sign-off reported the netlists as: {run.netlists}.")
    text.append("The sign-off table follows, unchanged.")
    text.append(run.table.strip())
    if run.reasons:
        text.append("The sign-off gave these reasons for the rows that were not met.")
        text.append("```\n" + "\n".join(run.reasons) + "\n```")
    if run.short:
        text.append("The stretch goals below were not reached. They gate nothing.")
        text.append("```\n" + "\n".join(run.short) + "\n```")
    if run.finals:
        text.append("The settle testbench printed these holds and long-hold finals. "
                    "A span error over 3 mV sets the settling figure to the whole "
                    "50 ns hold.")
        text.append(finals_table(run))
    return "\n\n".join(text)


def crossing_page(name, corner, run, cm_run, benches, jobs):
    parts = [f"# Crossing {name}",
             "Written by `make crossings` from the runs of `signoff sim`. "
             "Do not edit by hand.",
             f"## 1 Corner",
             f"The crossing {name} sets {describe(corner)}.",
             f"## 2 Rows at the corner",
             run_section(run, f"signoff sim {CONFIG} {benches} --corner {name} "
                              f"--samples 0 -j {jobs}")]
    if cm_run is not None:
        parts += ["## 3 Settling with the input common mode 50 mV off",
                  run_section(cm_run, f"signoff sim {CONFIG} settle --corner {name} "
                                      f"--at cm_offset=-0.05,0.05 --samples 0 -j 2")]
    return "\n\n".join(parts) + "\n"


def figure(run, name):
    values = [row for row in run.values if row["row"] == name]
    if not values:
        return None
    return float(values[0]["value"])


def cell(run, name):
    if not run.ran():
        return "no run"
    verdict = run.verdict(name)
    if verdict is None:
        return "no row"
    if verdict == "no figure":
        return "**no figure**"
    value = f"{figure(run, name):.4g}"
    return value if verdict == "met" else f"**{value}**"


def views(layouts):
    if not layouts:
        return "Every block is simulated from its schematic."
    return (f"The drawn blocks ({', '.join(layouts)}) are simulated from their "
            "extracted layouts and the others from their schematics. The cmloop, fvf "
            "and headroom testbenches include the schematic ota and cmfb themselves, "
            "because they break loops inside the core or read its devices by name.")


def readme(names, corners, runs, cm_runs, benches, jobs, layouts):
    lines = [
        "# Crossing runs",
        "",
        "Written by `make crossings` with crossings/tables.py. Do not edit by hand.",
        "",
        "## 1 Crossings",
        "",
        "Each locked corner pairs its transistor corner with the passive corner of "
        "the same speed (typical passives at tt). The sign-off configuration also "
        "holds gain, settling and FVF margin with typical and fast transistors at "
        "85 C and 1.08 V. The crossings below take the resistors, capacitors and HBTs "
        "to the other side of each transistor corner, and run every testbench at "
        "85 C and 1.08 V with typical and fast transistors and each passive corner. "
        "The power testbench is left out because its row holds at the typical corner "
        "alone. The crossing configuration repeats the library, the simulator "
        "options, the testbenches and the limits of the rows that hold at every "
        "corner. CI does not run it. " + views(layouts),
        "",
        "The crossings are set as follows.",
        "",
        "| Crossing | Transistors | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} "
                     f"| {corner['temp']} | {corner.get('res', 'typical')} |")
    lines += [
        "",
        "## 2 Running",
        "",
        "`make crossings` builds the drawn core and runs, for each crossing,",
        "",
        f"    signoff sim {CONFIG} {benches} --corner CROSSING --samples 0 -j {jobs}",
        "",
        "and at 85 C and 1.08 V also settle with the input common mode 50 mV "
        "below and above half the supply,",
        "",
        f"    signoff sim {CONFIG} settle --corner CROSSING --at cm_offset=-0.05,0.05 "
        "--samples 0 -j 2",
        "",
        "The runs are independent, so `make -j4 crossings CROSSING_JOBS=2` runs "
        "four crossings side by side. Each crossing keeps its page here "
        "(CROSSING.md) with the sign-off tables unchanged. A run that stops or "
        "prints no figure is a miss. The target writes every page and then fails "
        "if any run was not met.",
        "",
        "## 3 Results",
        "",
        "The figures of each crossing are listed below, with the misses in bold. "
        "The last two columns are the worst settling time and the worst long-hold "
        "span error with the input common mode 50 mV off.",
        "",
        "| Crossing | " + " | ".join(label for _, label in COLUMNS)
        + " | Settling, CM off (ns) | Span error, CM off (mV) |",
        "|---" * (len(COLUMNS) + 3) + "|",
    ]
    for name in names:
        run = runs[name]
        cells = [cell(run, row) for row, _ in COLUMNS]
        cm_run = cm_runs.get(name)
        if cm_run is None:
            cells += ["", ""]
        else:
            settle = [float(row["value"]) for row in cm_run.values if row["row"] == "settling"]
            spans = [point["span_mv"] for _, point in cm_run.finals if point]
            if not cm_run.ran() or cm_run.verdict("settling") in (None, "no figure"):
                cells.append("**no figure**")
            else:
                text = f"{max(settle):.4g}"
                cells.append(text if cm_run.verdict("settling") == "met" else f"**{text}**")
            cells.append(f"{max(spans):.2f}" if spans and len(spans) == len(cm_run.finals)
                         else "**no figure**")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "## 4 Misses", ""]
    misses = []
    short = []
    for name in names:
        for run in [runs[name]] + ([cm_runs[name]] if name in cm_runs else []):
            if not run.ran():
                status = "no exit status" if run.status is None else f"exit status {run.status}"
                misses.append(f"- {name}: the run wrote no table ({status}).")
                continue
            for reason in run.reasons:
                misses.append(f"- {name}: {reason}")
            for reason in run.short:
                short.append(f"- {name}: {reason}")
            if run.status != 0 and not run.reasons:
                misses.append(f"- {name}: the run ended with exit status {run.status} "
                              "and gave no reason.")
    if misses:
        lines.append("Every row that was not met is listed with its figure, in the "
                     "sign-off's words.")
        lines.append("")
        lines += misses
    else:
        lines.append("Every row was met at every crossing.")
    if short:
        lines += ["", "The stretch goals below were not reached. They gate nothing.", ""]
        lines += short
    return "\n".join(lines) + "\n"


#==================================================================
# Main
#==================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the signoff sim runs")
    parser.add_argument("--doc", required=True, help="folder of the pages")
    parser.add_argument("--corners", required=True, help="crossings, space-separated")
    parser.add_argument("--cm-corners", default="", help="crossings also run off common mode")
    parser.add_argument("--benches", required=True, help="testbenches, space-separated")
    parser.add_argument("--jobs", default="3")
    args = parser.parse_args()

    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    layouts = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    names = args.corners.split()
    cm_names = args.cm_corners.split()
    unknown = [name for name in names + cm_names if name not in corners]
    if unknown:
        sys.exit(f"tables.py: no such crossing: {' '.join(unknown)}")
    stray = [name for name in cm_names if name not in names]
    if stray:
        sys.exit(f"tables.py: common-mode runs of crossings not listed: {' '.join(stray)}")

    runs = {name: Run(os.path.join(args.runs, name), limits) for name in names}
    cm_runs = {name: Run(os.path.join(args.runs, name + ".cm_offset"), limits)
               for name in cm_names}

    os.makedirs(args.doc, exist_ok=True)
    for name in names:
        page = crossing_page(name, corners[name], runs[name], cm_runs.get(name),
                             args.benches, args.jobs)
        with open(os.path.join(args.doc, name + ".md"), "w") as handle:
            handle.write(page)
    with open(os.path.join(args.doc, "README.md"), "w") as handle:
        handle.write(readme(names, corners, runs, cm_runs, args.benches, args.jobs,
                            layouts))

    failed = [name for name, run in list(runs.items()) + list(cm_runs.items())
              if run.status != 0 or not run.ran()]
    if failed:
        print(f"crossings not met: {' '.join(sorted(set(failed)))}")
        return 1
    print("every crossing met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
