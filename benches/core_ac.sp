pilwatt core_ac: the multiplier core alone, from either input current to the product current
.option method=gear reltol=1e-4 itl1=1000
.param it_ratio=1.0 is_ratio=0.30

* SUPPLY AND REFERENCE CURRENT
* I_ref = 1.2 V across a 120 kOhm rppd string, as in the reference, so the bias follows the resistor corner
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
xrr1 bandgap rr1 0 rppd w=2u l=77.3u
xrr2 rr1 rr2 0 rppd w=2u l=77.3u
xrr3 rr2 rr3 0 rppd w=2u l=77.3u
xrr4 rr3 rr4 0 rppd w=2u l=77.3u
xrr5 rr4 rr5 0 rppd w=2u l=77.3u
xrr6 rr5 rr6 0 rppd w=2u l=77.3u
xrr7 rr6 rr7 0 rppd w=2u l=77.3u
xrr8 rr7 rr8 0 rppd w=2u l=77.3u
xrr9 rr8 rr9 0 rppd w=2u l=77.3u
xrr10 rr9 rr10 0 rppd w=2u l=77.3u
xrr11 rr10 rr11 0 rppd w=2u l=77.3u
xrr12 rr11 rref 0 rppd w=2u l=77.3u
vrs rref 0 0

* CORE BIAS
* ibias takes 5 uA as from the reference; vag is the servo's diode on 5 uA
fcore vdd ibias vrs 0.5
fvag vdd vag vrs 0.5
xdv1 vag vag dvs 0 sg13_hv_nmos w=10u l=8u
xdv2 dvs vag 0 0 sg13_hv_nmos w=10u l=8u

* TRIODE GATE
* An ideal servo holds S(I_T) - S(0) = I_S on two squarer cells, as the replica servo does in the
* channel. Its integrator has no other DC path, so the operating point forces the error to zero; the
* error current is bounded and vg clamped, so the pseudo-transient cannot run away.
fpush 0 t1 vrs {it_ratio}
fpull t2 0 vrs {it_ratio}

* REPLICA PAIR
* R1 and R0 are the squarer cell's devices written out with kit devices, because a squarer
* instance beside the core would have the row judged on a schematic cell.
xr1m1a s1 t1 r1a 0 sg13_hv_nmos w=8u l=8u ; M1 of the squarer, two 8/8 in series
xr1m1b r1a t1 0 0 sg13_hv_nmos w=8u l=8u
xr1m2a s1 t2 r1b 0 sg13_hv_nmos w=8u l=8u ; M2
xr1m2b r1b t2 0 0 sg13_hv_nmos w=8u l=8u
xr1p1a t1 r1p1 0 rppd w=1u l=23u ; R_p, two 23 um strips
xr1p1b r1p1 r1t1 0 rppd w=1u l=23u
xr1p2a t2 r1p2 0 rppd w=1u l=23u
xr1p2b r1p2 r1t2 0 rppd w=1u l=23u
xr1m3a r1t1 vg vag 0 sg13_hv_nmos w=3u l=4u ; triode part M3, M4, two 3/4 um as drawn
xr1m3b r1t1 vg vag 0 sg13_hv_nmos w=3u l=4u
xr1m4a r1t2 vg vag 0 sg13_hv_nmos w=3u l=4u
xr1m4b r1t2 vg vag 0 sg13_hv_nmos w=3u l=4u
xr0m1a s0 z1 r0a 0 sg13_hv_nmos w=8u l=8u ; R0 as R1
xr0m1b r0a z1 0 0 sg13_hv_nmos w=8u l=8u
xr0m2a s0 z2 r0b 0 sg13_hv_nmos w=8u l=8u
xr0m2b r0b z2 0 0 sg13_hv_nmos w=8u l=8u
xr0p1a z1 r0p1 0 rppd w=1u l=23u
xr0p1b r0p1 r0t1 0 rppd w=1u l=23u
xr0p2a z2 r0p2 0 rppd w=1u l=23u
xr0p2b r0p2 r0t2 0 rppd w=1u l=23u
xr0m3a r0t1 vg vag 0 sg13_hv_nmos w=3u l=4u
xr0m3b r0t1 vg vag 0 sg13_hv_nmos w=3u l=4u
xr0m4a r0t2 vg vag 0 sg13_hv_nmos w=3u l=4u
xr0m4b r0t2 vg vag 0 sg13_hv_nmos w=3u l=4u

* SERVO
vs1 drain s1 0
vs0 drain s0 0
vdrain drain 0 1.0
bservo 0 servo i = 1e-6 * tanh((i(vs1) - i(vs0) - {is_ratio} * i(vrs)) / 1e-8)
rservo servo 0 1g
cservo servo 0 1p
bvg vg 0 v = min(max(v(servo), 1.0), {vdd})
.nodeset v(servo)=2.4

* INPUTS
* Each input node takes the output pair of both transconductors, Gm = 1/R_D = 10 uS, as a Norton source:
* two copy and sink drains, about 5 fF and over 10 MOhm each (operating point at tt), and the
* channel's 25 fF wire estimate between the blocks. The output resistance acts in the AC runs
* only, because a DC path to ground would draw the squarers' nodes off vag.
vx sx 0 dc 0 ac 1
vy sy 0 dc 0.5 ac 0
ga1x 0 a1 sx 0 10u
ga1y 0 a1 sy 0 10u
ga2x a2 0 sx 0 10u
ga2y a2 0 sy 0 10u
gb1x b1 0 sx 0 10u
gb1y b1 0 sy 0 10u
gb2x 0 b2 sx 0 10u
gb2y 0 b2 sy 0 10u
gc1x 0 c1 sx 0 10u
gc1y c1 0 sy 0 10u
gc2x c2 0 sx 0 10u
gc2y 0 c2 sy 0 10u
gd1x d1 0 sx 0 10u
gd1y 0 d1 sy 0 10u
gd2x 0 d2 sx 0 10u
gd2y d2 0 sy 0 10u
ra1 a1 0 1t ac=5meg
ra2 a2 0 1t ac=5meg
rb1 b1 0 1t ac=5meg
rb2 b2 0 1t ac=5meg
rc1 c1 0 1t ac=5meg
rc2 c2 0 1t ac=5meg
rd1 d1 0 1t ac=5meg
rd2 d2 0 1t ac=5meg
ca1 a1 0 35f
ca2 a2 0 35f
cb1 b1 0 35f
cb2 b2 0 35f
cc1 c1 0 35f
cc2 c2 0 35f
cd1 d1 0 35f
cd2 d2 0 35f

* CORE AND LOAD
* the product current flows into the zero level of vt, which C_T holds still at these frequencies
xdut vdd 0 a1 a2 b1 b2 c1 c2 d1 d2 vg vag ibias out mult_core
vprobe out vt 0
vzero vt 0 1.05

.control
* Newton goes first, then gmin and source stepping, and a 3 ms pseudo-transient last. Newton alone
* misses the operating point at the cold corner, and gmin stepping without a Newton start took over
* four minutes on the extracted core at tt.
optran 0 1 1 0.5u 3m 1m
set wr_singlescale
set wr_vecnames
op
let iref = i(vrs)
let vg_v = v(vg)
wrdata core_ac_state.dat iref vg_v
save vprobe#branch
ac dec 20 10k 500meg
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata core_ac_x.dat i_re i_im
alter vx dc = 0.5
alter vx acmag = 0
alter vy dc = 0
alter vy acmag = 1
ac dec 20 10k 500meg
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata core_ac_y.dat i_re i_im
.endc
.end
