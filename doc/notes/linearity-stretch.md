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

Result: the change was withdrawn, and the channel keeps its 1/23 um strips. The stretch row stays
missed at fast (1.545 % FS), with three attempts recorded here. Adopting attempt 2 needs an
operating-point method that converges with the changed core at those points first.
