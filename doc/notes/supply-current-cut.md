# Supply current cut

Every bias in the channel is mirrored from I_ref, so bcs rppd at the fast corner raises all of
them by about 11 %. The released design drew 388.5 uA there against the specification's 400 uA.
We took about 25 uA at tt out of the reference, the two BOTAs and the replica, in branches whose
current sets no row's margin. The squarers and the BOTA output branches (masters, copy pairs,
tails, sinks) keep their currents, because they set the bandwidth and the input range.

## Current by block

benches/supply_blocks.sp powers the channel up from zero with a 10 us ramp and `uic`, holds the
inputs at zero until 600 us, steps them to full scale and runs to 1 ms. Every block's supply pin
has its own 0 V source in benches/pilwatt_supplies.sp, which tools/supply_split.py types out from
the instance lines of cells/pilwatt.sp (`make supply-bench`). The post script takes the mean of
the last 40 us before the step and before the end, and gives no figure when the 40 us before
that differ by more than 20 nA, when the block pins do not add up to the supply, or when I_ref
or vg lie outside their windows. No current comes from an operating point.

Zero input, 3.3 V, 27 C, uA, schematic with the extracted core,
`signoff sim signoff/pilwatt.toml supply_blocks --corner C --samples 0` with
`--at vdd=3.3 --at temp=27` at slow and fast. Before is commit 0c77f77 (the released cells),
after is commit e6cd56c.

| block | tt before | tt after | fast before | fast after | slow before | slow after |
|---|---|---|---|---|---|---|
| reference, with the bias lines it sources | 51.54 | 38.86 | 57.28 | 43.18 | 46.85 | 35.32 |
| BOTA X | 71.63 | 67.59 | 79.62 | 75.09 | 65.09 | 61.45 |
| BOTA Y | 71.63 | 67.59 | 79.62 | 75.09 | 65.09 | 61.45 |
| multiplier core | 63.64 | 63.71 | 70.93 | 71.01 | 57.69 | 57.76 |
| replica | 42.28 | 38.30 | 47.12 | 42.68 | 38.33 | 34.72 |
| buffer | 20.51 | 20.51 | 22.81 | 22.81 | 18.62 | 18.62 |
| servo | 15.59 | 15.62 | 17.40 | 17.43 | 14.12 | 14.15 |
| filter | 3.55 | 3.55 | 3.96 | 3.96 | 3.23 | 3.23 |
| trim DAC | 0.16 | 0.16 | 0.18 | 0.18 | 0.15 | 0.15 |
| total, zero input | 340.54 | 315.89 | 378.92 | 351.42 | 309.16 | 286.84 |
| total, full-scale input | 349.18 | 324.54 | 388.51 | 361.03 | 317.02 | 294.70 |

The cut takes 24.7 uA at tt, 27.5 uA at fast and 22.3 uA at slow. The full-scale input adds
about 8.7 uA at tt, all of it in the core. The totals agree with the supply bench to 0.01 uA.

## What was cut

| block | branch | before | after | why no row's margin moves |
|---|---|---|---|---|
| reference | output units of BOTA X, BOTA Y and the replica | 5 uA each | 1.25 uA each | each unit is one 10/8 um finger of a diode unit over a strip of its width four times as long, so the ratio is exact |
| reference | OTA bias branch | 2.5 uA | 1.25 uA | a quarter diode unit into a half-width NMOS diode, so the OTA tail keeps its 2.5 uA |
| BOTA | ibias diode | 5 uA | 1.25 uA | five sink fingers, four L 9 um devices in series, over 200 kOhm; the sinks read 0.13 % low against the old diode at -40 to 125 C, and an error of this line moves every sink and tail alike |
| BOTA | tail line and fold_bias branches | 1 uA each | 0.5 uA each | W halved, R doubled; the tail line sets only the level of the supply node |
| BOTA | loop amplifier fold sinks | 2 uA | 1.5 uA | an amplifier draws twice its fold-sink current, so each saves 1 uA; bandwidth rises and the margin falls by about 3 deg |
| replica | ibias diode and bank copy | 5 uA each | 1.25 uA each | three unit fingers, two in series, over strips four times as long; a pull unit reads 0.06 % low |
| replica | PMOS bank diode | 5 uA | 1.25 uA | a quarter of the width over strips four times as long; a push unit reads within 0.04 % |
| replica | I_S | 3.0 uA | 2.96 uA | trimmed, see below |

