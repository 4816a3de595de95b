# Yerdar 76 to 77 GHz low-noise amplifier

Yerdar is a single-ended low-noise amplifier for the receive channel of an automotive radar chip, on IHP SG13G2. It takes the antenna's signal at RFIN and drives a 50 ohm mixer input at RFOUT. Two common-emitter npn13G2 stages give the gain. Q1's emitter returns to ground through a small coil so that one source impedance serves both noise and S11, and Q2's emitter through another, which degenerates the second stage so that the gain depends less on the HBTs' fT over the corners. Each base is biased by an HBT current mirror through a series rppd resistor. Each collector is fed through a choke from a collector clamp, in which a divider and a diode-connected replica drive an sg13_hv NMOS source follower. The clamp holds every HBT's collector-emitter voltage below 1.4 V while the IP runs from the chip's 3.0 to 3.6 V rail, and the replica's feed is a copy of the mirror's reference current, so a stage without bias leaves its collector low. With EN low, a PMOS switch opens each clamp's divider at its top and each IB pin is opened on die, so the IP draws well under a microampere from VDD, IB1 and IB2 together and wakes within 0.26 us. Lines and coils are lumped models with a Q of 15. There is no logic in Yerdar, because bias and enable are static pins, so no logic bench, flow or logic fault applies.

## 1. Block diagram

```
                VDD                                        VDD
                 |                                          |
    FEED1-->[clamp 1]--VC1                  FEED2-->[clamp 2]--VC2
                          |                                          |
                        choke 1                                   choke 2
                          |                                          |
RFIN--[line, stub]--Cin--B1--Q1--C1--[interstage coil]--Cis--B2--Q2--C2--Cout--[line, stub]--RFOUT
                      |      |                            |      |
                     Rb1    E1--Le1--VSS                 Rb2    E2--Le2--VSS
                      |                                   |
                 [mirror 1]--IB1                     [mirror 2]--IB2
                      |                                   |
                    FEED1                               FEED2
```

## 2. Results

The figures below are from `signoff run` of the three configurations on 2026-12-24, by `.ci/run` in a clean clone of commit e6a45c9 with an empty HOME, which ended with rc 0 in 24 minutes on 8 cores. The commits after it change the datasheet generator, documents and the pending list, and add a substrate tie beside each clamp's feed-loss detector (section 2.1). `.ci/run` in a clean clone of commit 647887c, which holds that tie, with an empty HOME, ended with rc 0 in 27 minutes with the same three verdicts, and each row's worst figure over its corners in the reports of signoff/yerdar.toml and signoff/yerdar_schematic.toml from that run equals the table's at the precision printed; the figures at the other corners were not compared. Every row of signoff/yerdar.toml simulates the extracted core (drawn by layout/yerdar_core.py, extracted by signoff with its wiring capacitance) inside the lumped match cell, and the input compression rows are also judged on the schematic core in signoff/yerdar_schematic.toml, as the specification states them. signoff labels the extracted rows "met on the schematic" because the match cell, lumped by design, has no layout. Its notes name the match, mirror and clamp as the only cells simulated from SPICE (the mirror and clamp for the clamp-alone zout bench). The four model rows come from the model bench, which builds the Verilog-A model from that corner's block runs on the extracted core and compares it with the transistor LNA. Each row is judged at every corner of its configuration, and both collector-emitter rows run at 3.6 V. The fifth corner is slow_fast_passives (sfp) on the extracted core and fast_slow_passives (fsp) on the schematic core. The results are listed in the following table.

