* typed out by tools/replica_netlist.py
.subckt replica vdd vss vg vag ibias ps1 ps0

* NMOS LINE
* Every NMOS unit is 120/10 um over 60 kOhm at 5 uA (gm/ID 15, L 10 um, gmid nmos_tt), area for
* matching. The pull units work into the R1 input that falls, which sits lowest at ff and 125 C, so
* 0.3 V of degeneration, 0.17 V of vdsat at 125 C (gmid nmos_ff) and 50 mV stay below 0.575 V.
xnd ibias ibias nds vss sg13_hv_nmos w=120u l=10u ng=6 ; ibias diode
xrnd1 nds rnd_1 vss rppd w=2.5u l=192u ; 60 kOhm, area for matching
xrnd2 rnd_1 rnd_2 vss rppd w=2.5u l=192u
xrnd3 rnd_2 vss vss rppd w=2.5u l=192u
xnc bank ibias ncs vss sg13_hv_nmos w=120u l=10u ng=6 ; copy into the PMOS bank
xrnc1 ncs rnc_1 vss rppd w=2.5u l=192u
xrnc2 rnc_1 rnc_2 vss rppd w=2.5u l=192u
xrnc3 rnc_2 vss vss rppd w=2.5u l=192u

* TEST CURRENT SINK
* two units, I_T = 10 uA out of the R1 input that falls
xnt1 test2 ibias nts1 vss sg13_hv_nmos w=120u l=10u ng=6
xrnt11 nts1 rnt1_1 vss rppd w=2.5u l=192u
xrnt12 rnt1_1 rnt1_2 vss rppd w=2.5u l=192u
xrnt13 rnt1_2 vss vss rppd w=2.5u l=192u
xnt2 test2 ibias nts2 vss sg13_hv_nmos w=120u l=10u ng=6
xrnt21 nts2 rnt2_1 vss rppd w=2.5u l=192u
xrnt22 rnt2_1 rnt2_2 vss rppd w=2.5u l=192u
xrnt23 rnt2_2 vss vss rppd w=2.5u l=192u

* PMOS BANK
* Every PMOS unit is 32/4 um over 160 kOhm at 5 uA (gm/ID 8.5, L 4 um, gmid pmos_tt). The 0.8 V of
* degeneration carries the matching, so the rppd strips hold the area.
xpd bank bank pds vdd sg13_hv_pmos w=32u l=4u ; bank diode
xrpd1 vdd rpd_1 vss rppd w=1.5u l=307.5u ; 160 kOhm
xrpd2 rpd_1 rpd_2 vss rppd w=1.5u l=307.5u
xrpd3 rpd_2 pds vss rppd w=1.5u l=307.5u

* TEST CURRENT SOURCE
* two units push I_T = 10 uA into the R1 input that rises
xpt1 test1 bank pts1 vdd sg13_hv_pmos w=32u l=4u
xrpt11 vdd rpt1_1 vss rppd w=1.5u l=307.5u
xrpt12 rpt1_1 rpt1_2 vss rppd w=1.5u l=307.5u
xrpt13 rpt1_2 pts1 vss rppd w=1.5u l=307.5u
xpt2 test1 bank pts2 vdd sg13_hv_pmos w=32u l=4u
xrpt21 vdd rpt2_1 vss rppd w=1.5u l=307.5u
xrpt22 rpt2_1 rpt2_2 vss rppd w=1.5u l=307.5u
xrpt23 rpt2_2 pts2 vss rppd w=1.5u l=307.5u

* TARGET CURRENT
* I_S into the error node, a bank unit scaled by 0.6 in width and by 1/0.6 in resistance,
* centred on the fitted gain at tt
xps ps1 bank pss vdd sg13_hv_pmos w=19.2u l=4u ; 3 uA at the unit's current density
xrps1 vdd rps_1 vss rppd w=1.15u l=295.75u ; 268 kOhm, area for matching
xrps2 rps_1 rps_2 vss rppd w=1.15u l=295.75u
xrps3 rps_2 rps_3 vss rppd w=1.15u l=295.75u
xrps4 rps_3 pss vss rppd w=1.15u l=295.75u

