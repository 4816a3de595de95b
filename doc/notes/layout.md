<!--
==============================================================================
layout.md  Failures met while drawing the core
==============================================================================
-->

# Layout design notes

The core is drawn by layout/yerdar_core.py from the kit's PCells, and checked by `signoff run signoff/yerdar_core.toml` (DRC, LVS and extraction) and `signoff extract signoff/yerdar_core.toml`. The failures below were met while drawing it, and each is fixed in the script as it stands. The short Rx of section 9.4 was fixed in the mirror cell.

## 1. Via stacks off the grid

A via stack centred on a box whose edges lay on the 5 nm grid put some of its metal off the grid (metal3_drw_Offgrid), because the box's centre fell between grid points. The via stack is symmetric about its origin, so its centre is now snapped to the grid.

## 2. Via stacks wider than their box

The kit's via_stack PCell widens its pitch from 0.41 to 0.48 um once an array has four rows and four columns, so a column count worked out at 0.41 um drew metal past its box. In the clamp's first cut this shorted VDD to VC. The mirror's stack helper now counts its columns at the pitch that the PCell will use, and the clamp's follower takes one row of vias along each strip.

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

With the cells unchanged the script draws the same shapes as before (the XOR of the two GDS files is empty) and `signoff extract` writes the same netlist, byte for byte. tests/test_layout_sizes.py draws and extracts one copy with divider_k at 0.330 and one with a 400 fF Cis and a 1 kohm rsil Rload1, and checks the extracted lengths and sizes against the cells. It also checks the followers' extracted fingers (section 10).

## 8. Fault copies drawn at once

The first release run of signoff/yerdar.toml with three layout faults drew the core in three copies at the same time, and the clamp fault's build stopped with "No such file or directory: /tmp/via_stack_code_pre.py". The kit's PCell library writes each preprocessed module into the temporary folder and deletes it after loading, so one KLayout removed the file that another was about to load. `make layout` now sets TMPDIR to build/layout/tmp, a folder of each copy's own.

## 9. Six-emitter Q1 and the E2 port

The re-sized RF path gives Q1 six emitters at 1 mA each with a 4 kohm base resistor, and takes Q2's emitter out of the core as the port E2, which the match cell returns to ground through its 7.3 pH coil. The script draws both from the cells as before, with the changes below.

