# Supply ripple through the filter OTAs' source resistors

## What failed
With 1 V of AC on the filter's supply pin alone (tt, both inputs at full scale, every loop closed),
vout moved by 24.5 mV at 20 kHz and 13.9 mV at 1 MHz, and vf by 12.3 mV and 49.6 mV. The
bar of supply_rejection, 0.25 % FS peak to peak for 100 mV peak to peak on vdd, is 20 mV of
output per volt of supply for all blocks together.

## Cause
- The kit's rppd model puts the strip's capacitance to its body terminal at both ends, 0.42 pF
  at each end of the 1.55 MOhm source resistors xr5 and xr6 (area 90 aF/um2 and edge 25 aF/um
  over a 6000 um strip). With the body on vss, the source nodes a5 and a6 lagged the supply
  while the gate line gp followed it through the 120 kOhm diode branch. At 1 MHz a5 was
  0.80 of the supply at -29 deg and gp 0.88 at -15 deg.
- The source-gate voltage of every tail device then moved with the supply, by 45 nA per volt of
  supply at 20 kHz and 1.7 uA per volt at 1 MHz in each tail, and the two tails of an OTA moved
  together. The mirror load (0.8 MOhm of degeneration under 640 um2 devices) has its pole near
  40 kHz, so from 20 kHz up it no longer returns that common-mode current, and the difference
  went to the OTA's output.
- A 2.4 pF capacitor from gp to vdd did not help (vf 12.2 mV/V at 20 kHz, 50 mV/V at 1 MHz),
  since gp already followed the supply better than a5. Resistors of w 0.5 um cut the strip
  capacitance and the ripple by about 3.4, not enough.

The figures come from scratch AC decks that were not committed: the whole channel (extracted core,
other blocks on the schematic) with a supply pin per block, and a block deck of the filter and
buffer on the schematic with ideal 5 uA bias currents and vt fed by an ideal 10.4 uA, all at tt
with 1 V of AC on one supply pin at a time.

## Fix
The resistors from vdd (xr5 and xr6 in both OTAs, the twelve strips of the gp diode branch and
xrbp between the PMOS gates) have their body terminal on vdd, that is they are placed over an
n-well tied to vdd. The rppd model has no body-voltage term besides these capacitances
(dp = 1000 V), so the DC operating point is unchanged. The well must be drawn under these strips
when the filter is laid out.

In the block deck vf then moved by 0.57 mV/V at 20 kHz and 9.4 mV/V at 1 MHz, and with the
buffer's fix as well 0.56 and 3.8 mV/V. In the whole channel the filter's pin now gives 0.96 mV/V
at 20 kHz and 0.82 mV/V at 1 MHz at vout. The filter corner is unchanged: 9.75, 8.28 and
11.54 kHz at tt, slow and fast (`signoff sim signoff/pilwatt.toml lpf_ac --corner tt,slow,fast`,
extracted core, other blocks on the schematic).

## Status
The filter change of this note is not in the cells (note operating-points).
