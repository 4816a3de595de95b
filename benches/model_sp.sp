Yerdar model comparison, Verilog-A model
*==============================================================================
* model_sp.sp  S21 of the compiled model from 71 to 82 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the bias settings and the
* model card yerdar_lna_fit ahead of this deck, and compiles the model into
* yerdar_lna.osdi in the run folder.

.control
pre_osdi yerdar_lna.osdi
.endc

*------------------------------------------------------------------------------
* Model and bias
*------------------------------------------------------------------------------
nlna  rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna_fit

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
option numdgt=10

op
let idd = -i(vdd)
echo "idd $&idd" > model_idd.txt

sp lin 23 71G 82G
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
echo "frequency s21_db s11_db" > model_band.txt
let point = 0
while point lt length(frequency)
  let hz = real(frequency[point])
  let gain = s21_db[point]
  let match = s11_db[point]
  echo "$&hz $&gain $&match" >> model_band.txt
  let point = point + 1
end
.endc

.end
