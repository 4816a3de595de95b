Yerdar LNA idle currents, power-down and wake-up
*==============================================================================
* idle.sp  Supply and collector currents, EN high, low and high again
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

vdd    vdd   0      dc {vdd}          pwl(0 0 0.2u {vdd})
ven    en    vdd    dc 0              pwl(0 0 2u 0 2.002u {-vdd} 4u {-vdd} 4.002u 0)

* The bias block has a supply of its own, so that VDD's current is the IP's.
vbias  bias  0      dc {vdd}          pwl(0 0 0.2u {vdd})
iref1  0     ref1   {stage1_ie*ptat}
iref2  0     ref2   {stage2_ie*ptat}
xsrc1  bias  ref1   pin1  bias_source
xsrc2  bias  ref2   pin2  bias_source
vpin1  pin1  ib1    0
vpin2  pin2  ib2    0

rsrc   rfin  0      50
rload  rfout 0      50

* mirror ratios, read back in the control block
vratio1 ratio1 0    {stage1_n}
vratio2 ratio2 0    {stage2_n}

* KLU solves the extracted core's matrix in a quarter of Sparse's time, with
* the same waveforms. Its operating point found a singular matrix at
* slow_fast_passives until every node got 1 Tohm to ground (rshunt).
.control
set num_threads=1
option method=gear reltol=1e-4 klu rshunt=1e12

let ratio1 = @vratio1[dc]
let ratio2 = @vratio2[dc]
set ratio1 = "$&ratio1"
set ratio2 = "$&ratio2"

*------------------------------------------------------------------------------
* On, off, on again
*------------------------------------------------------------------------------
save vdd#branch vpin1#branch vpin2#branch xlna.vc1 xlna.vc2
+    @q.xlna.xcore.xq1.qnpn13g2[ic] @q.xlna.xcore.xq2.qnpn13g2[ic]
tran 1n 6u 0 5n

let ic1   = @q.xlna.xcore.xq1.qnpn13g2[ic]
let ic2   = @q.xlna.xcore.xq2.qnpn13g2[ic]
let total = vdd#branch - vpin1#branch - vpin2#branch

meas tran supply_on  avg vdd#branch    from=1.5u to=2u
meas tran pin1_on    avg vpin1#branch  from=1.5u to=2u
meas tran pin2_on    avg vpin2#branch  from=1.5u to=2u
meas tran collector1 avg ic1           from=1.5u to=2u
meas tran collector2 avg ic2           from=1.5u to=2u
meas tran drawn_off  avg total         from=3.5u to=4u

*------------------------------------------------------------------------------
* Wake-up
*------------------------------------------------------------------------------
* Each signal's final value is its mean over the last 200 ns. The wake time
* is the last exit from its band after EN's rise at 4 us.
meas tran final_ic1 avg ic1       from=5.8u to=6u
meas tran final_ic2 avg ic2       from=5.8u to=6u
meas tran final_vc1 avg v(xlna.vc1) from=5.8u to=6u
meas tran final_vc2 avg v(xlna.vc2) from=5.8u to=6u

let band_ic1 = abs(ic1/final_ic1 - 1) - 0.01
let band_ic2 = abs(ic2/final_ic2 - 1) - 0.01
let band_vc1 = abs(v(xlna.vc1) - final_vc1) - 10m
let band_vc2 = abs(v(xlna.vc2) - final_vc2) - 10m
meas tran settled_ic1 when band_ic1=0 cross=last from=4u to=6u
meas tran settled_ic2 when band_ic2=0 cross=last from=4u to=6u
meas tran settled_vc1 when band_vc1=0 cross=last from=4u to=6u
meas tran settled_vc2 when band_vc2=0 cross=last from=4u to=6u

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
let idd     = -1e3*supply_on
let idd_off = -1e6*drawn_off
let ic1_ma  = 1e3*collector1
let ic2_ma  = 1e3*collector2
let error1  = 100*(collector1/($ratio1*pin1_on) - 1)
let error2  = 100*(collector2/($ratio2*pin2_on) - 1)
let pair_ic = (settled_ic1 + settled_ic2 + abs(settled_ic1 - settled_ic2))/2
let pair_vc = (settled_vc1 + settled_vc2 + abs(settled_vc1 - settled_vc2))/2
let wake    = 1e6*((pair_ic + pair_vc + abs(pair_ic - pair_vc))/2 - 4u)
echo "idd_ma = $&idd"
echo "idd_off_ua = $&idd_off"
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic1_error_pct = $&error1"
echo "ic2_error_pct = $&error2"
echo "t_wake_us = $&wake"
.endc

.end
