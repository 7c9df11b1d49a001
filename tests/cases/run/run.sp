* Test deck in the shape that the benches have once signoff has inlined the top level
.include cells.spice
.subckt gielift VDD VSS CLK EN VREF TEST_EN VHV ATEST TRIP
xpump VDD VSS PH1 PH2 PH1B VHV gielift_pump
xrun RUN TRIP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends gielift
xdut vdd 0 clk en vref test_en vhv atest trip gielift
.control
tran 2n 100u
.endc
.end
