Gielift pump core: bench-driven phases into the whole circuit's load, switch drop near 5 V
* The phases come from the bench, not the clock driver, so the core is judged alone. They have
* the driver's shape: 3 ns edges through 50 ohm, 20 ns dead time and PH1B nested about 10 ns inside
* PH1. The load is what the core drives in the whole circuit: the 100 pF decoupling MIM, the
* photodiode's 2 pF and 1 uA, and the divider's 20 Mohm. VHV starts low enough that it passes
* 5.0 V during the last periods of the run, where the drops are read.

xdut vdd 0 ph1 ph2 ph1b vhv gielift_pump
vdd vdd 0 {vdd}

* phases
vph1 ph1_drive 0 pulse(0 {vdd} 20n 3n 3n 475n 1u)
vph2 ph2_drive 0 pulse(0 {vdd} 520n 3n 3n 475n 1u)
vph1b ph1b_drive 0 pulse({vdd} 0 33n 3n 3n 450n 1u)
rph1 ph1_drive ph1 50
rph2 ph2_drive ph2 50
rph1b ph1b_drive ph1b 50

* next-stage load
xdecap vhv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
cdiode vhv 0 2p
bdiode vhv 0 i=1u*(1-exp(-max(v(vhv),-0.2)/0.026))
xdivider vhv 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=6348

* ladder precharged to a regulating burst
.ic v(vhv)=4.3
+ v(xdut.n1)={vdd+0.75} v(xdut.n2)={vdd+0.75} v(xdut.n3)={vdd+2.3} v(xdut.n4)={vdd+2.3} v(xdut.n5)=5.4

.control
set num_threads=1
save vhv ph1 ph2 vdd xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5
tran 1n 12u 0 5n

* Each transfer ends when the phase that holds node k-1 high starts to fall: PH2 at
* 998 ns into a period (odd switches), PH1 at 498 ns (even switches). The drop is read
* 1 ns before, over the last three periods.
let across1 = v(vdd) - v(xdut.n1)
let across2 = v(xdut.n1) - v(xdut.n2)
let across3 = v(xdut.n2) - v(xdut.n3)
let across4 = v(xdut.n3) - v(xdut.n4)
let across5 = v(xdut.n4) - v(xdut.n5)
meas tran drop1_9 find across1 at=9.997u
meas tran drop2_9 find across2 at=9.497u
meas tran drop3_9 find across3 at=9.997u
meas tran drop4_9 find across4 at=9.497u
meas tran drop5_9 find across5 at=9.997u
meas tran drop1_10 find across1 at=10.997u
meas tran drop2_10 find across2 at=10.497u
meas tran drop3_10 find across3 at=10.997u
meas tran drop4_10 find across4 at=10.497u
meas tran drop5_10 find across5 at=10.997u
meas tran drop1_11 find across1 at=11.997u
meas tran drop2_11 find across2 at=11.497u
meas tran drop3_11 find across3 at=11.997u
meas tran drop4_11 find across4 at=11.497u
meas tran drop5_11 find across5 at=11.997u
let switch_drop = max(drop1_9, drop2_9)
let switch_drop = max(switch_drop, drop3_9)
let switch_drop = max(switch_drop, drop4_9)
let switch_drop = max(switch_drop, drop5_9)
let switch_drop = max(switch_drop, drop1_10)
let switch_drop = max(switch_drop, drop2_10)
let switch_drop = max(switch_drop, drop3_10)
let switch_drop = max(switch_drop, drop4_10)
let switch_drop = max(switch_drop, drop5_10)
let switch_drop = max(switch_drop, drop1_11)
let switch_drop = max(switch_drop, drop2_11)
let switch_drop = max(switch_drop, drop3_11)
let switch_drop = max(switch_drop, drop4_11)
let switch_drop = max(switch_drop, drop5_11)
meas tran vhv_first find v(vhv) at=9u
meas tran vhv_last find v(vhv) at=12u
let switch_drop_mv = 1e3*switch_drop
echo "switch_drop_mv = $&switch_drop_mv"
echo "vhv_first_v = $&vhv_first"
echo "vhv_last_v = $&vhv_last"
.endc
.end
