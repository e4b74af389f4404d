.subckt iref vdd vss vref drive gate ib_bota_x ib_bota_y ib_replica ib_servo ib_filter ib_buffer ib_core ib_trim

* REFERENCE RESISTOR
xrr1 vr rr1 vss rppd w=2u l=77.3u
xrr2 rr1 rr2 vss rppd w=2u l=77.3u
xrr3 rr2 rr3 vss rppd w=2u l=77.3u
xrr4 rr3 rr4 vss rppd w=2u l=77.3u
xrr5 rr4 rr5 vss rppd w=2u l=77.3u
xrr6 rr5 rr6 vss rppd w=2u l=77.3u
xrr7 rr6 rr7 vss rppd w=2u l=77.3u
xrr8 rr7 rr8 vss rppd w=2u l=77.3u
xrr9 rr8 rr9 vss rppd w=2u l=77.3u
xrr10 rr9 rr10 vss rppd w=2u l=77.3u
xrr11 rr10 rr11 vss rppd w=2u l=77.3u
xrr12 rr11 vss vss rppd w=2u l=77.3u

* PASS DEVICE
xmpass pg gate vr vss sg13_hv_nmos w=20u l=1u ng=2 ; gm/ID 15, L 1 um (gmid nmos_tt)

* START-UP
* The start-up device sits in parallel with the pass device and its gate is vref, so it conducts
* only while vr is below vref. In regulation its gate-source voltage is the loop error, which
* leaves it off, and its leakage only shares the pass current, so it adds nothing to I_ref.
xmstart pg vref vr vss sg13_hv_nmos w=2u l=1u

* PMOS DIODE
* Mirror PMOS bulks go to their own sources, each unit in its own well. Without the body effect
* the diode node sits 0.15 V higher, which keeps the pass device saturated at slow.
xrd1 vdd sd1 vss rppd w=2u l=618u
xmd1 pg pg sd1 sd1 sg13_hv_pmos w=40u l=8u ng=4 ; gm/ID 7, L 4 um (gmid pmos_tt)
xrd2 vdd sd2 vss rppd w=2u l=618u
xmd2 pg pg sd2 sd2 sg13_hv_pmos w=40u l=8u ng=4 ; gm/ID 7, L 4 um (gmid pmos_tt)
xcw pg vss cparasitic c=30f

* OUTPUT UNITS
xro1 vdd so1 vss rppd w=1u l=309u
xmo1 ib_bota_x pg so1 so1 sg13_hv_pmos w=20u l=4u ng=2 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro2 vdd so2 vss rppd w=1u l=309u
xmo2 ib_bota_y pg so2 so2 sg13_hv_pmos w=20u l=4u ng=2 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro3 vdd so3 vss rppd w=1u l=309u
xmo3 ib_replica pg so3 so3 sg13_hv_pmos w=20u l=4u ng=2 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro4 vdd so4 vss rppd w=1u l=309u
xmo4 ib_servo pg so4 so4 sg13_hv_pmos w=20u l=4u ng=2 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro5 vdd so5 vss rppd w=1u l=309u
xmo5 ib_filter pg so5 so5 sg13_hv_pmos w=20u l=4u ng=2 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro6 vdd so6 vss rppd w=2u l=618u
xmo6 ib_buffer pg so6 so6 sg13_hv_pmos w=40u l=8u ng=4 ; gm/ID 7, L 4 um (gmid pmos_tt)
xro7 vdd so7 vss rppd w=2u l=618u
xmo7 ib_core pg so7 so7 sg13_hv_pmos w=40u l=8u ng=4
xro8 vdd so8 vss rppd w=0.5u l=618u ; 321 kOhm, the units' 0.4 V at a quarter of their current
xmo8 ib_trim pg so8 so8 sg13_hv_pmos w=5u l=4u ; quarter unit, 1.25 uA

* OTA BIAS
xrb vdd sb vss rppd w=1u l=618u
xmb nb pg sb sb sg13_hv_pmos w=10u l=4u ; half unit, 2.5 uA
xmn nb nb vss vss sg13_hv_nmos w=8u l=4u ; gm/ID 10, L 4 um (gmid nmos_tt)

* OTA
xmt tail nb vss vss sg13_hv_nmos w=8u l=4u ; gm/ID 10, L 4 um (gmid nmos_tt)
xmi1 om vref tail vss sg13_hv_nmos w=32u l=8u ng=4 ; 256 um2 for the zero level
xmi2 drive vr tail vss sg13_hv_nmos w=32u l=8u ng=4
xml1 om om vdd vdd sg13_hv_pmos w=8u l=4u ; gm/ID 8, L 4 um (gmid pmos_tt)
xml2 drive om vdd vdd sg13_hv_pmos w=8u l=4u ; gm/ID 8, L 4 um (gmid pmos_tt)
xcc drive vss cap_cmim w=36.5u l=36.5u ; 2 pF, loop crossing near 1 MHz

.ends iref
