pilwatt common_mode: operating points with the two inputs at opposite ends of their common-mode range
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
* each input has its own common mode
vx sx 0 0
vy sy 0 0
vcmx cmx 0 1.2
vcmy cmy 0 1.2
exp xp cmx sx 0 0.5
exn xn cmx sx 0 -0.5
eyp yp cmy sy 0 0.5
eyn yn cmy sy 0 -0.5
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
* gmin stepping, then source stepping, then a pseudo-transient with the sources on from its
* start; op_method names the one that found the point (doc/notes/operating-points.md)
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save v(vxp) v(vxn) v(vyp) v(vyn) v(vout) v(xdut.vg) v(xdut.x1.xref.vr)

* WALK
* Each point is reached by alter from the one before. The third, X at 1.4 V and Y at 1.0 V with
* Vx = +0.5 V and Vy = -0.5 V, found no operating point at slow by gmin or source stepping.
op
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata common_mode_1.dat vxd vyd v(vout) v(xdut.vg) iref
alter vcmx dc = 1.4
alter vcmy dc = 1.0
op
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata common_mode_2.dat vxd vyd v(vout) v(xdut.vg) iref
alter vx dc = 0.5
alter vy dc = -0.5
op
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata common_mode_3.dat vxd vyd v(vout) v(xdut.vg) iref
alter vcmx dc = 1.0
alter vcmy dc = 1.4
alter vx dc = -0.5
alter vy dc = 0.5
op
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata common_mode_4.dat vxd vyd v(vout) v(xdut.vg) iref
alter vx dc = 0.5
op
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata common_mode_5.dat vxd vyd v(vout) v(xdut.vg) iref
.endc
.end
