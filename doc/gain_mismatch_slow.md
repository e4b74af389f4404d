# Gain under mismatch at slow

Recorded by tools/record_run.py from `signoff sim signoff/pilwatt.toml transfer --corner slow --samples 30 -j 3 --out build/gain-mismatch-slow` at commit 6f2cad1. The run finished with exit status 0.

```
transfer slow temp=-40 vdd=3.0: gain=3.204, linearity_pct=0.25712, vg_max_v=2.6377, vt_min_v=0.65223, vt_max_v=1.4306
transfer slow temp=-40 vdd=3.3: gain=3.1987, linearity_pct=0.23288, vg_max_v=2.6395, vt_min_v=0.65427, vt_max_v=1.4312
transfer slow temp=-40 vdd=3.6: gain=3.1945, linearity_pct=0.21946, vg_max_v=2.6409, vt_min_v=0.65588, vt_max_v=1.4318
transfer slow temp=27 vdd=3.0: gain=3.2272, linearity_pct=0.63497, vg_max_v=2.5537, vt_min_v=0.64815, vt_max_v=1.4348
transfer slow temp=27 vdd=3.3: gain=3.2223, linearity_pct=0.60596, vg_max_v=2.555, vt_min_v=0.65014, vt_max_v=1.4356
transfer slow temp=27 vdd=3.6: gain=3.2184, linearity_pct=0.58998, vg_max_v=2.5562, vt_min_v=0.65172, vt_max_v=1.4362
transfer slow temp=125 vdd=3.0: gain=3.2188, linearity_pct=1.5163, vg_max_v=2.4592, vt_min_v=0.64616, vt_max_v=1.4373
transfer slow temp=125 vdd=3.3: gain=3.2141, linearity_pct=1.4782, vg_max_v=2.4604, vt_min_v=0.64817, vt_max_v=1.4381
transfer slow temp=125 vdd=3.6: gain=3.2106, linearity_pct=1.4575, vg_max_v=2.4614, vt_min_v=0.64974, vt_max_v=1.4387
transfer slow: gain=3.204, linearity_pct=0.25712, vg_max_v=2.6377, vt_min_v=0.65223, vt_max_v=1.4306
transfer slow mismatch: gain=3.1558..3.2344(sigma 0.0197), linearity_pct=0.46763..3.2458(sigma 0.807), vg_max_v=2.628..2.6458(sigma 0.00382), vt_min_v=0.6399..0.66295(sigma 0.00609), vt_max_v=1.4236..1.4455(sigma 0.00563)
row gain, met on the schematic: 3.22716 1/V (at least 3.04, at most 3.36) at slow temp=27 vdd=3.0; 9 values from 3.1945 to 3.2272
row linearity, met on the schematic: 0.257122 % FS (at most 3) at slow
row linearity_stretch, met on the schematic: 0.257122 % FS (at most 1.5) at slow
row gain_mismatch, met on the schematic: 3.136177 1/V (at least 3.04, at most 3.36) at slow, 3sigma of 30 samples; 2 values from 3.1362 to 3.2543
Not a sign-off. Schematic of iref, bota, replica, servo, lpf and 1 more; runs in build/gain-mismatch-slow/spec
```
