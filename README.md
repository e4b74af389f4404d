# pilwatt

pilwatt is an analog average-power channel for a power-management chip on IHP SG13G2. It
multiplies a sensed rail voltage by a sensed load current and averages the product, so the chip's
telemetry reads watts:

    vout = 1.5 V + k <Vx Vy>,   k = 3.2 1/V,   Vx, Vy = +-0.5 V differential

Full scale is +-0.8 V about 1.5 V. Every device is sg13_hv at 3.3 V (3.0 to 3.6 V, -40 to 125 C),
every resistor rppd and every capacitor cap_cmim.

The usual MOS squarer-cell multiplier has its gain set by mobility and threshold. pilwatt closes a
servo around a replica squarer that drives the triode gate vg of every squarer until the squarer
gain equals a ratio of currents. With resistor-degenerated input transconductors and an rppd
transresistance matched to the reference resistor, the channel gain depends only on resistor
ratios, current ratios and the 1.2 V reference input.

## Block diagram

```
vxp,vxn -> BOTA X --+  +-Ix, eight branches
                    +--> multiplier core --> I_O/2 + I_Z --> R_T || C_T --> gm-C low-pass --> output buffer --> vout
vyp,vyn -> BOTA Y --+  (four squarers, CCI)  (vt 1.05 V +- 0.42 V)     (10 kHz, Q 0.7)   (2 vf - 0.6 V)
                              ^ vg, vag
vref -> reference (OTA, R_ref 120 kOhm) -> 5 uA to every block
        replica servo: R1 at +-I_T, R0 at zero, target I_S, two-stage Miller OTA, start-up -> vg
trim[4:0] -> trim DAC (1.25 uA from the reference, +-15 steps of about 10 nA) -> vt
```

| block | cell |
|---|---|
| reference, with start-up | cells/iref.sp |
| BOTA (two instances) | cells/bota.sp |
| squarer | cells/squarer.sp |
| current conveyor | cells/cci.sp |
| multiplier core (four squarers and the conveyor) | cells/mult_core.sp |
| replica squarers, typed out by tools/replica_netlist.py from the core's units | cells/replica.sp |
| servo, with vag diode and start-up | cells/servo.sp |
| offset trim DAC | cells/trim.sp |
| averaging filter | cells/lpf.sp |
| output buffer | cells/outbuf.sp |
| top level, and the same channel with each loop open at a block port | cells/pilwatt.sp |

## Ports

| port | kind | range | use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| vxp, vxn | input | common mode 1.0 to 1.4 V, +-0.5 V differential | sensed rail voltage |
| vyp, vyn | input | as vxp, vxn | sensed load current |
| vref | input | 1.2 V | bandgap reference, gate input only |
| vout | output | 0.6 to 2.4 V, 1.5 V at zero power | average power into 10 pF in parallel with 1 MOhm |
| trim4 | input, static | 0 or vdd | trim direction: low raises vout, high lowers it |
| trim3 to trim0 | input, static | 0 or vdd | trim magnitude, 0 to 15 steps, trim3 the most significant |

The trim code is sign and magnitude, so 00000 and 10000 are both neutral and a part with its trim
pins tied to vss is untrimmed. Every channel bench ties them to vss.

## Results

Figures of the `bash .ci/run` on a clean clone with an empty HOME, at commit 3aa2935, 1476 s
on 8 cores. Its verdicts were SIGNOFF PASS for mult_core and SIGNOFF PASS for pilwatt. The cells
and the benches that the rows read are the same at commit c1fdfe2, whose clean-clone run (HOME
unset) took 1020 s on 8 cores and 125 CPU-minutes, with the verdicts SIGNOFF PASS mult_core and
SIGNOFF PASS pilwatt (25 of 25 rows, 2 of 2 planted faults); its sign-off noted that outbuf_loop
and supply found an operating point only through the transient fallback. Every
channel bench simulated the extracted multiplier core with the other blocks on the schematic; the
model rows come from the Verilog-A model, whose parameters come from block simulations on the
schematic at the same corner. The sign-off's own tables label every row "on the schematic" (see
signoff/pending). The worst value over the typical, slow and fast corners is given, with where it
falls; the gain row also runs -40, 27 and 125 C with 3.0, 3.3 and 3.6 V at each corner.

