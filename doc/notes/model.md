<!--
==============================================================================
model.md  Behavioural model of the LNA and its agreement
==============================================================================
-->

# Behavioural model

## 1. Equations

model/yerdar_lna.va holds the whole LNA in one module with the pins of yerdar_lna (RFIN, RFOUT, VDD, VSS, IB1, IB2, EN). It contains the match cell's elements with the same loss law (series resistance wL/Q in each coil and line, R = Q/wC across each stub, Q = 15, sized at the parameter fq and capped at 76.5 GHz) and two stage blocks between them. Every RF node sits at 0 V, since the model holds no DC operating point.

Each stage block is the measured Y-matrix over the pins that the match cell meets, stage 1 over (RFI, E1, C1, VC1) and stage 2 over (I2, E2, C2, VC2, RFO). The transconductance is taken out of the matrix as the part of Y(out, in) that Y(in, out) lacks. Every entry of the remainder follows one law,

    y(f) = g + j (f / f0) b + a / (1 + j 2 pi f taum)

with f0 = 76.5 GHz, and in the time domain each pin current is

    I = G V + (B / (2 pi f0)) dV/dt + A W,   taum dW/dt + W = V

where W holds the stage's pin voltages lagged by its pole. The transconductance is a current source from C1 to E1 (stage 1) or from C2 to E2 (stage 2) of

    i = gm0 x,   taum dx/dt + x = vsat tanh(v / vsat)

where v is V(RFI, E1) or V(I2, E2). The pole makes gm0 / (1 + j w taum) equal to the removed transconductance at f0, and vsat sets the stage's compression. The lag of the remainder uses the same pole, because both come mostly from the base resistance charging the junctions. G + jwC alone holds no entry whose real part moves with frequency, which is what limited the earlier model to 76.5 GHz (section 5).

The bias pins carry the block runs' currents. VDD draws idd_on with EN above half of VDD and idd_off below it, and IB1 and IB2 are resistors that take the reference currents at the mirrors' input voltages. EN also scales both transconductances, so the model has no gain with EN low.

## 2. Parameters

The model bench (`python3 -m yerdar.model_bench`, bench model of signoff/yerdar.toml) takes every parameter from runs at the corner, on the cells that signoff hands it. These are the extracted core (the schematic core under `--schematic`) and the match cell's SPICE. The bench refuses a card that leaves a parameter of the module at its default or sets one that the module does not declare, so the module's element values are placeholders. The sources of the parameters are listed in the following table.

| parameter | source |
|---|---|
| match elements | the `.param` lines of yerdar_match in the netlist |
| g, b, a of every entry | benches/model_blocks.sp: the core biased as in the LNA, its nine RF pins each behind 1 F to a source, one driven at a time by AC at 71, 76.5 and 82 GHz, fitted by least squares at the three frequencies |
| gm0, taum | the same runs at 76.5 GHz, met exactly |
| vsat | benches/model_compression.sp: the LNA on transistors driven at 76.5 GHz from 50 ohm, each stage's drive peak at 1 dB of its own gain compression, divided by 0.7127 (the peak, in units of vsat, at which tanh's fundamental is 1 dB down) |
| idd_on, idd_off, r_ib1, r_ib2 | the operating point of benches/model_blocks.sp with EN high and low |

The coils' DC resistances at 76.5 GHz feed the collectors and both emitters through 1 H chokes in the AC runs, so each stage runs at the current that it has in the LNA.

Each stage's compression is measured inside the LNA, where its source and load are the match cell's networks and the other stage. The compression run drives the LNA at -35 dBm (the small-signal reference) and from -19 to +5 dBm in 4 dB steps. Each step starts from the operating point and settles for 400 ps, as in the compression bench, and the fit reads eight periods on the 64-point grid. A stage's gain is the ratio of the fundamentals at its collector and its drive (C1 over RFI less E1, C2 over I2 less E2), and its 1 dB point lies between two steps, on a power law of the drop against the drive peak. That law meets tanh within 0.3 % of the peak on 3 dB steps, where a straight line is 2.4 % off. The steps up to -3 dBm run in one deck, and each stronger step runs alone only while a stage is not yet 1 dB down, because the strongest steps take three times as long as the weakest.

