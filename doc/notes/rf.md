<!--
==============================================================================
rf.md  Failures met in the RF path and its benches
==============================================================================
-->

# RF design notes

Q1 (six emitters, 6 mA) is matched to 50 ohm by a 26 fF stub at RFIN and a 102 pH series line, with a 27.4 pH emitter coil. Choke 1 (57 pH), a 5.6 pH interstage coil and a 122 fF Cis couple it to Q2 (eight emitters, 14 mA), whose emitter returns to ground through a 7.7 pH coil at the core's port E2. Choke 2 (23.6 pH) with a 16.5 pH line and a 108 fF stub match Q2 to the load. Sections 1 to 11 describe the match as it stood when each failure was met, and section 14 the change to the present one. Every figure in this note is from ngspice, either a sizing run of scratch decks or `signoff sim` of the bench it names, made while the cells were changing. The final figures of the current cells are those of the README's results table, from `signoff run`. Sections 10 to 14 name the core, extracted or schematic, behind each of their figures.

## 1. Gain peak below the band

The first cut had 12.6 dB in band but 39 dB at 31 GHz, with K below zero near 26 GHz. Its chokes and interstage coil (120 to 150 pH) resonated with the transistor capacitances near 40 GHz, where each stage has about 5 dB more gain than at 76.5 GHz. The match was then sized on S21, noise figure, S11, K and mu at the tt, slow and fast corners together, which moved the peak to 55 to 60 GHz and left K at least 1.3 there.

## 2. Gain spread between slow and fast

Each stage's fT falls from about 470 GHz at the fast corner to 265 GHz at the slow corner, and the amplifier's S21 moves by 8.4 dB between them, twice what the budget assumed. A sizing that held the fast corner near 15.5 dB left the slow corner at 7.3 dB. The match is therefore centred on the slow corner and the fast corner is left at 18.2 dB. Its input compression point is still -14.2 dBm at the fast corner in the final `signoff run`, so the 15 dB cap is not needed for the compression row.

## 3. Stability with the drawn clamps

With stand-in clamps (an ideal level behind 5 ohm and the same MIMs), K at the fast corner was 1.18. The drawn clamps lowered it to about 1.05 near 55 GHz. A 1.27 kohm rppd across choke 1 lowers the interstage Q and brings K to 1.34, for 0.1 dB of gain at the slow corner.

## 4. mu at 0.1 GHz

mu was 1.0006 at 0.1 GHz, because below 1 GHz the output port sees only the stub, Cout and the choke, so |S22| is within 0.1 % of 1. A 2 kohm rppd from RFO to ground costs 0.03 dB in band and raises mu there to 1.007, where the input port now sets it. A shunt resistor at the input would raise it further, at a cost in noise figure.

## 5. Source temperature in .noise

A 50 ohm source with temp=16.85 gave a noise density of a 317 K resistor. ngspice's .noise runs a resistor with an instance temperature 27 C hotter than given. The source and the load are now noiseless, and the 290 K share enters as the 1 in F = 1 + N_added / (4 k 290 K 50 ohm). A 3 dB pad checked this way gives 3.086 dB at 27 C and 3.753 dB at 125 C, its exact noise figures.

## 6. Touchstone output

wrs2p wrote no file and printed "No Rbase vector given". It takes the reference impedance from a vector Rbase in the current plot, so the bench sets `let Rbase = 50` after each sp analysis.

## 7. Uneven compression samples

At the top of the power sweep the solver adds time points where the output clips, and wrdata wrote 738 rows for 8 periods against 513 at low power. An uneven grid weights the harmonic fit towards the clipped parts. `linearize` now puts every waveform back on 64 points a period before it is written.

## 8. Emitter coil in the bias

The Q = 15 resistor of the emitter coil (0.801 ohm, sized at 76.5 GHz) also sits in Q1's emitter in DC, and without a matching drop in the mirror Ic1 comes out 4.5 % low. Mirror 1 is given re=0.801 so that its reference sees the same drop. Mirror 2 is given ie=1.75m, its own reference current, so that its copy sinks 1/100 of Q2's current.

## 9. Operating point at every frequency

