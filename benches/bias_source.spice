*==============================================================================
* bias_source.spice  Bench model of the chip's reference current outputs
*==============================================================================
* A PMOS mirror from the bias block's own supply, so that a pin that opens
* rises to that supply and its current stops, as it would on a chip. The
* bench pushes the reference current into REF, and an NMOS mirror draws it
* out of the PMOS diode. The NMOS sink cannot pull the diode below VSS, so
* at a low supply the output gives only what the supply allows instead of
* the whole current.

* Sized for 2.32 mA (IB2 at 125 C) from 3.0 V with the output up to 2 V.
.subckt bias_source SUPPLY REF OUT
XMREF   REF   REF   0      0      sg13_hv_nmos  w=400u  l=4u  ng=20
+       as=120p  ad=120p  ps=824u   pd=824u
XMSINK  GATE  REF   0      0      sg13_hv_nmos  w=400u  l=4u  ng=20
+       as=120p  ad=120p  ps=824u   pd=824u
XMDIODE GATE  GATE  SUPPLY SUPPLY sg13_hv_pmos  w=600u  l=2u  ng=30
+       as=180p  ad=180p  ps=1236u  pd=1236u
XMOUT   OUT   GATE  SUPPLY SUPPLY sg13_hv_pmos  w=600u  l=2u  ng=30
+       as=180p  ad=180p  ps=1236u  pd=1236u
.ends bias_source
