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

# The conveyor's groups give the drawn unit and each device's unit count, because one group
# holds devices of several widths.
COPY = dict(w=8.0, l=8.0, fingers=1, units=1)  # one squarer side, xkn1a over xkn1b
SOURCE = dict(w=10.0, l=8.0, fingers=1, units=dict(mk1=6, mk2=6, mkd=2, mkb=1))  # 60/8, 60/8, 20/8, 10/8
CASCODE = dict(w=5.0, l=1.0, fingers=1, units=dict(cg1=4, cg2=4, cgb=2))  # 20/1, 20/1, 10/1
ZERO = dict(w=8.0, l=8.0, fingers=1, units=dict(zd=2, z1=2, z2=2, z3=2))  # 16/8 each
BRANCH = dict(w=6.0, l=3.0, fingers=1, units=dict(m1a=2, m1b=2, m3=2, m2=2, m2c=2))  # 12/3 each
BRANCH_R = dict(w=2.0, l=38.5, series=dict(r1a=8, r1b=8, r3=8, r2=6, r2c=6))  # 308 um and 231 um
ZERO_R = dict(w=1.0, l=30.75, series=dict(rzd=20, rz1=20, rz2=20, rz3=20))  # 615 um
SOURCE_R = dict(w=2.0, l=29.5, series=dict(rk1=12, rk2=12))  # 354 um
BIAS_R = dict(w=1.0, l=29.5, series=dict(rkd=18, rkb=36))  # 531 um and 1062 um
CASCODE_R = dict(w=0.5, l=29.5, series=dict(rb=30))  # 885 um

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
QUIET_GAP = 1.0  # free space beside a quiet net's track and jumper
SUPPLY_JUMPER = 1.0
VIA = 0.19
VIA_END = 0.06
CONTACT = 0.16
CONTACT_PITCH = 0.36

