pilwatt power: 1 MHz triangular current times a rippled rail
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
* vy is a triangle from 0.05 to 0.45 V, vx is 0.4 V with a +-0.05 V ripple in phase with it
* A pulse with no flat top keeps its level to the period end in ngspice, so repeating PWL sources
* draw the triangles. They start at their mean, so the operating point is near the final average
* and 150 us settle the filter.
vxp0 xp 0 pwl(0 1.4 0.25u 1.425 0.75u 1.375 1u 1.4) r=0
vxn0 xn 0 pwl(0 1.0 0.25u 0.975 0.75u 1.025 1u 1.0) r=0
vyp0 yp 0 pwl(0 1.325 0.25u 1.425 0.75u 1.225 1u 1.325) r=0
vyn0 yn 0 pwl(0 1.075 0.25u 0.975 0.75u 1.175 1u 1.075) r=0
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
save v(vout) v(vxp) v(vxn) v(vyp) v(vyn) v(xdut.vg) v(xdut.x1.xref.vr)
tran 10n 150u 0 10n
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata power.dat v(vout) vxd vyd v(xdut.vg) iref
.endc
.end
