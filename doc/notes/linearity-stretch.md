# Linearity stretch row at the hot corners

The stretch row (at most 1.5 % FS) was missed at fast: 1.545 % FS in the CI runs at d289ab2,
e056333 and 3aa2935 (extracted core), and 1.52 to 1.78 % FS at three 125 C crossings
(doc/crossings.md). The locked 3 % FS row held everywhere.

Cause: the residual is the squarer's quartic. A least-squares fit of the fast transfer record of
the CI run at e056333 with the term q Vx Vy (Vx² + Vy²) added leaves 0.064 % FS, against 1.545
without it. At 125 C the mobility falls and the servo raises the triode part's share of R, whose
drop sets the quartic, so q grows from 0.06 (slow) to 0.40 1/V³ (fast).

Attempts, each a `signoff sim signoff/pilwatt.toml transfer --corner C --schematic --samples 0` at
the corner's own supply and temperature, with cells/squarer.sp changed and the replica typed out
again by tools/replica_netlist.py. Baseline (23 um strips, 3/4 um triode units): 1.544 % FS at
fast on the schematic.

| attempt | R_p strips | triode units | linearity fast / tt / slow (% FS) | gain fast / tt / slow (1/V) | vg at slow (V) |
|---|---|---|---|---|---|
| 1 | 2 x 1/27 um (14 kOhm) | 3/4 um | 0.831 / 0.136 / 0.088 | 3.221 / 3.232 / 3.213 | 2.781 |
| 2 | 2 x 1/25 um (13 kOhm) | 3/4 um | 1.161 / 0.356 / 0.062 | 3.209 / 3.225 / 3.209 | 2.698 |
| 3 | 2 x 1/27 um (14 kOhm) | 4/4 um | 1.360 / 0.329 / 0.033 | 3.202 / 3.226 / 3.211 | 2.628 |

A larger linear part leaves the triode devices less of R to carry, so their drop and the quartic
fall at every corner. The price is a higher vg: attempt 1 puts vg 0.22 V below the 3.0 V supply
at slow, past the plan's 0.3 V headroom. Widening the triode devices (attempt 3) gives the
headroom back but also most of the quartic.

Attempt 2 was taken further: R_p strips of 1/25 um in the core cell, in the replica and in the
layout script, which keeps vg within 0.3 V of the supply at slow (2.698 V at 3.0 V).

Checks of that change on single benches (extracted core): transfer at fast
1.162 % FS and 3.209 1/V; mult_ac at fast 6.376 MHz (was 6.334); servo_loop at slow 80.2 deg
with vg 2.698 V; mult_core's own sign-off passes (DRC, LVS, core_bandwidth 6.04 MHz at worst,
area 52427 um²). At the crossings that missed the stretch bar before, transfer gives 1.389 % FS
(ff, bcs, 125 C, 3.0 V, 1.4 V common mode; was 1.783) and 1.125 % FS (ss, wcs, 125 C, 3.0 V; was
1.516). The other crossing runs in doc/crossings.md were not repeated.

The whole sign-off at that change (`bash .ci/run` on a clean clone at commit ee4cc5a, and
`signoff run --release` at the same commit) failed. Four runs of the transfer bench (tt at
-40 C and 3.3 V, and three mismatch samples at tt) and bota_loop at fast stopped on the 30 minute
time-out in their operating point, after gmin and source stepping had failed and the
pseudo-transient started. Every figure that the run did give met its row, the stretch linearity
row among them (1.162 % FS at fast), and both planted faults were caught.

That change was withdrawn, and the channel kept its 1/23 um strips until the attempts below.

## Attempts with the vg headroom

Every attempt below was judged by single transfer runs on the schematic (`signoff sim signoff/pilwatt.toml
transfer --corner C --at temp=T --at vdd=V --schematic --samples 0`, and `signoff sim
tools/crossings.toml transfer --corner X ...` for the crossings, with the settings of
tools/crossings.py), with the replica typed out again each time. Two bars hold the design in a
window: vg at most 0.3 V below the 3.0 V supply at slow and at every crossing, and vg at least
2.0 V, below which the post script takes the servo for out of regulation. The highest vg falls at
ss_passives_bcs (MOS ss, rppd bcs, -40 C, 3.0 V), the lowest at ff_passives_wcs (MOS ff, rppd wcs,
125 C, 3.6 V), and the worst linearity at fast_hot_low with a 1.4 V common mode (fhl14 below).

