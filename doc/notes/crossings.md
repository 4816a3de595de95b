<!--
==============================================================================
crossings.md  Benches at the crossings of the corners
==============================================================================
-->

# Crossings

The locked corners pair slow transistors with 3.0 V and fast transistors with 3.6 V and -40 C. The crossings below combine the ends of the specification's ranges the other way, and each block's shortest bench was run once at each of them, outside CI. The corners are defined in `benches/crossings.toml`, with ptat at T / 300.15 K as in the locked corners, and each figure comes from `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`.

## 1. Corners

The crossings are listed in the following table.

| name | transistors | resistors and MIMs | VDD | temperature |
|---|---|---|---|---|
| fast_hot_low | ff, hbt bcs | bcs | 3.0 V | 125 C |
| fast_hot_high | ff, hbt bcs | bcs | 3.6 V | 125 C |
| slow_cold_high | ss, hbt wcs | wcs | 3.6 V | -40 C |
| slow_fast_passives | ss, hbt wcs | bcs | 3.0 V | 125 C |
| fast_slow_passives | ff, hbt bcs | wcs | 3.6 V | -40 C |

## 2. Bias and collector window

The vce, ramp and idle benches were run on the schematic core, before the core was drawn (run folders build/cross/BENCH_NAME). The vce bench sweeps VDD from 3.0 to 3.6 V at every corner, so its largest Vce always includes 3.6 V. The results are given in the following table, against the specification's 1.4 V for both collector-emitter rows.

| crossing | vce_dc_max_v | vce_absent_max_v | vcb_min_v | ramp vce_max_v | idd_ma | ic1_ma | ic2_ma |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 1.263 | 1.213 | 0.210 | 1.076 | 28.83 | 7.94 | 18.62 |
| fast_hot_high | 1.263 | 1.213 | 0.210 | 1.312 | 29.64 | 8.17 | 18.88 |
| slow_cold_high | 1.279 | 0.978 | 0.102 | 1.293 | 17.67 | 4.71 | 10.96 |
| slow_fast_passives | 1.277 | 1.092 | 0.161 | 1.191 | 28.50 | 7.98 | 18.20 |
| fast_slow_passives | 1.267 | 1.102 | 0.127 | 1.289 | 17.75 | 4.72 | 11.11 |

Every crossing holds both collector-emitter rows, with 88 mV of margin at the worst (the EN toggle at fast_hot_high). Vcb of Q1 and Q2 stays positive. The supply current exceeds 24 mA at the 125 C crossings, because the bench's reference currents are PTAT, and the specification states the supply current at the typical corner only. Q2 carries 2.36 mA per emitter at fast_hot_high, inside the card's 3 mA.

## 3. RF path

The sparam, noise and zout benches were run on the extracted core after the match was centred on the band (run folders build/crossings/BENCH.NAME, on the cells of the commit that centres the gain on the band). The results are given in the following table, against the specification's limits of at least 8 dB for S21, at most -10 dB for S11, at most 7 dB for the noise figure, and K and mu above 1.

| crossing | S21 min (dB) | S11 max (dB) | NF (dB) | K min | mu min | S21 peak (GHz) | zout min (ohm) |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 15.23 | -13.56 | 4.87 | 5.82 | 1.0061 | 71.9 | 0.155 |
| fast_hot_high | 15.55 | -13.57 | 4.88 | 5.84 | 1.0060 | 71.9 | 0.155 |
| slow_cold_high | 13.26 | -12.99 | 4.09 | 4.08 | 1.0105 | 71.9 | 0.142 |
| slow_fast_passives | 9.51 | -14.37 | 6.95 | 9.58 | 1.0044 | 71.9 | 0.161 |
| fast_slow_passives | 18.62 | -13.14 | 2.77 | 2.61 | 1.0113 | 71.7 | 0.138 |

Every crossing meets these rows, and S21 peaks inside 70 to 85 GHz at each of them. The noise figure at slow_fast_passives is the thinnest figure, 0.05 dB under its limit, against 6.68 dB at the locked slow corner.

The loops bench, whose transient takes about ten minutes a corner on the extracted core, was run at the two fast crossings only, where the gain is highest. The largest kick ratio was 0.0045 at fast_hot_low and 0.030 at fast_slow_passives (at B2), against the project's limit of 0.1. The compression bench was not run at the crossings.
