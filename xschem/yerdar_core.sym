v {xschem version=3.4.7 file_version=1.2
*==============================================================================
* yerdar_core.sym  Yerdar core, SPICE subcircuit of cells
*==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcore"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path yerdar_core.sym]]/../cells/yerdar_core.spice])"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -100 -120 -140 -120 {}
L 4 -100 -80 -140 -80 {}
L 4 -100 -40 -140 -40 {}
L 4 -100 0 -140 0 {}
L 4 -100 40 -140 40 {}
L 4 -100 80 -140 80 {}
L 4 -100 120 -140 120 {}
L 4 100 -120 140 -120 {}
L 4 100 -80 140 -80 {}
L 4 100 -40 140 -40 {}
L 4 100 0 140 0 {}
L 4 100 40 140 40 {}
L 4 100 80 140 80 {}
L 4 100 120 140 120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=RFI dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=E1 dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=C1 dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=VC1 dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=I2 dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=E2 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=C2 dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=RFO dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=VC2 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=VDD dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=VSS dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=IB1 dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=IB2 dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=EN dir=inout}
T {RFI} -95 -126 0 0 0.2 0.2 {}
T {E1} -95 -86 0 0 0.2 0.2 {}
T {C1} -95 -46 0 0 0.2 0.2 {}
T {VC1} -95 -6 0 0 0.2 0.2 {}
T {I2} -95 34 0 0 0.2 0.2 {}
T {E2} -95 74 0 0 0.2 0.2 {}
T {C2} -95 114 0 0 0.2 0.2 {}
T {RFO} 95 -126 0 1 0.2 0.2 {}
T {VC2} 95 -86 0 1 0.2 0.2 {}
T {VDD} 95 -46 0 1 0.2 0.2 {}
T {VSS} 95 -6 0 1 0.2 0.2 {}
T {IB1} 95 34 0 1 0.2 0.2 {}
T {IB2} 95 74 0 1 0.2 0.2 {}
T {EN} 95 114 0 1 0.2 0.2 {}
T {@symname} -100 -190 0 0 0.3 0.3 {}
T {@name} -100 170 0 0 0.3 0.3 {}