* R1 SQUARING PAIR
* Each side is 3 strings of 6 of the core's 8/8 um units in series,
* at the core's W/L and 9 times its area. The nodes are DC, so the area costs no bandwidth.
xm1a1 d1 test1 m1a_1 vss sg13_hv_nmos w=8u l=8u ; W/L 3 x 8/48 = 0.5 as the core side
xm1a2 m1a_1 test1 m1a_2 vss sg13_hv_nmos w=8u l=8u
xm1a3 m1a_2 test1 m1a_3 vss sg13_hv_nmos w=8u l=8u
xm1a4 m1a_3 test1 m1a_4 vss sg13_hv_nmos w=8u l=8u
xm1a5 m1a_4 test1 m1a_5 vss sg13_hv_nmos w=8u l=8u
xm1a6 m1a_5 test1 vss vss sg13_hv_nmos w=8u l=8u
xm1b1 d1 test1 m1b_1 vss sg13_hv_nmos w=8u l=8u
xm1b2 m1b_1 test1 m1b_2 vss sg13_hv_nmos w=8u l=8u
xm1b3 m1b_2 test1 m1b_3 vss sg13_hv_nmos w=8u l=8u
xm1b4 m1b_3 test1 m1b_4 vss sg13_hv_nmos w=8u l=8u
xm1b5 m1b_4 test1 m1b_5 vss sg13_hv_nmos w=8u l=8u
xm1b6 m1b_5 test1 vss vss sg13_hv_nmos w=8u l=8u
xm1c1 d1 test1 m1c_1 vss sg13_hv_nmos w=8u l=8u
xm1c2 m1c_1 test1 m1c_2 vss sg13_hv_nmos w=8u l=8u
xm1c3 m1c_2 test1 m1c_3 vss sg13_hv_nmos w=8u l=8u
xm1c4 m1c_3 test1 m1c_4 vss sg13_hv_nmos w=8u l=8u
xm1c5 m1c_4 test1 m1c_5 vss sg13_hv_nmos w=8u l=8u
xm1c6 m1c_5 test1 vss vss sg13_hv_nmos w=8u l=8u
xm2a1 d1 test2 m2a_1 vss sg13_hv_nmos w=8u l=8u ; W/L 3 x 8/48 = 0.5 as the core side
xm2a2 m2a_1 test2 m2a_2 vss sg13_hv_nmos w=8u l=8u
xm2a3 m2a_2 test2 m2a_3 vss sg13_hv_nmos w=8u l=8u
xm2a4 m2a_3 test2 m2a_4 vss sg13_hv_nmos w=8u l=8u
xm2a5 m2a_4 test2 m2a_5 vss sg13_hv_nmos w=8u l=8u
xm2a6 m2a_5 test2 vss vss sg13_hv_nmos w=8u l=8u
xm2b1 d1 test2 m2b_1 vss sg13_hv_nmos w=8u l=8u
xm2b2 m2b_1 test2 m2b_2 vss sg13_hv_nmos w=8u l=8u
xm2b3 m2b_2 test2 m2b_3 vss sg13_hv_nmos w=8u l=8u
xm2b4 m2b_3 test2 m2b_4 vss sg13_hv_nmos w=8u l=8u
xm2b5 m2b_4 test2 m2b_5 vss sg13_hv_nmos w=8u l=8u
xm2b6 m2b_5 test2 vss vss sg13_hv_nmos w=8u l=8u
xm2c1 d1 test2 m2c_1 vss sg13_hv_nmos w=8u l=8u
xm2c2 m2c_1 test2 m2c_2 vss sg13_hv_nmos w=8u l=8u
xm2c3 m2c_2 test2 m2c_3 vss sg13_hv_nmos w=8u l=8u
xm2c4 m2c_3 test2 m2c_4 vss sg13_hv_nmos w=8u l=8u
xm2c5 m2c_4 test2 m2c_5 vss sg13_hv_nmos w=8u l=8u
xm2c6 m2c_5 test2 vss vss sg13_hv_nmos w=8u l=8u

