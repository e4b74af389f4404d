# Servo error node without a DC path

## What failed
The first version of the reworked sense path gave the error node ps1 no DC path: the S0 mirror
copy, I_S and R1's drains meet there, and a 300 kOhm rppd in series with 5 pF of cap_cmim to vss
gave the loop its zero. servo_loop at tt, slow and fast gave no figure ("loop is not negative
feedback at the lowest frequency"), run with
`signoff sim signoff/pilwatt.toml servo_loop --corner tt,slow,fast -j 2` on the schematic.

## Cause
With no DC path the error node integrates, and so does the Miller OTA. The output resistances of
the long, degenerated devices on ps1 put the two low poles near 1 Hz, so the loop gain at the
bench's lowest frequency already has about 190 degrees of lag. The loop crossed near 560 kHz
with about 20 degrees of margin.

The error resistor cannot simply return to ps0: its current enters the mirror diode and comes
back into ps1 through the copy, so at DC it cancels.

## Fix
The error resistor returns to a separate node at the core's drain voltage whose current is not
mirrored (level: one core squarer pair with its gates at vag, into one CCI input unit). The OTA
compares ps1 with level, so the loop is type 1 again and the OTA offset enters as offset over the
error resistor, as in the first cut.
