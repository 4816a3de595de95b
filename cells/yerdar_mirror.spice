*==============================================================================
* yerdar_mirror.spice  Base bias mirror with feed copy
*==============================================================================

.subckt yerdar_mirror IB BASE FEED ENB VDD VSS n=4 rb=2k ie=1.5m re=0 step=125.37m

*------------------------------------------------------------------------------
* Resistor values
*------------------------------------------------------------------------------
* rppd is 260 ohm/sq on a width of w + 12 nm, with 35 ohm.um in each head.
.param wide   = 1u
.param narrow = 0.5u

* The copy's base current also flows in the reference's resistor, hence the
* 1 + n/100. The extra 300 ohm per emitter of the pair returns the base
* currents that the reference node loses at 125 C, where beta is near 150.
.param rref   = {n*rb/(1 + n/100) + 300*(n + 1)}

* Sets the copy to n ie / 100 at 27 C, with step the Vbe drop from the
* reference to the copy.
.param remit  = {100*step/(n*ie)}

* Rx never goes below 1 ohm, the least that its 200 um wide rppd can be drawn
* at (0.5 um long).
.param rx     = {max(4.5 - n*re, 1.0)}

.param lbase  = {(rb - 70e-6/wide)*(wide + 12e-9)/260}
.param lref   = {(rref - 70e-6/wide)*(wide + 12e-9)/260}
.param lemit  = {(remit - 70e-6/wide)*(wide + 12e-9)/260}
.param lx     = {(rx - 70e-6/200u)*(200u + 12e-9)/260}

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
XQREF   C     BREF  VSS   VSS  npn13G2  Nx=1
XRREF   IN    BREF  VSS   rppd     w={wide}  l={lref}

* Rx lowers the RF base drive by 7 to 10 mV. The RF device runs 7 to 11 K
* hotter than the reference and would otherwise carry up to 12 % too much at
* -40 C. Any resistance re in the RF device's emitter (n re for the reference)
* already does part of this and is taken off.
XRX     IN    C     VSS   rppd     w=200u    l={lx}

*------------------------------------------------------------------------------
* Base feed and bypass
*------------------------------------------------------------------------------
XRB     C     BASE  VSS   rppd     w={wide}  l={lbase}
XCREF   C     VSS         cap_cmim w=40u     l=40u

*------------------------------------------------------------------------------
* Feed copy
*------------------------------------------------------------------------------
* The copy's base is taken from the reference's own base, so its share does
* not move with beta. With VDD below about 1.5 V the copy saturates, and the
* 20 kohm keeps its base current from lifting the reference's collector
* above 1.25 V.
XQCOPY  FEED  BCOPY ECOPY VSS  npn13G2  Nx=1
XRCOPY  BREF  BCOPY VSS   rppd     w={wide}  l=77.57u
XREMIT  ECOPY VSS   VSS   rppd     w={wide}  l={lemit}

*------------------------------------------------------------------------------
* Enable pull-down
*------------------------------------------------------------------------------
* 100 kohm and 1 pF delay the pull-down by tens of ns, so that the clamp's
* gate switch, driven by ENB directly, always acts first.
XRDLY   ENB   DLY   VSS   rppd     w={narrow} l=196.6u
XCDLY   DLY   VSS         cap_cmim w=26u     l=26u
XMOFF   IN    DLY   VSS   VSS  sg13_hv_nmos  w=40u  l=0.45u  ng=8
+       as=8.8p  ad=7.2p  ps=50u  pd=40u

*------------------------------------------------------------------------------
* Pin switch
*------------------------------------------------------------------------------
* Opens the IB pin with EN low, so the bias block's current is not sunk into
* VSS. It follows the delayed enable, so the pull-down takes the reference
* node before the pin opens, and holds it when the pin's charge lands on it
* again.
XPDLY   DLYB  DLY   VDD   VDD  sg13_hv_pmos  w=2u   l=0.45u
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNDLY   DLYB  DLY   VSS   VSS  sg13_hv_nmos  w=1u   l=0.45u
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 0.1 um per uA of reference keeps the pin within 65 mV of IN at 125 C and
* 3.0 V. At 20 um IB2 sat at 2.3 V there and the bias block ran out of room.
.param wpin = {ie*0.1}
XMPIN   IB    DLYB  IN    VSS  sg13_hv_nmos  w={wpin}  l=0.45u  ng=10
+       as={wpin*0.3u}  ad={wpin*0.3u}  ps={2*wpin + 10*0.6u}  pd={2*wpin + 10*0.6u}

.ends yerdar_mirror
