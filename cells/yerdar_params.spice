*==============================================================================
* yerdar_params.spice  Bias settings shared by the core and benches
*==============================================================================
* The core's mirror and clamp instances, the clamp's divider and the benches'
* reference currents all read these, so that a change reaches every one.

*------------------------------------------------------------------------------
* Stage 1
*------------------------------------------------------------------------------
.param stage1_n   = 6
.param stage1_ie  = 1m
.param stage1_ic  = 6m

* Each emitter coil's Q = 15 loss resistor (2 pi 76.5 GHz L / 15, with L
* from the match cell) also sits in its stage's emitter in DC, so the mirror's
* reference is given the same drop.
.param stage1_re  = 0.8780

* Vbe step from the reference to its copy at 1/100 of the stage current:
* Vt ln(100/n) at 27 C, plus 42 mV because the reference runs hotter.
* Written as numbers, because the LVS size check reads no ln().
.param stage1_step = 114.77m

*------------------------------------------------------------------------------
* Stage 2
*------------------------------------------------------------------------------
.param stage2_n   = 8
.param stage2_ie  = 1.75m
.param stage2_ic  = 14m
.param stage2_re  = 0.2467
.param stage2_step = 107.42m

*------------------------------------------------------------------------------
* Mirror and clamp
*------------------------------------------------------------------------------
* Q1's base resistor is twice Q2's, because its noise current into B1 costs
* about 0.1 dB of noise figure at 2 kohm.
.param stage1_rb  = 4k
.param stage2_rb  = 2k
.param divider_k  = 0.355

* Each follower's fingers are 10 times as wide as its replica's, and the kit's
* sg13_hv_nmos needs more Vgs at a wide finger than at a narrow one at the
* same current per um (70.3 mV at 30 against 3 um, 41.6 mV at 70 against
* 7 um, at tt and 3.6 V). Each clamp's ratio lifts M by that offset less the
* replica's body effect, which lifts its gate by a further 13 %, so that VC
* stays where equal fingers put it.
.param divider_k1 = {divider_k + 62.0m/3.6}
.param divider_k2 = {divider_k + 36.5m/3.6}
