# Operating points after the filter and buffer changes

## What failed
We ran every bench that takes an operating point at tt, slow and fast (`signoff sim
signoff/pilwatt.toml BENCH --corner tt,slow,fast --samples 0 -j 2`, extracted core, other blocks
on the schematic) for two versions of the supply-rejection fix. Each found the channel's state by
dynamic gmin stepping everywhere except at three runs, where it converged in a wrong state: vg
at the supply, vag near 0.36 V, vf near 0.31 V and vout near 0 V, the servo railed with the
squarers' common node pulled down. The post scripts gave no figure there.

| version | runs in the wrong state |
|---|---|
| supply-rejection fix alone (as committed) | bota_loop at tt, mult_ac at tt, common_mode at fast |
| the same with the buffer's current cut below and the 9.6 pF as two 4.9 pF capacitors with their plus terminal on pbias | outbuf_loop at tt, bota_loop at slow, common_mode at slow |

The filter and buffer as they were gave the channel's state in all six of those runs. With the
cut and one 9.6 pF capacitor whose plus terminal was on pbias, transfer at tt, 27 C, 3.6 V found
no operating point at all: gmin and source stepping failed and the pseudo-transient stopped on a
too small timestep.

The current cut was: the output stage from 12.4 to 7.0 uA (xmp 18/2 um with two fingers over
44 kOhm), the level-shift current I_c from 3 to 1.5 uA with R1 and R2 at 400 kOhm (twenty
1/77.3 um strips each) and the pbias branch at 1.5 uA (the diode and I_c as equal 20/10 um units
over 200 kOhm, the NMOS sink at 3 of 10 fingers). It held every row that gave a figure:
outbuf_pm 68.3, 69.3 and 66.2 deg at tt, slow and fast, gain and linearity at all 27 transfer
points, and the supply current at 3.3 V and 27 C fell from 349.2 to 340.8 uA at tt and from
388.5 to 379.2 uA at fast. The fewer strip contacts in R2 raise the zero level by about 2 mV.

## Cause
The state that gmin stepping from the nodeset reaches depends on netlist details that have no
meaning at DC, and on the analyses that ran before it in the same deck:
- In copies of the common_mode deck at slow, the output-stage cut alone and the rest of the cut
  alone each sent the second point to the railed state. The original buffer with 31 fF of wire
  load on pbias instead of 30 fF, or with a 0.1 um longer output resistor, did not.
- In a copy of the failing bota_loop deck at tt, an extra `op` before the first AC analysis
  found the channel's state, and the AC analysis after it did not. The order of the subcircuit
  definitions made no difference.
- With its plus terminal on vdd, the capacitor's 55 mOhm series resistor joins a source node,
  and outbuf_loop at tt gave vg equal to the capacitor-free netlist's to ten digits. With the
  plus terminal on pbias the same run went to the railed state.

The filter and the buffer take no part in the servo loop at DC; the wrong points are states of
that loop which Newton reaches from the nodeset.

## Fix
- The capacitor's plus terminal is on vdd.
- The current cut is left out, so the buffer keeps its first-cut currents (20.5 uA at tt). It can
  be applied again as written above once the operating points no longer depend on such details.
- The three runs of the committed version stay open. The operating-point method, not the
  circuit, needs the change: each run must start from the same state whatever ran before it.

## Status
None of the buffer changes of this note are in the cells (note operating-points).
