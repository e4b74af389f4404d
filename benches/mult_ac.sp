pilwatt mult_ac: product current from either input, the other at full-scale DC
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000 keepopinfo
* input common mode, swept by the crossing runs
.param vcm=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
vx sx 0 dc 0 ac 1
vy sy 0 dc 0.5 ac 0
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
* the product current is read between the core output and the vt node, with R_T, C_T
* and the filter input in place
xdut vdd 0 vxp vxn vyp vyn vref vout servo_tie servo_tie iref_tie iref_tie bota_tie bota_tie vout product vt 0 0 0 0 0 pilwatt_open
vprobe product vt 0
cload vout 0 10p
rload vout 0 1meg

.control
* OPERATING POINT
* gmin stepping, then source stepping, then a pseudo-transient with the sources on from its
* start; op_method names the one that found the point (doc/notes/operating-points.md)
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save vprobe#branch v(xdut.xref.vr) v(servo_tie)
ac dec 20 10k 500meg
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata mult_ac_x.dat i_re i_im
setplot op1
let iref = v(xdut.xref.vr) / 120k
let vg = v(servo_tie)
wrdata mult_ac_x_state.dat iref vg
alter vx dc = 0.5
alter vx acmag = 0
alter vy dc = 0
alter vy acmag = 1
ac dec 20 10k 500meg
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata mult_ac_y.dat i_re i_im
setplot op2
let iref = v(xdut.xref.vr) / 120k
let vg = v(servo_tie)
wrdata mult_ac_y_state.dat iref vg
.endc
.end
