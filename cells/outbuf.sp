.subckt outbuf_amp vdd vss inp inn out pbias

* TAIL
xrt vdd st vss rppd w=1u l=582.6u
xmt tail pbias st st sg13_hv_pmos w=5.4u l=2u ; gm/ID 8, L 2 um (gmid pmos_tt), 2 uA

* INPUT PAIR
* The pair sits in its own well tied to the tail, which keeps the common-mode range up to 1.55 V at slow.
xmi1 o1m inn tail tail sg13_hv_pmos w=80u l=10u ng=8 ; gm/ID 15, L 10 um (gmid pmos_tt), offset 0.23 mV
xmi2 o1 inp tail tail sg13_hv_pmos w=80u l=10u ng=8 ; gm/ID 15, L 10 um (gmid pmos_tt)

* MIRROR LOAD
* Each side is a self-cascode, a wide top device over a long bottom stack on the same gate.
* The top device holds the stack drain near 0.2 V, which gives the first stage its gain without
* a cascode bias line.
xml1c o1m o1m l1c vss sg13_hv_nmos w=10u l=2u ng=2 ; gm/ID 19, L 2 um (gmid nmos_tt)
xml1a l1c o1m l1b vss sg13_hv_nmos w=8u l=10u ; stack L 30 um, gm/ID 4 at the bottom (gmid nmos_tt)
xml1b l1b o1m l1a vss sg13_hv_nmos w=8u l=10u
xml1d l1a o1m vss vss sg13_hv_nmos w=8u l=10u
xml2c o1 o1m l2c vss sg13_hv_nmos w=10u l=2u ng=2 ; gm/ID 19, L 2 um (gmid nmos_tt)
xml2a l2c o1m l2b vss sg13_hv_nmos w=8u l=10u ; stack L 30 um, gm/ID 4 at the bottom (gmid nmos_tt)
xml2b l2b o1m l2a vss sg13_hv_nmos w=8u l=10u
xml2d l2a o1m vss vss sg13_hv_nmos w=8u l=10u

* OUTPUT STAGE
xrp vdd sp vss rppd w=1u l=96.9u
xmp out pbias sp sp sg13_hv_pmos w=32u l=2u ng=4 ; gm/ID 8, L 2 um (gmid pmos_tt), 12 uA
xmo out o1 vss vss sg13_hv_nmos w=30u l=2u ng=3 ; gm/ID 14, L 2 um (gmid nmos_tt)

* MILLER COMPENSATION
xrz o1 cz vss rppd w=1u l=120u ; 31 kOhm, zero in the left half plane
xcc cz out cap_cmim w=52u l=52u ; 4 pF

.ends outbuf_amp

.subckt outbuf vdd vss vf ibias vout sense

* BIAS INPUT
xmnd1 ibias ibias nd0 vss sg13_hv_nmos w=40u l=10u ng=5 ; gm/ID 10, L 10 um (gmid nmos_tt)
xmnd2 nd0 ibias nsd vss sg13_hv_nmos w=40u l=10u ng=5 ; gm/ID 5.5, L 10 um (gmid nmos_tt)
xrnd1 nsd nd1 vss rppd w=2u l=206.1u
xrnd2 nd1 nd2 vss rppd w=2u l=206.1u
xrnd3 nd2 vss vss rppd w=2u l=206.1u

* PMOS BIAS LINE
xmnc1 pbias ibias nc0 vss sg13_hv_nmos w=24u l=10u ng=3 ; 3 of 5 fingers, 3 uA
xmnc2 nc0 ibias nsc vss sg13_hv_nmos w=24u l=10u ng=3
xrnc1 nsc nc1 vss rppd w=2u l=206.1u
xrnc2 nc1 nc2 vss rppd w=2u l=206.1u
xrnc3 nc2 nc3 vss rppd w=2u l=206.1u
xrnc4 nc3 nc4 vss rppd w=2u l=206.1u
xrnc5 nc4 vss vss rppd w=2u l=206.1u
xrpd vdd spd vss rppd w=2u l=773.7u
xmpd pdm pbias spd spd sg13_hv_pmos w=40u l=10u ng=4 ; gm/ID 7.6, L 10 um (gmid pmos_tt)
xmpdc pbias pbias pdm pdm sg13_hv_pmos w=40u l=1u ng=4 ; gm/ID 17, L 1 um (gmid pmos_tt)
xcwb pbias vss cparasitic c=30f