| row | limit | worst | where | least to greatest | status |
|---|---|---|---|---|---|
| gain | 3.04 to 3.36 1/V | 3.227 1/V | slow, 27 C, 3.0 V | 3.181 to 3.227 over 27 runs | met |
| linearity | at most 3 % FS | 1.545 % FS | fast | 0.257 to 1.545 | met |
| linearity, stretch | at most 1.5 % FS | 1.545 % FS | fast | 0.257 to 1.545 | missed (stretch) |
| offset, 30 samples | mean +- 3 sigma within +-5 % FS | -3.630 % FS | slow | -3.630 to 3.348 | met |
| bandwidth | at least 5 MHz | 6.334 MHz | fast | 6.334 to 8.006 | met |
| filter corner | 5 to 20 kHz | 8.28 kHz | slow | 8.28 to 11.54 | met |
| servo phase margin | at least 50 deg | 69.7 deg | fast | 69.7 to 77.5 | met |
| reference phase margin | at least 50 deg | 80.2 deg | fast | 80.2 to 81.5 | met |
| BOTA phase margin | at least 50 deg | 64.0 deg | slow | 64.0 to 80.7 | met |
| buffer phase margin | at least 50 deg | 76.6 deg | fast | 76.6 to 84.3 | met |
| start-up, 500 us after a 10 us ramp | at most 1 % FS | 4.1e-5 % FS | fast | 1.2e-7 to 4.1e-5 | met |
| supply current, 3.3 V and 27 C | at most 400 uA | 388.5 uA | fast | 309.2 to 388.5 | met |
| function | +-6 % FS | 0.293 % FS | tt | -0.121 to 0.293 | met |
| function at tt | +-3 % FS | 0.293 % FS | tt | | met |
| model agreement (model against transistors) | at most 2 % FS | 0.096 % FS | slow | 0.048 to 0.096 | met |
| model averaging, stretch (model) | at most 1 % FS | 0.295 % FS | tt | 0.106 to 0.295 | met |
| model ripple, stretch (model) | at most 0.5 % FS | 0.011 % FS | fast | 0.0064 to 0.011 | met |

The offset samples give one sigma of 1.05, 1.15 and 0.92 % FS at tt, slow and fast, with means
of 0.18, -0.17 and 0.52 % FS. Adding the trim DAC's devices changed every sample's draws, so
these differ from the earlier runs (0.76, 0.83 and 0.67 % FS); the contributor run of the
matching work predicts 0.96 % FS at tt (note mismatch-contributors). Rows of the project's own
configuration, from the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain with 30 mismatch samples | mean +- 3 sigma within 3.04 to 3.36 1/V | 3.166 to 3.264 1/V | tt | met |
| start-up after a 5 ms supply ramp | at most 1 % FS | 2.0e-5 % FS | fast | met |
| start-up with vref 1 ms after vdd | at most 1 % FS | 1.2e-4 % FS | fast | met |
| final output after start-up | 2.22 to 2.38 V | 2.302 to 2.317 V | | met |
| reference current after start-up | 8 to 12 uA | 9.998 to 10.007 uA | | met |
| trim step | at most 0.5 % FS | 0.380 % FS | fast | met |
| trim range up | at least 5 % FS | 5.622 % FS | slow | met |
| trim range down | at least 5 % FS | 5.599 % FS | slow | met |
| trim steps the wrong way | none | 0 | every corner | met |
| offset after the trim search, 30 samples | within +-0.5 % FS, every sample | -0.191 to 0.163 % FS | tt | met |
| model gain (model) | 3.04 to 3.36 1/V | 3.198 1/V | fast | met |