The 1.25 uA branches were checked against the units they replace in plain ngspice operating points
of the two structures side by side, mos_tt at -40, 27 and 125 C (scratch decks, not kept). Part of
the BOTA and replica saving is not a cut: the old 20/4 um output units gave about 1.5 % more than
a diode unit, so the BOTA sinks and the replica line now sit 1.5 % lower, at their nominal values.

Not cut:
- The reference diode (10 uA) is set by 1.2 V over R_ref. Halving it needs 240 kOhm, and every
  bench reads I_ref as the top of R_ref over 120 kOhm.
- The reference OTA tail stays at 2.5 uA. At 1.25 uA the OTA let the operating point of bota_loop
  at slow settle with I_ref at 2.84 uA, a second solution that gmin stepping converged to.
- bias_p and the fold cascode bias stay at 0.5 uA (see below).
- The loop amplifier tails stay at 2 uA, because they set the BOTA bandwidth.

## Loop amplifier current

The loop amplifier draws twice its fold-sink current whatever its tail, so only the fold sinks save
current; the tail sets the input pair's gm and with it the loop crossover. Scratch copies of
the configuration with the BOTA cell changed (not kept), `bota_loop --corner slow` and
`mult_ac --corner fast`, with the other cells at an intermediate state of this work (BOTA and
replica lines at 2.5 uA, reference OTA at 1.25 uA):

| tail, fold sinks | saving, both BOTAs | bota_loop at slow | mult_ac at fast |
|---|---|---|---|
| 2 uA, 2 uA (released) | | 64.0 deg | 6.33 MHz |
| 1 uA, 1 uA | 8 uA | 88.0 deg | 5.42 MHz |
| 1.5 uA, 1.5 uA | 4 uA | 73.9 deg | 6.05 MHz |
| 2 uA, 1.5 uA (adopted) | 4 uA | 61.2 deg | 6.46 MHz |

Halving the tail costs 14 % of bandwidth. With 1.5 uA of fold sink each cascode carries 0.5 uA,
which lowers the fold and mirror poles and takes about 3 deg at every corner, while the bandwidth
rises by 2 %.

## What failed on the way

- **Strips of half the width.** The first half units used strips of half the width. The kit adds
  a fixed amount to every strip's width and a bend length that follows the width, so such a strip
  reads 0.6 to 2.2 % below twice the resistance. The core's current fell 0.27 uA and the servo's
  0.10 uA at tt (supply_blocks). Every scaled resistor is now the unit's strip at a multiple of its
  length, or the old strip lengthened to the bent length that doubles it; the core then reads
  63.71 against 63.64 uA.
- **A 1 um PMOS diode for bias_p.** Halving bias_p with a 1/4 um diode let the amplifier tails fall
  by 10 % (1.82 against 2.02 uA in a plain operating point), which raised bota_loop at tt from
  71.2 to 76.0 deg and cost 1.6 % of bandwidth (7.29 against 7.41 MHz at tt). bias_p and the
  cascode bias went back to 0.5 uA.
- **Gain centre.** With the exact quarter unit the replica line carries 1.5 % less than with the
  old unit, and the gain at tt, 27 C, 3.3 V rose from 3.217 to 3.259 1/V. I_S is now 0.592 of a
  bank unit instead of 0.6, which gives 3.218 1/V.
- **Operating points.** See the section below.

## Rows after the cut

Schematic with the extracted core. Runs marked N use the branch's own benches
(`signoff sim signoff/pilwatt.toml BENCH --corner C --samples 0`), runs marked M the benches of
the operating-point work (main at e511872, nodeset and `optran 0 1 1`) with this branch's cells,
both at commit e6cd56c. Released figures are from the CI run at 3aa2935 or from the same benches
on the released cells.

