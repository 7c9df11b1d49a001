v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path spice/gielift.spice]
.include [abs_sym_path spice/gielift_clkgen.spice]
.include [abs_sym_path spice/gielift_pump.spice]
.include [abs_sym_path spice/gielift_divider.spice]
.include [abs_sym_path spice/gielift_comp.spice]
.include [abs_sym_path spice/gielift_mux.spice])"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 80 -120 80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 40 -120 40 {}
L 7 -140 0 -120 0 {}
L 7 120 -40 140 -40 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=EN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VREF dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TEST_EN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=VHV dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=ATEST dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=TRIP dir=out}
T {VDD} -115 -86 0 0 0.2 0.2 {}
T {VSS} -115 74 0 0 0.2 0.2 {}
T {CLK} -115 -46 0 0 0.2 0.2 {}
T {EN} -115 -26 0 0 0.2 0.2 {}
T {VREF} -115 34 0 0 0.2 0.2 {}
T {TEST_EN} -115 -6 0 0 0.2 0.2 {}
T {VHV} 115 -46 0 1 0.2 0.2 {}
T {ATEST} 115 -6 0 1 0.2 0.2 {}
T {TRIP} 115 34 0 1 0.2 0.2 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} 120 -125 0 1 0.25 0.25 {}
