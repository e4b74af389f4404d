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
* linear part of R, about 12 kOhm, 60 % of R at tt; each is two 23 um strips in series,
* one in each row of the drawn array
xrp1a in1 r1 vss rppd w=1u l=23u
xrp1b r1 t1 vss rppd w=1u l=23u
xrp2a in2 r2 vss rppd w=1u l=23u
xrp2b r2 t2 vss rppd w=1u l=23u

* TRIODE PART
* about 8 kOhm at 0.6 V overdrive (K3 about 210 uA/V2); a low W/L keeps the overdrive high,
* which keeps the quartic small, and vg at slow still lands below 2.7 V. Each is two 3/4 um
* devices in parallel, one in each row of the drawn array, written as drawn because a 3 um
* device carries a narrow-width shift that one 6 um device does not
xm3a t1 vg vag vss sg13_hv_nmos w=3u l=4u
xm3b t1 vg vag vss sg13_hv_nmos w=3u l=4u
xm4a t2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4b t2 vg vag vss sg13_hv_nmos w=3u l=4u

.ends squarer