* R1 INPUT RESISTORS
* 3 strings of 6 of the core's 1/23 um strips, at its square count and 9 times
* its area, so the heads and their share of R are the core's
xrp1a1 test1 rp1a_1 vss rppd w=1u l=23u ; 46 squares as the core's arm
xrp1a2 rp1a_1 rp1a_2 vss rppd w=1u l=23u
xrp1a3 rp1a_2 rp1a_3 vss rppd w=1u l=23u
xrp1a4 rp1a_3 rp1a_4 vss rppd w=1u l=23u
xrp1a5 rp1a_4 rp1a_5 vss rppd w=1u l=23u
xrp1a6 rp1a_5 t1 vss rppd w=1u l=23u
xrp1b1 test1 rp1b_1 vss rppd w=1u l=23u
xrp1b2 rp1b_1 rp1b_2 vss rppd w=1u l=23u
xrp1b3 rp1b_2 rp1b_3 vss rppd w=1u l=23u
xrp1b4 rp1b_3 rp1b_4 vss rppd w=1u l=23u
xrp1b5 rp1b_4 rp1b_5 vss rppd w=1u l=23u
xrp1b6 rp1b_5 t1 vss rppd w=1u l=23u
xrp1c1 test1 rp1c_1 vss rppd w=1u l=23u
xrp1c2 rp1c_1 rp1c_2 vss rppd w=1u l=23u
xrp1c3 rp1c_2 rp1c_3 vss rppd w=1u l=23u
xrp1c4 rp1c_3 rp1c_4 vss rppd w=1u l=23u
xrp1c5 rp1c_4 rp1c_5 vss rppd w=1u l=23u
xrp1c6 rp1c_5 t1 vss rppd w=1u l=23u
xrp2a1 test2 rp2a_1 vss rppd w=1u l=23u ; 46 squares as the core's arm
xrp2a2 rp2a_1 rp2a_2 vss rppd w=1u l=23u
xrp2a3 rp2a_2 rp2a_3 vss rppd w=1u l=23u
xrp2a4 rp2a_3 rp2a_4 vss rppd w=1u l=23u
xrp2a5 rp2a_4 rp2a_5 vss rppd w=1u l=23u
xrp2a6 rp2a_5 t2 vss rppd w=1u l=23u
xrp2b1 test2 rp2b_1 vss rppd w=1u l=23u
xrp2b2 rp2b_1 rp2b_2 vss rppd w=1u l=23u
xrp2b3 rp2b_2 rp2b_3 vss rppd w=1u l=23u
xrp2b4 rp2b_3 rp2b_4 vss rppd w=1u l=23u
xrp2b5 rp2b_4 rp2b_5 vss rppd w=1u l=23u
xrp2b6 rp2b_5 t2 vss rppd w=1u l=23u
xrp2c1 test2 rp2c_1 vss rppd w=1u l=23u
xrp2c2 rp2c_1 rp2c_2 vss rppd w=1u l=23u
xrp2c3 rp2c_2 rp2c_3 vss rppd w=1u l=23u
xrp2c4 rp2c_3 rp2c_4 vss rppd w=1u l=23u
xrp2c5 rp2c_4 rp2c_5 vss rppd w=1u l=23u
xrp2c6 rp2c_5 t2 vss rppd w=1u l=23u

* R1 TRIODE PART
* 6 strings of 3 of the core's 3/4 um units, at its W/L and 9 times its area
xm3a1 t1 vg m3a_1 vss sg13_hv_nmos w=3u l=4u ; W/L 6 x 3/12 = 1.5 as the core's device
xm3a2 m3a_1 vg m3a_2 vss sg13_hv_nmos w=3u l=4u
xm3a3 m3a_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm3b1 t1 vg m3b_1 vss sg13_hv_nmos w=3u l=4u
xm3b2 m3b_1 vg m3b_2 vss sg13_hv_nmos w=3u l=4u
xm3b3 m3b_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm3c1 t1 vg m3c_1 vss sg13_hv_nmos w=3u l=4u
xm3c2 m3c_1 vg m3c_2 vss sg13_hv_nmos w=3u l=4u
xm3c3 m3c_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm3d1 t1 vg m3d_1 vss sg13_hv_nmos w=3u l=4u
xm3d2 m3d_1 vg m3d_2 vss sg13_hv_nmos w=3u l=4u
xm3d3 m3d_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm3e1 t1 vg m3e_1 vss sg13_hv_nmos w=3u l=4u
xm3e2 m3e_1 vg m3e_2 vss sg13_hv_nmos w=3u l=4u
xm3e3 m3e_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm3f1 t1 vg m3f_1 vss sg13_hv_nmos w=3u l=4u
xm3f2 m3f_1 vg m3f_2 vss sg13_hv_nmos w=3u l=4u
xm3f3 m3f_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4a1 t2 vg m4a_1 vss sg13_hv_nmos w=3u l=4u ; W/L 6 x 3/12 = 1.5 as the core's device
xm4a2 m4a_1 vg m4a_2 vss sg13_hv_nmos w=3u l=4u
xm4a3 m4a_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4b1 t2 vg m4b_1 vss sg13_hv_nmos w=3u l=4u
xm4b2 m4b_1 vg m4b_2 vss sg13_hv_nmos w=3u l=4u
xm4b3 m4b_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4c1 t2 vg m4c_1 vss sg13_hv_nmos w=3u l=4u
xm4c2 m4c_1 vg m4c_2 vss sg13_hv_nmos w=3u l=4u
xm4c3 m4c_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4d1 t2 vg m4d_1 vss sg13_hv_nmos w=3u l=4u
xm4d2 m4d_1 vg m4d_2 vss sg13_hv_nmos w=3u l=4u
xm4d3 m4d_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4e1 t2 vg m4e_1 vss sg13_hv_nmos w=3u l=4u
xm4e2 m4e_1 vg m4e_2 vss sg13_hv_nmos w=3u l=4u
xm4e3 m4e_2 vg vag vss sg13_hv_nmos w=3u l=4u
xm4f1 t2 vg m4f_1 vss sg13_hv_nmos w=3u l=4u
xm4f2 m4f_1 vg m4f_2 vss sg13_hv_nmos w=3u l=4u
xm4f3 m4f_2 vg vag vss sg13_hv_nmos w=3u l=4u

