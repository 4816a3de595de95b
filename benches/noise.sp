Yerdar LNA noise figure
*==============================================================================
* noise.sp  Noise figure at 76.5 GHz, 290 K source
*==============================================================================

.include ../cells/yerdar_mirror.spice
.include ../cells/yerdar_clamp.spice
.include ../cells/yerdar_match.spice
.include ../cells/yerdar_core.spice
.include ../cells/yerdar_lna.spice

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
* The match cell's losses are sized at 76.5 GHz.
xlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq=76.5e9

vdd    vdd   0      {vdd}
ven    en    vdd    0
ib1    0     ib1    {stage1_ie*ptat}
ib2    0     ib2    {stage2_ie*ptat}

*------------------------------------------------------------------------------
* Source and load
*------------------------------------------------------------------------------
* Both resistors are noiseless and the 290 K source's share enters as the 1 in
* F = 1 + added / 4kTR. An instance temp on a resistor is not usable here,
* because ngspice's .noise then runs it 27 C hotter than given.
vsrc   src   0      dc 0  ac 1
rsrc   src   rfin   50  noisy=0
rload  rfout 0      50  noisy=0

.control
set num_threads=1

noise v(rfout) vsrc lin 1 76.5G 76.5G
setplot noise1

* added noise referred to the source, against 4kTR at 290 K
let boltzmann = 1.380649e-23
let density   = inoise_spectrum
let nf        = 10*log10(1 + density^2/(4*boltzmann*290*50))
echo "nf_db = $&nf"
.endc

.end