| row | limit | tt | slow | cold | fast | fifth corner | source, bench |
|---|---|---|---|---|---|---|---|
| S21, least in 76 to 77 GHz | at least 8 dB | 13.39 | 9.55 | 12.21 | 16.22 | 9.34 (sfp) | extracted, sparam |
| S21 peak frequency | 70 to 85 GHz | 71.9 | 71.9 | 71.9 | 75.7 | 75.3 (sfp) | extracted, sparam |
| noise figure at 76.5 GHz | at most 7 dB, margin 6.0 dB, design 3.8 dB at tt | 3.71 | 5.75 | 3.49 | 2.47 | 5.83 (sfp) | extracted, noise |
| S11, largest in 76 to 77 GHz | at most -10 dB, margin -11 dB | -15.2 | -18.4 | -15.5 | -12.3 | -16.0 (sfp) | extracted, sparam |
| S22, largest in 76 to 77 GHz | at most -10 dB (project's row) | -14.9 | -15.5 | -17.3 | -13.4 | -11.7 (sfp) | extracted, sparam |
| input P1dB at 76.5 GHz | at least -17 dBm, margin -16 dBm | -11.52 | -8.19 | -12.05 | -14.95 | -15.08 (fsp) | schematic, compression |
| input P1dB at 76.5 GHz | at least -17 dBm, margin -16 dBm | -9.66 | -7.27 | -10.05 | -12.48 | -7.23 (sfp) | extracted, compression |
| Rollett K, 0.1 to 150 GHz | above 1 | 4.18 | 6.35 | 3.73 | 3.22 | 6.87 (sfp) | extracted, sparam |
| mu, 0.1 to 150 GHz | above 1 | 1.010 | 1.008 | 1.012 | 1.009 | 1.006 (sfp) | extracted, sparam |
| largest DC Vce at 3.6 V | at most 1.4 V | 1.268 | 1.248 | 1.269 | 1.271 | 1.274 (sfp) | extracted, vce |
| largest Vce over the ramp bench's runs at 3.6 V | at most 1.4 V | 1.457 (missed) | 1.510 (missed) | 1.426 (missed) | 1.423 (missed) | 1.512 (missed, sfp) | extracted, ramp |
| supply current | at most 24 mA | 22.44 | | | | | extracted, idle |
| VDD, IB1 and IB2 with EN low | at most 10 uA (project's row) | 0.050 | 0.081 | 0.039 | 0.042 | 0.080 (sfp) | extracted, idle |
| wake-up time from EN's rise | at most 1 us (project's row) | 0.227 | 0.232 | 0.259 | 0.214 | 0.165 (sfp) | extracted, idle |
| clamp output resistance, least | at least 0 ohm | 0.150 | 0.119 | 0.143 | 0.197 | 0.163 (sfp) | schematic clamp, zout |
| kick ringing ratio, largest | at most 0.1 | 0.005 | 0.008 | 0.015 | 0.013 | 0.005 (sfp) | extracted, loops |
| S21 over 30 mismatch samples, least | at least 8 dB | 12.64 | | | | | extracted, sparam |
| model S21 error at 76.5 GHz | at most 1 dB | 0.0037 | 0.0044 | 0.0019 | 0.0011 | 0.0014 (sfp) | model against extracted, model |
| model S21 at 76.5 GHz | at least 8 dB | 13.45 | 9.62 | 12.29 | 16.25 | 9.37 (sfp) | model, model |
| model S21 error, largest from 71 to 82 GHz | at most 1 dB | 0.0053 | 0.0048 | 0.0137 | 0.0021 | 0.0175 (sfp) | model against extracted, model |
| transistors' compression at the model's input P1dB | 0.7 to 1.25 dB | 0.955 | 1.286 (missed) | 1.023 | 0.869 | 1.243 (sfp) | extracted at the model's P1dB, model |

Every row and every margin row is met at every corner except two, which stand in `signoff/pending`. The ramp bench's run with the references withdrawn in 2 ns while EN stays high lifts Vce to 1.42 to 1.51 V, because the stage currents fall within a few nanoseconds while the degenerated feed copy keeps the follower's gate up for tens of nanoseconds. Its other runs (VDD ramp with EN toggled, late references, references withdrawn at EN's fall) stay at or below 1.275 V, and the datasheet requires EN low before the references leave (bias design notes, sections 16.6 and 16.13). model_compression is missed at slow after three recorded fits (doc/notes/model.md, section 4). The in-band S21 runs from 9.34 dB at slow_fast_passives to 16.22 dB at fast, a range of 6.88 dB over the five corners, against an aim of 6 dB, which is not met (RF design notes, section 14). The stretch rows at tt are met on the extracted core (S21 of 13.39 dB against 12 dB and a noise figure of 3.71 dB against 5.5 dB), and the sigma of S21 at 76.5 GHz over the 30 mismatch samples is 0.36 dB, against 0.24 dB before the power-down switches (not looked into). The thinnest margins are the noise figure at slow_fast_passives (0.17 dB inside 6.0 dB), the noise figure at tt (0.09 dB inside 3.8 dB) and the input P1dB at fast_slow_passives on the schematic core (0.92 dB inside -16 dBm).

Four faults are planted, each a patch applied to a copy, and the layout fault is checked by signoff/yerdar_core.toml. The faults and what each fails are listed in the following table, from the same run.

| fault | slip | must fail | result |
|---|---|---|---|
| clamp_replica_open | the replica's drain cut from its gate, in the schematic and the layout | vce_dc | caught, 2.00 to 2.12 V against 1.4 V |
| layout_base_wire | the wire from mirror 1's base resistor to Q1 left out | lvs | caught |
| model_emitter_coil | Q2's emitter coil in the match cell typed 77 pH for 7.7 pH | model_gain | caught, model S21 2.01 to 5.23 dB against 8 dB |
| model_mirror_emitters | mirror 2's reference with four times its emitters, in the schematic and the layout | model_gain | not caught, a listed miss: Q2 keeps 29 to 59 % of its current and the model's S21 falls only to 9.07 to 14.39 dB |
| model_mirror_emitters_s11 | the same patch | s11 | caught, -9.16 dB at fast against -10 dB |

The first model fault is not caught, because the base resistor of n Rb in mirror 2's reference gives back most of its larger Vbe step, and the mirror is not weakened to catch it. signoff/yerdar.toml therefore ends in SIGNOFF OPEN, with that fault, vce_ramp and model_compression at slow on the pending list. signoff/yerdar_core.toml and signoff/yerdar_schematic.toml end in SIGNOFF PASS. The crossings of the corners, run once outside CI on the design before the power-down switches, are recorded in doc/notes/crossings.md, where every row and margin that is judged at every corner held. They were not run again on the power-down design.

### 2.1 Layout

The core is drawn by layout/yerdar_core.py from the kit's PCells and measures 318 by 162 um (51,516 um2, the area_um2 figure of `signoff run signoff/yerdar_core.toml`), under the plan's 0.06 mm2. The RF row runs along the top edge, where the RF ports leave towards the match cell, each mirror hangs below its stage with its reference abutting the RF transistor, and the clamps sit at the bottom with the replica beside the follower. Q2's emitter leaves on a wide strap to the E2 pin on the top edge. The script reads every size from the cells, and a changed size in a copy of the cells is drawn, matched and extracted with no edit to it (tests/test_layout_sizes.py). Every part of the core's N+ Activ in PWell lies within 20 um of a substrate tie, as the kit's rule LU.b requires, which tests/test_latchup.py checks on the drawn GDS: signoff's DRC runs the kit's deck, whose LU.b flags only an N+ region that reaches no tie at all. The picture below is made by layout/plot.py from the drawn GDS.

![Drawn core](doc/layout.png)

### 2.2 Model

model/yerdar_lna.va is a behavioural model of the whole LNA, compiled by OpenVAF. Each stage is its Y-matrix over the pins that the match cell meets, fitted at 71, 76.5 and 82 GHz as G + jwC and a lag at the stage's own pole. Its transconductance lags by that pole and is driven through a tanh fitted to the stage's own 1 dB point inside the LNA. The match cell's lines, stubs and coils carry their Q of 15. The model bench takes every parameter from block runs at the corner on the extracted core and from the match cell's element values, never from the LNA's S21, and checks the model's S21 from 71 to 82 GHz and the transistors' compression at the model's own input P1dB (doc/notes/model.md). `make sweeps` runs the long compression sweep (-40 to +5 dBm at 71, 76.5 and 82 GHz) and the two-tone sweep (tones 10 MHz apart at 76.5 GHz) on the model at every corner, and records them in doc/sweeps/model_sweeps.md. Q2's emitter coil is a branch of the model, as Q1's is, and stage 2 is driven between I2 and E2. The sweeps were made again with the stages fitted inside the LNA at the five corners of signoff/yerdar.toml (`make sweeps` at commit 289f3f0, 2026-12-23). At 76.5 GHz the model's input P1dB runs from -13.0 dBm (fast) to -6.1 dBm (slow) and its input IP3 from -3.5 to 3.3 dBm. The sweeps were made before the followers were drawn as ten wide fingers. In the run of section 2 the transistors compress by 1.28 dB at the model's input P1dB at slow, where model_compression is missed (signoff/pending), and by 0.87 to 1.24 dB at the other corners.

### 2.3 Datasheet

doc/datasheet.md is written by `make datasheet` from the sign-off runs' tables and run folders and from the sweep record, with its plots in doc/plots. The committed copy was made by `make datasheet RUNS=build/ci_runs` from the clean-clone runs of section 2, copied into build/ci_runs. A second run of the generator on the same runs gives the same file and byte-identical plots.

### 2.4 Views

A chip's integrator takes three views, each made by a target of its own. `make lef` writes build/lef/yerdar_core.lef from the drawn GDS, and signoff's lef check in signoff/yerdar_core.toml passed on it in the run of section 2. `make xschem` netlists xschem/yerdar_lna.sch, whose symbols place the cells' subcircuits, and its test bench xschem/yerdar_lna_tb.sch, and runs the bench in ngspice, which prints S21 at 76.5 GHz (tests/test_xschem.py checks that the netlist is the cell's and that the bench runs). `make touchstone` writes, at every corner, the extracted core's own S-parameters from 0.1 to 150 GHz at RFI, E1, C1, VC1, I2, E2, C2, RFO and VC2, without the match cell, as build/touchstone/yerdar_core_CORNER.s9p. These are nine ports, because Q2's emitter coil now sits in the match cell with the others. The product code writes the file (yerdar/touchstone.py, with known-answer tests in tests/test_touchstone.py and tests/test_core_ports.py), and joined with the match cell's elements (yerdar/join.py) the nine-port is held to the LNA's own two-port, which is copied as build/touchstone/yerdar_lna_CORNER.s2p and labelled valid from 72 to 81 GHz only. make touchstone runs outside CI, because ngspice 45's nine-port .sp takes 28 to 36 minutes a corner (about 1.1 to 1.4 s a frequency point). It was run at all five corners on 2026-12-23 and 2026-12-24 on the core as drawn before the power-down switches, where the joined nine-port gave back the LNA's own two-port within 2.1e-5 in every S-parameter from 0.1 to 150 GHz. It was not run again on the present core.

### 2.5 Release

`signoff run --release` was last run on 2026-12-23 on the design before Q2's emitter coil, where signoff/yerdar.toml ended in SIGNOFF FAIL because the model fault, not caught by model_gain, is open. That fault is still a listed miss, and model_compression is missed at slow, so Yerdar is not released, and the release run was not repeated.

## 3. Setting up and running

The project needs ngspice 45, OpenVAF, KLayout with the kit's PCells, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is a tool of the machine and not part of this project. Only a run whose last line reads `SIGNOFF PASS` is signed off. On a fresh machine of that kind, the following two commands install the Python packages and run the main job and the tests.

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest
make test
```

`make test` runs the package's tests, draws the core and then runs `signoff run` on every configuration in `signoff/`. CI runs `.ci/run`, which installs the same packages and calls `make test`. Other targets are listed in the following table.

| target | what it does |
|---|---|
| `make sim CORNER=slow` | every bench of the LNA at one corner through `signoff sim` |
| `make budget` | one-transistor runs at each corner, then the gain, noise and compression budget |
| `make layout` | draws the core into build/layout/yerdar_core.gds |
| `make lvs` | DRC and LVS of the drawn core through `signoff run --only drc,lvs` |
| `make lef` | the core's LEF abstract, build/lef/yerdar_core.lef, from the drawn GDS |
| `make xschem` | the xschem schematic and test bench netlisted, and the bench run in ngspice |
| `make touchstone` | the extracted core's nine-port and the LNA's two-port at every corner, in build/touchstone, outside CI |
| `make pex` | the extracted netlist build/extracted/yerdar_core.spice through `signoff extract` |
| `make crossings` | the crossings of the corners in benches/crossings.toml, outside CI |
| `make model CORNER=tt` | the block runs at one corner, the model card and the compiled model in build/model/CORNER, through the model bench |
| `make sweeps` | `make model` at every corner, then the long compression and two-tone sweeps on the model, recorded in doc/sweeps, outside CI |
| `make datasheet` | doc/datasheet.md and its plots from the sign-off runs in build/signoff and the sweep record |
| `make pytest` | the package's tests alone |

Rows that are not met yet, and parts of the design that are not built yet, stand in `signoff/pending`, which CI prints.

## 4. Files

The design files are listed in the following table.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: yerdar_mirror, yerdar_clamp, yerdar_core, yerdar_match, yerdar_lna, and yerdar_params, the bias settings that the core and benches share |
| `layout/` | yerdar_core.py, the core's layout, drawn from the sizes in the cells, lef.py, its LEF abstract, and plot.py, the picture of it |
| `xschem/` | the xschem symbol, schematic and test bench of yerdar_lna, with symbols of the core and the match cell |
| `benches/` | plain ngspice testbenches, one a figure group, and the decks of the model bench and the model sweeps |
| `model/` | yerdar_lna.va, the Verilog-A model, compiled by OpenVAF |
| `yerdar/` | measurement code (Touchstone reader, Rollett K and mu, P1dB fit and stage figures, noise shares, budget), the model bench and sweeps, the datasheet generator, and the reader of the cells' parameters and device sizes that the layout script draws from |
| `sizing/` | the follower finger offset deck and its configuration, run by hand with `signoff sim` outside CI |
| `signoff/` | the three sign-off configurations (yerdar, yerdar_core, yerdar_schematic), the locked limits and the pending list |
| `doc/` | the datasheet (generated), the model sweeps (generated, in doc/sweeps), the design review table, design notes (bias, RF, loops, crossings, layout, model) and the layout picture |
| `tests/faults/` | the planted faults, each a patch that the fault check applies to a copy |
