Yerdar model two-tone sweep
*==============================================================================
* model_twotone.sp  Two tones 10 MHz apart around 76.5 GHz
*==============================================================================
* yerdar.sweeps puts the corner's bias settings and the model card ahead of
* this deck, as for model_tone.sp. The 100 ns window holds a whole number of
* periods of both tones and of both third-order products, so a fit at those
* four frequencies separates them exactly.

.control
pre_osdi yerdar_lna.osdi
.endc

.param ftone1 = 76.495e9
.param ftone2 = 76.505e9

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
vsrc1  src   mid    dc 0  sin(0 10m {ftone1})
vsrc2  mid   0      dc 0  sin(0 10m {ftone2})
rsrc   src   rfin   50
rload  rfout 0      50

* run number, read back to tell a finished run from a failed one
vmark  mark  0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 32 points a period of the carrier, 200 ps to settle, then 100 ns
let step   = 1/(32*76.5e9)
let settle = 200e-12
let stop   = settle + 100e-9
let power  = -40
let index  = 0
let mark   = -1

while power le -20
  let amplitude = sqrt(8*50*1e-3*10^(power/10))
  alter @vsrc1[sin] = [ 0 $&amplitude 76.495e9 ]
  alter @vsrc2[sin] = [ 0 $&amplitude 76.505e9 ]
  alter vmark = $&index
  tran $&step $&stop $&settle $&step
  let mark = v(mark)[0]
  set name = twotone_0{$&index}.dat
  if mark eq index
    linearize v(rfout)
    wrdata $name v(rfout)
  else
    echo "run $&index failed" > $name
  end
  let power = power + 5
  let index = index + 1
end
.endc

.end
