#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# RULES
LATCHUP_UM = 20.0
CIRCLE_SIDES = 64  # inscribed, with vertices on both axes, so axis distances are exact
WIDE = [
    # name, layer, wider than, run above, space at least
    ("M1.wide", "Metal1", 0.3, 1.0, 0.22),
    ("M1.10um", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule for n in range(2, 6) for rule in (
        (f"M{n}.wide", f"Metal{n}", 0.39, 1.0, 0.24),
        (f"M{n}.10um", f"Metal{n}", 10.0, 10.0, 0.6))
] + [
    ("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0),
]
WINDOW_UM = 1.0  # spaces up to this much above the limit are reported as the worst figure


class RuleError(Exception):
    pass


def read_layer_map(path=KIT_MAP):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no layer map")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: unreadable layer map ({error})")
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        if layer.strip().isdigit() and datatype.strip().isdigit():
            layers[name.strip()] = (int(layer), int(datatype))
    if not layers:
        raise RuleError(f"{path}: the layer map names no layer")
    return layers


def load(path, layers):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: the top cell {top.name} is empty")
    known = set(layers.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not top.begin_shapes_rec(index).at_end() and (info.layer, info.datatype) not in known:
            raise RuleError(f"{path}: layer {info.layer}/{info.datatype} is not in the layer map")
    return layout, top


def region(layout, top, layers, name):
    if name not in layers:
        raise RuleError(f"layer {name} is not in the layer map")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup(layout, top, layers):
    """Largest distance (um) from any point of N+ Activ outside NWell to a contacted P+ tie."""
    active = region(layout, top, layers, "Activ.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    well = region(layout, top, layers, "NWell.drawing")
    contact = region(layout, top, layers, "Cont.drawing")
    nplus = (active - psd) - well
    ties = ((active & psd) - well).interacting(contact)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    both = nplus.bbox() + ties.bbox()
    low, high = 0, both.width() + both.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, top, layers, layer, wider, run, limit):
    """Smallest space (um) beside a line wider than `wider` over a parallel run above `run`."""
    metal = region(layout, top, layers, f"{layer}.drawing")
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round((limit + WINDOW_UM) / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None)
    distances = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    return min(distances) * dbu if distances else None


def check(path, map_path=KIT_MAP):
    layers = read_layer_map(map_path)
    layout, top = load(path, layers)
    results = [("LU.b", latchup(layout, top, layers), "max", LATCHUP_UM,
                "N+ Activ outside NWell to a contacted substrate tie")]
    for name, layer, wider, run, limit in WIDE:
        results.append((name, wide_space(layout, top, layers, layer, wider, run, limit), "min", limit,
                        f"space beside {layer} wider than {wider:g} um over a run above {run:g} um"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing measured on a GDS")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "mult_core.gds"))
    parser.add_argument("--map", default=str(KIT_MAP), help="KLayout layer properties of the kit")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.map)
    except RuleError as error:
        print(f"ERROR {error}")
        return 2
    failed = 0
    for name, value, sense, limit, about in results:
        # none: nothing of the kind in the layout, or no space within the window above the limit
        if value is None:
            verdict, figure = "pass", "none"
        elif sense == "max":
            verdict = "pass" if value <= limit else "FAIL"
            figure = "inf" if math.isinf(value) else f"{value:.3f}"
        else:
            verdict = "pass" if value >= limit - 1e-9 else "FAIL"
            figure = f"{value:.3f}"
        bound = "at most" if sense == "max" else "at least"
        unit = "" if figure == "none" else " um"
        print(f"{name:9s} worst {figure}{unit}, {bound} {limit:g} um: {verdict} ({about})")
        failed += verdict == "FAIL"
    print(f"{len(results) - failed} of {len(results)} rules met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
