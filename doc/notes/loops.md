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

The output impedance sweep took 48 s at 100 points a decade, against 0.25 s for the same sweep with the LNA left out of the deck. The difference is the match cell, whose loss resistors depend on hertz even with fq > 0. The sweep now has 50 points a decade, because the real part of each clamp's output impedance has no narrow feature. With the drawn core the same deck took several seconds a point, so the clamp-alone sweep now runs in a bench of its own (benches/zout.sp), without the LNA, and the match cell writes no value with hertz (RF design notes, section 10). On the extracted core the kicks take about seven minutes a corner at slow, cold and fast and more than 25 minutes at tt, where the kick at B2 runs longest. In the clean-clone CI run of 2026-12-22 that one run set the length of the whole CI run (40 minutes, against an aim of 30). Its cause is not found yet.

## 5. Device bench at the slow and cold corners

The device bench sets each collector current by stepping the base voltage by Vt ln(Itarget / Ic). Started at 0.9 V with unlimited steps, the currents did not settle in 12 steps at the slow or the cold corner, and at 125 C the model's self-heating reported a temperature of NaN. The steps now start at 0.6 V and are held to 50 mV, 30 of them are taken, and the run fails unless both currents are within 0.1 % of their targets.

## 6. Bench time-outs with two runs at once

A release run of signoff/yerdar.toml, started while a clean-clone CI run was using the machine, stopped the compression bench at tt after the default 30 minutes, and the ip1db row went unmeasured in both runs. Alone, in the clean-clone run of commit 7a1ae75, compression took 18 minutes at tt and loops 28, so loops was already near the limit. Both benches now set `minutes = 60`, and whole runs are started one at a time.
