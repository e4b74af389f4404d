pilwatt psrr: output ripple from a 100 mV peak-to-peak sine on the supply, both inputs at full scale
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000
.csparam supply = {vdd}

* SUPPLY AND REFERENCE
* The sine starts at zero phase on the supply's own DC value, so the operating point is the
* quiet channel's and the ripple starts without a step.
vdd vdd 0 dc {vdd} sin({vdd} 0.05 20k)
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
vx sx 0 0.5
vy sy 0 0.5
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
save v(vdd) v(vout) v(xdut.vg) v(xdut.x1.xref.vr)

* 20 KHZ
* The filter's own transient is gone after two periods; the post script reads the last two.
* A 0.1 us step limit runs fastest: at 0.5 us the steps are rejected so often that the run
* takes six times as long.
tran 0.1u 200u 0 0.1u
let iref = v(xdut.x1.xref.vr) / 120k
wrdata psrr_20k.dat v(vdd) v(vout) v(xdut.vg) iref

* 1 MHZ
* A new operating point starts this run; the last four of six periods are read.
alter @vdd[sin] = [ $&supply 0.05 1e6 ]
tran 20n 6u 0 20n
let iref = v(xdut.x1.xref.vr) / 120k
wrdata psrr_1m.dat v(vdd) v(vout) v(xdut.vg) iref
.endc
.end
