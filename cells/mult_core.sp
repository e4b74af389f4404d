.subckt mult_core vdd vss a1 a2 b1 b2 c1 c2 d1 d2 vg vag ibias out

* QUARTER-SQUARE CELLS
* A and B take +-(Ix + Iy) and feed in1, C and D take +-(Ix - Iy) and feed in2
xa a1 a2 vg vag sum vss squarer
xb b1 b2 vg vag sum vss squarer
xc c1 c2 vg vag diff vss squarer
xd d1 d2 vg vag diff vss squarer

* SUBTRACTOR
xcci vdd vss sum diff out vag ibias cci

.ends mult_core
