v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/gielift.sym} 400 -300 0 0 {name=x1}
C {devices/iopin.sym} 260 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 260 -220 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 260 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 260 -320 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} 260 -260 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} 260 -300 0 0 {name=p6 lab=TEST_EN}
C {devices/iopin.sym} 540 -340 0 1 {name=p7 lab=VHV}
C {devices/iopin.sym} 540 -300 0 1 {name=p8 lab=ATEST}
C {devices/opin.sym} 540 -260 0 1 {name=p9 lab=TRIP}
