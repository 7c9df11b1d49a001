* Gielift top level: regulated 5.0 V charge pump
.subckt gielift VDD VSS CLK EN VREF TEST_EN VHV ATEST TRIP
xclkgen VDD VSS CLK EN RUN PH1 PH2 PH1B gielift_clkgen
xpump VDD VSS PH1 PH2 PH1B VHV gielift_pump
xdivider VHV TAP VSS gielift_divider
xcomp VDD VSS EN TAP VREF TRIP gielift_comp
xmux VDD VSS EN TEST_EN TRIP TAP VREF ATEST gielift_mux

* RUN = not TRIP, a minimum inverter beside the clock driver
xrunp RUN TRIP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xrunn RUN TRIP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
crun RUN VSS 3f

* 100 pF output decoupling, 55 plates of 30 x 30 um
xdecap VHV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
cvhv VHV VSS 20f
.ends gielift
