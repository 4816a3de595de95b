*==============================================================================
* yerdar_clamp.spice  Collector clamp with replica follower
*==============================================================================

.subckt yerdar_clamp VDD VC FEED ENB VSS ic=6m ratio={divider_k}

*------------------------------------------------------------------------------
* Sizes
*------------------------------------------------------------------------------
* The replica is one finger fed with ic/100 and the follower 100 times as
* wide, so both run at 20 uA/um at 27 C. The follower is drawn as 10 fingers
* each 10 times the replica's, because Magic extracts every finger as its own
* device. The wide finger needs 41 to 70 mV more Vgs at tt, which the clamp's
* ratio makes up.
.param finger  = {ic*0.05/100}
.param fingers = 10
.param wfol    = {100*finger}
.param wpmos   = {ic*2e-3}
.param wsink   = {ic*1e-3}
.param wcas    = {ic*8e-3}
.param rshunt  = {1.05e3/ic}

*------------------------------------------------------------------------------
* Divider
*------------------------------------------------------------------------------
* M at ratio VDD, cascode tap T at 0.50 VDD, 5.5 kohm in all. rppd is
* 260 ohm/sq on w + 12 nm, with 35 ohm in each head at w = 2 um. The kit's
* rppd has parameters of its own (lhead among them) that shadow a caller's
* of the same name, hence the long names.
.param divider_length = {5.5e3*2.012u/260}
.param divider_head   = {35*2.012u/260}
XRTOP   TOP   T     VSS   rppd  w=2u  l={0.5*divider_length - divider_head - rswitch*2.012u/260}

*------------------------------------------------------------------------------
* Power-down switch
*------------------------------------------------------------------------------
* Opens the divider's top with EN low, so that M and T fall to VSS and the
* follower's gate follows M. A switch at the foot would lift M towards VDD
* instead. Its on-resistance is taken off the top resistor. It runs from
* 22 ohm (fast, 3.6 V) to 54 ohm (slow, 3.0 V), and 39 ohm keeps VC within
* 3.6 mV of its level without the switch. At 80 um the spread was twice as
* wide and VC moved by up to 11 mV at slow_fast_passives.
.param wswitch = 160u
.param rswitch = 39
* Eight fingers of 20 um, because sixteen of 10 um, each extracted as a
* device of its own, left KLU's operating point without a solution at a
* reltol of 1e-4 in the transient benches.
XMTOP   TOP   ENB   VDD   VDD   sg13_hv_pmos  w={wswitch}  l=0.45u  ng=8
+       as={wswitch*0.3u}  ad={wswitch*0.3u}  ps={2*wswitch + 8*0.6u}  pd={2*wswitch + 8*0.6u}
XRMID   T     M     VSS   rppd  w=2u  l={(0.5 - ratio)*divider_length - divider_head}
XRBOT   M     VSS   VSS   rppd  w=2u  l={ratio*divider_length - divider_head}

*------------------------------------------------------------------------------
* Feed cascode and leak
*------------------------------------------------------------------------------
XMCAS   P     T     FEED  VSS   sg13_hv_nmos  w={wcas}  l=0.45u
+       as={wcas*0.3u}  ad={wcas*0.3u}  ps={2*wcas + 0.6u}  pd={2*wcas + 0.6u}

* About 2 uA keeps the cascode conducting when the copy is off, so FEED
* cannot float above 1.2 V.
XRLEAK  FEED  VSS   VSS   rppd  w=0.5u  l=984u

*------------------------------------------------------------------------------
* PMOS mirror
*------------------------------------------------------------------------------
XMPDIO  P     P     VDD   VDD   sg13_hv_pmos  w={wpmos}  l=1u
+       as={wpmos*0.3u}  ad={wpmos*0.3u}  ps={2*wpmos + 0.6u}  pd={2*wpmos + 0.6u}
XMPREP  G     P     VDD   VDD   sg13_hv_pmos  w={wpmos}  l=1u
+       as={wpmos*0.3u}  ad={wpmos*0.3u}  ps={2*wpmos + 0.6u}  pd={2*wpmos + 0.6u}
XMPSNK  N     P     VDD   VDD   sg13_hv_pmos  w={wpmos}  l=1u
+       as={wpmos*0.3u}  ad={wpmos*0.3u}  ps={2*wpmos + 0.6u}  pd={2*wpmos + 0.6u}

