* typed out by tools/supply_split.py from cells/pilwatt.sp, for the supply_blocks bench
.subckt pilwatt_supplies vdd_reference vdd_bota_x vdd_bota_y vdd_core vdd_replica vdd_servo vdd_trim vdd_filter vdd_buffer vss vxp vxn vyp vyn vref vout trim4 trim3 trim2 trim1 trim0
x1 vdd_reference vdd_bota_x vdd_bota_y vdd_core vdd_replica vdd_servo vdd_trim vdd_filter vdd_buffer vss vxp vxn vyp vyn vref vout vg vg iref_gate iref_gate bota_gate bota_gate vout vt vt trim4 trim3 trim2 trim1 trim0 pilwatt_open_supplies
.ends pilwatt_supplies

.subckt pilwatt_open_supplies vdd_reference vdd_bota_x vdd_bota_y vdd_core vdd_replica vdd_servo vdd_trim vdd_filter vdd_buffer vss vxp vxn vyp vyn vref vout servo_out vg iref_drive iref_gate bota_drive bota_gate sense product vt trim4 trim3 trim2 trim1 trim0
xref vdd_reference vss vref iref_drive iref_gate ib_bota_x ib_bota_y ib_replica vag ib_filter ib_buffer ib_core ib_trim iref
xbx vdd_bota_x vss vxp vxn ib_bota_x a1 b2 c1 d2 a2 b1 c2 d1 bota_drive bota_gate bxn bxn bota
xby vdd_bota_y vss vyp vyn ib_bota_y a1 b2 c2 d1 a2 b1 c1 d2 byp byp byn byn bota
xcore vdd_core vss a1 a2 b1 b2 c1 c2 d1 d2 vg vag ib_core product mult_core
xrep vdd_replica vss vg vag ib_replica ps1 ps0 replica
xsrv vdd_servo vss vag servo_out ps1 servo
xtrim vdd_trim vss ib_trim vt trim4 trim3 trim2 trim1 trim0 trim
xlpf vdd_filter vss vt ib_filter vf lpf
xbuf vdd_buffer vss vf ib_buffer vout sense outbuf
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
.ends pilwatt_open_supplies
