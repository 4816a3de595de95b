Yerdar model check, transistor LNA at the model's P1dB
*==============================================================================
* model_check.sp  The LNA on transistors at two powers at 76.5 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the cells, the bias settings,
* the LNA's top cell and the two available powers in dBm (pin_small and
* pin_model, as .csparam) ahead of this deck. Start-up, grid and window are
* those of the compression bench.

.option method=gear reltol=1e-4
.option klu

* KLU's operating point gave every node NaN at slow_fast_passives with no
* help, and failed at tt once the power-down switches were added with 1e12
* ohm from every node to ground. A gmin of 1e-11 S clears both, as in the
* compression bench.
.option gmin=1e-11

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
xlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq=76.5e9

vdd    vdd   0      {vdd}
ven    en    vdd    0
* The references come from the bias block's PMOS outputs on VDD. An ideal
* source into the IB pin left KLU's operating point without a solution once
* the pin switch was added.
iref1  0     ref1   {stage1_ie*ptat}
iref2  0     ref2   {stage2_ie*ptat}
xsrc1  vdd   ref1   ib1    bias_source
xsrc2  vdd   ref2   ib2    bias_source

*------------------------------------------------------------------------------
* Source and load
*------------------------------------------------------------------------------
vsrc   src   0      dc 0  sin(0 10m 76.5G)
rsrc   src   rfin   50
rload  rfout 0      50

* run number, read back to tell a finished run from a failed one
vmark  mark  0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

let period   = 1/76.5e9
let settle   = 400e-12
let step     = period/64
let stop     = settle + 8*period
compose powers values ($&pin_small) ($&pin_model)
let index    = 0
let mark     = -1

save v(src) v(rfout) v(mark)

while index lt 2
  let power = powers[index]
  let amplitude = sqrt(8*50*1e-3*10^(power/10))
  alter @vsrc[sin] = [ 0 $&amplitude 76.5e9 ]
  alter vmark = $&index
  tran $&step $&stop $&settle $&step
  let mark = v(mark)[0]
  set name = check_{$&index}.dat
  if mark eq index
    linearize v(src) v(rfout)
    wrdata $name v(src) v(rfout)
  else
    echo "run $&index failed" > $name
  end
  let index = index + 1
end
.endc

.end
