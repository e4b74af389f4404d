.subckt pilwatt vdd vss vxp vxn vyp vyn vref vout trim4 trim3 trim2 trim1 trim0
x1 vdd vss vxp vxn vyp vyn vref vout vg vg iref_gate iref_gate bota_gate bota_gate vout vt vt trim4 trim3 trim2 trim1 trim0 pilwatt_open
.ends pilwatt

* The same channel with each loop open at a block port, for the loop and bandwidth benches:
* servo output and the triode gate line, reference OTA and pass gate, the positive local loop of
* BOTA X, the buffer output and its feedback pair, and the product current and the vt node.
.subckt pilwatt_open vdd vss vxp vxn vyp vyn vref vout servo_out vg iref_drive iref_gate bota_drive bota_gate sense product vt
+ trim4 trim3 trim2 trim1 trim0

* REFERENCE
* the servo's share of I_ref goes straight into the vag diode
xref vdd vss vref iref_drive iref_gate ib_bota_x ib_bota_y ib_replica vag ib_filter ib_buffer ib_core ib_trim iref

* TRANSCONDUCTORS
* outputs in port order op1..op4 on1..on4; cell A takes +-(Ix + Iy), B the opposite,
* C takes +-(Ix - Iy) and D the opposite
xbx vdd vss vxp vxn ib_bota_x a1 b2 c1 d2 a2 b1 c2 d1 bota_drive bota_gate bxn bxn bota
xby vdd vss vyp vyn ib_bota_y a1 b2 c2 d1 a2 b1 c1 d2 byp byp byn byn bota

* MULTIPLIER AND SERVO
xcore vdd vss a1 a2 b1 b2 c1 c2 d1 d2 vg vag ib_core product mult_core
xrep vdd vss vg vag ib_replica ps1 ps0 replica
xsrv vdd vss vag servo_out ps1 servo

* OFFSET TRIM
xtrim vdd vss ib_trim vt trim4 trim3 trim2 trim1 trim0 trim

* AVERAGING AND OUTPUT
xlpf vdd vss vt ib_filter vf lpf
xbuf vdd vss vf ib_buffer vout sense outbuf

* WIRE LOADS
* core input nodes run about 150 um from each transconductor, bias lines about 300 um
xwa1 a1 vss cparasitic c=25f
xwa2 a2 vss cparasitic c=25f
xwb1 b1 vss cparasitic c=25f
xwb2 b2 vss cparasitic c=25f
xwc1 c1 vss cparasitic c=25f
xwc2 c2 vss cparasitic c=25f
xwd1 d1 vss cparasitic c=25f
xwd2 d2 vss cparasitic c=25f
xwvg vg vss cparasitic c=30f
xwag vag vss cparasitic c=30f
xwp1 ps1 vss cparasitic c=20f
xwp0 ps0 vss cparasitic c=20f
xwvt vt vss cparasitic c=20f
xwvf vf vss cparasitic c=20f
xwbx ib_bota_x vss cparasitic c=40f
xwby ib_bota_y vss cparasitic c=40f
xwrp ib_replica vss cparasitic c=40f
xwfl ib_filter vss cparasitic c=40f
xwbf ib_buffer vss cparasitic c=40f
xwcr ib_core vss cparasitic c=40f
xwtr ib_trim vss cparasitic c=40f

.ends pilwatt_open
