<!--
==============================================================================
layout.md  Failures met while drawing the core
==============================================================================
-->

# Layout design notes

The core is drawn by layout/yerdar_core.py from the kit's PCells, and checked by `signoff run signoff/yerdar_core.toml` (DRC, LVS and extraction) and `signoff extract signoff/yerdar_core.toml`. The failures below were met while drawing it, and each is fixed in the script as it stands.

## 1. Via stacks off the grid

A via stack centred on a box whose edges lay on the 5 nm grid put some of its metal off the grid (metal3_drw_Offgrid), because the box's centre fell between grid points. The via stack is symmetric about its origin, so its centre is now snapped to the grid.

## 2. Via stacks wider than their box

The kit's via_stack PCell widens its pitch from 0.41 to 0.48 um once an array has four rows and four columns, so a column count worked out at 0.41 um drew metal past its box. In the clamp's first cut this shorted VDD to VC. The mirror's stack helper now counts its columns at the pitch that the PCell will use, and the clamp's follower takes one narrow via column per strip.

## 3. LVS size check and ln()

signoff's LVS could not work out the copy's emitter resistor, whose length was written with ln(). The mirror now takes the copy's Vbe step as a number (stage1_step and stage2_step in cells/yerdar_params.spice).

## 4. Spacing around the resistors and the high-voltage devices

Rload1 first stood 0.3 um above the reference's ring, closer than pSD.b allows, and when it was shortened to 200 ohm its two head straps met the collector's strap and shorted C1 to VC1 (LVS), then left a Metal1 notch beside the collector's via stack (M1.b). It now stands 0.5 um further right, and each head has its own strap. Q2's ground strap on Metal4 first ran 0.2 um from the base's via stack (M4.b). Each pmosHV needs its well tie beside it rather than above it, because a 1 um ntap above the device cannot meet both TGO.b and the well spacing, and separate high-voltage devices must either abut their thick-oxide regions or stand 0.86 um apart (TGO.e).

## 5. MIM plates

The cmim PCell draws its TopMetal1 plate 0.36 um inside the MIM at 36 um and 0.04 um outside it at 73 um, so a strap placed by the MIM's nominal edge came 1.64 um or less from the next plate (TM1.b). The clamp now reads each plate's box from the placed instance. When Cis shrank to 96 fF, the I2 strap no longer reached its plate (LVS), and Cis was moved under the strap.

## 6. Layout not drawn again

`make layout | tail` ended KLayout through the closed pipe before it wrote the GDS, so the next extraction read the old layout and LVS reported the old resistor size. The target is now run without a pipe.

## 7. Sizes written twice

The script restates the schematic's sizes: the mirror's resistor formulas (with the copy's Vbe step from ln(100/n)), the clamp's widths from ic and its divider ratio 0.355, and the core's MIM and resistor sizes. LVS compares every MOS, MIM and npn13G2 size, but not resistor bodies, and the benches simulate the extracted core, whose resistors take the drawn lengths. A change to a resistor in the cells or to divider_k in cells/yerdar_params.spice therefore reaches the simulated core only when the script is changed with it, and no check catches the omission. This is not mended yet.

## 8. Fault copies drawn at once

The first release run of signoff/yerdar.toml with three layout faults drew the core in three copies at the same time, and the clamp fault's build stopped with "No such file or directory: /tmp/via_stack_code_pre.py". The kit's PCell library writes each preprocessed module into the temporary folder and deletes it after loading, so one KLayout removed the file that another was about to load. `make layout` now sets TMPDIR to build/layout/tmp, a folder of each copy's own.
