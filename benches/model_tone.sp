Yerdar model long compression sweep
*==============================================================================
* model_tone.sp  One tone from -40 to +5 dBm through the model
*==============================================================================
* yerdar.sweeps puts the corner's bias settings, the model card with its fq,
* and the tone's frequency ftone as .param and .csparam ahead of this deck,
* and copies the compiled model into the run folder.

.control
pre_osdi yerdar_lna.osdi
.endc

*------------------------------------------------------------------------------
* Model and bias
*------------------------------------------------------------------------------
nlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna_fit

vdd    vdd   0      {vdd}
ven    en    vdd    0
ib1    0     ib1    {stage1_ie*ptat}
ib2    0     ib2    {stage2_ie*ptat}

*------------------------------------------------------------------------------
* Source and load
*------------------------------------------------------------------------------
vsrc   src   0      dc 0  sin(0 10m {ftone})
rsrc   src   rfin   50
rload  rfout 0      50

* run number, read back to tell a finished run from a failed one
vmark  mark  0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 200 ps for the match to settle, then eight whole periods
let period = 1/ftone
let step   = period/64
let settle = 200e-12
let stop   = settle + 8*period
let power  = -40
let index  = 0
let mark   = -1

* A failed run leaves the previous plot current, which holds an older mark.
* Its file then gets a line that the sweep's reader refuses.
while power le 5
  let amplitude = sqrt(8*50*1e-3*10^(power/10))
  alter @vsrc[sin] = [ 0 $&amplitude $&ftone ]
  alter vmark = $&index
  tran $&step $&stop $&settle $&step
  let mark = v(mark)[0]
  if index lt 10
    set name = tone_0{$&index}.dat
  else
    set name = tone_{$&index}.dat
  end
  if mark eq index
    linearize v(src) v(rfout)
    wrdata $name v(src) v(rfout)
  else
    echo "run $&index failed" > $name
  end
  let power = power + 1
  let index = index + 1
end
.endc

.end
