Yerdar inner loops, kicked transient
*==============================================================================
* loops.sp  Kick decay at VC1, VC2, C1 and B2
*==============================================================================

.include ../cells/yerdar_core.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_lna.spice
.include bias_source.spice

*------------------------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en       vdd      0

*------------------------------------------------------------------------------
* Whole LNA for the kicks
*------------------------------------------------------------------------------
* fq = 1 GHz keeps every Q at 15 or more down to 1 GHz in the transient.
xlna     rfin     rfout    vdd      0        ib1      ib2      en  yerdar_lna  fq=1e9
* The references come from the bias block's PMOS outputs on VDD. An ideal
* source into the IB pin left KLU's operating point without a solution once
* the pin switch was added.
iref1  0     ref1   {stage1_ie*ptat}
iref2  0     ref2   {stage2_ie*ptat}
xsrc1  vdd   ref1   ib1    bias_source
xsrc2  vdd   ref2   ib2    bias_source
rsource  rfin     0        50
rload    rfout    0        50

* 1 ps kicks, each switched on in turn
ikickvc1 0        xlna.vc1        pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickvc2 0        xlna.vc2        pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickc1  0        xlna.c1         pulse(0 0 200p 0.1p 0.1p 1p 1)
ikickb2  0        xlna.xcore.b2   pulse(0 0 200p 0.1p 0.1p 1p 1)

* KLU solves the extracted core's matrix in a quarter of Sparse's time, with
* the same waveforms. Its operating point found a singular matrix at
* slow_fast_passives until every node got 1 Tohm to ground (rshunt).
.option klu rshunt=1e12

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
