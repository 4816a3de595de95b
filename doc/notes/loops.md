<!--
==============================================================================
loops.md  Failures met in the inner-loop and device benches
==============================================================================
-->

# Inner loop notes

The loops bench shows the two inner-stability checks of the Yerdar architecture, section 6.5. Each clamp stands alone, fed by its own mirror, with its estimated wire loads at VC and at the gate and an ideal sink for its stage's collector current, and a 1 A AC probe at VC gives the real part of its output impedance from 0.1 to 150 GHz. The whole LNA, with its losses sized at 1 GHz, then takes a 5 mA, 1 ps current kick at VC1, VC2, C1 and B2 in turn. Each kick's ratio is the largest deviation from the pre-kick value 1 to 2 ns after the kick, divided by the largest deviation within the first ns. The failures below were met while writing the bench and on the cells as they stood at the time. Every figure in this note is from ngspice on schematic transistors, from `signoff sim` of the loops or device bench or from scratch decks that the note names.

## 1. Results

The following table gives the figures of the loops bench on the cells as they stand, from `signoff sim` on the schematic.

| corner | zout1_re_min_ohm | zout2_re_min_ohm | kick_ratio_vc1 | kick_ratio_vc2 | kick_ratio_c1 | kick_ratio_b2 |
|---|---|---|---|---|---|---|
| tt | 0.154 | 0.148 | 0.0034 | 0.0005 | 0.0002 | 0.030 |
| slow | 0.119 | 0.119 | 0.0062 | 0.0005 | 0.0003 | 0.008 |
| cold | 0.147 | 0.142 | 0.0040 | 0.0004 | 0.0002 | 0.039 |
| fast | 0.212 | 0.196 | 0.0014 | 0.0005 | 0.0001 | 0.047 |

The real part of each clamp's output impedance falls smoothly with frequency and is least at 150 GHz. At B2 the deviation 1 to 2 ns after the kick is a smooth exponential recovery that never changes sign, and it sets the largest ratio at every corner.

## 2. Oscillation near 32 GHz

With the first complete cells (Cis of 384 fF, a 120 pH interstage coil, a 120 pH choke 2 and nothing across choke 1), every kick grew into an oscillation near 32 GHz. The largest ratio was 1.45 at tt, and at the fast corner the oscillation reached a limit cycle of 0.4 V peak to peak at B2 and the largest ratio was 5.2. With the losses sized at 1 GHz, the impedance at B2 had a real part of -670 ohm at tt and -490 ohm at fast where its reactance crosses zero near 32 GHz.

Q2's collector sees an inductive load at that frequency (choke 2 against the clamp's RF MIM), so Q2's base-collector capacitance presents a negative conductance at its base. The lumped elements around B2 have a Q near 480 at 32 GHz when their losses are sized at 1 GHz, so nothing there absorbs it. With the hertz loss law (a Q of 15 at 32 GHz) the real part at the same crossing is +320 ohm, which is why the sparam bench's K and mu could not show it.

Two fixes were run. An rsil of about 10 ohm in series with Q2's base, between Cis and B2, held every kick ratio at or below 0.052 at tt, slow, cold and fast, and cost 0.8 to 1.2 dB of S21 at 76.5 GHz. The interstage as retuned since (Cis of 550 fF, a 5 pH coil, a 25 pH choke 2 and 1.27 kOhm across choke 1) moves the resonance and leaves the real part at B2 positive from 1 to 150 GHz (at least 3.2 ohm at tt and 3.7 ohm at fast). The cells as they stand use the retuned interstage without the base resistor, and the bench passes at every corner.

## 3. Kick that never fired

The first bench switched each kick on with `alter @$kick[pulse]`. ngspice reads `$kick[pulse]` as an index into a list variable, so the alter did nothing and gave no message. The first peaks were under 15 nV of numerical noise, and the ratios of 1.4 to 1.8 said nothing about the circuit. The source name is now written `@{$kick}[pulse]`, and the bench fails when a kick's first peak is under 0.1 mV, because 5 fC moves every kicked node by at least a few millivolts.

## 4. Slow AC sweep

The output impedance sweep took 48 s at 100 points a decade, against 0.25 s for the same sweep with the LNA left out of the deck. The difference is the match cell, whose loss resistors depend on hertz even with fq > 0. The sweep now has 50 points a decade, because the real part of each clamp's output impedance has no narrow feature. With the drawn core the same deck took several seconds a point, so the clamp-alone sweep now runs in a bench of its own (benches/zout.sp), without the LNA, and the match cell writes no value with hertz (RF design notes, section 10). On the extracted core the kicks take about seven minutes a corner at slow, cold and fast and more than 25 minutes at tt, where the kick at B2 runs longest. In the clean-clone CI run of 2026-12-22 that one run set the length of the whole CI run (40 minutes, against an aim of 30). Section 7 gives the bench times since.

## 5. Device bench at the slow and cold corners

