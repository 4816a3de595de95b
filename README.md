# Yerdar 76 to 77 GHz low-noise amplifier

Yerdar is a single-ended low-noise amplifier for the receive channel of an automotive radar chip, on IHP SG13G2. It takes the antenna's signal at RFIN and drives a 50 ohm mixer input at RFOUT. Two common-emitter npn13G2 stages give the gain, and Q1's emitter returns to ground through a small coil so that one source impedance serves both noise and S11. Each base is biased by an HBT current mirror through a series rppd resistor. Each collector is fed through a choke from a collector clamp, in which a divider and a diode-connected replica drive an sg13_hv NMOS source follower. The clamp holds every HBT's collector-emitter voltage below 1.4 V while the IP runs from the chip's 3.0 to 3.6 V rail, and the replica's feed is a copy of the mirror's reference current, so a stage without bias leaves its collector low. Lines and coils are lumped models with a Q of 15.

## 1. Block diagram

```
                VDD                                        VDD
                 |                                          |
    FEED1-->[clamp 1]--VC1                  FEED2-->[clamp 2]--VC2
                          |                                          |
                        choke 1                                   choke 2
                          |                                          |
RFIN--[line, stub]--Cin--B1--Q1--C1--[interstage coil]--Cis--B2--Q2--C2--Cout--[line, stub]--RFOUT
                      |      |                            |
                     Rb1    E1--Le1--VSS                 Rb2
                      |                                   |
                 [mirror 1]--IB1                     [mirror 2]--IB2
                      |                                   |
                    FEED1                               FEED2
```

## 2. Results

The figures below are from `signoff run signoff/yerdar.toml` on 2026-12-22, on schematic transistors with estimated wire loads (the core is not drawn yet, so no figure comes from an extracted layout or from the model). Each row is judged at every corner, and both collector-emitter rows run at 3.6 V. The results are listed in the following table.

| row | limit | tt | slow | cold | fast | bench |
|---|---|---|---|---|---|---|
| S21, least in 76 to 77 GHz | at least 8 dB | 14.45 | 9.78 | 13.19 | 18.16 | sparam |
| noise figure at 76.5 GHz | at most 7 dB | 3.50 | 5.72 | 3.26 | 2.23 | noise |
| S11, largest in 76 to 77 GHz | at most -10 dB | -20.3 | -23.7 | -19.3 | -15.7 | sparam |
| input P1dB at 76.5 GHz | at least -17 dBm | -10.9 | -8.9 | -11.5 | -14.2 | compression |
| Rollett K, 0.1 to 150 GHz | above 1 | 2.20 | 4.47 | 1.76 | 1.34 | sparam |
| mu, 0.1 to 150 GHz | above 1 | 1.008 | 1.007 | 1.010 | 1.007 | sparam |
| largest DC Vce at 3.6 V | at most 1.4 V | 1.272 | 1.248 | 1.279 | 1.280 | vce |
| largest Vce through the ramp to 3.6 V | at most 1.4 V | 1.299 | 1.251 | 1.293 | 1.306 | ramp |
| supply current | at most 24 mA | 22.19 | | | | idle |
| clamp output resistance, least | at least 0 ohm | 0.148 | 0.119 | 0.142 | 0.196 | loops |
| kick ringing ratio, largest | at most 0.1 | 0.030 | 0.008 | 0.039 | 0.047 | loops |
| S21 over 30 mismatch samples, least | at least 8 dB | 13.57 | | | | sparam |
| model S21 error | at most 1 dB | not built | | | | model |

The stretch rows at tt are met on the schematic (S21 of 14.45 dB against 12 dB and a noise figure of 3.50 dB against 5.5 dB), and the sigma of S21 at 76.5 GHz over the 30 mismatch samples is 0.46 dB. The planted clamp fault (the replica's drain cut from its gate) raises the largest DC Vce to 2.04 to 2.19 V and fails the vce_dc row at every corner. Open items are listed in `signoff/pending`. In particular the gain at the fast corner is 18.2 dB, above the 15 dB that the linearity budget assumed, although the compression row still holds there with 2.8 dB of margin.

## 3. Setting up and running

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is a tool of the machine and not part of this project. Only a run whose last line reads `SIGNOFF PASS` is signed off. On a fresh machine of that kind, the following two commands install the Python packages and run the main job and the tests.

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest
make test
```

`make test` runs the package's tests and then `signoff run` on every configuration in `signoff/`. CI runs `.ci/run`, which installs the same packages and calls `make test`. Other targets are listed in the following table.

| target | what it does |
|---|---|
| `make sim CORNER=slow` | every bench of the LNA at one corner through `signoff sim` |
| `make budget` | one-transistor runs at each corner, then the gain, noise and compression budget |
| `make pytest` | the package's tests alone |

Rows that are not met yet, and parts of the design that are not built yet, stand in `signoff/pending`, which CI prints.

## 4. Files

The design files are listed in the following table.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: yerdar_mirror, yerdar_clamp, yerdar_core, yerdar_match, yerdar_lna |
| `benches/` | plain ngspice testbenches, one a figure group |
| `yerdar/` | measurement code: Touchstone reader, Rollett K and mu, P1dB fit, budget |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
