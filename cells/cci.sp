.subckt cci vdd vss in1 in2 out vag ibias

* STANDING-CURRENT SOURCES
* One squarer side copied on vag sets I_OFF in kd; each input gets three sides back, so the
* conveyor carries only the last quarter of the standing current of its two squarers. The diode
* and the NMOS copy are common to both inputs, so only xmk1 against xmk2 counts. Each resistor is
* drawn as 29.5 um strips in series, half of them in each row of its array.
xkn1a kd vag kn1 vss sg13_hv_nmos w=8u l=8u ; one squarer side, two 8/8 in series as M1
xkn1b kn1 vag vss vss sg13_hv_nmos w=8u l=8u
xrkd_1 vdd skd_1 vss rppd w=1u l=29.5u ; 138 kOhm, 0.6 V at 4.35 uA
xrkd_2 skd_1 skd_2 vss rppd w=1u l=29.5u
xrkd_3 skd_2 skd_3 vss rppd w=1u l=29.5u
xrkd_4 skd_3 skd_4 vss rppd w=1u l=29.5u
xrkd_5 skd_4 skd_5 vss rppd w=1u l=29.5u
xrkd_6 skd_5 skd_6 vss rppd w=1u l=29.5u
xrkd_7 skd_6 skd_7 vss rppd w=1u l=29.5u
xrkd_8 skd_7 skd_8 vss rppd w=1u l=29.5u
xrkd_9 skd_8 skd_9 vss rppd w=1u l=29.5u
xrkd_10 skd_9 skd_10 vss rppd w=1u l=29.5u
xrkd_11 skd_10 skd_11 vss rppd w=1u l=29.5u
xrkd_12 skd_11 skd_12 vss rppd w=1u l=29.5u
xrkd_13 skd_12 skd_13 vss rppd w=1u l=29.5u
xrkd_14 skd_13 skd_14 vss rppd w=1u l=29.5u
xrkd_15 skd_14 skd_15 vss rppd w=1u l=29.5u
xrkd_16 skd_15 skd_16 vss rppd w=1u l=29.5u
xrkd_17 skd_16 skd_17 vss rppd w=1u l=29.5u
xrkd_18 skd_17 skd vss rppd w=1u l=29.5u
xmkd kd kd skd vdd sg13_hv_pmos w=20u l=8u ; gm/ID 5.2, L 8 um (operating point at tt)
xrk1_1 vdd sk1_1 vss rppd w=2u l=29.5u ; 46 kOhm, 0.6 V at 13 uA, 708 um2 for matching
xrk1_2 sk1_1 sk1_2 vss rppd w=2u l=29.5u
xrk1_3 sk1_2 sk1_3 vss rppd w=2u l=29.5u
xrk1_4 sk1_3 sk1_4 vss rppd w=2u l=29.5u
xrk1_5 sk1_4 sk1_5 vss rppd w=2u l=29.5u
xrk1_6 sk1_5 sk1_6 vss rppd w=2u l=29.5u
xrk1_7 sk1_6 sk1_7 vss rppd w=2u l=29.5u
xrk1_8 sk1_7 sk1_8 vss rppd w=2u l=29.5u
xrk1_9 sk1_8 sk1_9 vss rppd w=2u l=29.5u
xrk1_10 sk1_9 sk1_10 vss rppd w=2u l=29.5u
xrk1_11 sk1_10 sk1_11 vss rppd w=2u l=29.5u
xrk1_12 sk1_11 sk1 vss rppd w=2u l=29.5u
xmk1 in1 kd sk1 vdd sg13_hv_pmos w=60u l=8u ; three times xmkd, 480 um2 for matching
xrk2_1 vdd sk2_1 vss rppd w=2u l=29.5u
xrk2_2 sk2_1 sk2_2 vss rppd w=2u l=29.5u
xrk2_3 sk2_2 sk2_3 vss rppd w=2u l=29.5u
xrk2_4 sk2_3 sk2_4 vss rppd w=2u l=29.5u
xrk2_5 sk2_4 sk2_5 vss rppd w=2u l=29.5u
xrk2_6 sk2_5 sk2_6 vss rppd w=2u l=29.5u
xrk2_7 sk2_6 sk2_7 vss rppd w=2u l=29.5u
xrk2_8 sk2_7 sk2_8 vss rppd w=2u l=29.5u
xrk2_9 sk2_8 sk2_9 vss rppd w=2u l=29.5u
xrk2_10 sk2_9 sk2_10 vss rppd w=2u l=29.5u
xrk2_11 sk2_10 sk2_11 vss rppd w=2u l=29.5u
xrk2_12 sk2_11 sk2 vss rppd w=2u l=29.5u
xmk2 in2 kd sk2 vdd sg13_hv_pmos w=60u l=8u

