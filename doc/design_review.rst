..
   ============================================================================
   design_review.rst  Faults found in the Yerdar plan and their cover
   ============================================================================

Design review
=============

The plan was reviewed three times before any circuit existed, each time by reviewers who had only the requirements and the plan and who worked concrete cases through it by hand from the kit's model cards. Every case below was fixed in the plan, and no requirement was eased. The last column names the bench or run that shows the fix, and the project's row where there is one. A case whose cover is not built yet says so, and stands in ``signoff/pending`` until it is.

1. First round
--------------

The first round worked ordinary operation, limits and mode changes, and the budgets. Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A replica inside the divider string gives VC = k (VDD - Vgs). With the high-voltage NMOS Vgs of 1.0 to 1.3 V, a k that keeps Vcb at 0 V at cold and 3.0 V puts VC at 1.41 V at 3.6 V and 125 C.
     - blocks vce_dc or the cold headroom
     - The divider holds node M at k VDD with a low impedance, and the replica sits between M and the follower's gate with its own feed, so VC = k VDD + (Vgs_r - Vgs_f).
     - vce bench at every corner (row vce_dc), which also sweeps VDD from 3.0 to 3.6 V and prints m_error_v and vcb_min_v
   * - DR2
     - The window left out the choke's 25 mV drop and Q2's Vbe at cold, which narrows k to 0.346 to 0.353 or empties it.
     - costs margin
     - Q2 has eight emitters, and the window counts the choke drop, so k lies between 0.346 and 0.358.
     - vce bench at cold, vcb_min_v over the VDD sweep
   * - DR3
     - With no HBT current (bias absent or late, EN switching) the follower carries only its bleeder and VC rises by 0.12 to 0.17 V, past 1.4 V of Vce at 3.6 V. A ramp with ideal bias from t = 0 never shows it.
     - blocks vce_ramp
     - The replica's feed is a copy of the reference current (see DR14), and the ramp bench also runs the bias arriving late and EN toggled.
     - ramp bench at every corner (row vce_ramp)
   * - DR4
     - The linearity budget held stage 1's compression point fixed at -40 C although IB1 is PTAT, and took stage 2's point without the output network's loss, giving -17.0 to -17.4 dBm at fast.
     - blocks ip1db at fast
     - Both points scale with the bias, stage 2's is referred through the gain to C2, and Ic1 is 6 mA and Ic2 14 mA. The gain at fast was to be held at or below 15 dB, but S21 moves by 7.6 dB from slow to fast on the extracted core (10.11 to 17.73 dB, `signoff run signoff/yerdar.toml` of 2026-12-22). The match with the gain centred on the band holds the input P1dB at fast at -16.81 dBm on the schematic core and -14.48 dBm on the extracted core (`signoff run` of signoff/yerdar_schematic.toml and signoff/yerdar.toml, same day), so no row of the specification fails there, with 0.19 dB of margin on the schematic.
     - make budget; compression bench at every corner (row ip1db)
   * - DR5
     - The slow-corner noise lines scaled F - 1 by temperature alone. The wcs card also lowers fT by about a fifth, which takes the cascade to 6.7 to 7.7 dB.
     - blocks nf at slow
     - make budget takes NFmin, associated gain, Zopt and fT from a one-transistor run at each corner, the input network is one line and one stub, and the noise match is centred on the slow corner.
     - device bench in make budget; noise bench at every corner (row nf)
   * - DR6
     - With a grounded emitter, Q1's input (about 6 to 13 - j20 ohm) and its noise optimum (about 68 + j46 ohm) are far apart, so an S11 match gives 5.5 to 6.7 dB for stage 1 at slow.
     - blocks nf at slow
     - A lumped emitter coil Le1 of 20 to 25 pH in the match cell, through core port E1, lifts Re(Zin) to Re(Zopt).
     - noise and sparam benches at every corner with one match (rows nf and s11)
   * - DR7
     - The base drop Ib Rb moves the mirror ratio with beta, so Ic moves by -16 to -29 % at slow and +7 to +24 % at fast.
     - costs margin on s21, nf and stability
     - The reference carries N Rb between its collector and base, so both base drops are equal.
     - idle bench at every corner, ic1_ma and ic2_ma against N IB
   * - DR8
     - A damping resistor in series with each decoupling MIM returns the choke's RF current through it and cuts the choke's Q from 15 to about 5, costing 1.2 to 2.3 dB of S21 at slow.
     - blocks s21 at slow
     - An undamped RF MIM of about 1 pF at each choke's cold end, with a separate damped bulk branch in parallel.
     - sparam bench at slow (row s21) and at fast from 0.1 GHz (rows k and mu)
   * - DR9
     - A clamp fault that shorts the replica puts the gate at the bare divider, so VC falls and vce_dc can never fail.
     - the fault would not be caught
     - The planted fault leaves the replica's gate-drain connection open, so its feed pulls the gate up and VC rises by about a volt.
     - the clamp fault of the sign-off configuration, which must fail vce_dc
   * - DR10
     - The model fault sat where no block run sees it, so the model's own S21 did not move.
     - a required fault is missing
     - The model fault gives mirror 2's reference four times its emitters, in a block whose runs feed the model.
     - The fault check of signoff/yerdar.toml. The fault is not caught by model_gain, because the mirror's base resistors hold Q2's current at 27 to 58 % of its own and the model's S21 stays at 9.7 dB or more (model notes, section 5). It stands in the pending list as a listed miss. The same patch fails s11 at fast on the transistors, which a second entry checks.

