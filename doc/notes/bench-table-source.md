# Grid of the transfer benches

## What failed
The first record of the 41 x 41 bench (`make linearity-fine`, fast corner, extracted core, commit
5e9b33a) read the inputs that it had applied, and 88 of its 1681 points were off the grid. The
first point sat at vx = -0.475 V in place of -0.5 V, the last at +0.475 V, and every row end moved
by 0.6 mV. The 9 x 9 transfer bench has the same source: its points 0 and 80 apply vx = -0.475 and
+0.475 V, so the two grid corners where vx and vy have the same sign are never reached, and the
16 other row ends are 3.1 mV short.

## Cause
ngspice rounds off the break points of an E-source table. A two-line deck with the sweep of
benches/transfer.sp gives -0.475 V at index 0 and 0.496875 V at index 8 from the table, and -0.5 V
and 0.5 V from a B source holding the same points in pwl(). The fit of fit_product uses the
applied inputs, so the figures are self-consistent, but the corners where the quartic is largest
are read at 95 % of full scale.

## Fix
benches/transfer_fine.sp walks its grid with B-source pwl functions (tools/transfer_fine_bench.py),
and every one of its 1681 points now lies on the grid to 1e-13 V. At fast on the extracted core
(commit f2882b9):

| record | linearity (% FS) | gain (1/V) |
|---|---|---|
| 9 x 9 transfer bench, table source | 0.990 | 3.216 |
| the 81 points of the 9 x 9 grid, taken from the exact 41 x 41 run | 1.063 | 3.218 |
| 41 x 41 grid, exact (doc/linearity_fine.md) | 1.481 | 3.205 |

The finer grid reads higher because the least-squares gain then rests on more inner points and
leaves more of the quartic at the corners.

benches/transfer.sp and the model_dc walk were moved to the same B-source pwl functions, with a
post-script check that refuses a grid short of 0.5 V by more than 1 mV, and moved back: the change
moves which runs converge (note operating-points), so it waits for robust operating points and
stays in signoff/pending as transfer_grid.
