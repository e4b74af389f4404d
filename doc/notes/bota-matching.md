# BOTA: branch currents under mismatch

The BOTA was reworked so that its standing currents match under random mismatch. The loop
amplifiers, R_D with its midpoint capacitor, the ports and the 5 uA bias input are those of the
first cut. The output stage is new. It departs from the plan's structure, in which every output
branch was a degenerated copy of the end device over its own NMOS sink.

## Why the first cut missed

A standing-current error that a line gives to all four of its outputs cancels in the offset, but
it changes the common-mode current that each BOTA feeds into the squarer inputs. That current
moves vag, and at the grid corners the output then moves with the sign of Vx Vy, which reads as
gain. The contributor run puts this at about 0.01 to 0.02 % of gain per nA from each BOTA. In the first cut the end
device and the end sink of each line reach all four outputs, and the end device is on the gate
line, whose capacitance is the dominant pole of the loop, so its area cannot grow. The attempts
are in the note on the BOTA matching attempts.

## Structure

- **Masters.** xmp0 and xmn0 hold the R_D ends at the pins as before, but their degeneration
  resistors return to node supply instead of vdd. Supply is fed by a supply tail (four tail units,
  two strings of two) in parallel with 1.5 MOhm to vdd. The end sinks set the masters' sum, and
  the resistor carries the 0.4 uA they draw beyond the tail, so supply sits 0.5 to 0.6 V below
  vdd. A diode-connected NMOS from vdd catches supply during the start-up of the loops.
- **Copy pairs.** Each output pair (op_i, on_i) is a pair of PMOS devices on gate_p and gate_n,
  degenerated like the masters, whose resistors meet at node tail_i. Tail_i is fed by one tail unit,
  a 1.5 MOhm resistor and a clamp, the same elements as supply at a quarter of the tail area. Tail_i
  then sits at supply, each pair copies the masters' split, and the pair's sum equals the
  sum of the end sinks. Gate-line mismatch only moves current between the two outputs of a pair,
  which the squarer sees as a small input offset of one cell and the fit as linearity.
- **Tails.** All tails hang on tail_bias, made by a PMOS diode from two sink fingers. The tail
  line sets only the level of supply, because every tail, the supply tail included, moves with it.
- **Sinks.** Every sink is two L 9 um devices over rppd, with no cascode, on the ibias line. The
  ibias diode is ten sink fingers over the sink resistor times 12/10. The end sinks are two
  strings of two sink units.
- **Loop amplifier bias.** The fold sinks have no degeneration, so they moved to their own line
  (fold_bias), fed with 1 uA from the tail line. bias_p and cascode_n are made as before.

The standing current that a BOTA feeds into the core is then set by the four tails against the
eight copy sinks, and by the supply tail against the two end sinks. All of them sit on DC lines,
so they can take area without loading a signal node.

## Sizes

| group | devices | size | reason |
|---|---|---|---|
| masters, copy-pair devices | xmp0..4, xmn0..4 | W 6 um, L 1.5 um over 30 kOhm | gm/ID 6 at 6 uA; gate area sets the loop pole for 64 deg at slow; degeneration limited by supply headroom at 1.65 V pins |
| supply tail | xtma..d | four tail units, W 173.76 um, L 10 um, 2 x 12.9 kOhm a string | reaches all four pairs; W trimmed for 20 to 40 nA into the core |
| tails | xt1..4 | W 175 um, L 10 um, 12 fingers, over 12.9 kOhm | gm/ID 8 (gmid pmos_tt), 0.15 V of degeneration, 0.41 V across the device at tt and 0.35 V at fast; area for matching |
| supply and tail resistors | xrs0..4 | 1.5 MOhm | master mismatch reaches the pair sums through them as V_th / 2R |
| copy sinks | xsp1..4, xsn1..4 | W 56 um, two L 9 um in series, over 43 kOhm | 0.26 V of degeneration and 0.25 V of overdrive at 125 C, 0.55 V with 50 mV of margin; area for matching |
| end sinks | xsp0, xsn0 | four sink units, W 55.92 um | reach all four pairs; W trimmed like the supply tail |
| tail line | xtd, xrtd, xsra, xsrb, xrsr | one tail finger at 1 uA from two sink fingers | sets only the level of supply |
| clamps | xcs0..4 | W 2 um, L 1 um | off by 0.5 V in operation; sources enough to hold supply during start-up |

Each BOTA holds about 31,000 um2 of MOS gate and 40,000 um2 of rppd in these DC devices.

## Contributor run

One sigma, schematic, tt, each BOTA. Offset from
`python3 tools/contributors.py offset --only xbx,xby -j 2`, gain from
`python3 tools/contributors.py gain --only xbx,xby -j 2`.

First cut (commit 33f293c):

| group | offset, % FS | gain, % of gain |
|---|---|---|
| gate line p | 0.250 | 1.445 |
| gate line n | 0.250 | 1.445 |
| sinks p | 0.165 | 1.020 |
| sinks n | 0.165 | 1.020 |
| degeneration resistor | 0.000 | 0.092 |
| loop amplifiers, bias | 0.000 | 0.007 |
| each BOTA | 0.424 | 2.503 |
| both BOTAs | 0.599 | 3.540 |

