Yerdar model comparison, transistor LNA
*==============================================================================
* model_lna.sp  S21 of the LNA on transistors from 71 to 82 GHz
*==============================================================================
* yerdar.model_bench puts the corner's header, the cells, the bias settings
* and the LNA's top cell ahead of this deck. The losses are sized at
* 76.5 GHz, as in the sparam bench. The grid's step of 0.5 GHz holds 76.5 GHz.

*------------------------------------------------------------------------------
* LNA and bias
*------------------------------------------------------------------------------
xlna  rfin  rfout  vdd  0  ib1  ib2  en  yerdar_lna  fq=76.5e9  fdc=76.5e9

vdd   vdd   0      {vdd}
ven   en    vdd    0
ib1   0     ib1    {stage1_ie*ptat}
ib2   0     ib2    {stage2_ie*ptat}

*------------------------------------------------------------------------------
* Ports
*------------------------------------------------------------------------------
v1    rfin  0      dc 0  ac 1  portnum=1  z0=50
v2    rfout 0      dc 0  ac 0  portnum=2  z0=50

* gmin stepping first, as in the S-parameter bench
.option noopiter

.control
set num_threads=1
option numdgt=10

sp lin 23 71G 82G
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
echo "frequency s21_db s11_db" > lna_band.txt
let point = 0
while point lt length(frequency)
  let hz = real(frequency[point])
  let gain = s21_db[point]
  let match = s11_db[point]
  echo "$&hz $&gain $&match" >> lna_band.txt
  let point = point + 1
end
.endc

.end
