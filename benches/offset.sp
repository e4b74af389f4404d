pilwatt offset: output with both inputs at zero
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
* a tighter truncation bound keeps the power-up transient stepping near the reference input
.option method=gear reltol=1e-4 itl1=1000 trtol=1

* SUPPLY AND REFERENCE
* The channel powers up from zero with a 10 us ramp, so no operating point has to be found
vdd vdd 0 pwl(0 0 10u {vdd})
vbg bandgap 0 pwl(0 0 10u 1.2)
rbg bandgap vref 1k

* INPUTS
vcm cm 0 1.2
rxp cm vxp 2k
rxn cm vxn 2k
ryp cm vyp 2k
ryn cm vyn 2k

* CHANNEL AND LOAD
xdut vdd 0 vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt
cload vout 0 10p
rload vout 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vg) v(xdut.x1.xref.vr)
tran 1u 800u 0 2u uic
let iref = v(xdut.x1.xref.vr) / 120k
wrdata offset.dat v(vout) v(xdut.vg) iref
.endc
.end