Two planted faults are caught. tests/faults/iref_startup_gate.patch (the reference start-up
device's gate on vss) turns startup_final into a failure at tt and slow; at fast (125 C) the
reference comes up without its start-up device, on leakage (note iref-zero-state).
tests/faults/lpf_transresistance_unit.patch (one of the fourteen R_T units left out) lowers the
model's gain to 2.970 to 2.989 1/V, below the bar at every corner.

`signoff run --release` at the same commit, run after the CI run, ended with
"SIGNOFF PASS mult_core: 5 passed; not applicable: lock, lef, rebuilt, goals" for mult_core and
"SIGNOFF PASS pilwatt: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt,
goals" for pilwatt.

Records made outside CI (extracted core, or the model where named):
- doc/gain_mismatch_slow.md (`make gain-mismatch-slow`): 30 of 30 samples at slow, mean +- 3
  sigma 3.136 to 3.254 1/V.
- doc/startup_mismatch.md (`make startup-mismatch`): every one of 30 samples at tt and at slow
  starts to 2.284 to 2.338 V with 9.98 to 10.02 uA of reference current.
- doc/crossings.md (`make crossings`): 54 runs of the shortest benches at the crossings of the
  corner ranges, all with figures and every locked row held. The stretch linearity row is missed
  at three of them, all at 125 C (1.52 to 1.78 % FS).
- doc/trim_mismatch.md (`make trim-mismatch`, commit 92c8ab2): the trim sweep with 10 mismatch
  samples at tt, largest step 0.411 % FS, ranges of at least 5.556 % FS, no step the wrong way.
- doc/model_linearity.md (`make model-linearity`, commit 1f5bcbd, model): linearity on a 41 by 41
  grid of 0.94, 0.37 and 2.29 % FS at tt, slow and fast.
- doc/model_spectrum.md (`make model-spectrum`, commit ef50450, model): 10 ms of the power case,
  a 1 MHz line of 25 to 44 uV at the output.
- doc/linearity_fine.md (`make linearity-fine`, commit f2882b9, extracted core): the transfer on
  an exact 41 by 41 grid at fast, 1.481 % FS and 3.205 1/V, with the squarer of attempt 8 of note
  linearity-stretch, which is not in the cells here.

The datasheet, doc/datasheet.md, gathers these figures with the pin table, the trim procedure
and the plots in doc/plots.

## Supply current by block

The supply_blocks bench gives every block's current from a settled power-up transient, with the
inputs at zero and then at full scale, through a bench copy of the top level with one supply pin
per block (benches/pilwatt_supplies.sp, typed out by tools/supply_split.py). Zero input, 3.3 V and
27 C, uA, schematic with the extracted core, the cells as they are here, `signoff sim
signoff/pilwatt.toml supply_blocks --corner C --samples 0 --at vdd=3.3 --at temp=27` at commit
0c77f77:

| block | tt | fast |
|---|---|---|
| reference, with the bias lines it sources | 51.5 | 57.3 |
| BOTA X | 71.6 | 79.6 |
| BOTA Y | 71.6 | 79.6 |
| multiplier core | 63.6 | 70.9 |
| replica | 42.3 | 47.1 |
| buffer | 20.5 | 22.8 |
| servo | 15.6 | 17.4 |
| filter | 3.6 | 4.0 |
| trim DAC | 0.2 | 0.2 |
| total, zero input | 340.5 | 378.9 |
| total, full-scale input | 349.2 | 388.5 |

A bias cut of the reference, BOTA and replica lines (doc/notes/supply-current-cut.md) brought
the fast corner to 361.0 uA at full-scale input, but it is not in the cells: with it, and with
the other margins changes, the channel's operating points were not robust (signoff/pending).

## Operating points

Every channel bench prints op_method, the last resort that any operating point of its run
needed: 0 plain Newton, 1 gmin stepping, 2 source stepping, 3 the pseudo-transient. The decks
take gmin stepping from zero, then source stepping, then a 3 ms pseudo-transient with the
sources on from its start, and the post scripts refuse a reference or servo outside its
operating window. A hand nodeset of the loop nodes was tried and withdrawn (note
operating-points), and no row holds op_method yet. The common_mode bench walks the inputs to
opposite ends of their common-mode range (X at 1.4 V and Y at 1.0 V, Vx = +0.5 V and Vy = -0.5 V
among its points) and the psrr bench puts 100 mV peak to peak on vdd at 20 kHz and 1 MHz. They,
and supply_blocks, run by `signoff sim`; `signoff run` leaves them out, since no row uses them yet.

## Drawn core

The multiplier core (four squarers and the current conveyor) is drawn by layout/mult_core.py
with gdstk. The script has KLayout draw the kit's PCells (nmosHV, pmosHV, rppd) into a device
library, places them in common-centroid arrays and wires them on Metal1 to Metal3. Every width,
length, finger count, unit count and strip count sits in one block at the top of the script,
and the arrays follow from it. Each array has two rows, the second the mirror of the first:

- The squarer pairs form one array, A C B D over D B C A, with the series halves of M1 and M2
  split over the rows and the two sides of each squarer next to each other.
- The triode devices and the R_p strips follow the same order in a second array.
- The conveyor's standing-current sources alternate xmk1 and xmk2 in 10/8 um units, with xmkd and
  xmkb between them. The copy of one squarer side (xkn1a over xkn1b) sits beside them.
- The A and B and the C and D branches share one array, xm2 xm1a xm3 xm1b xm2c, so xm3 lies between
  the two diode units. It sits next to the common-gate pair (xcg1 and xcg2 symmetric about xcgb),
  with the zero-level mirror (xzd among xz1 to xz3) on the pair's other side. This keeps the
  mirror nodes dn1 and dn2 within one band of the layout.
- Every conveyor resistor is drawn as equal series strips, interleaved in the same way as its
  devices, and cells/cci.sp carries the same strips.
- dn1 and dn2 are routed with empty tracks beside them and 1 um of space beside their jumpers,
  because their wiring sets the product bandwidth.
- Every row ends in a dummy, a substrate-tie ring runs around the core, and tie strips run
  between all rows of devices. The supply jumper lands on the well tie of both PMOS groups.

Results of `signoff run signoff/mult_core.toml` (verdict SIGNOFF PASS) and `make rules` on the
built layout, from the CI run at commit d289ab2. Capacitances and bandwidths are from the extracted layout.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and Netgen | match, 290 devices and 14 ports |
| area | 51819 um2 (152.1 by 340.8 um) |
| wiring capacitance of the extraction | 3071 fF over all nets; on dn1 52 fF, dn2 29 fF, sum 83 fF, diff 79 fF (coupling counted on both nets) |
| core bandwidth, core_ac | 6.74 MHz at tt, 6.99 MHz at slow, 6.09 MHz at fast, at least 5 MHz |
| planted fault (well ties without their Via1) | caught by LVS |
| LU.b, own script | worst 8.61 um, at most 20 um |
| wide-metal space, own script | worst 0.32 um beside the 1 um Metal3 supply line, at least 0.24 um |

The same bench on the schematic gives 7.39 MHz at tt, 7.76 MHz at slow and 6.59 MHz at fast
(`signoff sim signoff/mult_core.toml core_ac --schematic`). The layout is plotted in doc/mult_core_layout.png
(`make layout-plot`). The channel configuration, signoff/pilwatt.toml, gives the core its layout,
so every channel bench simulates the core's extraction with the other blocks on the schematic.
The squarer cell writes its triode devices as drawn (two 3/4 um devices each), and the replica
repeats that unit, because a 3 um device carries a narrow-width shift that one 6 um device does
not (note extracted-float-nets).

## Using it

Two commands on a fresh machine with the tools below:

    make demo     # the power bench at the typical corner: averaged output against the ideal
    make check    # pytest, then `signoff run` on every configuration in signoff/, then the open items

`bash .ci/run` installs what the checks use and runs `make check`, which first compiles the
Verilog-A model (`make model`, build/model/pilwatt.osdi), then builds the core's GDS and runs the
own rule script on it. Other targets: `make layout` builds
build/gds/mult_core.gds, `make rules` measures LU.b and the wide-metal spacing on it,
`make gmid` rebuilds the gm/ID tables in tools/gmid/, `make loop-benches` types out the four loop
benches, `make replica` types out the replica cell, `make supply-bench` types out the bench copy of the
top level with a supply pin per block, `make crossings` runs the benches at crossings of the corner
ranges and records them in doc/crossings.md, `make gain-mismatch-slow` records the transfer
bench with 30 mismatch samples at slow in doc/gain_mismatch_slow.md, and `make startup-mismatch`
records the start-up bench with 30 mismatch samples at tt and slow in doc/startup_mismatch.md.
`make trim-bench` types out the trim sweep bench, `make trim-mismatch` records the trim sweep with
10 mismatch samples at tt in doc/trim_mismatch.md, `make model-linearity` records the model's
linearity on a 41 by 41 grid at each corner in doc/model_linearity.md, and `make model-spectrum`
records the model's output spectrum over 10 ms of the power case in doc/model_spectrum.md.
`make fine-bench` types out the transfer bench on a 41 by 41 grid, and `make linearity-fine`
records it at fast in doc/linearity_fine.md.
`make datasheet-plots` draws the datasheet plots in doc/plots with matplotlib from the build output of
one sign-off run, build/signoff/pilwatt unless RUN names another folder, and stops with the name of
the first input that is missing or unparsed. The plots now committed come from the CI run at commit
3aa2935.

## Tools

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenVAF, which compiles the Verilog-A model.
- matplotlib, for `make datasheet-plots` only (not used by `make check`).
- Python 3 with NumPy, pytest and gdstk, and KLayout with its Python module.
- Magic and Netgen, which the sign-off runs for LVS and extraction.
- `signoff`, the project's sign-off. It runs every bench at the typical, slow and fast corners
  and with fixed-seed mismatch where a row asks for it, and holds each figure to the
  specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on the list of open items, signoff/pending, which
  `make check` prints.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| model/ | Verilog-A model of the channel |
| benches/ | ngspice decks, the post script and the measurement module |
| tools/ | gm/ID sweep and its tables, loop-bench, replica, supply-split, crossing and datasheet-plot scripts |
| layout/ | core layout script, its device library script, own rule script, plot |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, crossing runs, design notes, datasheet plots |
| tests/ | tests of the measurement code, planted faults |
