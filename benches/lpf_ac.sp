pilwatt lpf_ac: whole channel from vx to vout, vy at full-scale DC
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000 keepopinfo

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
vx sx 0 dc 0 ac 1
vy sy 0 dc 0.5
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
save v(vout) v(xdut.x1.xref.vr) v(xdut.vg)
ac dec 40 10 10meg
let v_re = real(v(vout))
let v_im = imag(v(vout))
wrdata lpf_ac.dat v_re v_im
setplot op1
let iref = v(xdut.x1.xref.vr) / 120k
let vg = v(xdut.vg)
wrdata lpf_ac_state.dat iref vg
.endc
.end
