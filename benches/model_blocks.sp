Yerdar model block runs
*==============================================================================
* model_blocks.sp  Each stage's Y-matrix at 71, 76.5 and 82 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the cells, the bias settings
* and the coils' DC resistances (r_choke1, r_choke2, r_emitter, r_emitter2)
* ahead of this deck. Every 1 H choke and 1 F capacitor here is an ideal bench
* fixture, open or shorted at 76.5 GHz. They stand in for the match cell,
* whose coils only feed the collectors and the emitters in DC.

* Newton from the initial guess never converges on the extracted core and
* costs most of each operating point, so gmin stepping comes first.
.option method=gear reltol=1e-4 noopiter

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
lfeedi   rfi  0       1
lfeedj   i2   0       1

*------------------------------------------------------------------------------
* Ports
*------------------------------------------------------------------------------
* Stage 1 on ports 1 to 4 (rfi, e1, c1, vc1), stage 2 on 5 to 9 (i2, e2, c2,
* vc2, rfo). Each is a voltage source behind 1 F, so Y(k, j) = -i(vport_k)
* with port j alone at 1 V.
vport1   p1   0   dc 0  ac 0
cport1   p1   rfi 1
vport2   p2   0   dc 0  ac 0
cport2   p2   e1  1
vport3   p3   0   dc 0  ac 0
cport3   p3   c1  1
vport4   p4   0   dc 0  ac 0
cport4   p4   vc1 1
vport5   p5   0   dc 0  ac 0
cport5   p5   i2  1
vport6   p6   0   dc 0  ac 0
cport6   p6   e2  1
vport7   p7   0   dc 0  ac 0
cport7   p7   c2  1
vport8   p8   0   dc 0  ac 0
cport8   p8   vc2 1
vport9   p9   0   dc 0  ac 0
cport9   p9   rfo 1

.control
set num_threads=1
option numdgt=10

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
op
let idd = -i(vdd)
let vib1 = v(ib1)
let vib2 = v(ib2)
let ic1 = i(lfeed1)
let ic2 = i(lfeed2)
let iib1 = @ib1[dc]
let iib2 = @ib2[dc]
echo "idd_on $&idd" > blocks_bias.txt
echo "v_ib1 $&vib1" >> blocks_bias.txt
echo "v_ib2 $&vib2" >> blocks_bias.txt
echo "ic1 $&ic1" >> blocks_bias.txt
echo "ic2 $&ic2" >> blocks_bias.txt
echo "i_ib1 $&iib1" >> blocks_bias.txt
echo "i_ib2 $&iib2" >> blocks_bias.txt

*------------------------------------------------------------------------------
* Y-matrices, one port driven at a time
*------------------------------------------------------------------------------
echo "frequency column row re im" > blocks_y.txt
setplot const
let column = 1
while column le 9
  alter vport$&column acmag = 1
  ac lin 3 71G 82G
  let row = 1
  while row le 9
    let current = -i(vport$&row)
    let point = 0
    while point lt 3
      let hz = real(frequency[point])
      let part_re = real(current[point])
      let part_im = imag(current[point])
      echo "$&hz $&column $&row $&part_re $&part_im" >> blocks_y.txt
      let point = point + 1
    end
    let row = row + 1
  end
  setplot const
  alter vport$&column acmag = 0
  let column = column + 1
end

*------------------------------------------------------------------------------
* Supply with EN low
*------------------------------------------------------------------------------
* With EN low the IP opens its IB pins, so an ideal reference would be
* forced into an open node. The references are set to zero instead, which
* leaves the same VDD current as a bias block that stays on, because the open
* pins take nothing from it (idle bench).
alter ib1 dc = 0
alter ib2 dc = 0
alter ven dc = 0
op
let idd = -i(vdd)
echo "idd_off $&idd" >> blocks_bias.txt
.endc

.end
