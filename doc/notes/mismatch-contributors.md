# Mismatch contributors

## Method
tools/contributors.py puts a zero current source across the channel of every MOS device and across every rppd body of the whole channel, finds the operating point once, and then drives each source alone in a 1 mHz AC run from that operating point. The output change per ampere, times the device's one-sigma current error, is that device's share:

- MOS: gm times the threshold sigma, and the drain current times the current-factor sigma (with the 3 nm width and length draws of the kit), both from the kit's mismatch library;
- rppd: the body current times the relative sigma of its geometry, measured by the tool on 1000 fixed-seed copies of each geometry.

Shares add in quadrature within a section of a cell (the capital comment above the devices) and within a block. The offset case is the channel at zero input; the gain case takes the least-squares slope over the four grid corners (plus and minus 0.5 V on both inputs), so an error that moves every corner alike drops out.

The run was checked three ways on the first cut at tt (schematic):

| check | contributor run | simulation |
|---|---|---|
| offset sigma | 2.06 % FS | 2.45 % FS from 30 fixed-seed samples (offset bench); the sample sigma of 30 draws is about 13 % uncertain |
| gain sigma | 6.06 % | 6 % from 30 samples (transfer bench, 0.19 1/V) |
| +1 % width on one CCI half-scale copy | 1.06 % FS (current-factor share divided by its sigma) | 1.05 % FS (width step, offset bench) |

## First cut, offset (tt, schematic, one sigma, % FS)
`python3 tools/contributors.py offset` at commit 33f293c, whose cells are those of the first cut.