The bench then compiles the model with OpenVAF and compares it with the transistor LNA, the core inside the match cell as signoff hands it. Both run by .sp from 71 to 82 GHz in 0.5 GHz steps with the losses sized at 76.5 GHz (benches/model_lna.sp, benches/model_sp.sp). The model's input P1dB comes from the long tone sweep of benches/model_tone.sp at 76.5 GHz on the model (-40 to +5 dBm in 1 dB steps). benches/model_check.sp then runs the transistor LNA at -35 dBm and at that power, with the start-up, grid and harmonic fit of the compression bench, and the difference of the two gains is compression_at_model_p1db_db. The bench prints the figures listed in the following table.

| figure | meaning | row of signoff/yerdar.toml |
|---|---|---|
| s21_model_db, s21_lna_db | S21 of the model and of the transistors at 76.5 GHz | model_gain: at least 8 dB |
| s21_error_db | magnitude of their difference at 76.5 GHz | model_s21: at most 1 dB |
| s21_band_error_db | largest magnitude of their difference from 71 to 82 GHz | model_band: at most 1 dB |
| ip1db_model_dbm | the model's input P1dB at 76.5 GHz | |
| compression_at_model_p1db_db | the transistors' gain compression from -35 dBm to the model's input P1dB | model_compression: 0.7 to 1.25 dB |
| vsat1_v, vsat2_v, peak1_v, peak2_v | each stage's fitted vsat and its drive peak at 1 dB | |

Every transient deck of the bench uses KLU (`.option klu`) and 1e12 ohm from every node to ground, and the .sp and AC decks keep the default solver. `make model CORNER=...` runs this bench through `signoff sim` and keeps the card and the OSDI file in build/model/CORNER, also when a row is missed.

## 3. Agreement

The figures in the following tables come from `make sweeps` at commit 289f3f0, which runs `signoff sim signoff/yerdar.toml model --corner NAME --samples 0 --out build/model/run.NAME` on the extracted core at each corner in turn. The transistors' input P1dB is that of the compression bench in the results table of the README (Yerdar 76 to 77 GHz low-noise amplifier, section 2), from the clean-clone runs of commit c3e2319, whose cells and layout are those of this commit. The agreement at each corner is listed in the following table.

| corner | s21_error_db | s21_band_error_db | model P1dB (dBm) | transistors' P1dB (dBm) | compression_at_model_p1db_db | bench time (min) |
|---|---|---|---|---|---|---|
| tt | 0.0020 | 0.0049 | -9.60 | -9.62 | 0.958 | 4.0 |
| slow | 0.0037 | 0.0077 | -6.12 | -7.27 | 1.303 | 5.4 |
| cold | 0.0062 | 0.0166 | -9.88 | -9.99 | 1.023 | 5.1 |
| fast | 0.0009 | 0.0061 | -13.02 | -12.40 | 0.866 | 4.1 |
| slow_fast_passives | 0.0021 | 0.0133 | -6.24 | -7.24 | 1.261 | 4.7 |

