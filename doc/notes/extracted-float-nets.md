# Channel benches on the extracted core

## What failed
- With the core's layout key in the channel's configuration, `signoff sim signoff/pilwatt.toml
  transfer --corner tt --at temp=-40 --at vdd=3.3` gave no figure: dynamic and true gmin stepping
  and source stepping failed ("singular matrix: check node xdut.x1.xbx.ref_source", then
  xdut.x1.xlpf.n0r6), and the transient operating point stopped with "timestep too small". The
  same run failed at slow, 27 C, 3.3 V and at fast, 27 C, 3.6 V. The 30 mismatch samples of the
  same run, on the same netlist, all converged by dynamic gmin stepping.
- The gain on the extracted core read 3.29 to 3.32 1/V against 3.21 to 3.24 on the schematic,
  about +2.8 %.

## Cause
- The extraction gives the body of each rppd strip a net of its own, coupled by capacitance and
  held to ground only by a 1e15 Ohm resistor: 264 such nets in the core. At a conductance of
  1e-15 S the matrix is near singular, and the nominal run sits on the wrong side of that edge.
  Six variants of the deck at tt, -40 C were run by hand (Newton skipped, no ramp, a 0.2 us step,
  a 6 ms pseudo-transient, Sparse instead of KLU, and rshunt=1e12); only rshunt found the
  operating point, in dynamic gmin stepping.
- The layout draws each triode device M3, M4 (6/4 um) as two 3/4 um units, one in each row, and
  LVS merges them, while the schematic and the servo's replica used 6 um devices. A 3 um device
  carries a narrow-width shift in threshold that a 6 um device does not, so the core's triode part
  moved against the replica's and the servo no longer cancelled it.
