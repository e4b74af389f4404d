pilwatt supply_blocks: supply current of every block after power-up, inputs at zero and at full scale
.include benches/pilwatt_supplies.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000 trtol=1

* SUPPLY AND REFERENCE
* The channel powers up from zero with a 10 us ramp, so every current is read from a settled
* transient and none from an operating point that could sit in a wrong state.
vdd vdd 0 pwl(0 0 10u {vdd})
vbg bandgap 0 pwl(0 0 10u 1.2)
rbg bandgap vref 1k

* BLOCK SUPPLY PINS
vsup_reference vdd vdd_reference 0
vsup_bota_x vdd vdd_bota_x 0
vsup_bota_y vdd vdd_bota_y 0
vsup_core vdd vdd_core 0
vsup_replica vdd vdd_replica 0
vsup_servo vdd vdd_servo 0
vsup_trim vdd vdd_trim 0
vsup_filter vdd vdd_filter 0
vsup_buffer vdd vdd_buffer 0

* INPUTS
* zero until 600 us, then both inputs step to full scale in 10 us
vx sx 0 pwl(0 0 600u 0 610u 0.5)
vy sy 0 pwl(0 0 600u 0 610u 0.5)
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
xdut vdd_reference vdd_bota_x vdd_bota_y vdd_core vdd_replica vdd_servo vdd_trim vdd_filter vdd_buffer 0
+ vxp vxn vyp vyn vref vout 0 0 0 0 0 pilwatt_supplies
cload vout 0 10p
rload vout 0 1meg

.control
optran 1 1 1 0.5u 3m 0
set wr_singlescale
set wr_vecnames
save v(sx) vdd#branch vsup_reference#branch vsup_bota_x#branch vsup_bota_y#branch vsup_core#branch vsup_replica#branch vsup_servo#branch vsup_trim#branch vsup_filter#branch vsup_buffer#branch v(xdut.vg) v(xdut.x1.xref.vr)
tran 1u 1000u 0 2u uic
let idd = -i(vdd)
let iref = v(xdut.x1.xref.vr) / 120k
wrdata supply_blocks.dat v(sx) idd i(vsup_reference) i(vsup_bota_x) i(vsup_bota_y) i(vsup_core) i(vsup_replica) i(vsup_servo) i(vsup_trim) i(vsup_filter) i(vsup_buffer) v(xdut.vg) iref
.endc
.end
