*==============================================================================
* yerdar_match.spice  Lumped lines, stubs and coils with Q = 15
*==============================================================================
* Every L and C carries its Q = 15 loss as a resistor in series with each L
* and across each C. In AC, S-parameter and noise analyses the resistor is
* sized at fq, in DC and transient at fdc, both capped at 76.5 GHz. A bench
* that needs the loss at other frequencies runs again with another fq. No
* value here follows ngspice's hertz, because that makes ngspice solve the
* operating point again at every frequency point.

.subckt yerdar_match RFIN RFI E1 C1 VC1 I2 E2 C2 VC2 RFO RFOUT VSS fq=76.5e9 fdc=0

.param fcap        = 76.5e9
.param twopi       = 6.283185307179586
.param floss       = {min(fq, fcap)}
.param fbias       = {min(fdc > 0 ? fdc : fq, fcap)}

*------------------------------------------------------------------------------
* Element values
*------------------------------------------------------------------------------
.param c_stub_in   = 26f
.param l_input     = 102p
.param l_emitter   = 27.4p
.param l_choke1    = 57p
.param l_inter     = 5.6p
.param l_emitter2  = 7.7p
.param l_choke2    = 23.6p
.param l_output    = 16.5p
.param c_stub_out  = 108f

*------------------------------------------------------------------------------
* Input open stub and line
*------------------------------------------------------------------------------
* The stub sits at RFIN, ahead of the line. With the interstage tuned into the
* band, Q1's input resistance falls through Cbc, and the stub and line then
* step 50 ohm down to it.
cstub_in      rfin      vss       {c_stub_in}
rstub_in      rfin      vss       {15/(twopi*fbias*c_stub_in)}
+                                 ac={15/(twopi*floss*c_stub_in)}

linput        rfin      input_x   {l_input}
rinput        input_x   rfi       {twopi*fbias*l_input/15}
+                                 ac={twopi*floss*l_input/15}

*------------------------------------------------------------------------------
* Emitter coil of Q1
*------------------------------------------------------------------------------
lemitter      e1        emitter_x {l_emitter}
remitter      emitter_x vss       {twopi*fbias*l_emitter/15}
+                                 ac={twopi*floss*l_emitter/15}

*------------------------------------------------------------------------------
* Choke 1 and interstage coil
*------------------------------------------------------------------------------
lchoke1       vc1       choke1_x  {l_choke1}
rchoke1       choke1_x  c1        {twopi*fbias*l_choke1/15}
+                                 ac={twopi*floss*l_choke1/15}

linter        c1        inter_x   {l_inter}
rinter        inter_x   i2        {twopi*fbias*l_inter/15}
+                                 ac={twopi*floss*l_inter/15}

*------------------------------------------------------------------------------
* Emitter coil of Q2
*------------------------------------------------------------------------------
* Degenerates the second stage, so that its gain leans on the coil rather than
* on the HBT's fT, which moves with the process corner and temperature.
lemitter2     e2        emitter2_x {l_emitter2}
remitter2     emitter2_x vss      {twopi*fbias*l_emitter2/15}
+                                 ac={twopi*floss*l_emitter2/15}

*------------------------------------------------------------------------------
* Choke 2
*------------------------------------------------------------------------------
lchoke2       vc2       choke2_x  {l_choke2}
rchoke2       choke2_x  c2        {twopi*fbias*l_choke2/15}
+                                 ac={twopi*floss*l_choke2/15}

*------------------------------------------------------------------------------
* Output line and open stub
*------------------------------------------------------------------------------
loutput       rfo       output_x  {l_output}
routput       output_x  rfout     {twopi*fbias*l_output/15}
+                                 ac={twopi*floss*l_output/15}

cstub_out     rfout     vss       {c_stub_out}
rstub_out     rfout     vss       {15/(twopi*fbias*c_stub_out)}
+                                 ac={15/(twopi*floss*c_stub_out)}

.ends yerdar_match