* LEVEL SHIFT CURRENT
* The short top device copies the diode's self-cascode, so both long devices see the same drain
* voltage whatever the level of inn.
xrpc vdd spc vss rppd w=2u l=773.7u
xmpc pcm pbias spc spc sg13_hv_pmos w=40u l=10u ng=4 ; gm/ID 7.6, L 10 um (gmid pmos_tt)
xmpcc inn pbias pcm pcm sg13_hv_pmos w=40u l=1u ng=4 ; gm/ID 17, L 1 um (gmid pmos_tt)

* FEEDBACK PAIR
xr2_1 sense r2_1 vss rppd w=1u l=38.65u
xr2_2 r2_1 r2_2 vss rppd w=1u l=38.65u
xr2_3 r2_2 r2_3 vss rppd w=1u l=38.65u
xr2_4 r2_3 r2_4 vss rppd w=1u l=38.65u
xr2_5 r2_4 r2_5 vss rppd w=1u l=38.65u
xr2_6 r2_5 r2_6 vss rppd w=1u l=38.65u
xr2_7 r2_6 r2_7 vss rppd w=1u l=38.65u
xr2_8 r2_7 r2_8 vss rppd w=1u l=38.65u
xr2_9 r2_8 r2_9 vss rppd w=1u l=38.65u
xr2_10 r2_9 r2_10 vss rppd w=1u l=38.65u
xr2_11 r2_10 r2_11 vss rppd w=1u l=38.65u
xr2_12 r2_11 r2_12 vss rppd w=1u l=38.65u
xr2_13 r2_12 r2_13 vss rppd w=1u l=38.65u
xr2_14 r2_13 r2_14 vss rppd w=1u l=38.65u
xr2_15 r2_14 r2_15 vss rppd w=1u l=38.65u
xr2_16 r2_15 r2_16 vss rppd w=1u l=38.65u
xr2_17 r2_16 r2_17 vss rppd w=1u l=38.65u
xr2_18 r2_17 r2_18 vss rppd w=1u l=38.65u
xr2_19 r2_18 r2_19 vss rppd w=1u l=38.65u
xr2_20 r2_19 inn vss rppd w=1u l=38.65u
xr1_1 inn r1_1 vss rppd w=1u l=38.65u
xr1_2 r1_1 r1_2 vss rppd w=1u l=38.65u
xr1_3 r1_2 r1_3 vss rppd w=1u l=38.65u
xr1_4 r1_3 r1_4 vss rppd w=1u l=38.65u
xr1_5 r1_4 r1_5 vss rppd w=1u l=38.65u
xr1_6 r1_5 r1_6 vss rppd w=1u l=38.65u
xr1_7 r1_6 r1_7 vss rppd w=1u l=38.65u
xr1_8 r1_7 r1_8 vss rppd w=1u l=38.65u
xr1_9 r1_8 r1_9 vss rppd w=1u l=38.65u
xr1_10 r1_9 r1_10 vss rppd w=1u l=38.65u
xr1_11 r1_10 r1_11 vss rppd w=1u l=38.65u
xr1_12 r1_11 r1_12 vss rppd w=1u l=38.65u
xr1_13 r1_12 r1_13 vss rppd w=1u l=38.65u
xr1_14 r1_13 r1_14 vss rppd w=1u l=38.65u
xr1_15 r1_14 r1_15 vss rppd w=1u l=38.65u
xr1_16 r1_15 r1_16 vss rppd w=1u l=38.65u
xr1_17 r1_16 r1_17 vss rppd w=1u l=38.65u
xr1_18 r1_17 r1_18 vss rppd w=1u l=38.65u
xr1_19 r1_18 r1_19 vss rppd w=1u l=38.65u
xr1_20 r1_19 vss vss rppd w=1u l=38.65u
xcf sense inn cap_cmim w=40u l=40u ; 2.4 pF, cancels the input pair load on the divider
xcws sense vss cparasitic c=30f

* AMPLIFIER
xamp vdd vss vf inn vout pbias outbuf_amp

.ends outbuf
