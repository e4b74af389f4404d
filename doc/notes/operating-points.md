# Operating points: a nodeset tried and withdrawn

## What failed
- In the clean-clone CI run at 8f7b7d1 the sign-off noted that outbuf_loop and supply found
  their operating point only through ngspice's transient fallback. Earlier runs noted the same
  for transfer at ff, -40 C, 3.3 V and for bota_loop at slow (note extracted-float-nets).
- The one change that met the stretch linearity row (R_p strips of 1/25 um, note
  linearity-stretch) was withdrawn because five runs timed out in the pseudo-transient after gmin
  and source stepping had failed.
- At slow, with X at 1.4 V and Y at 1.0 V of common mode, Vx = +0.5 V and Vy = -0.5 V, reached
  by alter from the preceding points, dynamic gmin, true gmin and source stepping all failed and
  the transient operating point then stopped on a too small timestep. The same point converged
  at tt and fast, and a transient that walked to it gave -0.63 % FS.

## Cause
- The decks ran `optran 1 1 1 ...`, which skips plain Newton. ngspice's dynamic gmin stepping and
  its source stepping both clear the node voltages before they start, so every method that was
  tried began from zero volts on every node. From there the channel has three solutions
  (the reference at zero current, the servo with its triode devices off, and the operating
  state), and the 264 floating rppd-body nets of the extracted core leave the matrix near
  singular, so the stepping could stall between them.
- Nothing told the starting point where the loops should sit.

## First fix (withdrawn, see the end)
- cells/pilwatt_nodeset.sp held a .nodeset of the loop nodes (vg and the servo output, vag, the
  servo's error, level and first-stage nodes, the reference's gate and drive, the five BOTA gate
  lines, vt and vf). Each value is a hand figure at zero input and tt, from the kit's device
  figures in the square law, with its reason beside it. Nodes that follow the supply are written
  as {vdd - x}. No value is taken from a simulation output.
- The file was included inside pilwatt_open, so every bench that instantiates the channel, open
  or closed, read it.
- Every channel deck runs `optran 0 1 1 0.1u 10u 0`: plain Newton first, then gmin stepping and
  source stepping. ngspice holds the nodeset during the first iterations of each method, so the
  stepping starts in the channel's own state as well. The pseudo-transient that ngspice still
  tries last is cut to 10 us, which cannot settle the channel, so it can only end in a wrong
  point or a failed run and never in a 30-minute time-out.
- Each post script prints op_method, the last resort that any operating point of the run needed
  (0 Newton, 1 gmin stepping, 2 source stepping, 3 pseudo-transient), read from ngspice's own
  notes in run.log (benches/measure.py, op_method). The rows op_* of signoff/pilwatt.toml hold it
  at 2 or less for every corner, supply and temperature point and mismatch sample of the benches
  that take an operating point. The start-up and offset benches start from zero with `uic` and
  take none.
- The I_ref and vg windows of the post scripts stay, since a nodeset can also steer Newton into a
  wrong state.
- benches/common_mode.sp walks to the case above and to its mirror, with a row op_common_mode.

## What failed next
`make crossings` at 3c9799d (tools/crossings.py -j 3) gave no figure for three runs, all at
-40 C and 3.0 V: lpf_ac at fast_cold_low, common_mode at ss_passives_bcs (its second point) and
bota_loop at slow with a 1.0 V common mode (two of its four points). Dynamic gmin, true gmin and
source stepping failed, the 10 us pseudo-transient left vg at 3.0 V, and the post scripts refused
the state. The nodeset then held vg at 2.14 V, the tt figure vag + VT3 + 0.45 V of triode
overdrive, while those points sit at 2.45 to 2.70 V. Copies of the three decks run by hand with
only the vg value changed: 2.29 and 2.35 V still failed lpf_ac at fast_cold_low, 2.40, 2.45 and
2.55 V converged by gmin stepping in all three, and the decks with no nodeset at all converged
as well. The nodeset now holds vg at 2.42 V, the middle of the hand range of vg over the corners
(2.17 to 2.67 V, from the design review of the servo), and the same copies of the three decks,
of transfer at ff_passives_wcs, servo_loop at fast_hot_low and outbuf_loop at ff_passives_wcs all
converged by gmin stepping with it.

## Results
Single benches on the extracted core, `signoff sim signoff/pilwatt.toml BENCH --corner C`:
- common_mode at slow: every point by dynamic gmin stepping (op_method 1), the case at
  -0.628 % FS against 1.5 V + 3.2 Vx Vy, 57 s.
- outbuf_loop at slow: 84.30 deg by gmin stepping in 44 s, where the pseudo-transient took 332 s.
- bota_loop at slow: 64.00 deg by gmin stepping in 51 s.
- transfer at tt: the same figures as before (gain 3.2165 1/V, linearity 0.636 % FS), gmin
  stepping at all 10 runs.

- supply at tt and at 3.3 V, 27 C, trim_search at tt with 3 samples, servo_loop at fast,
  mult_ac at slow and transfer at fast with its nine supply and temperature points: every
  operating point by dynamic gmin stepping.

Plain Newton alone does not converge. Its first iteration meets a singular matrix at internal
nodes of the kit's device models (the PSP source and noise nodes, an rppd strip's inner node)
and at xdut.x1.xbx.tail_source1, before the nodeset has any effect, and dynamic gmin stepping from
the nodeset then converges. The schematic does the same: common_mode at tt with `--schematic`
(the drawn core as its schematic) failed plain Newton on the same kind of nodes and converged by
gmin stepping at all five points. So the extraction's floating rppd-body nets are not what stops
plain Newton, and no deck copy with those nets tied was needed.

## What failed at last
The nodeset did not make the operating points robust once the squarer, bias and buffer changes
of the margins work were in:
- transfer at fast and slow with its nine supply and temperature points, on the merged cells at
  commit 44e216f: two of eighteen runs found no point by any stepping method (fast at -40 C and
  3.3 V, slow at -40 C and 3.6 V) with vg at 2.42 V; with vg at 2.35 V a different run failed
  (fast at 27 C and 3.3 V). `.option gminfactor=2` moved the failures again (fast at 27 C and
  3.6 V, slow at -40 C and 3.0 V). gminfactor=3, spice3 gmin stepping from 1e-2 and from 1e-6,
  spice3 source stepping in 20 and 50 steps and itl2=500 each mended some of the failing copies
  and broke others that had passed.
- On the cells of 3c9799d, bota_loop and mult_ac at tt and common_mode at fast converged by gmin
  stepping into the servo's railed state, vg at vdd, which the post scripts refuse (a run by hand
  on branch psrr, doc/notes/outbuf-operating-point.md).
- A copy of a failing transfer deck with the extraction's floating rppd-body nets tied to vss
  failed in the same way, and the same run on the schematic converged, so the floating nets are
  not what separates the two; which runs fail follows netlist details with no DC meaning.

## Present state
The decks are back to gmin stepping from zero, then source stepping, then the pseudo-transient
with the sources on from its start (`optran 1 1 1 0.5u 3m 0`), the method that gave every figure
in the CI runs before this work, and cells/pilwatt_nodeset.sp is gone. Every post script still
prints op_method, so each run shows the method that found its point, and the sign-off still
notes the runs that needed the pseudo-transient. No row holds op_method, and the item stays in
signoff/pending. The common_mode bench stays, without a row.

The channel has at least three DC solutions (reference at zero current, servo with its triode
devices off, servo railed at vdd), and a start that holds only the loop nodes is not enough to
select one. The next step is in the circuit: a servo that has no railed solution (a clamp or a
detector on vg, reviewed first), after which the nodeset can be tried again.
