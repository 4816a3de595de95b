# Behavioural model

## 1. Equations

model/yerdar_lna.va holds the whole LNA in one module with the pins of yerdar_lna (RFIN, RFOUT, VDD, VSS, IB1, IB2, EN). It contains the match cell's elements with the same loss law (series resistance wL/Q in each coil and line, R = Q/wC across each stub, Q = 15, sized at the parameter fq and capped at 76.5 GHz) and two stage blocks between them. Every RF node sits at 0 V, since the model holds no DC operating point.

Each stage block is the measured Y-matrix at f0 = 76.5 GHz over the pins that the match cell meets, stage 1 over (RFI, E1, C1, VC1) and stage 2 over (I2, E2, C2, VC2, RFO). It is written as I = G V + C dV/dt with G = Re Y and C = Im Y / (2 pi f0). The transconductance is taken out of that matrix as the part of Y(out, in) that Y(in, out) lacks, and is written as a current source from C1 to E1 (stage 1) or from C2 to E2 (stage 2) of

    i = gm0 x,   taum dx/dt + x = vsat tanh(v / vsat)

where v is V(RFI, E1) or V(I2, E2). The pole makes gm0 / (1 + j w taum) equal to the removed transconductance at f0, and vsat sets the stage's compression. The remainder of each matrix is nearly reciprocal. Its diagonal real parts are positive in the schematic runs of section 3, and the extracted core of the circuit before Q2's emitter coil showed -1.8 mS at C1.

The bias pins carry the block runs' currents. VDD draws idd_on with EN above half of VDD and idd_off below it, and IB1 and IB2 are resistors that take the reference currents at the mirrors' input voltages. EN also scales both transconductances, so the model has no gain with EN low.

## 2. Parameters

The model bench (`python3 -m yerdar.model_bench`, bench model of signoff/yerdar.toml) takes every parameter from runs at the corner, on the cells that signoff hands it. These are the extracted core (the schematic core under `--schematic`) and the match cell's SPICE. The bench refuses a card that leaves a parameter of the module at its default or sets one that the module does not declare, so the module's element values are placeholders.

