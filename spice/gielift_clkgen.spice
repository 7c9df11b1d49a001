* Gielift clock driver: RUN latched while CLK is high, EN a period later, non-overlapping PH1 and PH2, nested PH1B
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
* while the two latches that feed the gate (RUN, and the last of the EN latches) are written only
* while CLK is high and the gate is already held high. A latch output therefore moves only when it
* cannot cut a phase, and a latch left undecided by an input edge at the CLK fall has those 13 ns
* (10 ns at ff_hot) to settle.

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
XM19 sample sample_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ drives the latch gates
XM20 sample sample_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* est. wire
C4 clk_late_n VSS 10f
C5 sample VSS 10f

* Every latch is a static transmission-gate latch: its storage node is driven through the input
* gate while open and through the feedback gate while closed, and every other node is an inverter
* or gate output, so no node floats whatever the clock. The stack latches before them had
* floating stack nodes that an input edge moved, and ngspice flipped a pair inside one long step
* while both stacks were off (doc/failures.rst). The 5 x 5 MIM on each storage node raises the
* charge of a flip, but a 20 ns step across a slow (30 ns) CLK edge can still flip a latch, so
* the slow-clock rows run at 2 ns.

* RUN input inverter
XM21 run_d_n RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM22 run_d_n RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* RUN latch, open while sample is high, run_q = RUN
XM23 run_d_n sample run_store VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ input gate
XM24 run_d_n sample_n run_store VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM25 run_fb sample_n run_store VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ feedback gate, closed while open
XM26 run_fb sample run_store VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM27 run_q run_store VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ drives the gate
XM28 run_q run_store VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM29 run_hold run_store VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ loop
XM30 run_hold run_store VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM31 run_fb run_hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM32 run_fb run_hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XC1 run_store VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF

* EN is admitted to the gate one CLK-high window after the window that took it, so the clock
* cannot start before the comparator has made its first decision (about 260 ns after enable,
* while TRIP is held low). Three latches in a row, open while CLK is high, low and high again.
* EN low clears the first two at once, so a short disable anywhere in a period parks the clock
* for at least one period, but the last one, which feeds the gate, moves only while CLK is high.
* Each latch drives the next through a buffer of its own, so the charge that a storage MIM
* shares as a latch opens never reaches a loop node.

* EN input inverters, one for the first latch's input and one for the clears
XM33 en_data_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ first latch input
XM34 en_data_n EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM35 en_d_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ clears
XM36 en_d_n EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* first EN latch, open while sample is high, en_first = EN, cleared while EN is low
XM37 en_data_n sample en_store1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ input gate
XM38 en_data_n sample_n en_store1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM39 en_fb1 sample_n en_store1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ feedback gate
XM40 en_fb1 sample en_store1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
* NOR of the store and EN low; the EN device at the top is on while enabled, so no stack node floats then
XM41 en_nor_stack1 en_d_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0
XM42 en_first en_store1 en_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0
XM43 en_first en_store1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM44 en_first en_d_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM45 en_fb1 en_first VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ loop
XM46 en_fb1 en_first VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM47 en_pass1 en_first VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ drives the second latch
XM48 en_pass1 en_first VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XC2 en_store1 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF

* second EN latch, open while clk_late_n is high (CLK low), en_second = en_first, cleared while EN is low
XM49 en_pass1 clk_late_n en_store2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ input gate, stores not en_first
XM50 en_pass1 clk_late en_store2 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM51 en_fb2 clk_late en_store2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ feedback gate
XM52 en_fb2 clk_late_n en_store2 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM53 en_nor_stack2 en_d_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0
XM54 en_second en_store2 en_nor_stack2 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0
XM55 en_second en_store2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM56 en_second en_d_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM57 en_fb2 en_second VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ loop
XM58 en_fb2 en_second VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM59 en_pass2 en_second VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ drives the third latch
XM60 en_pass2 en_second VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XC3 en_store2 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF

* third EN latch, open while sample is high, en_q = en_second, no clear: it feeds the gate
XM61 en_pass2 sample en_store3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ input gate
XM62 en_pass2 sample_n en_store3 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM63 en_fb3 sample_n en_store3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ feedback gate
XM64 en_fb3 sample en_store3 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM65 en_q en_store3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ drives the gate
XM66 en_q en_store3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM67 en_hold en_store3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ loop
XM68 en_hold en_store3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM69 en_fb3 en_hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM70 en_fb3 en_hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XC4 en_store3 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 58 fF

