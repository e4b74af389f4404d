# Servo sense path for gain under mismatch

The servo forces S1 - S0 = I_S, so every error current at the replica drains enters the gain
divided by I_S. The first cut took S1 and S0 through separate copies and an NMOS turn-round with
I_S at 1.64 uA, and its gain sigma was 6 % over 30 samples at tt. This revision follows the
matching plan of the architecture (section Budgets, gain under mismatch).

## Structure

- R1 and R0 have their own squaring pairs, built from the core squarer's 8/8 um unit at the core's
  W/L. R1 also has its own R_p strips and triode devices from the core's units.
- R0's inputs carry no current, so a core squarer's nodes at zero input sit exactly at vag. R0's
  gates are tied to vag and R0 has no R_p or triode part. This also keeps S0 defined while the
  triode devices are off.
- One PMOS mirror. Its diode carries S0 from R0's drain (ps0), and its copy returns S0 into R1's
  drain (ps1), the error node. I_S is injected there from a PMOS bank.
- The PMOS bank has 0.8 V of rppd degeneration and gives the push current I_T = 10 uA and I_S.
  It is fed from the replica's 5 uA input through an NMOS line, whose units also pull I_T out of
  R1's falling input.
- The OTA has an NMOS input pair. It compares ps1 with a drain level node, and a 200 kOhm error
  resistor runs from ps1 to that node. The level node is one CCI input unit fed by one core
  squarer pair with its gates at vag. Its current is not mirrored, so the resistor's current stays
  out of the balance at ps1.
- A 10 pF capacitor holds vag still near the loop crossing.

The replica cell is regular, so tools/replica_netlist.py types it out from the core's unit sizes
(`make replica`). A test checks that the committed cell is the script's output and that the
composite W/L of each array is the core's.

## Sizes

| group | size | reason |
|---|---|---|
| R1 and R0 squaring pairs | each side 3 strings of 6 core units (8/8 um) in series, W/L 0.5, 1152 um2 | largest share; DC nodes, so area costs no bandwidth |
| R1 input resistors | each arm 3 strings of 6 core strips (1/23 um), 46 squares, 414 um2 | share scales with area; the core's strip keeps its head share of R |
| R1 triode part | each arm 6 strings of 3 core devices (3/4 um), W/L 1.5, 216 um2 | share scales with area; the drawn core's unit keeps its narrow-width shift |
| S0 mirror | diode and copy each two 70/8 um in series (W/L 4.4, 1120 um2) over 3 strings of 3 CCI strips (1/115 um, 30 kOhm, 1035 um2) | about 0.06 % a side; width set so ps0 meets the core drains |
| PMOS bank units | 32/4 um over 160 kOhm (1.5/922.5 um, 1384 um2) at 5 uA | degeneration carries the matching, so the strips hold the area |
| push | two bank units, 10 uA | |
| I_S | 19.2/4 um over 268 kOhm (1.15/1183 um), 3.0 uA at tt | centred on the fitted gain |
| NMOS line units | 120/10 um over 60 kOhm (2.5/576 um) at 5 uA: diode, bank copy, two pull units | pull headroom at 125 C, below |
| drain level | one CCI input unit (8/2 um over 1/115 um) and one core pair at vag | OTA reference at the core's drain voltage |
| OTA | NMOS pair 40/8 um at 62 nA a side, PMOS load 2/10 um, tail 1/40 of the vag diode; second stage PMOS 16/2 um at 4 uA; 6 pF and 20 kOhm Miller | offset over 200 kOhm is 0.13 % of gain |

Units of other widths were tried first and rejected. At equal current density a 24/8 um pair
unit sits 4.6 mV below two 8/8 um units, and an 18/4 um triode device conducts 2.2 % more than
three 6/4 um devices (ngspice operating point, tt, ss and ff, 27 C). Either would shift the
replica against the core over corners, so every replica array repeats the core's own unit.

## Mismatch shares

`python3 tools/contributors.py gain --only xsrv,xrep,xref -j 2`, schematic, tt, one sigma in % of
gain. The second column is the first cut, the third this revision.

| group | first cut | this revision |
|---|---|---|
| sense mirror (first cut: xmz1, xmz2, xms1, xms0) | 3.463 | |
| drain loads (first cut: xmd1, xmd0; now the S0 mirror) | 1.865 | 0.183 |
| test current source (push) | 1.562 | 0.102 |
| R1 squaring pair | 1.381 | 0.283 |
| bias (now NMOS line) | 1.235 | 0.117 |
| R0 squaring pair | 1.206 | 0.227 |
| R1 triode part | 0.552 | 0.159 |
| target current | 0.530 | 0.060 |
| R1 input resistors | 0.467 | 0.119 |
| OTA first stage | 0.414 | 0.133 |
| vag diode | 0.302 | 0.003 |
| reference output units | 0.280 | 0.126 |
| test current sink (pull) | 0.156 | 0.027 |
| PMOS bank | | 0.091 |
| servo start-up, PMOS bias, drain level | 0.111 | 0.001 |
| reference OTA, PMOS diode and resistor | 0.163 | 0.158 |
| total | 4.899 | 0.548 |