| group | share |
|---|---|
| CCI output sink (NMOS pair into vt) | 1.21 |
| CCI half-scale copies | 0.99 |
| CCI input diodes | 0.70 |
| squaring pair, each of the four squarers | 0.33 |
| reference output units (mostly the filter's 5 uA) | 0.33 |
| filter PMOS reference branch | 0.32 |
| filter mid-scale current into vt | 0.30 |
| filter NMOS bias from ibias | 0.26 |
| BOTA gate line, each of four | 0.25 |
| filter transresistance | 0.20 |
| reference OTA | 0.18 |
| BOTA sinks, each of four | 0.17 |
| reference PMOS diode | 0.16 |
| reference resistor | 0.15 |
| by block: CCI 1.71, filter 0.55, reference 0.43, each BOTA 0.43, each squarer 0.33, filter OTA 0.14, buffer 0.16 | |
| total | 2.06 |

Against the hand account of the plan (Budgets, offset): the CCI carries 1.71 % FS where the plan had about 1.7, but its largest part is the NMOS output sink (1.21), which the plan did not single out; the sink works into vt, whose low end leaves it only 85 mV of degeneration. The zero-level chain carries 0.55 in the filter and about 0.35 in the reference, against 0.6 in the plan. BOTA branch currents give 0.60 for both transconductors against about 1.0, and the squarer pairs 0.67 against 0.8.

## First cut, gain (tt, schematic, one sigma, % of gain)
`python3 tools/contributors.py gain` at commit 33f293c.

| group | share |
|---|---|
| servo sense mirror (S1 and S0 copies and the NMOS turn-round) | 3.47 |
| replica drain loads | 1.88 |
| replica test current source (push) | 1.56 |
| each BOTA gate line (end-node device xmp0 or xmn0 alone 1.22) | 1.45 |
| replica R1 squaring pair | 1.38 |
| replica bias | 1.24 |
| replica R0 squaring pair | 1.21 |
| each BOTA sink line (end-node sink alone 0.80) | 1.02 |
| replica R1 triode part | 0.55 |
| servo target current | 0.53 |
| replica R1 input resistors | 0.47 |
| servo OTA first stage | 0.41 |
| by block: servo 3.55, replicas 2.74 (R1 1.56, R0 1.21 besides), each BOTA 2.51, reference 0.33 | |
| total | 6.06 |

Not foreseen by the plan: each BOTA carries 2.5 % of gain. The end-node device of each side sets the transconductance of the whole BOTA, and it runs class A from about 1 to 11 uA, so its threshold error gives an error current that changes with the signal. The plan's gain budget had no BOTA row. The sense mirror's share (3.5) and the replica's (R1, R0, push, bias and drain loads, about 3.5 together) match the plan's account of about 4 and 2 to 2.5.

## Sizing from the tables
- Offset: the CCI is rebuilt so that no NMOS mirror carries the product into vt and the squarer drains hang on common-gate inputs; the zero-level current comes from the core itself (note conveyor-common-gate).
- Gain: the servo's sense path is reworked along the plan's Budgets section, and the BOTA end-node device and sink get the matching that their gain share asks for.

## As built, offset (tt, schematic, one sigma, % FS)
`python3 tools/contributors.py offset -j 2` at commit 52abed6 (the conveyor with common-gate
inputs, the reworked BOTA output stage, the servo sense path of the matching revision). The run
reads the cells' schematics, so the core's wiring is not in it.

| group | share |
|---|---|
| conveyor, A and B branch (D1 and its output unit) | 0.430 |
| squaring pair, each of the four squarers | 0.335 |
| conveyor, zero-level sink | 0.256 |
| conveyor, C and D branch (D2 and its copy) | 0.248 |
| conveyor, standing-current sources | 0.176 |
| reference output units | 0.161 |
| reference OTA | 0.133 |
| filter OTA1 mirror load | 0.098 |
| buffer feedback pair | 0.093 |
| filter transresistance | 0.092 |
| BOTA tails, each BOTA | 0.073 |
| BOTA sinks, each side of each BOTA | 0.054 |
| by block: conveyor 0.59, each squarer 0.34, reference 0.23, filter OTA1 0.14, buffer 0.13, each BOTA 0.11, buffer amplifier 0.09, filter 0.09; servo and replicas 0.00 | |
| total | 0.962 |

The largest single device is the conveyor's output unit xm3 (0.33 % FS), then the upper halves of
the squaring pairs (0.21 % each). The offset bench with 30 fixed-seed samples on the extracted
core (`signoff sim signoff/pilwatt.toml offset --corner C -j 3`) gives:

| corner | mean, % FS | sigma, % FS | mean +- 3 sigma, % FS | row, within +-5 % FS |
|---|---|---|---|---|
| tt | +0.56 | 0.91 | -2.17 to +3.29 | met |
| slow | +0.08 | 0.83 | -2.42 to +2.58 | met |
| fast | +0.69 | 0.67 | -1.33 to +2.71 | met |

The contributor total (0.96 % FS) and the sampled sigma at tt (0.91 % FS) agree within the
13 % uncertainty of a 30-sample sigma. The first cut's 2.06 % FS became 0.96 % FS: the conveyor
went from 1.71 to 0.59 and the BOTAs from 0.43 to 0.11 each, while the squaring pairs stayed at
128 um2 a side and now lead after the conveyor.

## As built, gain (tt, schematic, one sigma, % of gain)
`python3 tools/contributors.py gain -j 2` at commit 52abed6, over the four grid corners. Corner gain
of the run 3.2384 1/V.

| group | share |
|---|---|
| replica R1 squaring pair | 0.282 |
| replica R0 squaring pair | 0.226 |
| replica drain loads (the S0 mirror) | 0.186 |
| replica R1 triode part | 0.152 |
| servo OTA first stage | 0.130 |
| reference output units | 0.127 |
| replica R1 input resistors | 0.123 |
| replica NMOS line | 0.114 |
| replica push units | 0.100 |
| BOTA degeneration resistor, each BOTA | 0.094 |
| core triode part, each squarer | 0.093 |
| replica PMOS bank | 0.089 |
| conveyor, A and B branch | 0.077 |
| reference OTA | 0.074 |
| BOTA masters, each BOTA | 0.064 |
| replica I_S | 0.061 |
| by block: replicas 0.49, reference 0.16, servo 0.13, each BOTA 0.12, each squarer 0.10, conveyor 0.09, buffer 0.05, filter 0.04 | |
| total | 0.603 |

Not foreseen by the plan: each core squarer's triode part (0.09 % a cell), which the servo does not
see, and the reference's output units (0.13 %), which feed the replica and the BOTAs from separate
copies. The transfer bench with 30 fixed-seed samples on the extracted core gives:

| run | mean, 1/V | sigma | mean +- 3 sigma, 1/V |
|---|---|---|---|
| tt, -40 C, 3.3 V (`signoff sim signoff/pilwatt.toml transfer --corner tt --at temp=-40 --at vdd=3.3`, before the replica strip change) | 3.2206 | 0.017 1/V (0.53 %) | 3.187 to 3.254 (sample extremes) |
| slow (`make gain-mismatch-slow`, doc/gain_mismatch_slow.md), 28 of 30 samples | 3.1974 | 0.0203 1/V (0.63 %) | 3.137 to 3.258 |

At slow, sample 14 found no operating point and sample 18's operating point had vg at 1.77 V,
which the post script refuses; both are listed in signoff/pending.
