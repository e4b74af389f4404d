pilwatt supply: supply current with the inputs at zero and at full scale
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
vx sx 0 0
vy sy 0 0
vcm cm 0 1.2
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
* gmin stepping, then source stepping, then a pseudo-transient with the sources on from its
* start; op_method names the one that found the point (doc/notes/operating-points.md)
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save vdd#branch v(xdut.vg) v(xdut.x1.xref.vr)
tran 0.5u 60u
let idd = -i(vdd)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata supply_zero.dat idd v(xdut.vg) iref
alter vx dc = 0.5
alter vy dc = 0.5
tran 0.5u 60u
let idd = -i(vdd)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata supply_full.dat idd v(xdut.vg) iref
.endc
.end
