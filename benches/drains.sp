pilwatt drains: replica and core drain voltages with both inputs at zero
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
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
* OPERATING POINT
* gmin stepping, then source stepping, then a pseudo-transient with the sources on from its
* start; op_method names the one that found the point (doc/notes/operating-points.md)
optran 1 1 1 0.5u 3m 0
op

* conveyor inputs of the core, replica pair drains, the servo's drain level and the error node
let core_sum_v = v(xdut.x1.xcore.sum)
let core_diff_v = v(xdut.x1.xcore.diff)
let r1_drain_v = v(xdut.x1.xrep.d1)
let r0_drain_v = v(xdut.x1.xrep.d0)
let level_v = v(xdut.x1.xsrv.level)
let r1_offset_mv = 1000 * (r1_drain_v - core_sum_v)
let r0_offset_mv = 1000 * (r0_drain_v - core_sum_v)
let error_node_v = v(xdut.x1.ps1)
print core_sum_v core_diff_v r1_drain_v r0_drain_v level_v error_node_v r1_offset_mv r0_offset_mv

* servo state and the pull sink's headroom
let vg_v = v(xdut.vg)
let vag_v = v(xdut.x1.vag)
let pull_node_v = v(xdut.x1.xrep.test2)
let sink_degeneration_v = v(xdut.x1.xrep.nts1)
let sink_vdsat_v = @n.xdut.x1.xrep.xnt1.nsg13_hv_nmos[vdss]
let target_ua = 1e6 * @n.xdut.x1.xrep.xps.nsg13_hv_pmos[ids]
print vg_v vag_v pull_node_v sink_degeneration_v sink_vdsat_v target_ua
.endc
.end