2. Second round
---------------

The second round read the plan and the specification and found four cases, three of which changed the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR11
     - K and mu at the ports cannot see a loop that is decoupled from both ports, such as a follower ringing with its choke at VC2 or the interstage between C1 and B2, so every row passes while the LNA oscillates.
     - every row passes on an oscillating design
     - The loops bench measures the real part of each clamp's output impedance from 0.1 to 150 GHz, and kicks VC1, VC2, C1 and B2 in a transient with steps of at most 0.2 ps.
     - loops bench at every corner (rows zout and kick of the project's configuration)
   * - DR12
     - Loss resistors sized at 76.5 GHz and used from 0.1 GHz give a 30 fF stub a Q of 3.9 at 20 GHz, which hides a negative output conductance and flatters mu.
     - flatters K and mu
     - The match cell's loss resistors follow the analysis frequency up to 76.5 GHz in the sparam bench, in 25 segments each sized at its first frequency, so every Q is 15 or more below 76.5 GHz and higher above (the first cut used ngspice's hertz, which the extracted core made too slow, see the RF design notes, section 10). The noise and compression benches size them at 76.5 GHz, and DC always takes the 76.5 GHz values.
     - sparam bench at every corner (rows k and mu); tests/test_losslaw.py (Q of 15 at fq for 20 and 76.5 GHz, higher above, capped at 76.5 GHz, DC value at fdc, noise in .noise)
   * - DR13
     - All locked rows sat in one configuration of kind models with no way for the extracted core to reach its benches, so a schematic S21 could pass a row that the extracted core misses.
     - extracted rows judged on the schematic
     - Once drawn, the core's layout key goes into the models configuration, an analog configuration holds the core's DRC and LVS, and a schematic configuration keeps ip1db on schematic transistors.
     - signoff/yerdar.toml with the core's layout key (every locked row on the extracted core), signoff/yerdar_core.toml (DRC, LVS, extraction and the vce_core row on the core alone) and signoff/yerdar_schematic.toml (ip1db at every corner on the schematic core)
   * - DR14
     - A budgeted unloaded rise does not fit the window (1.37 to 1.42 V at 3.6 V), and a feed derived from the reference needed a port the clamp did not have.
     - blocks vce_ramp
     - The replica's feed is a copy of the reference current, brought from the mirror to the clamp through port FEED, with a high-voltage NMOS cascode that keeps the copying HBT under 1.4 V.
     - vce bench with bias absent and EN low; ramp bench with bias late and EN toggled

3. Third round
--------------