### The vg budget
vg = vag + VT3 + Vov3, with VT3 raised by the body effect at vag. Operating point at zero input,
schematic:

| design, crossing | vag (V) | VT3 (V) | Vov3 (V) | vg (V) |
|---|---|---|---|---|
| 1/23 um strips, ss_passives_bcs | 1.102 | 0.944 | 0.654 | 2.700 |
| 1/23 um strips, ff_passives_wcs | 0.903 | 0.686 | 0.614 | 2.203 |
| adopted (attempt 8), ss_passives_bcs | 1.102 | 0.943 | 0.597 | 2.642 |
| adopted (attempt 8), ff_passives_wcs | 0.903 | 0.685 | 0.482 | 2.070 |

vag and VT3 alone take 0.457 V of the 0.7 V window between the two crossings, and neither can move
without moving the squarers (vag is VT1 + V0 by design). The window left to Vov3 is what limits the
linearity: a larger R_p share needs a wider triode device, whose overdrive falls more at 125 C
than at -40 C, because the triode part grows with temperature while R_p hardly does.

### Results

| attempt | R_p strips | triode units | R_cm | linearity fast / fhl14 (% FS) | vg at ss_passives_bcs / ff_passives_wcs (V) |
|---|---|---|---|---|---|
| before | 2 x 1/23 um | 3/4 um | none | 1.544 / 1.783 | 2.700 / 2.203 |
| 4 (attempt 2 as it was) | 2 x 1/25 um | 3/4 um | none | 1.161 / 1.389 | 2.747 / 2.230 |
| 5a | 2 x 1/27 um | 3.5/4 um | none | 1.097 / 1.323 | 2.725 / 2.186 |
| 5b | 2 x 1/29 um | 4/4 um | none | 0.971 / 1.195 | 2.723 / 2.156 |
| 5c | 2 x 1/29 um | 5/4 um | none | 1.385 / 1.622 | 2.622 / 2.067 |
| 5d | 2 x 1/31 um | 5.5/4 um | none | 1.126 / 1.356 | 2.647 / 2.059 |
| 6 | 2 x 1/33 um | 3.5/2, 5.25/3, 7/4, 14/8 um | none | 1.099 to 1.168 at fast | 2.616 to 2.627 |
| 7 | 2 x 1/23 um | 3/4 um, floating | 2 x 1/100 um | 0.539 at fast | 2.533 / 1.96 (refused) |
| 8, adopted | 2 x 1/25 um | 3/4 um | 6 x 1/25 um | 0.994 / 1.216 | 2.642 / 2.070 |

- Attempt 4: the 13 kOhm strips of attempt 2 put vg at 2.747 V at ss_passives_bcs, past the
  2.70 V bar, although slow itself stays at 2.698 V.
- Attempt 5: longer strips with wider triode units trade along one line. The cases that meet the
  2.70 V bar (5c, 5d) keep 1.36 % FS or more at fhl14, and 5d leaves only 59 mV above the 2.0 V
  floor at ff_passives_wcs.
- Attempt 6: the unit's geometry at one W/L moves vg by 11 mV at most, so it is no lever.
- Attempt 7: M3 and M4 in series from t1 to t2 with their midpoint free, and the common mode set by
  rppd strips to vag. The triode part then carries no common-mode lift, but its drain end nears
  weak inversion at 125 C, and the quartic turns compressive (q of -2.0 % FS at fast, -8.0 % FS
  with R_p at half). vg fell to 1.96 V at ff_passives_wcs, outside the window.
- Attempt 8: R_cm, a linear rppd path from each t node to vag, across the triode device. The
  common-mode lift of t1 and t2, which is the squarer's quartic, is shared with R_cm, and the
  share left to the triode device falls most at 125 C, where its resistance is largest. R_cm also
  lowers vg at the cold corners. Its lower limit is the 2.0 V floor at ff_passives_wcs: 2 x 1/50 um
  (26 kOhm) gave 0.813 % FS at fast but vg 1.98 V at ff_passives_wcs, which the post script
  refused. 2 x 1/27 um strips, 3.5/4 um units and 2 x 1/70 um gave 1.135 % FS at fhl14 with vg
  2.037 V at ff_passives_wcs and 2.628 V at ss_passives_bcs. Six strips of the R_p strip (39 kOhm)
  keep 70 mV above the floor and 58 mV below the bar.