* est. wire
C10 run_store VSS 5f
C11 en_store3 VSS 5f

* gate, clk_late_n or not (RUN and EN), three-input NAND
XM71 gate clk_late_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM72 gate run_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM73 gate en_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM74 gate clk_late_n gate_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM75 gate_stack1 run_q gate_stack2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0
XM76 gate_stack2 en_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0

* PH1 falls a few ns after the gate, so that PH1B, which rises on the gate itself, is back high
* before PH1 starts to fall.

* gate delay
XM77 gate_delay1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: holds PH1 about 3 ns after PH1B
XM78 gate_delay1 gate VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM79 gate_delay2 gate_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM80 gate_delay2 gate_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM81 gate_n gate_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM82 gate_n gate_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* est. wire
C6 gate VSS 10f

* non-overlap NOR, PH1 side
XM83 ph1_nor_stack1 gate_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM84 ph1_nor ph2_late ph1_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM85 ph1_nor gate_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM86 ph1_nor ph2_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* non-overlap NOR, PH2 side
XM87 ph2_nor_stack1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM88 ph2_nor ph1_late ph2_nor_stack1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM89 ph2_nor gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM90 ph2_nor ph1_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* PH1 driver, 30 pF flying-capacitor load
XM91 ph1_drive1 ph1_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM92 ph1_drive1 ph1_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM93 ph1_drive2 ph1_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM94 ph1_drive2 ph1_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM95 ph1_drive3 ph1_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM96 ph1_drive3 ph1_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM97 PH1 ph1_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 $ 30 pF edges in about 5 ns
XM98 PH1 ph1_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

* est. wire
C7 PH1 VSS 150f

* PH2 driver, 20 pF flying-capacitor load
XM99 ph2_drive1 ph2_nor VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 $ taper 1
XM100 ph2_drive1 ph2_nor VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM101 ph2_drive2 ph2_drive1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 $ taper x4
XM102 ph2_drive2 ph2_drive1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM103 ph2_drive3 ph2_drive2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 $ taper x3
XM104 ph2_drive3 ph2_drive2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0
XM105 PH2 ph2_drive3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.00414286 nrs=0.00414286 sa=0 sb=0 sd=0 $ 20 pF edges in about 5 ns
XM106 PH2 ph2_drive3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0

* est. wire
C8 PH2 VSS 100f

* The dead-time resistors are res_high_po, whose model follows corner and temperature. The
* res_xhigh_po used before had neither a temperature coefficient nor a bounded body model.

* PH1 dead-time feedback, sensed at the driver output
XM107 ph1_sense PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM108 ph1_sense PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR1 ph1_rc ph1_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC5 ph1_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM109 ph1_late ph1_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM110 ph1_late ph1_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH2 dead-time feedback
XM111 ph2_sense PH2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ senses the phase at the load
XM112 ph2_sense PH2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XR2 ph2_rc ph2_sense VSS sky130_fd_pr__res_high_po_0p69 L=200 $ 0.69 x 200 um, about 95 kOhm: RC sets the dead time
XC6 ph2_rc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.21 pF
XM113 ph2_late ph2_rc VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel limits crowbar on the slow RC edge
XM114 ph2_late ph2_rc VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B rises on the gate, a driver delay before PH1 falls, and falls only once PH1 has passed a
* high threshold, so it stays nested inside PH1.

* PH1B, high-threshold sense of PH1
XM115 ph1_high_n PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 $ high threshold, waits for PH1 near the rail
XM116 ph1_high_n PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B delay
XM117 ph1_high_delay1 ph1_high_n VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ long channel: PH1B falls a few ns into PH1
XM118 ph1_high_delay1 ph1_high_n VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM119 ph1_high_delay2 ph1_high_delay1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM120 ph1_high_delay2 ph1_high_delay1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XM121 ph1_high ph1_high_delay2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XM122 ph1_high ph1_high_delay2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* PH1B NAND
XM123 PH1B gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 $ a few hundred fF in about 1 ns
XM124 PH1B ph1_high VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM125 PH1B gate ph1b_stack1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM126 ph1b_stack1 ph1_high VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0

* est. wire
C9 PH1B VSS 30f
.ends gielift_clkgen
