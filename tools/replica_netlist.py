#!/usr/bin/env python3
"""Type out cells/replica.sp, the servo's replica squarers built from the core squarer's own units."""

import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parents[1] / "cells" / "replica.sp"

# CORE UNITS
# The sizes of one side of the core squarer in cells/squarer.sp. When the core changes, these
# follow it and the script is run again (make replica).
PAIR_UNIT = (8, 8)       # M1, M2 unit w, l in um
PAIR_SERIES = 2          # units in series in one core side, W/L 8/16 = 0.5
STRIP_UNIT = (1, 23)     # R_p strip w, l in um
STRIP_SERIES = 2         # strips in series in one core arm, 46 squares
TRIODE_UNIT = (3, 4)     # M3, M4 unit w, l in um
TRIODE_PARALLEL = 2      # units in parallel in one core device, W/L 6/4 = 1.5

# Each replica part is SCALE strings of SCALE times the core's series count, so W/L and the
# square count stay the core's and the area grows SCALE**2 times.
SCALE = 3

# PMOS diode unit of the drain level; the S0 mirror follows it.
LEVEL_UNIT = (8, 2)        # PMOS w, l in um
LEVEL_STRIP = (1, 115)     # rppd w, l in um, 30 kOhm


def um(value):
    return f"{value:g}u"


def string(prefix, drain, gate, source, unit, count, kind="sg13_hv_nmos", note=""):
    """Devices in series from drain to source, each of one unit."""
    lines = []
    nodes = [drain] + [f"{prefix}_{index}" for index in range(1, count)] + [source]
    for index in range(count):
        line = f"x{prefix}{index + 1} {nodes[index]} {gate} {nodes[index + 1]} vss {kind} w={um(unit[0])} l={um(unit[1])}"
        if index == 0 and note:
            line += f" ; {note}"
        lines.append(line)
    return lines


def array(prefix, drain, gate, source, unit, series, note, parallel=1):
    """SCALE x parallel strings of SCALE x series units."""
    lines = []
    for number in range(SCALE * parallel):
        label = f"{prefix}{chr(ord('a') + number)}"
        lines += string(label, drain, gate, source, unit, SCALE * series, note=note if number == 0 else "")
    return lines


def resistor_array(prefix, plus, minus, unit, note, series=1):
    """SCALE parallel strings of SCALE x series strips."""
    lines = []
    count = SCALE * series
    for number in range(SCALE):
        nodes = [plus] + [f"{prefix}{chr(ord('a') + number)}_{index}" for index in range(1, count)] + [minus]
        for index in range(count):
            line = f"x{prefix}{chr(ord('a') + number)}{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd w={um(unit[0])} l={um(unit[1])}"
            if number == 0 and index == 0:
                line += f" ; {note}"
            lines.append(line)
    return lines


def segments(prefix, plus, minus, width, length, count, note=""):
    """One rppd resistor as count equal strips in series."""
    nodes = [plus] + [f"{prefix}_{index}" for index in range(1, count)] + [minus]
    lines = []
    for index in range(count):
        line = f"x{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd w={um(width)} l={um(length / count)}"
        if index == 0 and note:
            line += f" ; {note}"
        lines.append(line)
    return lines


