# Product bandwidth at the slow, hot crossing

## What failed
- mult_ac on the extracted core gave 5.43 MHz at slow_hot (MOS ss, rppd and cap_cmim wcs,
  125 C, 3.0 V) in doc/crossings.md, short of the 5.5 MHz that we hold at every crossing. With
  the R_cm strips of the squarer (note linearity-stretch, attempt 8) it gave 5.387 MHz
  (`signoff sim tools/crossings.toml mult_ac --corner slow_hot --at temp=125 --at vdd=3.0
  --samples 0`, extracted core). The three corners held 6 MHz: 7.427 MHz at tt, 8.073 MHz at slow
  and 6.279 MHz at fast, each at its own temperature and supply.

## Cause
The conveyor's mirror nodes dn1 and dn2 set the pole. We took the netlist of the slow_hot run,
read the AC voltage of each node from the x input, and added 20 fF at one node group at a time
(scratch decks, extracted core):

| node | response at 5.4 MHz | 20 fF more moves the product at 5.4 MHz by |
|---|---|---|
| squarer inputs a1 to d2 | -1.0 dB, -46 deg (the BOTA's output pole included) | -0.08 dB for all eight together |
| triode nodes t1, t2 of the four squarers | -1.0 dB, -48 deg | -0.03 dB for all eight |
| squarer drains sum and diff | -1.6 dB, -64 deg | no change |
| dn1 | -2.9 dB, -95 deg | -0.11 dB |
| dn2 | -2.3 dB, -84 deg | -0.15 dB |

Each mirror node carries the gates of its PMOS diode and copies, which were 12/3 um, and it sees
the diode's 1/gm in series with its 30 or 40 kOhm of degeneration. At 125 C and wcs rppd both the
1/gm and the degeneration are at their highest.

## Fix
The five branch devices (xm1a, xm1b, xm3, xm2, xm2c) are 10/2.5 um, at the same W/L and gm/ID
(6.6 for xm2, 5.2 for xm1a at tt) with 31 % less gate area. Schematic runs of the channel at
slow_hot (`signoff sim tools/crossings.toml mult_ac --corner slow_hot --at temp=125 --at vdd=3.0
--schematic --samples 0`, squarer with R_cm):

| branch devices | gate area | mult_ac (MHz) |
|---|---|---|
| 12/3 um | 36 um2 | 6.198 |
| 18/2 um | 36 um2 | 6.698 |
| 10/2.5 um | 25 um2 | 7.269 |
| 8/2 um | 16 um2 | 8.386 |

We took 10/2.5 um, since the threshold mismatch of these devices is a leading share of the offset
and grows as the inverse root of the area (1.2 times at 25 um2, 1.5 times at 16 um2). The layout
draws each device as two 5/2.5 um units in the same order as before. mult_ac on the extracted
core, each at its own temperature and supply:

| corner | before (MHz) | after (MHz) |
|---|---|---|
| tt | 7.427 | 8.831 |
| slow | 8.073 | 9.925 |
| fast | 6.279 | 7.194 |
| slow_hot | 5.387 | 6.153 |
| ff_passives_wcs | | 6.419 |

core_ac of the drawn core's configuration (`signoff sim signoff/mult_core.toml core_ac --corner
tt,slow,fast --samples 0`) gives 8.138, 8.258 and 7.694 MHz. The other crossings of mult_ac were
not run again.

The offset bench with 30 samples at tt on the extracted core (`signoff sim signoff/pilwatt.toml
offset --corner tt --samples 30 -j 2`) gives a sigma of 0.978 % FS and a mean of 0.71 % FS, so
mean +- 3 sigma spans -2.22 to 3.65 % FS against the +-5 % FS of the row. The CI run at 3aa2935
gave 1.05 and 0.18 % FS at tt. The new devices change every sample's draws, and the nominal
offset at tt moved only from 0.237 to 0.260 % FS with the change (`--samples 0`). A contributor
run (`python3 tools/contributors.py offset -j 2`) stopped on its one-hour time-out on this
machine and gave no table. Slow and fast were not sampled.

## Status
The 10/2.5 um branch devices are not in the cells: they were taken out with the other margins changes,
for the operating points (note operating-points).
