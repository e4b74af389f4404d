.subckt lpf_ota vdd vss inp inn out gp

* SOURCE CURRENTS
xr5 vdd a5 vss rppd w=1u l=600u b=9 ; 1.55 MOhm, 0.39 V for matching
xr6 vdd a6 vss rppd w=1u l=600u b=9
xm5 s1 gp a5 vdd sg13_hv_pmos w=20u l=8u ng=2 ; 0.25 uA, gm/ID 16, L 8 um (gmid pmos_tt)
xm6 s2 gp a6 vdd sg13_hv_pmos w=20u l=8u ng=2

* DEGENERATED INPUT PAIR
* Each input device sits in its own well tied to its source. With the well on vdd the body effect
* adds about 0.4 V to the gate-source voltage and the pair runs out of headroom near 1.6 V at slow.
xm1 d1 inp s1 s1 sg13_hv_pmos w=80u l=4u ng=8 ; gm/ID 23, L 4 um (gmid pmos_tt), 320 um2 for offset
xm2 out inn s2 s2 sg13_hv_pmos w=80u l=4u ng=8
xrdeg s1 s2 vss rppd w=0.5u l=386u b=9 ; 1.97 MOhm, with 2/gm of the pair sets gm 0.89 uS

* MIRROR LOAD
xm3 d1 d1 a3 vss sg13_hv_nmos w=80u l=8u ng=8 ; gm/ID 26, L 8 um (gmid nmos_tt), 640 um2 for offset
xm4 out d1 a4 vss sg13_hv_nmos w=80u l=8u ng=8
xr3 a3 vss vss rppd w=1u l=311u b=9 ; 0.8 MOhm, only 0.2 V so vf reaches 0.45 V at fast
xr4 a4 vss vss rppd w=1u l=311u b=9

.ends lpf_ota


.subckt lpf vdd vss vt ibias vf

* NMOS BIAS FROM IBIAS
* The 0.3 V across xrbn lifts the cascode gate above the mirror gate, so the diode branch biases
* its own cascodes without a second branch. The same is done on the PMOS side with xrbp.
xrbn ibias bn vss rppd w=1u l=232u ; 60 kOhm
xmnc0 bn ibias n0c vss sg13_hv_nmos w=40u l=2u ng=4 ; gm/ID 18, L 2 um (gmid nmos_tt)
xmn0 n0c bn n0r vss sg13_hv_nmos w=80u l=8u ng=8 ; 5 uA, gm/ID 14, L 8 um (gmid nmos_tt)
xrn0a n0r n0r1 vss rppd w=1u l=38.65u ; eight units, 0.4 V
xrn0b n0r1 n0r2 vss rppd w=1u l=38.65u
xrn0c n0r2 n0r3 vss rppd w=1u l=38.65u
xrn0d n0r3 n0r4 vss rppd w=1u l=38.65u
xrn0e n0r4 n0r5 vss rppd w=1u l=38.65u
xrn0f n0r5 n0r6 vss rppd w=1u l=38.65u
xrn0g n0r6 n0r7 vss rppd w=1u l=38.65u
xrn0h n0r7 vss vss rppd w=1u l=38.65u

