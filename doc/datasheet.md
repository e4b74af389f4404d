# pilwatt datasheet

pilwatt is an analog average-power channel for a power-management chip on IHP SG13G2. It
multiplies a sensed rail voltage by a sensed load current and averages the product, so the chip's
telemetry reads watts:

    vout = 1.5 V + k <Vx Vy>,   k = 3.2 1/V

Both inputs are differential voltages of +-0.5 V. Full scale (FS) is +-0.8 V about 1.5 V. The
channel runs from one 3.0 to 3.6 V supply over -40 to 125 C, on sg13_hv devices, rppd resistors
and cap_cmim capacitors only, and draws about 350 uA.

The gain does not follow mobility or threshold. A servo drives the triode gate of every squarer
until a replica squarer's gain equals a ratio of two currents taken from the reference, and the
input transconductors, the transresistance and the reference resistor are one matched rppd type.
What is left is a ratio of resistors, a ratio of currents and the 1.2 V reference input.

## Block diagram

```
vxp,vxn -> BOTA X --+  +-Ix, eight branches
                    +--> multiplier core --> I_O/2 + I_Z --> R_T || C_T --> gm-C low-pass --> output buffer --> vout
vyp,vyn -> BOTA Y --+  (four squarers, CCI)       ^ vt       (10 kHz, Q 0.7)   (2 vf - 0.6 V)
                              ^ vg, vag           |
vref -> reference (OTA, R_ref 120 kOhm) --+-------|----> 5 uA to every block
        replica servo -> vg               |       |
trim[4:0] ------------------------------> trim DAC (1.25 uA share, +-15 steps into vt)
```

| block | function |
|---|---|
| reference | forces vref across R_ref (120 kOhm rppd) and mirrors I_ref = 10 uA to every block; start-up device on the pass transistor |
| BOTA X, BOTA Y | resistor-degenerated transconductors, Gm = 1/R_D (100 kOhm), eight balanced output branches each |
| multiplier core | four squarer cells in the quarter-square arrangement and a first-generation current conveyor; I_O = 8 K2 Ix Iy |
| replica servo | replica squarers at +-I_T and at zero, a two-stage Miller OTA and a start-up path; drives vg so that the squarer gain is a ratio of currents |
| trim DAC | sign-magnitude current DAC into vt, steps of a fixed fraction of I_ref |
| averaging filter | R_T (140 kOhm) and C_T at vt, then a second-order gm-C low-pass biased from I_ref |
| output buffer | two-stage Miller amplifier with an rppd feedback pair, vout = 2 vf - 0.6 V |

## Pins

| pin | direction | range | description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| vxp, vxn | input | common mode 1.0 to 1.4 V, +-0.5 V differential | sensed rail voltage Vx = vxp - vxn |
| vyp, vyn | input | as vxp, vxn | sensed load current Vy = vyp - vyn |
| vref | input | 1.2 V | bandgap reference, gate input only |
| vout | output | 0.6 to 2.4 V, 1.5 V at zero power | averaged power, drives 10 pF in parallel with 1 MOhm |
| trim4 | input, static | 0 or vdd | trim direction: 0 raises vout, 1 lowers it |
| trim3 .. trim0 | input, static | 0 or vdd | trim magnitude, 0 to 15 steps, trim3 the most significant |

Codes 00000 and 10000 are both neutral, so a part with its trim pins tied to vss is untrimmed.
The trim pins are CMOS gate inputs and draw no static current.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 3.0 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 125 | C |
| input common mode, each input pair | 1.0 | 1.2 | 1.4 | V |
| input differential voltage, Vx and Vy | -0.5 | | 0.5 | V |
| reference input vref | | 1.2 | | V |
| output load | | 10 pF in parallel with 1 MOhm | | |
| trim pins | static 0 or vdd | | | |

The characteristics below are taken with every input driven through 2 kOhm (vref through 1 kOhm)
and vout loaded with 10 pF and 1 MOhm to ground. The corners are:

| corner | MOS | rppd, cap_cmim | vdd | temperature |
|---|---|---|---|---|
| tt | tt | typ | 3.3 V | 27 C |
| slow | ss | wcs | 3.0 V | -40 C |
| fast | ff | bcs | 3.6 V | 125 C |

## Offset trim

The offset before trim is set by device mismatch, mostly in the conveyor and the squaring pairs,
and is not predictable part by part. It is trimmed once in production through trim[4:0]. A
current DAC fed from a 1.25 uA share of the reference current adds plus or minus up to 15 units
of about 10 nA into vt, so each step is a fixed fraction of vref / R_ref and moves vout by about
2 R_T times that current. Its size therefore tracks R_T against R_ref and holds over process,
supply and temperature.