Servo and replicas with the reference's output units come to 0.524 %. The run over the whole
channel (`python3 tools/contributors.py gain -j 2`) gives 0.659 % in all, with each BOTA at
0.156 %. The first cut's BOTA share of 2.51 % each came mostly through the old sense path. Its
I_S was a copy of the vag line, so a BOTA error current that moved vag moved I_S against S1 - S0.

## Figures

All from the schematic, `signoff sim signoff/pilwatt.toml BENCH --corner C -j 2`, with
`--samples 0` on transfer except for the mismatch run.

| figure | tt | slow | fast |
|---|---|---|---|
| gain over the 9 supply and temperature points, 1/V | 3.170 to 3.200 | 3.173 to 3.202 | 3.166 to 3.197 |
| gain at the corner itself, 1/V | 3.197 | 3.179 | 3.182 |
| linearity, % FS | 0.82 | 0.46 | 1.65 |
| vg_max_v over the 9 points | 2.523 | 2.617 | 2.427 |
| servo_pm, deg | 73.6 | 77.0 | 69.1 |
| startup settle_err_pct | 4.4e-9 | 8.5e-9 | 2.1e-9 |
| startup final_v, V | 2.304 | 2.297 | 2.308 |
| startup iref_ua | 10.003 | 9.998 | 10.008 |
| startup_ramp settle_err_pct | 7.4e-9 | 4.2e-9 | 9.7e-9 |
| startup_late settle_err_pct | 7.4e-9 | 3.5e-9 | 2.6e-10 |
| supply at 3.3 V and 27 C, zero and full scale, uA | 316.1, 325.3 | 287.3, 295.6 | 351.4, 361.7 |

Over all 27 points of the three corners the gain spans 3.166 to 3.202 1/V (-1.1 % to +0.1 % of
3.2). The first cut spanned 3.171 to 3.265. vg comes closest to its limit at slow, 3.0 V and
-40 C (2.616 V against 2.7 V). Transfer at slow with `--at temp=125` gives 3.189 to 3.194 1/V and
vg at most 2.449 V. The supply current at tt is 5.3 uA below the first cut's (321.4 and
330.7 uA in the same bench).

Gain with 30 mismatch samples at tt (`signoff sim signoff/pilwatt.toml transfer --corner tt
--samples 30 -j 2`): mean 3.2045 1/V (+0.14 %), sigma 0.0253 1/V (0.79 %), three-sigma bounds
3.129 to 3.280 1/V. The row gain_mismatch is met on the schematic.

## Start-up

The servo's start-up circuit is unchanged. The startup benches begin with vg at 0 V, where the
triode devices are off. To show the wrong state itself, scratch copies of the startup deck held
vg at 0.3 V through a switch for 200 us with supply and reference up, then released it. In the
held state the detector's output (kick) sat at vdd and pulled n1 low, and ps1 sat at 0.08 to
0.17 V, because R1's pair is fully on while its inputs float high. After release vg rose at once
and the output settled to its normal value (2.304, 2.297 and 2.308 V at tt, slow and fast) within
500 us. With the kick device removed the channel also recovered, because the OTA alone has the
right sign in this state.

## Drain voltages

With the common-gate conveyor the squarer drains sit about 1 V above ground, and the replica pairs
end in common-gate devices at the conveyor's density on a copy of its vcas branch, so d1 and d0
follow the core drains while ps1 and ps0 stay at the drain level for the OTA's NMOS pair.
benches/drains.sp prints them with the inputs at zero, and signoff/pilwatt.toml lists it as a
bench with no row (`signoff sim signoff/pilwatt.toml drains --corner tt,slow,fast`, extracted core,
every other block on the schematic).

| corner | core drain (conveyor sum input), V | R1 drain d1, mV from core | R0 drain d0, mV from core | level and ps1, V |
|---|---|---|---|---|
| tt | 0.9835 | -15.1 | -13.2 | 1.8835 |
| slow | 0.9800 | -14.8 | -12.9 | 1.5163 |
| fast | 0.9830 | -14.9 | -12.9 | 2.2720 |

On the schematic the replica drains sat 4 to 6.5 mV from the core's; the extracted core's
drains read about 9 mV higher. At the pairs' length of 16 um this moves their current by well
under 0.1 %, and the gain row takes it in with the rest. ps1 stays between about 1.1 V at slow
(NMOS pair and its tail) and vdd - 1.0 V (I_S source over its 0.8 V of degeneration); these
bounds are hand estimates.

## Pull headroom

The pull units work into R1's falling input. At ff, 125 C and 3.0 V (`signoff sim
signoff/pilwatt.toml drains --corner fast --at temp=125 --at vdd=3.0`, extracted core) that node
sits at 0.717 V, and a pull unit needs 0.302 V of degeneration plus 0.173 V of vdsat, 0.53 V with
50 mV added. The replica drains there sit 14.4 mV (R1) and 12.4 mV (R0) below the core's.