* PMOS REFERENCE BRANCH
xmnc1 gpc ibias n1c vss sg13_hv_nmos w=20u l=2u ng=2
xmn1 n1c bn n1r vss sg13_hv_nmos w=40u l=8u ng=4 ; 2.5 uA, half of xmn0
xrn1a n1r n1r1 vss rppd w=1u l=38.65u ; sixteen units
xrn1b n1r1 n1r2 vss rppd w=1u l=38.65u
xrn1c n1r2 n1r3 vss rppd w=1u l=38.65u
xrn1d n1r3 n1r4 vss rppd w=1u l=38.65u
xrn1e n1r4 n1r5 vss rppd w=1u l=38.65u
xrn1f n1r5 n1r6 vss rppd w=1u l=38.65u
xrn1g n1r6 n1r7 vss rppd w=1u l=38.65u
xrn1h n1r7 n1r8 vss rppd w=1u l=38.65u
xrn1i n1r8 n1r9 vss rppd w=1u l=38.65u
xrn1j n1r9 n1r10 vss rppd w=1u l=38.65u
xrn1k n1r10 n1r11 vss rppd w=1u l=38.65u
xrn1l n1r11 n1r12 vss rppd w=1u l=38.65u
xrn1m n1r12 n1r13 vss rppd w=1u l=38.65u
xrn1n n1r13 n1r14 vss rppd w=1u l=38.65u
xrn1o n1r14 n1r15 vss rppd w=1u l=38.65u
xrn1p n1r15 vss vss rppd w=1u l=38.65u
xrbp gp gpc vss rppd w=1u l=466u ; 120 kOhm
xmpc0 gp gpc p0c vdd sg13_hv_pmos w=20u l=2u ng=2 ; gm/ID 12, L 2 um (gmid pmos_tt)
xmp0 p0c gp p0r vdd sg13_hv_pmos w=40u l=8u ng=4 ; 2.5 uA, gm/ID 9, L 8 um (gmid pmos_tt)
xrp0a vdd p0r1 vss rppd w=1u l=38.65u ; twelve units, 0.3 V
xrp0b p0r1 p0r2 vss rppd w=1u l=38.65u
xrp0c p0r2 p0r3 vss rppd w=1u l=38.65u
xrp0d p0r3 p0r4 vss rppd w=1u l=38.65u
xrp0e p0r4 p0r5 vss rppd w=1u l=38.65u
xrp0f p0r5 p0r6 vss rppd w=1u l=38.65u
xrp0g p0r6 p0r7 vss rppd w=1u l=38.65u
xrp0h p0r7 p0r8 vss rppd w=1u l=38.65u
xrp0i p0r8 p0r9 vss rppd w=1u l=38.65u
xrp0j p0r9 p0r10 vss rppd w=1u l=38.65u
xrp0k p0r10 p0r11 vss rppd w=1u l=38.65u
xrp0l p0r11 p0r vss rppd w=1u l=38.65u

* TRANSRESISTANCE AND PRE-POLE
xrta vt vtr1 vss rppd w=2u l=77.3u ; fourteen units, 140 kOhm
xrtb vtr1 vtr2 vss rppd w=2u l=77.3u
xrtc vtr2 vtr3 vss rppd w=2u l=77.3u
xrtd vtr3 vtr4 vss rppd w=2u l=77.3u
xrte vtr4 vtr5 vss rppd w=2u l=77.3u
xrtf vtr5 vtr6 vss rppd w=2u l=77.3u
xrtg vtr6 vtr7 vss rppd w=2u l=77.3u
xrth vtr7 vtr8 vss rppd w=2u l=77.3u
xrti vtr8 vtr9 vss rppd w=2u l=77.3u
xrtj vtr9 vtr10 vss rppd w=2u l=77.3u
xrtk vtr10 vtr11 vss rppd w=2u l=77.3u
xrtl vtr11 vtr12 vss rppd w=2u l=77.3u
xrtm vtr12 vtr13 vss rppd w=2u l=77.3u
xrtn vtr13 vss vss rppd w=2u l=77.3u
xct vt vss cap_cmim w=61.6u l=61.6u ; 5.7 pF, pre-pole 200 kHz

* RIPPLE PRE-FILTER
* The first OTA sees vt through a 100 kHz RC. Each input device of the pair has its own source
* node, so 1 MHz ripple at its gate is rectified by the exponential law and shifts vf. Ten times
* less ripple gives a hundred times smaller shift.
xrp vt vtp vss rppd w=1u l=388u b=9 ; 1 MOhm
xcp vtp vss cap_cmim w=32.6u l=32.6u ; 1.6 pF

* GM-C BIQUAD
xota1 vdd vss vtp vf v1 gp lpf_ota
xota2 vdd vss v1 vf vf gp lpf_ota
xc1a v1 vss cap_cmim w=66.6u l=66.6u ; 3 x 6.67 pF
xc1b v1 vss cap_cmim w=66.6u l=66.6u
xc1c v1 vss cap_cmim w=66.6u l=66.6u
xc2a vf vss cap_cmim w=44.3u l=44.3u ; 2 x 2.95 pF, with the gates on vf and the buffer load sets Q 0.7
xc2b vf vss cap_cmim w=44.3u l=44.3u

* WIRE LOAD
xcw1 vf vss cparasitic c=30f
xcw2 gp vss cparasitic c=30f
xcw3 gpc vss cparasitic c=30f

.ends lpf
