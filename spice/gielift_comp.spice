* Gielift comparator: hysteretic, resistor-biased, TRIP low while EN is low
.subckt gielift_comp VDD VSS EN INP INN TRIP

* enable
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0

* bias, a res_xhigh_po into a diode-connected NMOS, so there is no loop to start
XMBSW rtop ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ bias off with EN low
XR1 rmid rtop VSS sky130_fd_pr__res_xhigh_po_0p69 L=590 $ 2 x 0.69 x 590 um, about 3.7 MOhm: 0.3 uA at tt
XR2 vbn rmid VSS sky130_fd_pr__res_xhigh_po_0p69 L=590
XMBIAS vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 $ long for a quiet mirror
XMBOFF vbn ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XMTAIL tail vbn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 $ 4 x bias, saturated with 0.3 V at ss_cold

* input pair, two instances a side
XM1A outa INP tail VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ 12 um2 a side, 3 sigma offset about 6 mV
XM1B outa INP tail VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0
XM2A outb INN tail VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0
XM2B outb INN tail VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0

* loads with positive feedback
XM3 outa outa VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 $ wide and short, keeps headroom at ss_cold
XM4 outb outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0
XM5 outa outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=7.8 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 nrd=0.0371795 nrs=0.0371795 sa=0 sb=0 sd=0 $ 1.3 x the load sets 9 to 14 mV of hysteresis
XM6 outb outa VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=7.8 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 nrd=0.0371795 nrs=0.0371795 sa=0 sb=0 sd=0
XMPRE outa EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 $ presets the low state before enable

* second stage, copies of the loads
XM7 mirror outa VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM8 out outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0
XM9 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM10 out mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* output gate, TRIP is EN and not out
* out would keep a trip's low level through a disable, and the gate would pass it for the
* 200 ns the bias takes to settle after the next enable, so it is held high while EN is low
XMOUTPRE out EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 $ long, little leakage against M10
XMNORP1 norp ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMNORP2 TRIP out norp VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMNORN1 TRIP out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
XMNORN2 TRIP ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0
.ends gielift_comp