When an element's value contains hertz, ngspice solves the operating point again at every frequency point, starting from the last AC solution. The npn13G2 needs gmin stepping above about 100 C, and at the slow corner the sweep stopped at one of its 1850 points that did not converge from such a start, again when the deck was rerun. The bench sets `noopiter`, which goes straight to gmin stepping, and the sweep then completes in about 1.5 minutes at the typical corner and 4.5 minutes at the slow corner.

## 10. Operating point at every frequency on the extracted core

With the drawn core, the sparam bench ran for about 19 minutes at the typical corner and 5 s a frequency point at the slow corner, because the loss law's hertz made ngspice solve the operating point of about 400 extracted devices again at each of the 1850 points, each time by gmin stepping (counted in the run logs of `signoff sim signoff/yerdar.toml sparam --corner tt --samples 0`). Thirty mismatch samples and four corners of that would not fit CI. Fewer points and dropping noopiter did not help, because each point still started from a cold operating point. The match cell now writes no value with hertz. Each loss resistor takes its DC value at fdc (76.5 GHz in the sparam bench) and its AC value, through ngspice's `ac=`, at fq. The sparam bench writes the whole span once with the losses at 76.5 GHz, exact in the band, for S21, S11 and S22, and then 25 segments, each with its losses sized at the segment's first frequency, for K, mu and the peak. Within a segment Q rises from 15 by the segment's span, which is at most 10 % above 40 GHz and up to a factor of 2.25 below 4 GHz, so every Q is 15 or more and no loss flatters K or mu. The same run now takes 69 s on the extracted core at the typical corner. Against the hertz law on the same extracted core, S21 in the band moved from 12.94 to 12.90 dB, mu at 0.1 GHz stayed at 1.008, and K fell from 1.74 to 1.61 near 48 GHz, where the segment's Q is up to 16.4.

## 11. Re-centring the gain on the band

The first cut's S21 peaked at 57 to 59 GHz on the schematic and at 52 to 55 GHz on the extracted core, and on the extracted core at the fast corner K fell to 0.90 and mu to 0.94 near 48 GHz (`signoff sim signoff/yerdar.toml sparam --corner fast --samples 0`, segmented loss law). Choke 1 with the C1 node set the peak. Three attempts were recorded.

1. On the schematic core, choke 1 at 65 pH, Cis at 90 fF, 300 ohm across choke 1 and the input stub moved ahead of a 100 pH line put the peak at 72 to 75 GHz, but the input P1dB at the fast corner came to -16.99 dBm and the noise figure at the slow corner to 6.23 dB (scratch decks of the schematic cells). With the interstage tuned into the band, Q1's input resistance falls through its base-collector capacitance, so S11 needs a step-down match that costs noise figure.
2. On the extracted core, choke 1 at 60 pH, Cis at 96 fF, 327 ohm across choke 1, a 30 fF input stub ahead of a 120 pH line, and a new output line and stub (40 pH, 40 fF) put the peak at 73 to 77 GHz with K at least 2.98 (`signoff sim signoff/yerdar.toml sparam --corner C --samples 0`), but the input P1dB at the fast corner was -19.6 dBm (compression bench), with an output P1dB of -2.3 dBm. Whether the output network or the new interstage lowered the output compression point was not separated.
3. The output network of the first cut (15 pH line, 130 fF stub) was kept, and the load across choke 1 was swept. With 327 ohm and choke 1 at 60 pH the input P1dB at the fast corner on the schematic core was -18.36 dBm and the noise figure at the slow corner on the extracted core 6.49 dB. With choke 1 at 54 pH, 200 ohm gave -16.76 dBm and 6.83 dB, and 150 ohm gave -15.95 dBm and 6.99 dB. The output P1dB stayed near 0 dBm in all three. 200 ohm holds both rows. A 20 fF input stub instead of 30 fF then brought the noise figure at slow to 6.68 dB, for an S11 at fast of -11.5 dB. Each figure comes from `signoff sim signoff/yerdar_schematic.toml compression --corner fast --samples 0` and `signoff sim signoff/yerdar.toml BENCH --corner C --samples 0` in a copy of the tree with that variant.

