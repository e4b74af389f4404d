.subckt bota vdd vss inp inn ibias op1 op2 op3 op4 on1 on2 on3 on4 drive_p gate_p drive_n gate_n

* BIAS
* The ibias diode is ten sink fingers over the sink resistor times 12/10, so every sink on the
* line carries 6 uA. The fold sinks of the loop amplifiers have no degeneration, so they get
* their own line, fold_bias, fed from the tail line.
xmrefa ibias ibias ibias_stack vss sg13_hv_nmos w=46.7u l=9u ng=10 ; ten sink fingers, 5 uA
xmrefb ibias_stack ibias ibias_source vss sg13_hv_nmos w=46.7u l=9u ng=10
xrref ibias_source vss vss rppd w=2.333u l=56u b=7 ; 50 kOhm, sink resistor times 12/10
xsra tail_bias ibias ref_stack vss sg13_hv_nmos w=9.34u l=9u ng=2 ; two sink fingers, 1 uA; sets only the supply node level
xsrb ref_stack ibias ref_source vss sg13_hv_nmos w=9.34u l=9u ng=2
xrsr ref_source vss vss rppd w=1u l=48u b=19 ; 250 kOhm
xtd tail_bias tail_bias tail_bias_source vdd sg13_hv_pmos w=14.78u l=10u ; W trimmed for supply 0.55 V below vdd at tt
xrtd vdd tail_bias_source vss rppd w=1u l=48u b=11 ; 150 kOhm
xtf fold_bias tail_bias fold_bias_source vdd sg13_hv_pmos w=14.78u l=10u ; 1 uA for the loop amplifier bias
xrtf vdd fold_bias_source vss rppd w=1u l=48u b=11
xmfa fold_bias fold_bias fold_bias_stack vss sg13_hv_nmos w=6u l=10u ng=2 ; two fold-sink fingers, gm/ID 6.6 (gmid nmos_tt)
xmfb fold_bias_stack fold_bias vss vss sg13_hv_nmos w=6u l=10u ng=2
xmbpa bias_p fold_bias bias_p_stack vss sg13_hv_nmos w=3u l=10u ; 0.5 uA
xmbpb bias_p_stack fold_bias vss vss sg13_hv_nmos w=3u l=10u
xmpd bias_p bias_p vdd vdd sg13_hv_pmos w=2u l=4u ; gm/ID 7, L 4 um (gmid pmos_tt)
xmpc cascode_n bias_p vdd vdd sg13_hv_pmos w=2u l=4u
xmcd cascode_n cascode_n vss vss sg13_hv_nmos w=0.35u l=10u ; gm/ID 3.6, sets the fold cascodes

* DEGENERATION RESISTOR
* C_M decouples the midpoint, which sits still for a differential input. It gives both loops
* the same R_D/2 load above 1 MHz in common mode as in differential mode, where the ends would
* otherwise float on the sink and copy impedances and the common-mode loop would ring.
* The small rppd in series keeps the operating-point solve from starting on a singular matrix.
xrd1 end_p rd1 vss rppd w=1u l=38.65u
xrd2 rd1 rd2 vss rppd w=1u l=38.65u
xrd3 rd2 rd3 vss rppd w=1u l=38.65u
xrd4 rd3 rd4 vss rppd w=1u l=38.65u
xrd5 rd4 middle vss rppd w=1u l=38.65u
xrd6 middle rd6 vss rppd w=1u l=38.65u
xrd7 rd6 rd7 vss rppd w=1u l=38.65u
xrd8 rd7 rd8 vss rppd w=1u l=38.65u
xrd9 rd8 rd9 vss rppd w=1u l=38.65u
xrd10 rd9 end_n vss rppd w=1u l=38.65u
xrm middle plate vss rppd w=1u l=4u
xcm plate vss cap_cmim w=44.72u l=44.72u ; 3 pF