* COMMON-GATE INPUTS
* The squarer drains hang on the sources of xcg1 and xcg2, so their wiring stays off the mirror
* nodes dn1 and dn2. xcgb runs at the density of the common-gate devices at zero input, so both
* inputs sit one xrb drop (about 1 V) above ground at every corner. xrkb and xrb are drawn as
* 29.5 um strips in series, half of them in each row of their arrays.
xrkb_1 vdd skb_1 vss rppd w=1u l=29.5u ; half of xmkd's current over twice its resistor
xrkb_2 skb_1 skb_2 vss rppd w=1u l=29.5u
xrkb_3 skb_2 skb_3 vss rppd w=1u l=29.5u
xrkb_4 skb_3 skb_4 vss rppd w=1u l=29.5u
xrkb_5 skb_4 skb_5 vss rppd w=1u l=29.5u
xrkb_6 skb_5 skb_6 vss rppd w=1u l=29.5u
xrkb_7 skb_6 skb_7 vss rppd w=1u l=29.5u
xrkb_8 skb_7 skb_8 vss rppd w=1u l=29.5u
xrkb_9 skb_8 skb_9 vss rppd w=1u l=29.5u
xrkb_10 skb_9 skb_10 vss rppd w=1u l=29.5u
xrkb_11 skb_10 skb_11 vss rppd w=1u l=29.5u
xrkb_12 skb_11 skb_12 vss rppd w=1u l=29.5u
xrkb_13 skb_12 skb_13 vss rppd w=1u l=29.5u
xrkb_14 skb_13 skb_14 vss rppd w=1u l=29.5u
xrkb_15 skb_14 skb_15 vss rppd w=1u l=29.5u
xrkb_16 skb_15 skb_16 vss rppd w=1u l=29.5u
xrkb_17 skb_16 skb_17 vss rppd w=1u l=29.5u
xrkb_18 skb_17 skb_18 vss rppd w=1u l=29.5u
xrkb_19 skb_18 skb_19 vss rppd w=1u l=29.5u
xrkb_20 skb_19 skb_20 vss rppd w=1u l=29.5u
xrkb_21 skb_20 skb_21 vss rppd w=1u l=29.5u
xrkb_22 skb_21 skb_22 vss rppd w=1u l=29.5u
xrkb_23 skb_22 skb_23 vss rppd w=1u l=29.5u
xrkb_24 skb_23 skb_24 vss rppd w=1u l=29.5u
xrkb_25 skb_24 skb_25 vss rppd w=1u l=29.5u
xrkb_26 skb_25 skb_26 vss rppd w=1u l=29.5u
xrkb_27 skb_26 skb_27 vss rppd w=1u l=29.5u
xrkb_28 skb_27 skb_28 vss rppd w=1u l=29.5u
xrkb_29 skb_28 skb_29 vss rppd w=1u l=29.5u
xrkb_30 skb_29 skb_30 vss rppd w=1u l=29.5u
xrkb_31 skb_30 skb_31 vss rppd w=1u l=29.5u
xrkb_32 skb_31 skb_32 vss rppd w=1u l=29.5u
xrkb_33 skb_32 skb_33 vss rppd w=1u l=29.5u
xrkb_34 skb_33 skb_34 vss rppd w=1u l=29.5u
xrkb_35 skb_34 skb_35 vss rppd w=1u l=29.5u
xrkb_36 skb_35 skb vss rppd w=1u l=29.5u
xmkb vcas kd skb vdd sg13_hv_pmos w=10u l=8u
xcgb vcas vcas rb vss sg13_hv_nmos w=10u l=1u ; half of xcg1 at half its current
xrb_1 rb rb_1 vss rppd w=0.5u l=29.5u ; 460 kOhm, 1.0 V at 2.2 uA
xrb_2 rb_1 rb_2 vss rppd w=0.5u l=29.5u
xrb_3 rb_2 rb_3 vss rppd w=0.5u l=29.5u
xrb_4 rb_3 rb_4 vss rppd w=0.5u l=29.5u
xrb_5 rb_4 rb_5 vss rppd w=0.5u l=29.5u
xrb_6 rb_5 rb_6 vss rppd w=0.5u l=29.5u
xrb_7 rb_6 rb_7 vss rppd w=0.5u l=29.5u
xrb_8 rb_7 rb_8 vss rppd w=0.5u l=29.5u
xrb_9 rb_8 rb_9 vss rppd w=0.5u l=29.5u
xrb_10 rb_9 rb_10 vss rppd w=0.5u l=29.5u
xrb_11 rb_10 rb_11 vss rppd w=0.5u l=29.5u
xrb_12 rb_11 rb_12 vss rppd w=0.5u l=29.5u
xrb_13 rb_12 rb_13 vss rppd w=0.5u l=29.5u
xrb_14 rb_13 rb_14 vss rppd w=0.5u l=29.5u
xrb_15 rb_14 rb_15 vss rppd w=0.5u l=29.5u
xrb_16 rb_15 rb_16 vss rppd w=0.5u l=29.5u
xrb_17 rb_16 rb_17 vss rppd w=0.5u l=29.5u
xrb_18 rb_17 rb_18 vss rppd w=0.5u l=29.5u
xrb_19 rb_18 rb_19 vss rppd w=0.5u l=29.5u
xrb_20 rb_19 rb_20 vss rppd w=0.5u l=29.5u
xrb_21 rb_20 rb_21 vss rppd w=0.5u l=29.5u
xrb_22 rb_21 rb_22 vss rppd w=0.5u l=29.5u
xrb_23 rb_22 rb_23 vss rppd w=0.5u l=29.5u
xrb_24 rb_23 rb_24 vss rppd w=0.5u l=29.5u
xrb_25 rb_24 rb_25 vss rppd w=0.5u l=29.5u
xrb_26 rb_25 rb_26 vss rppd w=0.5u l=29.5u
xrb_27 rb_26 rb_27 vss rppd w=0.5u l=29.5u
xrb_28 rb_27 rb_28 vss rppd w=0.5u l=29.5u
xrb_29 rb_28 rb_29 vss rppd w=0.5u l=29.5u
xrb_30 rb_29 vss vss rppd w=0.5u l=29.5u
xcg1 dn1 vcas in1 vss sg13_hv_nmos w=20u l=1u ; gm/ID 20 at 4.4 uA (weak inversion, operating point at tt)
xcg2 dn2 vcas in2 vss sg13_hv_nmos w=20u l=1u

