#!/usr/bin/env python3
#-----------------------------------------------------------------
# results.py  results tables per netlist source
#-----------------------------------------------------------------
import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# source: title, opening sentence
SOURCES = {
    "extracted": ("Extracted core",
                  "Their testbenches simulate the core extracted from its layout,\n"
                  "with the blocks not drawn from their schematics. The table\n"
                  "below gives each such row with the worst figure over its\n"
                  "corners and the run that made it. The sign-off writes 'on the\n"
                  "schematic' in a figure whenever any block of the run is a\n"
                  "schematic, as bias, sampler and phasegen are here."),
    "schematic": ("Schematic",
                  "Their testbenches simulate every block from its schematic,\n"
                  "because they break loops inside the core or read its\n"
                  "devices by name. The table below gives each such row with\n"
                  "the worst figure over its corners and the run that made it."),
    "model": ("Model",
              "Their command benches run the real-number model in Icarus,\n"
              "with its parameters taken from transistor runs of the same\n"
              "corner (the core extracted from its layout, the other blocks\n"
              "from their schematics), so the sign-off writes 'on the\n"
              "schematic'. The model bench also runs the transistors'\n"
              "settling step. The table below gives each such row with the\n"
              "worst figure over its corners and the run that made it."),
    "not built": ("Not built",
                  "Their testbenches are not built yet, so they have no figure.\n"
                  "The table below gives each such row and the run that found\n"
                  "it missing."),
}


def fail(message):
    print(f"results: {message}", file=sys.stderr)
    sys.exit(1)


#-- configuration ----------------------------------------------------
def read_config(path):
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    merged = {"spec": [], "bench": [], "cell": [], "library": {}}
    for part in [config] + [read_config(ROOT / name)
                            for name in _list(config.get("include"))]:
        for key in ("spec", "bench", "cell"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
    return merged


def _list(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def drawn_cells(config):
    return {cell["name"] for cell in config["cell"] if cell.get("layout")}


def bench_source(deck, drawn):
    # A deck that includes a drawn cell's schematic gets its extraction.
    text = (ROOT / deck).read_text()
    for cell in drawn:
        if re.search(rf"^\.include\s+cells/{cell}\.spice\b", text, re.M):
            return "extracted"
    return "schematic"


#-- report -----------------------------------------------------------
def rows(report_path, config_path):
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        fail(f"cannot read {report_path}: {error}")
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        fail(f"{report_path} has no spec check")
    config = read_config(config_path)
    drawn = drawn_cells(config)
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]
             if "deck" in bench}
    commands = {bench["name"] for bench in config["bench"] if "command" in bench}
    limits = {row["name"]: row for row in config["spec"]}
    run = f"signoff run {config_path.relative_to(ROOT)}"
    items = list(spec.get("items", []))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+): (.*)", note)
        if match:
            items.append({"name": match[1], "status": "stretch, " + match[2],
                          "text": match[3]})
    out = []
    for item in items:
        row = limits.get(item["name"])
        if row is None:
            continue
        bench = row["figure"].split(".")[0]
        if bench in commands:
            source = "model"
        elif bench not in decks:
            source = "not built"
        else:
            source = bench_source(decks[bench], drawn)
        out.append({
            "config": config_path.stem,
            "row": item["name"],
            "limit": limit_text(row),
            "status": item["status"],
            "text": item.get("text", ""),
            "source": source,
            "run": run,
            "verdict": report.get("verdict", "?"),
        })
    return out


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']} {unit}".strip())
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


#-- tables -----------------------------------------------------------
def write(rows_by_source, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    for source, (title, opening) in SOURCES.items():
        lines = [
            f"# Results: {title.lower()}",
            "",
            "Written by tools/results.py (`make results`) from the reports of the",
            "last sign-off runs. Do not edit.",
            "",
            opening,
            "",
            "| Configuration | Row | Limit | Status | Figure | Run |",
            "|---|---|---|---|---|---|",
        ]
        for row in rows_by_source.get(source, []):
            lines.append(f"| {row['config']} | {row['row']} | {row['limit']} | {row['status']} "
                         f"| {row['text']} | `{row['run']}` ({row['verdict']}) |")
        if not rows_by_source.get(source):
            lines.append("| none | | | | | |")
        (out_dir / f"{source.replace(' ', '_')}.md").write_text("\n".join(lines) + "\n")
        print(f"wrote {out_dir / source.replace(' ', '_')}.md")


def main():
    parser = argparse.ArgumentParser(description="results tables per netlist source")
    parser.add_argument("--reports", default="build/signoff")
    parser.add_argument("--configs", default="signoff")
    parser.add_argument("--out", default="doc/results")
    args = parser.parse_args()
    reports = ROOT / args.reports
    configs = sorted(p for p in (ROOT / args.configs).glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    if not configs:
        fail(f"no configuration in {args.configs}")
    by_source = {}
    for config in configs:
        report = reports / config.stem / "report.json"
        if not report.exists():
            fail(f"no report for {config.name}: run signoff run on it first")
        for row in rows(report, config):
            by_source.setdefault(row["source"], []).append(row)
    write(by_source, ROOT / args.out)


if __name__ == "__main__":
    main()
