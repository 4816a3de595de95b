Yerdar LNA idle currents
*==============================================================================
* idle.sp  Supply and collector currents, EN high and low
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

vdd    vdd   0      dc {vdd}          pwl(0 0 0.2u {vdd})
ib1    0     ib1    {stage1_ie*ptat}
ib2    0     ib2    {stage2_ie*ptat}
ven    en    vdd    dc 0              pwl(0 0 2u 0 2.002u {-vdd})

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

* The reference currents return through ground, so VDD's current excludes them.
let bias1 = @ib1[dc]
let bias2 = @ib2[dc]
let ratio1 = @vratio1[dc]
let ratio2 = @vratio2[dc]
set bias1 = "$&bias1"
set bias2 = "$&bias2"
set ratio1 = "$&ratio1"
set ratio2 = "$&ratio2"

*------------------------------------------------------------------------------
* Settle, then average
*------------------------------------------------------------------------------
save vdd#branch @q.xlna.xcore.xq1.qnpn13g2[ic] @q.xlna.xcore.xq2.qnpn13g2[ic]
tran 1n 4u 0 5n

meas tran supply_on  avg vdd#branch                     from=1.5u to=2u
meas tran supply_off avg vdd#branch                     from=3.5u to=4u
meas tran collector1 avg @q.xlna.xcore.xq1.qnpn13g2[ic] from=1.5u to=2u
meas tran collector2 avg @q.xlna.xcore.xq2.qnpn13g2[ic] from=1.5u to=2u

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
let idd     = -1e3*supply_on
let idd_off = -1e6*supply_off
let ic1     = 1e3*collector1
let ic2     = 1e3*collector2
let error1  = 100*(collector1/($ratio1*$bias1) - 1)
let error2  = 100*(collector2/($ratio2*$bias2) - 1)
echo "idd_ma = $&idd"
echo "idd_off_ua = $&idd_off"
echo "ic1_ma = $&ic1"
echo "ic2_ma = $&ic2"
echo "ic1_error_pct = $&error1"
echo "ic2_error_pct = $&error2"
.endc

.end