* C AND D BRANCH
* D2 takes S_CD less the standing current and its copy takes it away from dn1. Each resistor is
* six 38.5 um strips in series, three in each row of the drawn array.
xr2_1 vdd s2_1 vss rppd w=2u l=38.5u ; 30 kOhm, 0.3 V at 10 uA keeps xcg2 saturated at slow
xr2_2 s2_1 s2_2 vss rppd w=2u l=38.5u
xr2_3 s2_2 s2_3 vss rppd w=2u l=38.5u
xr2_4 s2_3 s2_4 vss rppd w=2u l=38.5u
xr2_5 s2_4 s2_5 vss rppd w=2u l=38.5u
xr2_6 s2_5 s2 vss rppd w=2u l=38.5u
xm2 dn2 dn2 s2 vdd sg13_hv_pmos w=12u l=3u ; gm/ID 6.6 at 4.4 uA, L 3 um (operating point at tt); 36 um2 against the dn2 pole
xr2c_1 vdd s2c_1 vss rppd w=2u l=38.5u
xr2c_2 s2c_1 s2c_2 vss rppd w=2u l=38.5u
xr2c_3 s2c_2 s2c_3 vss rppd w=2u l=38.5u
xr2c_4 s2c_3 s2c_4 vss rppd w=2u l=38.5u
xr2c_5 s2c_4 s2c_5 vss rppd w=2u l=38.5u
xr2c_6 s2c_5 s2c vss rppd w=2u l=38.5u
xm2c dn1 dn2 s2c vdd sg13_hv_pmos w=12u l=3u