The device bench sets each collector current by stepping the base voltage by Vt ln(Itarget / Ic). Started at 0.9 V with unlimited steps, the currents did not settle in 12 steps at the slow or the cold corner, and at 125 C the model's self-heating reported a temperature of NaN. The steps now start at 0.6 V and are held to 50 mV, 30 of them are taken, and the run fails unless both currents are within 0.1 % of their targets.

## 6. Bench time-outs with two runs at once

A release run of signoff/yerdar.toml, started while a clean-clone CI run was using the machine, stopped the compression bench at tt after the default 30 minutes, and the ip1db row went unmeasured in both runs. Alone, in the clean-clone run of commit 7a1ae75, compression took 18 minutes at tt and loops 28, so loops was already near the limit. Both benches now set `minutes = 60`, and whole runs are started one at a time.

## 7. Bench time

Each bench's time at each corner was taken from its run folder (the span of the folder's file times) in two clean-clone runs of `.ci/run` with an empty HOME on 8 cores, where every configuration runs as CI runs it. Before is commit ac61e95 (55 minutes in all), and after is commit dfcbf73 (15 minutes in all). The times of signoff/yerdar.toml, in seconds, are listed in the following table.

| bench | tt | slow | cold | fast | slow_fast_passives | before, all corners | after, all corners |
|---|---|---|---|---|---|---|---|
| compression | 1295 → 205 | 1938 → 190 | 1394 → 259 | 1501 → 244 | 1315 → 199 | 7443 | 1097 |
| loops | 927 → 116 | 1050 → 102 | 915 → 99 | 900 → 81 | 1072 → 84 | 4864 | 482 |
| model | 195 → 101 | 289 → 102 | 208 → 110 | 197 → 108 | 234 → 93 | 1123 | 514 |
| sparam | 166 → 35 | 340 → 80 | 147 → 36 | 117 → 77 | 214 → 74 | 984 | 302 |
| sparam, 30 mismatch samples at tt | | | | | | 3113 | 1173 |
| noise | 79 → 13 | 128 → 12 | 71 → 14 | 30 → 14 | 74 → 14 | 382 | 67 |
| ramp | 99 → 20 | 113 → 21 | 102 → 19 | 101 → 20 | 106 → 21 | 521 | 101 |
| vce | 23 → 35 | 28 → 39 | 17 → 25 | 26 → 75 | 23 → 22 | 117 | 196 |
| idle | 29 → 6 | | | | | 29 | 6 |

The model bench now also fits each stage inside the LNA and runs the transistor LNA at two powers (behavioural model notes), so its time covers more than before. The vce bench is a DC sweep whose time follows the load on the machine. The schematic core's compression bench takes 80 to 112 s a corner. In the same runs the fault check took 489 s before and 256 s after, with four faults instead of three.

The transients spent most of their time in the sparse solver. A compression step at tt on the extracted core took 70 s, of which 48 s was the LU factorisation of 2757 equations with 26,843 fill-ins and 17 s the matrix load. KLU took the factorisation to 1.9 s and the step to 20 s, with the same waveforms within 2e-11 V (scratch copies of the compression bench's run folder, one power step each). The transient benches now solve with KLU. Its operating point found a singular matrix in some runs, at slow_fast_passives on the extracted core and at slow on the schematic core, where Sparse converges. A gmin of 1e-11 S clears it in the compression bench on both cores at every corner, and 1 Tohm from every node to ground (`rshunt`) in the loops, ramp, idle and model benches. Either moves VC by a few uV. In .sp and .noise analyses KLU fails (every node NaN in .sp, an empty noise spectrum in .noise, and a singular operating point in mismatch sample 5 of the S-parameter bench even at reltol 1e-4), so those benches stay with Sparse. There, Newton's first 100 iterations from the initial guess never converge on the extracted core and cost most of each operating point. Starting with gmin stepping (`noopiter`) gives the same operating point and takes the noise bench at tt from 46 to 16 s and a mismatch sample of the S-parameter bench to 40 s.

Magic extracts each finger of an MOS as its own device, so the two followers' 100 fingers made 200 of the extracted core's 227 sg13_hv_nmos instances and half of its 2757 equations. The followers are now drawn as ten fingers each, ten times as wide (bias design notes, section 15), and the core holds 47. With KLU, where the load dominates, this is worth about a third of each transient. S21 fell by 0.20 dB at tt and 0.23 dB at slow_fast_passives and S22 at slow_fast_passives rose from -12.71 to -11.65 dB with the wide fingers (clean-clone runs of ac61e95 and dfcbf73). Their cause was not looked into.

The compression bench's settle of 400 ps was kept. With 200 ps the input P1dB at tt moved from -9.62 to -9.51 dBm, so the bias under drive has not settled by then, and the run was only 16 % shorter. The loops bench keeps its 0.2 ps steps and 2.2 ns windows. The tt run's length on the earlier design (more than 25 minutes for loops, against 7 at the other corners) was not met again on the design as it stands, where loops took 927 s at tt and 900 to 1072 s elsewhere before these changes, so its cause is not known.
