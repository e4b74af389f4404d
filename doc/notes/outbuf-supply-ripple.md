# Supply ripple through the buffer's PMOS bias

## What failed
With 1 V of AC on the buffer's supply pin alone (tt, both inputs at full scale, every loop
closed), vout moved by 34.0 mV at 1 MHz, and with 1 V on the reference's pin by 5.7 mV. With the buffer alone, vf held by an ideal 1.455 V and an ideal
5 uA into ibias, vout moved by 1.74 mV per volt of supply at 20 kHz, 8.0 at 100 kHz, 20.4 at
300 kHz and 35.8 at 1 MHz.

## Cause
- Every PMOS source of the buffer (tail, output stage, pbias diode, level-shift current I_c)
  hangs from vdd through an rppd resistor whose body was on vss, so its source node lagged the
  supply. With the bodies on vdd the buffer alone still gave 20.8 mV/V at 1 MHz.
- The gate line pbias follows the supply through the diode at low frequency, but it carries
  about 0.1 pF to vss (the 30 fF wire load, the NMOS sink's drain, the gate-drain overlap of
  every copy). At 1 MHz it was 0.975 of the supply at -5 deg, so the source-gate voltage of
  every copy moved by about 90 mV per volt, and the tail, output stage and I_c passed the ripple
  on.
- Below 300 kHz the rest is the current that the same 0.1 pF draws through the diode, which
  every copy repeats. It reaches the output through I_c, since R2 turns 1 nA of I_c into 0.2 mV:
  with I_c made ideal in a scratch copy the buffer gave 0.04 mV/V at 20 kHz, and with the wire
  load cut to 1 fF 1.03 mV/V instead of 1.70.

## Fix
- The four resistors from vdd (xrt, xrp, xrpd, xrpc) have their body terminal on vdd, that is
  they sit over an n-well tied to vdd.
- A 9.6 pF cap_cmim from vdd to pbias holds the gate line to the supply above about 100 kHz.
  With the bodies on vdd the buffer alone gave at 1 MHz 16.3, 8.7, 5.3 and 3.2 mV/V with 0.6,
  2.4, 4.9 and 9.6 pF, and 1.70 mV/V at 20 kHz with any of them.

In the whole channel the buffer's pin then gives 1.6 mV/V at 20 kHz and 3.0 mV/V at 1 MHz, and
the reference's pin 0.66 mV/V at 1 MHz (note supply-rejection). The buffer's phase margin is
81.2, 84.4 and 76.7 deg at tt, slow and fast (`signoff sim signoff/pilwatt.toml outbuf_loop
--corner tt,slow,fast`, extracted core, other blocks on the schematic). The figures above come from scratch AC decks that were not committed, the
buffer alone on the schematic and the whole channel on the extracted core with the other blocks
on the schematic, at tt.

## Status
The buffer change of this note is not in the cells (note operating-points).