| row | released, tt / slow / fast | after, tt / slow / fast | runs |
|---|---|---|---|
| bota_loop, deg | 71.2 / 64.0 / 80.7 | 68.7 / 61.3 / 78.4 | N / M / M |
| iref_loop, deg | 80.8 / 81.5 / 80.2 | 81.0 / 81.6 / 80.3 | M |
| servo_loop, deg | 74.1 / 77.5 / 69.7 | 74.6 / 77.8 / 70.3 | N / M / M |
| mult_ac, MHz | 7.41 / 8.01 / 6.33 | 7.61 / 8.22 / 6.49 | N / M / M |
| startup, settling error at 500 us, % FS (final output, V) | 1.2e-7 to 4.1e-5 over the corners | - / 4.1e-6 (2.302) / 7.9e-4 (2.319) | M |
| supply at 3.3 V and 27 C, zero and full scale, uA | 340.5, 349.2 / 309.2, 317.0 / 378.9, 388.5 | 315.9, 324.5 / 286.8, 294.7 / 351.4, 361.0 | M |
| trim_sweep at tt, % FS | step at most 0.380, ranges at least 5.599 over the corners | step 0.378, ranges 5.657 up and 5.632 down, no wrong step | M |
| transfer, gain over the nine supply and temperature points, 1/V | 3.181 to 3.227 over 27 runs | 3.197 to 3.223 (5 of 9) / 3.198 to 3.223 (7 of 9) / 3.191 to 3.218 (8 of 9) | M |
| transfer, linearity at the corner, % FS | 0.636 at tt (M, released cells) / 1.545 at fast (CI) | no figure / 0.256 / 1.552 | M |
| offset, 30 samples at tt, % FS | mean 0.18, sigma 1.05 | mean 0.045, sigma 1.08, mean +- 3 sigma -3.20 to +3.29 | N |
| gain, 30 samples at tt, 1/V | mean +- 3 sigma 3.166 to 3.264 | 23 of 30 samples: mean 3.2167, sigma 0.0131 (0.41 %), mean +- 3 sigma 3.177 to 3.256; 7 samples found no operating point | M, `--at temp=27 --at vdd=3.3 --samples 30 -j 1` |

The supply at every crossing of tools/crossings.toml (`signoff sim tools/crossings.toml supply
--corner C` with the settings of tools/crossings.py, M), zero and full scale, uA:

| crossing | released | after |
|---|---|---|
| slow_hot, 125 C, 3.0 V | 308.4 | 280.3, 288.1 |
| fast_hot_low, 125 C, 3.0 V | 377.8 | 343.2, 352.8 |
| fast_cold_low, -40 C, 3.0 V | 391.3 | 355.5, 365.1 |
| ss_passives_bcs, -40 C, 3.0 V | 390.1 | 354.5, 364.1 |
| ff_passives_wcs, 125 C, 3.6 V | 309.7 | 281.4, 289.1 |

The start-up at fast settles later than before, but 1000 times inside its 1 % FS. Transfer points
without a figure are listed under operating points.

The worst crossing falls from 391.3 to 365.1 uA, below the project's 380 uA. At the fast corner,
3.3 V and 27 C the channel draws 361.0 uA, 1.0 uA above the project's 360 uA. The buffer's own
cut is not in these figures.

## Operating points

Every operating point above came from gmin stepping (op_method 1), except mult_ac at tt (N), whose
two points came from the branch benches' 3 ms pseudo-transient, and the runs listed here.
The cut moves ngspice's path to the operating point, and several points that converged on the
released cells no longer do:

| benches | runs without a figure |
|---|---|
| M, commit e6cd56c | 7 of the 30 mismatch samples of transfer at tt; bota_loop, servo_loop and mult_ac at tt, and transfer at tt, 27 C, 3.3 V (gmin and source stepping fail, and the 10 us pseudo-transient leaves vg at 3.29 V); transfer with no operating point at tt (-40 C and 3.6 V, 27 C and 3.6 V, 125 C and 3.3 V), at slow (27 C and 3.0 V, 125 C and 3.3 V) and at fast (-40 C and 3.6 V); transfer at tt, 125 C, 3.0 V by the pseudo-transient (op_method 3) |
| N, commits f0c0da0 and 029d3df | transfer at tt at -40 C and 3.6 V (no operating point) and at 125 C and 3.6 V (vg at 1.11 V); servo_loop at slow, still in its pseudo-transient after 22 min |

The same happens with much smaller changes. On the benches M with the released cells and only
the BOTA fold sinks at 1.5 uA (a scratch copy), mult_ac at tt and bota_loop at slow gave no figure
and supply at fast needed the pseudo-transient (op_method 3), while the released cells converge at
all three and the released cells with only I_S trimmed converged at all five points tried. So the
stepping from the nodeset does not yet hold for a changed design, and the cut cannot land before
it does. One run at tt, 125 C, 3.0 V settled in a wrong state by the pseudo-transient that still
passed the I_ref and vg windows (gain 2.489 1/V, linearity 165 % FS); the row op_transfer_points
refuses it.

## Status
The cut is not in the cells: it was taken out with the other margins changes, for the operating
points (note operating-points). The tables above give its sizes and figures.
