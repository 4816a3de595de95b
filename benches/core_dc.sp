Yerdar core alone, stage currents and collector voltages
*==============================================================================
* core_dc.sp  Core alone in DC with its chokes shorted
*==============================================================================

.include ../cells/yerdar_core.spice

*------------------------------------------------------------------------------
* Core and bias
*------------------------------------------------------------------------------
xcore    rfi   e1    c1    vc1   i2    e2    c2    rfo   vc2   vdd   0  ib1  ib2  en
+        yerdar_core

vdd      vdd   0     {vdd}
ven      en    vdd   0
ib1      0     ib1   {stage1_ie*ptat}
ib2      0     ib2   {stage2_ie*ptat}

* The chokes and the emitter coils are DC shorts here, each an ammeter.
vchoke1  vc1   c1    0
vchoke2  vc2   c2    0
vemit    e1    0     0
vemit2   e2    0     0

* RF ports see the 50 ohm of the match cell's far ends
rin      rfi   0     50
rinter   i2    0     50
rout     rfo   0     50

.control
set num_threads=1
option reltol=1e-4
op

let ic1     = i(vchoke1)*1e3
let ic2     = i(vchoke2)*1e3
let idd     = -i(vdd)*1e3
let vce_q1  = v(c1) - v(e1)
let vce_q2  = v(c2) - v(e2)
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2))/2
echo "ic1_ma = $&ic1"
echo "ic2_ma = $&ic2"
echo "idd_ma = $&idd"
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vce_max_v = $&vce_max"
.endc

.end
