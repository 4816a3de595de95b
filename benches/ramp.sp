Yerdar LNA collector-emitter voltages through power-up and enable
*==============================================================================
* ramp.sp  Supply ramp, late and withdrawn bias, EN toggle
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

* The DC values only carry vdd and ptat into the control block.
vdd    vdd   0      dc {vdd}             pwl(0 0 1u {vdd})
ven    en    vdd    dc 0                 pwl(0 0 2u 0 2.002u {-vdd} 3u {-vdd} 3.002u 0)

* The bias block runs from VDD, so its outputs grow with the ramp.
iref1  0     ref1   dc {stage1_ie*ptat}  pwl(0 {stage1_ie*ptat} 1u {stage1_ie*ptat})
iref2  0     ref2   dc {stage2_ie*ptat}  pwl(0 {stage2_ie*ptat} 1u {stage2_ie*ptat})
xsrc1  vdd   ref1   ib1  bias_source
xsrc2  vdd   ref2   ib2  bias_source

rsrc   rfin  0      50
rload  rfout 0      50

* KLU solves the extracted core's matrix in a quarter of Sparse's time, with
* the same waveforms. Its operating point found a singular matrix at
* slow_fast_passives until every node got 1 Tohm to ground (rshunt).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu rshunt=1e12

let supply = @vdd[dc]
let bias1  = @iref1[dc]
let bias2  = @iref2[dc]
set supply = "$&supply"
set bias1  = "$&bias1"
set bias2  = "$&bias2"

save v(xlna.c1) v(xlna.e1) v(xlna.c2) v(xlna.e2) v(xlna.vc1) v(xlna.vc2)
+    v(xlna.xcore.xmirror1_c) v(xlna.xcore.xmirror2_c)
+    v(xlna.xcore.feed1) v(xlna.xcore.xmirror1_ecopy)
+    v(xlna.xcore.feed2) v(xlna.xcore.xmirror2_ecopy)

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------
* Every run ramps VDD from 0 to its full value in 1 us with the bias present,
* except run 2, whose bias arrives at 1.5 us. Run 1 takes EN low from 2 to
* 3 us, so that the pins open and close again. Runs 3 and 4 withdraw the
* reference currents at 2 us, run 3 with EN high throughout and run 4 with
* EN falling at the same instant.
set previous = none
foreach run 1 2 3 4
  alter @vdd[pwl] = [ 0 0 1u $supply ]
  alter @iref1[pwl] = [ 0 $bias1 1u $bias1 ]
  alter @iref2[pwl] = [ 0 $bias2 1u $bias2 ]
  alter @ven[pwl] = [ 0 0 ]
  set stop = 3u
  set samples = 301

  if $run = 1
    alter @ven[pwl] = [ 0 0 2u 0 2.002u -$supply 3u -$supply 3.002u 0 ]
    set stop = 4u
    set samples = 401
  end
  if $run = 2
    alter @iref1[pwl] = [ 0 0 1.5u 0 1.51u $bias1 ]
    alter @iref2[pwl] = [ 0 0 1.5u 0 1.51u $bias2 ]
    set stop = 2.5u
    set samples = 251
  end
  if $run ge 3
    alter @iref1[pwl] = [ 0 $bias1 2u $bias1 2.002u 0 ]
    alter @iref2[pwl] = [ 0 $bias2 2u $bias2 2.002u 0 ]
  end
  if $run = 4
    alter @ven[pwl] = [ 0 0 2u 0 2.002u -$supply ]
  end

  tran 1n $stop 0 2n

  * A run that stopped short, or never started, leaves an older plot
  * current. Its figures and traces are then left unset, which fails
  * vce_max_v below.
  set source  = $curplot
  let reached = time[length(time) - 1]
  set complete = 0
  strcmp same $source $previous
  if abs(reached - $stop) lt 1p
    if $same ne 0
      set complete = 1
    end
  end
  set previous = $source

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

  * Rise of each collector's clamp above its level just before the event
  if $run ne 2
    meas tran before1 find v(xlna.vc1) at=1.99u
    meas tran before2 find v(xlna.vc2) at=1.99u
    meas tran after1  max  v(xlna.vc1) from=1.99u to=$stop
    meas tran after2  max  v(xlna.vc2) from=1.99u to=$stop
    let lift1 = after1 - before1
    let lift2 = after2 - before2
    let lift  = 1e3*(lift1 + lift2 + abs(lift1 - lift2))/2
  end

  if $complete = 1
    if $run = 1
      meas tran rise   max checked from=0     to=1.99u
      meas tran toggle max checked from=1.99u to=4u
      set rise        = "$&rise"
      set toggle      = "$&toggle"
      set lift_toggle = "$&lift"
    end
    if $run = 2
      meas tran late   max checked from=0     to=2.5u
      set late = "$&late"
    end
    if $run = 3
      meas tran withdrawn max checked from=0 to=3u
      set withdrawn      = "$&withdrawn"
      set lift_withdrawn = "$&lift"
    end
    if $run = 4
      meas tran withdrawn_off max checked from=0 to=3u
      set withdrawn_off      = "$&withdrawn_off"
      set lift_withdrawn_off = "$&lift"
    end
  end

  * Traces for the datasheet, on a 10 ns grid in a plot of their own. The
  * figures above come from the solver's own time points.
  if $complete = 1
    setplot new
    let time = 10n*vector($samples)
    setscale time
    foreach vector vce_q1 vce_q2 vce_ref1 vce_ref2 vce_copy1 vce_copy2
      let $vector = interpolate({$source}.$vector)
    end
    wrdata vce_run{$run}.dat vce_q1 vce_q2 vce_ref1 vce_ref2 vce_copy1 vce_copy2
    setplot $source
  else
    echo "run $run failed" > vce_run{$run}.dat
  end
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
* Written out, so that a run which gave no value fails the figure.
let rise          = $rise
let toggle        = $toggle
let late          = $late
let withdrawn     = $withdrawn
let withdrawn_off = $withdrawn_off
let pair_one   = (rise + toggle + abs(rise - toggle))/2
let pair_two   = (late + withdrawn + abs(late - withdrawn))/2
let pair_both  = (pair_one + pair_two + abs(pair_one - pair_two))/2
let vce_max    = (pair_both + withdrawn_off + abs(pair_both - withdrawn_off))/2
let lift_toggle        = $lift_toggle
let lift_withdrawn     = $lift_withdrawn
let lift_withdrawn_off = $lift_withdrawn_off
echo "vce_max_v = $&vce_max"
echo "vce_rise_max_v = $&rise"
echo "vce_toggle_max_v = $&toggle"
echo "vce_late_max_v = $&late"
echo "vce_withdrawn_max_v = $&withdrawn"
echo "vce_withdrawn_off_max_v = $&withdrawn_off"
echo "vc_lift_toggle_mv = $&lift_toggle"
echo "vc_lift_withdrawn_mv = $&lift_withdrawn"
echo "vc_lift_withdrawn_off_mv = $&lift_withdrawn_off"
.endc

.end