Each RF transistor is now placed from its PCell's outline, so that its ring overlaps the reference's ring by 0.4 um whatever its emitter count, as both stages were drawn before. Q1 keeps its right edge against mirror 1's reference and grows 3.7 um to the left. E1's Metal3 strap moves with Q1's collector stack and runs 1 um left of it, still 2 um wide, to the top edge. Q2's emitter leaves on a strap of Metal3, Metal4 and Metal5 in parallel, 9.8 um wide (x = 159.0 to 168.8 um, between the I2 strap and Q2's collector stack) and 12.8 um long, from the emitter strip straight up to the E2 label on the top edge at y = 162 um. The wide Metal4 strap from Q2's emitter to the channel's VSS track is gone, and LVS matches E2 as a port with Q2's emitter as its only device. The extractor gives no inductance, and no run here measures the strap's. By the flat-strip formula for partial self-inductance, its upright part alone is about 3.8 pH, which the match cell's 7.3 pH coil may need to absorb.

Mirror 1's resistors are drawn at the lengths in the following table, all 1 um wide except Rx. RREF is folded into five segments of 19.21 um, so its IB head ends 0.26 um above the mirror's VSS bus, too close for the old stack down to Metal3. Its line to the IB bus now runs on Metal1 under the VSS bus (Metal2), and the IB bus's Metal1 is extended to meet it. RB, RREF's segments and Rx are checked against new bounds of 16.0 um, 20.0 um and 0.5 to 3.19 um, and a longer or shorter one stops the script.

| resistor | cells | drawn |
|---|---|---|
| RREF | 96.03 um | 5 segments of 19.21 um |
| RB | 15.30 um | 15.30 um |
| REMIT | 7.17 um | 7.17 um |
| RX | 200 um wide, 0.115 um long at a 0.5 ohm floor | 0.5 um at the 1 ohm floor (section 9.4) |

### 9.1 Collector stack wider than its box

The first cut shorted E1 to C1 and E2 to C2 (`signoff extract`, "the ports E1 and C1 are shorted"). The collector's stack from Metal1 to TopMetal1 was drawn at the widened pitch of section 2 and spread 0.84 um past each side of the collector bar, onto the emitter straps that now run beside it. The collector and base stacks are now drawn by stack(), which keeps a stack inside its box. On the base this also trimmed 0.5 fF of B1's wiring capacitance and 0.6 fF of B2's.

### 9.2 Overlapping via arrays

Two places drew one via array over another, which DRC reports as vias of the wrong size and spacing. On Q2, the strap's stack and the emitter strip's stack met at x = 169.0 to 169.5 um (V3.a, V3.b, V3.b1, V4.b1, M4.c1, M5.c1), and both are now drawn by stack(), which keeps each inside its own box. In each mirror, RREF's line to the IB bus first had a Metal1 to Metal3 stack of its own on the bus, over the bus's array (V1.a, V1.b, V2.a, V2.b at x = 61.5 and 215.5 um, y = 120.2 um). The bus's Metal1 and its one array now reach the line instead.

### 9.3 Checks on the drawn core

Every check below was run on a copy of the project in which mirror 1's Rx is floored at 1.0 ohm instead of 0.5 ohm, which gives it the rppd's least length of 0.5 um at 200 um wide. The cells now carry that floor (section 9.4), so the copy equals them. The runs and their results are listed in the following table (2026-12-23).

| run | result |
|---|---|
| `make layout`, `signoff run signoff/yerdar_core.toml` | SIGNOFF PASS, DRC clean, LVS matched, the layout fault caught by lvs |
| the same, area_um2 | 51,516 um2 (318 by 162 um), as before |
| the same, vce_core | 1.281 V at fast, 1.030 to 1.281 V over tt, slow and fast |
| `python3 -m pytest -q` | 243 passed |
| each planted fault's patch, `patch -p1 --dry-run` | applies without offset or fuzz |
| clamp_replica_open and model_mirror_emitters applied, `make layout`, `signoff extract signoff/yerdar_core.toml` | drawn and matched (mirror 2's reference with four emitters in both) |
| layout_base_wire applied, the same | no match (B1 split from RB's far end) |

doc/layout.png was made again from that copy's GDS by `klayout -zz -r layout/plot.py -rd gds=build/layout/yerdar_core.gds -rd png=doc/layout.png`, with `KLAYOUT_PATH` set as in the Makefile. Only mirror 1's Rx block, whose stripes and buses follow Rx's length, depends on that change.

The extracted wiring capacitance of the RF nodes before and after the change is given in the following table, in fF. Both columns are sums of the Cw lines of `signoff extract signoff/yerdar_core.toml`, before on the cells and script as they were ahead of the re-sized RF path, after on the copy above. Before, Q2's emitter was VSS, so the capacitance to it is counted under VSS.

| net | to VSS, before | to VSS, after | to E2, after | total, before | total, after |
|---|---|---|---|---|---|
| C2 | 20.17 | 16.23 | 3.95 | 23.73 | 23.65 |
| B2 | 13.12 | 8.85 | 3.21 | 14.51 | 13.49 |
| B1 | 9.09 | 9.79 | | 12.31 | 13.67 |
| E2 | | 5.56 | | | 13.60 |

C2's capacitance to VSS falls mainly because Q2's emitter is no longer VSS. Two cheap changes to the C2 strap were tried on the copy and not kept. Narrowing it from 3 to 2 um took 0.31 fF off C2 to VSS, and moving it to TopMetal2 between the two stacks took 0.12 fF. Lengthening it by 30 um added 1.88 fF, so the 78 um of strap between Q2's collector and Cout carry about 4.9 fF, and the rest is on C2's other shapes (the collector's Metal1, stack and column, and Cout's plate). Only moving Cout next to Q2 would remove much, and mirror 2's MIMs lie in the way.

### 9.4 Rx below the rppd's least length

Mirror 1's Rx is max(4.5 - 6 x 0.8332, 0.5) = 0.5 ohm, which the mirror's formula turns into an rppd 200 um wide and 0.115 um long. The kit's rppd is at least 0.5 um long (its PCell prints "Length < 0.5" and draws 0.5 um, and DRC's Rppd.e asks for a SalBlock at least 0.5 um long). Drawn anyway, the core fails the match with "xmirror1/XRX is rppd W=200 L=0.11539 in the schematic and W=200 L=0.5 in the layout". Parallel and series copies cannot help, because the match compares the merged width and length. The script now stops on an Rx shorter than 0.5 um. At 200 um wide, the least Rx that can be drawn is 1.0 ohm, and a floor of 0.5 ohm would need Rx 400 um wide, twice what the mirror's floor plan holds, so the mirror cell now floors Rx at 1.0 ohm. Mirror 1's n re of 5.3 ohm already exceeds the 4.5 ohm that Rx makes up for, so Rx sits at its floor and Q1 runs about 1 % below its nominal current (ic1_error_pct of the idle bench, -1.3 % at tt).

## 10. Wide-finger followers

Each clamp's follower is drawn as 10 fingers of 30 um (clamp 1) or 70 um (clamp 2), the width and finger count of XMFOL in the cell, so the extracted core holds 47 sg13_hv_nmos instances instead of 227. The choice of sizes and the divider ratios that go with them are given in the bias design notes, section 15.

A finger of 70 um does not fit upright in the clamp's 78 um, so the follower lies on its side in the row above the resistors (y = 65.0 to 73.6 um in the clamp), with its right end fixed at x = 118 um and its fingers growing to the left. Every source and drain strip is strapped on Metal2 along its length. Metal3 columns cross the straps, alternately tapping the sources and running up to the VC bar and tapping the drains and running down to the VDD bar, two columns per 6 um of finger (10 in clamp 1 and 24 in clamp 2). Each gate is contacted at both ends, where the kit's model assumes it (ngcon=2), and the two gate bars meet on a Metal2 line under the follower that drops to the G track. The replica lies in line with the middle finger beyond the right gate bar, in the same orientation, with its gate joined to that bar, its drain strapped to it on Metal1 and its source dropped to the M track. One thick-oxide box covers both devices (TGO.e).

The script reads the follower's finger count (an even number from 2 to 10) and finger width (5 to 70 um) from the cell and stops on any other. The checks in the following table were run on commit 5258aa8.

| run | result |
|---|---|
| `make layout`, `signoff run signoff/yerdar_core.toml` | SIGNOFF PASS, DRC clean and LVS matched at the first drawing, the layout fault caught by lvs, vce_core 1.2746 V |
| the same, area_um2 | 51,516 um2, as before |
| `signoff extract signoff/yerdar_core.toml` | 10 fingers of 30 um between VDD and VC1, 10 of 70 um between VDD and VC2, one replica of 3 and one of 7 um |
| `python3 -m pytest -q` | 269 passed |
| each planted fault's patch, `git apply --check` and `patch -p1 --dry-run` | applies without offset or fuzz |
| clamp_replica_open applied, `make layout`, `signoff extract signoff/yerdar_core.toml`, vce bench at tt | matched, vce_dc_max_v 2.093 V |
| model_mirror_emitters applied, the same drawing and extraction | matched |
| layout_base_wire applied, the same | no match (B1 split from RB's far end) |

The clamp fault's patch now cuts the Metal1 strap from the replica's drain to the right gate bar. tests/test_layout_sizes.py checks the extracted fingers of both followers and replicas, and that a copy with 4 fingers (clamp 1's 75 um wide) or with 5 stops the script before any GDS is written.

Note that the extraction carries no wire or gate resistance. By the kit's sheet resistance of GatPoly (7 ohm per square), a 70 um finger contacted at both ends puts about 9 ohm of distributed gate resistance in series with clamp 2's follower and a 30 um finger about 4 ohm in clamp 1's, against less than 0.4 ohm for the 100 narrow fingers. This is an estimate, not simulated, and neither the zout nor the loops bench sees it.

## 11. Power-down devices

Each clamp's power-down switch (XMTOP, 4 to 16 fingers of at most 20 um, read from the cell, now 8 of 20 um) stands above the divider from x = 92 um in the clamp, its drain bar 1 um under the VDD bar, under the bulk MIM, with its well tie on its right and its gate bar below, dropped to the ENB track. Its drains meet on a Metal1 bar above it, which runs back on Metal3 to XRTOP's upper head. Metal2 there would cross the VSS riser of the substrate tie under the follower, which the first drawing did, and LVS found both TOP nets on VSS. The feed-loss detector's transistors (XMSENSE and XMLOSS, in one thick-oxide box) sit at x = 109.5 to 114.4 um, left of the follower's gate drop at x = 118.6 um, and XRSENSE stands right of that drop, folded in five segments with its VDD head at the top. A wider switch first pushed XMSENSE onto the gate drop, which LVS showed as LOSS joined to G in both clamps, so the detector no longer moves with the switch, and the script stops if the switch's tie reaches it. LOSS joins the three on a short Metal3 line at y = 13.2 to 14.0 um, below the resistor row and above the channel's G track, so the channel's risers pass under it on Metal2. XMSENSE's source lands on the Metal2 of the substrate tie's via stack at x = 110 um, because a via of its own there overlapped that stack's vias (V2.b). A substrate tie (ptap1, 1 um wide and as tall as the taller of XMSENSE and XMLOSS, now 10 um) stands at x = 115.4 um, 1 um right of the detector's thick-oxide box, and goes down to the VSS track on Metal2 at x = 115.9 um. The row tie along the clamp's bottom edge reaches only to y = 21.3 um, and the kit's rule LU.b wants every part of N+ Activ in PWell within 20 um of a substrate tie. The kit's deck flags only an N+ region that reaches no grown tie at all, so tests/test_latchup.py checks each part of the drawn core's N+ against ties grown as the deck grows them, with three known-answer layouts beside it.

The EN inverter is drawn by a routine of its own in the column left of clamp 1, the NMOS below the PMOS with their fingers (read from the cell) upright, the gate bars joined on the left and contacted beside EN's Metal1 line, and the drains on one bar between the devices that runs right to the ENB drop. Its gate bars stop 0.18 um clear of the active areas (Cnt.f, Gat.d), which the first drawing missed.

Each mirror's pin switch (XMPIN, two fingers of 10 um) and delay inverter (XNDLY and XPDLY, drawn by the core's inverter routine) sit right of the RX stripes and below CDLY, at x = 57 to 63 um and y = -50 to -36 um from the reference's origin. DLY comes over on Metal4 from the Metal3 line at RDLY's far end, the inverter's output drives the switch's gate bar on Metal1, the switch's outer strips reach the IB bus (now the inner node IN) on Metal1 and Metal3, and its middle strip, the pin, drops on a 0.8 um Metal2 line to a Metal3 track of its own below the mirrors (y = 94 to 96 um for IB1 and 97 to 99 um for IB2), which runs out to the left edge. The inverter takes VDD from the channel on Metal4 and VSS from the mirror's VSS bus on Metal2. The first drawing failed DRC on isolated via pads (M1.d, M2.d, M3.d) where a stack had no wire on its middle layers, and on a Metal1 notch between the inverter's substrate tie and its source bar (M1.b). The stacks now fill their middle layers and a Metal1 box closes the notch.

The core's outline and area (51,516 um2) did not change. The checks in the following table were run on commit 4662f62.

| run | result |
|---|---|
| `make layout`, `signoff run signoff/yerdar_core.toml --only drc,lvs` | DRC clean, LVS matched |
| `python3 -m pytest -q tests/test_layout_sizes.py` | 5 passed |
| idle bench at tt on the extracted core, `signoff sim signoff/yerdar.toml idle --corner tt --samples 0` | idd 22.23 mA, idd_off 0.050 uA, t_wake 0.239 us |
| sparam bench at slow_fast_passives on the extracted core | S21 least 9.335 dB across 76 to 77 GHz, against 9.35 dB before |
| model_mirror_emitters applied in a copy, `make layout`, `signoff extract signoff/yerdar_core.toml` | matched (the patch's context was brought to the mirror's VDD port) |