The procedure, as the trim_search bench runs it on each mismatch sample:

1. With both inputs at zero and the pins at 00000, read vout (v0).
2. Set 01111 and read vout again; the step is (v15 - v0) / 15.
3. Set the code whose signed value is the nearest integer to (1.5 V - v0) / step, with trim4
   high for a negative value, and read vout.
4. Read the neighbouring code on the far side of 1.5 V as well, and keep whichever of the two
   lies nearer to 1.5 V.

The code is then fused or held in a register that drives the pins. Code 00000 and 10000 give the
same output within the leakage of the DAC.

## Electrical characteristics

Every figure below comes from the clean-clone CI run at commit 3aa2935 (`bash .ci/run`, 1476 s
on 8 cores, SIGNOFF PASS for both configurations), unless a row names another run. Minimum and
maximum are taken over the three corners, typical is the tt corner. Source: X is the transistor
channel with the extracted multiplier core and every other block on the schematic, S the
schematic alone, M the Verilog-A model with its parameters from block simulations at the same
corner.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain k | 9 x 9 grid over +-0.5 V, least-squares fit; every corner at -40, 27, 125 C and 3.0, 3.3, 3.6 V (27 runs) | 3.181 | 3.217 | 3.227 | 1/V | X |
| gain with mismatch | 30 samples at tt, mean -+ 3 sigma | 3.166 | 3.215 | 3.264 | 1/V | X |
| static linearity error | same grid, largest residual of the fit | 0.257 | 0.637 | 1.545 | % FS | X |
| output offset before trim | both inputs at zero, 30 samples a corner, mean -+ 3 sigma | -3.630 | 0.184 | 3.348 | % FS | X |
| offset sigma before trim | same samples | 0.92 | 1.05 | 1.15 | % FS | X |
| output offset after trim | trim search in each of 30 samples at tt | -0.191 | -0.031 | 0.163 | % FS | X |
| trim step | largest step between adjacent codes | 0.375 | 0.378 | 0.380 | % FS | X |
| trim range | from 00000 to 01111 (up) and to 11111 (down), smaller of the two | 5.599 | 5.632 | 5.661 | % FS | X |
| trim steps the wrong way | 30 steps a corner | | 0 | | | X |
| multiplier bandwidth | -3 dB of the product current, other input at +0.5 V DC | 6.33 | 7.41 | 8.01 | MHz | X |
| averaging filter corner | -3 dB, vx to vout, vy at +0.5 V | 8.28 | 9.75 | 11.54 | kHz | X |
| servo phase margin | loop broken at the servo output | 69.7 | 74.1 | 77.5 | deg | X |
| reference loop phase margin | | 80.2 | 80.8 | 81.5 | deg | X |
| BOTA loop phase margin | at either input extreme | 64.0 | 71.2 | 80.7 | deg | X |
| buffer phase margin | 10 pF and 1 MOhm load | 76.6 | 81.0 | 84.3 | deg | X |
| settling after power-up | distance from final value 500 us after a 10 us supply ramp, both inputs at +0.5 V | 1.2e-7 | 1.2e-7 | 4.1e-5 | % FS | X |
| final output after power-up | same | 2.302 | 2.312 | 2.317 | V | X |
| supply current, inputs at zero | 3.3 V, 27 C | 309.2 | 340.5 | 378.9 | uA | X |
| supply current, inputs at full scale | 3.3 V, 27 C | 317.0 | 349.2 | 388.5 | uA | X |
| power measurement error | 1 MHz triangular vy of 0.05 to 0.45 V times vx of 0.4 V +- 0.05 V, mean of the last 20 cycles against 1.5 V + 3.2 <Vx Vy> | -0.121 | 0.293 | 0.293 | % FS | X |
| model agreement | largest model-channel difference over the grid, 14 off-grid points and the codes 01111 and 11111 | 0.048 | 0.048 | 0.096 | % FS | M against X |
| model gain | fitted on the model's grid | 3.198 | 3.218 | 3.218 | 1/V | M |
| model averaging error | 2 ms of the power case, against 1.5 V + 3.2 <Vx Vy> | 0.106 | 0.295 | 0.295 | % FS | M |
| model residual ripple | peak to peak over the last 20 cycles | 0.0064 | 0.0085 | 0.0111 | % FS | M |

The settling figures are distances of vout from its own final value at 500 us, so they show an
output that had settled long before. Full scale (FS) is 0.8 V.

