<!--
==============================================================================
bias.md  Failures met in the mirror, clamp and DC benches
==============================================================================
-->

# Bias design notes

Each mirror copies IB into its RF device through a one-emitter reference with n Rb in its base, and a one-emitter copy sinks about 1/100 of the stage current at FEED. Each clamp holds node M at 0.355 VDD and stands a replica, fed from FEED, between M and the follower's gate (Yerdar architecture, section 6.3). The failures below were met while sizing both cells on a one-stage DC harness and in the vce, ramp and idle benches, and each is fixed in the cells as they stand. Every figure in sections 1 to 12 is from ngspice on schematic transistors, either a run of the one-stage harness or `signoff sim` of the bench it names, made while the cells were changing. Section 13 names its own runs, most of them on the extracted core. The final figures of the current cells are those of the README's results table, from `signoff run`.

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

The first follower used fingers of 10 um against a single 3 um replica, and the difference in finger width alone put VC 25 mV below M. The follower was then drawn as 100 fingers of the replica's own width. Magic extracts each finger as a device of its own, so the two followers made 200 of the extracted core's 227 sg13_hv_nmos instances, and each follower is now 10 fingers ten times the replica's width, with the width offset taken into each clamp's divider ratio (section 15).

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

## 15. Wide follower fingers

Each follower is drawn as 10 fingers, each ten times as wide as its replica (30 um in clamp 1 and 70 um in clamp 2), and the replica keeps its one finger of 3 or 7 um and its feed of ic/100, because a wider replica would need more feed current and the supply current has little room. The extracted core now holds 47 sg13_hv_nmos instances instead of 227.

At the same current per um, the kit's sg13_hv_nmos needs more Vgs on a wide finger than on a narrow one, so VC would fall by that offset. The offset was measured by sizing/follower_offset.sp, which sweeps the gate of one finger of each width with the follower's source (divider_k VDD) and drain (VDD) voltages and reads the Vgs at 20 uA/um times ptat. The same deck measures how much the replica's Vgs grows when its source, M, is lifted (the body slope). M must rise by the offset divided by one plus that slope. The figures at 3.6 V are listed in the following table (`signoff sim sizing/follower.toml offset --corner NAME --at vdd=3.6 --samples 0`, commit 16e1b73).

| corner | offset, clamp 1 (mV) | offset, clamp 2 (mV) | body slope | lift of M, clamp 1 (mV) | lift of M, clamp 2 (mV) |
|---|---|---|---|---|---|
| tt | 70.3 | 41.6 | 0.134 | 62.0 | 36.5 |
| slow | 43.5 | 33.6 | 0.142 | 38.1 | 29.3 |
| cold | 96.5 | 49.3 | 0.136 | 84.9 | 43.2 |
| fast | 94.1 | 46.9 | 0.129 | 83.4 | 41.4 |
| slow_fast_passives | 43.5 | 33.6 | 0.142 | 38.1 | 29.3 |

At each corner's own VDD the offsets at tt are 69.4 and 41.6 mV (same command without `--at`). The two clamps' offsets differ by 29 mV at tt, which is more than one shared ratio can absorb, so each clamp now takes its own ratio from the core. cells/yerdar_params.spice keeps divider_k at 0.355 and sets divider_k1 = divider_k + 62.0 mV / 3.6 V (0.3722) and divider_k2 = divider_k + 36.5 mV / 3.6 V (0.3651), the lifts at tt and 3.6 V, where the collector rows are judged. The clamp's ratio parameter defaults to divider_k.

The collector window and the rows that the clamp sets were measured again on the extracted core. The results at 3.6 V are listed in the following table, before on commit b1ff7ff and after on commit 16e1b73 (`signoff sim signoff/yerdar.toml vce --corner NAME --samples 0 --out build/NAME`, likewise ramp and zout).

| corner | vce_dc_max_v before | after | VC1 before (V) | after | VC2 before (V) | after | vcb_min_v before | after | ramp vce_max_v before | after | zout_re_min_ohm before | after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2685 | 1.2676 | 1.2760 | 1.2751 | 1.2827 | 1.2819 | 0.140 | 0.135 | 1.2687 | 1.2679 | 0.148 | 0.150 |
| slow | 1.2426 | 1.2515 | 1.2502 | 1.2726 | 1.2609 | 1.2671 | 0.129 | 0.129 | 1.2562 | 1.2562 | 0.119 | 0.119 |
| cold | 1.2762 | 1.2689 | 1.2793 | 1.2562 | 1.2873 | 1.2799 | 0.098 | 0.086 | 1.2764 | 1.2691 | 0.142 | 0.143 |
| fast | 1.2765 | 1.2693 | 1.2891 | 1.2674 | 1.2864 | 1.2806 | 0.136 | 0.127 | 1.2781 | 1.2699 | 0.196 | 0.197 |
| slow_fast_passives | 1.2714 | 1.2790 | 1.2783 | 1.3001 | 1.2897 | 1.2954 | 0.155 | 0.154 | 1.2717 | 1.2792 | 0.161 | 0.163 |

