# BOTA matching: attempts that missed

The matching work on the BOTA ended in the structure described in the BOTA matching note. These
are the attempts on the way, each with the run that showed the miss. All runs are on the
schematic at tt unless a corner is named. Contributor figures come from
`python3 tools/contributors.py offset|gain --only xbx,xby -j 2`.

## Attempt 1: first-cut structure, sized by area

### What failed
The contributor run of the first cut gives 0.425 % FS of offset and 2.503 % of gain for each
BOTA, against 0.35 % FS for both BOTAs together and 0.5 % of gain for each. The gate lines
(1.448 % of gain a side) and the sinks (1.020 % a side) carry almost all of it, and the end
devices (xmp0, xmn0 at 1.22 %, xsp0a, xsn0a at 0.80 %) lead.

### Cause
A standing-current error that is the same in all four outputs of one line cancels in the
offset, but not in the gain. The four outputs of a line together change the common-mode current
into the squarer inputs and with it vag. At the four grid corners that shifts the output with
the sign of Vx Vy, which the fit reads as gain. The contributor run puts this at about 0.01 % of
gain per nA of standing current into the core. An error of the end device or the end sink
reaches all four copies of its line, so it counts four times. The end device carries the signal,
so its area loads the gate line, which is the dominant pole of the BOTA loop. Cutting the
gate-line share from 1.45 % to about 0.25 % by area alone needs about 20 times the gate area at
the best split between end device and copies (the shares scaled with the square root of area),
which the loop amplifiers cannot drive within the supply budget. This estimate was not
simulated.

### Fix
Attempt 2 and later change the output structure so that the gate-line devices no longer set the
standing current of any output.

## Attempt 2: copy pairs with tails from a reference branch

### What failed
Each output pair became a PMOS pair with its own tail, and the tail line was made by a PMOS diode
fed from an NMOS reference sink. On the operating point at tt (vx = vy = 0.5 V) the output rose
from 2.307 V to 2.472 V, a gain error near 8 %.

### Cause
The four tails carried 12.07 uA each against 11.95 uA in the two sinks of a pair. The reference
stack and diode do not copy the sinks and tails to better than 1 %, and each BOTA then feeds
about 0.5 uA of standing current into the core.

### Fix
The tails copy the masters' own supply current, which the end sinks set, so the sum of every
pair follows the end sinks by construction (attempt 3).

## Attempt 3: supply tail copying the end sinks, single units

### What failed
Offset 0.179 % FS for both BOTAs, but gain 0.808 % for each, against 0.5 %.

### Cause
The supply tail (0.36 %) and its resistor (0.31 %) and the end sinks (0.25 % and 0.18 % for the
upper device and the resistor of each) reach all four pairs. A 0.5 MOhm supply resistor also let
the master mismatch into the pair sums (0.15 % a master).

### Fix
Supply tail and end sinks built as two strings of two units of the tail and the sink, larger
tails and sinks, and 1.5 MOhm for the supply resistors. Gain 0.458 % for each BOTA.

## Attempt 4: first trim of the unit strings

### What failed
Gain at the four grid corners 3.166 1/V against 3.231 1/V of the first cut (contributor run,
corner gain).

### Cause
A string of two units carries 0.3 % more than one unit, so each BOTA fed about 20 nA less
standing current into the core than the first cut, which feeds about 20 to 30 nA. The output
moves by about 1 % of gain for 50 nA from each BOTA.

### Fix
W of the supply-tail units trimmed from 175 um to 173.76 um, which brings the standing current
to 34, 38 and 23 nA at tt, slow and fast, and the corner output back to 2.306 V.

## Attempt 5: loop margin with the smaller degeneration

### What failed
bota_pm 51.2 deg at tt (`signoff sim signoff/pilwatt.toml bota_loop --corner tt`), with the masters
and copy-pair devices at W 4 um, L 1 um and 30 kOhm of degeneration.

### Cause
The supply resistor takes 0.55 V from the end devices, so their degeneration fell from 82 kOhm
to 30 kOhm, which raised the loop gain by about two.

### Fix
Masters and copy-pair devices at W 6 um, L 1.5 um, which moves the gate-line pole down: 72.0 deg
at tt, 64.6 deg at slow and 81.4 deg at fast.

## Attempt 6: operating points at tt and at slow with a 1.4 V common mode

### What failed
mult_ac at tt gave no figure with the supply-tail units at W 173.88 um, and after the trim to
173.76 um transfer at slow with `--at vcm=1.4` gave none at -40 C and 3.0 V
(`signoff sim signoff/pilwatt.toml transfer --corner slow --samples 0 --at vcm=1.4`). Both
stopped in the pseudo-transient of the operating point with "timestep too small". The
operating point itself exists: found from another start, the end device at that point keeps
0.42 V from source to drain against 0.28 V of saturation voltage.

### Cause
A power-up transient of the mult_ac deck showed both gate lines at vss and supply at 1.8 V for
tens of microseconds. The masters can only draw what the supply tail and its resistor give, and
while the loops start up they ask for more, so supply collapses and the loops come out of a deep
overload. Small changes of the trim moved the solve into or out of that path.

### Fix
A diode-connected NMOS from vdd on supply and on every tail node, which catches the node about
1 V below vdd and is 0.5 V short of conducting in operation (0.16 pA at fast). Both failing
decks converge with it, the first one at the old trim too.
