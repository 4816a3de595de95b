*==============================================================================
* yerdar_core.spice  Two-stage npn13G2 core with bias and clamps
*==============================================================================

.include yerdar_params.spice
.include yerdar_mirror.spice
.include yerdar_clamp.spice

.subckt yerdar_core RFI E1 C1 VC1 I2 E2 C2 RFO VC2 VDD VSS IB1 IB2 EN

*------------------------------------------------------------------------------
* RF transistors
*------------------------------------------------------------------------------
xq1      c1    b1    e1    vss   npn13G2  Nx={stage1_n}
xq2      c2    b2    e2    vss   npn13G2  Nx={stage2_n}

*------------------------------------------------------------------------------
* Bias and collector clamps
*------------------------------------------------------------------------------
xmirror1 ib1   b1    feed1 enb   vdd   vss   yerdar_mirror
+        n={stage1_n}  rb={stage1_rb}  ie={stage1_ie}  re={stage1_re}  step={stage1_step}
xmirror2 ib2   b2    feed2 enb   vdd   vss   yerdar_mirror
+        n={stage2_n}  rb={stage2_rb}  ie={stage2_ie}  re={stage2_re}  step={stage2_step}
xclamp1  vdd   vc1   feed1 enb   vss   yerdar_clamp   ic={stage1_ic}  ratio={divider_k1}
xclamp2  vdd   vc2   feed2 enb   vss   yerdar_clamp   ic={stage2_ic}  ratio={divider_k2}

*------------------------------------------------------------------------------
* Coupling and decoupling MIMs
*------------------------------------------------------------------------------
* Cin and Cout are 400 fF (5.2 ohm at 76.5 GHz). Cis is 122 fF and is part
* of the interstage match, in series with Q2's input and with choke 1 as the
* shunt element.
xcin     rfi   b1    cap_cmim  w=16.33u  l=16.33u
xcis     i2    b2    cap_cmim  w=9u      l=9u
xcout    c2    rfo   cap_cmim  w=16.33u  l=16.33u
xcdd     vdd   vss   cap_cmim  w=40u     l=40u

*------------------------------------------------------------------------------
* Output return
*------------------------------------------------------------------------------
* 2 kOhm from RFO to ground costs 0.03 dB in band. Below 1 GHz the output
* port otherwise sees only reactances, and mu falls to 1.0006.
xrret    rfo   vss   vss   rppd  w=1u  l=7.51u

*------------------------------------------------------------------------------
* Enable inverter
*------------------------------------------------------------------------------
* ENB must close both gate switches within about 1 ns of EN's fall, before
* a reference withdrawn at the same edge stops the stage currents. A 1 um
* PMOS took 10 to 20 ns to charge the divider switches' gates, and VC rose
* by up to 0.16 V meanwhile.
xpen     enb   en    vdd   vdd   sg13_hv_pmos  w=40u   l=0.45u  ng=4
+        as=12p    ad=12p    ps=82.4u   pd=82.4u
xnen     enb   en    vss   vss   sg13_hv_nmos  w=20u   l=0.45u  ng=2
+        as=6p     ad=6p     ps=41.2u   pd=41.2u

.ends yerdar_core