The largest collector-emitter voltage over the five corners moves from 1.2765 V at fast to 1.2790 V at slow_fast_passives in DC, and through the ramp from 1.2781 V at fast to 1.2792 V at slow_fast_passives, against the row's 1.4 V and the window's design aim of 1.30 V (Yerdar architecture, section 6.3). At tt, VC1 and VC2 are within 1 mV of their values with equal fingers. The supply current at tt is 22.14 mA (idle, idd_ma, on both commits, against 24 mA), and the largest kick ratio at tt is 0.0055 at VC1 (`signoff sim signoff/yerdar.toml loops --corner tt --samples 0`, commit 16e1b73), within the row's 0.1 and close to the 0.006 in the results of the README, section 2.

The run times at tt are listed in the following table, each from `/usr/bin/time` around the `signoff sim` command above. Each bench ran on both commits at the same time, one run each, while other runs shared the machine, so the figures compare the two commits more closely than they time either.

| bench | before (s) | after (s) |
|---|---|---|
| vce | 34.6 | 14.6 |
| ramp | 113.1 | 104.3 |
| idle | 36.7 | 31.4 |
| zout (schematic clamps) | 1.9 | 1.7 |
| loops | not run here | 690 |

The ramp and idle transients gain little, so most of their time is spent elsewhere than in the followers' fingers.

The zout bench first placed both clamps with the default ratio, divider_k, so its clamps ran with M 62.0 and 36.5 mV below the core's, and the vce bench's m_error_v compared both M nodes with divider_k VDD and read 61 to 62 mV, the lift of clamp 1 rather than an error of the sink mirror. Both benches now give each clamp its own ratio, and m_error_v reads 4.0 mV at tt (`signoff sim signoff/yerdar.toml vce --corner tt --samples 0`, commit 34ded54).

### 15.1 Lift without the body effect

The first cut lifted M by the bare offset at tt and 3.6 V (70.3 and 41.6 mV). On the extracted core VC1 and VC2 came out 7.1 and 4.0 mV high at tt (1.2831 and 1.2867 V, vce bench on that cut, which was not committed). A lifted M also lifts the replica's source over the substrate, so its Vgs grows by about 13 % of the lift and G and VC rise with it. The deck now measures that slope and the ratios are set from the lift it gives, which leaves VC1 and VC2 0.9 and 0.8 mV below their values with equal fingers.

### 15.2 Offset over temperature

The offset of clamp 1 runs from 43.5 mV at 125 C to 96.5 mV at -40 C, and that of clamp 2 from 33.6 to 49.3 mV, because most of it comes from the narrow replica finger, whose Vgs moves apart from a wide finger's with temperature. A ratio cannot follow temperature, so the ratios are set at tt, halfway between the extremes, and VC1 sits 22 mV higher at 125 C and 22 to 23 mV lower at -40 C than with equal fingers, and VC2 moves by 6 to 7 mV. This is not fixed. Narrower follower fingers would help little. At twice the replica's width (6 um) clamp 1's offset still runs from 22.8 mV at slow to 58.4 mV at cold, a spread of 36 mV against 53 mV at 30 um, both at each corner's own VDD (`signoff sim sizing/follower.toml offset --corner NAME --at fingers=2 --samples 0`, and the same without `--at`, commit 16e1b73). The cold corner's vcb_min_v (the least Vcb over the sweep from 3.0 to 3.6 V) fell from 0.098 to 0.086 V, and the hot corners' largest Vce rose by 9 and 8 mV, both inside their bounds.

### 15.3 Gate loop in the offset deck

The deck first held each finger's drain at VDD through a high-gain VCVS driving its gate. At slow, cold and fast the operating point settled on a second solution with the gate some 16 kV up, and a .nodeset did not move it. Each finger's gate is now swept from 0.6 to 1.8 V above the source in 0.5 mV steps, and the Vgs at the target current is read by interpolation. A measure that finds no crossing stops the run with an ngspice error.
