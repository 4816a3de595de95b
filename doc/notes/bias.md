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

## 16. Power-down

EN low takes the IP to leakage (Yerdar architecture, section 12.2). Five switches take part, and the following table lists them with their sizes at commit f548eed.

| switch | cell | gate | with EN low | reason |
|---|---|---|---|---|
| XMTOP, sg13_hv_pmos, 160 um in 16 fingers | clamp | ENB | opens the divider's top | M and the cascode tap fall to VSS and the divider's 0.65 mA stops. An open switch at the foot would lift M, the follower's gate and VC towards VDD instead. |
| XMOFF, sg13_hv_nmos, 10 um | clamp | ENB | ties the follower's gate G to M | The gate must never be left on its MIM while the follower falls back to its bleeder (section 9). |
| XMLOSS, sg13_hv_nmos, 10 um | clamp | LOSS | ties G to M once the feed has fallen below about a quarter | It acts whatever EN does, but late (section 16.6). |
| XMOFF, sg13_hv_nmos, 40 um | mirror | DLY, which is ENB behind 100 kohm and 1 pF | pulls the reference node IN to VSS | The mirror, its copy and the feed stop only after the clamp's gate switch has acted. |
| XMPIN, sg13_hv_nmos, 0.1 um per uA of the reference | mirror | DLYB, which is DLY inverted | opens the IB pin | A bias block that stays on is not sunk into VSS. |

The switch at each divider's top adds its on-resistance to the top resistor, so the top resistor is shortened by rswitch (39 ohm). The EN inverter (xpen 40 um, xnen 20 um) drives both XMTOP gates, both gate switches and both delay resistors.

### 16.1 Order of events

On EN's fall, ENB follows EN's 2 ns edge within about 1 ns. XMOFF ties G to M and XMTOP opens the divider, so M, G and VC fall together while both stages still conduct. DLY follows ENB with a time constant of 100 ns, so the mirror's pull-down takes IN tens of ns later and the stage currents, the copy and the feed stop. When DLY passes the threshold of its inverter, DLYB falls and the pin switch opens. A bias block that stays on then sees an open pin, which rises to the bias block's own supply, and its current stops.

