Yerdar LNA S-parameters
*==============================================================================
* sparam.sp  S-parameters from 0.1 to 150 GHz
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice

* The loss law's hertz makes ngspice solve the operating point again at every
* frequency, starting from the last AC solution. The npn13G2 needs gmin
* stepping above about 100 C, so the direct attempt is skipped: it costs time
* and once failed from such a start at the slow corner.
.option noopiter

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
xlna  rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq=0

vdd   vdd   0      {vdd}
ven   en    vdd    0
ib1   0     ib1    {stage1_ie*ptat}
ib2   0     ib2    {stage2_ie*ptat}

*------------------------------------------------------------------------------
* Ports
*------------------------------------------------------------------------------
v1    rfin  0      dc 0  ac 1  portnum=1  z0=50
v2    rfout 0      dc 0  ac 0  portnum=2  z0=50

.control
set num_threads=1

* Whole span in 0.4 GHz steps, which puts three points in 76 to 77 GHz, then
* 60 to 95 GHz on 0.5 GHz steps between them. The loss law's hertz makes
* ngspice solve the operating point of the extracted core again at every
* point (about 0.6 s), so the points are kept few. wrs2p takes the reference
* impedance from a vector Rbase in the current plot and writes nothing
* without it. A sweep that stops short leaves the plot of the one before it
* current, so each file is written only at its full length.
let points = 0
sp lin 376 0.1G 150G
let points = length(frequency)
let Rbase  = 50
if points eq 376
  wrs2p sp_fixed.s2p
end

sp lin 70 60.25G 94.75G
let points = length(frequency)
let Rbase  = 50
if points eq 70
  wrs2p sp_band_1.s2p
end
.endc

.end