| parameter | source |
|---|---|
| match elements | the `.param` lines of yerdar_match in the netlist |
| stage Y-matrices | benches/model_blocks.sp: the core biased as in the LNA, its nine RF pins each behind 1 F to a source, one driven at a time by AC at 76.5 GHz |
| vsat | benches/model_compression.sp: each stage from 50 ohm into 50 ohm, a tone rising 50 dB over 64 periods, the input peak at 1 dB of gain compression divided by 0.7127 (the peak, in units of vsat, at which tanh's fundamental is 1 dB down) |
| idd_on, idd_off, r_ib1, r_ib2 | the operating point of benches/model_blocks.sp with EN high and low |

The coils' DC resistances at 76.5 GHz feed the collectors and both emitters through 1 H chokes in the block runs, so each stage runs at the current that it has in the LNA. The bench then compiles the model with OpenVAF, runs it and the transistor LNA (benches/model_sp.sp, benches/model_lna.sp) by .sp at 76.5 GHz, and prints s21_model_db, s21_lna_db and s21_error_db. `make model CORNER=...` runs this bench through `signoff sim` and keeps the card and the OSDI file in build/model/CORNER.

The block runs take about 15 s (Y-matrices) and 95 s (compression) at tt on the extracted core, and the whole bench about 2.5 minutes. On the schematic core the bench's own decks take about 7 s at tt.

## 3. Agreement

Before Q2's emitter coil was added, the model met the transistor LNA's S21 at 76.5 GHz within 0.013 dB at every corner on the extracted core (`signoff sim signoff/yerdar.toml model` at each corner, 2026-12-23), because the Y-matrices are exact at that frequency and the largest admittance between one stage's pins and the other's in the core is about 40 uS (VC1 to VC2 at fast). S11 agrees within 0.11 dB. The model is fitted at one frequency, so away from 76.5 GHz its stages follow G + jwC and one pole, and its figures at 71 and 82 GHz in the sweeps are estimates.

Q2's emitter leaves the core through E2 and returns to VSS through the match cell's coil l_emitter2, as Q1's does through E1 and l_emitter. The block runs take stage 2 over five pins, with E2 fed to ground in DC through the coil's loss resistance at 76.5 GHz (r_emitter2) and shorted through 10 pF in the compression run, as E1 is. The model holds the coil as a branch from e2 to VSS with its Q = 15 loss, and drives stage 2 by V(I2, E2), so the coil degenerates the model's second stage as it does Q2. The core has not been drawn again with E2, so the figures in the following table come from the schematic core, by `signoff sim signoff/yerdar.toml model --corner NAME --samples 0 --schematic --out build/model_NAME` at commit 19496bb. Cold and fast_slow_passives were not run.

| corner | s21_model_db | s21_lna_db | s21_error_db |
|---|---|---|---|
| tt | 14.2443 | 14.2451 | 0.0008 |
| slow | 10.2473 | 10.2446 | 0.0027 |
| fast | 17.0716 | 17.0698 | 0.0018 |
| slow_fast_passives | 9.7519 | 9.7574 | 0.0055 |

The compression is a memoryless tanh on each stage's drive. It leaves out the input's own nonlinearity, the stage's output swing at other loads and any shift of the bias under drive, so the model's input P1dB is an estimate as well. At fast it gives -16.4 dBm against -14.48 dBm on the extracted core and -16.81 dBm on the schematic core (compression bench).

The long sweeps (`make sweeps`) are recorded in doc/sweeps/model_sweeps.md. At 76.5 GHz the model's input P1dB runs from -16.4 dBm (fast) to -8.1 dBm (slow) and its input IP3 from -7.4 to 1.1 dBm. At 71 GHz and fast its input P1dB is -17.65 dBm, below the -17 dBm that the specification holds at 76.5 GHz only, because the gain there is still 17.6 dB.

## 4. Failures met while building it

1. The first compression run of the blocks used 1 F couplings and shorts, as the AC run does. Stage 1 then showed -6.2 dB of gain in transient against 7.0 dB in AC at the same operating point. ngspice's tolerance on a node's voltage, across 1 F in a 0.2 ps step, is amperes of error current. The transient deck now uses 10 pF (0.2 ohm at 76.5 GHz) and feeds RFI and I2 straight from the 50 ohm sources, and the two gains agree within 0.01 dB.
2. The first model wrote the transconductance as gm + C d/dt. Its reactive part is a negative transcapacitance of about -40 fF, which grows without bound with frequency, and the model rang near 650 GHz in transient. The tone sweep read -0.5 dB of gain at fast where AC gave 17.8 dB. The one-pole lag above replaced it, and the transient gain is now 17.78 dB.
3. ngspice writes a vector into a command with six digits, so a time step passed as `$&step` is not exactly a 64th of the period and a two-period window of the linearized grid ends one sample short. The fit's windows now take one sample beyond their span.
4. The first model run at three corners compiled the model after its source had changed under it and gave -33 dB. The runs were made again from one source.

## 5. The model fault

The planted fault gives mirror 2's reference four times its emitters, in the schematic and the layout alike (tests/faults/model_mirror_emitters.patch). It is not caught by the model's own S21 row. With Q2's emitter coil in place, Q2's collector current falls only to 42 % at tt, 59 % at slow, 40 % at cold, 29 % at fast and 56 % at slow_fast_passives, because the drop of Q2's base current across its 2 kohm base resistor falls with the current and gives back most of the reference's smaller Vbe. The model's S21 follows the transistors' within 0.02 dB and falls to 12.78, 9.60, 11.43, 14.77 and 9.36 dB, so it stays above 8 dB at every corner (the fault check of `signoff run signoff/yerdar.toml` in a clean clone of commit c3e2319, 2026-12-23). The fault stands as a listed miss in signoff/pending. The same slip takes S11 at fast to -9.28 dB on the transistors, which fails s11, and a second fault entry with the same patch checks that.
