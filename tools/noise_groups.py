#!/usr/bin/env python3
#-----------------------------------------------------------------
# noise_groups.py  noise shares of the core grouped by nets
#-----------------------------------------------------------------
"""Share of the hold noise by group, matched by the devices' nets.

The extracted core renumbers its devices, so the groups are found
from the nets each device touches in the core's own scope, which the
schematic and the extracted netlist name alike (x1/n becomes x1_n).
"""

import argparse
import math
import os
import pathlib
import re
import sys

CORE = "core"
NULLING_MODELS = {"rppd"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# group, description
GROUPS = (
    ("first",   "first stage"),
    ("second",  "second stage"),
    ("nulling", "nulling resistors"),
    ("cmfb",    "common-mode loops"),
    ("other",   "switches, bias, phases and next stage"),
)

SECOND_STAGE_GATES = {"o1p", "o1n", "cm2"}
COMMON_MODE_DRAINS = {"cm1", "cm2"}

# onoise_total_n.PATH.nMODEL_SOURCE = VALUE, one line per noise source.
# The line of the device alone repeats its sources and is skipped.
SOURCE_LINE = re.compile(r"^onoise_total_n\.(\S+)\.n(?:sg13_lv_[np]mos|r1)_[^=]*=\s*(\S+)$")


class GroupError(Exception):
    pass


#-----------------------------------------------------------------
# Netlist
#-----------------------------------------------------------------

def statements(text):
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            control = True
        if control:
            control = not keyword.startswith(".endc")
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GroupError("continuation before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(texts):
    """Subcircuits as name -> (ports, instances), and the top instances."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in statements(text):
            words = [word.lower() for word in line.split()]
            if words[0] == ".subckt":
                if current is not None:
                    raise GroupError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise GroupError(".ends with no subcircuit open")
                current = None
            elif words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise GroupError(f"instance with no model: {line.strip()}")
                instance = (words[0], nodes[:-1], nodes[-1])
                if current is None:
                    top.append(instance)
                else:
                    subcircuits[current][1].append(instance)
    if current is not None:
        raise GroupError(f"subcircuit {current} is not closed")
    return subcircuits, top


def core_devices(subcircuits, top):
    """Every device under the core as path -> (model, nets in the core's scope)."""
    devices = {}

    def expand(name, path, scope, inside):
        for instance, nodes, model in subcircuits[name][1]:
            here = f"{path}.{instance}"
            nets = [scope.get(node, f"{inside}{node}") for node in nodes]
            if model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nodes):
                    raise GroupError(f"{here}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                expand(model, here, dict(zip(ports, nets)), f"{inside}{instance}_")
            else:
                devices[here] = (model, nets)

    def search(name, path, depth):
        if depth > 20:
            raise GroupError("subcircuits nest deeper than 20 levels")
        for instance, nodes, model in subcircuits[name][1]:
            if model == CORE:
                ports = subcircuits[CORE][0]
                expand(CORE, f"{path}.{instance}", {port: port for port in ports}, "")
            elif model in subcircuits:
                search(model, f"{path}.{instance}", depth + 1)

    if CORE not in subcircuits:
        raise GroupError("the netlist has no core subcircuit")
    subcircuits = dict(subcircuits)
    subcircuits["<top>"] = ([], top)
    search("<top>", "", 0)
    if not devices:
        raise GroupError("no instance of the core in the netlist")
    return {path.lstrip("."): value for path, value in devices.items()}


def group_of(model, nets):
    if model in NULLING_MODELS:
        return "nulling"
    if model not in MOS_MODELS:
        return None
    drain, gate = nets[0], nets[1]
    if any(net.startswith("xcmfb_") for net in nets) or drain in COMMON_MODE_DRAINS:
        return "cmfb"
    if gate in SECOND_STAGE_GATES:
        return "second"
    return "first"


#-----------------------------------------------------------------
# Noise totals
#-----------------------------------------------------------------

def read_sources(text):
    """Integrated noise of each device as path -> V rms, summed in power."""
    power = {}
    for line in text.splitlines():
        if not line.startswith("onoise_total_n."):
            continue
        match = SOURCE_LINE.match(line.strip())
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise GroupError(f"unreadable noise total: {line.strip()}")
        if not math.isfinite(value):
            raise GroupError(f"noise total is not finite: {line.strip()}")
        power[match.group(1)] = power.get(match.group(1), 0.0) + value ** 2
    if not power:
        raise GroupError("no noise total of any device")
    return power


def shares(power, devices):
    grouped = {name: 0.0 for name, _ in GROUPS}
    cores = {path.rsplit(".", 1)[0] for path in devices}
    for path, value in power.items():
        if path in devices:
            name = group_of(*devices[path]) or "other"
        elif any(path.startswith(core + ".") for core in cores):
            raise GroupError(f"{path} lies in the core but is not in its netlist")
        else:
            name = "other"
        grouped[name] += value
    return grouped


def total_from_log(text):
    found = re.findall(r"^noise_uv\s*=\s*(\S+)", text, re.M)
    if not found:
        raise GroupError("no noise_uv line in the run log")
    value = float(found[-1])
    if not math.isfinite(value) or value <= 0:
        raise GroupError(f"noise_uv is {value}")
    return value * 1e-6


#-----------------------------------------------------------------
# Main
#-----------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.dir is None or not args.dir.is_dir():
        print("noise_groups: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        texts = []
        for name in ("run.sp", "cells.spice"):
            path = args.dir / name
            if path.is_file():
                texts.append(path.read_text(errors="replace"))
        if not texts:
            raise GroupError(f"no netlist in {args.dir}")
        for name in ("noise_totals.txt", "run.log"):
            if not (args.dir / name).is_file():
                raise GroupError(f"missing {args.dir / name}")
        devices = core_devices(*read_netlist(texts))
        grouped = shares(read_sources((args.dir / "noise_totals.txt").read_text(errors="replace")),
                         devices)
        total = total_from_log((args.dir / "run.log").read_text(errors="replace"))
    except GroupError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 2

    for name, description in GROUPS:
        rms = math.sqrt(grouped[name])
        print(f"noise group {description}: {rms * 1e6:.2f} uV, "
              f"{100 * grouped[name] / total ** 2:.2f} % of the variance")
        print(f"noise_{name}_uv = {rms * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
