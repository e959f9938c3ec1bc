# False flying capacitance from a met4 sheet

## Seen

The first extraction of pump_core (`signoff extract signoff/pump_core.toml pump_core`) gave each
bottom plate 7.7 pF to its own top plate, besides the 100 MIM units and 1.18 pF to VSS.

## Cause

The top plates were tied by one met4 sheet over each whole array. Magic counts met4 over capm as
met4 to met3 overlap (84 aF/um²), although the capm top plate under the sheet is on the same net and
shields the bottom plate. The figure is an extraction artefact, 4.4% on top of the 175.7 pF array.

## Fix

The top plates are now tied by a 1.2 um met4 line along each row of units and one spine down the
middle column. The next extraction gave 0.84 pF from each bottom plate to its top plate (0.5%).