- With rshunt=1e12 alone, the nominal run converged but mismatch samples 2 and 4 of the same run
  failed every stepping method and then the transient operating point ("singular matrix: check
  node n.xdut.x1.xcore.x316.nr1#i1", an internal node of one of the conveyor's rppd strips). On
  sample 2 a deck with rshunt=1e10 and one whose pseudo-transient ramps the sources over 1 ms both
  found the operating point; gmin=1e-11 and a 10 ms pseudo-transient ramped over 5 ms did not.
  With rshunt=1e12 and the ramp, `make gain-mismatch-slow` still lost sample 10 of 30 at slow
  (pseudo-transient stopped on a too small timestep, singular internal source node of xcg2); the
  same deck with rshunt=1e10 gave a figure in 105 s (gain 3.1815 1/V).
- The loop benches spend about 200 s on each operating point at ss, 125 C, 3.0 V, nearly all of it
  in the pseudo-transient: a servo_loop deck that skips Newton and the stepping took 376 s, one
  that tries them first 399 s. Where Newton did
  converge (scratch decks with a shorter pseudo-transient), one of servo_loop's two AC analyses
  sat in the reference's zero-current state (I_ref 0 uA), which the post script's state check
  refused.

## Fix (first; rshunt and the operating-point methods are superseded below)
- The channel's configuration sets rshunt=1e10 for every bench: 10 GOhm from each node to ground,
  at most 0.36 nA, against 62 nA in each side of the servo OTA's input pair, the smallest branch
  current of the channel. servo_loop at ss, 125 C, 3.0 V gave 74.346 deg against 74.347 deg with
  rshunt=1e12, and 94.14 dB of DC loop gain against 94.09 dB.
- Every bench that takes an operating point (transfer, mult_ac, lpf_ac, drains, supply, power and
  the four loop benches) tries Newton and its stepping first and then a 3 ms pseudo-transient with
  the sources ramped over its first 1 ms as in a power-up. The pseudo-transient alone (Newton
  skipped) stopped on a too small timestep at tt, -40 C, with rshunt=1e10 and also with gshunt
  added; Newton first found the operating point there in 11 s (gain 3.1936 1/V, linearity
  0.25 % FS). Newton can land in the reference's zero-current state, so every bench checks I_ref
  and vg and gives no figure outside their windows.
- Each loop bench keeps the operating point of each of its two AC analyses (keepopinfo) and the
  post script checks I_ref and vg in both, where it checked a separate operating point before.
- The squarer cell writes M3 and M4 as drawn, two 3/4 um devices in parallel each, and the replica
  builds its triode part from the same 3/4 um unit: six strings of three in series, W/L 1.5 and
  nine times the core's area as before (tools/replica_netlist.py, `make replica`).

## What failed next
The clean-clone CI run at commit 419b1d2 (rshunt=1e10 in the configuration) gave no figure for
bota_pm and outbuf_pm at slow (the pseudo-transient stopped on a too small timestep, "trouble
with node vref") nor for startup_late at fast (its transient stopped at 716 us, again at vref),
and the planted fault that ties the reference's start-up gate to vss no longer failed
startup_final: the faulty channel reached 2.301 to 2.316 V at all three corners.

## Cause
- rshunt is a leakage path the part does not have. With the start-up gate on vss, the mirror
  gate node pg, the OTA bias node nb and the drive node are each pulled toward ground through
  10 GOhm; the pull on pg turns the PMOS diode on by a fraction of a nanoampere, and the
  reference's self-biased loop grows that to its working point. The faulty deck of that run,
  at tt, with only `rshunt=1e10` taken out of its option line and run by hand, stayed at zero
  current for its 3 ms (vout 2.8 uV, I_ref 0.5 pA).
- The same option made every pseudo-transient about four times slower and stopped some. By hand,
  on copies of that run's decks with only rshunt taken out: bota_loop at slow gave all four
  operating points in 264 s in all (74.29 and 64.00 deg, I_ref 9.998 uA, vg 2.638 V), where the
  CI run had stopped after 524 s; outbuf_loop at slow gave its four in 332 s (89.80 and
  84.30 deg); startup_late at fast settled at 2.3175 V in 45 s.
- The floating nets are the bodies of the rppd strips: the wiring-capacitance extraction cuts
  the unsalicided poly under the resistor marker into a net of its own, joined to its
  neighbours by capacitance only. The kit's rppd model already holds the body's capacitance to
  the substrate, so what these nets lose is only coupling to nearby wires, a few fF.

## Fix
- The configuration carries no rshunt. Newton with dynamic gmin stepping now finds the
  transfer bench's operating point at every point that was tried: at tt with 30 mismatch
  samples and the 9 supply and temperature points (build/try/tr30, `signoff sim
  signoff/pilwatt.toml transfer --corner tt --samples 30`), 16 s at most for a run, none
  through the transient fallback, where the same runs took up to 266 s with rshunt.
- Without rshunt the pseudo-transient alone still stalled elsewhere: mult_ac at ss, 125 C, 3.0 V
  (the crossing slow_hot) ran for more than 10 minutes on its first operating point. Its deck,
  cut down to one operating point and run by hand six ways, gave: dynamic gmin stepping first
  (`optran 1 1 1 0.5u 3m 1m`) 6 s, I_ref 10.000 uA and vg 2.459 V; a 1 ms pseudo-transient in
  0.1 us steps, ramped over 0.3 ms, 111 s and the same state; rshunt=1e12 or 1e10 with the 3 ms
  pseudo-transient 200 and 185 s; the 3 ms pseudo-transient without rshunt, in 0.5 or 2 us steps,
  not finished after 10 minutes and stopped.
- So every bench that takes an operating point (transfer, drains, mult_ac, lpf_ac, supply, power
  and the four loop benches) starts with dynamic gmin stepping, then source stepping, and keeps the
  ramped pseudo-transient as the last method. In ngspice's `optran` the first three numbers are
  "skip plain Newton", the gmin steps (1 is dynamic stepping) and the source steps (1 is
  Gillespie's); the decks' earlier `optran 0 0 0` ran plain Newton first and then the
  pseudo-transient, not the pseudo-transient alone as their comments said.
- Any of these methods can land away from the channel's state; each bench's post script keeps
  checking I_ref and vg, and `make startup-mismatch` (doc/startup_mismatch.md) shows a power-up
  reaching the servo's state and 10 uA in all 30 mismatch samples at tt and at slow.
- The clean-clone CI run at commit 39615d6 (gmin stepping first, then the pseudo-transient with
  the sources ramped over 1 ms) gave no figure for transfer at ff, -40 C, 3.3 V and for
  outbuf_loop at slow: gmin and source stepping failed there and the ramped pseudo-transient
  stopped on a too small timestep. By hand, on copies of those two decks: with the sources on
  from the start of the pseudo-transient (`optran 1 1 1 0.5u 3m 0`) both gave their figures, as
  did bota_loop at slow, the one other run of that CI run that reached the pseudo-transient;
  trtol=1, itl4=100, gmin=1e-10, a 5 ms pseudo-transient in 1 us steps and a 0.2 us step did not
  help transfer. So every bench now steps its sources on. A second method inside the deck, tried
  when the first fails, was written and dropped: the sign-off voids a run on any ngspice error,
  so the first method's failure message alone loses the figure.