The stub's move ahead of the line left tests/test_losslaw.py probing the stub through the line, and 13 of its cases failed on the first clean-clone CI run. The test now probes the stub at RFIN with RFI open and the line from RFI with RFIN grounded.

The third attempt is the design. Its figures at every corner are those of the README's results table. Its margins are thin on three rows (the input P1dB at fast, the noise figure at slow and S11 at fast), because raising the band gain at the slow corner, lowering the gain at the fast corner and the step-down input match pull against each other.

## 12. Noise shares

The noise bench writes the output noise density of every device at 76.5 GHz, and yerdar/noise_post.py adds up the sub-sources of each element and divides them by the total output noise. An HBT's element holds its ic, ib, rb, rbi, rbp, re and rc sources and the substrate resistor of the kit's npn13G2 cell. The source and load are noiseless, so the whole output noise is added noise, and the noise figure with one group made noiseless follows from its share s as F' = 1 + (F - 1)(1 - s). The devices add up to between 100.002 and 100.004 % of the total, because the VBIC model's own total for each HBT is 0.003 % above the sum of its printed sub-sources. The script fails when the sum is off by more than 0.1 %. On the extracted core the devices carry the extractor's numbers, and each is grouped by the named nets that it touches, or that the chain of resistor segments it belongs to touches at its ends. Every element's share is listed in noise_shares.txt in the run folder.

The shares were taken with the following commands, on the extracted core and, with `--schematic`, on the schematic core.

```
signoff sim signoff/yerdar.toml noise --corner tt --samples 0 --out build/noise_tt
signoff sim signoff/yerdar.toml noise --corner slow_fast_passives --samples 0 --out build/noise_sfp
signoff sim signoff/yerdar.toml noise --corner tt --samples 0 --schematic --out build/noise_tt_sch
signoff sim signoff/yerdar.toml noise --corner slow_fast_passives --samples 0 --schematic --out build/noise_sfp_sch
```

Their noise figures are 4.354 dB (extracted, tt), 6.954 dB (extracted, slow_fast_passives), 4.613 dB (schematic, tt) and 7.227 dB (schematic, slow_fast_passives). The schematic core misses the 7 dB limit at slow_fast_passives, where the row is judged on the extracted core. The table below gives each group's share of the added noise in percent and its cost, which is how far the noise figure falls in dB with that group made noiseless.

| group | elements | extracted tt | cost | extracted sfp | cost | schematic tt | cost | schematic sfp | cost |
|---|---|---|---|---|---|---|---|---|---|
| Q1 | Q1 | 56.55 | 1.925 | 51.13 | 2.278 | 57.42 | 2.046 | 51.02 | 2.318 |
| Q2 | Q2 | 22.54 | 0.669 | 32.16 | 1.288 | 22.92 | 0.706 | 32.70 | 1.338 |
| input | input stub, input line, emitter coil, Cin | 8.65 | 0.244 | 4.97 | 0.176 | 8.08 | 0.236 | 4.70 | 0.169 |
| base1 | Q1's base resistor | 2.45 | 0.068 | 1.52 | 0.053 | 2.18 | 0.062 | 1.38 | 0.049 |
| interstage | choke 1, interstage coil, Rload1, Cis | 8.11 | 0.229 | 7.69 | 0.275 | 7.43 | 0.216 | 7.13 | 0.259 |
| base2 | Q2's base resistor | 0.16 | 0.004 | 0.15 | 0.005 | 0.12 | 0.003 | 0.11 | 0.004 |
| output | choke 2, output line, output stub, Cout, Rret | 0.86 | 0.024 | 1.58 | 0.055 | 0.91 | 0.026 | 1.76 | 0.062 |
| clamps | both collector clamps | 0.68 | 0.019 | 0.80 | 0.028 | 0.95 | 0.027 | 1.21 | 0.043 |
| mirrors | mirror 1 and 2 without their base resistors | below 0.001 | 0.000 | below 0.001 | 0.000 | below 0.001 | 0.000 | below 0.001 | 0.000 |
| rest | decoupling MIM, enable inverter, floating-net resistors | below 0.001 | 0.000 | below 0.001 | 0.000 | below 0.001 | 0.000 | below 0.001 | 0.000 |