These runs were made before the followers were drawn as ten wide fingers. On the present core, in `.ci/run` in a clean clone of commit dfcbf73, s21_error_db is at most 0.0050 dB, s21_band_error_db at most 0.0116 dB, and compression_at_model_p1db_db 0.952 (tt), 1.284 (slow), 1.025 (cold), 0.868 (fast) and 1.240 dB (slow_fast_passives), so the row is now missed at slow only. The bench took 93 to 110 s a corner there, with gmin stepping first in its operating points. In the runs of the table, the band error stays below 0.02 dB at every corner, against 0.33 dB at tt for the model fitted at 76.5 GHz alone (a scratch comparison of that model's card from `signoff sim signoff/yerdar.toml model --corner tt --samples 0` at commit b1ff7ff with the transistors from 71 to 82 GHz). S11 agrees within 0.07 dB at 76.5 GHz. The model's input P1dB lies within 0.11 dB of the transistors' at tt and cold and 0.62 dB below it at fast, where the 50 ohm fit of the earlier model was 1.8 dB below. At slow and slow_fast_passives it lies 1.15 and 1.00 dB above, and model_compression is missed there by 0.053 and 0.011 dB (section 4). The bench times include the extraction and were taken while other runs shared the machine. The steps of the stage compression run take 19 to 45 s each, the strongest the longest. The stage fit at each corner is listed in the following table.

| corner | peak1_v | vsat1_v | peak2_v | vsat2_v | taum of stage 1 (ps) | taum of stage 2 (ps) |
|---|---|---|---|---|---|---|
| tt | 0.1640 | 0.2302 | 0.2379 | 0.3338 | 0.737 | 0.597 |
| slow | 0.2222 | 0.3117 | 0.2675 | 0.3753 | 1.081 | 0.856 |
| cold | 0.1776 | 0.2492 | 0.2150 | 0.3017 | 0.788 | 0.641 |
| fast | 0.1294 | 0.1815 | 0.1959 | 0.2749 | 0.514 | 0.426 |
| slow_fast_passives | 0.2026 | 0.2843 | 0.3040 | 0.4265 | 1.056 | 0.801 |

The long sweeps (`make sweeps`) are recorded in doc/sweeps/model_sweeps.md. At 76.5 GHz the model's input P1dB runs from -13.02 dBm (fast) to -6.12 dBm (slow) and its input IP3 from -3.54 to 3.33 dBm, against -14.20 to -6.78 dBm and -4.7 to 2.6 dBm with the 50 ohm fit. At 71 GHz and fast its input P1dB is -14.74 dBm. The figures at 71 and 82 GHz now rest on the fitted law, which holds within 0.02 dB of S21 over 71 to 82 GHz at every corner, and on the tanh fitted at 76.5 GHz.

## 4. Compression inside the LNA

Inside the LNA Q2 compresses first at every corner, and its gain falls more sharply past its 1 dB point than tanh does (1.83 dB against 1.57 dB at about 1.3 times the 1 dB drive at slow). Stage 1 does not compress by itself until the LNA is 5 to 7 dB down. While Q2 compresses, stage 1's gain from its drive to C1 rises by 0.5 to 0.8 dB at tt and fast, and falls by 0.25 to 0.3 dB at slow before rising again. The bench's own steps show the same fall at slow_fast_passives (0.28 dB at the step where Q2 is 1 dB down). Both follow Q2's input, whose load on the interstage changes under drive, and Q1's mean current, which rises by about 3 % through the junction's rectification. The model's stage 2 input is linear, and its stage 1 moves by less than 0.2 dB there. These figures come from scratch runs of the stage compression deck at 2.5 dB steps on the extracted core at tt, slow and fast (cells and layout as at this commit) and of the same steps on the model.

At tt, cold and fast the sharper Q2 and the rising stage 1 nearly cancel, and the model's P1dB lies within 0.62 dB of the transistors'. At slow and slow_fast_passives both add, and the model's P1dB lies 1.15 and 1.00 dB above, so model_compression reads 1.303 and 1.261 dB against its 1.25 dB limit. Two other fits were tried on the same steps at tt, slow and fast, and neither moved slow by more than 0.1 dB. These were tanh fitted by least squares over every step up to its 1 dB point, and tanh with a cubic term, vsat tanh(v / vsat) (1 + c tanh^2(v / vsat)), fitted to the same steps per stage. A model that follows slow needs Q2's input admittance to depend on its drive, which the model has not. The row stands in signoff/pending.

## 5. Failures met while building it

1. The first compression run of the blocks used 1 F couplings and shorts, as the AC run does. Stage 1 then showed -6.2 dB of gain in transient against 7.0 dB in AC at the same operating point. ngspice's tolerance on a node's voltage, across 1 F in a 0.2 ps step, is amperes of error current. The compression run used 10 pF instead, and now drives the LNA itself, which holds no fixture.
2. The first model wrote the transconductance as gm + C d/dt. Its reactive part is a negative transcapacitance of about -40 fF, which grows without bound with frequency, and the model rang near 650 GHz in transient. The tone sweep read -0.5 dB of gain at fast where AC gave 17.8 dB. The one-pole lag of section 1 replaced it.
3. ngspice writes a vector into a command with six digits, so a time step passed as `$&step` is not exactly a 64th of the period and a two-period window of the linearized grid ends one sample short. The fit's windows took one sample beyond their span. The present fits read whole runs and do not meet it.
4. The first model run at three corners compiled the model after its source had changed under it and gave -33 dB. The runs were made again from one source.
5. Each stage's compression was fitted between 50 ohm ports, and the model's input P1dB at fast lay 1.8 dB below the transistors'. Inside the LNA, Q2's 1 dB drive peak at fast is 0.196 V against 0.173 V between 50 ohm ports, because its collector sees choke 2 and the output match, whose load is higher. The stages are now fitted inside the LNA (section 2).
6. G and C fitted by least squares over 71 to 82 GHz, instead of at 76.5 GHz, left the band error at 0.34 dB at tt in a scratch evaluation on the block runs, because G + jwC has no real part that moves with frequency. The lag term A W brought it to 0.017 dB in the same evaluation.
7. ngspice's `compose` read a list of negative powers (-35 -19 ...) as one difference and gave a scalar, so the stage compression deck stopped after three steps. Every negative value is now in parentheses.
8. With all eight steps in one deck, the strongest steps took 45 to 60 s each on the extracted core at fast against 19 s for the weakest, and the bench took 6.0 minutes. The bench now runs the strongest steps only while a stage is not yet 1 dB down, and took 4.3 minutes at fast.
9. At slow_fast_passives KLU's operating point gave every node NaN, and every step of the stage compression deck failed at its first time point. 1e12 ohm from every node to ground (`.option rshunt=1e12`) cleared it. The gains of the smallest step then agreed with the default solver's, without the shunt, within 1e-6 dB.
10. The model fitted inside the LNA misses model_compression at slow and slow_fast_passives (section 4). It is not fixed.

The block runs' Y-matrices are read through 1 F, and their imaginary parts come in steps of about 6e-5 S, the resolution of a current through 1 F at these frequencies. That limits s21_error_db to about 0.01 dB and is left as it is.

## 6. The model fault

The planted fault gives mirror 2's reference four times its emitters, in the schematic and the layout alike (tests/faults/model_mirror_emitters.patch). It is not caught by the model's own S21 row. With Q2's emitter coil in place, Q2's collector current falls only to 42 % at tt, 59 % at slow, 40 % at cold, 29 % at fast and 56 % at slow_fast_passives, because the drop of Q2's base current across its 2 kohm base resistor falls with the current and gives back most of the reference's smaller Vbe. The model's S21 follows the transistors' within 0.02 dB and falls to 12.54, 9.45, 11.22, 14.39 and 9.07 dB, so it stays above 8 dB at every corner (the fault check of `signoff run signoff/yerdar.toml` by `.ci/run` in a clean clone of commit dfcbf73, 2026-12-23). The fault stands as a listed miss in signoff/pending. The same slip takes S11 at fast to -9.28 dB on the transistors, which fails s11 (-9.16 dB in the same run), and a second fault entry with the same patch checks that.

A second fault types Q2's emitter coil in the match cell as 77 pH instead of 7.7 pH (tests/faults/model_emitter_coil.patch). The model reads the coil from the match cell as it reads every element, so its second stage is degenerated as hard as Q2 is, and its S21 falls below 8 dB. It fails model_gain at every corner, from 2.0 to 5.7 dB (fault check of the same run). With that coil stage 2 is only 0.96 dB down at 5 dBm at slow_fast_passives, so the stage compression run now goes on to 9 and 13 dBm while a stage is not yet 1 dB down. Two slips in the core were tried first at slow_fast_passives, where the gain is least, with `signoff sim signoff/yerdar.toml model --corner slow_fast_passives --samples 0` on a patched copy. Cis typed 6 um wide instead of 9 um (81 fF) left the model's S21 at 9.23 dB, because the wiring capacitance at B2 takes up part of the change, and Cis typed 6 um square is shorter than its place in the floor plan, so the layout script refuses it. The divider ratio typed 0.255 instead of 0.355 took it to 7.88 dB, which would be caught by 0.12 dB only.