* R0 SQUARING PAIR
* The same devices as R1. R0's inputs carry no current, so a core squarer's nodes at zero input
* sit exactly at vag; R0's gates are tied there, which also keeps S0 defined while the triode
* devices are off.
xz1a1 d0 vag z1a_1 vss sg13_hv_nmos w=8u l=8u ; W/L 3 x 8/48 = 0.5 as the core side
xz1a2 z1a_1 vag z1a_2 vss sg13_hv_nmos w=8u l=8u
xz1a3 z1a_2 vag z1a_3 vss sg13_hv_nmos w=8u l=8u
xz1a4 z1a_3 vag z1a_4 vss sg13_hv_nmos w=8u l=8u
xz1a5 z1a_4 vag z1a_5 vss sg13_hv_nmos w=8u l=8u
xz1a6 z1a_5 vag vss vss sg13_hv_nmos w=8u l=8u
xz1b1 d0 vag z1b_1 vss sg13_hv_nmos w=8u l=8u
xz1b2 z1b_1 vag z1b_2 vss sg13_hv_nmos w=8u l=8u
xz1b3 z1b_2 vag z1b_3 vss sg13_hv_nmos w=8u l=8u
xz1b4 z1b_3 vag z1b_4 vss sg13_hv_nmos w=8u l=8u
xz1b5 z1b_4 vag z1b_5 vss sg13_hv_nmos w=8u l=8u
xz1b6 z1b_5 vag vss vss sg13_hv_nmos w=8u l=8u
xz1c1 d0 vag z1c_1 vss sg13_hv_nmos w=8u l=8u
xz1c2 z1c_1 vag z1c_2 vss sg13_hv_nmos w=8u l=8u
xz1c3 z1c_2 vag z1c_3 vss sg13_hv_nmos w=8u l=8u
xz1c4 z1c_3 vag z1c_4 vss sg13_hv_nmos w=8u l=8u
xz1c5 z1c_4 vag z1c_5 vss sg13_hv_nmos w=8u l=8u
xz1c6 z1c_5 vag vss vss sg13_hv_nmos w=8u l=8u
xz2a1 d0 vag z2a_1 vss sg13_hv_nmos w=8u l=8u ; W/L 3 x 8/48 = 0.5 as the core side
xz2a2 z2a_1 vag z2a_2 vss sg13_hv_nmos w=8u l=8u
xz2a3 z2a_2 vag z2a_3 vss sg13_hv_nmos w=8u l=8u
xz2a4 z2a_3 vag z2a_4 vss sg13_hv_nmos w=8u l=8u
xz2a5 z2a_4 vag z2a_5 vss sg13_hv_nmos w=8u l=8u
xz2a6 z2a_5 vag vss vss sg13_hv_nmos w=8u l=8u
xz2b1 d0 vag z2b_1 vss sg13_hv_nmos w=8u l=8u
xz2b2 z2b_1 vag z2b_2 vss sg13_hv_nmos w=8u l=8u
xz2b3 z2b_2 vag z2b_3 vss sg13_hv_nmos w=8u l=8u
xz2b4 z2b_3 vag z2b_4 vss sg13_hv_nmos w=8u l=8u
xz2b5 z2b_4 vag z2b_5 vss sg13_hv_nmos w=8u l=8u
xz2b6 z2b_5 vag vss vss sg13_hv_nmos w=8u l=8u
xz2c1 d0 vag z2c_1 vss sg13_hv_nmos w=8u l=8u
xz2c2 z2c_1 vag z2c_2 vss sg13_hv_nmos w=8u l=8u
xz2c3 z2c_2 vag z2c_3 vss sg13_hv_nmos w=8u l=8u
xz2c4 z2c_3 vag z2c_4 vss sg13_hv_nmos w=8u l=8u
xz2c5 z2c_4 vag z2c_5 vss sg13_hv_nmos w=8u l=8u
xz2c6 z2c_5 vag vss vss sg13_hv_nmos w=8u l=8u

