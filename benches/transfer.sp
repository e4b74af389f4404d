pilwatt transfer: DC grid of both inputs over +-0.5 V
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
* One sweep index walks the 9 x 9 grid row by row, turning at each row end, so every step
* moves one input by 0.125 V; a jump across the grid loses the operating point at the cold corner.
* Each pin carries half the differential voltage about the common mode, through 2 kOhm.
vindex index 0 0
exs sx 0 table {v(index)} = (0, -0.5) (8, 0.5) (9, 0.5) (17, -0.5) (18, -0.5) (26, 0.5) (27, 0.5)
+ (35, -0.5) (36, -0.5) (44, 0.5) (45, 0.5) (53, -0.5) (54, -0.5) (62, 0.5) (63, 0.5) (71, -0.5) (72, -0.5) (80, 0.5)
eys sy 0 table {v(index)} = (0, -0.5) (8, -0.5) (9, -0.375) (17, -0.375) (18, -0.25) (26, -0.25) (27, -0.125)
+ (35, -0.125) (36, 0) (44, 0) (45, 0.125) (53, 0.125) (54, 0.25) (62, 0.25) (63, 0.375) (71, 0.375) (72, 0.5) (80, 0.5)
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
* gmin stepping, then source stepping, then a pseudo-transient. Its sources are not ramped,
* because a 1 ms ramp stalled at ff, -40 C (doc/notes/extracted-float-nets.md).
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save v(vxp) v(vxn) v(vyp) v(vyn) v(vout) v(xdut.vg) v(xdut.vt) v(xdut.x1.xref.vr)
dc vindex 0 80 1
let vxd = v(vxp) - v(vxn)
let vyd = v(vyp) - v(vyn)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata transfer.dat vxd vyd v(vout) v(xdut.vg) v(xdut.vt) iref
.endc
.end