On EN's rise, ENB falls as quickly. XMTOP closes, M and the cascode tap settle on their MIMs within a few ns, and XMOFF releases G, which rises to about M while the stages are still off. DLY falls with the same time constant. DLYB rises as DLY passes the threshold of its inverter, and the pin closes while the pull-down still holds IN, so the pin's charge (the bias block's output at its supply) lands on the pull-down. The pull-down releases IN once DLY is below its threshold, the reference flows into the mirror, the copy feeds the replica, and the follower takes over VC. Ic1, Ic2, VC1 and VC2 are within their bands 0.16 to 0.25 us after EN's rise (section 16.4).

References that leave together with EN's fall are handled as an ordinary EN fall, because ENB closes XMOFF before the stage currents have dropped. References that leave while EN stays high are not handled. The stage currents follow the pin's current within nanoseconds, while the feed-loss switch closes tens of ns later, and VC rises by up to 0.24 V in between (section 16.6).

### 16.2 Pin switch and its delay

The pin switch follows DLYB, the delayed enable inverted by XPDLY (2 um) and XNDLY (1 um), and not ENB. The pull-down therefore takes IN before the pin opens, and still holds IN when the pin closes again. The switch is 100 um wide for IB1 and 175 um for IB2, so that the pin stays within 65 mV of IN at the slow corner (section 16.10). With EN high the IB pins sit at 0.92 to 1.09 V (IB1) and 0.95 to 1.25 V (IB2) over the five corners at each corner's own VDD. With EN low the pins take 3 pA to 1.0 nA each. Both figures are averages in the idle bench's deck of section 16.4 with each pin's voltage and current measured apart.

### 16.3 Bench bias source

benches/bias_source.spice stands in for the chip's bias block. The bench pushes each reference current into an NMOS diode (400 um, 4 um), whose mirror draws it out of a PMOS diode, and a second PMOS (600 um, 2 um) feeds the pin from the bias block's supply. A pin that opens rises to that supply and its current stops. The NMOS sink cannot pull the PMOS diode below VSS, so at a low supply the output gives only what the supply allows. The idle bench gives the bias source a supply of its own, so that VDD's current is the IP's alone, and the vce and ramp benches feed it from VDD. The pin's current is 0.2 to 2.7 % above the reference over the corners, and the idle bench judges each stage current against the pin's own current.

### 16.4 Figures

Every figure in this section is from the schematic core at commit f548eed, from `signoff sim signoff/yerdar.toml BENCH --corner NAME --samples 0 --schematic --out build/NAME` with the benches' probe names of the extracted core (xcore.xmirror1_c) written in their hierarchical form (xcore.xmirror1.c) for that run only. The idle bench runs at each corner's own VDD, the vce and ramp benches at 3.6 V. The idle figures are listed in the following table.

| corner | idd_off_ua | t_wake_us | idd_ma |
|---|---|---|---|
| tt | 0.0357 | 0.220 | 22.33 |
| slow | 0.0625 | 0.226 | 28.09 |
| cold | 0.0275 | 0.252 | 17.29 |
| fast | 0.0304 | 0.207 | 18.59 |
| slow_fast_passives | 0.0620 | 0.160 | 28.39 |

The idd_off row (at most 10 uA) and the t_wake row (at most 1 us) are met at every corner. The idle bench's transient takes steps of at most 5 ns. With steps of at most 0.5 ns t_wake moved by 1.4 ns or less and idd_off by 0.2 % or less at tt, cold and slow_fast_passives (on the cells of commit 4f7f533).

The DC figures of the vce bench are listed in the following table. vce_partial_max_v is the largest Vce of any npn13G2 with both references at 0.5 to 100 % of their value and EN high, and vce_en_sweep_max_v the largest over the EN sweep from VSS to VDD.

| corner | vce_dc_max_v | vc1_v | vc2_v | vcb_min_v | vce_partial_max_v (at fraction) | vce_en_sweep_max_v |
|---|---|---|---|---|---|---|
| tt | 1.2692 | 1.2757 | 1.2835 | 0.136 | 1.3949 (0.05) | 1.3898 |
| slow | 1.2497 | 1.2709 | 1.2665 | 0.130 | 1.4280 (0.05) | 1.4206 |
| cold | 1.2695 | 1.2561 | 1.2807 | 0.087 | 1.3602 (0.05) | 1.3367 |
| fast | 1.2713 | 1.2688 | 1.2828 | 0.128 | 1.3702 (0.06) | 1.3628 |
| slow_fast_passives | 1.2752 | 1.2964 | 1.2930 | 0.153 | 1.4302 (0.06) | 1.4166 |

The vce_dc row is met at every corner. vce_partial_max_v and vce_en_sweep_max_v are printed and gate nothing, and both pass 1.4 V at slow and slow_fast_passives (section 16.7).

The EN levels of the same runs are listed in the following table. The threshold is the EN voltage at which Ic1 + Ic2 pass half their value with EN at VDD. The IP is off below the first crossing of 1 % and on above the last crossing of 99 %.

| corner | threshold at 3.6 V | off below | on above | threshold at 3.0 V | off below | on above |
|---|---|---|---|---|---|---|
| tt | 1.632 | 1.622 | 1.667 | 1.363 | 1.356 | 1.381 |
| slow | 1.664 | 1.650 | 1.715 | 1.399 | 1.390 | 1.426 |
| cold | 1.624 | 1.618 | 1.638 | 1.360 | 1.356 | 1.368 |
| fast | 1.618 | 1.608 | 1.648 | 1.339 | 1.334 | 1.354 |
| slow_fast_passives | 1.664 | 1.650 | 1.715 | 1.399 | 1.390 | 1.426 |

The threshold lies between 0.446 and 0.466 VDD, and the whole transition between 0.444 and 0.477 VDD, at every corner and at both supplies. EN is swept in steps of 2 mV, and steps of 0.25 mV gave the same levels within 0.1 mV at tt (on the cells of commit 4f7f533).

The ramp bench's figures are listed in the following table. Every run ramps VDD from 0 to 3.6 V in 1 us with the bias block on VDD. Run 1 has the references from the start and EN low from 2 to 3 us, run 2 the references arriving at 1.5 us, run 3 the references withdrawn at 2 us with EN high throughout, and run 4 the references withdrawn at 2 us as EN falls. Each lift is the largest rise of VC1 or VC2 after 1.99 us above its value at 1.99 us.

| corner | run 1 ramp | run 1 EN toggle | run 2 | run 3 | run 4 | vce_max_v | lift run 1 (mV) | lift run 3 (mV) | lift run 4 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2692 | 1.2703 | 1.2692 | 1.4559 | 1.2714 | 1.4559 | 1.9 | 173.8 | 2.1 |
| slow | 1.2497 | 1.2544 | 1.2497 | 1.5078 | 1.2508 | 1.5078 | 1.7 | 238.6 | 2.1 |
| cold | 1.2695 | 1.2705 | 1.2695 | 1.4255 | 1.2712 | 1.4255 | 1.6 | 148.8 | 1.6 |
| fast | 1.2713 | 1.2721 | 1.2713 | 1.4221 | 1.2732 | 1.4221 | 2.0 | 140.5 | 1.8 |
| slow_fast_passives | 1.2752 | 1.2774 | 1.2752 | 1.5092 | 1.2778 | 1.5092 | 2.2 | 215.1 | 3.0 |

The vce_ramp row is missed at every corner, by run 3 alone. Runs 1, 2 and 4 stay below 1.28 V. The ramp's transients take steps of at most 2 ns. With steps of at most 0.2 ns every run's figure moved by 1 mV or less at all five corners (on the cells of commit b76fe5c).

### 16.5 Bias source below VSS

The bias source's first cut drew the bench's reference straight out of its PMOS diode. While its supply was below about 1.5 V, the ideal reference pulled the diode's gate to -1.5 V, and the output PMOS then drove up to 6 mA into a pin held at 0.9 V with its supply at zero, which no bias block does (a deck of the bias source alone at tt, not kept). The reference now flows through an NMOS mirror, which cannot pull the diode below VSS.

### 16.6 References withdrawn with EN high

With the references withdrawn in 2 ns and EN high (ramp run 3), VC rises by 140 to 240 mV and Vce reaches 1.42 to 1.51 V, which misses the vce_ramp row at every corner. This is not fixed. The mirrors follow the pin's current within nanoseconds. The feed copy, degenerated by its emitter resistor, falls more slowly than the stage currents (section 16.7), and the feed-loss detector trips only when the feed is below about a quarter, tens of ns after the withdrawal. Meanwhile G stays on its MIM and the follower falls back to its bleeder.

Sizing the detector does not help. The lift of run 3 is listed in the following table for the detector as drawn and for three resizings (ramp bench on commit f548eed with the clamp edited, runs not kept).

| XRSENSE | XMSENSE | XMLOSS | lift at tt (mV) | lift at slow (mV) |
|---|---|---|---|---|
| 100 kohm | wsink | 10 um | 173.8 | 238.6 |
| 50 kohm | 2 wsink | 10 um | 173.5 | 238.3 |
| 25 kohm | 4 wsink | 10 um | 172.9 | 237.6 |
| 25 kohm | 4 wsink | 40 um | 175.9 | 239.1 |

Even an ideal detector would have to act within a few ns. With XMLOSS's gate driven by a bench source that steps to 3.6 V a fixed time after the withdrawal starts, the lift at tt is 1.6, 12.4, 72.5, 117.8 and 160.9 mV for 0, 2, 4, 6 and 10 ns, and at slow 10.1, 76.9, 147.3 and 215.2 mV for 2, 4, 6 and 10 ns (same bench and commit, runs not kept). A threshold on the feed cannot be set that close to its nominal value over the corners and supply range. A fix needs a change of topology, so the datasheet requires EN to be low before the references are withdrawn (section 16.4, run 4).

### 16.7 Reduced references

With both references held at a few percent of their value and EN high, Vce of Q1 reaches 1.428 V at slow and 1.430 V at slow_fast_passives, at 5 to 6 % of the references (vce bench, vce_partial_max_v, section 16.4). The copy's emitter resistor sets its share by a drop of about 0.11 V, so at a tenth of the reference the feed is still about 40 % of its nominal value (a DC sweep of both references on the vce bench's netlist at tt, commit b76fe5c, not kept). The replica then holds G higher than the follower needs for its stage's reduced current, and VC1 rises by up to 0.17 V. The feed-loss switch trips only below 1 to 2 % of the references. The same state is reached statically with EN between its off and on levels (vce_en_sweep_max_v, up to 1.421 V), where the mirrors' pull-downs take part of the references. This is not fixed. The vce_dc row counts only the full, absent and EN-low cases, so the figure is printed beside it. The datasheet requires the references at their nominal values while EN is high and EN driven by a logic output.

