* Gielift clock driver: retimed RUN and EN gate, non-overlapping PH1 and PH2, nested PH1B
.subckt gielift_clkgen VDD VSS CLK EN RUN PH1 PH2 PH1B

* Every pfet is at least 0.18 long. At 0.15 a pfet_01v8 leaks about 57 nA/um at ff and 85 C,
* at 0.18 about 1.4 nA/um.

* clock input
XM1 clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ small input load, 3 ns bench edges
XM2 clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM3 clk_int clk_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ drives both flip-flops
XM4 clk_int clk_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* est. wire
C1 CLK VSS 20f
C2 clk_int VSS 20f
C3 clk_n VSS 20f

* Each latch below holds its state in a cross-coupled pair that no clock opens, so a step across
* a slow clock edge never has to settle a freshly closed loop. A loop closed inside one long step
* lost its state to the simulator with a transmission-gate flip-flop. Both flip-flops sample on
* the falling CLK edge.

* RUN flip-flop, input inverter
XM5 run_d_n RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM6 run_d_n RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* RUN master latch, written while clk_int is high
XM7 run_master_n run_master VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pair, never opened
XM8 run_master_n run_master VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM9 run_master run_master_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM10 run_master run_master_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM11 run_master_n clk_int run_master_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ stack overpowers the pair
XM12 run_master_set RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM13 run_master clk_int run_master_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM14 run_master_reset run_d_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* RUN slave latch, written while clk_n is high
XM15 run_slave_n run_slave VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pair, never opened
XM16 run_slave_n run_slave VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM17 run_slave run_slave_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM18 run_slave run_slave_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM19 run_slave_n clk_n run_slave_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ stack overpowers the pair
XM20 run_slave_set run_master VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM21 run_slave clk_n run_slave_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM22 run_slave_reset run_master_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* RUN output buffer
XM23 run_q run_slave_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ keeps the gate's load off the pair
XM24 run_q run_slave_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* EN flip-flop, input inverter
XM25 en_d_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM26 en_d_n EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* EN master latch
XM27 en_master_n en_master VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pair, never opened
XM28 en_master_n en_master VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM29 en_master en_master_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM30 en_master en_master_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM31 en_master_n clk_int en_master_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ stack overpowers the pair
XM32 en_master_set EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM33 en_master clk_int en_master_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM34 en_master_reset en_d_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* EN slave latch
XM35 en_slave_n en_slave VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pair, never opened
XM36 en_slave_n en_slave VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM37 en_slave en_slave_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM38 en_slave en_slave_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM39 en_slave_n clk_n en_slave_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ stack overpowers the pair
XM40 en_slave_set en_master VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM41 en_slave clk_n en_slave_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM42 en_slave_reset en_master_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* EN output buffer
XM43 en_q en_slave_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ keeps the gate's load off the pair
XM44 en_q en_slave_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* The gate must see the clock fall only after the flip-flops have switched, so a stop or start at
* the same edge never leaves a runt at the gate output.

* clock delay ahead of the gate
XM45 clk_delay1 clk_int VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: a few ns, well beyond clock-to-Q
XM46 clk_delay1 clk_int VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM47 clk_delay2 clk_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM48 clk_delay2 clk_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM49 clk_late_n clk_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM50 clk_late_n clk_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* gate, CLK or not (RUN and EN), three-input NAND
XM51 gate clk_late_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM52 gate run_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM53 gate en_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM54 gate clk_late_n gate_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM55 gate_stack1 run_q gate_stack2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM56 gate_stack2 en_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0

* PH1 falls a few ns after the gate, so that PH1B, which rises on the gate itself, is back high
* before PH1 starts to fall.

* gate delay
XM57 gate_delay1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: holds PH1 about 3 ns after PH1B
XM58 gate_delay1 gate VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM59 gate_delay2 gate_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM60 gate_delay2 gate_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM61 gate_n gate_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM62 gate_n gate_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* est. wire
C4 gate VSS 10f

* non-overlap NOR, PH1 side
XM63 ph1_nor_stack1 gate_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM64 ph1_nor ph2_late ph1_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM65 ph1_nor gate_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM66 ph1_nor ph2_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* non-overlap NOR, PH2 side
XM67 ph2_nor_stack1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM68 ph2_nor ph1_late ph2_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM69 ph2_nor gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM70 ph2_nor ph1_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* PH1 driver, 30 pF flying-capacitor load
XM71 ph1_drive1 ph1_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM72 ph1_drive1 ph1_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM73 ph1_drive2 ph1_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM74 ph1_drive2 ph1_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM75 ph1_drive3 ph1_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM76 ph1_drive3 ph1_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM77 PH1 ph1_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 $ 30 pF edges in about 5 ns
XM78 PH1 ph1_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

* est. wire
C5 PH1 VSS 150f

* PH2 driver, 20 pF flying-capacitor load
XM79 ph2_drive1 ph2_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM80 ph2_drive1 ph2_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM81 ph2_drive2 ph2_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM82 ph2_drive2 ph2_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM83 ph2_drive3 ph2_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM84 ph2_drive3 ph2_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM85 PH2 ph2_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.00414286 nrs=0.00414286 sa=0 sb=0 sd=0 $ 20 pF edges in about 5 ns
XM86 PH2 ph2_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0

* est. wire
C6 PH2 VSS 100f

* The dead-time resistors are res_high_po, whose model follows corner and temperature. The
* res_xhigh_po used before had neither a temperature coefficient nor a bounded body model.

* PH1 dead-time feedback, sensed at the driver output
XM87 ph1_sense PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM88 ph1_sense PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR1 ph1_rc ph1_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC7 ph1_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM89 ph1_late ph1_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM90 ph1_late ph1_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH2 dead-time feedback
XM91 ph2_sense PH2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM92 ph2_sense PH2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR2 ph2_rc ph2_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC8 ph2_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM93 ph2_late ph2_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM94 ph2_late ph2_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B rises on the gate, a driver delay before PH1 falls, and falls only once PH1 has passed a
* high threshold, so it stays nested inside PH1.

* PH1B, high-threshold sense of PH1
XM95 ph1_high_n PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ high threshold, waits for PH1 near the rail
XM96 ph1_high_n PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B delay
XM97 ph1_high_delay1 ph1_high_n VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: PH1B falls a few ns into PH1
XM98 ph1_high_delay1 ph1_high_n VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM99 ph1_high_delay2 ph1_high_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM100 ph1_high_delay2 ph1_high_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM101 ph1_high ph1_high_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM102 ph1_high ph1_high_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B NAND
XM103 PH1B gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 $ a few hundred fF in about 1 ns
XM104 PH1B ph1_high VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM105 PH1B gate ph1b_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM106 ph1b_stack1 ph1_high VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0

* est. wire
C9 PH1B VSS 30f
.ends gielift_clkgen
