# Gain under mismatch at slow

Recorded by tools/record_run.py from `signoff sim signoff/pilwatt.toml transfer --corner slow --samples 30 -j 3 --out build/gain-mismatch-slow` at commit 97778c6 with uncommitted changes. The run FAILED with exit status 1.

```
transfer slow temp=-40 vdd=3.0: gain=3.204, linearity_pct=0.2571, vg_max_v=2.6377, vt_min_v=0.65222, vt_max_v=1.4306
transfer slow temp=-40 vdd=3.3: gain=3.1987, linearity_pct=0.23289, vg_max_v=2.6395, vt_min_v=0.65426, vt_max_v=1.4313
transfer slow temp=-40 vdd=3.6: gain=3.1945, linearity_pct=0.21947, vg_max_v=2.6409, vt_min_v=0.65587, vt_max_v=1.4318
transfer slow temp=27 vdd=3.0: gain=3.2272, linearity_pct=0.63496, vg_max_v=2.5537, vt_min_v=0.64813, vt_max_v=1.4348
transfer slow temp=27 vdd=3.3: gain=3.2223, linearity_pct=0.60597, vg_max_v=2.5551, vt_min_v=0.65014, vt_max_v=1.4356
transfer slow temp=27 vdd=3.6: gain=3.2184, linearity_pct=0.58999, vg_max_v=2.5562, vt_min_v=0.65171, vt_max_v=1.4362
transfer slow temp=125 vdd=3.0: gain=3.2188, linearity_pct=1.5163, vg_max_v=2.4592, vt_min_v=0.64615, vt_max_v=1.4373
transfer slow temp=125 vdd=3.3: gain=3.2141, linearity_pct=1.4783, vg_max_v=2.4604, vt_min_v=0.64816, vt_max_v=1.4381
transfer slow temp=125 vdd=3.6: gain=3.2106, linearity_pct=1.4578, vg_max_v=2.4614, vt_min_v=0.64973, vt_max_v=1.4387
transfer slow: gain=3.204, linearity_pct=0.2571, vg_max_v=2.6377, vt_min_v=0.65222, vt_max_v=1.4306
transfer slow mismatch: 1 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/gain-mismatch-slow/spec/transfer/slow_sample_10/run.log
row gain, met on the schematic: 3.2272 1/V (at least 3.04, at most 3.36) at slow temp=27 vdd=3.0; 9 values from 3.1945 to 3.2272
row linearity, met on the schematic: 0.257105 % FS (at most 3) at slow
row linearity_stretch, met on the schematic: 0.257105 % FS (at most 1.5) at slow
row gain_mismatch, not measured: 1 of 30 runs gave no value: at slow sample 10, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/gain-mismatch-slow/spec/transfer/slow_sample_10/run.log
Not a sign-off. Schematic of iref, bota, replica, servo, lpf and 1 more; runs in build/gain-mismatch-slow/spec
```
