*==============================================================================
* yerdar_lna.spice  Yerdar LNA, core inside its match cell
*==============================================================================

.subckt yerdar_lna RFIN RFOUT VDD VSS IB1 IB2 EN fq=76.5e9 fdc=0
xcore   rfi   e1   c1   vc1  i2   e2   c2   rfo  vc2  vdd  vss  ib1  ib2  en
+       yerdar_core
xmatch  rfin  rfi  e1   c1   vc1  i2   e2   c2   vc2  rfo  rfout  vss
+       yerdar_match  fq={fq}  fdc={fdc}
.ends yerdar_lna