* ZERO-LEVEL SINK
* I_Z = 15 uA from the reference output, not from vag: vag moves with the squarers' common mode,
* which put a bowl of 0.5 % FS on the transfer. Half of it reaches vt, R_T I_Z / 2 = 1.05 V.
* Each resistor is twenty 30.75 um strips in series, ten in each row of the drawn array.
xzd ibias ibias zd vss sg13_hv_nmos w=16u l=8u ; gm/ID 7.8 at 5 uA, L 8 um (operating point at tt), 128 um2
xrzd_1 zd zd_1 vss rppd w=1u l=30.75u ; 160 kOhm, 0.8 V for matching
xrzd_2 zd_1 zd_2 vss rppd w=1u l=30.75u
xrzd_3 zd_2 zd_3 vss rppd w=1u l=30.75u
xrzd_4 zd_3 zd_4 vss rppd w=1u l=30.75u
xrzd_5 zd_4 zd_5 vss rppd w=1u l=30.75u
xrzd_6 zd_5 zd_6 vss rppd w=1u l=30.75u
xrzd_7 zd_6 zd_7 vss rppd w=1u l=30.75u
xrzd_8 zd_7 zd_8 vss rppd w=1u l=30.75u
xrzd_9 zd_8 zd_9 vss rppd w=1u l=30.75u
xrzd_10 zd_9 zd_10 vss rppd w=1u l=30.75u
xrzd_11 zd_10 zd_11 vss rppd w=1u l=30.75u
xrzd_12 zd_11 zd_12 vss rppd w=1u l=30.75u
xrzd_13 zd_12 zd_13 vss rppd w=1u l=30.75u
xrzd_14 zd_13 zd_14 vss rppd w=1u l=30.75u
xrzd_15 zd_14 zd_15 vss rppd w=1u l=30.75u
xrzd_16 zd_15 zd_16 vss rppd w=1u l=30.75u
xrzd_17 zd_16 zd_17 vss rppd w=1u l=30.75u
xrzd_18 zd_17 zd_18 vss rppd w=1u l=30.75u
xrzd_19 zd_18 zd_19 vss rppd w=1u l=30.75u
xrzd_20 zd_19 vss vss rppd w=1u l=30.75u
xz1 dn1 ibias zs1 vss sg13_hv_nmos w=16u l=8u
xrz1_1 zs1 zs1_1 vss rppd w=1u l=30.75u
xrz1_2 zs1_1 zs1_2 vss rppd w=1u l=30.75u
xrz1_3 zs1_2 zs1_3 vss rppd w=1u l=30.75u
xrz1_4 zs1_3 zs1_4 vss rppd w=1u l=30.75u
xrz1_5 zs1_4 zs1_5 vss rppd w=1u l=30.75u
xrz1_6 zs1_5 zs1_6 vss rppd w=1u l=30.75u
xrz1_7 zs1_6 zs1_7 vss rppd w=1u l=30.75u
xrz1_8 zs1_7 zs1_8 vss rppd w=1u l=30.75u
xrz1_9 zs1_8 zs1_9 vss rppd w=1u l=30.75u
xrz1_10 zs1_9 zs1_10 vss rppd w=1u l=30.75u
xrz1_11 zs1_10 zs1_11 vss rppd w=1u l=30.75u
xrz1_12 zs1_11 zs1_12 vss rppd w=1u l=30.75u
xrz1_13 zs1_12 zs1_13 vss rppd w=1u l=30.75u
xrz1_14 zs1_13 zs1_14 vss rppd w=1u l=30.75u
xrz1_15 zs1_14 zs1_15 vss rppd w=1u l=30.75u
xrz1_16 zs1_15 zs1_16 vss rppd w=1u l=30.75u
xrz1_17 zs1_16 zs1_17 vss rppd w=1u l=30.75u
xrz1_18 zs1_17 zs1_18 vss rppd w=1u l=30.75u
xrz1_19 zs1_18 zs1_19 vss rppd w=1u l=30.75u
xrz1_20 zs1_19 vss vss rppd w=1u l=30.75u
xz2 dn1 ibias zs2 vss sg13_hv_nmos w=16u l=8u
xrz2_1 zs2 zs2_1 vss rppd w=1u l=30.75u
xrz2_2 zs2_1 zs2_2 vss rppd w=1u l=30.75u
xrz2_3 zs2_2 zs2_3 vss rppd w=1u l=30.75u
xrz2_4 zs2_3 zs2_4 vss rppd w=1u l=30.75u
xrz2_5 zs2_4 zs2_5 vss rppd w=1u l=30.75u
xrz2_6 zs2_5 zs2_6 vss rppd w=1u l=30.75u
xrz2_7 zs2_6 zs2_7 vss rppd w=1u l=30.75u
xrz2_8 zs2_7 zs2_8 vss rppd w=1u l=30.75u
xrz2_9 zs2_8 zs2_9 vss rppd w=1u l=30.75u
xrz2_10 zs2_9 zs2_10 vss rppd w=1u l=30.75u
xrz2_11 zs2_10 zs2_11 vss rppd w=1u l=30.75u
xrz2_12 zs2_11 zs2_12 vss rppd w=1u l=30.75u
xrz2_13 zs2_12 zs2_13 vss rppd w=1u l=30.75u
xrz2_14 zs2_13 zs2_14 vss rppd w=1u l=30.75u
xrz2_15 zs2_14 zs2_15 vss rppd w=1u l=30.75u
xrz2_16 zs2_15 zs2_16 vss rppd w=1u l=30.75u
xrz2_17 zs2_16 zs2_17 vss rppd w=1u l=30.75u
xrz2_18 zs2_17 zs2_18 vss rppd w=1u l=30.75u
xrz2_19 zs2_18 zs2_19 vss rppd w=1u l=30.75u
xrz2_20 zs2_19 vss vss rppd w=1u l=30.75u
xz3 dn1 ibias zs3 vss sg13_hv_nmos w=16u l=8u
xrz3_1 zs3 zs3_1 vss rppd w=1u l=30.75u
xrz3_2 zs3_1 zs3_2 vss rppd w=1u l=30.75u
xrz3_3 zs3_2 zs3_3 vss rppd w=1u l=30.75u
xrz3_4 zs3_3 zs3_4 vss rppd w=1u l=30.75u
xrz3_5 zs3_4 zs3_5 vss rppd w=1u l=30.75u
xrz3_6 zs3_5 zs3_6 vss rppd w=1u l=30.75u
xrz3_7 zs3_6 zs3_7 vss rppd w=1u l=30.75u
xrz3_8 zs3_7 zs3_8 vss rppd w=1u l=30.75u
xrz3_9 zs3_8 zs3_9 vss rppd w=1u l=30.75u
xrz3_10 zs3_9 zs3_10 vss rppd w=1u l=30.75u
xrz3_11 zs3_10 zs3_11 vss rppd w=1u l=30.75u
xrz3_12 zs3_11 zs3_12 vss rppd w=1u l=30.75u
xrz3_13 zs3_12 zs3_13 vss rppd w=1u l=30.75u
xrz3_14 zs3_13 zs3_14 vss rppd w=1u l=30.75u
xrz3_15 zs3_14 zs3_15 vss rppd w=1u l=30.75u
xrz3_16 zs3_15 zs3_16 vss rppd w=1u l=30.75u
xrz3_17 zs3_16 zs3_17 vss rppd w=1u l=30.75u
xrz3_18 zs3_17 zs3_18 vss rppd w=1u l=30.75u
xrz3_19 zs3_18 zs3_19 vss rppd w=1u l=30.75u
xrz3_20 zs3_19 vss vss rppd w=1u l=30.75u

