.subckt trim_unit d g vss
xm1 d g s1 vss sg13_hv_nmos w=2u l=10u
xm2 s1 g s2 vss sg13_hv_nmos w=2u l=10u
xm3 s2 g s3 vss sg13_hv_nmos w=2u l=10u
xm4 s3 g vss vss sg13_hv_nmos w=2u l=10u
.ends trim_unit

.subckt trim_pstack d g vdd
xm1 d g s1 vdd sg13_hv_pmos w=4u l=10u
xm2 s1 g vdd vdd sg13_hv_pmos w=4u l=10u
.ends trim_pstack

.subckt trim vdd vss ibias out trim4 trim3 trim2 trim1 trim0

* COMPLEMENTS
xip4 t4b trim4 vdd vdd sg13_hv_pmos w=2u l=0.45u
xin4 t4b trim4 vss vss sg13_hv_nmos w=1u l=0.45u
xip3 t3b trim3 vdd vdd sg13_hv_pmos w=2u l=0.45u
xin3 t3b trim3 vss vss sg13_hv_nmos w=1u l=0.45u
xip2 t2b trim2 vdd vdd sg13_hv_pmos w=2u l=0.45u
xin2 t2b trim2 vss vss sg13_hv_nmos w=1u l=0.45u
xip1 t1b trim1 vdd vdd sg13_hv_pmos w=2u l=0.45u
xin1 t1b trim1 vss vss sg13_hv_nmos w=1u l=0.45u
xip0 t0b trim0 vdd vdd sg13_hv_pmos w=2u l=0.45u
xin0 t0b trim0 vss vss sg13_hv_nmos w=1u l=0.45u

* UNIT MIRROR
* Thirty 2/10 um fingers against units of four 2/10 um devices in series set the ratio 120 by
* geometry, about 10.4 nA a unit from the 1.25 uA reference share. The stacks keep every length
* within the kit's 10 um model range.
xmd ibias ibias vss vss sg13_hv_nmos w=60u l=10u ng=30
xmu0 u0 ibias vss trim_unit ; 80 um2 a unit, about 1.6 % current mismatch
xmu1a u1 ibias vss trim_unit
xmu1b u1 ibias vss trim_unit
xmu2a u2 ibias vss trim_unit
xmu2b u2 ibias vss trim_unit
xmu2c u2 ibias vss trim_unit
xmu2d u2 ibias vss trim_unit
xmu3a u3 ibias vss trim_unit
xmu3b u3 ibias vss trim_unit
xmu3c u3 ibias vss trim_unit
xmu3d u3 ibias vss trim_unit
xmu3e u3 ibias vss trim_unit
xmu3f u3 ibias vss trim_unit
xmu3g u3 ibias vss trim_unit
xmu3h u3 ibias vss trim_unit

* MAGNITUDE SWITCHES
* A group that is off draws its current from vdd instead, so every unit keeps conducting and a
* code change only moves current between mag and vdd.
xsw0 u0 trim0 mag vss sg13_hv_nmos w=1u l=1u
xsd0 u0 t0b vdd vss sg13_hv_nmos w=1u l=1u
xsw1 u1 trim1 mag vss sg13_hv_nmos w=1u l=1u
xsd1 u1 t1b vdd vss sg13_hv_nmos w=1u l=1u
xsw2 u2 trim2 mag vss sg13_hv_nmos w=1u l=1u
xsd2 u2 t2b vdd vss sg13_hv_nmos w=1u l=1u
xsw3 u3 trim3 mag vss sg13_hv_nmos w=1u l=1u
xsd3 u3 t3b vdd vss sg13_hv_nmos w=1u l=1u

* DIRECTION
* trim4 high sinks the magnitude from the output, so vout falls; low turns it round in a PMOS
* mirror, so vout rises. With no magnitude bit set neither path carries current.
xsn mag trim4 out vss sg13_hv_nmos w=1u l=1u
xsp mag t4b pd vss sg13_hv_nmos w=1u l=1u
xmpd pd pd vdd trim_pstack ; up to 160 nA, 80 um2 for a 0.5 % mirror match
xmpo out pd vdd trim_pstack

.ends trim
