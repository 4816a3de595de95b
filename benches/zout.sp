Yerdar clamp output impedance
*==============================================================================
* zout.sp  Output impedance of each clamp alone
*==============================================================================

.include ../cells/yerdar_params.spice
.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice

*------------------------------------------------------------------------------
* Supply and stage collectors
*------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vcol     vcol     0        1.15

*------------------------------------------------------------------------------
* Clamp 1 alone
*------------------------------------------------------------------------------
* Each clamp is fed by its own mirror, whose base drives a stage transistor
* with its collector on a bench source. The stage current is drawn from VC
* by an ideal sink, so the 1 A probe sees the clamp alone.
ib1a     0        ib1a     {stage1_ie*ptat}
venb1a   enb1a    0        0
xmirror1 ib1a     base1a   feed1a   enb1a    vdd      0        yerdar_mirror
+        n={stage1_n}  rb={stage1_rb}  ie={stage1_ie}  re={stage1_re}  step={stage1_step}
xq1a     vcol     base1a   0        0        npn13G2  Nx={stage1_n}
xclamp1  vdd      vc1a     feed1a   enb1a    0        yerdar_clamp   ic={stage1_ic}  ratio={divider_k1}
isink1a  vc1a     0        {stage1_ic*ptat}
iprobe1  0        vc1a     dc 0  ac 1

* estimated wire loads
cwire_vc1a   vc1a         0  10f
cwire_gate1a xclamp1.g    0  5f

*------------------------------------------------------------------------------
* Clamp 2 alone
*------------------------------------------------------------------------------
ib2a     0        ib2a     {stage2_ie*ptat}
venb2a   enb2a    0        0
xmirror2 ib2a     base2a   feed2a   enb2a    vdd      0        yerdar_mirror
+        n={stage2_n}  rb={stage2_rb}  ie={stage2_ie}  re={stage2_re}  step={stage2_step}
xq2a     vcol     base2a   0        0        npn13G2  Nx={stage2_n}
xclamp2  vdd      vc2a     feed2a   enb2a    0        yerdar_clamp   ic={stage2_ic}  ratio={divider_k2}
isink2a  vc2a     0        {stage2_ic*ptat}
iprobe2  0        vc2a     dc 0  ac 1

* estimated wire loads
cwire_vc2a   vc2a         0  10f
cwire_gate2a xclamp2.g    0  5f

.control
set num_threads=1

* a value left at -1e30 means the analysis gave no vector
let zmin1    = -1e30
let zmin2    = -1e30

*------------------------------------------------------------------------------
* Clamp output impedance
*------------------------------------------------------------------------------
ac dec 50 0.1e9 150e9
let zmin1 = vecmin(real(v(vc1a)))
let zmin2 = vecmin(real(v(vc2a)))
if zmin1 lt -1e29 | zmin2 lt -1e29
  echo "zout: no output impedance"
  quit 1
end
let zout_re_min_ohm = zmin1
if zmin2 lt zmin1
  let zout_re_min_ohm = zmin2
end
echo "zout1_re_min_ohm = $&zmin1"
echo "zout2_re_min_ohm = $&zmin2"
echo "zout_re_min_ohm = $&zout_re_min_ohm"

.endc

.end
