# Servo loop after the sense-path rework

## What failed
With the error resistor returned to the drain level node (300 kOhm, OTA tail 0.25 uA, 1.35 pF
Miller capacitor as in the first cut), servo_loop gave -19.3 deg at tt and -24.6 deg at fast,
crossing near 450 kHz (`signoff sim signoff/pilwatt.toml servo_loop --corner tt,fast -j 2`,
schematic). The drains bench at slow hung in its operating-point search in the same state,
because the pseudo-transient never settled.

## Cause
- I_S is now 3 uA against 1.64 uA, so the loop gain from vg into the error node is about twice
  the first cut's.
- The 9x replica pairs put about 7 pF of gate on vag and the S0 mirror about 7 pF on ps0. vg
  couples into vag through every triode gate (up to 12 % of vg above 100 kHz), and vag moves S0
  and S1 alike, but S0 returns to ps1 through the slow mirror, so the two do not cancel near the
  crossing.
- The OTA's PMOS load (2/10 um at 62 nA, chosen for offset) puts its mirror pole near 0.5 MHz.

## Fix
Three steps, each run with the same command:

| step | tt | fast |
|---|---|---|
| tail 0.125 uA, Miller 4 pF | 55.5 deg | 49.0 deg |
| and 10 pF from vag to vss | 57.8 deg | 51.6 deg |
| and error resistor 200 kOhm, Miller 6 pF | 74.8 deg | 70.4 deg (slow 78.0 deg) |

The last step lowers the crossing to about 75 kHz and moves the error node's pole up. It doubles
the OTA offset's share against 300 kOhm, which the contributor run puts at 0.133 % of gain.
After the final sizing servo_loop gives 73.6, 77.0 and 69.1 deg at tt, slow and fast, and the
drains bench finds its operating point at every corner.
