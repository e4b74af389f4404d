# Conveyor with common-gate inputs

## What failed
The first cut's conveyor carried 1.71 % FS of the 2.06 % FS offset sigma in the contributor run (tt, schematic, see the note on mismatch contributors): its NMOS output sink 1.21, its half-scale copies 0.99 and its input diodes 0.70. This is the second attempt at the offset row; the first cut was attempt 1.

## Cause
- The NMOS sink pair works into vt, whose low end (about 0.65 V over the grid, 0.55 V allowed at the hot corner) leaves it about 85 mV of degeneration at 8.7 uA.
- The PMOS input diodes sit on the squarer drain nodes, which carry about 70 fF of wiring in the drawn core. For a given pole the diode's effective transconductance is fixed, and with it the threshold error current, gm times sigma VT, whatever the area.

## Fix
The conveyor is rebuilt (cells/cci.sp):
- NMOS common-gate devices take the squarer drains on their sources, so the mirror nodes dn1 and dn2 carry only the mirror gates and short wires;
- PMOS copies of three squarer sides, set on vag, supply three quarters of the standing current at each input;
- the C and D current is turned round at the top, by a PMOS copy added at dn1, so no NMOS mirror works into vt;
- an NMOS sink of 15 uA from a new reference output keeps D1 biased, and half of it is the zero-level current of vt, so the filter's mid-scale branch is gone.

The plan was changed for this and reviewed (doc/design_review.rst, review of the conveyor revision).

## Trials on the way (transfer, mult_ac and the contributor run at tt, schematic)
| trial | conveyor share, % FS | mult_ac tt / fast, MHz | what it showed |
|---|---|---|---|
| standing-current sources alone, first-cut mirrors | 0.98 | 6.14 / 4.94 | the diodes at a quarter of the current lose their pole |
| common-gate inputs, zero-level sink on vag | 1.12, then 0.61 resized | 11.1 / 9.0, then 7.8 / 6.9 | linearity 1.44 % FS at tt and 2.51 at fast: vag moves about 1 mV with the squarers' common mode, and the sink followed it |
| zero-level sink from the reference | 0.71 | 7.8 / 6.8 | linearity back to 0.78 / 0.65 / 1.79 % FS at tt, slow and fast |
| D1 and the output unit at 16/4 um | 0.47 | 6.44 / 5.82 | too much gate on dn1 |
| all signal-path PMOS at L 6 um | | 3.19 / 3.00 | the same, four times over |
| squarer pairs at 200 um2 | | 6.30 / 5.46 | below the 5.5 MHz floor before extraction, so the pairs stay at 128 um2 |
| D2 at 6/3 um over 60 kOhm | | | at slow the C and D common-gate device left saturation (dn2 0.82 V, in2 0.81 V at full scale); D2 is now 12/3 um over 30 kOhm, dn2 at least 1.41 V |

The conveyor as built gives 0.59 % FS in the contributor run at tt (tools/contributors.py offset --only xcore), with mult_ac at 7.37 MHz at tt and 6.48 MHz at fast and linearity 0.82, 0.56 and 1.72 % FS at tt, slow and fast (`signoff sim signoff/pilwatt.toml transfer`, schematic, the rest of the channel at the first cut).
