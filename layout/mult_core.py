#!/usr/bin/env python3
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

import gdstk

from rules import RuleError, read_layer_map

# DEVICE SIZES
# Each entry follows cells/squarer.sp or cells/cci.sp. LVS merges parallel units and adds up
# series strips, so a unit count may change here alone; a series strip count must change the
# schematic's strips with it.
PAIR = dict(w=8.0, l=8.0, fingers=1, series=2, parallel=1)  # M1, M2: two 8/8 in series, 128 um2 a side for offset
TRIODE = dict(w=6.0, l=4.0, fingers=1, units=2)  # M3, M4: 6/4, half in each row
RP = dict(w=1.0, l=23.0, series=2)  # R_p: 46 squares, about 12 kOhm, 60 % of R
CCI_P = dict(w=8.0, l=2.0, fingers=1, units=2)  # conveyor input diodes and half-scale copies: 8/2, half in each row
CCI_RP = dict(w=1.0, l=28.75, series=4)  # their degeneration: 115 squares, about 30 kOhm
CCI_N = dict(w=24.0, l=6.0, fingers=2, units=2)  # output sink pair: 24/6, half in each row
CCI_RN = dict(w=1.0, l=19.325, series=2)  # sink degeneration: 38.65 squares, about 10 kOhm

# DRAWING RULES
GRID = 0.005
UNIT_GAP = 1.2  # Activ to Activ in a row
STRIP_GAP = 1.0  # rppd body to body
GROUP_GAP = 4.0
SIDE_MARGIN = 2.0
TIE = 1.0  # tie Activ height
TIE_GAP = 0.5  # band tie Activ to ring Activ
STUB = 0.28  # Metal1 stub, never wider than 0.3 um
TRACK = 0.24  # Metal2 track and Metal3 jumper, narrower than 0.39 um
TRACK_PITCH = 0.5
TRACK_MARGIN = 0.62
TRACK_END = 0.16
CHANNEL_MIN = 1.0
JUMPER_GAP = 0.3
SUPPLY_JUMPER = 1.0
VIA = 0.19
VIA_END = 0.06
CONTACT = 0.16
CONTACT_PITCH = 0.36

# kit layer names; the numbers are read from the kit's layer map
LAYER = dict.fromkeys([
    "Activ", "GatPoly", "Cont", "nBuLay", "NWell", "pSD", "ThickGateOx", "Substrate", "PolyRes",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Metal1.pin", "Metal3.pin"])
PORTS = ["vdd", "vss", "a1", "a2", "b1", "b2", "c1", "c2", "d1", "d2", "vg", "vag", "out"]

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# DEVICE LIBRARY
def mos_variant(kind, size):
    # one parallel unit; the schematic device is the sum of its units
    width = round(size["w"] / size.get("units", size.get("parallel", 1)), 6)
    finger = width / size["fingers"]
    if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
        raise SystemExit(f"{kind} finger of {finger} um is no multiple of 10 nm at or above 0.3 um")
    name = f"mult_core_{kind}_w{width:g}_l{size['l']:g}_f{size['fingers']}".replace(".", "p")
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    return name, pcell, {"w": f"{width:g}u", "l": f"{size['l']:g}u", "ng": str(size["fingers"])}


def res_variant(size):
    name = f"mult_core_rppd_w{size['w']:g}_l{size['l']:g}".replace(".", "p")
    return name, "rppd", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "b": "0"}


def boxes(cell, layer):
    found = cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1])
    return sorted((tuple(map(tuple, p.bounding_box())) for p in found), key=lambda b: (b[0][0], b[0][1]))


def measure(cell, kind):
    (left, bottom), (right, top) = cell.bounding_box()
    device = dict(kind=kind, cell=cell, left=left, right=right, bottom=bottom, top=top)
    if kind == "res":
        (x0, _), (x1, _) = boxes(cell, "PolyRes")[0]
        heads = boxes(cell, "Metal1")
        device.update(width=snap(x1 - x0), heads=[snap((b[0][1] + b[1][1]) / 2) for b in heads])
        device["heads"].sort()
        return device
    active = boxes(cell, "Activ")
    device.update(width=snap(max(b[1][0] for b in active) - min(b[0][0] for b in active)),
                  height=snap(max(b[1][1] for b in active)),
                  strips=[snap((b[0][0] + b[1][0]) / 2) for b in boxes(cell, "Metal1")],
                  gates=[(b[0][0], b[1][0]) for b in boxes(cell, "GatPoly")])
    device["top"] = max(top, device["height"] + 0.48)
    return device