def netlist():
    pair_wl = f"W/L {SCALE} x {PAIR_UNIT[0]:g}/{SCALE * PAIR_SERIES * PAIR_UNIT[1]:g} = {PAIR_UNIT[0] / (PAIR_SERIES * PAIR_UNIT[1]):g} as the core side"
    triode_wl = (f"W/L {SCALE * TRIODE_PARALLEL} x {TRIODE_UNIT[0]:g}/{SCALE * TRIODE_UNIT[1]:g}"
                 f" = {TRIODE_PARALLEL * TRIODE_UNIT[0] / TRIODE_UNIT[1]:g} as the core's device")
    strip_note = f"{STRIP_SERIES * STRIP_UNIT[1] / STRIP_UNIT[0]:g} squares as the core's arm"
    area = SCALE ** 2
    out = [".subckt replica vdd vss vg vag ibias ps1 ps0", ""]

    out += [
        "* NMOS LINE",
        "* Every NMOS unit is 120/10 um over 60 kOhm at 5 uA (gm/ID 15, L 10 um, gmid nmos_tt), area for",
        "* matching. The pull units work into the R1 input that falls, which sits lowest at ff and 125 C, so",
        "* 0.3 V of degeneration, 0.17 V of vdsat at 125 C (gmid nmos_ff) and 50 mV stay below 0.575 V.",
        "xnd ibias ibias nds vss sg13_hv_nmos w=120u l=10u ng=6 ; ibias diode",
        *segments("rnd", "nds", "vss", 2.5, 576, 3, "60 kOhm, area for matching"),
        "xnc bank ibias ncs vss sg13_hv_nmos w=120u l=10u ng=6 ; copy into the PMOS bank",
        *segments("rnc", "ncs", "vss", 2.5, 576, 3),
        "",
        "* TEST CURRENT SINK",
        "* two units, I_T = 10 uA out of the R1 input that falls",
        "xnt1 test2 ibias nts1 vss sg13_hv_nmos w=120u l=10u ng=6",
        *segments("rnt1", "nts1", "vss", 2.5, 576, 3),
        "xnt2 test2 ibias nts2 vss sg13_hv_nmos w=120u l=10u ng=6",
        *segments("rnt2", "nts2", "vss", 2.5, 576, 3),
        "",
        "* PMOS BANK",
        "* Every PMOS unit is 32/4 um over 160 kOhm at 5 uA (gm/ID 8.5, L 4 um, gmid pmos_tt). The 0.8 V of",
        "* degeneration carries the matching, so the rppd strips hold the area.",
        "xpd bank bank pds vdd sg13_hv_pmos w=32u l=4u ; bank diode",
        *segments("rpd", "vdd", "pds", 1.5, 922.5, 3, "160 kOhm"),
        "",
        "* TEST CURRENT SOURCE",
        "* two units push I_T = 10 uA into the R1 input that rises",
        "xpt1 test1 bank pts1 vdd sg13_hv_pmos w=32u l=4u",
        *segments("rpt1", "vdd", "pts1", 1.5, 922.5, 3),
        "xpt2 test1 bank pts2 vdd sg13_hv_pmos w=32u l=4u",
        *segments("rpt2", "vdd", "pts2", 1.5, 922.5, 3),
        "",
        "* TARGET CURRENT",
        "* I_S into the error node, a bank unit scaled by 0.6 in width and by 1/0.6 in resistance,",
        "* centred on the fitted gain at tt",
        "xps ps1 bank pss vdd sg13_hv_pmos w=19.2u l=4u ; 3 uA at the unit's current density",
        *segments("rps", "vdd", "pss", 1.15, 1183, 4, "268 kOhm, area for matching"),
        "",
    ]

    out += [
        "* R1 SQUARING PAIR",
        f"* Each side is {SCALE} strings of {SCALE * PAIR_SERIES} of the core's {PAIR_UNIT[0]:g}/{PAIR_UNIT[1]:g} um units in series,",
        f"* at the core's W/L and {area} times its area. The nodes are DC, so the area costs no bandwidth.",
        *array("m1", "d1", "test1", "vss", PAIR_UNIT, PAIR_SERIES, pair_wl),
        *array("m2", "d1", "test2", "vss", PAIR_UNIT, PAIR_SERIES, pair_wl),
        "",
        "* R1 INPUT RESISTORS",
        f"* {SCALE} strings of {SCALE * STRIP_SERIES} of the core's {STRIP_UNIT[0]:g}/{STRIP_UNIT[1]:g} um strips, at its square count and {area} times",
        "* its area, so the heads and their share of R are the core's",
        *resistor_array("rp1", "test1", "t1", STRIP_UNIT, strip_note, STRIP_SERIES),
        *resistor_array("rp2", "test2", "t2", STRIP_UNIT, strip_note, STRIP_SERIES),
        "",
        "* R1 TRIODE PART",
        f"* {SCALE * TRIODE_PARALLEL} strings of {SCALE} of the core's {TRIODE_UNIT[0]:g}/{TRIODE_UNIT[1]:g} um units, at its W/L and {area} times its area",
        *array("m3", "t1", "vg", "vag", TRIODE_UNIT, 1, triode_wl, TRIODE_PARALLEL),
        *array("m4", "t2", "vg", "vag", TRIODE_UNIT, 1, triode_wl, TRIODE_PARALLEL),
        "",
        "* R0 SQUARING PAIR",
        "* The same devices as R1. R0's inputs carry no current, so a core squarer's nodes at zero input",
        "* sit exactly at vag; R0's gates are tied there, which also keeps S0 defined while the triode",
        "* devices are off.",
        *array("z1", "d0", "vag", "vss", PAIR_UNIT, PAIR_SERIES, pair_wl),
        *array("z2", "d0", "vag", "vss", PAIR_UNIT, PAIR_SERIES, pair_wl),
        "",
        "* COMMON-GATE DRAINS",
        "* The pairs end in common-gate devices at the density of the conveyor's inputs, on a copy of the",
        "* conveyor's vcas branch, so replica and core drains sit at one voltage (about 1 V) while ps1 and",
        "* ps0 stay at the drain level for the OTA's NMOS pair.",
        "xkn1a kd vag kn1 vss sg13_hv_nmos w=8u l=8u ; one squarer side, as the conveyor's",
        "xkn1b kn1 vag vss vss sg13_hv_nmos w=8u l=8u",
        "xrkd vdd skd vss rppd w=1u l=531u",
        "xmkd kd kd skd vdd sg13_hv_pmos w=20u l=8u",
        "xrkb vdd skb vss rppd w=1u l=1062u",
        "xmkb vcas kd skb vdd sg13_hv_pmos w=10u l=8u",
        "xcgb vcas vcas rb vss sg13_hv_nmos w=10u l=1u",
        "xrb rb vss vss rppd w=0.5u l=885u",
        "xcg1 ps1 vcas d1 vss sg13_hv_nmos w=54u l=1u ; S0 + I_S, 11.7 uA, at the conveyor's 4.35 uA per 20 um",
        "xcg0 ps0 vcas d0 vss sg13_hv_nmos w=40u l=1u ; S0, 8.7 uA",
        "",
    ]

    out += [
        "* DRAIN LOADS",
        "* One PMOS mirror: its diode carries S0 only, and its copy returns S0 into ps1, where I_S joins it.",
        f"* The diode repeats the drain-level unit of the servo ({LEVEL_UNIT[0]:g}/{LEVEL_UNIT[1]:g} um over {LEVEL_STRIP[1] / LEVEL_STRIP[0]:g} squares of rppd, at one",
        f"* squarer's standing current) at W/L {LEVEL_UNIT[0] / LEVEL_UNIT[1]:g} and its square count, with 1024 um2 of gate and",
        f"* {SCALE ** 2 * LEVEL_STRIP[0] * LEVEL_STRIP[1]:g} um2 of rppd a side, so ps0 sits at the servo's drain level.",
        *resistor_array("rd0", "vdd", "sd0", LEVEL_STRIP, "30 kOhm as the drain-level unit's strip"),
        "xmd0a md0 ps0 sd0 vdd sg13_hv_pmos w=70u l=8u ng=8 ; W/L 70/16 = 4.4 with xmd0b",
        "xmd0b ps0 ps0 md0 vdd sg13_hv_pmos w=70u l=8u ng=8",
        *resistor_array("rd1", "vdd", "sd1", LEVEL_STRIP, "30 kOhm as the drain-level unit's strip"),
        "xmd1a md1 ps0 sd1 vdd sg13_hv_pmos w=70u l=8u ng=8",
        "xmd1b ps1 ps0 md1 vdd sg13_hv_pmos w=70u l=8u ng=8",
        "",
        ".ends replica",
    ]
    return "* typed out by tools/replica_netlist.py\n" + "\n".join(out) + "\n"


def main(argv):
    if len(argv) > 1:
        print("usage: replica_netlist.py", file=sys.stderr)
        return 2
    OUTPUT.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