One reviewer with no part in the revision read the revised plan and worked it by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR15
     - With the copy off, FEED floats up until the cascode's subthreshold current meets picoampere leakage, which puts the copy's Vce at 1.6 to 1.8 V.
     - blocks vce_dc and vce_ramp
     - An rppd leak of a few microamperes from FEED to VSS keeps the cascode conducting.
     - vce bench with bias absent, every npn13G2 including the copies
   * - DR16
     - A one-emitter copy shares the reference's Vbe and carries a whole emitter's current, which puts IDD at 25 to 39 mA and skews the mirror through its base current.
     - blocks idd and Q2's bias
     - The copy has an rppd in its emitter that brings it to about 1/100 of the stage current, and a base resistor of its own.
     - idle bench at every corner (row idd at tt; ic1_ma and ic2_ma)
   * - DR17
     - The replica's feed enters M, and 0.35 mA in a 1.07 kOhm divider lifts M by 0.29 to 0.50 V, which empties the window.
     - blocks vce_dc or the cold headroom
     - The PMOS mirror's second output sinks the same current out of M through an NMOS mirror, so the divider carries no net feed current.
     - vce bench, m_error_v over the VDD sweep at every corner
   * - DR18
     - The loops transient with losses sized at 76.5 GHz damps a 20 GHz loop with a Q of 3.9, and the clamp-alone check loses its wire loads once the core is drawn.
     - stability shown on an oscillating design
     - The loops transient sizes the losses at 1 GHz, and the clamp-alone run keeps the clamp's estimated wire loads in the bench.
     - loops bench at every corner
   * - DR19
     - On EN low the mirrors stop within 0.2 ns while the follower's gate is held on its MIM, so VC rises by 0.10 to 0.19 V for a few nanoseconds and Vce peaks at 1.37 to 1.43 V.
     - blocks vce_ramp
     - ENB closes a high-voltage NMOS switch from the gate to M at once, and the mirrors' EN pull-down acts behind an RC delay.
     - ramp bench with EN toggled at 3.6 V at every corner

The third round also worked through, and found holding, the biased copy's Vce (about 1.2 V at 3.6 V), the headroom of the PMOS mirror, cascode and copy at cold and 3.0 V, the VDD ramp with bias present, the clamp fault with bias on, and the loss law in .sp and .noise.

4. Review of the first cut
--------------------------

