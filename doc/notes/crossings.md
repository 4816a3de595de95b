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

The vce and ramp benches were run on the extracted core with the wide-finger followers at commit 8078a8a, each with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0 --out build/crossings/BENCH.NAME`. The vce bench sweeps VDD from 3.0 to 3.6 V at every corner, so its largest Vce always includes 3.6 V, and the ramp bench runs at the crossing's own supply. The results are given in the following table, against the specification's 1.4 V for both collector-emitter rows.

| crossing | vce_dc_max_v | vce_absent_max_v | vcb_min_v | ramp vce_max_v |
|---|---|---|---|---|
| fast_hot_low | 1.273 | 1.214 | 0.208 | 1.045 |
| fast_hot_high | 1.273 | 1.214 | 0.208 | 1.274 |
| slow_cold_high | 1.269 | 0.978 | 0.086 | 1.269 |
| slow_fast_passives | 1.279 | 1.093 | 0.154 | 1.198 |
| fast_slow_passives | 1.257 | 1.103 | 0.114 | 1.258 |

Every crossing holds both collector-emitter rows, with 121 mV of margin at the worst (the DC window at slow_fast_passives), and Vcb of Q1 and Q2 stays positive (86 mV at slow_cold_high, against 98 mV with the narrow fingers, because the wide fingers' offset follows temperature). The idle bench, with `signoff sim benches/crossings.toml idle --corner NAME --samples 0 --out build/crossings/idle.NAME`, gives 28.77 and 29.49 mA at the 125 C crossings and 17.63 and 17.68 mA at the -40 C ones, because the bench's reference currents are PTAT, and the specification states the supply current at the typical corner only.

## 3. RF path

The sparam and noise benches were run on the extracted core with the wide-finger followers at commit 8078a8a, at the crossings that signoff/yerdar.toml does not hold, each with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0 --out build/crossings/BENCH.NAME`. The results are given in the following table, against the specification's limits of at least 8 dB for S21, at most -10 dB for S11, at most 7 dB for the noise figure, and K and mu above 1, and the project's margins of at most -11 dB for S11, at most -10 dB for S22 and at most 6.0 dB for the noise figure.

| crossing | S21 min (dB) | S11 max (dB) | S22 max (dB) | NF (dB) | K min | mu min | S21 peak (GHz) |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 14.00 | -14.97 | -12.14 | 4.14 | 4.76 | 1.0080 | 75.3 |
| fast_hot_high | 14.27 | -14.78 | -12.19 | 4.15 | 4.80 | 1.0079 | 75.5 |
| slow_cold_high | 12.43 | -15.32 | -17.65 | 3.48 | 3.74 | 1.0117 | 71.9 |
| fast_slow_passives | 16.63 | -14.91 | -18.63 | 2.40 | 2.89 | 1.0119 | 71.9 |

Every crossing meets these rows and margins, and S21 peaks inside 70 to 85 GHz at each of them. With the locked corners, the in-band S21 of the extracted core runs from slow_fast_passives to fast_slow_passives (the README's results table and this table), and the crossings lie inside that range.

The zout and loops benches were run at the same crossings and commit. zout holds at least 0.140 ohm (fast_slow_passives), and the largest kick ratio is 0.026 (fast_slow_passives), 0.013 at slow_cold_high and under 0.005 at the hot crossings, against 0.1.

## 4. Input compression

The compression bench was run on the schematic core, where the specification states the row, at the crossings that signoff/yerdar_schematic.toml does not hold, each with `signoff sim benches/crossings.toml compression --corner NAME --samples 0 --schematic --out build/crossings/compression_sch.NAME`. The results are given in the following table, against the specification's -17 dBm and the project's margin of -16 dBm.

| crossing | input P1dB (dBm) | output P1dB (dBm) | small-signal gain (dB) |
|---|---|---|---|
| fast_hot_low | -11.40 | 1.25 | 13.65 |
| fast_hot_high | -10.68 | 2.14 | 13.83 |
| slow_cold_high | -12.12 | -0.42 | 12.70 |
| slow_fast_passives | -7.89 | -0.02 | 8.87 |

These were run at commit 8078a8a. Every crossing holds both. The least input P1dB of all combinations is at fast_slow_passives, a locked corner of signoff/yerdar_schematic.toml. On the extracted core at fast_slow_passives, which signoff/yerdar.toml does not hold, the input P1dB is -12.50 dBm with 16.65 dB of gain (`signoff sim benches/crossings.toml compression --corner fast_slow_passives --samples 0 --out build/crossings/compression.fast_slow_passives`), next to -12.55 dBm at fast.

## 5. Corner names that share a beginning

The datasheet finds a bench's run folder at a corner by the corner's name at the folder name's start. The vce and ramp folders carry the supply as well (slow_vdd_3.6), so the pattern slow_* was used, and it also matched slow_fast_passives_vdd_3.6. The slow corner's collector figures could then have come from the fifth corner's run. The script now leaves out the folders of every longer corner name that begins with the one asked for, and its tests give it folders of both corners.