* COMMON-GATE DRAINS
* The pairs end in common-gate devices at the density of the conveyor's inputs, on a copy of the
* conveyor's vcas branch, so replica and core drains sit at one voltage (about 1 V) while ps1 and
* ps0 stay at the drain level for the OTA's NMOS pair.
xkn1a kd vag kn1 vss sg13_hv_nmos w=8u l=8u ; one squarer side, as the conveyor's
xkn1b kn1 vag vss vss sg13_hv_nmos w=8u l=8u
xrkd vdd skd vss rppd w=1u l=531u
xmkd kd kd skd vdd sg13_hv_pmos w=20u l=8u
xrkb vdd skb vss rppd w=1u l=1062u
xmkb vcas kd skb vdd sg13_hv_pmos w=10u l=8u
xcgb vcas vcas rb vss sg13_hv_nmos w=10u l=1u
xrb rb vss vss rppd w=0.5u l=885u
xcg1 ps1 vcas d1 vss sg13_hv_nmos w=54u l=1u ; S0 + I_S, 11.7 uA, at the conveyor's 4.35 uA per 20 um
xcg0 ps0 vcas d0 vss sg13_hv_nmos w=40u l=1u ; S0, 8.7 uA

* DRAIN LOADS
* One PMOS mirror: its diode carries S0 only, and its copy returns S0 into ps1, where I_S joins it.
* The diode repeats the drain-level unit of the servo (8/2 um over 115 squares of rppd, at one
* squarer's standing current) at W/L 4 and its square count, with 1024 um2 of gate and
* 1035 um2 of rppd a side, so ps0 sits at the servo's drain level.
xrd0a1 vdd rd0a_1 vss rppd w=1u l=115u ; 30 kOhm as the drain-level unit's strip
xrd0a2 rd0a_1 rd0a_2 vss rppd w=1u l=115u
xrd0a3 rd0a_2 sd0 vss rppd w=1u l=115u
xrd0b1 vdd rd0b_1 vss rppd w=1u l=115u
xrd0b2 rd0b_1 rd0b_2 vss rppd w=1u l=115u
xrd0b3 rd0b_2 sd0 vss rppd w=1u l=115u
xrd0c1 vdd rd0c_1 vss rppd w=1u l=115u
xrd0c2 rd0c_1 rd0c_2 vss rppd w=1u l=115u
xrd0c3 rd0c_2 sd0 vss rppd w=1u l=115u
xmd0a md0 ps0 sd0 vdd sg13_hv_pmos w=70u l=8u ng=8 ; W/L 70/16 = 4.4 with xmd0b
xmd0b ps0 ps0 md0 vdd sg13_hv_pmos w=70u l=8u ng=8
xrd1a1 vdd rd1a_1 vss rppd w=1u l=115u ; 30 kOhm as the drain-level unit's strip
xrd1a2 rd1a_1 rd1a_2 vss rppd w=1u l=115u
xrd1a3 rd1a_2 sd1 vss rppd w=1u l=115u
xrd1b1 vdd rd1b_1 vss rppd w=1u l=115u
xrd1b2 rd1b_1 rd1b_2 vss rppd w=1u l=115u
xrd1b3 rd1b_2 sd1 vss rppd w=1u l=115u
xrd1c1 vdd rd1c_1 vss rppd w=1u l=115u
xrd1c2 rd1c_1 rd1c_2 vss rppd w=1u l=115u
xrd1c3 rd1c_2 sd1 vss rppd w=1u l=115u
xmd1a md1 ps0 sd1 vdd sg13_hv_pmos w=70u l=8u ng=8
xmd1b ps1 ps0 md1 vdd sg13_hv_pmos w=70u l=8u ng=8

.ends replica