The stretch bar of 1.5 % FS on the linearity error is missed at fast (1.545 % FS); the locked bar
of 3 % FS holds at every corner. The residual is the squarer's quartic, q Vx Vy (Vx² + Vy²),
which grows at high temperature because the triode part of each squarer resistor then carries
more of the drop. The model's record on a 41 x 41 grid (doc/model_linearity.md, commit 1f5bcbd,
model) reads 0.94, 0.37 and 2.29 % FS at tt, slow and fast, since a finer grid moves the fit.

## Curves

The plots are drawn by tools/datasheet_plots.py (`make datasheet-plots`) from the build output of
the CI run at commit 3aa2935. Each comes from the transistor channel with the extracted core,
except where noted.

![DC transfer at tt, slow and fast](plots/transfer.png)

![Conversion gain over temperature and supply at each corner](plots/gain.png)

![Product-current response from either input](plots/bandwidth.png)

![Averaging-filter response, vx to vout](plots/filter.png)

![Output after the supply ramp](plots/startup.png)

![The 1 MHz power case, averaged output against the ideal](plots/power.png)

The model runs the same power case for 2 ms (model_ripple); its averaged output lies 0.30, 0.11
and 0.11 % FS from the ideal at tt, slow and fast, with 0.0085, 0.0064 and 0.011 % FS of ripple
left. The 1 MHz line of its output is 25 to 44 uV over a 10 ms record (doc/model_spectrum.md,
commit ef50450, model).

![Offset before trim at each corner and after the trim search at tt](plots/offset.png)

![Output against signed trim value, all 32 codes](plots/trim.png)

The trim sweep with 10 mismatch samples at tt (doc/trim_mismatch.md, commit 92c8ab2, extracted
core) gives a largest step of 0.411 % FS, ranges of at least 5.556 % FS and no step the wrong
way.

## Behavioural model

model/pilwatt.va is a Verilog-A model for OpenVAF with the channel's ports. It computes

    vout = V_Z + k Vx Vy + q Vx Vy (Vx² + Vy²) + s m step

through a second-order low-pass at f0 with its Q, limited to the buffer's output range, where m
is the trim magnitude and s is -1 with trim4 high and +1 otherwise. Its inputs draw no current.
The benches model_dc and model_ripple take every parameter at their own corner from block
simulations (benches/model_params.py): the transconductor's Gm and cubic, the servo's vg and vag,
a squarer sweep fitted to S0 + K2 i² + K4 i⁴, the transresistance, zero level and trim step of
the conveyor, filter and buffer with the trim DAC, and f0 and Q of the biquad. Then
k = 8 K2 Gm² R_tr and q = 16 K4 Gm⁴ R_tr + k G3 / Gm. Nothing is fitted to the channel transfer
that the model is compared with.

| parameter | tt | slow | fast | unit |
|---|---|---|---|---|
| V_Z | 1.5020 | 1.4991 | 1.5047 | V |
| k | 3.158 | 3.183 | 3.053 | 1/V |
| q | 0.163 | 0.064 | 0.397 | 1/V³ |
| f0 | 11.79 | 10.23 | 13.46 | kHz |
| Q | 0.618 | 0.607 | 0.635 | |
| trim step | 3.010 | 2.992 | 3.028 | mV |

The biquad's f0 lies above the channel's -3 dB corner, because Q is near 0.6 and the channel
also has the R_T C_T pole and a 100 kHz pre-filter ahead of the biquad, which the model leaves
out.

## Layout

The multiplier core (four squarers and the current conveyor) is drawn by layout/mult_core.py and
covers 51819 um² (152.1 by 340.8 um). It passes the kit's DRC with no error and matches its
schematic in LVS (Netgen: circuits match uniquely) in the same CI run. The squaring pairs and the triode
devices sit in common-centroid arrays, A C B D over D B C A, with dummies at every row end and
substrate ties within 20 um of every N+ area (worst 8.61 um by the project's own rule script).
The other blocks, the trim DAC among them, are not drawn.

![Multiplier core layout](mult_core_layout.png)

## Not met, or not shown here

- The stretch linearity bar of 1.5 % FS is missed at fast (1.545 % FS) and at three 125 C
  crossings (doc/crossings.md). Three attempts are recorded in doc/notes/linearity-stretch.md;
  longer R_p strips meet the bar on single benches, but the whole run with them stopped on
  operating-point time-outs, so they were withdrawn.
- Every block but the multiplier core is schematic, with estimated wire loads.
- The noise of the channel was not simulated.
