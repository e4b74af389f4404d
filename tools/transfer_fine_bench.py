#!/usr/bin/env python3
"""Type out benches/transfer_fine.sp, the transfer bench on a 41 x 41 grid of both inputs."""

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "benches" / "transfer_fine.sp"

POINTS = 41           # per input, 25 mV apart over +-0.5 V
FULL_SCALE = 0.5


def level(index):
    return -FULL_SCALE + 2 * FULL_SCALE * index / (POINTS - 1)


def pwl(name, node, pairs):
    """A B source holding a pwl function of the sweep index, four points a line."""
    items = [f"{index}, {value:g}" for index, value in pairs]
    lines = [f"b{name} {node} 0 v = pwl(v(index), " + ", ".join(items[:4]) + ","]
    lines += ["+ " + ", ".join(items[start:start + 4]) + "," for start in range(4, len(items), 4)]
    lines[-1] = lines[-1][:-1] + ")"
    return "\n".join(lines)


def sources():
    # Row r holds vy at its level while vx runs across, one way on even rows and back on odd ones.
    x, y = [], []
    for row in range(POINTS):
        first, last = row * POINTS, row * POINTS + POINTS - 1
        low, high = level(0), level(POINTS - 1)
        x += [(first, low), (last, high)] if row % 2 == 0 else [(first, high), (last, low)]
        y += [(first, level(row)), (last, level(row))]
    return pwl("xs", "sx", x) + "\n" + pwl("ys", "sy", y)


def deck():
    last = POINTS * POINTS - 1
    step_mv = 1e3 * 2 * FULL_SCALE / (POINTS - 1)
    return f"""pilwatt transfer_fine: DC grid of both inputs over +-0.5 V, {POINTS} x {POINTS} points
* typed out by tools/transfer_fine_bench.py
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000
.param vcm=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
* As in benches/transfer.sp, one sweep index walks the grid row by row and turns at each row end,
* so every step moves one input by {step_mv:g} mV. The walk is a B-source pwl function, because an
* E-source table rounds off its break points: it moves every row end off the grid and the first
* and last point by 25 mV.
vindex index 0 0
{sources()}
vcm cm 0 {{vcm}}
exp xp cm sx 0 0.5
exn xn cm sx 0 -0.5
eyp yp cm sy 0 0.5
eyn yn cm sy 0 -0.5
rxp xp vxp 2k
rxn xn vxn 2k
ryp yp vyp 2k
ryn yn vyn 2k

* CHANNEL AND LOAD
xdut vdd 0 vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt
cload vout 0 10p
rload vout 0 1meg

.control
* OPERATING POINT
* Newton, then gmin and source stepping. The pseudo-transient behind them is cut to 10 us, far
* short of the channel's settling time, so it is no fallback.
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save v(vxp) v(vxn) v(vyp) v(vyn) v(vout) v(xdut.vg) v(xdut.vt) v(xdut.x1.xref.vr)
dc vindex 0 {last} 1
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata transfer_fine.dat vxd vyd v(vout) v(xdut.vg) v(xdut.vt) iref
.endc
.end
"""


def main(argv):
    if len(argv) > 1:
        print("usage: transfer_fine_bench.py", file=sys.stderr)
        return 2
    DECK.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
