*==============================================================================
* bias_source.spice  Bench model of the chip's reference current outputs
*==============================================================================
* A PMOS mirror from the bias block's own supply, so that a pin that opens
* rises to that supply and its current stops, as it would on a chip. The
* bench pushes the reference current into REF, and an NMOS mirror draws it
* out of the PMOS diode. The NMOS sink cannot pull the diode below VSS, so
* at a low supply the output gives only what the supply allows instead of
* the whole current.

.subckt bias_source SUPPLY REF OUT
XMREF   REF   REF   0      0      sg13_hv_nmos  w=200u  l=4u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
XMSINK  GATE  REF   0      0      sg13_hv_nmos  w=200u  l=4u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
XMDIODE GATE  GATE  SUPPLY SUPPLY sg13_hv_pmos  w=200u  l=2u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
XMOUT   OUT   GATE  SUPPLY SUPPLY sg13_hv_pmos  w=200u  l=2u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
.ends bias_source