Q1 is over half of the added noise on both cores at both corners, and it alone costs 1.9 to 2.3 dB. With every other element noiseless the LNA would read 2.96 dB at tt on the extracted core (nf_alone_db of build/noise_tt), 0.67 dB above the 2.29 dB NFmin of Q1 alone (nfmin1_db of `signoff sim signoff/yerdar.toml device --corner tt --samples 0 --out build/device_tt`, grounded emitter at 1.15 V). That 0.67 dB is the source impedance's departure from Q1's optimum together with Q1's embedding, which these runs do not separate. Q2 is second, with 0.67 dB at tt and 1.29 dB at slow_fast_passives, where the first stage's gain is lowest. The passives ahead of Q1 (the input group and Q1's base resistor) cost 0.32 dB at tt and 0.23 dB at slow_fast_passives on the extracted core, and the interstage costs 0.23 and 0.28 dB.

The elements that cost most on the extracted core are listed in the following table, with their cost from the same formula.

| element | extracted tt share | cost | extracted sfp share | cost |
|---|---|---|---|---|
| Q1 (xq1) | 56.55 | 1.925 | 51.13 | 2.278 |
| Q2 (xq2) | 22.54 | 0.669 | 32.16 | 1.288 |
| input line loss (rinput) | 5.98 | 0.168 | 3.46 | 0.122 |
| Rload1 across choke 1 | 5.21 | 0.146 | 5.09 | 0.180 |
| choke 1 loss (rchoke1) | 2.67 | 0.074 | 2.39 | 0.084 |
| Q1's base resistor | 2.45 | 0.068 | 1.52 | 0.053 |
| input stub loss (rstub_in) | 1.92 | 0.053 | 1.11 | 0.039 |
| emitter coil loss (remitter) | 0.67 | 0.018 | 0.36 | 0.013 |

Within Q1 at tt on the extracted core, the collector shot noise (ic) is 23.5 % of the added noise and the three base resistances (rb, rbi and rbp) 24.4 %, with re at 5.7 % and ib at 2.1 %. At slow_fast_passives the base resistances fall to 16.5 % and ic rises to 25.6 %. Q2's base resistances give 12.4 % at tt and 14.7 % at slow_fast_passives, against 6.5 % and 12.0 % for its collector shot noise. These come from the sub-source lists of noise_shares.txt in build/noise_tt and build/noise_sfp.

The tables above are of the match of section 11, before Q2's emitter coil. The present design (section 14) gives the following shares on the extracted core, from the noise bench of `signoff run signoff/yerdar.toml` in a clean clone of commit c3e2319 (2026-12-23), with the noise figure at 3.70 dB at tt and 5.81 dB at slow_fast_passives.

| group | tt share | cost | slow_fast_passives share | cost |
|---|---|---|---|---|
| Q1 | 63.05 | 1.948 | 59.50 | 2.509 |
| Q2 | 17.61 | 0.462 | 25.43 | 0.902 |
| input | 11.89 | 0.307 | 7.49 | 0.247 |
| base1 | 1.21 | 0.030 | 0.82 | 0.026 |
| interstage | 3.55 | 0.089 | 3.23 | 0.105 |
| base2 | 0.31 | 0.008 | 0.27 | 0.009 |
| Q2's emitter coil | 0.15 | 0.004 | 0.13 | 0.004 |
| output | 1.37 | 0.034 | 2.12 | 0.069 |
| clamps | 0.86 | 0.021 | 1.01 | 0.032 |

Without the load across choke 1 the interstage's cost fell from 0.23 to 0.09 dB at tt, the larger Q1 and its 4 kohm base resistor lowered the LNA's noise figure with Q1's share rising as the others fell, and Q2's cost fell from 0.67 to 0.46 dB at tt and from 1.29 to 0.90 dB at slow_fast_passives, because the first stage now gains more before it.

The first noise run with Q2's emitter coil stopped in yerdar/noise_post.py on the element xlna.xmatch.remitter2, which fell in no group. The script refuses an element outside every group, so the coil's share could not be dropped from the sum without a message. A group for the coil (emitter2 in the script, Q2's emitter coil in the table) was added.

## 13. Compression on the schematic and extracted cores

At the fast corner the extracted core's output P1dB is 2.2 dB above the schematic core's at nearly the same gain. The compression bench now writes the collectors, bases and Q1's emitter and both collector currents at every power step, and yerdar/compression_post.py reports them at the step nearest the input P1dB against the smallest drive (-35 dBm). Each stage's voltage gain is the ratio of the fundamentals at its collector and base (C1 over B1, C2 over B2), and its drop is the fall of that ratio from the smallest drive. A collector current's swing is its fundamental over its mean. The figures come from the following commands. The extracted run took about 18 minutes and the schematic runs under a minute each.

```
signoff sim signoff/yerdar.toml compression --corner fast --samples 0 --out build/cmp_fast_ext
signoff sim signoff/yerdar_schematic.toml compression --corner fast --samples 0 --out build/cmp_fast_sch
signoff sim signoff/yerdar_schematic.toml compression --corner fast_slow_passives --samples 0 --out build/cmp_fsp_sch
```

The figures of the three runs are given in the following table.

| figure | schematic, fast | extracted, fast | schematic, fast_slow_passives |
|---|---|---|---|
| input P1dB (dBm) | -16.81 | -14.48 | -18.35 |
| output P1dB (dBm) | 0.07 | 2.26 | 0.42 |
| small-signal gain (dB) | 17.89 | 17.74 | 19.76 |
| stage 1 voltage gain, smallest drive (dB) | 10.39 | 11.85 | 11.46 |
| stage 2 voltage gain, smallest drive (dB) | 11.22 | 12.60 | 11.00 |
| step nearest the input P1dB (dBm) | -17.51 | -15.01 | -17.51 |
| gain drop at that step (dB) | 0.83 | 0.87 | 1.19 |
| stage 1 drop (dB) | 0.36 | 0.19 | 0.56 |
| stage 2 drop (dB) | 0.97 | 1.22 | 1.40 |
| Q1 Vce, mean at the smallest drive (V) | 1.284 | 1.284 | 1.271 |
| Q1 Vce, least at the step (V) | 1.073 | 1.041 | 1.047 |
| Q2 Vce, mean at the smallest drive (V) | 1.276 | 1.276 | 1.265 |
| Q2 Vce, least at the step (V) | 0.978 | 0.886 | 0.928 |
| B1 shift (mV) | -0.33 | -0.32 | -0.28 |
| B2 shift (mV) | -4.89 | -5.81 | -7.35 |
| Q1 mean collector current (mA), rise (%) | 4.90, +3.2 | 4.91, +3.2 | 4.86, +2.9 |
| Q2 mean collector current (mA), rise (%) | 12.71, +11.8 | 13.26, +16.3 | 13.07, +17.3 |
| Q1 current swing | 0.60 | 0.58 | 0.57 |
| Q2 current swing | 1.08 | 1.12 | 1.17 |

Q2 compresses first on both cores and at both corners. Its drop at the P1dB step is 2.5 to 6.4 times Q1's, and its collector current swing has reached 1.08 to 1.17 of its mean, so Q2's current is cut off over part of each period. Neither transistor comes near saturation at P1dB, because the least Vce is still 0.88 V or more on Q2 and 1.04 V or more on Q1, against about 1.28 V with no drive. Q1's least Vce falls to 0.27 to 0.42 V only at 0 dBm of drive (compression_14.dat of the same runs). As the drive rises, the base-emitter junction rectifies, so Q2's mean current rises by 12 to 17 % while B2 falls by 5 to 7 mV. Q1's mean current rises by about 3 % and B1 moves by less than 0.4 mV.

Both cores draw the same bias at the smallest drive (Q1 4.75 and 4.76 mA, Q2 11.37 and 11.40 mA, from the mean currents and their rise), so each stage has the same transconductance, and its voltage gain follows its load. On the extracted core stage 1 gains 1.46 dB more and stage 2 1.38 dB more, while the passive parts (the input step-up to B1, the Cis divider and the output network together, which is the small-signal gain less 6.02 dB and both stage gains) give 3.0 dB less. Q2 therefore works into a load 1.17 times higher on the extracted core. Since Q2 compresses when its current swing meets its bias, the higher load gives more output power at the same current, which is about 1.4 dB of the 2.2 dB. Stage 1 adds less of the drop on the extracted core (0.19 against 0.36 dB), because B1 receives a smaller share of the input (Q1's current swing is 0.58 of its mean at a 2.5 dB stronger input, against 0.60).

The extracted netlist of `make pex` holds 20.2 fF of wiring from C2 to ground, 13.1 fF from B2, 9.1 fF from B1 and 5.4 fF from C1, smaller couplings between the RF nodes (1.2 fF from B1 to E1, 1.4 fF from C1 to E1 and 0.3 fF from B2 to C2 among them), and 124 fF and 188 fF from VC1 and VC2 to ground and VDD. These were added as capacitors between the same nodes to a copy of the compression bench and run with `signoff sim` on a copy of signoff/yerdar_schematic.toml at fast on the schematic core. The results are given in the following table.

| capacitance added to the schematic core | output P1dB (dBm) | input P1dB (dBm) | gain (dB) | stage 1 gain (dB) | stage 2 gain (dB) |
|---|---|---|---|---|---|
| none (build/cmp_fast_sch) | 0.07 | -16.81 | 17.89 | 10.39 | 11.22 |
| C2 to ground | 0.72 | -16.20 | 17.92 | 10.12 | 11.72 |
| B1, C1, B2 and C2 to ground | 1.05 | -15.39 | 17.44 | 11.33 | 11.72 |
| every capacitance among the RF nodes and ground | 1.36 | -14.76 | 17.12 | 11.60 | 11.93 |
| the same and VC1 and VC2 to ground and VDD | 1.81 | -14.69 | 17.49 | 11.76 | 12.30 |
| extracted core (build/cmp_fast_ext) | 2.26 | -14.48 | 17.74 | 11.85 | 12.60 |

The capacitance at C2 alone raises Q2's gain by 0.5 dB and the output P1dB by 0.65 dB, which fits a collector node that choke 2 now tunes nearer resonance, so Q2's load rises. The capacitance of the RF nodes and the collector feeds together accounts for 1.7 of the 2.2 dB, and the smaller capacitances to the bias and clamp nets, not added here, leave the other 0.45 dB. The specification states the input compression row on the schematic core, which has none of this capacitance, so at fast its input P1dB is 2.3 dB below the drawn core's.

## 14. Gain held over the corners and crossings

The fifth corners (slow_fast_passives on the extracted core, fast_slow_passives on the schematic core) showed a gain that followed the devices' raw values. With the match of section 11 the schematic core's S21 ran from 9.20 dB at slow_fast_passives to 19.80 dB at fast_slow_passives, where the input P1dB was -18.35 dBm against the specification's -17 dBm. The figures of this section come from scratch decks that wrap the cells with each corner's model sections (one .sp run from 60 to 90 GHz and one .noise run at 76.5 GHz, losses sized at 76.5 GHz), and a copy of the compression bench for the input P1dB, none of them committed.

Each part of the spread was taken by moving one model section at a time on the schematic core. The results are given in the following table, as the least S21 from 76 to 77 GHz.

| change from the corner on the left | S21 before (dB) | S21 after (dB) |
|---|---|---|
| tt, HBTs to bcs | 14.94 | 17.89 |
| tt, HBTs to wcs | 14.94 | 12.14 |
| tt, to -40 C with the bias at ptat 0.7768 | 14.94 | 15.94 |
| tt, to 125 C with the bias at ptat 1.3265 | 14.94 | 13.28 |
| fast, MIMs to wcs | 17.77 | 19.32 |
| fast, resistors to wcs | 17.77 | 18.21 |
| fast, Cis alone held at its typical value, MIMs to wcs | 18.40 | 18.88 |

The HBT corner alone moves the gain by about 3 dB either way and temperature by 1 to 1.7 dB. Between fast and fast_slow_passives the MIMs give 1.55 dB, 1.1 dB of it through Cis, whose 96 fF tuned the interstage, and the resistors 0.44 dB, almost all through the 200 ohm rppd across choke 1, which loads the interstage less at wcs.

Three attempts were recorded.

1. The 200 ohm rppd across choke 1 was drawn as rsil instead, whose temperature coefficient (+3100 ppm/K against +170 ppm/K) loads the interstage more at -40 C and less at 125 C. S21 at fast_slow_passives fell only from 19.80 to 19.35 dB, and the noise figure at slow_fast_passives stayed at 7.09 dB on the schematic core. A 150 ohm rsil brought 18.49 dB at the cost of 7.25 dB.
2. The load across choke 1 was removed, which gives back its 5 % of the added noise but raises the gain by 2.5 dB, and Q2 was degenerated instead. An emitter coil of 9 pH gave 17.36 dB at fast_slow_passives and 9.06 dB at slow_fast_passives with the noise figure unchanged at 6.71 dB there, because the second stage's gain no longer sets the first stage's noise share. A 4 ohm emitter resistor gave a similar gain but 0.24 dB more noise. In the six-emitter design a 3 ohm emitter resistor, whose 42 mV drop mirror 2 cannot copy through Rx, took the output P1dB at fast_slow_passives to -2.7 dBm, against +1.8 dBm with a 9.1 pH coil.
3. Q1 was enlarged at the same 6 mA, to lower its current density towards its noise optimum. Five emitters lowered the noise figure by 0.32 dB at tt and 0.37 dB at slow_fast_passives, six by 0.13 to 0.15 dB more, and seven or eight gave nothing further while S21 fell. A 4 kohm base resistor for Q1 instead of 2 kohm gave 0.1 dB more. Q1's NFmin at tt is now 2.08 dB (nfmin1_db of `signoff sim signoff/yerdar.toml device --corner tt --samples 0 --schematic`), against 2.29 dB with four emitters.

The design combines the last two: Q2's emitter leaves the core at the new port E2 and returns through a 7.7 pH coil in the match cell, Q1 has six emitters at 1 mA each with a 4 kohm base resistor, and nothing loads choke 1. Q2's degeneration leaves the output P1dB at its bias-limited level while lowering the gain, so the input P1dB rises with it. The match was then sized again by a scratch search over its nine elements on the extracted core, aiming at S21 of at least 9.8 dB, S11 and S22 below -12.5 and -11.5 dB, the peak from 72.5 to 82 GHz, the noise figure at most 3.62 dB at tt and 5.75 dB at slow and slow_fast_passives, and the schematic core's gain at fast_slow_passives at most 17.8 dB. The point kept misses two of those aims slightly (S21 9.58 dB at slow_fast_passives, and the peak at 72.0 GHz at slow), and the noise figure at tt came out at 3.70 dB. The scratch decks gave the following figures for the extracted core as drawn now.

| corner | S21 least (dB) | S11 largest (dB) | S22 largest (dB) | S21 peak (GHz) | NF (dB) |
|---|---|---|---|---|---|
| tt | 13.59 | -15.47 | -16.28 | 73.5 | 3.70 |
| slow | 9.68 | -18.55 | -16.64 | 72.0 | 5.73 |
| cold | 12.38 | -15.75 | -18.42 | 72.5 | 3.47 |
| fast | 16.51 | -12.63 | -14.84 | 75.0 | 2.45 |
| slow_fast_passives | 9.58 | -16.24 | -12.71 | 74.5 | 5.81 |
| fast_slow_passives | 16.79 | -15.29 | -19.27 | 72.5 | 2.39 |

The in-band S21 now spans 6.9 dB over the five corners of the extracted configuration, against 8.2 dB before, and 7.2 dB with fast_slow_passives, against 9.1 dB. The aim of 6 dB is not reached, because Q1's gain still follows its fT, which only feedback around the first stage would take out, at a cost in noise. On the schematic core at fast_slow_passives the input P1dB is -15.18 dBm with 17.02 dB of gain and an output P1dB of +0.83 dBm (`signoff sim signoff/yerdar_schematic.toml compression --corner fast_slow_passives --samples 0`).

Note that the extraction gives capacitance only. Q2's emitter strap from the transistor to the E2 pin (Metal3 to Metal5, 9.8 um wide and 12.8 um long) is about 3.8 pH by a flat-strip estimate, and Q1's E1 strap and the collector straps carry inductance of their own. The lumped coils of the match cell stand for each whole path, so a drawn match that replaces them must count the core's straps in its coils.
