v {xschem version=3.4.7 file_version=1.2
*==============================================================================
* yerdar_lna_tb.sch  Yerdar LNA S-parameters near 76.5 GHz
*==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {yerdar_lna.sym} 0 0 0 0 {name=xlna fq=76.5e9 fdc=0}
N -160 -60 -120 -60 {lab=rfin}
C {lab_pin.sym} -160 -60 0 0 {name=l1 sig_type=std_logic lab=rfin}
N -160 -20 -120 -20 {lab=ib1}
C {lab_pin.sym} -160 -20 0 0 {name=l2 sig_type=std_logic lab=ib1}
N -160 20 -120 20 {lab=ib2}
C {lab_pin.sym} -160 20 0 0 {name=l3 sig_type=std_logic lab=ib2}
N -160 60 -120 60 {lab=en}
C {lab_pin.sym} -160 60 0 0 {name=l4 sig_type=std_logic lab=en}
N 120 -40 160 -40 {lab=rfout}
C {lab_pin.sym} 160 -40 0 1 {name=l5 sig_type=std_logic lab=rfout}
N 120 0 160 0 {lab=vdd}
C {lab_pin.sym} 160 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 120 40 160 40 {lab=GND}
C {gnd.sym} 160 40 0 0 {name=l7 lab=GND}
C {vsource.sym} -400 220 0 0 {name=V1 value="dc 0 ac 1 portnum=1 z0=50"}
N -400 170 -400 190 {lab=rfin}
C {lab_pin.sym} -400 170 1 0 {name=l8 sig_type=std_logic lab=rfin}
C {gnd.sym} -400 250 0 0 {name=l9 lab=GND}
C {vsource.sym} -300 220 0 0 {name=V2 value="dc 0 ac 0 portnum=2 z0=50"}
N -300 170 -300 190 {lab=rfout}
C {lab_pin.sym} -300 170 1 0 {name=l10 sig_type=std_logic lab=rfout}
C {gnd.sym} -300 250 0 0 {name=l11 lab=GND}
C {vsource.sym} -200 220 0 0 {name=V3 value="\{vdd\}"}
N -200 170 -200 190 {lab=vdd}
C {lab_pin.sym} -200 170 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 250 0 0 {name=l13 lab=GND}
C {vsource.sym} -100 220 0 0 {name=V4 value="\{vdd\}"}
N -100 170 -100 190 {lab=en}
C {lab_pin.sym} -100 170 1 0 {name=l14 sig_type=std_logic lab=en}
C {gnd.sym} -100 250 0 0 {name=l15 lab=GND}
C {isource.sym} 0 220 2 0 {name=I1 value="\{stage1_ie*ptat\}"}
N 0 170 0 190 {lab=ib1}
C {lab_pin.sym} 0 170 1 0 {name=l16 sig_type=std_logic lab=ib1}
C {gnd.sym} 0 250 0 0 {name=l17 lab=GND}
C {isource.sym} 100 220 2 0 {name=I2 value="\{stage2_ie*ptat\}"}
N 100 170 100 190 {lab=ib2}
C {lab_pin.sym} 100 170 1 0 {name=l18 sig_type=std_logic lab=ib2}
C {gnd.sym} 100 250 0 0 {name=l19 lab=GND}
T {Ports of 50 ohm, supply, enable and reference currents} -420 120 0 0 0.3 0.3 {}
C {code_shown.sym} -420 320 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.control
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
"}
C {code_shown.sym} 200 320 0 0 {name=SIMULATION only_toplevel=true
value="
* Typical corner. ptat is T / 300.15 K, the reference currents' law.
.temp 27
.param vdd = 3.3
.param ptat = 1.0

.control
set num_threads=1
sp lin 3 76G 77G
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
print s21_db s11_db s22_db
let centre = s21_db[1]
echo s21_db = $&centre
.endc
"}