## Adopted design
Attempt 8 is in cells/squarer.sp, in the replica's R1 (tools/replica_netlist.py, cells/replica.sp)
and in the drawn core (layout/mult_core.py, R_cm strips next to their side's R_p strip in the same
array). The conveyor's branch devices changed with it for the bandwidth (note
conveyor-mirror-bandwidth). Transfer on the extracted core (`signoff sim signoff/pilwatt.toml
transfer --corner C --at temp=T --at vdd=V --samples 0`, crossings with tools/crossings.toml):

| point | gain (1/V) | linearity (% FS) | vg (V) |
|---|---|---|---|
| tt, 27 C, 3.3 V | 3.226 | 0.305 | 2.383 |
| slow, -40 C, 3.0 V | 3.209 | 0.046 | 2.613 |
| fast, 125 C, 3.6 V | 3.216 | 0.990 | 2.128 |
| slow_hot (ss, wcs, 125 C, 3.0 V) | 3.237 | 0.978 | 2.298 |
| fast_hot_low (ff, bcs, 125 C, 3.0 V) | 3.225 | 1.046 | 2.125 |
| fast_hot_low, 1.4 V common mode | 3.241 | 1.212 | 2.127 |
| fast_cold_low (ff, bcs, -40 C, 3.0 V) | 3.196 | 0.076 | 2.420 |
| ss_passives_bcs | 3.200 | 0.190 | 2.642 |
| ff_passives_wcs | 3.230 | 0.704 | 2.070 |
| slow, 1.0 V common mode | 3.206 | 0.043 | 2.611 |
| slow, 1.4 V common mode | 3.217 | 0.111 | 2.615 |

Every crossing found its operating point by gmin stepping. The goal of 1.2 % FS is missed by
0.012 % FS at fast_hot_low with a 1.4 V common mode. The case of attempt 8 with 2 x 1/27 um strips,
3.5/4 um units and 2 x 1/70 um R_cm meets it there on the schematic with 37 mV left above the
2.0 V floor, and we kept the larger margin instead.

The rows read the 9 x 9 transfer bench, whose source never reaches two of the grid corners (note
bench-table-source). On the exact grid the same design reads higher at fast: 1.063 % FS on the 81
points of the 9 x 9 grid and 1.481 % FS on the 41 x 41 grid (doc/linearity_fine.md, extracted
core). The crossings were not run on the fine grid.

## Operating points
The gain row's 27 runs on the extracted core (`signoff sim signoff/pilwatt.toml transfer --corner
tt,slow,fast --samples 0 -j 1`) gave 3.186 to 3.237 1/V, and the stretch row was met at 0.990 %
FS at fast. Three of those runs found their operating point only in the deck's pseudo-transient,
after gmin and source stepping failed: tt at -40 C and 3.3 V, tt at 27 C and 3.0 V, and slow at
-40 C and 3.3 V (2.5 to 4.5 minutes each). The same deck at tt, -40 C, 3.3 V found its point by
gmin stepping with the core of commit 8f7b7d1, and with R_cm but the conveyor's 12/3 um branch
devices, so at this point the failure came with the branch-device change. Whether it follows the
devices or the floating body nets of the new extraction (note extracted-float-nets) was not
traced. With
Newton first (optran 0 1 1 0.1u 10u 0) the two cold points still failed every stepping method.
A scratch copy of the tt, -40 C, 3.3 V deck with a .nodeset of vg, vag, the reference gate, the
BOTA gate lines, ps1, ps0, the servo's n1 and level, vt and vf found its point by gmin stepping.
Its values were read from that run, so it only shows that a start near the working state
converges. The hand-written nodeset of the channel benches must carry this design's vg (2.38 V at
tt, 2.61 V at slow, 2.13 V at fast). That nodeset was later withdrawn (note operating-points).

## Status
Attempt 8 was merged and then taken out of the cells again: with it and the other margins changes in,
the channel's operating points were not robust (note operating-points). The cells keep the 1/23 um
strips, and the sizes of attempt 8 are given above so that it can be applied again.