*------------------------------------------------------------------------------
* Matched sink out of M
*------------------------------------------------------------------------------
XMNDIO  N     N     VSS   VSS   sg13_hv_nmos  w={wsink}  l=1u
+       as={wsink*0.3u}  ad={wsink*0.3u}  ps={2*wsink + 0.6u}  pd={2*wsink + 0.6u}
XMNSNK  M     N     VSS   VSS   sg13_hv_nmos  w={wsink}  l=1u
+       as={wsink*0.3u}  ad={wsink*0.3u}  ps={2*wsink + 0.6u}  pd={2*wsink + 0.6u}

*------------------------------------------------------------------------------
* Replica and follower
*------------------------------------------------------------------------------
XMREP   G     G     M     VSS   sg13_hv_nmos  w={finger}  l=0.45u
+       as={finger*0.3u}  ad={finger*0.3u}  ps={2*finger + 0.6u}  pd={2*finger + 0.6u}
XMFOL   VDD   G     VC    VSS   sg13_hv_nmos  w={wfol}  l=0.45u  ng={fingers}
+       as={wfol*0.3u}  ad={wfol*0.3u}  ps={2*wfol + fingers*0.6u}  pd={2*wfol + fingers*0.6u}

* The leak's 2 uA is mirrored into G as well. Without a path around the
* replica it would hold G a Vgs above M with the bias absent, and the follower,
* left with only its bleeder, would lift VC above M. This resistor takes that
* current with G less than 0.4 V above M, and about a tenth of the feed in
* operation.
XRSHUNT G     M     VSS   rppd  w=0.5u  l={(rshunt - 140)*0.512u/260}

*------------------------------------------------------------------------------
* Enable switch and bleeder
*------------------------------------------------------------------------------
XMOFF   G     ENB   M     VSS   sg13_hv_nmos  w=10u  l=0.45u
+       as=3p  ad=3p  ps=20.6u  pd=20.6u

* Loss of feed. XMSENSE copies the sink's current and holds LOSS low while
* the feed runs. Below about a quarter of it, XRSENSE lifts LOSS and XMLOSS
* ties the gate to M, whatever EN does, so that the gate is never left on
* its MIM while the follower falls back to its bleeder.
XMSENSE LOSS  N     VSS   VSS   sg13_hv_nmos  w={wsink}  l=1u
+       as={wsink*0.3u}  ad={wsink*0.3u}  ps={2*wsink + 0.6u}  pd={2*wsink + 0.6u}
XRSENSE VDD   LOSS  VSS   rppd  w=0.5u  l=196.6u
XMLOSS  G     LOSS  M     VSS   sg13_hv_nmos  w=10u  l=0.45u
+       as=3p  ad=3p  ps=20.6u  pd=20.6u
XRBLEED VC    VSS   VSS   rppd  w=1u  l=30.87u

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------
XCGATE  G     VSS         cap_cmim  w=36u    l=36u

* Takes the gate MIM's charge when ENB closes the switch. Without it M jumps
* by 0.5 V and the collector by up to 25 mV for a few ns.
XCM     M     VSS         cap_cmim  w=36u    l=36u
XCRF    VC    VSS         cap_cmim  w=25.8u  l=25.8u

* 12 ohm is near sqrt(L/C) for the choke on the 1 pF RF MIM.
XRDAMP  VC    DAMP  VSS   rsil  w=4u  l=5.6u
XCBULK  DAMP  VSS         cap_cmim  w=73u    l=73u

.ends yerdar_clamp
