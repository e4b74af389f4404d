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
* Sixteen 1/10 um fingers against 1/75 um units set the ratio 120 by geometry, about 10.4 nA a
* unit from the 1.25 uA reference share; both sides run at the same inversion level.
xmd ibias ibias vss vss sg13_hv_nmos w=16u l=10u ng=16
xmu0 u0 ibias vss vss sg13_hv_nmos w=1u l=75u ; 75 um2 a unit, about 1.6 % current mismatch
xmu1a u1 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu1b u1 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu2a u2 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu2b u2 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu2c u2 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu2d u2 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3a u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3b u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3c u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3d u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3e u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3f u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3g u3 ibias vss vss sg13_hv_nmos w=1u l=75u
xmu3h u3 ibias vss vss sg13_hv_nmos w=1u l=75u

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
xmpd pd pd vdd vdd sg13_hv_pmos w=4u l=20u ; up to 150 nA, 80 um2 for a 0.5 % mirror match
xmpo out pd vdd vdd sg13_hv_pmos w=4u l=20u

.ends trim
