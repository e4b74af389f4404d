# Verilog-A model and its parameters

The model (model/pilwatt.va, built by `make model` into build/model/pilwatt.osdi) follows

    vout = V_Z + k Vx Vy + q Vx Vy (Vx^2 + Vy^2) + trim shift

through a second-order low-pass at f0 with its Q, limited to the output buffer's range. The trim
is sign-magnitude: trim[3:0] is the magnitude, trim4 high lowers the output, and 00000 and 10000
are neutral. Its inputs draw no current.

## Extraction

The benches model_dc and model_ripple take every parameter from block simulations at their own
corner (benches/model_params.py), and none from the channel transfer that model_dc compares with:

| parameter | block deck | how |
|---|---|---|
| Gm, G3 | reference, BOTA X | branch current against input, every branch held at vag, cubic fit |
| node resistance | same | slope of the branch currents against their held level, two branches a node |
| vg, vag | reference, replica, servo | operating point of the servo |
| S0, K2, K4 | four squarers, conveyor, filter, buffer | squarers A and B, then C and D, swept over 1.05 Gm (1 V), fitted to S0 + K2 i^2 + K4 i^4 |
| R_tr, V_Z | same deck | vout against the conveyor input difference (S_A + S_B) - (S_C + S_D); V_Z is its zero level |
| f0, Q | same deck | v(vf) / v(vtp) of the biquad, f0 at -90 degrees, Q as the gain there |
| vout_low, vout_high | reference deck with the buffer | buffer input swept from 0 V to vdd through 2 kOhm |
| trim_step | same deck, with the trim DAC into vt | operating points at 00000, 01111 and 11111, the mean of the two steps |

From these, k = 8 K2 Gm^2 R_tr and q = 16 K4 Gm^4 R_tr + k G3 / Gm. The second term of q is the
BOTA's own cubic, which takes the same shape as the squarer's quartic. Each block is fed as in
the channel: squarer nodes through the BOTA output resistance, the conveyor by the real
squarers, the filter by the conveyor. vg and vag are held at the servo's values by sources in
the squarer deck. Note that the block decks use the squarer and conveyor cells on the schematic,
while the channel that they are compared with runs the extracted core.

V_Z was first taken from an operating point of the whole channel at zero input. That made the
agreement at zero input exact by construction and left the offset out of the prediction. The
zero level of the block deck gave 1.50196 V at tt against 1.50189 V from the channel, so V_Z is
now taken from the block deck and the channel run is gone. model_dc also compares the model and
the channel at zero input with the trim codes 01111 and 11111.

## Results

`signoff sim signoff/pilwatt.toml model_dc --corner C -j 1`, one run a corner, with the code of
commit cfe1ef4 (model_ripple at tt with the same code; slow and fast of model_ripple with the
code of commit 1f5bcbd). The channel figures are from the same model_dc run (extracted core,
other blocks on the schematic). CPU time is for one corner.

| corner | k (1/V) | q (1/V^3) | f0 (kHz) | Q | V_Z (V) | trim step (mV) | model gain, fitted (1/V) | channel gain (1/V) | max_err_pct (% FS) | trim_err_pct (% FS) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.1585 | 0.163 | 11.79 | 0.618 | 1.5020 | 3.010 | 3.2181 | 3.2172 | 0.056 | 0.013 | 78 |
| slow | 3.1825 | 0.064 | 10.23 | 0.607 | 1.4991 | 2.992 | 3.2059 | 3.2042 | 0.096 | 0.005 | 80 |
| fast | 3.0530 | 0.397 | 13.46 | 0.635 | 1.5047 | 3.028 | 3.1982 | 3.1982 | 0.087 | 0.003 | 80 |

model_ripple (model only, 2 ms of the power case). The row model_averaging holds the size of
the error, avg_err_pct; its sign is printed as avg_err_signed_pct.

| corner | avg_err_signed_pct (% FS) | ripple_pct (% FS) | CPU (s) |
|---|---|---|---|
| tt | 0.295 | 0.0085 | 30 |
| slow | -0.113 | 0.0064 | 42 |
| fast | 0.101 | 0.0111 | 43 |

Note that k alone sits near the gain row's lower bar at fast (3.053 1/V), because q carries
more of the product there. The row model_gain therefore holds the gain fitted on the model's
own transfer grid, which is how the gain row reads the transistors.

The f0 of the biquad (10.2 to 13.5 kHz) lies above the whole-channel -3 dB corner of lpf_ac, since
Q is near 0.6 and lpf_ac also sees the R_T C_T pole and the 100 kHz pre-filter. The biquad alone
is not quite second order: above 25 kHz its phase lags a second-order response and its gain
flattens near -46 dB. The model keeps only the biquad, so its 1 MHz ripple leaves out both the
pre-poles and that floor. It has not been compared with the ripple of the transistors.

The records made outside CI are doc/model_linearity.md (41 x 41 grid, `make model-linearity`) and
doc/model_spectrum.md (10 ms of the power case, `make model-spectrum`).
