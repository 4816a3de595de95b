v {xschem version=3.4.7 file_version=1.2
*==============================================================================
* yerdar_lna.sch  Yerdar LNA, core inside its match cell
*==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -180 -40 -140 -40 {lab=RFIN}
C {lab_pin.sym} -180 -40 0 0 {name=l1 sig_type=std_logic lab=RFIN}
N -180 0 -140 0 {lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -180 40 -140 40 {lab=RFOUT}
C {lab_pin.sym} -180 40 0 0 {name=l3 sig_type=std_logic lab=RFOUT}
N 140 -160 180 -160 {lab=rfi}
C {lab_pin.sym} 180 -160 0 1 {name=l4 sig_type=std_logic lab=rfi}
N 140 -120 180 -120 {lab=e1}
C {lab_pin.sym} 180 -120 0 1 {name=l5 sig_type=std_logic lab=e1}
N 140 -80 180 -80 {lab=c1}
C {lab_pin.sym} 180 -80 0 1 {name=l6 sig_type=std_logic lab=c1}
N 140 -40 180 -40 {lab=vc1}
C {lab_pin.sym} 180 -40 0 1 {name=l7 sig_type=std_logic lab=vc1}
N 140 0 180 0 {lab=i2}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=i2}
N 140 40 180 40 {lab=e2}
C {lab_pin.sym} 180 40 0 1 {name=l9 sig_type=std_logic lab=e2}
N 140 80 180 80 {lab=c2}
C {lab_pin.sym} 180 80 0 1 {name=l10 sig_type=std_logic lab=c2}
N 140 120 180 120 {lab=vc2}
C {lab_pin.sym} 180 120 0 1 {name=l11 sig_type=std_logic lab=vc2}
N 140 160 180 160 {lab=rfo}
C {lab_pin.sym} 180 160 0 1 {name=l12 sig_type=std_logic lab=rfo}
N 420 -120 460 -120 {lab=rfi}
C {lab_pin.sym} 420 -120 0 0 {name=l13 sig_type=std_logic lab=rfi}
N 420 -80 460 -80 {lab=e1}
C {lab_pin.sym} 420 -80 0 0 {name=l14 sig_type=std_logic lab=e1}
N 420 -40 460 -40 {lab=c1}
C {lab_pin.sym} 420 -40 0 0 {name=l15 sig_type=std_logic lab=c1}
N 420 0 460 0 {lab=vc1}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vc1}
N 420 40 460 40 {lab=i2}
C {lab_pin.sym} 420 40 0 0 {name=l17 sig_type=std_logic lab=i2}
N 420 80 460 80 {lab=e2}
C {lab_pin.sym} 420 80 0 0 {name=l18 sig_type=std_logic lab=e2}
N 420 120 460 120 {lab=c2}
C {lab_pin.sym} 420 120 0 0 {name=l19 sig_type=std_logic lab=c2}
N 740 -120 780 -120 {lab=rfo}
C {lab_pin.sym} 780 -120 0 1 {name=l20 sig_type=std_logic lab=rfo}
N 740 -80 780 -80 {lab=vc2}
C {lab_pin.sym} 780 -80 0 1 {name=l21 sig_type=std_logic lab=vc2}
N 740 -40 780 -40 {lab=VDD}
C {lab_pin.sym} 780 -40 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 740 0 780 0 {lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 740 40 780 40 {lab=IB1}
C {lab_pin.sym} 780 40 0 1 {name=l24 sig_type=std_logic lab=IB1}
N 740 80 780 80 {lab=IB2}
C {lab_pin.sym} 780 80 0 1 {name=l25 sig_type=std_logic lab=IB2}
N 740 120 780 120 {lab=EN}
C {lab_pin.sym} 780 120 0 1 {name=l26 sig_type=std_logic lab=EN}
C {yerdar_match.sym} 0 0 0 0 {name=xmatch fq="\{fq\}" fdc="\{fdc\}"}
C {yerdar_core.sym} 600 0 0 0 {name=xcore}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=RFIN}
C {opin.sym} -400 -80 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p5 lab=IB1}
C {ipin.sym} -400 80 0 0 {name=p6 lab=IB2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=EN}
T {Ports} -420 -170 0 0 0.3 0.3 {}
