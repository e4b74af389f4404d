# Start-up under mismatch

Recorded by tools/record_run.py from `signoff sim tools/startup_mismatch.toml startup --corner tt,slow --samples 30 -j 4 --out build/startup-mismatch` at commit 6f2cad1 with uncommitted changes. The run finished with exit status 0.

```
startup tt: final_v=2.3116, iref_ua=10.002, vg_v=2.4672, settle_err_pct=6.8157e-08
startup slow: final_v=2.302, iref_ua=9.9982, vg_v=2.6377, settle_err_pct=4.5375e-09
startup tt mismatch: final_v=2.2941..2.3379(sigma 0.0117), iref_ua=9.9874..10.019(sigma 0.00733), vg_v=2.4592..2.4728(sigma 0.00304), settle_err_pct=5.2358e-10..1.2026e-06(sigma 2.2e-07)
startup slow mismatch: final_v=2.2838..2.3301(sigma 0.0122), iref_ua=9.983..10.015(sigma 0.00747), vg_v=2.628..2.6452(sigma 0.0038), settle_err_pct=2.8959e-09..8.6264e-07(sigma 1.92e-07)
row startup, met on the schematic: 6.81571e-08 % FS (at most 1) at tt; 2 values from 4.5375e-09 to 6.8157e-08
row startup_final, met on the schematic: 2.31159 V (at least 2.22, at most 2.38) at tt; 2 values from 2.302 to 2.3116
row startup_reference, met on the schematic: 10.0022 uA (at least 8, at most 12) at tt; 2 values from 9.9982 to 10.002
row startup_final_mismatch, met on the schematic: 2.33787 V (at least 2.22, at most 2.38) at tt sample 14; 60 values from 2.2838 to 2.3379
row startup_reference_mismatch, met on the schematic: 10.0192 uA (at least 8, at most 12) at tt sample 14; 60 values from 9.983 to 10.019
Not a sign-off. Schematic of iref, bota, replica, servo, lpf and 1 more; runs in build/startup-mismatch/spec
```
