pilwatt startup: supply ramp of 10 us with both inputs at full scale
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
* a tighter truncation bound keeps the power-up transient stepping where the reference input drives a stalled start-up
.option method=gear reltol=1e-4 itl1=1000 trtol=1

* SUPPLY AND REFERENCE
* the reference input rises with the supply
vdd vdd 0 pwl(0 0 10u {vdd})
vbg bandgap 0 pwl(0 0 10u 1.2)
rbg bandgap vref 1k

* INPUTS
* +0.5 V on both inputs about the 1.2 V common mode
vxp0 xp 0 1.45
vxn0 xn 0 0.95
vyp0 yp 0 1.45
vyn0 yn 0 0.95
rxp xp vxp 2k
rxn xn vxn 2k
ryp yp vyp 2k
ryn yn vyn 2k

* CHANNEL AND LOAD
xdut vdd 0 vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt
cload vout 0 10p
rload vout 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vg) v(xdut.x1.xref.vr)
tran 1u 3m 0 2u uic
let iref = v(xdut.x1.xref.vr) / 120k
wrdata startup.dat v(vout) v(xdut.vg) iref
.endc
.end
