*==============================================================================
* bias_source.spice  Bench model of the chip's reference current outputs
*==============================================================================
* A PMOS mirror from the bias block's own supply, so that a pin that opens
* rises to that supply and its current stops, as it would on a chip. The
* reference current REF is drawn out of the diode by the bench.

.subckt bias_source SUPPLY REF OUT
XMDIODE REF   REF   SUPPLY SUPPLY sg13_hv_pmos  w=200u  l=2u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
XMOUT   OUT   REF   SUPPLY SUPPLY sg13_hv_pmos  w=200u  l=2u  ng=10
+       as=60p  ad=60p  ps=412u  pd=412u
.ends bias_source
