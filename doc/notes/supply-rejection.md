# Supply rejection

The channel sits beside switching regulators, so the bench psrr puts a 100 mV peak-to-peak sine on
vdd, first at 20 kHz and then at 1 MHz, with both inputs at full-scale DC (vout about 2.31 V), and
reads the output ripple peak to peak over whole periods after settling. The row supply_rejection
holds the larger of the two at 0.25 % FS (2 mV), with a stretch row at the goal of 0.1 % FS. The
project's own row supply_rejection_1m holds the 1 MHz part alone at 0.25 % FS.

## Bench
- The sine starts at zero phase on the supply's own DC value, so the transient starts from the
  quiet channel's operating point without a step. Each of the two transients takes its own
  operating point (gmin and source stepping, then the pseudo-transient; op_method names which).
- At 20 kHz the filter's own transient is gone after two periods (18.44 mV peak to peak in the
  third and fourth at tt against 19.23 mV in the second), so the deck runs 200 us and the post
  script reads the last two periods. At 1 MHz it runs 6 us and reads the last four.
- The post script refuses a record whose two halves of the window differ by more than 5 % or
  0.005 % FS, a supply sine that is not 100 mV peak to peak within 2 % or not once a period,
  and a reference or servo outside its operating window (benches/measure.py, ripple_pct and
  check_sine).
- A run took 51 s at tt and 45 s at slow, of which the 20 kHz part 35 and 31 s (two runs side by
  side on one thread each, so wall time is CPU time). Note bench-ripple-timestep has the step
  limit.

## Path
We split the top level's supply into a pin per block in a scratch AC deck (not committed; the
channel's cells, extracted core, other blocks on the schematic) and drove 1 V of AC on one pin at
a time, both inputs at full scale and every loop closed, at tt. The table gives the output in mV
per volt of supply on that pin, and the total is the complex sum.

| block | 20 kHz, first cut | 1 MHz, first cut | 20 kHz, now | 1 MHz, now |
|---|---|---|---|---|
| servo | 183.0 | 0.03 | 183.0 | 0.01 |
| filter | 24.5 | 13.9 | 0.96 | 0.82 |
| buffer | 1.6 | 34.0 | 1.6 | 2.97 |
| reference | 1.4 | 5.7 | 1.3 | 0.66 |
| core | 2.0 | 0.01 | 2.0 | 0.00 |
| BOTA X and Y | 0.7 each | 0.00 | 0.7 each | 0.00 |
| replica | 0.8 | 0.00 | 0.8 | 0.00 |
| trim DAC | 0.02 | 0.00 | 0.02 | 0.00 |
| total | 155.9 | 45.9 | 180.9 | 1.86 |

The bar is 20 mV per volt. The 1 MHz part came from the buffer, the filter and the reference's
bias currents, through PMOS sources whose source or gate nodes lagged the supply (notes
outbuf-supply-ripple and lpf-source-resistor-ripple). The fixes brought the 1 MHz total to
1.86 mV/V.

The 20 kHz part enters before the filter, through the servo. A split of the servo's own supply
connections in the same deck gave 179.8 mV/V at vout from the source of its output device xp3,
4.2 from the level branch, 0.9 from the first-stage load and 0.02 from the bias and start-up
devices. Between the servo loop's dominant pole and about 1 MHz the Miller capacitor holds the
gate of xp3 to vg, so xp3 acts as a diode from vdd and vg follows the supply: 0.30 V per volt at
20 kHz and 1.07 V per volt at 100 kHz. The squarers' gain follows vg, so at full-scale product vt
carries 0.29 V per volt at 20 kHz, and the filter passes a third of it to vf. A capacitor of 2 or
12 pF from the first-stage output n1 to vdd in a scratch copy of the servo left it at 181 and
184 mV/V.

The fix belongs in cells/servo.sp, which this work did not change. Two candidates, neither of
them run: an output stage whose gate is not tied to vg through the compensation (a Miller
capacitor into a cascode node of the first stage), or an NMOS output device with a PMOS load
biased as the buffer's now is. The servo_pm row must be run again with either. The 20 kHz part
stands in signoff/pending.

## Results
`signoff sim signoff/pilwatt.toml psrr --corner tt,slow,fast --samples 0 -j 2`, extracted core,
other blocks on the schematic, ripple peak to peak in % FS:

| corner | 20 kHz, first cut | 1 MHz, first cut | 20 kHz, now | 1 MHz, now |
|---|---|---|---|---|
| tt | 2.001 | 0.599 | 2.313 | 0.0251 |
| slow | 1.430 | 0.624 | 1.711 | 0.0241 |
| fast | 2.733 | 0.545 | 3.081 | 0.0281 |

The 20 kHz part rose by 13 to 20 %, since the filter's old share partly cancelled the servo's.
At tt the mean output under ripple (vout_20k_v 2.31165 V, vout_1m_v 2.31157 V) lies within
0.1 mV of the quiet channel's operating point (2.31159 V in the scratch AC deck).

## Status
The filter and buffer changes are not in the cells: they were taken out with the other margins
changes, for the operating points (note operating-points). The psrr bench stays, with no row; on the
released cells it reads the figures of the first column above.
