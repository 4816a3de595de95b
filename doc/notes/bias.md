<!--
==============================================================================
bias.md  Failures met in the mirror, clamp and DC benches
==============================================================================
-->

# Bias design notes

Each mirror copies IB into its RF device through a one-emitter reference with n Rb in its base, and a one-emitter copy sinks about 1/100 of the stage current at FEED. Each clamp holds node M at 0.355 VDD and stands a replica, fed from FEED, between M and the follower's gate (Yerdar architecture, section 6.3). The failures below were met while sizing both cells on a one-stage DC harness and in the vce, ramp and idle benches, and each is fixed in the cells as they stand. Every figure in this note is from ngspice on schematic transistors, either a run of the one-stage harness or `signoff sim` of the bench it names, made while the cells were changing. The final figures of the current cells are those of the README's results table, from `signoff run`.

## 1. Mirror ratio at 125 C

Q2 carried 6.5 % less than 8 IB at the slow corner. The reference node gives up (n + 1)/beta of IB to the base currents, and beta is near 150 there. Both base drops are several times Vt, so a resistor sized as Vt (n + 1)/IB corrected almost nothing. The reference's base resistor is now 300 ohm per emitter of the pair longer, which leaves both stages within 2 % at 125 C.

## 2. RF device hotter than its reference

At -40 C the RF devices carried up to 12 % too much, because they run 7 to 11 K hotter than the references. A resistor Rx between IB and the reference's collector lowers the RF base drive by IB Rx. It was first drawn in rsil, which lost a quarter of its value at the fast corner and left 5 % of the error, so it is now rppd.

## 3. Emitter coil resistance

Ic1 came out 4 % low at every corner. The emitter coil's Q = 15 loss resistor (0.7 ohm) also acts in DC, and its 4 mV drop has no counterpart in the reference. The mirror's re parameter takes n re off Rx, and xmirror1 must be given re=0.705.

## 4. Copy share with its own base resistor

With its base resistor taken from the collector node, the copy sank 20 % more than n IB/100 at 125 C. The copy runs at 1/25 of the reference's current density, where beta is 1.5 times higher, so its base drop no longer matched the reference's. The copy's base is now taken from the reference's base, which holds its share within 8 % at every corner.

## 5. Copy saturated below 1.5 V of VDD

With the bias present from the start of the ramp, the copy saturates until the cascode has supply. Its 22 uA of base current through the reference's resistor lifted the reference's collector to 1.56 V at the slow corner. A 20 kohm resistor in the copy's base holds it at 1.25 V, and the emitter resistor was resized for the copy's share it costs.

## 6. Leak mirrored into the replica

With the bias absent, VC sat at 1.32 V, 40 mV above M. The 2 uA leak from FEED passes through the cascode and the PMOS mirror into the gate, and the replica at that current density held the gate higher than the follower needed for its bleeder alone. A resistor of 1.05 V/ic from the gate to M now takes that current with less than 0.4 V across it, so VC sits 0.3 to 0.65 V below M, and it takes about a tenth of the feed in operation.

## 7. Replica and follower geometry

The first follower used fingers of 10 um against a single 3 um replica, and the difference in finger width alone put VC 25 mV below M. The follower is now 100 fingers of the replica's own width.

## 8. Copy headroom at the slow corner

With the cascode tap at 0.47 VDD and a cascode sized for the feed current alone, the copy's Vce fell to 0.18 V at the slow corner and 3.0 V. The cascode is now four times wider and its tap sits at 0.50 VDD, which gives 0.45 V there and at most 1.10 V with the copy off at 3.6 V.

## 9. EN low at 125 C

At the slow corner, EN low raised Q2's Vce to 1.48 V. The core's EN inverter takes about 50 ns to raise ENB, and the pull-down behind 20 kohm and 1 pF crossed its threshold before the gate switch closed, because the switch's source sits at M and it needs ENB above about 2.2 V. The delay resistor is now 100 kohm, which also loads ENB less, and the peak is 1.23 V.

## 10. EN low at -40 C

At the fast corner, ENB rises in about 2 ns, and the gate MIM's charge lifted M by 0.5 V through the switch, which pushed Q2's Vce to 1.31 V for a few ns. A 2 pF MIM at M takes that charge and the peak is 1.29 V.

## 11. Missing probes in the benches

A failed `let` in an ngspice control block keeps the vector's earlier value, so a renamed node dropped one transistor from the largest Vce without a message. Inside an expression, `<` and `>` are read as file redirection. Every figure is now built from expressions that fail as a whole when any probe is missing or a sweep stops short, and comparisons use `lt`, `gt` and `ge`.

## 12. Divider lengths shadowed by the kit's rppd

When the divider's lengths were first written as expressions of the shared ratio, with a head length named lhead, the vce bench at tt moved from 1.2723 V to 1.2755 V and VC with the bias absent by 21 mV (`signoff sim signoff/yerdar.toml vce --corner tt --samples 0`). The kit's rppd subcircuit has a parameter lhead of its own, and ngspice evaluated the instance's length with the kit's value. The clamp's parameters now have names that no kit subcircuit uses (divider_length, divider_head), and the same run gives 1.2722 V again.

## 13. Mirror ratios written into the benches

The idle bench held the mirror ratios 4 and 8 as numbers to turn the references into expected collector currents, and the device bench ran npn13G2 transistors of 4 and 8 emitters at 6 and 14 mA. With Q1 at six emitters, the idle bench's ic1_error_pct would have judged the new mirror against the old ratio, and the device bench measured a transistor that the core no longer holds. The idle bench now takes both ratios from stage1_n and stage2_n through two sources, and the device bench includes cells/yerdar_params.spice and takes each stage's emitters and current from it.

## 14. Negative Rx length

At six emitters of 0.878 ohm, n re (5.27 ohm) exceeds the 4.5 ohm that mirror 1's Rx makes up to, and the mirror's formula gave Rx a negative length. ngspice stopped on it with a segmentation fault rather than an error message. Rx is now max(4.5 - n re, 1.0) ohm, where 1.0 ohm is the least rppd that can be drawn at 200 um wide (layout design notes, section 9.4).

