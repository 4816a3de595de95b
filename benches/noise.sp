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
* The match cell's losses are sized at fnoise, 76.5 GHz for nf_db, and in DC
* at 76.5 GHz, so every point of the sweep below has the same operating point.
.param fnoise = 76.5e9
xlna   rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq={fnoise}  fdc=76.5e9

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

* Newton from the initial guess never converges on the extracted core, and
* its 100 iterations cost two thirds of the run, so every operating point
* starts with gmin stepping. KLU would be faster still, but breaks .noise.
.option noopiter

.control
set num_threads=1

* The summary argument of 1 adds each device's output noise density to
* noise1, where the post script reads them as shares of the added noise.
noise v(rfout) vsrc lin 1 76.5G 76.5G 1
setplot noise1
print all > noise_sources.txt

* added noise referred to the source, against 4kTR at 290 K
let boltzmann = 1.380649e-23
let density   = inoise_spectrum
let nf        = 10*log10(1 + density^2/(4*boltzmann*290*50))
echo "nf_db = $&nf"

*------------------------------------------------------------------------------
* Noise figure from 72 to 81 GHz
*------------------------------------------------------------------------------
* Each point runs again with the losses sized at its own frequency, for the
* datasheet's plot. A point whose analysis did not run writes a line that the
* reader refuses.
set freqs = ( 72G 73G 74G 75G 76G 76.5G 77G 78G 79G 80G 81G )
set ghz   = ( 72 73 74 75 76 76.5 77 78 79 80 81 )
echo "frequency_ghz nf_db" > nf_sweep.dat

* The loop's counter lives in the const plot, which outlives every analysis.
setplot const
let kt4r  = 4*1.380649e-23*290*50
let point = 1
while point le 11
  set freq   = $freqs[$&point]
  set target = $ghz[$&point]
  alterparam fnoise = $freq
  reset
  let found = 0
  noise v(rfout) vsrc lin 1 $freq $freq
  let found = frequency/1e9
  if abs(found - $target) lt 1e-6
    let nf_point = 10*log10(1 + inoise_spectrum^2/kt4r)
    echo "$&found $&nf_point" >> nf_sweep.dat
  else
    echo "point $target failed" >> nf_sweep.dat
  end
  setplot const
  let point = point + 1
end
.endc

.end
