pilwatt transfer_fine: DC grid of both inputs over +-0.5 V, 41 x 41 points
* typed out by tools/transfer_fine_bench.py
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000
.param vcm=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
* As in benches/transfer.sp, one sweep index walks the grid row by row and turns at each row end,
* so every step moves one input by 25 mV. The walk is a B-source pwl function, because an
* E-source table rounds off its break points: it moves every row end off the grid and the first
* and last point by 25 mV.
vindex index 0 0
bxs sx 0 v = pwl(v(index), 0, -0.5, 40, 0.5, 41, 0.5, 81, -0.5,
+ 82, -0.5, 122, 0.5, 123, 0.5, 163, -0.5,
+ 164, -0.5, 204, 0.5, 205, 0.5, 245, -0.5,
+ 246, -0.5, 286, 0.5, 287, 0.5, 327, -0.5,
+ 328, -0.5, 368, 0.5, 369, 0.5, 409, -0.5,
+ 410, -0.5, 450, 0.5, 451, 0.5, 491, -0.5,
+ 492, -0.5, 532, 0.5, 533, 0.5, 573, -0.5,
+ 574, -0.5, 614, 0.5, 615, 0.5, 655, -0.5,
+ 656, -0.5, 696, 0.5, 697, 0.5, 737, -0.5,
+ 738, -0.5, 778, 0.5, 779, 0.5, 819, -0.5,
+ 820, -0.5, 860, 0.5, 861, 0.5, 901, -0.5,
+ 902, -0.5, 942, 0.5, 943, 0.5, 983, -0.5,
+ 984, -0.5, 1024, 0.5, 1025, 0.5, 1065, -0.5,
+ 1066, -0.5, 1106, 0.5, 1107, 0.5, 1147, -0.5,
+ 1148, -0.5, 1188, 0.5, 1189, 0.5, 1229, -0.5,
+ 1230, -0.5, 1270, 0.5, 1271, 0.5, 1311, -0.5,
+ 1312, -0.5, 1352, 0.5, 1353, 0.5, 1393, -0.5,
+ 1394, -0.5, 1434, 0.5, 1435, 0.5, 1475, -0.5,
+ 1476, -0.5, 1516, 0.5, 1517, 0.5, 1557, -0.5,
+ 1558, -0.5, 1598, 0.5, 1599, 0.5, 1639, -0.5,
+ 1640, -0.5, 1680, 0.5)
bys sy 0 v = pwl(v(index), 0, -0.5, 40, -0.5, 41, -0.475, 81, -0.475,
+ 82, -0.45, 122, -0.45, 123, -0.425, 163, -0.425,
+ 164, -0.4, 204, -0.4, 205, -0.375, 245, -0.375,
+ 246, -0.35, 286, -0.35, 287, -0.325, 327, -0.325,
+ 328, -0.3, 368, -0.3, 369, -0.275, 409, -0.275,
+ 410, -0.25, 450, -0.25, 451, -0.225, 491, -0.225,
+ 492, -0.2, 532, -0.2, 533, -0.175, 573, -0.175,
+ 574, -0.15, 614, -0.15, 615, -0.125, 655, -0.125,
+ 656, -0.1, 696, -0.1, 697, -0.075, 737, -0.075,
+ 738, -0.05, 778, -0.05, 779, -0.025, 819, -0.025,
+ 820, 0, 860, 0, 861, 0.025, 901, 0.025,
+ 902, 0.05, 942, 0.05, 943, 0.075, 983, 0.075,
+ 984, 0.1, 1024, 0.1, 1025, 0.125, 1065, 0.125,
+ 1066, 0.15, 1106, 0.15, 1107, 0.175, 1147, 0.175,
+ 1148, 0.2, 1188, 0.2, 1189, 0.225, 1229, 0.225,
+ 1230, 0.25, 1270, 0.25, 1271, 0.275, 1311, 0.275,
+ 1312, 0.3, 1352, 0.3, 1353, 0.325, 1393, 0.325,
+ 1394, 0.35, 1434, 0.35, 1435, 0.375, 1475, 0.375,
+ 1476, 0.4, 1516, 0.4, 1517, 0.425, 1557, 0.425,
+ 1558, 0.45, 1598, 0.45, 1599, 0.475, 1639, 0.475,
+ 1640, 0.5, 1680, 0.5)
vcm cm 0 {vcm}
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
dc vindex 0 1680 1
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata transfer_fine.dat vxd vyd v(vout) v(xdut.vg) v(xdut.vt) iref
.endc
.end
