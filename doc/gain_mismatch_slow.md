# Gain under mismatch at slow

Recorded by tools/record_run.py from `signoff sim signoff/pilwatt.toml transfer --corner slow --samples 30 -j 3 --out build/gain-mismatch-slow` at commit 840d19c with uncommitted changes. The run FAILED with exit status 1.

```
transfer slow temp=-40 vdd=3.0: gain=3.206, linearity_pct=0.25653, vg_max_v=2.6384, vt_min_v=0.6515, vt_max_v=1.4306
transfer slow temp=-40 vdd=3.3: gain=3.2003, linearity_pct=0.23338, vg_max_v=2.6403, vt_min_v=0.65363, vt_max_v=1.4313
transfer slow temp=-40 vdd=3.6: gain=3.1956, linearity_pct=0.21971, vg_max_v=2.6419, vt_min_v=0.65535, vt_max_v=1.4319
transfer slow temp=27 vdd=3.0: gain=3.229, linearity_pct=0.63509, vg_max_v=2.5544, vt_min_v=0.64744, vt_max_v=1.4349
transfer slow temp=27 vdd=3.3: gain=3.2237, linearity_pct=0.60727, vg_max_v=2.556, vt_min_v=0.64954, vt_max_v=1.4356
transfer slow temp=27 vdd=3.6: gain=3.2193, linearity_pct=0.59069, vg_max_v=2.5573, vt_min_v=0.65123, vt_max_v=1.4362
transfer slow temp=125 vdd=3.0: gain=3.2201, linearity_pct=1.5166, vg_max_v=2.4603, vt_min_v=0.64552, vt_max_v=1.4374
transfer slow temp=125 vdd=3.3: gain=3.215, linearity_pct=1.48, vg_max_v=2.4615, vt_min_v=0.64763, vt_max_v=1.4381
transfer slow temp=125 vdd=3.6: gain=3.2108, linearity_pct=1.4581, vg_max_v=2.4627, vt_min_v=0.64933, vt_max_v=1.4387
transfer slow: gain=3.206, linearity_pct=0.25653, vg_max_v=2.6384, vt_min_v=0.6515, vt_max_v=1.4306
transfer slow mismatch: 2 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/gain-mismatch-slow/spec/transfer/slow_sample_14/run.log
row gain, met on the schematic: 3.229 1/V (at least 3.04, at most 3.36) at slow temp=27 vdd=3.0; 9 values from 3.1956 to 3.229
row linearity, met on the schematic: 0.256529 % FS (at most 3) at slow
row linearity_stretch, met on the schematic: 0.256529 % FS (at most 1.5) at slow
row gain_mismatch, not measured: 2 of 30 runs gave no value: at slow sample 14, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/gain-mismatch-slow/spec/transfer/slow_sample_14/run.log
Not a sign-off. Schematic of iref, bota, replica, servo, lpf and 1 more; runs in build/gain-mismatch-slow/spec
```
