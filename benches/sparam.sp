Yerdar LNA S-parameters
*==============================================================================
* sparam.sp  S-parameters from 0.1 to 150 GHz
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
* The losses are sized at fstart, the first frequency of each segment of the
* sweep, and in DC at 76.5 GHz, so the operating point is the same in every
* segment. Within a segment Q rises from 15 by at most the segment's span.
.param fstart = 76.5e9
xlna  rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq={fstart}  fdc=76.5e9

vdd   vdd   0      {vdd}
ven   en    vdd    0
ib1   0     ib1    {stage1_ie*ptat}
ib2   0     ib2    {stage2_ie*ptat}

*------------------------------------------------------------------------------
* Ports
*------------------------------------------------------------------------------
v1    rfin  0      dc 0  ac 1  portnum=1  z0=50
v2    rfout 0      dc 0  ac 0  portnum=2  z0=50

* Newton from the initial guess never converges on the extracted core, and
* its 100 iterations cost half of each segment's operating point, so every
* operating point starts with gmin stepping. KLU was a little faster but
* failed the operating point at slow_fast_passives and in one mismatch
* sample.
.option noopiter

.control
set num_threads=1

* wrs2p takes the reference impedance from a vector Rbase in the current
* plot and writes nothing without it. A sweep that stops short leaves the
* plot of the one before it current, so each file is written only at its
* full length.

*------------------------------------------------------------------------------
* Whole span at the band's loss
*------------------------------------------------------------------------------
* 0.1 GHz steps, for S21, S11 and S22 in the band, where the losses are
* exact. Below 76.5 GHz every Q here is under 15.
let points = 0
sp lin 1500 0.1G 150G
let points = length(frequency)
let Rbase  = 50
if points eq 1500
  wrs2p sp_fixed.s2p
end

*------------------------------------------------------------------------------
* Segments at their own loss
*------------------------------------------------------------------------------
* Each segment runs from its start to just below the next one's. K and mu
* are taken over these and the span above.
set starts = ( 0.1G 0.2G 0.5G 1G 2G 4G 7G 10G 13G 16G 20G 24G 28G 32G 36G 40G 44G 48G 52G 56G 60G 64G 68G 72G 76.5G )
set stops  = ( 0.18G 0.45G 0.9G 1.9G 3.9G 6.9G 9.9G 12.9G 15.9G 19.9G 23.9G 27.9G 31.9G 35.9G 39.9G 43.9G 47.9G 51.9G 55.9G 59.9G 63.9G 67.9G 71.9G 76.45G 150G )
set counts = ( 5 6 5 10 20 30 30 30 30 40 40 40 40 40 40 40 40 40 40 40 40 40 40 80 736 )
set files  = ( sp_band_1.s2p sp_band_2.s2p sp_band_3.s2p sp_band_4.s2p sp_band_5.s2p sp_band_6.s2p sp_band_7.s2p sp_band_8.s2p sp_band_9.s2p sp_band_10.s2p sp_band_11.s2p sp_band_12.s2p sp_band_13.s2p sp_band_14.s2p sp_band_15.s2p sp_band_16.s2p sp_band_17.s2p sp_band_18.s2p sp_band_19.s2p sp_band_20.s2p sp_band_21.s2p sp_band_22.s2p sp_band_23.s2p sp_band_24.s2p sp_band_25.s2p )

* The loop's counter lives in the const plot, which outlives every analysis.
setplot const
let segment = 1
while segment le 25
  set start = $starts[$&segment]
  set stop  = $stops[$&segment]
  set count = $counts[$&segment]
  set file  = $files[$&segment]
  alterparam fstart = $start
  reset
  sp lin $count $start $stop
  let points = length(frequency)
  let Rbase  = 50
  if points eq $count
    wrs2p $file
  end
  setplot const
  let segment = segment + 1
end
.endc

.end
