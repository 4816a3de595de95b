Yerdar LNA compression
*==============================================================================
* compression.sp  Transient power sweep at 76.5 GHz
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice
.include bias_source.spice

* KLU solves the extracted core's matrix in a quarter of Sparse's time, with
* the same waveforms. Its operating point found a singular matrix at
* slow_fast_passives on the extracted core and at slow on the schematic
* core. A gmin of 1e-11 S clears both, where 1 Tohm from every node to
* ground (rshunt) cleared only the first.
.option method=gear reltol=1e-4 klu gmin=1e-11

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

* 400 ps of start-up, then eight whole periods. linearize puts the samples
* back on the 64-per-period grid, because the solver adds time points where
* the output clips and an uneven grid skews the harmonic fit.
let period   = 1/76.5e9
let settle   = 400e-12
let step     = period/64
let stop     = settle + 8*period
let power    = -35
let index    = 0
let mark     = -1

* Collectors, bases and Q1's emitter, for the stages' swing and bias shift.
* Each port of the core is named in xlna, each internal node in xlna.xcore,
* alike in the schematic and the extracted core.
save v(src) v(rfout) v(mark) v(xlna.c1) v(xlna.e1) v(xlna.xcore.b1)
+    v(xlna.c2) v(xlna.xcore.b2)
+    @q.xlna.xcore.xq1.qnpn13g2[ic] @q.xlna.xcore.xq2.qnpn13g2[ic]

* A failed run leaves the previous plot current, which holds an older mark.
* Its file then gets a line that the post script refuses.
while power le 0
  let amplitude = sqrt(8*50*1e-3*10^(power/10))
  alter @vsrc[sin] = [ 0 $&amplitude 76.5e9 ]
  alter vmark = $&index
  tran $&step $&stop $&settle $&step
  let mark = v(mark)[0]
  if index lt 10
    set name = compression_0{$&index}.dat
  else
    set name = compression_{$&index}.dat
  end
  if mark eq index
    let ic1 = @q.xlna.xcore.xq1.qnpn13g2[ic]
    let ic2 = @q.xlna.xcore.xq2.qnpn13g2[ic]
    linearize v(src) v(rfout) v(xlna.c1) v(xlna.e1) v(xlna.xcore.b1) v(xlna.c2)
+             v(xlna.xcore.b2) ic1 ic2
    wrdata $name v(src) v(rfout) v(xlna.c1) v(xlna.e1) v(xlna.xcore.b1) v(xlna.c2)
+          v(xlna.xcore.b2) ic1 ic2
  else
    echo "run $&index failed" > $name
  end
  let power = power + 2.5
  let index = index + 1
end
.endc

.end