* LOOP AMPLIFIER P
* Folded cascode, output on the pin side, so drive_p rises when end_p rises above inp.
* The top mirror is kept small because its pole sits just above the loop crossover,
* so some offset is traded here for margin.
xmtp tail_p bias_p vdd vdd sg13_hv_pmos w=8u l=4u ng=4 ; 2 uA
xmip fold_pi inp tail_p vdd sg13_hv_pmos w=20u l=1u ng=4 ; gm/ID 20, L 1 um (gmid pmos_tt)
xmfp fold_pf end_p tail_p vdd sg13_hv_pmos w=20u l=1u ng=4
xmsipa fold_pi fold_bias fold_pi_stack vss sg13_hv_nmos w=12u l=10u ng=4 ; 2 uA
xmsipb fold_pi_stack fold_bias vss vss sg13_hv_nmos w=12u l=10u ng=4
xmsfpa fold_pf fold_bias fold_pf_stack vss sg13_hv_nmos w=12u l=10u ng=4
xmsfpb fold_pf_stack fold_bias vss vss sg13_hv_nmos w=12u l=10u ng=4
xmcip drive_p cascode_n fold_pi vss sg13_hv_nmos w=1.5u l=1u ; gm/ID 15, L 1 um (gmid nmos_tt)
xmcfp mirror_p cascode_n fold_pf vss sg13_hv_nmos w=1.5u l=1u
xmlip drive_p mirror_p vdd vdd sg13_hv_pmos w=1u l=1u ; gm/ID 7.5, L 1 um (gmid pmos_tt)
xmlfp mirror_p mirror_p vdd vdd sg13_hv_pmos w=1u l=1u

* LOOP AMPLIFIER N
xmtn tail_n bias_p vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xmin fold_ni inn tail_n vdd sg13_hv_pmos w=20u l=1u ng=4
xmfn fold_nf end_n tail_n vdd sg13_hv_pmos w=20u l=1u ng=4
xmsina fold_ni fold_bias fold_ni_stack vss sg13_hv_nmos w=12u l=10u ng=4
xmsinb fold_ni_stack fold_bias vss vss sg13_hv_nmos w=12u l=10u ng=4
xmsfna fold_nf fold_bias fold_nf_stack vss sg13_hv_nmos w=12u l=10u ng=4
xmsfnb fold_nf_stack fold_bias vss vss sg13_hv_nmos w=12u l=10u ng=4
xmcin drive_n cascode_n fold_ni vss sg13_hv_nmos w=1.5u l=1u
xmcfn mirror_n cascode_n fold_nf vss sg13_hv_nmos w=1.5u l=1u
xmlin drive_n mirror_n vdd vdd sg13_hv_pmos w=1u l=1u
xmlfn mirror_n mirror_n vdd vdd sg13_hv_pmos w=1u l=1u

* MASTERS
* The masters draw from node supply, which is fed like a copy pair by a tail and R_s, so
* every tail copies the sum of the two end sinks. An error of the tail line itself only
* moves supply. The supply tail is two strings of two tail units, because its error reaches
* all four pairs. A string of two carries 0.3 % more than one unit, so W is trimmed to hold
* the standing current that each BOTA feeds into the core near the first cut's 20 to 30 nA.
xtma supply tail_bias supply_a vdd sg13_hv_pmos w=173.76u l=10u ng=12 ; four tail units, area for matching
xtmb supply_a tail_bias tail_source0a vdd sg13_hv_pmos w=173.76u l=10u ng=12
xtmc supply tail_bias supply_c vdd sg13_hv_pmos w=173.76u l=10u ng=12
xtmd supply_c tail_bias tail_source0c vdd sg13_hv_pmos w=173.76u l=10u ng=12
xrt0a vdd tail_degeneration0a vss rppd w=5u l=61.7u b=3
xrt0b tail_degeneration0a tail_source0a vss rppd w=5u l=61.7u b=3
xrt0c vdd tail_degeneration0c vss rppd w=5u l=61.7u b=3
xrt0d tail_degeneration0c tail_source0c vss rppd w=5u l=61.7u b=3
xrs0 vdd supply vss rppd w=0.5u l=48.1u b=59 ; 1.5 MOhm, carries the 0.4 uA the end sinks draw beyond the tail
* While the loops start up, the masters can ask for more than the supply tail gives, and supply
* then collapses with both gate lines at vss. The NMOS clamp catches supply about 1 V below vdd,
* and it is 0.5 V short of conducting in operation. Each tail node carries the same clamp.
xcs0 vdd vdd supply vss sg13_hv_nmos w=2u l=1u ; clamp, off in operation
xmp0 end_p gate_p source_p0 vdd sg13_hv_pmos w=6u l=1.5u ; 1 to 11 uA, gm/ID 6 at 6 uA; gate area sets the loop pole
xrp0 supply source_p0 vss rppd w=1u l=28.5u b=3 ; 30 kOhm, headroom for supply at 1.65 V pins
xmn0 end_n gate_n source_n0 vdd sg13_hv_pmos w=6u l=1.5u
xrn0 supply source_n0 vss rppd w=1u l=28.5u b=3
xwgp gate_p vss cparasitic c=30f
xwgn gate_n vss cparasitic c=30f