### 16.8 References withdrawn at EN's fall

With the EN inverter at 1 and 0.5 um, ENB reached 2 V only 5 ns after EN's fall, because it charges the gates of both divider switches, and references withdrawn at EN's fall (ramp run 4) lifted VC by 156 mV at tt before the gate switch had closed (ramp bench at tt on commit b76fe5c with the inverter set back). An inverter of 20 and 10 um brought the lift to 9 mV, and with the divider switches at 160 um one of 40 and 20 um keeps it at 1.6 to 3.0 mV at every corner.

### 16.9 On-resistance of the top switch

At 80 um the top switch's on-resistance ran from 45 ohm (fast, 3.6 V) to 108 ohm (slow, 3.0 V), against the 60 ohm taken off the top resistor, and VC moved by up to 11 mV at slow_fast_passives. At 160 um it runs from 22 to 54 ohm, and 39 ohm keeps VC within 3.6 mV of its level without the switch at every corner from 3.0 to 3.6 V (the levels at 3.0 V from a DC sweep of VDD on the same netlists). The collector levels at 3.6 V are listed in the following table, without the switch (XMTOP shorted and rswitch at 0, which is the divider of commit c30b894), with the switch at 80 um and 60 ohm, and with the switch at 160 um and 39 ohm (vce bench on the cells of commit f548eed, the first two with the clamp edited, runs not kept), and as printed on commit c30b894, whose bench fed the pins from ideal sources.

