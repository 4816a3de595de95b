Yerdar follower finger-width offset
*==============================================================================
* follower_offset.sp  Vgs of a narrow and a wide follower finger
*==============================================================================

.include ../cells/yerdar_params.spice

*------------------------------------------------------------------------------
* Sizes and bias
*------------------------------------------------------------------------------
* As in the clamp, the replica's finger is 0.5 um wide per mA of ic and
* carries 20 uA/um at 27 C, and the follower's finger is fingers times wider
* at the same density. fingers must follow the clamp's.
.param fingers  = 10
.param density  = {20*ptat}
.param narrow1  = {stage1_ic*0.05/100}
.param narrow2  = {stage2_ic*0.05/100}
.param wide1    = {fingers*narrow1}
.param wide2    = {fingers*narrow2}
.param source   = {divider_k*vdd}

vdd     vdd   0     {vdd}
vsrc    s     0     {source}
vgate   g     0     {source + 1}

* widths and density for the control block
vnarrow1 wn1  0     {narrow1}
vwide1   ww1  0     {wide1}
vnarrow2 wn2  0     {narrow2}
vwide2   ww2  0     {wide2}
vdensity j    0     {density}

*------------------------------------------------------------------------------
* Replica at M and 50 mV above
*------------------------------------------------------------------------------
* Lifting M lifts the replica's source over the substrate, and its Vgs grows
* with it, so VC moves by more than M does.
vlow    rl    0     {source}
vhigh   rh    0     {source + 50m}
.subckt replica_at s vdd width=1u density=20
ifeed   vdd   g     {density*width}
xm      g     g     s     0     sg13_hv_nmos  w={width}  l=0.45u  ng=1
+       as={width*0.3u}  ad={width*0.3u}  ps={2*width + 0.6u}  pd={2*width + 0.6u}
.ends replica_at

xlow1    rl  vdd  replica_at  width={narrow1}  density={density}
xhigh1   rh  vdd  replica_at  width={narrow1}  density={density}
xlow2    rl  vdd  replica_at  width={narrow2}  density={density}
xhigh2   rh  vdd  replica_at  width={narrow2}  density={density}

*------------------------------------------------------------------------------
* One finger at each width
*------------------------------------------------------------------------------
* Every finger has the follower's source and drain voltages and differs
* from its twin only in width.
.subckt finger_at d g s width=1u
xm      d     g     s     0     sg13_hv_nmos  w={width}  l=0.45u  ng=1
+       as={width*0.3u}  ad={width*0.3u}  ps={2*width + 0.6u}  pd={2*width + 0.6u}
.ends finger_at

vsn1     vdd  dn1  0
vsw1     vdd  dw1  0
vsn2     vdd  dn2  0
vsw2     vdd  dw2  0
xnarrow1 dn1  g  s  finger_at  width={narrow1}
xwide1   dw1  g  s  finger_at  width={wide1}
xnarrow2 dn2  g  s  finger_at  width={narrow2}
xwide2   dw2  g  s  finger_at  width={wide2}

.control
set num_threads=1
option reltol=1e-4

*------------------------------------------------------------------------------
* Gate sweep
*------------------------------------------------------------------------------
* The operating point's vectors stay in its own plot, so the values that
* the sweep needs are carried over as variables.
op
let target = v(j)
let source = v(s)
let width_n1 = v(wn1)
let width_w1 = v(ww1)
let width_n2 = v(wn2)
let width_w2 = v(ww2)
let start = source + 0.6
let stop  = source + 1.8
let body1 = (v(xhigh1.g) - v(xlow1.g))/50m - 1
let body2 = (v(xhigh2.g) - v(xlow2.g))/50m - 1
set body1 = "$&body1"
set body2 = "$&body2"
set target = "$&target"
set source = "$&source"
set width_n1 = "$&width_n1"
set width_w1 = "$&width_w1"
set width_n2 = "$&width_n2"
set width_w2 = "$&width_w2"
set start = "$&start"
set stop = "$&stop"

dc vgate $start $stop 0.5m
let vgs = v(g) - $source
let jn1 = i(vsn1)/$width_n1
let jw1 = i(vsw1)/$width_w1
let jn2 = i(vsn2)/$width_n2
let jw2 = i(vsw2)/$width_w2

*------------------------------------------------------------------------------
* Vgs at the density
*------------------------------------------------------------------------------
meas dc vgs_n1 find vgs when jn1=$target
meas dc vgs_w1 find vgs when jw1=$target
meas dc vgs_n2 find vgs when jn2=$target
meas dc vgs_w2 find vgs when jw2=$target

* M must rise by the offset over one plus the replica's body slope.
let offset1 = 1000*(vgs_w1 - vgs_n1)
let offset2 = 1000*(vgs_w2 - vgs_n2)
let lift1   = offset1/(1 + $body1)
let lift2   = offset2/(1 + $body2)
let slope1  = $body1
let slope2  = $body2
echo "vgs_narrow1_v = $&vgs_n1"
echo "vgs_wide1_v = $&vgs_w1"
echo "vgs_narrow2_v = $&vgs_n2"
echo "vgs_wide2_v = $&vgs_w2"
echo "offset1_mv = $&offset1"
echo "offset2_mv = $&offset2"
echo "body_slope1 = $&slope1"
echo "body_slope2 = $&slope2"
echo "lift1_mv = $&lift1"
echo "lift2_mv = $&lift2"
.endc

.end