* A AND B BRANCH
* D1 carries I_Z + S_AB - S_CD, 9 to 21 uA; one of its three units drives vt at half scale.
* Each resistor is eight 38.5 um strips in series, four in each row of the drawn array.
xr1a_1 vdd s1a_1 vss rppd w=2u l=38.5u ; 40 kOhm, 0.3 V at 7.5 uA
xr1a_2 s1a_1 s1a_2 vss rppd w=2u l=38.5u
xr1a_3 s1a_2 s1a_3 vss rppd w=2u l=38.5u
xr1a_4 s1a_3 s1a_4 vss rppd w=2u l=38.5u
xr1a_5 s1a_4 s1a_5 vss rppd w=2u l=38.5u
xr1a_6 s1a_5 s1a_6 vss rppd w=2u l=38.5u
xr1a_7 s1a_6 s1a_7 vss rppd w=2u l=38.5u
xr1a_8 s1a_7 s1a vss rppd w=2u l=38.5u
xm1a dn1 dn1 s1a vdd sg13_hv_pmos w=12u l=3u ; gm/ID 5.2 at 7.5 uA, L 3 um (operating point at tt); 36 um2 against the dn1 pole
xr1b_1 vdd s1b_1 vss rppd w=2u l=38.5u
xr1b_2 s1b_1 s1b_2 vss rppd w=2u l=38.5u
xr1b_3 s1b_2 s1b_3 vss rppd w=2u l=38.5u
xr1b_4 s1b_3 s1b_4 vss rppd w=2u l=38.5u
xr1b_5 s1b_4 s1b_5 vss rppd w=2u l=38.5u
xr1b_6 s1b_5 s1b_6 vss rppd w=2u l=38.5u
xr1b_7 s1b_6 s1b_7 vss rppd w=2u l=38.5u
xr1b_8 s1b_7 s1b vss rppd w=2u l=38.5u
xm1b dn1 dn1 s1b vdd sg13_hv_pmos w=12u l=3u
xr3_1 vdd s3_1 vss rppd w=2u l=38.5u
xr3_2 s3_1 s3_2 vss rppd w=2u l=38.5u
xr3_3 s3_2 s3_3 vss rppd w=2u l=38.5u
xr3_4 s3_3 s3_4 vss rppd w=2u l=38.5u
xr3_5 s3_4 s3_5 vss rppd w=2u l=38.5u
xr3_6 s3_5 s3_6 vss rppd w=2u l=38.5u
xr3_7 s3_6 s3_7 vss rppd w=2u l=38.5u
xr3_8 s3_7 s3 vss rppd w=2u l=38.5u
xm3 out dn1 s3 vdd sg13_hv_pmos w=12u l=3u

.ends cci
