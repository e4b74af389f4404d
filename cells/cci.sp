.subckt cci vdd vss in1 in2 out vag ibias

* STANDING-CURRENT SOURCES
xkn1a kd vag kn1 vss sg13_hv_nmos w=8u l=8u
xkn1b kn1 vag vss vss sg13_hv_nmos w=8u l=8u
xrkd vdd skd vss rppd w=1u l=531u
xmkd kd kd skd vdd sg13_hv_pmos w=20u l=8u
xrk1 vdd sk1 vss rppd w=4u l=708u
xmk1 in1 kd sk1 vdd sg13_hv_pmos w=60u l=8u
xrk2 vdd sk2 vss rppd w=4u l=708u
xmk2 in2 kd sk2 vdd sg13_hv_pmos w=60u l=8u

* COMMON-GATE INPUTS
xrkb vdd skb vss rppd w=1u l=1062u
xmkb vcas kd skb vdd sg13_hv_pmos w=10u l=8u
xcgb vcas vcas rb vss sg13_hv_nmos w=10u l=1u
xrb rb vss vss rppd w=0.5u l=885u
xcg1 dn1 vcas in1 vss sg13_hv_nmos w=20u l=1u
xcg2 dn2 vcas in2 vss sg13_hv_nmos w=20u l=1u

* C AND D BRANCH
xr2 vdd s2 vss rppd w=2u l=231u
xm2 dn2 dn2 s2 vdd sg13_hv_pmos w=12u l=3u
xr2c vdd s2c vss rppd w=2u l=231u
xm2c dn1 dn2 s2c vdd sg13_hv_pmos w=12u l=3u

* ZERO-LEVEL SINK
xzd ibias ibias zd vss sg13_hv_nmos w=16u l=8u
xrzd zd vss vss rppd w=2u l=1230u
xz1 dn1 ibias zs1 vss sg13_hv_nmos w=16u l=8u
xrz1 zs1 vss vss rppd w=2u l=1230u
xz2 dn1 ibias zs2 vss sg13_hv_nmos w=16u l=8u
xrz2 zs2 vss vss rppd w=2u l=1230u
xz3 dn1 ibias zs3 vss sg13_hv_nmos w=16u l=8u
xrz3 zs3 vss vss rppd w=2u l=1230u

* A AND B BRANCH
xr1a vdd s1a vss rppd w=2u l=308u
xm1a dn1 dn1 s1a vdd sg13_hv_pmos w=12u l=3u
xr1b vdd s1b vss rppd w=2u l=308u
xm1b dn1 dn1 s1b vdd sg13_hv_pmos w=12u l=3u
xr3 vdd s3 vss rppd w=2u l=308u
xm3 out dn1 s3 vdd sg13_hv_pmos w=12u l=3u

.ends cci
