v {xschem version=3.4.7 file_version=1.2
*==============================================================================
* yerdar_lna.sym  Yerdar 76 to 77 GHz LNA
*==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname fq=@fq fdc=@fdc"
template="name=xlna fq=76.5e9 fdc=0"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -80 -60 -120 -60 {}
L 4 80 -40 120 -40 {}
L 4 80 0 120 0 {}
L 4 80 40 120 40 {}
L 4 -80 -20 -120 -20 {}
L 4 -80 20 -120 20 {}
L 4 -80 60 -120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RFIN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=RFOUT dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IB1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IB2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
T {RFIN} -75 -66 0 0 0.2 0.2 {}
T {RFOUT} 75 -46 0 1 0.2 0.2 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {IB1} -75 -26 0 0 0.2 0.2 {}
T {IB2} -75 14 0 0 0.2 0.2 {}
T {EN} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} -80 110 0 0 0.3 0.3 {}