* COPY PAIRS
* Each pair copies both masters, and its tail alone sets the standing current it feeds to one
* squarer. Gate-line mismatch only moves current between the two outputs of a pair, which
* neither the offset nor the product sees, so these devices stay small for the loop.
xmp1 op1 gate_p source_p1 vdd sg13_hv_pmos w=6u l=1.5u
xrp1 tail1 source_p1 vss rppd w=1u l=28.5u b=3
xmn1 on1 gate_n source_n1 vdd sg13_hv_pmos w=6u l=1.5u
xrn1 tail1 source_n1 vss rppd w=1u l=28.5u b=3
xmp2 op2 gate_p source_p2 vdd sg13_hv_pmos w=6u l=1.5u
xrp2 tail2 source_p2 vss rppd w=1u l=28.5u b=3
xmn2 on2 gate_n source_n2 vdd sg13_hv_pmos w=6u l=1.5u
xrn2 tail2 source_n2 vss rppd w=1u l=28.5u b=3
xmp3 op3 gate_p source_p3 vdd sg13_hv_pmos w=6u l=1.5u
xrp3 tail3 source_p3 vss rppd w=1u l=28.5u b=3
xmn3 on3 gate_n source_n3 vdd sg13_hv_pmos w=6u l=1.5u
xrn3 tail3 source_n3 vss rppd w=1u l=28.5u b=3
xmp4 op4 gate_p source_p4 vdd sg13_hv_pmos w=6u l=1.5u
xrp4 tail4 source_p4 vss rppd w=1u l=28.5u b=3
xmn4 on4 gate_n source_n4 vdd sg13_hv_pmos w=6u l=1.5u
xrn4 tail4 source_n4 vss rppd w=1u l=28.5u b=3

* TAILS
xt1 tail1 tail_bias tail_source1 vdd sg13_hv_pmos w=175u l=10u ng=12 ; 11.6 uA, gm/ID 8, L 10 um, area for matching (gmid pmos_tt)
xrt1 vdd tail_source1 vss rppd w=5u l=61.7u b=3 ; 12.9 kOhm, 0.15 V of degeneration, area for matching
xrs1 vdd tail1 vss rppd w=0.5u l=48.1u b=59 ; as xrs0
xcs1 vdd vdd tail1 vss sg13_hv_nmos w=2u l=1u
xt2 tail2 tail_bias tail_source2 vdd sg13_hv_pmos w=175u l=10u ng=12
xrt2 vdd tail_source2 vss rppd w=5u l=61.7u b=3
xrs2 vdd tail2 vss rppd w=0.5u l=48.1u b=59
xcs2 vdd vdd tail2 vss sg13_hv_nmos w=2u l=1u
xt3 tail3 tail_bias tail_source3 vdd sg13_hv_pmos w=175u l=10u ng=12
xrt3 vdd tail_source3 vss rppd w=5u l=61.7u b=3
xrs3 vdd tail3 vss rppd w=0.5u l=48.1u b=59
xcs3 vdd vdd tail3 vss sg13_hv_nmos w=2u l=1u
xt4 tail4 tail_bias tail_source4 vdd sg13_hv_pmos w=175u l=10u ng=12
xrt4 vdd tail_source4 vss rppd w=5u l=61.7u b=3
xrs4 vdd tail4 vss rppd w=0.5u l=48.1u b=59
xcs4 vdd vdd tail4 vss sg13_hv_nmos w=2u l=1u

