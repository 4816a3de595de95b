Yerdar LNA collector-emitter voltages in DC
*==============================================================================
* vce.sp  DC collector window over VDD, bias and enable
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice
.include bias_source.spice

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
xlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna

vdd    vdd   0      {vdd}
een    en    0      vdd  0  1

* The bias block's PMOS outputs run from VDD, so an open pin stops them.
ib1    0     ref1   {stage1_ie*ptat}
ib2    0     ref2   {stage2_ie*ptat}
xsrc1  vdd   ref1   ib1  bias_source
xsrc2  vdd   ref2   ib2  bias_source

rsrc   rfin  0      50
rload  rfout 0      50

* carry the clamps' divider ratios into the control block
vratio1 ratio1 0    {divider_k1}
vratio2 ratio2 0    {divider_k2}

.control
set num_threads=1
option reltol=1e-4

*------------------------------------------------------------------------------
* Collector levels at the run's VDD
*------------------------------------------------------------------------------
op
let vc1 = v(xlna.vc1)
let vc2 = v(xlna.vc2)
let ib1_on = @ib1[dc]
let ib2_on = @ib2[dc]
set vc1 = "$&vc1"
set vc2 = "$&vc2"
set ib1_on = "$&ib1_on"
set ib2_on = "$&ib2_on"

*------------------------------------------------------------------------------
* VDD sweeps: bias on, bias absent, EN low
*------------------------------------------------------------------------------
* Case 1 has the bias on, case 2 the bias absent, case 3 EN low.
foreach case 1 2 3
  if $case = 2
    alter ib1 dc = 0
    alter ib2 dc = 0
  end
  if $case = 3
    alter ib1 dc = $ib1_on
    alter ib2 dc = $ib2_on
    alter een gain = 0
  end

  dc vdd 3.0 3.6 0.05
  let sweep     = v(vdd)

  let vce_q1    = v(xlna.c1) - v(xlna.e1)
  let vce_q2    = v(xlna.c2) - v(xlna.e2)
  let vce_ref1  = v(xlna.xcore.xmirror1.c)
  let vce_ref2  = v(xlna.xcore.xmirror2.c)
  let vce_copy1 = v(xlna.xcore.feed1) - v(xlna.xcore.xmirror1.ecopy)
  let vce_copy2 = v(xlna.xcore.feed2) - v(xlna.xcore.xmirror2.ecopy)
  let probes    = vce_q1 + vce_q2 + vce_ref1 + vce_ref2 + vce_copy1 + vce_copy2

  let top = vecmax(vce_q1)
  foreach vector vce_q2 vce_ref1 vce_ref2 vce_copy1 vce_copy2
    let peak = vecmax($vector)
    if peak gt top
      let top = peak
    end
  end

  * The last index fails the case if the sweep stopped short of 3.6 V.
  let checked = top + 0*vecmax(probes) + 0*sweep[12]
  set top_$case = "$&checked"

  * With EN low the divider is off and M sits at VSS.
  if $case < 3
    let error1 = vecmax(abs(v(xlna.xcore.xclamp1.m) - v(ratio1)*sweep))
    let error2 = vecmax(abs(v(xlna.xcore.xclamp2.m) - v(ratio2)*sweep))
    let error  = (error1 + error2 + abs(error1 - error2))/2
    set error_$case = "$&error"
  end

  if $case = 1
    let vcb1 = vecmin(v(xlna.c1) - v(xlna.xcore.b1))
    let vcb2 = vecmin(v(xlna.c2) - v(xlna.xcore.b2))
    let vcb  = (vcb1 + vcb2 - abs(vcb1 - vcb2))/2
    set vcb_1 = "$&vcb"
  end
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
* Written out, so that a case which gave no value fails the figure.
let vce_on      = $top_1
let vce_absent  = $top_2
let vce_off     = $top_3
let vce_pair    = (vce_on + vce_absent + abs(vce_on - vce_absent))/2
let vce_dc_max  = (vce_pair + vce_off + abs(vce_pair - vce_off))/2
let m_error     = ($error_1 + $error_2 + abs($error_1 - $error_2))/2
let vcb_min     = $vcb_1
let vc1         = $vc1
let vc2         = $vc2
echo "vce_dc_max_v = $&vce_dc_max"
echo "vce_on_max_v = $&vce_on"
echo "vce_absent_max_v = $&vce_absent"
echo "vce_off_max_v = $&vce_off"
echo "vc1_v = $&vc1"
echo "vc2_v = $&vc2"
echo "vcb_min_v = $&vcb_min"
echo "m_error_v = $&m_error"
.endc

.end
