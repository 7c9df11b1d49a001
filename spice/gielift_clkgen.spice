* Gielift clock driver: RUN and EN latched while CLK is high, non-overlapping PH1 and PH2, nested PH1B
.subckt gielift_clkgen VDD VSS CLK EN RUN PH1 PH2 PH1B

* Every pfet is at least 0.18 long. At 0.15 a pfet_01v8 leaks about 57 nA/um at ff and 85 C,
* at 0.18 about 1.4 nA/um.

* clock input
XM1 clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ small input load, 3 ns bench edges
XM2 clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM3 clk_int clk_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ drives the delay and the sample window
XM4 clk_int clk_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* est. wire
C1 CLK VSS 20f
C2 clk_int VSS 20f
C3 clk_n VSS 20f

* The gate's clock input clk_late_n falls with CLK but rises only 13 ns (tt) after the CLK fall,
* while the RUN and EN latches are written only while CLK is high and the gate is already held
* high. A latch output therefore moves only when it cannot cut a phase, and a latch left undecided
* by an input edge at the CLK fall has those 13 ns (10 ns at ff_hot) to settle.

* clock delay
XM5 clk_delay1 clk_int VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long channel, narrow: about 6 ns a stage, little gate charge
XM6 clk_delay1 clk_int VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM7 clk_delay2 clk_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM8 clk_delay2 clk_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* clock NOR, clk_late_n
XM9 clk_nor_stack1 clk_int VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ falls on the CLK rise, rises after the delayed fall
XM10 clk_late_n clk_delay2 clk_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM11 clk_late_n clk_int VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM12 clk_late_n clk_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* sample window, high from a few ns after the CLK rise to the CLK fall
XM13 clk_late clk_late_n VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long channel: opens the window about 2 ns after the gate is held high
XM14 clk_late clk_late_n VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM15 sample_n clk_int VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ NAND closes the window on the CLK fall itself
XM16 sample_n clk_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM17 sample_n clk_int sample_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM18 sample_stack1 clk_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM19 sample sample_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ drives the four write stacks
XM20 sample sample_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* est. wire
C4 clk_late_n VSS 10f
C5 sample VSS 10f

* Each latch holds its state in a cross-coupled pair that no clock opens, written by two NMOS
* stacks, so a step across a slow clock edge never has to settle a freshly closed loop. The
* sampled device sits at the foot of each stack with its source on VSS, so only sample itself
* can open a write path. With it at the top, its source was the stack's floating middle node,
* which an input edge moves, and ngspice flipped the pair inside one step of 3 to 20 ns with
* both stacks off. The 5 x 5 MIMs hold the charge that the data device shares with its floating
* foot node to about 70 mV.

* RUN input inverter
XM21 run_d_n RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM22 run_d_n RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* RUN latch, written while sample is high
XM23 run_latch_n run_latch VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pull-up, loses to a stack
XM24 run_latch_n run_latch VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ strong pull-down: settles the MIMs in about 0.6 ns (tt)
XM25 run_latch run_latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM26 run_latch run_latch_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM27 run_latch_n RUN run_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ 2/0.15 stack overpowers the pull-up
XM28 run_set sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ sample at the foot, its source on VSS
XM29 run_latch run_d_n run_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM30 run_reset sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XC1 run_latch VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF
XC2 run_latch_n VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* RUN output buffer
XM31 run_q run_latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ keeps the gate's load off the pair
XM32 run_q run_latch_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* EN input inverter
XM33 en_d_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM34 en_d_n EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* EN latch, written while sample is high
XM35 en_latch_n en_latch VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ weak pull-up, loses to a stack
XM36 en_latch_n en_latch VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ strong pull-down: settles the MIMs in about 0.6 ns (tt)
XM37 en_latch en_latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM38 en_latch en_latch_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM39 en_latch_n EN en_set VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ 2/0.15 stack overpowers the pull-up
XM40 en_set sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ sample at the foot, its source on VSS
XM41 en_latch en_d_n en_reset VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM42 en_reset sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XC3 en_latch VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF
XC4 en_latch_n VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* EN output buffer
XM43 en_q en_latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ keeps the gate's load off the pair
XM44 en_q en_latch_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* gate, clk_late_n or not (RUN and EN), three-input NAND
XM45 gate clk_late_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM46 gate run_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM47 gate en_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM48 gate clk_late_n gate_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM49 gate_stack1 run_q gate_stack2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM50 gate_stack2 en_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0