# kit layer names; the numbers are read from the kit's layer map
LAYER = dict.fromkeys([
    "Activ", "GatPoly", "Cont", "nBuLay", "NWell", "pSD", "ThickGateOx", "Substrate", "PolyRes",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Metal1.pin", "Metal3.pin"])
# The mirror nodes set the product bandwidth, so their wiring is kept apart from other nets.
QUIET = ("xcci.dn1", "xcci.dn2")
PORTS = ["vdd", "vss", "a1", "a2", "b1", "b2", "c1", "c2", "d1", "d2", "vg", "vag", "ibias", "out"]

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# DEVICE LIBRARY
def mos_variant(kind, size):
    # one parallel unit; the schematic device is the sum of its units
    count = size.get("units", size.get("parallel", 1))
    width = round(size["w"] / count if isinstance(count, int) else size["w"], 6)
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


MOS = dict(pair=("nmos", PAIR), triode=("nmos", TRIODE), copy=("nmos", COPY), source=("pmos", SOURCE),
           cascode=("nmos", CASCODE), zero=("nmos", ZERO), branch=("pmos", BRANCH))
RES = dict(rp=RP, branch_r=BRANCH_R, zero_r=ZERO_R, source_r=SOURCE_R, bias_r=BIAS_R, cascode_r=CASCODE_R)


def device_library():
    chosen = {key: (kind, mos_variant(kind, size)) for key, (kind, size) in MOS.items()}
    chosen.update({key: ("res", res_variant(size)) for key, size in RES.items()})
    variants = {name: (pcell, params) for _, (name, pcell, params) in chosen.values()}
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
    return {key: measure(cells[variant[0]], kind) for key, (kind, variant) in chosen.items()}


# DEVICES OF THE CORE
class Unit:
    def __init__(self, device, nets, dummy=False):
        self.device = device
        self.nets = dict(nets)  # mos: s, d, g; resistor: outer, inner
        self.dummy = dummy


def mos_units(device, nets, count):
    return [Unit(device, nets) for _ in range(count)]


def chain_units(device, start, end, prefix, series):
    # Half the strips go in each row. Strips next to each other in the chain share a side, and
    # the node that crosses to the other row sits on the inner side of both rows.
    if series % 2:
        raise SystemExit(f"{prefix}: {series} strips do not split over two rows")
    nodes = [start] + [f"{prefix}.{k}" for k in range(1, series)] + [end]
    half = series // 2
    units = []
    for k in range(series):
        if k < half:
            exit_side = "inner" if (half - 1 - k) % 2 == 0 else "outer"
            entry = "outer" if exit_side == "inner" else "inner"
        else:
            entry = "inner" if (k - half) % 2 == 0 else "outer"
            exit_side = "outer" if entry == "inner" else "inner"
        units.append(Unit(device, {entry: nodes[k], exit_side: nodes[k + 1]}))
    return units


def interleave(pattern, counts):
    # first row of a resistor group: the pattern over and over until half of every resistor's
    # strips are placed
    left = {name: counts[name] // 2 for name in pattern}
    order = []
    while any(left.values()):
        for name in pattern:
            if left[name]:
                order.append(name)
                left[name] -= 1
    return order


def arrange(order, devices, absent=()):
    # Row 2 is row 1 mirrored, so each device has its centroid at the centre of the group. A name
    # in absent has a unit in row 1 only and leaves a dummy in row 2.
    left = {name: list(units) for name, units in devices.items()}
    needed = {name: order.count(name) * (1 if name in absent else 2) for name in left}
    wrong = [name for name in left if len(left[name]) != needed[name]]
    if wrong or set(order) - set(left):
        raise SystemExit(f"{' '.join(order)}: the order does not use every unit of {' '.join(wrong) or 'its devices'}")
    first = [left[name].pop(0) for name in order]
    second = [None if name in absent else left[name].pop(0) for name in order]
    return [first, second[::-1]]


def group(name, kind, device, rows):
    supply = "vdd" if kind == "pmos" else "vss"
    nets = {"outer": "vss", "inner": "vss"} if kind == "res" else {"s": supply, "d": supply, "g": supply}
    rows = [[Unit(device, nets, True)] + [unit or Unit(device, nets, True) for unit in row] + [Unit(device, nets, True)]
            for row in rows]
    return dict(name=name, kind=kind, device=device, rows=rows)


def mos_group(name, devices, key, nets, order, absent=()):
    kind, size = MOS[key]
    units = {part: mos_units(devices[key], nets[part], size["units"][part]) for part in size["units"]}
    return group(name, kind, devices[key], arrange(order, units, absent))


def res_group(name, devices, key, ends, pattern):
    size = RES[key]
    units = {part: chain_units(devices[key], *ends[part], f"xcci.{part}", size["series"][part])
             for part in size["series"]}
    return group(name, "res", devices[key], arrange(interleave(pattern, size["series"]), units))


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
    pairs = group("pairs", "nmos", devices["pair"], arrange([f"{x}{side}" for x in order for side in (1, 2)], units))

    # triode devices and R_p
    names = [f"{x}{side}" for x in order for side in (1, 2)]
    triode_units, rp_units = {}, {}
    for x in order:
        for side in (1, 2):
            triode_units[f"{x}{side}"] = mos_units(devices["triode"], {"d": f"x{x}.t{side}", "g": "vg", "s": "vag"},
                                                   TRIODE["units"])
            rp_units[f"{x}{side}"] = chain_units(devices["rp"], f"{x}{side}", f"x{x}.t{side}", f"x{x}.rp{side}",
                                                 RP["series"])
    triodes = group("triodes", "nmos", devices["triode"], arrange(names * (TRIODE["units"] // 2), triode_units))
    rp = group("rp", "res", devices["rp"], arrange(interleave(names, dict.fromkeys(names, RP["series"])), rp_units))

    # conveyor devices, as in cells/cci.sp
    nets = dict(
        kn1a=dict(d="xcci.kd", g="vag", s="xcci.kn1"), kn1b=dict(d="xcci.kn1", g="vag", s="vss"),
        mkd=dict(d="xcci.kd", g="xcci.kd", s="xcci.skd"), mk1=dict(d="sum", g="xcci.kd", s="xcci.sk1"),
        mk2=dict(d="diff", g="xcci.kd", s="xcci.sk2"), mkb=dict(d="xcci.vcas", g="xcci.kd", s="xcci.skb"),
        cgb=dict(d="xcci.vcas", g="xcci.vcas", s="xcci.rb"), cg1=dict(d="xcci.dn1", g="xcci.vcas", s="sum"),
        cg2=dict(d="xcci.dn2", g="xcci.vcas", s="diff"),
        m2=dict(d="xcci.dn2", g="xcci.dn2", s="xcci.s2"), m2c=dict(d="xcci.dn1", g="xcci.dn2", s="xcci.s2c"),
        zd=dict(d="ibias", g="ibias", s="xcci.zd"), z1=dict(d="xcci.dn1", g="ibias", s="xcci.zs1"),
        z2=dict(d="xcci.dn1", g="ibias", s="xcci.zs2"), z3=dict(d="xcci.dn1", g="ibias", s="xcci.zs3"),
        m1a=dict(d="xcci.dn1", g="xcci.dn1", s="xcci.s1a"), m1b=dict(d="xcci.dn1", g="xcci.dn1", s="xcci.s1b"),
        m3=dict(d="out", g="xcci.dn1", s="xcci.s3"))
    ends = dict(
        rkd=("vdd", "xcci.skd"), rk1=("vdd", "xcci.sk1"), rk2=("vdd", "xcci.sk2"), rkb=("vdd", "xcci.skb"),
        rb=("xcci.rb", "vss"), r2=("vdd", "xcci.s2"), r2c=("vdd", "xcci.s2c"),
        rzd=("xcci.zd", "vss"), rz1=("xcci.zs1", "vss"), rz2=("xcci.zs2", "vss"), rz3=("xcci.zs3", "vss"),
        r1a=("vdd", "xcci.s1a"), r1b=("vdd", "xcci.s1b"), r3=("vdd", "xcci.s3"))

    # standing-current sources: xmk1 against xmk2, xmkd and xmkb between them
    units = {"kn1": mos_units(devices["copy"], nets["kn1a"], COPY["units"])
             + mos_units(devices["copy"], nets["kn1b"], COPY["units"])}
    copy = group("copy", "nmos", devices["copy"], arrange(["kn1"], units))
    sources = mos_group("sources", devices, "source", nets,
                        ["mk1", "mk2", "mkd", "mk1", "mk2", "mkb", "mk1", "mk2"], absent=("mkb",))

    # common-gate inputs, symmetric about their bias device
    cascode = mos_group("cascode", devices, "cascode", nets, ["cg1", "cg2", "cgb", "cg2", "cg1"])

    # zero-level mirror
    zero = mos_group("zero", devices, "zero", nets, ["z1", "z2", "zd", "z3"])

    # A and B branch with xm3 between the diode units, C and D branch outside them
    branch = mos_group("branch", devices, "branch", nets, ["m2", "m1a", "m3", "m1b", "m2c"])

    # degeneration
    branch_r = res_group("branch_r", devices, "branch_r", ends, ["r2", "r1a", "r3", "r1b", "r2c"])
    zero_r = res_group("zero_r", devices, "zero_r", ends, ["rz1", "rz2", "rzd", "rz3"])
    source_r = res_group("source_r", devices, "source_r", ends, ["rk1", "rk2"])
    bias_r = res_group("bias_r", devices, "bias_r", ends, ["rkb", "rkd", "rkb"])
    cascode_r = res_group("cascode_r", devices, "cascode_r", ends, ["rb"])

    # The A and B and the C and D branches sit next to the common-gate drains, which keeps the
    # mirror nodes dn1 and dn2 short; the squarer drains sum and diff may run long.
    return [[pairs], [triodes, rp], [copy, sources], [zero, cascode, branch], [zero_r, branch_r],
            [bias_r, source_r, cascode_r]]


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
        # one supply jumper lands on the well tie of every PMOS group
        self.well_ties = [(b, g) for b, band in enumerate(self.bands) for g in band if g["kind"] == "pmos"]
        if not self.well_ties:
            raise SystemExit("the supply jumper has no PMOS group to land on")
        self.jumpers = {}
        taken = []

        def gap(net, other):
            return QUIET_GAP if net in QUIET or other in QUIET else JUMPER_GAP

        def reach(net):
            return max(self.channels[k].index for k in nets[net]) - min(self.channels[k].index for k in nets[net])

        for net in sorted(nets, key=lambda n: (-reach(n), n)):
            indices = [self.channels[k].index for k in nets[net]]
            xs = sorted(x for k in nets[net] for x in nets[net][k])
            width, low_x, high_x = TRACK, 1.0, self.width - 1.0
            if net == "vdd":
                indices += [self.stack.index(("tie", b)) for b, _ in self.well_ties]
                width = SUPPLY_JUMPER
                low_x = max(g["x"] for _, g in self.well_ties) + 1.0
                high_x = min(g["x1"] for _, g in self.well_ties) - 1.0
                target = (low_x + high_x) / 2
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
                if any(lo <= high and low <= hi and abs(x - px) < (width + pw) / 2 + gap(net, other)
                       for px, lo, hi, pw, other in taken):
                    continue
                break
            else:
                raise SystemExit(f"no free jumper column for {net}")
            taken.append((x, low, high, width, net))
            self.jumpers[net] = (x, width)

    def assign_tracks(self):
        for channel in self.channels.values():
            spans = {}
            for net, x in channel.pins:
                spans.setdefault(net, []).append(x)
            for net in spans:
                if net in self.jumpers:
                    spans[net].append(self.jumpers[net][0])
            ends = {net: (min(xs) - TRACK_END, max(max(xs) + TRACK_END, min(xs) - TRACK_END + 0.8))  # Metal2 area
                    for net, xs in spans.items()}
            busy = []

            def free(t, left, right):
                return t >= len(busy) or all(r + JUMPER_GAP <= left or right + JUMPER_GAP <= l for l, r in busy[t])

            def take(t, left, right):
                while len(busy) <= t:
                    busy.append([])
                busy[t].append((left, right))

            # A quiet net keeps the tracks on either side empty along its run, because side
            # coupling is most of a Metal2 track's capacitance.
            for net in sorted(ends, key=lambda n: (n not in QUIET, ends[n][0], n)):
                left, right = ends[net]
                t = 0
                if net in QUIET:
                    wide = (left - QUIET_GAP, right + QUIET_GAP)
                    while not all(free(k, *wide) for k in (t - 1, t, t + 1) if k >= 0):
                        t += 1
                    for k in (t - 1, t + 1):
                        if k >= 0:
                            take(k, *wide)
                else:
                    while not free(t, left, right):
                        t += 1
                take(t, left, right)
                channel.tracks[net] = t
                channel.spans[net] = (left, right)
            channel.count = max((t + 1 for t in channel.tracks.values()), default=0)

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

        # the supply jumper lands on each well tie through a Via1, Metal2 and Via2 stack
        x, width = self.jumpers["vdd"]
        for b, _ in self.well_ties:
            low, high = self.spans[self.stack.index(("tie", b))]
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
