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

* EN follows VDD, and the EN sweep sets it through vlevel alone.
vdd    vdd     0        {vdd}
een    en      enlevel  vdd  0  1
vlevel enlevel 0        0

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
let supply = v(vdd)
set vc1 = "$&vc1"
set vc2 = "$&vc2"
set ib1_on = "$&ib1_on"
set ib2_on = "$&ib2_on"
set supply = "$&supply"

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
  let vce_ref1  = v(xlna.xcore.xmirror1_c)
  let vce_ref2  = v(xlna.xcore.xmirror2_c)
  let vce_copy1 = v(xlna.xcore.feed1) - v(xlna.xcore.xmirror1_ecopy)
  let vce_copy2 = v(xlna.xcore.feed2) - v(xlna.xcore.xmirror2_ecopy)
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
    let error1 = vecmax(abs(v(xlna.xcore.xclamp1_m) - v(ratio1)*sweep))
    let error2 = vecmax(abs(v(xlna.xcore.xclamp2_m) - v(ratio2)*sweep))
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
* Reduced references
*------------------------------------------------------------------------------
* Both references at a fraction of their value, EN high, at the run's VDD.
* The copy's emitter resistor keeps the feed well above its share of a
* reduced reference, so the replica holds the gate too high and VC rises
* until the feed-loss switch trips. A point without a value (a missing probe
* or a failed operating point) shortens the list and fails the figure.
alter een gain = 1
set fractions = ( 1 0.8 0.6 0.5 0.4 0.3 0.25 0.2 0.15 0.12 0.1 0.08 0.06 0.05 0.04 0.03 0.02 0.01 0.005 )
set tops = ( )
set last = $curplot
foreach fraction $fractions
  let scaled1 = $fraction*$ib1_on
  let scaled2 = $fraction*$ib2_on
  set scaled1 = "$&scaled1"
  set scaled2 = "$&scaled2"
  alter ib1 dc = $scaled1
  alter ib2 dc = $scaled2
  op
  strcmp same $curplot $last
  set last = $curplot

  let vce_q1    = v(xlna.c1) - v(xlna.e1)
  let vce_q2    = v(xlna.c2) - v(xlna.e2)
  let vce_ref1  = v(xlna.xcore.xmirror1_c)
  let vce_ref2  = v(xlna.xcore.xmirror2_c)
  let vce_copy1 = v(xlna.xcore.feed1) - v(xlna.xcore.xmirror1_ecopy)
  let vce_copy2 = v(xlna.xcore.feed2) - v(xlna.xcore.xmirror2_ecopy)
  let probes    = vce_q1 + vce_q2 + vce_ref1 + vce_ref2 + vce_copy1 + vce_copy2

  let top = vce_q1
  foreach vector vce_q2 vce_ref1 vce_ref2 vce_copy1 vce_copy2
    let top = top*(top ge $vector) + $vector*(top lt $vector)
  end
  let checked = top + 0*probes
  if $same ne 0
    set tops = ( $tops "$&checked" )
  end
end
setplot const
compose partial_tops values $tops
compose partial_fractions values $fractions
if length(partial_tops) = length(partial_fractions)
  let vce_partial = vecmax(partial_tops)
  let partial_at  = vecmax(partial_fractions*(partial_tops ge vce_partial))
  set partial    = "$&vce_partial"
  set partial_at = "$&partial_at"
end
alter ib1 dc = $ib1_on
alter ib2 dc = $ib2_on

*------------------------------------------------------------------------------
* EN switching level
*------------------------------------------------------------------------------
* EN is swept from VSS to VDD, at the run's VDD and at 3.0 V. The level is
* where Ic1 + Ic2 pass half their value with EN at VDD, and the IP counts as
* off below their first 1 % and as on above their last 99 %.
alter een gain = 0
save all @q.xlna.xcore.xq1.qnpn13g2[ic] @q.xlna.xcore.xq2.qnpn13g2[ic]
foreach pass 1 2
  set rail = $supply
  if $pass = 2
    set rail = 3.0
  end
  alter vdd dc = $rail
  dc vlevel 0 $rail 2m
  let stages = @q.xlna.xcore.xq1.qnpn13g2[ic] + @q.xlna.xcore.xq2.qnpn13g2[ic]
  let excess = stages - 0.5*stages[length(stages) - 1]
  let above  = stages - 0.01*stages[length(stages) - 1]
  let below  = stages - 0.99*stages[length(stages) - 1]
  meas dc switching when excess=0 cross=1
  meas dc off_edge  when above=0  cross=1
  meas dc on_edge   when below=0  cross=last

  * Between the two edges the mirrors are partly pulled down, which acts
  * as a reduced reference.
  let vce_q1    = v(xlna.c1) - v(xlna.e1)
  let vce_q2    = v(xlna.c2) - v(xlna.e2)
  let vce_ref1  = v(xlna.xcore.xmirror1_c)
  let vce_ref2  = v(xlna.xcore.xmirror2_c)
  let vce_copy1 = v(xlna.xcore.feed1) - v(xlna.xcore.xmirror1_ecopy)
  let vce_copy2 = v(xlna.xcore.feed2) - v(xlna.xcore.xmirror2_ecopy)
  let probes    = vce_q1 + vce_q2 + vce_ref1 + vce_ref2 + vce_copy1 + vce_copy2
  let top = vecmax(vce_q1)
  foreach vector vce_q2 vce_ref1 vce_ref2 vce_copy1 vce_copy2
    let peak = vecmax($vector)
    let top  = top*(top ge peak) + peak*(top lt peak)
  end
  let checked = top + 0*vecmax(probes)

  * A sweep that stopped short of the rail leaves the pass without a level.
  let reached = v(en)[length(stages) - 1]
  if abs(reached - $rail) lt 1m
    set level_$pass = "$&switching"
    set off_$pass   = "$&off_edge"
    set on_$pass    = "$&on_edge"
    set sweep_$pass = "$&checked"
  end
end
alter vdd dc = $supply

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

let vce_partial = $partial
let fraction    = $partial_at
let en_level    = $level_1
let en_level_3v = $level_2
let en_off      = $off_1
let en_off_3v   = $off_2
let en_on       = $on_1
let en_on_3v    = $on_2
let sweep_one   = $sweep_1
let sweep_two   = $sweep_2
let vce_en      = (sweep_one + sweep_two + abs(sweep_one - sweep_two))/2
echo "vce_partial_max_v = $&vce_partial"
echo "partial_peak_fraction = $&fraction"
echo "en_threshold_v = $&en_level"
echo "en_threshold_3v0_v = $&en_level_3v"
echo "en_off_max_v = $&en_off"
echo "en_off_max_3v0_v = $&en_off_3v"
echo "en_on_min_v = $&en_on"
echo "en_on_min_3v0_v = $&en_on_3v"
echo "vce_en_sweep_max_v = $&vce_en"
.endc

.end
