# Linearity on a fine grid

Recorded by tools/record_run.py from `signoff sim tools/linearity_fine.toml transfer_fine --corner fast --samples 0 -j 1 --out build/linearity-fine` at commit f2882b9. The run finished with exit status 0.

```
transfer_fine fast: gain=3.2047, linearity_pct=1.481, vg_max_v=2.1276, vt_min_v=0.64652, vt_max_v=1.4599
Not a sign-off. Schematic of iref, bota, replica, servo, trim and 2 more; runs in build/linearity-fine/spec
```
