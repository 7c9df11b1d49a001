* Test netlist: a pump cell with two switches, their wells and one kit diode
.subckt gielift_pump VDD VSS PH1 PH2 PH1B VHV
xs1 n1 g1 VDD w1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=21 ps=21
xs2 n2 g2 n1 w2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=21 ps=21
xd1 VSS w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
cn5 n5 VSS 10f
.ends gielift_pump
