.subckt servo vdd vss vag vg ps1

* VAG DIODE
* the reference pushes 5 uA into vag; 10/16 um is M1 scaled by 5/4, so each squarer
* side runs at 4 uA with V0 = vag - VT
xdv1 vag vag dvs vss sg13_hv_nmos w=10u l=8u
xdv2 dvs vag vss vss sg13_hv_nmos w=10u l=8u
* vg couples into vag through every triode gate, and vag moves S0 and S1 alike, but S0 returns
* through the slow mirror; the capacitor holds vag still near the loop crossing
xcv vag vss cap_cmim w=82u l=82u ; 10 pF

* DRAIN LEVEL
* One core squarer pair at zero input into a PMOS diode unit (8/2 um over 30 kOhm) sets level, the
* OTA's reference and the return of the error resistor, which the error node ps1 and the mirror
* diode ps0 follow. Its current is not mirrored, so the resistor's current stays out of the balance
* at ps1.
xrlv vdd lvs vss rppd w=1u l=115u
xplv level level lvs vdd sg13_hv_pmos w=8u l=2u
xlv1a level vag lv1 vss sg13_hv_nmos w=8u l=8u
xlv1b lv1 vag vss vss sg13_hv_nmos w=8u l=8u
xlv2a level vag lv2 vss sg13_hv_nmos w=8u l=8u
xlv2b lv2 vag vss vss sg13_hv_nmos w=8u l=8u

* ERROR RESISTOR
* from ps1 to level; the OTA offset enters as offset/200 kOhm of I_S
xre ps1 level vss rppd w=0.5u l=389u

* PMOS BIAS
* 2 uA from the vag line into a 4/4 um PMOS diode (gmid pmos_tt gm/ID 8, L 4 um)
xnb1 pb vag nbs vss sg13_hv_nmos w=4u l=8u
xnb2 nbs vag vss vss sg13_hv_nmos w=4u l=8u
xpb pb pb vdd vdd sg13_hv_pmos w=4u l=4u

* OTA FIRST STAGE
* NMOS pair, since ps1 and level sit at 1.5 V at slow and 2.3 V at fast.
* 40/8 um for offset, at 62 nA a side in weak inversion (gm about 2 uS); ps1 drives the diode
* side, so vg falls when S1 - S0 falls below I_S.
xnt1 tail vag nts1 vss sg13_hv_nmos w=0.5u l=8u ; 0.125 uA, 1/40 of the vag diode
xnt2 nts1 vag nts2 vss sg13_hv_nmos w=0.5u l=8u
xnt3 nts2 vag nts3 vss sg13_hv_nmos w=0.5u l=8u
xnt4 nts3 vag vss vss sg13_hv_nmos w=0.5u l=8u
xn1 n1d ps1 tail vss sg13_hv_nmos w=40u l=8u
xn2 n1 level tail vss sg13_hv_nmos w=40u l=8u
xp1 n1d n1d vdd vdd sg13_hv_pmos w=2u l=10u ; strong inversion, so the load adds little offset
xp2 n1 n1d vdd vdd sg13_hv_pmos w=2u l=10u

* OTA SECOND STAGE
* 4 uA into vg; the PMOS can take vg to vdd - 0.2 V
xp3 vg n1 vdd vdd sg13_hv_pmos w=16u l=2u
xn3 vg vag ns3 vss sg13_hv_nmos w=8u l=8u ; 4 uA, 4/5 of the vag diode
xn4 ns3 vag vss vss sg13_hv_nmos w=8u l=8u

* COMPENSATION
xcc n1z vg cap_cmim w=63.2u l=63.2u ; 6 pF
xrz n1 n1z vss rppd w=1u l=77u

* START-UP
* while vg is too low for the triode devices, det rises, the two inverters turn on xsu and
* xsu pulls n1 down so the output stage lets vg rise; in operation only the 0.25 uA into det flows
xdet det vg vag vss sg13_hv_nmos w=6u l=4u
xpd det pb vdd vdd sg13_hv_pmos w=0.5u l=4u
xinv up det vag vss sg13_hv_nmos w=2u l=1u
xpu up pb vdd vdd sg13_hv_pmos w=0.5u l=4u
xinv2 kick up vdd vdd sg13_hv_pmos w=2u l=1u
xnk1 kick vag nks vss sg13_hv_nmos w=0.5u l=8u
xnk2 nks vag vss vss sg13_hv_nmos w=0.5u l=8u
xsu n1 kick vss vss sg13_hv_nmos w=2u l=1u

* WIRE LOADS
xwe ps1 vss cparasitic c=20f
xwl level vss cparasitic c=20f
xwg vg vss cparasitic c=40f

.ends servo