* PH1 falls a few ns after the gate, so that PH1B, which rises on the gate itself, is back high
* before PH1 starts to fall.

* gate delay
XM51 gate_delay1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: holds PH1 about 3 ns after PH1B
XM52 gate_delay1 gate VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM53 gate_delay2 gate_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM54 gate_delay2 gate_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM55 gate_n gate_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM56 gate_n gate_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* est. wire
C6 gate VSS 10f

* non-overlap NOR, PH1 side
XM57 ph1_nor_stack1 gate_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM58 ph1_nor ph2_late ph1_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM59 ph1_nor gate_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM60 ph1_nor ph2_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* non-overlap NOR, PH2 side
XM61 ph2_nor_stack1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM62 ph2_nor ph1_late ph2_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM63 ph2_nor gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM64 ph2_nor ph1_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* PH1 driver, 30 pF flying-capacitor load
XM65 ph1_drive1 ph1_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM66 ph1_drive1 ph1_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM67 ph1_drive2 ph1_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM68 ph1_drive2 ph1_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM69 ph1_drive3 ph1_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM70 ph1_drive3 ph1_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM71 PH1 ph1_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 $ 30 pF edges in about 5 ns
XM72 PH1 ph1_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

* est. wire
C7 PH1 VSS 150f

* PH2 driver, 20 pF flying-capacitor load
XM73 ph2_drive1 ph2_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM74 ph2_drive1 ph2_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM75 ph2_drive2 ph2_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM76 ph2_drive2 ph2_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM77 ph2_drive3 ph2_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM78 ph2_drive3 ph2_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM79 PH2 ph2_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.00414286 nrs=0.00414286 sa=0 sb=0 sd=0 $ 20 pF edges in about 5 ns
XM80 PH2 ph2_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0

* est. wire
C8 PH2 VSS 100f

* The dead-time resistors are res_high_po, whose model follows corner and temperature. The
* res_xhigh_po used before had neither a temperature coefficient nor a bounded body model.

* PH1 dead-time feedback, sensed at the driver output
XM81 ph1_sense PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM82 ph1_sense PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR1 ph1_rc ph1_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC5 ph1_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM83 ph1_late ph1_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM84 ph1_late ph1_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH2 dead-time feedback
XM85 ph2_sense PH2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM86 ph2_sense PH2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR2 ph2_rc ph2_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC6 ph2_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM87 ph2_late ph2_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM88 ph2_late ph2_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B rises on the gate, a driver delay before PH1 falls, and falls only once PH1 has passed a
* high threshold, so it stays nested inside PH1.

* PH1B, high-threshold sense of PH1
XM89 ph1_high_n PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ high threshold, waits for PH1 near the rail
XM90 ph1_high_n PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B delay
XM91 ph1_high_delay1 ph1_high_n VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: PH1B falls a few ns into PH1
XM92 ph1_high_delay1 ph1_high_n VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM93 ph1_high_delay2 ph1_high_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM94 ph1_high_delay2 ph1_high_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM95 ph1_high ph1_high_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM96 ph1_high ph1_high_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B NAND
XM97 PH1B gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 $ a few hundred fF in about 1 ns
XM98 PH1B ph1_high VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM99 PH1B gate ph1b_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM100 ph1b_stack1 ph1_high VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0

* est. wire
C9 PH1B VSS 30f
.ends gielift_clkgen