| corner | VC1 without switch | 80 um | 160 um | c30b894 | VC2 without switch | 80 um | 160 um | c30b894 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2740 | 1.2733 | 1.2757 | 1.2758 | 1.2818 | 1.2811 | 1.2835 | 1.2828 |
| slow | 1.2721 | 1.2655 | 1.2709 | 1.2738 | 1.2677 | 1.2612 | 1.2665 | 1.2686 |
| cold | 1.2551 | 1.2528 | 1.2561 | 1.2567 | 1.2797 | 1.2775 | 1.2807 | 1.2805 |
| fast | 1.2656 | 1.2678 | 1.2688 | 1.2677 | 1.2797 | 1.2818 | 1.2828 | 1.2809 |
| slow_fast_passives | 1.2999 | 1.2888 | 1.2964 | 1.3014 | 1.2963 | 1.2855 | 1.2930 | 1.2971 |

The remaining difference from commit c30b894 (up to 5.0 mV at slow_fast_passives) includes the bias source's own error of section 16.3. vcb_min_v at cold is 0.087 V on both commits.

### 16.10 Pin switch too narrow

At 20 um the pin switch dropped 1.1 V at the slow corner, where IB2 is 2.32 mA, and the IB2 pin sat at 2.3 V. The bias source, left with little voltage across its output, delivered about 16 % less, and Q2 ran at 15.4 mA instead of 18.3 mA (idle bench at slow on commit 38b88d3). The idle bench did not show it, because it judges Ic2 against the pin's own current. Each pin switch is now 0.1 um wide per uA of its nominal reference, and the drop is at most 63 mV.

