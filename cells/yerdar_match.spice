*==============================================================================
* yerdar_match.spice  Lumped lines, stubs and coils with Q = 15
*==============================================================================
* Every L and C carries its Q = 15 loss as two resistors in parallel. The one
* written with hertz follows the analysis frequency up to fcap (fq = 0) and the
* other is sized at fq (fq > 0); the unused one is set to open. The split is
* needed because ngspice's .noise treats any resistor whose value contains
* hertz as noiseless.

.subckt yerdar_match RFIN RFI E1 C1 VC1 I2 C2 VC2 RFO RFOUT VSS fq=0

.param fcap        = 76.5e9
.param open        = 1e15
.param twopi       = 6.283185307179586

*------------------------------------------------------------------------------
* Element values
*------------------------------------------------------------------------------
.param l_input     = 78p
.param c_stub_in   = 3f
.param l_emitter   = 25p
.param l_choke1    = 85p
.param l_inter     = 5p
.param l_choke2    = 25p
.param l_output    = 15p
.param c_stub_out  = 130f

*------------------------------------------------------------------------------
* Input line and open stub
*------------------------------------------------------------------------------
linput        rfin      input_x   {l_input}
rinput_fix    input_x   rfi       r='fq > 0 ? twopi*fq*l_input/15 : open'
rinput_hz     input_x   rfi       r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_input/15'

cstub_in      rfi       vss       {c_stub_in}
rstub_in_fix  rfi       vss       r='fq > 0 ? 15/(twopi*fq*c_stub_in) : open'
rstub_in_hz   rfi       vss       r='fq > 0 ? open : 15/(twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*c_stub_in)'

*------------------------------------------------------------------------------
* Emitter coil of Q1
*------------------------------------------------------------------------------
lemitter      e1        emitter_x {l_emitter}
remitter_fix  emitter_x vss       r='fq > 0 ? twopi*fq*l_emitter/15 : open'
remitter_hz   emitter_x vss       r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_emitter/15'

*------------------------------------------------------------------------------
* Choke 1 and interstage coil
*------------------------------------------------------------------------------
lchoke1       vc1       choke1_x  {l_choke1}
rchoke1_fix   choke1_x  c1        r='fq > 0 ? twopi*fq*l_choke1/15 : open'
rchoke1_hz    choke1_x  c1        r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_choke1/15'

linter        c1        inter_x   {l_inter}
rinter_fix    inter_x   i2        r='fq > 0 ? twopi*fq*l_inter/15 : open'
rinter_hz     inter_x   i2        r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_inter/15'

*------------------------------------------------------------------------------
* Choke 2
*------------------------------------------------------------------------------
lchoke2       vc2       choke2_x  {l_choke2}
rchoke2_fix   choke2_x  c2        r='fq > 0 ? twopi*fq*l_choke2/15 : open'
rchoke2_hz    choke2_x  c2        r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_choke2/15'

*------------------------------------------------------------------------------
* Output line and open stub
*------------------------------------------------------------------------------
loutput       rfo       output_x  {l_output}
routput_fix   output_x  rfout     r='fq > 0 ? twopi*fq*l_output/15 : open'
routput_hz    output_x  rfout     r='fq > 0 ? open : twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*l_output/15'

cstub_out     rfout     vss       {c_stub_out}
rstub_out_fix rfout     vss       r='fq > 0 ? 15/(twopi*fq*c_stub_out) : open'
rstub_out_hz  rfout     vss       r='fq > 0 ? open : 15/(twopi*(hertz > 0 ? min(hertz, fcap) : fcap)*c_stub_out)'

.ends yerdar_match
