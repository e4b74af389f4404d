* SERVO
* vag: the 10/16 um diode at 5 uA, VT + sqrt(5 uA / 51.6 uA/V2) = 0.58 + 0.31
.nodeset v(vag)=0.89
* vg: the middle of the hand range over corners, 2.17 V (ff, 125 C) to 2.67 V (ss, -40 C). Newton
* from a start below the servo's point ran into singular matrices at -40 C (2.14 V, the tt figure
* vag + VT3 with body effect + 0.45 V of triode overdrive, failed at ff and at ss)
.nodeset v(vg)=2.42 v(servo_out)=2.42
* level and error node: vdd less 8 uA through 30 kOhm and the 8/2 um PMOS diode with body effect (1.08)
.nodeset v(xsrv.level)={vdd-1.32} v(ps1)={vdd-1.32}
* first stage: vdd less the source-gate voltage of the 16/2 um output PMOS at 4 uA (0.85), and of
* the 2/10 um load diode at 62 nA (0.82)
.nodeset v(xsrv.n1)={vdd-0.85} v(xsrv.n1d)={vdd-0.82}

* REFERENCE
* gate and drive: vref + VT of the pass device at 1.2 V of source-bulk bias (0.86) + 0.08 V at 10 uA
.nodeset v(iref_gate)=2.14 v(iref_drive)=2.14

* TRANSCONDUCTORS
* gate lines: the supply node 0.55 V below vdd, 6 uA through 30 kOhm (0.18), source-gate voltage of
* the 6/1.5 um PMOS at 6 uA with body effect (1.15)
.nodeset v(bota_gate)={vdd-1.88} v(bota_drive)={vdd-1.88} v(bxn)={vdd-1.88}
.nodeset v(byp)={vdd-1.88} v(byn)={vdd-1.88}

* FILTER AND BUFFER
* zero levels: vt at 1.05 V, and vf where vout = 2 vf - 0.6 V reads 1.5 V
.nodeset v(vt)=1.05 v(vf)=1.05
