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

## 7. Sizes read from the cells

The script first restated the schematic's sizes (the mirror's resistor formulas, the clamp's widths and divider ratio, and the core's MIM and resistor sizes), so a change to the cells reached the layout only if the script was changed with it. The match that `signoff extract` and the lvs check run compares every MOS, MIM and npn13G2 size and also the width and length of every rppd and rsil, after series segments are merged, within 1 %. With divider_k set to 0.330 in a copy of the cells and the old script, `signoff extract signoff/yerdar_core.toml` failed with xclamp1/XRMID at L = 6.9646 um in the schematic against 5.9 um drawn. Note that signoff's help on drawn layouts (lvs) says that resistor bodies are not compared, which does not hold for these lengths.

The script now takes every size from the cells through yerdar/spice_params.py, which evaluates the .param lines of cells/yerdar_params.spice, the subcircuit defaults and .param expressions of the mirror and clamp, the parameters that yerdar_core gives each instance, and every device line. Each device is drawn from its own line, evaluated where the core places it. Lengths and MIM sides are drawn on the 5 nm grid (the mirror's resistors on 10 nm), and `make layout` depends on the four cells and the reader as well as the script. A size that the floor plan cannot hold stops the script with a message that names the device and the range, before any GDS is written, and the old GDS is deleted first so that no stale layout can be extracted. Devices that the floor plan is drawn around (the emitter counts of Q1 and Q2, the mirror's and clamp's MIMs and fixed resistors, the enable devices and every MOS length) must keep the size they are drawn for.

The sizes of the RF path and the divider follow the cells within the ranges in the following table.

| device | placement | range held |
|---|---|---|
| Cin | top right corner fixed by Q1's base, grows to the left and down | w 6 to 29 um, l 8.5 to 50 um |
| Cis | top right corner fixed under the I2 strap, grows to the left and down | w 6 to 51 um, l 6.5 to 50 um |
| Cout | top left corner fixed under the C2 strap, grows to the right and down | w 8.5 to 24 um, l 8.5 to 21.3 um |
| Cdd | at least 4.5 um below Cout, so a long Cout moves it down | w 35 to 40 um, bottom edge 94 to 99 um |
| Rload1 | rppd or rsil as its line says, upright where its far head stays below the VC1 stack (an rppd 2 um wide up to 4.07 um long), otherwise along the top row, and not drawn without its line | w 0.5 to 4 um, l 0.5 to 105 um, far end at most at x = 140 um |
| Rret | rppd or rsil, upright below the RFO strap | w 0.5 to 4 um, l 1 to 9.5 um |
| XRTOP, XRMID, XRBOT | upright in the clamp's resistor row | l 1 to 40 um each |

The mirror's resistor lengths, the clamp's widths and its folded leak and shunt follow the cells as they did when the script computed them, within bounds of their own (the shunt, for example, in at most 10 segments).

DRC and LVS were run by `signoff run signoff/yerdar_core.toml --only drc,lvs` on copies of the cells with the changes in the following table, and both passed on every copy. Sizes are w by l.

| copy | divider_k | Cin | Cis | Cout | Rload1 | Rret | Cdd |
|---|---|---|---|---|---|---|---|
| 1 | 0.330 | 14.14 by 14.14 um (300 fF) | 16.33 by 16.33 um (400 fF) | 14.14 by 14.14 um | rppd 2 by 0.5 um (100 ohm), upright | unchanged | unchanged |
| 2 | 0.370 | 20 by 20 um (600 fF) | 20 by 20 um | 20 by 20 um | rppd 2 by 7.47 um (1 kohm), along the row | unchanged | moved down 3.67 um |
| 3 | 0.355 | 29 by 50 um | 51 by 50 um | 24 by 21.3 um | rsil 0.5 by 6 um (100 ohm), upright | unchanged | moved down 4.97 um |
| 4 | 0.355 | unchanged | 24 by 16 um | 14.14 by 14.14 um | rsil 0.5 by 72.6 um (1 kohm), along the row | unchanged | unchanged |
| 5 | 0.330 | unchanged | unchanged | unchanged | left out | unchanged | unchanged |
| 6 | 0.355 | unchanged | unchanged | unchanged | rppd 2 by 4.07 um (561 ohm), upright | rppd 1 by 9.5 um | unchanged |
| 7 | 0.355 | unchanged | unchanged | unchanged | rsil 4 by 56 um (100 ohm), along the row | unchanged | 35 by 45 um |
| 8 | 0.355 | 6 by 8.5 um | 6 by 6.5 um | 8.5 by 8.5 um | rppd 0.5 by 0.5 um, upright | rsil 4 by 1 um | unchanged |
| 9 | 0.355 | unchanged | unchanged | unchanged | rppd 4 by 4.5 um, along the row | rppd 0.5 by 9 um | unchanged |
| 10 | 0.355 | unchanged | unchanged | unchanged | rsil 0.5 by 105 um, along the row | unchanged | unchanged |

With the cells unchanged the script draws the same shapes as before (the XOR of the two GDS files is empty) and `signoff extract` writes the same netlist, byte for byte. tests/test_layout_sizes.py draws and extracts one copy with divider_k at 0.330 and one with a 400 fF Cis and a 1 kohm rsil Rload1, and checks the extracted lengths and sizes against the cells.

## 8. Fault copies drawn at once

The first release run of signoff/yerdar.toml with three layout faults drew the core in three copies at the same time, and the clamp fault's build stopped with "No such file or directory: /tmp/via_stack_code_pre.py". The kit's PCell library writes each preprocessed module into the temporary folder and deletes it after loading, so one KLayout removed the file that another was about to load. `make layout` now sets TMPDIR to build/layout/tmp, a folder of each copy's own.
