# Model output spectrum of the power case

Recorded by tools/record_run.py from `signoff sim tools/model_records.toml model_spectrum --corner tt,slow,fast -j 3 --out build/model-spectrum` at commit ef50450. The run finished with exit status 0.

```
model_spectrum tt: iref_ua=10.002, vg_v=2.4626, vag_v=1.0062, gm_us=10.007, g3_rel=-0.001473, node_r_mohm=33.834, vout_low_v=0.017281, vout_high_v=3.0214, s0_ua=8.5429, k2_per_ma=28.184, k4_per_ma3=7469.1, r_tr_kohm=139.89, zero_level_v=1.502, f0_khz=11.793, q_factor=0.6179, v_zero=1.5019, k=3.1585, q=0.16298, record_ms=10, resolution_hz=100, vout_mean_v=1.833, avg_err_pct=0.28739, ripple_pct=0.010531, line_1mhz_uv=33.548, line_2mhz_uv=0.48592, line_3mhz_uv=0.41713, largest_other_uv=0.1762, largest_other_khz=0.6
model_spectrum slow: iref_ua=9.9982, vg_v=2.6321, vag_v=1.0595, gm_us=9.1895, g3_rel=-0.00058002, node_r_mohm=36.717, vout_low_v=0.011999, vout_high_v=2.7551, s0_ua=7.8409, k2_per_ma=30.928, k4_per_ma3=3790.2, r_tr_kohm=152.31, zero_level_v=1.4991, f0_khz=10.232, q_factor=0.60699, v_zero=1.4991, k=3.1825, q=0.064024, record_ms=10, resolution_hz=100, vout_mean_v=1.8298, avg_err_pct=-0.11216, ripple_pct=0.0078825, line_1mhz_uv=25.124, line_2mhz_uv=0.3467, line_3mhz_uv=0.31208, largest_other_uv=0.12291, largest_other_khz=0.4
model_spectrum fast: iref_ua=10.007, vg_v=2.2977, vag_v=0.9508, gm_us=10.892, g3_rel=-0.0021386, node_r_mohm=30.812, vout_low_v=0.027913, vout_high_v=3.2784, s0_ua=9.2966, k2_per_ma=25.036, k4_per_ma3=13950, r_tr_kohm=128.48, zero_level_v=1.5047, f0_khz=13.462, q_factor=0.63499, v_zero=1.5046, k=3.053, q=0.39715, record_ms=10, resolution_hz=100, vout_mean_v=1.8315, avg_err_pct=0.10171, ripple_pct=0.012942, line_1mhz_uv=43.583, line_2mhz_uv=0.69984, line_3mhz_uv=0.54762, largest_other_uv=0.20762, largest_other_khz=0.5
Not a sign-off. Schematic of iref, bota, squarer, cci, replica and 3 more; runs in build/model-spectrum/spec
```
