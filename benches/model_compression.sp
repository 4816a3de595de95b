Yerdar model stage compression
*==============================================================================
* model_compression.sp  Both stages driven inside the LNA at 76.5 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the cells, the bias settings,
* the LNA's top cell and the range of steps to run (first and last, as
* .csparam) ahead of this deck. The LNA is driven from 50 ohm at
* RFIN and loaded with 50 ohm, so each stage works between the match cell's
* networks and the other stage, as in use. Each power step starts from the
* operating point and settles for 400 ps, as in the compression bench, so the
* stages are fitted in the state that the compression bench measures.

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

* The first step is the small-signal reference. The others are 4 dB apart,
* from below stage 2's 1 dB point at fast to above stage 1's at slow. The
* strongest steps take the longest, so the bench runs them only while a stage
* is not yet 1 dB down. The two above 5 dBm serve a stage degenerated far
* beyond its design, which the emitter coil fault makes of stage 2.
compose powers values (-35) (-19) (-15) (-11) (-7) (-3) 1 5 9 13
let period   = 1/76.5e9
let settle   = 400e-12
let step     = period/64
let stop     = settle + 8*period
let index    = first
let mark     = -1

save v(src) v(rfout) v(mark) v(xlna.rfi) v(xlna.e1) v(xlna.c1) v(xlna.i2) v(xlna.e2)
+    v(xlna.c2)

* A failed run leaves the previous plot current, which holds an older mark.
* Its file then gets a line that the model bench refuses.
while index le last
  let power = powers[index]
  let amplitude = sqrt(8*50*1e-3*10^(power/10))
  alter @vsrc[sin] = [ 0 $&amplitude 76.5e9 ]
  alter vmark = $&index
  tran $&step $&stop $&settle $&step
  let mark = v(mark)[0]
  set name = stage_{$&index}.dat
  if mark eq index
    linearize v(src) v(rfout) v(xlna.rfi) v(xlna.e1) v(xlna.c1) v(xlna.i2) v(xlna.e2)
+             v(xlna.c2)
    wrdata $name v(src) v(rfout) v(xlna.rfi) v(xlna.e1) v(xlna.c1) v(xlna.i2) v(xlna.e2)
+          v(xlna.c2)
  else
    echo "run $&index failed" > $name
  end
  let index = index + 1
end
.endc

.end
