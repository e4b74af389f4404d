#!/usr/bin/env python3
"""Type out benches/pilwatt_supplies.sp, the top level with a supply pin of its own for every block."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "cells" / "pilwatt.sp"
OUTPUT = ROOT / "benches" / "pilwatt_supplies.sp"

# BLOCKS
# Instance of pilwatt_open and the name its supply pin and figures carry. Every instance on vdd
# must be listed, so a block added to the top level stops the script instead of joining another.
BLOCKS = {
    "xref": "reference",
    "xbx": "bota_x",
    "xby": "bota_y",
    "xcore": "core",
    "xrep": "replica",
    "xsrv": "servo",
    "xtrim": "trim",
    "xlpf": "filter",
    "xbuf": "buffer",
}


class SplitError(Exception):
    """A top level that the split cannot follow."""


def subcircuits(text):
    """Body lines of every subcircuit, keyed by name, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise SplitError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SplitError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise SplitError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise SplitError(f"subcircuit {current} is never closed")
    return found


def pin(block):
    return f"vdd_{block}"


def moved_include(line, source_folder, output_folder):
    """An .include line with its file-relative path rewritten for the output's folder."""
    keyword, path = line.split(None, 1)
    path = path.strip().strip("'\"")
    target = os.path.normpath(os.path.join(source_folder, path))
    return f"{keyword} {os.path.relpath(target, output_folder)}"


def split_open(lines, source_folder=SOURCE.parent, output_folder=OUTPUT.parent):
    """pilwatt_open with the vdd node of each block instance on that block's own pin."""
    header, *body = lines
    ports = header.split()[2:]
    if "vdd" not in ports:
        raise SplitError("pilwatt_open has no vdd port")
    out = []
    placed = set()
    for line in body:
        nodes = line.split()
        if nodes[0].lower() in (".include", ".inc"):
            out.append(moved_include(line, source_folder, output_folder))
            continue
        if "vdd" in nodes[1:]:
            name = nodes[0].lower()
            if name not in BLOCKS:
                raise SplitError(f"instance {nodes[0]} is on vdd but has no block name")
            if nodes[1:].count("vdd") != 1 or nodes[1] != "vdd":
                raise SplitError(f"instance {nodes[0]} has vdd on a pin other than its first")
            nodes[1] = pin(BLOCKS[name])
            placed.add(name)
        out.append(" ".join(nodes))
    missing = sorted(set(BLOCKS) - placed)
    if missing:
        raise SplitError(f"blocks not found on vdd: {', '.join(missing)}")
    pins = [pin(BLOCKS[name]) for name in BLOCKS]
    ports = [item for port in ports for item in (pins if port == "vdd" else [port])]
    return [f".subckt pilwatt_open_supplies {' '.join(ports)}", *out, ".ends pilwatt_open_supplies"]


def split_top(lines):
    """pilwatt with its one channel instance on pilwatt_open_supplies."""
    header, *body = lines
    pins = [pin(BLOCKS[name]) for name in BLOCKS]
    ports = [item for port in header.split()[2:] for item in (pins if port == "vdd" else [port])]
    instances = [line for line in body if line.split()[-1] == "pilwatt_open"]
    if len(body) != 1 or len(instances) != 1:
        raise SplitError("pilwatt must hold exactly one pilwatt_open instance")
    nodes = instances[0].split()
    if nodes[1] != "vdd" or nodes[1:-1].count("vdd") != 1:
        raise SplitError("the pilwatt_open instance must have vdd on its first pin only")
    nodes = [nodes[0], *pins, *nodes[2:-1], "pilwatt_open_supplies"]
    return [f".subckt pilwatt_supplies {' '.join(ports)}", " ".join(nodes), ".ends pilwatt_supplies"]


def netlist(text):
    found = subcircuits(text)
    for name in ("pilwatt", "pilwatt_open"):
        if name not in found:
            raise SplitError(f"no subcircuit {name} in the top level")
    lines = [
        "* typed out by tools/supply_split.py from cells/pilwatt.sp, for the supply_blocks bench",
        *split_top(found["pilwatt"]),
        "",
        *split_open(found["pilwatt_open"]),
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) > 1:
        print("usage: supply_split.py", file=sys.stderr)
        return 2
    try:
        OUTPUT.write_text(netlist(SOURCE.read_text()))
    except SplitError as error:
        print(f"supply_split.py: {SOURCE}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