This revision:

| group | offset, % FS | gain, % of gain |
|---|---|---|
| masters (supply tail, supply resistor, end devices) | 0.001 | 0.234 |
| sinks p | 0.054 | 0.212 |
| sinks n | 0.054 | 0.212 |
| tails | 0.072 | 0.205 |
| copy pairs | 0.008 | 0.046 |
| degeneration resistor | 0.000 | 0.091 |
| bias | 0.000 | 0.035 |
| loop amplifiers | 0.000 | 0.006 |
| each BOTA | 0.105 | 0.445 |
| both BOTAs | 0.148 | 0.630 |

The largest single devices for gain are now the four supply-tail units (0.10 % each), the tails
(0.08 %) and the upper devices of the end-sink strings (0.07 %). The corner gain of the run is
3.2395 1/V against 3.2307 1/V in the first cut.

## Figures at the corners

Schematic, `signoff sim signoff/pilwatt.toml BENCH --corner CORNER --samples 0`, with `--at`
where given. The first-cut figures come from the clean-clone run in the Results section of the
project overview and from the record of the crossing runs.

| figure | bench and settings | tt | slow | fast | first cut |
|---|---|---|---|---|---|
| bota_pm, deg | bota_loop | 71.9 | 64.5 | 81.3 | 63.6 to 64.2 |
| bota_pm, deg | bota_loop, `--at vcm=1.0` | | 64.3 | | 63.6 |
| bota_pm, deg | bota_loop, `--at vcm=1.4` | | 65.5 | | no figure |
| gain at the corner, 1/V | transfer | 3.217 | 3.243 | 3.195 | |
| gain over -40, 27, 125 C and 3.0, 3.3, 3.6 V, 1/V | transfer | 3.195 to 3.248 | 3.195 to 3.243 | 3.195 to 3.255 | 3.171 to 3.265 |
| linearity at the corner, % FS | transfer | 0.83 | 0.49 | 1.67 | 0.69 to 1.76 |
| gain, 1/V | transfer, `--at vcm=1.0` | | 3.179 to 3.222 | | 3.182 |
| linearity, % FS | transfer, `--at vcm=1.0` | | 0.46 | | 0.54 |
| gain, 1/V | transfer, `--at vcm=1.4` | | 3.209 to 3.267 | | 3.281 |
| linearity, % FS | transfer, `--at vcm=1.4` | | 0.57 | | 1.18 |
| bandwidth, MHz | mult_ac | 9.61 | 10.99 | 7.65 | 8.0 at tt, 6.90 at fast |
| supply current, uA (inputs at zero, at full scale) | supply | 326.3, 335.1 | 296.2, 304.2 | 363.0, 372.8 | 330.6 at tt, 367.7 at fast |

BOTA supply current, read at the BOTA X supply pin on the operating point: 68.75 uA in the first
cut and 70.91 uA now at tt (+2.2 uA). The 5 uA of the bias input comes from the reference and is
not in these figures.

The transfer rows at a common mode of 1.0 and 1.4 V also run the nine temperature and supply
points of the gain row. bota_loop at slow with a 1.4 V common mode gave no figure on the first
cut, because its operating-point method fails there. With this cell it gives 65.5 deg, and
transfer at slow with `--at vcm=1.4` judges the same case. At the top of that grid the end
device keeps 0.42 V from source to drain against 0.28 V of saturation voltage (0.45 V and 0.28 V
in the first cut).

The sinks at the hot corners, read on the operating point with both inputs at +0.5 V, where
the lowest squarer input sits (BOTA X, on1):

| corner | lowest input node, V | degeneration, V | overdrive of the lower device, V | degeneration + overdrive + 50 mV, V |
|---|---|---|---|---|
| fast (ff, 3.6 V, 125 C) | 0.724 | 0.260 | 0.239 | 0.549 |
| ff, 3.0 V, 125 C | 0.721 | 0.260 | 0.239 | 0.549 |
| ss, 3.0 V, 125 C | 0.788 | 0.260 | 0.223 | 0.533 |
| tt, 3.3 V, 125 C | 0.757 | 0.260 | 0.231 | 0.541 |

The upper device of each sink leaves saturation at 0.53 V on the input node at fast.

## Offset with mismatch samples

`signoff sim signoff/pilwatt.toml offset --corner tt --samples 30 -j 2 --out build/mc` on the
schematic, with every other block still the first cut:

| run | first cut | this revision |
|---|---|---|
| contributor run of the whole channel (`python3 tools/contributors.py offset -j 2`), one sigma | 2.06 % FS | 1.98 % FS |
| offset bench, 30 samples at tt, sigma | 2.45 % FS | 1.89 % FS |
| offset bench, 30 samples at tt, mean +- 3 sigma | | -6.32 to +5.03 % FS |

The row stays unmet, because the conveyor (1.71 % FS), the filter (0.54 %), the reference
(0.43 %) and the squarer pairs (0.33 % a cell) now carry nearly all of the offset.
