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

- With rshunt alone, the nominal run converged but mismatch samples 2 and 4 of the same run
  failed every stepping method and then the transient operating point ("singular matrix: check
  node n.xdut.x1.xcore.x316.nr1#i1", an internal node of one of the conveyor's rppd strips). On
  sample 2 a deck with rshunt=1e10 and one whose pseudo-transient ramps the sources over 1 ms both
  found the operating point; gmin=1e-11 and a 10 ms pseudo-transient ramped over 5 ms did not.

## Fix
- The channel's configuration sets rshunt=1e12 for every bench: 1e12 Ohm from each node to
  ground, at most 3.3 pA, against the smallest bias current of the channel (about 15 nA in a BOTA
  branch).
- transfer, mult_ac, lpf_ac and drains ramp their sources over the first 1 ms of the 3 ms
  pseudo-transient, as the loop benches already did. transfer at tt, -40 C, 3.3 V then gave a
  figure in all 31 runs (nominal and 30 samples): gain 3.215 1/V nominal, 3.187 to 3.254 1/V with
  sigma 0.017 1/V over the samples.
- The squarer cell writes M3 and M4 as drawn, two 3/4 um devices in parallel each, and the replica
  builds its triode part from the same 3/4 um unit: six strings of three in series, W/L 1.5 and
  nine times the core's area as before (tools/replica_netlist.py, `make replica`).
