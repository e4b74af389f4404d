.subckt cci vdd vss in1 in2 out

* INPUT DIODES
* two units on each input, one for each squarer, each unit 8/2 um at about 10 uA
* (gmid pmos_tt gm/ID 6, L 2 um) over 30 kOhm of rppd; the degeneration carries the matching;
* each resistor is four 28.75 um strips in series, two in each row of the drawn array
xr1a_1 vdd s1a_1 vss rppd w=1u l=28.75u
xr1a_2 s1a_1 s1a_2 vss rppd w=1u l=28.75u
xr1a_3 s1a_2 s1a_3 vss rppd w=1u l=28.75u
xr1a_4 s1a_3 s1a vss rppd w=1u l=28.75u
xm1a in1 in1 s1a vdd sg13_hv_pmos w=8u l=2u
xr1b_1 vdd s1b_1 vss rppd w=1u l=28.75u
xr1b_2 s1b_1 s1b_2 vss rppd w=1u l=28.75u
xr1b_3 s1b_2 s1b_3 vss rppd w=1u l=28.75u
xr1b_4 s1b_3 s1b vss rppd w=1u l=28.75u
xm1b in1 in1 s1b vdd sg13_hv_pmos w=8u l=2u
xr2a_1 vdd s2a_1 vss rppd w=1u l=28.75u
xr2a_2 s2a_1 s2a_2 vss rppd w=1u l=28.75u
xr2a_3 s2a_2 s2a_3 vss rppd w=1u l=28.75u
xr2a_4 s2a_3 s2a vss rppd w=1u l=28.75u
xm2a in2 in2 s2a vdd sg13_hv_pmos w=8u l=2u
xr2b_1 vdd s2b_1 vss rppd w=1u l=28.75u
xr2b_2 s2b_1 s2b_2 vss rppd w=1u l=28.75u
xr2b_3 s2b_2 s2b_3 vss rppd w=1u l=28.75u
xr2b_4 s2b_3 s2b vss rppd w=1u l=28.75u
xm2b in2 in2 s2b vdd sg13_hv_pmos w=8u l=2u

* HALF-SCALE COPIES
* one unit against two, so the output carries half the difference and R_T can be 140 kOhm
xr3_1 vdd s3_1 vss rppd w=1u l=28.75u
xr3_2 s3_1 s3_2 vss rppd w=1u l=28.75u
xr3_3 s3_2 s3_3 vss rppd w=1u l=28.75u
xr3_4 s3_3 s3 vss rppd w=1u l=28.75u
xm3 out in1 s3 vdd sg13_hv_pmos w=8u l=2u
xr4_1 vdd s4_1 vss rppd w=1u l=28.75u
xr4_2 s4_1 s4_2 vss rppd w=1u l=28.75u
xr4_3 s4_2 s4_3 vss rppd w=1u l=28.75u
xr4_4 s4_3 s4 vss rppd w=1u l=28.75u
xm4 nd in2 s4 vdd sg13_hv_pmos w=8u l=2u

* OUTPUT SINK
* 24/6 um over 10 kOhm at 8 to 12 uA (gmid nmos_tt gm/ID about 9 between L 4 and 8 um) needs about 0.35 V, so the
* sink stays saturated with vt down to 0.55 V at the hot corner; 144 um2 keeps its matching;
* each resistor is two 19.325 um strips in series, one in each row of the drawn array
xm5 nd nd s5 vss sg13_hv_nmos w=24u l=6u
xr5_1 s5 s5_1 vss rppd w=1u l=19.325u
xr5_2 s5_1 vss vss rppd w=1u l=19.325u
xm6 out nd s6 vss sg13_hv_nmos w=24u l=6u
xr6_1 s6 s6_1 vss rppd w=1u l=19.325u
xr6_2 s6_1 vss vss rppd w=1u l=19.325u

.ends cci