def device_library():
    sizes = [("nmos", PAIR), ("nmos", TRIODE), ("pmos", CCI_P), ("nmos", CCI_N)]
    variants = {name: (pcell, params) for name, pcell, params in (mos_variant(k, s) for k, s in sizes)}
    variants.update({name: (pcell, params) for name, pcell, params in (res_variant(s) for s in (RP, CCI_RP, CCI_RN))})
    spec = [{"name": name, "pcell": pcell, "params": params} for name, (pcell, params) in sorted(variants.items())]
    BUILD.mkdir(parents=True, exist_ok=True)
    spec_path = BUILD / "mult_core_devices.json"
    gds_path = BUILD / "mult_core_devices.gds"
    spec_path.write_text(json.dumps(spec, indent=1) + "\n")
    gds_path.unlink(missing_ok=True)

    # The kit's PCell library writes its preprocessed sources under fixed names in the
    # temporary folder, so two builds on one machine would overwrite each other's.
    scratch = BUILD / "pcell_tmp"
    scratch.mkdir(exist_ok=True)
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"),
                          "-rd", f"spec={spec_path}", "-rd", f"out={gds_path}"],
                         env=dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=str(scratch)),
                         capture_output=True, text=True)
    if run.returncode != 0 or not gds_path.exists():
        sys.stderr.write(run.stdout + run.stderr)
        raise SystemExit("the device library could not be built")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds_path)).cells}
    return {key: measure(cells[variant[0]], kind) for key, kind, variant in (
        ("pair", "nmos", mos_variant("nmos", PAIR)), ("triode", "nmos", mos_variant("nmos", TRIODE)),
        ("ccip", "pmos", mos_variant("pmos", CCI_P)), ("ccin", "nmos", mos_variant("nmos", CCI_N)),
        ("rp", "res", res_variant(RP)), ("ccirp", "res", res_variant(CCI_RP)),
        ("ccirn", "res", res_variant(CCI_RN)))}


# DEVICES OF THE CORE
class Unit:
    def __init__(self, device, nets, dummy=False):
        self.device = device
        self.nets = dict(nets)  # mos: s, d, g; resistor: outer, inner
        self.dummy = dummy


def mos_units(device, nets, count):
    return [Unit(device, nets) for _ in range(count)]


def chain_units(device, start, end, prefix, series):
    # Strips next to each other in a row share a head, and the node that crosses to the
    # other row sits on the inner side.
    nodes = [start] + [f"{prefix}.{k}" for k in range(1, series)] + [end]
    units, entry = [], "outer"
    for k in range(series):
        if k == series // 2:
            entry = "inner"
        exit_side = "inner" if entry == "outer" else "outer"
        units.append(Unit(device, {entry: nodes[k], exit_side: nodes[k + 1]}))
        entry = exit_side
    return units