The first cut was read as netlists and waveforms (the ramp and the kicks at the fast corner, the S-parameters from 0.1 to 150 GHz at every corner), and three of its figures were rerun with longer settling or finer steps and held. Its cases are listed in the following table, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR20
     - S21 peaked at 57 to 59 GHz on the schematic and at 52 to 55 GHz on the extracted core, so 76 to 77 GHz lay on the falling skirt, the slow corner kept 0.5 dB of S21 margin after extraction, and K at the fast corner fell to 0.90 near 48 GHz.
     - costs the slow corner's margin and stability at fast
     - Choke 1 at 54 pH, Cis at 96 fF, 200 ohm across choke 1, and a 20 fF input stub ahead of a 120 pH line, tuned on the extracted core (RF design notes, section 11, three recorded attempts).
     - sparam bench at every corner on the extracted core (row s21_peak of the project's configuration, at least 70 and at most 85 GHz)
   * - DR21
     - The pending list carried the fast corner's gain against the linearity budget's 15 dB, which no row of the specification fails.
     - a release blocked by a non-row
     - Removed from the pending list. The gain range from slow to fast is recorded under DR4 and in the README.
     - compression bench at fast on the schematic core (signoff/yerdar_schematic.toml) and on the extracted core (row ip1db)
   * - DR22
     - The loops bench repeated the core's mirror and clamp settings and the vce bench the divider ratio, so a change in the core would have left the benches checking another circuit.
     - stability and window evidence on a stale circuit
     - The stage settings, the copy's Vbe step and the divider ratio live in cells/yerdar_params.spice, which the core, the clamp and the benches read. The clamp-alone impedance moved to a bench of its own (zout), because the match cell's per-point operating point made it too slow beside the whole LNA.
     - zout and vce benches at every corner
   * - DR23
     - The kick ratio at B2 (0.047 at fast) is set by the base's slow recovery through Rb and Cis, and extraction adds capacitance there.
     - a row that can drift without instability
     - The measure is kept. On the extracted core with the centred match (Cis now 96 fF), the largest ratio at any corner is 0.015, at cold (`signoff run signoff/yerdar.toml` of 2026-12-22).
     - loops bench at every corner on the extracted core (row kick)

5. Review of the drawn core and the model
-----------------------------------------

The landed design was run again in a clean clone, and its cells, benches, layout script, extracted netlist, model and datasheet were read. Outside CI, the noise bench was run on the schematic core, ngspice's .sp noise parameters were taken at 76.5 GHz on both cores, and the compression bench was run at the passive crossing. Its cases are listed in the following table. DR24, DR27, DR29 and DR33 concern the model and the CI time, and were taken up after the gain was held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR24
     - The model fault (mirror 2's reference with four emitters) is not caught. The reference's base resistor of n Rb gives back most of its larger Vbe step, so Q2 keeps 27 to 58 % of its current and the model's S21 stays above 8 dB.
     - a required fault is missing, release blocked
     - The entry stays as a listed miss and the mirror is not weakened. A second circuit fault types Q2's emitter coil in the match cell, whose elements the model reads, as 77 pH instead of 7.7 pH, and the model's S21 falls to 2.0 to 5.7 dB. A mistyped Cis was tried first and moved the model's S21 at slow_fast_passives only to 9.23 dB at the least width that the floor plan holds, and a mistyped divider ratio (0.255) to 7.88 dB (behavioural model notes, section 6).
     - signoff's fault check on model_gain (model_emitter_coil caught at every corner, and model_mirror_emitters a listed miss) in the clean-clone .ci/run of commit dfcbf73
   * - DR25
     - The re-centring bought the band with noise: 4.35 dB at tt and 6.95 dB at slow_fast_passives on the extracted core, while Q1's own NFmin was 2.29 dB.
     - costs the noise row's margin
     - The noise shares were taken (RF design notes, section 12). Q1 was the largest share, then Q2, then the input line, the load across choke 1 and choke 1's loss. Q1 now has six emitters at 1 mA each and a 4 kohm base resistor, the load across choke 1 is gone and the second stage is degenerated instead (section 14).
     - noise bench at every corner, rows nf_margin (at most 6.0 dB) and nf_design (at most 3.8 dB at tt), with the shares printed by its post script
   * - DR26
     - At the same gain the extracted core's output P1dB was 0.5 to 2.2 dB above the schematic core's, so the specification's row, stated on the schematic, kept 0.19 dB at fast.
     - costs the compression row's margin
     - Explained from the stage waveforms (RF design notes, section 13): Q2 compresses first on both cores by cutting off its current, and the extracted wiring capacitance at C2 and the RF nodes raises Q2's load. The degenerated second stage holds at least -16 dBm on both cores.
     - compression bench on both configurations, rows ip1db_margin in yerdar and yerdar_schematic
   * - DR27
     - The model is compared at 76.5 GHz only, and its input P1dB differs from the extracted core's by up to 1.9 dB, because each stage's compression is fitted between 50 ohm ports.
     - a system simulation would trust a wrong model
     - Each stage's Y-matrix is fitted at 71, 76.5 and 82 GHz and its compression inside the LNA. The band error is at most 0.012 dB, and the transistors' compression at the model's own P1dB is 0.87 to 1.24 dB except at slow (1.28 dB), where stage 1's gain falls while Q2 compresses. That row stands in signoff/pending after three recorded fits (behavioural model notes, section 4).
     - model bench, rows model_band and model_compression at every corner, in the clean-clone .ci/run of commit dfcbf73
   * - DR28
     - The layout script restated the schematic's resistor formulas and divider ratio, so every size change was drawn by hand twice, and the layout notes wrongly said that the match does not compare resistor bodies.
     - a change to the core is drawn by hand twice
     - The script reads every size from the cells through yerdar/spice_params.py and stops on a size that its floor plan cannot hold. The layout notes, section 7, state what the match compares.
     - tests/test_layout_sizes.py (a divider ratio of 0.330, and a re-sized Cis with an rsil load, are drawn, matched and extracted in a copy) and lvs
   * - DR29
     - CI takes 44 to 51 minutes against the 30 that the specification aims at, mostly in the loops and compression transients on the extracted core.
     - CI past its aim
     - The transients solve with KLU (with a gmin of 1e-11 S or 1 Tohm at every node, without which its operating point failed at some corners), the .sp and .noise operating points start with gmin stepping, the followers are drawn as ten wide fingers (47 extracted sg13_hv_nmos instead of 227) with the width offset in each clamp's divider ratio, and the model's stage compression stops once both stages are 1 dB down. No check was eased, and the figures that moved are those of the wide fingers (inner loop notes, section 7). The tt run's length was not met again on the present design (loops took 927 s at tt and 900 to 1072 s elsewhere in the run of commit ac61e95), so its cause is not known (inner loop notes, section 7).
     - the clean-clone .ci/run of commit dfcbf73 took 15 minutes
   * - DR30
     - The input compression row was never run at the crossings. At fast transistors with slow passives the schematic core gave -18.35 dBm against -17 dBm, and at the opposite crossing the noise figure was 6.95 dB.
     - blocks ip1db at a combination the specification's ranges allow
     - Each configuration holds its binding crossing as a fifth locked corner. The MIMs' and resistors' share of the spread was taken (RF design notes, section 14), the load across choke 1 was removed, and Q2 is degenerated by a 7.7 pH emitter coil at the new core port E2.
     - compression on the schematic core and noise on the extracted core at those corners (rows ip1db and nf), and doc/notes/crossings.md for the crossings that no configuration holds
   * - DR33
     - A compression row of 0.5 to 1.5 dB at the model's own P1dB accepts P1dB errors of about -2.4 to +2 dB on the fast corner's curve, so the 1.9 dB error of the 50 ohm fit would pass it.
     - the row cannot fail on the error it was written for
     - The row model_compression holds 0.7 to 1.25 dB, about 1 dB of P1dB either way.
     - model bench, row model_compression, in the clean-clone .ci/run of commit dfcbf73

6. Power-down and views
-----------------------

The review of section 12 of the plan also found the cases in the following table, on the power-down mode and on the views that a chip's integrator takes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR31
     - With EN low the mirrors' pull-downs short IB1 and IB2 to VSS, so a bias block that stays on keeps delivering 3.25 mA at tt into VSS, while an idd_off taken at VDD alone reads under 0.2 uA.
     - the mode misses its aim while its row passes
     - A PMOS switch opens each clamp's divider at its top with EN low, and each mirror opens its IB pin on die (XMPIN, 0.1 um per uA of reference) behind the mirror's delay, after the pull-down has taken the reference node. The benches that move EN or the references, and the transient benches, feed the pins from a kit PMOS mirror (benches/bias_source.spice). idd_off counts VDD, IB1 and IB2 together from a transient (bias design notes, section 16).
     - idle bench at every corner, rows idd_off (at most 10 uA) and t_wake (at most 1 us), met in the clean-clone .ci/run of commit e6a45c9 (0.039 to 0.081 uA, 0.165 to 0.259 us)
   * - DR32
     - References leaving while EN is high, or together with EN's fall, stop the feed into the follower's gate before the gate switch closes, and VC rises.
     - blocks vce_ramp in a sequence that the power-down invites
     - The EN inverter drives ENB within about a nanosecond, so references withdrawn at EN's fall lift VC by only 1.6 to 3 mV. Each clamp also closes its gate switch on the loss of its feed (XMSENSE, XRSENSE, XMLOSS). With EN high that switch is too late: the stage currents fall within a few ns while the copy, degenerated by its emitter resistor, keeps most of the feed for tens of ns, and Vce reaches 1.42 to 1.51 V. Resizings, an ideal detector's bound and three detectors on the follower's own current did not hold 1.4 V (bias design notes, sections 16.6 and 16.13). Open: vce_ramp stands in signoff/pending, and the datasheet requires EN low before the references leave.
     - ramp bench at every corner at 3.6 V, runs 3 (withdrawn with EN high) and 4 (withdrawn at EN's fall), row vce_ramp, in the clean-clone .ci/run of commit e6a45c9 (run 4 at most 1.275 V, run 3 1.423 to 1.512 V, open)
   * - DR34
     - The LNA's two-port files hold the lumped match with its losses sized at 76.5 GHz or stitched from 25 segments, and neither can be joined to an integrator's drawn lines.
     - the delivered view misstates the IP
     - make touchstone writes, at every corner, the extracted core's own S-parameters at every port that the match cell meets, from 0.1 to 150 GHz, without the match cell, through the product code's N-port writer. Since Q2's emitter coil moved into the match cell, these are nine ports (RFI, E1, C1, VC1, I2, E2, C2, RFO, VC2). The LNA's own two-port is labelled valid from 72 to 81 GHz. make lef writes the core's LEF, which signoff's lef check judges, and xschem/ holds a symbol, schematic and test bench of yerdar_lna.
     - tests/test_touchstone.py and tests/test_core_ports.py (a known network, ports swapped, truncated files refused, and a known circuit through ngspice), the lef check of signoff/yerdar_core.toml and tests/test_xschem.py, passed in the clean-clone .ci/run of commit e6a45c9; make touchstone run at all five corners on the core before the power-down switches (joined with the match cell, within 2.1e-5 of the LNA's two-port), not again since