* SINKS P
* Every sink is sized at 125 C: 0.26 V of degeneration and 0.25 V of overdrive keep it
* saturated down to 0.55 V. The end sinks set the tail current of all four pairs, so each is
* two strings of two sink units, W trimmed like the master tail.
xsp0a1 end_p ibias stack_p0a1 vss sg13_hv_nmos w=55.92u l=9u ng=12 ; four sink units, area for matching
xsp0a2 stack_p0a1 ibias stack_p0a2 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsp0a3 stack_p0a2 ibias stack_p0a3 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsp0a4 stack_p0a3 ibias sink_p0a vss sg13_hv_nmos w=55.92u l=9u ng=12
xrsp0a1 sink_p0a degeneration_p0a vss rppd w=2.8u l=56u b=7
xrsp0a2 degeneration_p0a vss vss rppd w=2.8u l=56u b=7
xsp0c1 end_p ibias stack_p0c1 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsp0c2 stack_p0c1 ibias stack_p0c2 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsp0c3 stack_p0c2 ibias stack_p0c3 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsp0c4 stack_p0c3 ibias sink_p0c vss sg13_hv_nmos w=55.92u l=9u ng=12
xrsp0c1 sink_p0c degeneration_p0c vss rppd w=2.8u l=56u b=7
xrsp0c2 degeneration_p0c vss vss rppd w=2.8u l=56u b=7
xsp1a op1 ibias stack_p1 vss sg13_hv_nmos w=56u l=9u ng=12 ; 6 uA, two L 9 um in series, area for matching (gmid nmos_tt)
xsp1b stack_p1 ibias sink_p1 vss sg13_hv_nmos w=56u l=9u ng=12
xrsp1 sink_p1 vss vss rppd w=2.8u l=56u b=7 ; 43 kOhm, area for matching
xsp2a op2 ibias stack_p2 vss sg13_hv_nmos w=56u l=9u ng=12
xsp2b stack_p2 ibias sink_p2 vss sg13_hv_nmos w=56u l=9u ng=12
xrsp2 sink_p2 vss vss rppd w=2.8u l=56u b=7
xsp3a op3 ibias stack_p3 vss sg13_hv_nmos w=56u l=9u ng=12
xsp3b stack_p3 ibias sink_p3 vss sg13_hv_nmos w=56u l=9u ng=12
xrsp3 sink_p3 vss vss rppd w=2.8u l=56u b=7
xsp4a op4 ibias stack_p4 vss sg13_hv_nmos w=56u l=9u ng=12
xsp4b stack_p4 ibias sink_p4 vss sg13_hv_nmos w=56u l=9u ng=12
xrsp4 sink_p4 vss vss rppd w=2.8u l=56u b=7

* SINKS N
xsn0a1 end_n ibias stack_n0a1 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0a2 stack_n0a1 ibias stack_n0a2 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0a3 stack_n0a2 ibias stack_n0a3 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0a4 stack_n0a3 ibias sink_n0a vss sg13_hv_nmos w=55.92u l=9u ng=12
xrsn0a1 sink_n0a degeneration_n0a vss rppd w=2.8u l=56u b=7
xrsn0a2 degeneration_n0a vss vss rppd w=2.8u l=56u b=7
xsn0c1 end_n ibias stack_n0c1 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0c2 stack_n0c1 ibias stack_n0c2 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0c3 stack_n0c2 ibias stack_n0c3 vss sg13_hv_nmos w=55.92u l=9u ng=12
xsn0c4 stack_n0c3 ibias sink_n0c vss sg13_hv_nmos w=55.92u l=9u ng=12
xrsn0c1 sink_n0c degeneration_n0c vss rppd w=2.8u l=56u b=7
xrsn0c2 degeneration_n0c vss vss rppd w=2.8u l=56u b=7
xsn1a on1 ibias stack_n1 vss sg13_hv_nmos w=56u l=9u ng=12
xsn1b stack_n1 ibias sink_n1 vss sg13_hv_nmos w=56u l=9u ng=12
xrsn1 sink_n1 vss vss rppd w=2.8u l=56u b=7
xsn2a on2 ibias stack_n2 vss sg13_hv_nmos w=56u l=9u ng=12
xsn2b stack_n2 ibias sink_n2 vss sg13_hv_nmos w=56u l=9u ng=12
xrsn2 sink_n2 vss vss rppd w=2.8u l=56u b=7
xsn3a on3 ibias stack_n3 vss sg13_hv_nmos w=56u l=9u ng=12
xsn3b stack_n3 ibias sink_n3 vss sg13_hv_nmos w=56u l=9u ng=12
xrsn3 sink_n3 vss vss rppd w=2.8u l=56u b=7
xsn4a on4 ibias stack_n4 vss sg13_hv_nmos w=56u l=9u ng=12
xsn4b stack_n4 ibias sink_n4 vss sg13_hv_nmos w=56u l=9u ng=12
xrsn4 sink_n4 vss vss rppd w=2.8u l=56u b=7

.ends bota
