Yerdar inner loops, clamp output impedance and kicked transient
*==============================================================================
* loops.sp  Clamp output impedance and kick decay
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice

*------------------------------------------------------------------------------
* Supply, enable and stage collectors
*------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en       vdd      0
vcol     vcol     0        1.15

*------------------------------------------------------------------------------
* Clamp 1 alone
*------------------------------------------------------------------------------
* Each clamp is fed by its own mirror, whose base drives a stage transistor
* with its collector on a bench source. The stage current is drawn from VC
* by an ideal sink, so the 1 A probe sees the clamp alone.
ib1a     0        ib1a     {stage1_ie*ptat}
venb1a   enb1a    0        0
xmirror1 ib1a     base1a   feed1a   enb1a    0        yerdar_mirror
+        n={stage1_n}  rb={base_rb}  ie={stage1_ie}  re={stage1_re}  step={stage1_step}
xq1a     vcol     base1a   0        0        npn13G2  Nx={stage1_n}
xclamp1  vdd      vc1a     feed1a   enb1a    0        yerdar_clamp   ic={stage1_ic}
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
xmirror2 ib2a     base2a   feed2a   enb2a    0        yerdar_mirror
+        n={stage2_n}  rb={base_rb}  ie={stage2_ie}  re={stage2_re}  step={stage2_step}
xq2a     vcol     base2a   0        0        npn13G2  Nx={stage2_n}
xclamp2  vdd      vc2a     feed2a   enb2a    0        yerdar_clamp   ic={stage2_ic}
isink2a  vc2a     0        {stage2_ic*ptat}
iprobe2  0        vc2a     dc 0  ac 1

* estimated wire loads
cwire_vc2a   vc2a         0  10f
cwire_gate2a xclamp2.g    0  5f

*------------------------------------------------------------------------------
* Whole LNA for the kicks
*------------------------------------------------------------------------------
* fq = 1 GHz keeps every Q at 15 or more down to 1 GHz in the transient.
xlna     rfin     rfout    vdd      0        ib1      ib2      en  yerdar_lna  fq=1e9
ib1      0        ib1      {stage1_ie*ptat}
ib2      0        ib2      {stage2_ie*ptat}
rsource  rfin     0        50
rload    rfout    0        50

* 1 ps kicks, each switched on in turn
ikickvc1 0        xlna.vc1        pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickvc2 0        xlna.vc2        pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickc1  0        xlna.c1         pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickb2  0        xlna.xcore.b2   pulse(0 0 200p 0.1p 0.1p 1p 1)

.control
set num_threads=1

* Vectors made in the const plot outlive every analysis, so each value that a
* later step reads is made there first.
setplot const
let kick_at  = 200p
let stop     = 2.2n
let vpre     = 0
let first    = 0
let ring     = 0
let drift    = 0
let ratio    = 0
let worst    = 0
let tend     = 0
let index    = 0

* a value left at -1e30 means the analysis gave no vector
let zmin1    = -1e30
let zmin2    = -1e30

*------------------------------------------------------------------------------
* Clamp output impedance
*------------------------------------------------------------------------------
* The match cell's hertz-dependent resistors make every AC point of the whole
* deck slow (about 0.15 s), so the sweep keeps to 50 points a decade.
ac dec 50 0.1e9 150e9
let zmin1 = vecmin(real(v(vc1a)))
let zmin2 = vecmin(real(v(vc2a)))
if zmin1 lt -1e29 | zmin2 lt -1e29
  echo "loops: no output impedance"
  quit 1
end
let zout_re_min_ohm = zmin1
if zmin2 lt zmin1
  let zout_re_min_ohm = zmin2
end
echo "zout1_re_min_ohm = $&zmin1"
echo "zout2_re_min_ohm = $&zmin2"
echo "zout_re_min_ohm = $&zout_re_min_ohm"

*------------------------------------------------------------------------------
* Kicks
*------------------------------------------------------------------------------
* The ratio is the largest deviation from the pre-kick value 1 to 2 ns after
* the kick over the largest within the first ns. The integration stays
* trapezoidal, because gear's numerical damping would hide a slow growth.
set nodes = ( xlna.vc1 xlna.vc2 xlna.c1 xlna.xcore.b2 )
set kicks = ( ikickvc1 ikickvc2 ikickc1 ikickb2 )
set names = ( vc1 vc2 c1 b2 )
let index = 1
while index le 4
  set node = $nodes[$&index]
  set kick = $kicks[$&index]
  set name = $names[$&index]

  alter @{$kick}[pulse] = [ 0 5m 200p 0.1p 0.1p 1p 1 ]
  tran 1p 2.2n 0 0.2p
  alter @{$kick}[pulse] = [ 0 0 200p 0.1p 0.1p 1p 1 ]

  * each run's plot is dropped at the end, so a failed run finds no time
  let tend  = 0
  let drift = -1
  let first = -1
  let ring  = -1
  let tend  = time[length(time) - 1]
  if tend lt stop*0.999
    echo "loops: kick at $name stopped at $&tend s"
    quit 1
  end

  let vpre      = v($node)[0]
  let deviation = abs(v($node) - vpre)
  let drift     = vecmax(deviation*(time lt kick_at))
  let first     = vecmax(deviation*(time ge kick_at)*(time lt kick_at + 1n))
  let ring      = vecmax(deviation*(time ge kick_at + 1n)*(time le kick_at + 2n))
  * 5 fC moves every kicked node by a few mV or more, so a first peak under
  * 0.1 mV means the kick never fired
  if first lt 1e-4 | ring lt 0 | drift lt 0
    echo "loops: kick at $name moved nothing"
    quit 1
  end
  if drift gt 0.01*first
    echo "loops: $name was not settled before its kick"
    quit 1
  end
  let ratio = ring/first
  echo "kick_ratio_$name = $&ratio"
  if ratio gt worst
    let worst = ratio
  end
  destroy $curplot
  let index = index + 1
end
echo "kick_ratio_max = $&worst"
.endc

.end
