# First sign-off run of the drawn core

## What failed
The first `signoff run signoff/mult_core.toml --only drc,lvs,pex` on the core from
layout/mult_core.py failed two checks. LVS found every triode device at W 12 um against 6 um in
the schematic (xa/xm3 and the rest), and DRC found 24 Cnt.b errors (contact space below 0.18 um)
at the corners of the substrate-tie ring.

## Cause
- The script drew each parallel unit of a split device at the schematic's full width, so the two
  halves of M3, M4, the conveyor mirrors and the output sink added up to twice their width.
- The ring's side strips placed their contact column over the whole height, so at each corner it
  ran into the contact row of the top and bottom strips.

## Fix
- A unit is drawn at the schematic width divided by its unit count, so the parameter block holds
  the schematic's own W and the unit count alone.
- The side strips keep their contacts 0.3 um clear of the top and bottom strips.

The next run gave zero DRC errors, an LVS match (61 devices on both sides after merging) and the
extraction.
