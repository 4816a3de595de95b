Yerdar model stage compression
*==============================================================================
* model_compression.sp  Both stages driven by a rising tone at 76.5 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the cells, the bias settings
* and the coils' DC resistances ahead of this deck, as for model_blocks.sp.
* Each stage is fed from 50 ohm and loaded with 50 ohm. The 10 pF couplings
* are 0.2 ohm at the tone. Nothing larger is used, because ngspice's
* tolerance on a node's voltage, across 1 F in a 0.2 ps step, is amperes
* of error current. The tone stays small for 100 ps, then rises by 50 dB
* over 64 periods, slow enough for a fit over two periods. The fit reads
* settle from this deck.

.option method=gear reltol=1e-4

.param ftone  = 76.5e9
.param settle = 100p
.param ramp   = {64/ftone}
.param emf0   = 5m
.param rise   = {ramp/log(10^(50/20))}

*------------------------------------------------------------------------------
* Core and bias
*------------------------------------------------------------------------------
xcore    rfi  e1  c1  vc1  i2  e2  c2  rfo  vc2  vdd  0  ib1  ib2  en  yerdar_core

vdd      vdd  0   {vdd}
ven      en   0   {vdd}
ib1      0    ib1 {stage1_ie*ptat}
ib2      0    ib2 {stage2_ie*ptat}

*------------------------------------------------------------------------------
* DC feeds
*------------------------------------------------------------------------------
lfeed1   vc1  feed1   1
rfeed1   feed1  c1    {r_choke1}
lfeed2   vc2  feed2   1
rfeed2   feed2  c2    {r_choke2}
lfeede   e1   feede   1
rfeede   feede  0     {r_emitter}
lfeede2  e2   feede2  1
rfeede2  feede2  0    {r_emitter2}

*------------------------------------------------------------------------------
* Stage 1, rfi to c1
*------------------------------------------------------------------------------
bsrc1    src1  0      v = emf0*exp(max(time - settle, 0)/rise)*sin(2*pi*ftone*time)
rsrc1    src1  rfi    50
cshort1  e1    0      10p
cload1   c1    out1   10p
rload1   out1  0      50

*------------------------------------------------------------------------------
* Stage 2, i2 to rfo
*------------------------------------------------------------------------------
bsrc2    src2  0      v = emf0*exp(max(time - settle, 0)/rise)*sin(2*pi*ftone*time)
rsrc2    src2  i2     50
cshort2  e2    0      10p
rload2   rfo   0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 64 points a period, on the tone's grid
tran 0.2042483660p 936.6013072p 0 0.2042483660p
linearize v(rfi) v(out1) v(i2) v(rfo)
wrdata blocks_compression.dat v(rfi) v(out1) v(i2) v(rfo)
.endc

.end
