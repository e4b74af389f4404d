.subckt cci vdd vss in1 in2 out vag ibias

* STANDING-CURRENT SOURCES
* One squarer side copied on vag sets I_OFF in kd; each input gets three sides back, so the
* conveyor carries only the last quarter of the standing current of its two squarers. The diode
* and the NMOS copy are common to both inputs, so only xmk1 against xmk2 counts.
xkn1a kd vag kn1 vss sg13_hv_nmos w=8u l=8u ; one squarer side, two 8/8 in series as M1
xkn1b kn1 vag vss vss sg13_hv_nmos w=8u l=8u
xrkd vdd skd vss rppd w=1u l=531u ; 138 kOhm, 0.6 V at 4.35 uA
xmkd kd kd skd vdd sg13_hv_pmos w=20u l=8u ; gm/ID 5.2, L 8 um (operating point at tt)
xrk1 vdd sk1 vss rppd w=2u l=354u ; 46 kOhm, 0.6 V at 13 uA, 708 um2 for matching
xmk1 in1 kd sk1 vdd sg13_hv_pmos w=60u l=8u ; three times xmkd, 480 um2 for matching
xrk2 vdd sk2 vss rppd w=2u l=354u
xmk2 in2 kd sk2 vdd sg13_hv_pmos w=60u l=8u

* COMMON-GATE INPUTS
* The squarer drains hang on the sources of xcg1 and xcg2, so their wiring stays off the mirror
* nodes dn1 and dn2. xcgb runs at the density of the common-gate devices at zero input, so both
* inputs sit one xrb drop (about 1 V) above ground at every corner.
xrkb vdd skb vss rppd w=1u l=1062u ; half of xmkd's current over twice its resistor
xmkb vcas kd skb vdd sg13_hv_pmos w=10u l=8u
xcgb vcas vcas rb vss sg13_hv_nmos w=10u l=1u ; half of xcg1 at half its current
xrb rb vss vss rppd w=0.5u l=885u ; 460 kOhm, 1.0 V at 2.2 uA
xcg1 dn1 vcas in1 vss sg13_hv_nmos w=20u l=1u ; gm/ID 20 at 4.4 uA (weak inversion, operating point at tt)
xcg2 dn2 vcas in2 vss sg13_hv_nmos w=20u l=1u

* C AND D BRANCH
* D2 takes S_CD less the standing current and its copy takes it away from dn1.
xr2 vdd s2 vss rppd w=2u l=231u ; 30 kOhm, 0.3 V at 10 uA keeps xcg2 saturated at slow
xm2 dn2 dn2 s2 vdd sg13_hv_pmos w=12u l=3u ; gm/ID 6.6 at 4.4 uA, L 3 um (operating point at tt); 36 um2 against the dn2 pole
xr2c vdd s2c vss rppd w=2u l=231u
xm2c dn1 dn2 s2c vdd sg13_hv_pmos w=12u l=3u

* ZERO-LEVEL SINK
* I_Z = 15 uA from the reference output, not from vag: vag moves with the squarers' common mode,
* which put a bowl of 0.5 % FS on the transfer. Half of it reaches vt, R_T I_Z / 2 = 1.05 V.
xzd ibias ibias zd vss sg13_hv_nmos w=16u l=8u ; gm/ID 7.8 at 5 uA, L 8 um (operating point at tt), 128 um2
xrzd zd vss vss rppd w=1u l=615u ; 160 kOhm, 0.8 V for matching
xz1 dn1 ibias zs1 vss sg13_hv_nmos w=16u l=8u
xrz1 zs1 vss vss rppd w=1u l=615u
xz2 dn1 ibias zs2 vss sg13_hv_nmos w=16u l=8u
xrz2 zs2 vss vss rppd w=1u l=615u
xz3 dn1 ibias zs3 vss sg13_hv_nmos w=16u l=8u
xrz3 zs3 vss vss rppd w=1u l=615u

* A AND B BRANCH
* D1 carries I_Z + S_AB - S_CD, 9 to 21 uA; one of its three units drives vt at half scale.
xr1a vdd s1a vss rppd w=2u l=308u ; 40 kOhm, 0.3 V at 7.5 uA
xm1a dn1 dn1 s1a vdd sg13_hv_pmos w=12u l=3u ; gm/ID 5.2 at 7.5 uA, L 3 um (operating point at tt); 36 um2 against the dn1 pole
xr1b vdd s1b vss rppd w=2u l=308u
xm1b dn1 dn1 s1b vdd sg13_hv_pmos w=12u l=3u
xr3 vdd s3 vss rppd w=2u l=308u
xm3 out dn1 s3 vdd sg13_hv_pmos w=12u l=3u

.ends cci
