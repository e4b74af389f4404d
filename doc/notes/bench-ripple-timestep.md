# Supply-ripple bench slowed by a coarse step limit

## What failed
The first psrr deck ran its 20 kHz transient with `tran 0.5u 200u 0 0.5u`. At tt it took 246 s
of analysis for 200 us, with 909 time points, while the same deck with a 0.2 us limit took 43 s
for 1509 points (scratch copies run with ngspice at tt, extracted core).

## Cause
At 0.5 us the truncation-error control rejected so many steps that the run did more work with
fewer accepted points. A 0.25 us limit took 64 s, 0.2 us 43 s and 0.1 us 40 s.

## Fix
The 20 kHz run uses `tran 0.1u 200u 0 0.1u`. The ripple of the last two periods is 18.44 mV peak
to peak at tt with either 0.1 or 0.2 us.