### 16.11 Stale figure in the ramp bench

The ramp bench first took the largest Vce of its runs in a loop of `let` statements. With one run cut short on purpose, the loop kept the value of the runs before it and printed 1.277 V for vce_max_v. The figure is now written as nested pairs, so that a run without a value leaves vce_max_v without a value.

### 16.12 EN low in the model's block runs

The model bench took its EN-low supply current with ideal references still driving IB1 and IB2. With the pins open the operating point put them at 30 V and 27 V, which means nothing. The block runs now set both references to zero with EN low. This gives the same VDD current as a bias block that stays on, because the open pins take nothing from it, and the model's idd_off is read from that point (0.195 nA at tt). The model's IB pins now stop drawing current with EN low, as the core's do.

### 16.13 Detectors on the follower's current

Three detectors that watch the follower's own current instead of the feed were tried on the schematic core at slow, in a scratch copy of the cells, with ramp run 3 alone (runs not kept). Each adds a small NMOS beside the follower (gate on G, source on VC), so its current falls with the stage's. The following table lists the largest VC1 in run 3, against 1.538 V for the detector as drawn on the extracted core at slow (ramp bench on commit 4662f62 with the references withdrawn).

| detector | pull-up on LOSS | VC1 peak (V) |
|---|---|---|
| sense of a 240th of the follower's width | 100 kohm from VDD | 1.497 |
| sense of a 50th, 70th, 85th or 100th of the width | a PMOS copy of the feed, 400 kohm to VSS | 1.531, 1.509, 1.488, 1.464 |
| sense of a 50th, held against its own mean over 0.12 us | a PMOS mirror of a second sense through 200 kohm and a 0.6 pF MIM, at 0.75, 0.85 or 0.9 of that mean | 1.433, 1.405, 1.392 (XMLOSS 30 um) |

The resistor pull-up cannot take LOSS below VC, so the sense trips only at about half the follower's current. Against the feed, the comparator trips later than the stage falls, and at a 100th of the width clamp 2's switch already closed in normal operation (Q2's Vce at 0.82 V over the whole run). Against its own mean, the sense trips at a 10 to 25 % fall, but VC has already risen by 0.12 V by then, the peak still reaches 1.39 V with four more devices in each clamp, and any fast 10 % fall of the stage current, such as a large RF step, would close the gate switch. None was kept. Together with the resizings of section 16.6 these are the recorded attempts on run 3, which stays on the pending list.

### 16.14 KLU's operating point and the switches

With the switches drawn, the compression bench and the model's compression and check decks on the extracted core at tt stopped with "Transient op failed" under KLU at a reltol of 1e-4, whatever their gmin (1e-9 to 1e-12) or node shunt (1e10 to 1e12 ohm), and with the bench bias source instead of ideal references. Sparse, or a reltol of 1e-3, found the point. Shorting each clamp's TOP to VDD in the extracted netlist also cleared it, and so did merging the sixteen extracted 10 um fingers of each top switch into eight, four, two or one devices of the same total width (model_compression.sp at tt run by hand on the run folder's netlist, runs not kept). The switch is now drawn as eight fingers of 20 um. That cleared tt, but a clean-clone run then failed the same way at fast in the compression, loops and model benches, and with the layout redrawn in other ways (two fingers of 20 um, the EN inverter in fewer fingers) the point failed again at fast, while merging the same devices in the netlist cleared it. KLU's operating point is therefore not held by the drawing. The transient benches now run through yerdar/twopass.py. A deck runs under KLU as before, and where its operating point fails, it runs again from .nodeset values on the LNA's named nets, taken from a Sparse operating point of the same netlist, and wholly under Sparse if that fails too. Each run folder's solver.txt says which. From the nodesets KLU solved compression, loops and both model decks at fast, on the extracted core and at fast_slow_passives on the schematic core (signoff sim, 2026-12-23). Wholly under Sparse, the model bench took 785 s at fast against about 100 s. The transient benches keep the bench bias source, so that every bench that moves EN, the references or the operating point sees the pin's finite compliance.
