# Conversion gain under mismatch

## What failed
The own row gain_mismatch takes the fitted conversion gain over 30 fixed-seed mismatch samples
at tt. The first cut gives 2.90 to 3.56 1/V, sigma 0.19 1/V (6 %), against mean plus and minus
three sigma within 3.04 to 3.36 1/V (transfer bench, `signoff sim` with 30 samples, schematic).
The locked gain row has no samples and passes at every corner, so this row keeps the case. This
is attempt 1 at the row.

## Cause
The servo forces S1 - S0 = I_S, where S1 (about 10 uA) and S0 (about 8.5 uA) reach the error
node through single 8/2 um PMOS copies over 30 kOhm and an NMOS mirror. A copy error of 0.3 % of
10 uA is 30 nA, or 2 % of I_S, so mirror mismatch enters the gain about six times larger than it
is. The target current and the test current come from different reference outputs, which adds
their mismatch too, and BOTA standing-current errors move S as common mode.

## Next
Raise the degeneration and area of the drain loads and sense copies (about 0.8 V of rppd and
200 um2 bring a copy near 0.05 %), take S1 - S0 with one mirror instead of two, and draw I_T and
I_S from one reference output. Each change is checked against the bandwidth row, since the CCI
input diodes must stay equal to the replica drain loads.

## Attempt 2
The sense path was rebuilt as planned (one S0 mirror with I_S injected at the error node, a
PMOS bank with 0.8 V of degeneration, replica squarers with their own devices at 9 times the
core's area, I_T = 10 uA). The contributor run gives 0.548 % of gain for servo, replicas and
reference, against 4.899 % for the first cut. Thirty samples at tt give mean 3.2045 1/V,
sigma 0.0253 1/V (0.79 %) and three-sigma bounds 3.129 to 3.280 1/V, so the row is met on the
schematic (`signoff sim signoff/pilwatt.toml transfer --corner tt --samples 30 -j 2`). The design
and its figures are in the servo sense-path note.
