# Trim sweep under mismatch

Recorded by tools/record_run.py from `signoff sim signoff/pilwatt.toml trim_sweep --corner tt --samples 10 -j 3 --out build/trim-mismatch` at commit 92c8ab2. The run finished with exit status 0.

```
trim_sweep tt: step_max_pct=0.37804, step_min_pct=0.37539, range_up_pct=5.6574, range_down_pct=5.6319, wrong_steps=0, neutral_gap_pct=0.00035095
trim_sweep tt mismatch: step_max_pct=0.38189..0.41134(sigma 0.0094), step_min_pct=0.33428..0.37(sigma 0.0117), range_up_pct=5.5559..5.719(sigma 0.0468), range_down_pct=5.6088..5.7239(sigma 0.035), wrong_steps=0, neutral_gap_pct=0.00034039..0.00035836(sigma 5.95e-06)
row trim_step, met on the schematic: 0.378041 % FS (at most 0.5) at tt
row trim_range_up, met on the schematic: 5.65743 % FS (at least 5) at tt
row trim_range_down, met on the schematic: 5.63194 % FS (at least 5) at tt
row trim_monotonic, met on the schematic: 0 (at most 0) at tt
Not a sign-off. Schematic of iref, bota, replica, servo, trim and 2 more; runs in build/trim-mismatch/spec
```
