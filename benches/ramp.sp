Yerdar LNA collector-emitter voltages through power-up and enable
*==============================================================================
* ramp.sp  Supply ramp, late bias and EN toggle
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
xlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna

* The DC values only carry vdd and ptat into the control block.
vdd    vdd   0      dc {vdd}          pwl(0 0 1u {vdd})
ib1    0     ib1    dc {stage1_ie*ptat}    pwl(0 {stage1_ie*ptat} 1u {stage1_ie*ptat})
ib2    0     ib2    dc {stage2_ie*ptat}   pwl(0 {stage2_ie*ptat} 1u {stage2_ie*ptat})
ven    en    vdd    dc 0              pwl(0 0 2u 0 2.002u {-vdd} 3u {-vdd} 3.002u 0)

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

let bias1  = @ib1[dc]
let bias2  = @ib2[dc]
set bias1  = "$&bias1"
set bias2  = "$&bias2"

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------
* Run 1 has the bias from the start and EN low from 2 to 3 us. In run 2 the
* bias arrives at 1.5 us, after VDD has settled.
foreach run 1 2
  if $run = 2
    alter @ib1[pwl] = [ 0 0 1.5u 0 1.51u $bias1 2.5u $bias1 ]
    alter @ib2[pwl] = [ 0 0 1.5u 0 1.51u $bias2 2.5u $bias2 ]
    alter @ven[pwl] = [ 0 0 2.5u 0 ]
    tran 1n 2.5u 0 2n
    set stop    = 2.5u
    set samples = 251
  else
    tran 1n 4u 0 2n
    set stop    = 4u
    set samples = 401
  end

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

  if $run = 1
    meas tran rise   max checked from=0     to=1.99u
    meas tran toggle max checked from=1.99u to=4u
    set rise   = "$&rise"
    set toggle = "$&toggle"
  else
    meas tran late   max checked from=0     to=2.5u
    set late   = "$&late"
  end

  * Traces for the datasheet, on a 10 ns grid in a plot of their own. The
  * figures above come from the solver's own time points. A run that stopped
  * short leaves an older plot current, so the traces are written only when
  * the plot ends at this run's stop time.
  set source  = $curplot
  let reached = time[length(time) - 1]
  if abs(reached - $stop) lt 1p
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
let rise    = $rise
let toggle  = $toggle
let late    = $late
let pair    = (rise + toggle + abs(rise - toggle))/2
let vce_max = (pair + late + abs(pair - late))/2
echo "vce_max_v = $&vce_max"
echo "vce_rise_max_v = $&rise"
echo "vce_toggle_max_v = $&toggle"
echo "vce_late_max_v = $&late"
.endc

.end
