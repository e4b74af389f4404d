# Sign-off runs of the core with the common-gate conveyor

## What failed
- The first extraction of the redrawn core gave 5.69 MHz at fast in core_ac (`signoff sim
  signoff/mult_core.toml core_ac --corner fast`, extracted layout) against 6.59 MHz on the
  schematic. The row held, but the layout took 14 % of the bandwidth. The extraction put 79 fF of
  wiring on dn1 and 36 fF on dn2.
- The first whole `signoff run signoff/mult_core.toml` failed the core_bandwidth row with "squarer
  has no layout yet; met on the schematic". Its core_ac run at tt spent about four minutes on the
  operating point.

## Cause
- With the wiring capacitance of dn1 and dn2 deleted from the extracted netlist, core_ac at fast gave
  6.56 MHz again, so the mirror nodes carried the whole loss (6.27 MHz with only dn1 cleared, 6.18 MHz
  with only dn2). Much of their wiring was side coupling to the Metal2 tracks and Metal3 jumpers
  packed beside them, 8 fF between dn1 and dn2 alone.
- The bench's ideal servo held vg on two instances of the squarer cell. The squarer is a child of
  the drawn core with no layout of its own, so the sign-off judged the bench as a schematic run.
- The bench started its operating point with gmin stepping and no Newton step (optran 1 1 1). On the
  extracted netlist this stepping took 257 s at tt, while the schematic and the layout before the
  first fix below took seconds. The cause inside ngspice was not traced.

## Fix
- dn1 and dn2 are quiet nets in layout/mult_core.py. Each gets a track whose neighbours stay empty
  along its run, and 1 um of free space beside its jumper. Their wiring fell to 52 fF and 29 fF, and
  core_ac at fast rose to 5.87 MHz. The rest sits mostly in the devices' own metal and poly over the
  NWell of the branch group.
- The replica pair of the bench is written out with kit devices, equal to the squarer cell.
- The bench tries Newton first (optran 0 1 1). Each corner then ran in under 20 s with unchanged
  figures, and the row passed at all three corners on the extracted core.
