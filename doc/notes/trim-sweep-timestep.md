# Trim sweep stopped on a small timestep

The first mismatch record of the code sweep (`make trim-mismatch` at commit e70acbd, ten samples
at tt, extracted core) gave figures for nine samples. Sample 4 stopped at 2.16 ms, the edge from
+1 to +2, with "Timestep too small ... trouble with node vref". The nominal runs at tt, slow and
fast had passed.

Cause: the default truncation bound (trtol 7) lets the step grow over the long flat holds, and
at a code edge the solver then cut the step down to nothing near the reference input, whose
node sits behind 1 kOhm. The offset and start-up benches met the same trap at power-up.

Three copies of that sample's deck were run:

| change | result |
|---|---|
| pin edges of 1 us instead of 0.1 us | stopped the same way at 3.36 ms |
| `trtol=1` | ran to the end, 137 s |
| largest step 0.5 us instead of 1 us | ran to the end, 157 s |

Fix: the bench takes `trtol=1`, as the offset and start-up benches do. Both finished runs give the
same figures (largest step 0.383 % FS, ranges 5.556 and 5.610 % FS).