def rows_of(pattern, devices):
    # Row 2 is row 1 mirrored, so each device has its centroid at the centre of the array.
    count = len(devices[pattern[0]])
    if count % 2 or any(len(devices[name]) != count for name in pattern):
        raise SystemExit(f"{' '.join(pattern)}: unit counts must be equal and even")
    first = [devices[name][k] for k in range(count // 2) for name in pattern]
    second = [devices[name][k] for k in range(count // 2, count) for name in pattern]
    return [first, second[::-1]]


def group(name, kind, device, rows):
    supply = "vdd" if kind == "pmos" else "vss"
    nets = {"outer": "vss", "inner": "vss"} if kind == "res" else {"s": supply, "d": supply, "g": supply}
    rows = [[Unit(device, nets, True)] + row + [Unit(device, nets, True)] for row in rows]
    return dict(name=name, kind=kind, device=device, rows=rows)


def core(devices):
    order = "acbd"
    drain = {"a": "sum", "b": "sum", "c": "diff", "d": "diff"}

    # squarer pairs
    units = {}
    for x in order:
        for side in (1, 2):
            units[f"{x}{side}"] = []
            for level in range(PAIR["series"]):
                upper = drain[x] if level == 0 else f"x{x}.s{side}.{level}"
                lower = "vss" if level == PAIR["series"] - 1 else f"x{x}.s{side}.{level + 1}"
                units[f"{x}{side}"] += mos_units(devices["pair"], {"d": upper, "s": lower, "g": f"{x}{side}"},
                                                 PAIR["parallel"])
    pairs = group("pairs", "nmos", devices["pair"], rows_of([f"{x}{s}" for x in order for s in (1, 2)], units))

    # triode devices and R_p
    units = {}
    for x in order:
        for side in (1, 2):
            units[f"{x}m{side}"] = mos_units(devices["triode"], {"d": f"x{x}.t{side}", "g": "vg", "s": "vag"},
                                             TRIODE["units"])
            units[f"{x}r{side}"] = chain_units(devices["rp"], f"{x}{side}", f"x{x}.t{side}", f"x{x}.rp{side}",
                                               RP["series"])
    triodes = group("triodes", "nmos", devices["triode"],
                    rows_of([f"{x}m{s}" for x in order for s in (1, 2)], units))
    rp = group("rp", "res", devices["rp"], rows_of([f"{x}r{s}" for x in order for s in (1, 2)], units))

    # conveyor mirrors and their degeneration
    mirror = {"1a": ("sum", "sum"), "2a": ("diff", "diff"), "3": ("out", "sum"), "4": ("xcci.nd", "diff"),
              "2b": ("diff", "diff"), "1b": ("sum", "sum")}
    units = {}
    for name, (d, g) in mirror.items():
        units[f"m{name}"] = mos_units(devices["ccip"], {"d": d, "g": g, "s": f"xcci.s{name}"}, CCI_P["units"])
        units[f"r{name}"] = chain_units(devices["ccirp"], "vdd", f"xcci.s{name}", f"xcci.r{name}", CCI_RP["series"])
    mirrors = group("mirrors", "pmos", devices["ccip"], rows_of([f"m{name}" for name in mirror], units))
    degeneration = group("degeneration", "res", devices["ccirp"], rows_of([f"r{name}" for name in mirror], units))

    # output sink
    units = {
        "m5": mos_units(devices["ccin"], {"d": "xcci.nd", "g": "xcci.nd", "s": "xcci.s5"}, CCI_N["units"]),
        "m6": mos_units(devices["ccin"], {"d": "out", "g": "xcci.nd", "s": "xcci.s6"}, CCI_N["units"]),
        "r5": chain_units(devices["ccirn"], "xcci.s5", "vss", "xcci.r5", CCI_RN["series"]),
        "r6": chain_units(devices["ccirn"], "xcci.s6", "vss", "xcci.r6", CCI_RN["series"]),
    }
    sink = group("sink", "nmos", devices["ccin"], rows_of(["m5", "m6"], units))
    sink_res = group("sink_res", "res", devices["ccirn"], rows_of(["r5", "r6"], units))

    return [[pairs], [triodes, rp], [mirrors, sink], [degeneration, sink_res]]


# LAYOUT
class Channel:
    def __init__(self, index, above):
        self.index = index
        self.above = above  # the channel lies above its row
        self.pins = []
        self.tracks = {}
        self.spans = {}
        self.count = 0


class Core:
    def __init__(self, devices):
        self.cell = gdstk.Cell("mult_core")
        self.bands = core(devices)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def label(self, layer, text, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=LAYER[layer][0], texttype=LAYER[layer][1]))

    def contacts(self, a0, a1, centre, vertical=False):
        count = int((a1 - a0 - CONTACT) // CONTACT_PITCH) + 1
        start = snap((a0 + a1) / 2 - ((count - 1) * CONTACT_PITCH + CONTACT) / 2)
        for i in range(count):
            a = start + i * CONTACT_PITCH
            if vertical:
                self.rect("Cont", centre - CONTACT / 2, a, centre + CONTACT / 2, a + CONTACT)
            else:
                self.rect("Cont", a, centre - CONTACT / 2, a + CONTACT, centre + CONTACT / 2)
        return start, start + (count - 1) * CONTACT_PITCH + CONTACT

    def tie(self, x0, x1, y0, y1, kind="ptap", end=0.18):
        vertical = y1 - y0 > x1 - x0
        self.rect("Activ", x0, y0, x1, y1)
        if kind == "ptap":
            self.rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
            self.rect("Substrate", x0, y0, x1, y1)
        else:
            self.rect("nBuLay", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
        if vertical:
            self.contacts(y0 + end, y1 - end, (x0 + x1) / 2, vertical=True)
        else:
            self.contacts(x0 + 0.18, x1 - 0.18, (y0 + y1) / 2)
        self.rect("Metal1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)

    def group_width(self, group):
        device = group["device"]
        return len(group["rows"][0]) * pitch(device) - (pitch(device) - device["width"])

    def build(self):
        # horizontal placement
        widths = [sum(self.group_width(g) for g in band) + GROUP_GAP * (len(band) - 1) for band in self.bands]
        self.width = snap(max(widths) + 2 * SIDE_MARGIN)
        for band, width in zip(self.bands, widths):
            x = snap((self.width - width) / 2)
            for g in band:
                g["x"] = x
                g["x1"] = snap(x + self.group_width(g))
                x = snap(g["x1"] + GROUP_GAP)

        # vertical stack, top to bottom
        self.stack = [("tie", "ring")]
        for b in range(len(self.bands)):
            self.stack += [("channel", ("outer", b, 0)), ("row", (b, 0)), ("channel", ("inner", b, 0)),
                           ("tie", b), ("channel", ("inner", b, 1)), ("row", (b, 1)), ("channel", ("outer", b, 1)),
                           ("tie", "ring" if b == len(self.bands) - 1 else "band")]
        self.channels = {}
        for i, (kind, key) in enumerate(self.stack):
            if kind == "channel":
                self.channels[key] = Channel(i, (key[0] == "outer") == (key[2] == 0))

        # stubs and pins
        self.stubs = []
        for b, band in enumerate(self.bands):
            for g in band:
                device = g["device"]
                for r, row in enumerate(g["rows"]):
                    for k, unit in enumerate(row):
                        unit.x = snap(g["x"] + k * pitch(device))
                        if device["kind"] == "res":
                            for side in ("outer", "inner"):
                                self.stubs.append((snap(unit.x + device["width"] / 2), b, r, side, unit.nets[side], unit))
                            continue
                        for i, strip in enumerate(device["strips"]):
                            self.stubs.append((snap(unit.x + strip), b, r, "inner", unit.nets["sd"[i % 2]], unit))
                        if not unit.dummy:
                            gates = device["gates"]
                            self.stubs.append((snap(unit.x + (gates[0][0] + gates[-1][1]) / 2), b, r, "outer",
                                               unit.nets["g"], unit))
        for x, b, r, side, net, unit in self.stubs:
            if not self.to_tie(net, unit):
                self.channels[(side, b, r)].pins.append((net, x))

        self.assign_jumpers()
        self.assign_tracks()
        self.place_vertically()
        self.draw_devices()
        self.draw_wiring()
        self.draw_ties()
        self.draw_labels()

    def to_tie(self, net, unit):
        return net == "vss" or (unit.dummy and net == "vdd")

    def assign_jumpers(self):
        nets = {}
        for key, channel in self.channels.items():
            for net, x in channel.pins:
                nets.setdefault(net, {}).setdefault(key, []).append(x)
        pmos = [(b, g) for b, band in enumerate(self.bands) for g in band if g["kind"] == "pmos"]
        if len(pmos) != 1:
            raise SystemExit("the supply jumper serves exactly one PMOS group")
        self.well_tie = pmos[0]
        self.jumpers = {}
        taken = []

        def reach(net):
            return max(self.channels[k].index for k in nets[net]) - min(self.channels[k].index for k in nets[net])

        for net in sorted(nets, key=lambda n: (-reach(n), n)):
            indices = [self.channels[k].index for k in nets[net]]
            xs = sorted(x for k in nets[net] for x in nets[net][k])
            width, low_x, high_x = TRACK, 1.0, self.width - 1.0
            if net == "vdd":
                b, g = self.well_tie
                indices.append(self.stack.index(("tie", b)))
                width, low_x, high_x = SUPPLY_JUMPER, g["x"] + 1.0, g["x1"] - 1.0
                target = (g["x"] + g["x1"]) / 2
            elif len(nets[net]) < 2:
                continue
            else:
                target = statistics.median(xs)
            low, high = min(indices), max(indices)
            for step in range(8000):
                x = snap(target + (step + 1) // 2 * 0.25 * (1 if step % 2 else -1))
                if not low_x <= x <= high_x:
                    continue
                if any(abs(x - p) < 0.45 + width / 2 for p in xs):
                    continue
                if any(lo <= high and low <= hi and abs(x - px) < (width + pw) / 2 + JUMPER_GAP
                       for px, lo, hi, pw in taken):
                    continue
                break
            else:
                raise SystemExit(f"no free jumper column for {net}")
            taken.append((x, low, high, width))
            self.jumpers[net] = (x, width)

    def assign_tracks(self):
        for channel in self.channels.values():
            spans = {}
            for net, x in channel.pins:
                spans.setdefault(net, []).append(x)
            for net in spans:
                if net in self.jumpers:
                    spans[net].append(self.jumpers[net][0])
            ends = []
            for left, right, net in sorted((min(xs) - TRACK_END, max(xs) + TRACK_END, net) for net, xs in spans.items()):
                right = max(right, left + 0.8)  # Metal2 area
                for t, end in enumerate(ends):
                    if end + JUMPER_GAP <= left:
                        ends[t] = right
                        break
                else:
                    t = len(ends)
                    ends.append(right)
                channel.tracks[net] = t
                channel.spans[net] = (left, right)
            channel.count = len(ends)

    def row_height(self, b):
        return snap(max(g["device"]["top"] - g["device"]["bottom"] for g in self.bands[b]))

    def place_vertically(self):
        y, spans = 0.0, []
        for kind, key in self.stack:
            if kind == "tie":
                height = TIE
            elif kind == "channel":
                count = self.channels[key].count
                height = CHANNEL_MIN if count == 0 else 2 * TRACK_MARGIN + (count - 1) * TRACK_PITCH
            else:
                height = self.row_height(key[0])
            spans.append((snap(y - height), y))
            y = snap(y - height)
        self.height = -y
        self.spans = [(snap(a + self.height), snap(b + self.height)) for a, b in spans]
        for key, channel in self.channels.items():
            low, high = self.spans[channel.index]
            channel.tie = self.spans[channel.index - 1 if channel.above else channel.index + 1]
            # track 0 lies next to the row, which keeps the stubs short
            channel.first = snap(low + TRACK_MARGIN if channel.above else high - TRACK_MARGIN)
            channel.step = TRACK_PITCH if channel.above else -TRACK_PITCH

    def track_y(self, key, net):
        channel = self.channels[key]
        return snap(channel.first + channel.step * channel.tracks[net])

    def draw_devices(self):
        for b, band in enumerate(self.bands):
            for g in band:
                device = g["device"]
                extent = []
                for r, row in enumerate(g["rows"]):
                    low, high = self.spans[self.stack.index(("row", (b, r)))]
                    for unit in row:
                        self.place(unit, device, r, low, high)
                        extent.append((unit.x + device["left"], unit.y0, unit.x + device["right"], unit.y1))
                if g["kind"] == "res":
                    continue
                x0 = min(e[0] for e in extent)
                y0 = min(e[1] for e in extent)
                x1 = max(e[2] for e in extent)
                y1 = max(e[3] for e in extent)
                # one oxide and one well over the group, since unit to unit they would be too close
                self.rect("ThickGateOx", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
                if g["kind"] == "pmos":
                    self.rect("NWell", x0, y0, x1, y1)

    def place(self, unit, device, r, low, high):
        if device["kind"] == "res":
            unit.flip = False
            unit.y = snap(low - device["bottom"] if r == 0 else high - device["top"])
            self.cell.add(gdstk.Reference(device["cell"], (unit.x, unit.y)))
            unit.y0, unit.y1 = unit.y + device["bottom"], unit.y + device["top"]
            return
        unit.flip = r == 1
        unit.y = snap(high + device["bottom"] if unit.flip else low - device["bottom"])
        self.cell.add(gdstk.Reference(device["cell"], (unit.x, unit.y), x_reflection=unit.flip))
        if unit.flip:
            unit.y0, unit.y1 = unit.y - device["top"], unit.y - device["bottom"]
        else:
            unit.y0, unit.y1 = unit.y + device["bottom"], unit.y + device["top"]

        def at(y):
            return unit.y - y if unit.flip else unit.y + y

        # gate head: a poly bar above the active, its contacts and a Metal1 strap
        h = device["height"]
        g0, g1 = device["gates"][0][0], device["gates"][-1][1]
        self.rect("GatPoly", unit.x + g0, at(h + 0.18), unit.x + g1, at(h + 0.48))
        c0, c1 = self.contacts(unit.x + g0 + 0.12, unit.x + g1 - 0.12, at(h + 0.33))
        self.rect("Metal1", c0 - 0.05, at(h + 0.20), c1 + 0.05, at(h + 0.46))
        unit.gate_y = at(h + 0.33)
        if unit.dummy:
            strip = unit.x + device["strips"][0]
            self.rect("Metal1", strip - 0.08, at(h - 0.3), c0 + 0.2, at(h + 0.46))

    def draw_wiring(self):
        for x, b, r, side, net, unit in self.stubs:
            device = unit.device
            channel = self.channels[(side, b, r)]
            if device["kind"] == "res":
                start = unit.y + (device["heads"][-1] if channel.above else device["heads"][0])
            elif side == "inner":
                start = unit.y - 0.3 if unit.flip else unit.y + 0.3
            else:
                start = unit.gate_y
            if self.to_tie(net, unit):
                end = (channel.tie[0] + channel.tie[1]) / 2
            else:
                y = self.track_y((side, b, r), net)
                end = y + (VIA / 2 + VIA_END) * (1 if channel.above else -1)
                self.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            self.rect("Metal1", x - STUB / 2, start, x + STUB / 2, end)

        rails = {}
        for key, channel in self.channels.items():
            for net in channel.tracks:
                left, right = channel.spans[net]
                y = self.track_y(key, net)
                self.rect("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)
                if net in self.jumpers:
                    x = self.jumpers[net][0]
                    self.rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                    rails.setdefault(net, []).append(y)

        # the supply jumper lands on the well tie through a Via1, Metal2 and Via2 stack
        x, width = self.jumpers["vdd"]
        low, high = self.spans[self.stack.index(("tie", self.well_tie[0]))]
        y = (low + high) / 2
        for dx in (-0.205, 0.205):
            for layer in ("Via1", "Via2"):
                self.rect(layer, x + dx - VIA / 2, y - VIA / 2, x + dx + VIA / 2, y + VIA / 2)
        self.rect("Metal2", x - 0.45, y - 0.3, x + 0.45, y + 0.3)
        rails["vdd"].append(y)

        self.rails = {}
        for net, ys in rails.items():
            x, width = self.jumpers[net]
            y0, y1 = min(ys) - VIA / 2 - VIA_END, max(ys) + VIA / 2 + VIA_END
            self.rect("Metal3", x - width / 2, y0, x + width / 2, y1)
            self.rails[net] = (x - width / 2, y0, x + width / 2, y1)

    def draw_ties(self):
        left, right = -TIE, self.width + TIE
        top = self.spans[0]
        bottom = self.spans[-1]
        self.tie(left, right, *top)
        self.tie(left, right, *bottom)
        # the sides keep their contacts clear of the top and bottom strips' contacts
        for x0 in (left, self.width):
            self.tie(x0, x0 + TIE, bottom[0], top[1], end=TIE + 0.3)
        for i, (kind, key) in enumerate(self.stack[1:-1], 1):
            if kind != "tie":
                continue
            low, high = self.spans[i]
            if key == "band":
                self.tie(TIE_GAP, self.width - TIE_GAP, low, high)
                self.rect("Metal1", left + 0.03, low + 0.03, right - 0.03, high - 0.03)
                continue
            cuts = []
            for g in self.bands[key]:
                kind = "ntap" if g["kind"] == "pmos" else "ptap"
                self.tie(g["x"], g["x1"], low, high, kind)
                if kind == "ntap":
                    cuts.append((g["x"] - 0.6, g["x1"] + 0.6))
            x = left
            for x0, x1 in sorted(cuts) + [(right, right)]:
                if x0 > x:
                    self.rect("Metal1", x + 0.03, low + 0.03, x0, high - 0.03)
                x = x1
        self.ring = (left, bottom[0], right, top[1])

    def draw_labels(self):
        for net in PORTS:
            if net == "vss":
                left, low, right, high = self.ring
                self.label("Metal1.pin", net, left + 0.1, low + 0.1, left + 0.9, low + 0.9)
            elif net in self.rails:
                x0, y0, x1, y1 = self.rails[net]
                middle = (y0 + y1) / 2
                self.label("Metal3.pin", net, x0, middle - 0.5, x1, middle + 0.5)
            else:
                raise SystemExit(f"port {net} has no metal to carry its label")


def pitch(device):
    return device["width"] + (STRIP_GAP if device["kind"] == "res" else UNIT_GAP)


def main():
    try:
        kit = read_layer_map()
    except RuleError as error:
        raise SystemExit(str(error))
    for name in LAYER:
        LAYER[name] = kit[name if "." in name else f"{name}.drawing"]
    devices = device_library()
    core = Core(devices)
    core.build()
    library = gdstk.Library("mult_core", unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    out = BUILD / "mult_core.gds"
    library.write_gds(str(out))
    print(f"{out.relative_to(ROOT)}: {core.width + 2 * TIE:.2f} x {core.height:.2f} um")


if __name__ == "__main__":
    main()
