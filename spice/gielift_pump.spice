* Gielift pump core: five charge-transfer-switch stages and the output diode, all 5 V devices
.subckt gielift_pump VDD VSS PH1 PH2 PH1B VHV

* This is the netlist that LVS compares, so it has no estimated wire or well loads. The
* extracted layout carries the wiring, n-well and deep n-well capacitance.

* While parked, MD3 and MD5 take their gates from the next node up, so nodes 2 and 4 follow
* nodes 3 and 5 down to within a threshold difference and not a whole threshold. The first PH1
* fall and PH2 rise after enable add twice the supply across each of those pairs.

* stage 1
XC1 n1 PH1 sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 m=6 $ 3 x 2 squares of 28.7 um: 10 pF flying
XMS1 n1 gate1 VDD well1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ transfer settles, little backward charge
XMP1 gate1 PH2 n1 well1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ turns the switch off as the previous node falls
XMN1 gate1 PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ off in dead time
XMA1 well1 n1 VDD well1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMB1 well1 VDD n1 well1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side

* stage 2
XC2 n2 PH2 sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 m=6 $ 3 x 2 squares of 28.7 um: 10 pF flying
XMS2 n2 gate2 n1 well2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ transfer settles, little backward charge
XMP2 gate2 n1 n2 well2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ turns the switch off as the previous node falls
XMN2 gate2 n1 PH1B VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ PH1B nested in PH1
XMA2 well2 n2 n1 well2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMB2 well2 n1 n2 well2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMD2 n2 n2 n1 well2 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ ladder follows VHV down when parked

* stage 3
XC3 n3 PH1 sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 m=6 $ 3 x 2 squares of 28.7 um: 10 pF flying
XMS3 n3 gate3 n2 well3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ transfer settles, little backward charge
XMP3 gate3 n2 n3 well3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ turns the switch off as the previous node falls
XMN3 gate3 n2 n1 n1 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long, too slow to open the switch in dead time
XMA3 well3 n3 n2 well3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMB3 well3 n2 n3 well3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMD3 n3 n4 n2 well3 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ gate on node 4: node 2 follows node 3 down when parked, to within the threshold difference
XMK3 n3 n3 gate3 well3 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ holds the gate within a threshold of node k when parked

* stage 4
XC4 n4 PH2 sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 m=6 $ 3 x 2 squares of 28.7 um: 10 pF flying
XMS4 n4 gate4 n3 well4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ transfer settles, little backward charge
XMP4 gate4 n3 n4 well4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ turns the switch off as the previous node falls
XMN4 gate4 n3 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long, too slow to open the switch in dead time
XMA4 well4 n4 n3 well4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMB4 well4 n3 n4 well4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMD4 n4 n4 n3 well4 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ ladder follows VHV down when parked
XMK4 n4 n4 gate4 well4 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ holds the gate within a threshold of node k when parked

* stage 5
XC5 n5 PH1 sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 m=6 $ 3 x 2 squares of 28.7 um: 10 pF flying
XMS5 n5 gate5 n4 well5 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ transfer settles, little backward charge
XMP5 gate5 n4 n5 well5 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ turns the switch off as the previous node falls
XMN5 gate5 n4 n3 n3 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long, too slow to open the switch in dead time
XMA5 well5 n5 n4 well5 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMB5 well5 n4 n5 well5 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMD5 n5 VHV n4 well5 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ gate on VHV: node 4 follows node 5 down when parked, to within the threshold difference
XMK5 n5 n5 gate5 well5 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ holds the gate within a threshold of node k when parked

* output diode
XMO VHV VHV n5 well_out sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ diode drop about 1 V at 10 uA
XMOA well_out VHV n5 well_out sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
XMOB well_out n5 VHV well_out sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ well to the higher side
.ends gielift_pump
