.subckt squarer in1 in2 vg vag out vss

* SQUARING PAIR
* two 8/8 um devices in series act as one 8/16 um device, since the model stops at L 10 um;
* W/L 0.5 keeps V0 near 0.3 V at 4 uA each (square law, gmid nmos_tt gm/ID 6 at L 8 um),
* and 128 um2 per side is the compromise between offset and the input-node pole
xm1a out in1 s1 vss sg13_hv_nmos w=8u l=8u
xm1b s1 in1 vss vss sg13_hv_nmos w=8u l=8u
xm2a out in2 s2 vss sg13_hv_nmos w=8u l=8u
xm2b s2 in2 vss vss sg13_hv_nmos w=8u l=8u

* INPUT RESISTORS
* linear part of R, about 13 kOhm; each is two 25 um strips in series, one in each row of the
* drawn array
xrp1a in1 r1 vss rppd w=1u l=25u
xrp1b r1 t1 vss rppd w=1u l=25u
xrp2a in2 r2 vss rppd w=1u l=25u
xrp2b r2 t2 vss rppd w=1u l=25u

* TRIODE PART
* about 10.6 kOhm at 0.54 V overdrive at tt (K3 about 175 uA/V2), 8.3 kOhm with R_cm. Each is two 3/4 um
* devices in parallel, one in each row of the drawn array, written as drawn because a 3 um
* device carries a narrow-width shift that one 6 um device does not
xm3a t1 vg vag vss sg13_hv_nmos w=3u l=4u
xm3b t1 vg vag vss sg13_hv_nmos w=3u l=4u
xm4a t2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4b t2 vg vag vss sg13_hv_nmos w=3u l=4u

* COMMON-MODE RESISTORS
* R_cm, 39 kOhm across each triode device. The triode devices lift the common mode of t1 and t2
* by the square of their drop, and that lift is the squarer's quartic. R_cm carries part of it
* away, the most at 125 C, where the triode part is largest. Six 25 um strips in series, three in
* each row of the drawn array.
xrc1a t1 c1_1 vss rppd w=1u l=25u
xrc1b c1_1 c1_2 vss rppd w=1u l=25u
xrc1c c1_2 c1_3 vss rppd w=1u l=25u
xrc1d c1_3 c1_4 vss rppd w=1u l=25u
xrc1e c1_4 c1_5 vss rppd w=1u l=25u
xrc1f c1_5 vag vss rppd w=1u l=25u
xrc2a t2 c2_1 vss rppd w=1u l=25u
xrc2b c2_1 c2_2 vss rppd w=1u l=25u
xrc2c c2_2 c2_3 vss rppd w=1u l=25u
xrc2d c2_3 c2_4 vss rppd w=1u l=25u
xrc2e c2_4 c2_5 vss rppd w=1u l=25u
xrc2f c2_5 vag vss rppd w=1u l=25u

.ends squarer
