Gielift pump core: bench-driven phases into the next-stage load, switch drop and gate stress near 5 V
.param vdd=1.8
* Needs the kit's ngbehavior=hsa (make blocks writes it), or the two-finger switches fail
* BSIM4's parameter check.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../build/schematic/gielift_pump.spice
.option num_threads=1 method=gear reltol=1e-4

xdut vdd 0 ph1 ph2 ph1b vhv gielift_pump
vdd vdd 0 {vdd}

* phases through 50 ohm, 2 ns edges, 20 ns dead time, PH1B nested 10 ns inside PH1
vph1 ph1_drive 0 pulse(0 {vdd} 20n 2n 2n 476n 1u)
vph2 ph2_drive 0 pulse(0 {vdd} 520n 2n 2n 476n 1u)
vph1b ph1b_drive 0 pulse({vdd} 0 30n 2n 2n 456n 1u)
rph1 ph1_drive ph1 50
rph2 ph2_drive ph2 50
rph1b ph1b_drive ph1b 50

* decoupling, photodiode, 1 uA load and the 20 Mohm divider
xdecap vhv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
cdiode vhv 0 2p
iload vhv 0 1u
rdivider vhv 0 20Meg

* ladder precharged to a regulating burst, VHV a little low so it crosses 5 V mid-run
.ic v(vhv)=4.2 v(xdut.well_out)=4.2
+ v(xdut.n1)=2.7 v(xdut.n2)=2.7 v(xdut.n3)=4.3 v(xdut.n4)=4.3 v(xdut.n5)=5.6
+ v(xdut.gate1)=0 v(xdut.gate2)=2.7 v(xdut.gate3)=4.3 v(xdut.gate4)=2.7 v(xdut.gate5)=5.6
+ v(xdut.well1)=2.7 v(xdut.well2)=2.7 v(xdut.well3)=4.3 v(xdut.well4)=4.3 v(xdut.well5)=5.6

.control
set num_threads=1
save vhv ph1 ph2 ph1b vdd
+ xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5
+ xdut.gate1 xdut.gate2 xdut.gate3 xdut.gate4 xdut.gate5
+ xdut.well1 xdut.well2 xdut.well3 xdut.well4 xdut.well5 xdut.well_out
tran 1n 12u 0 5n

* end of each transfer in the 11th period, just before the phase falls
let across1 = v(vdd) - v(xdut.n1)
let across2 = v(xdut.n1) - v(xdut.n2)
let across3 = v(xdut.n2) - v(xdut.n3)
let across4 = v(xdut.n3) - v(xdut.n4)
let across5 = v(xdut.n4) - v(xdut.n5)
meas tran drop1 find across1 at=10.997u
meas tran drop2 find across2 at=10.497u
meas tran drop3 find across3 at=10.997u
meas tran drop4 find across4 at=10.497u
meas tran drop5 find across5 at=10.997u
meas tran vhv_start find v(vhv) at=10u
meas tran vhv_end find v(vhv) at=11u
let switch_drop_mv = 1e3*max(max(max(drop1, drop2), max(drop3, drop4)), drop5)
let vhv_v = vhv_end
let kick_mv = 1e3*(vhv_end - vhv_start)

* each gate against its own source, drain and bulk
let s1 = vecmax(abs(v(xdut.gate1)-v(vdd)))
let s1 = max(s1, vecmax(abs(v(xdut.gate1)-v(xdut.well1))))
let s2 = vecmax(abs(v(xdut.gate2)-v(xdut.n1)))
let s2 = max(s2, vecmax(abs(v(xdut.gate2)-v(xdut.well2))))
let s3 = vecmax(abs(v(xdut.gate3)-v(xdut.n2)))
let s3 = max(s3, vecmax(abs(v(xdut.gate3)-v(xdut.well3))))
let s4 = vecmax(abs(v(xdut.gate4)-v(xdut.n3)))
let s4 = max(s4, vecmax(abs(v(xdut.gate4)-v(xdut.well4))))
let s5 = vecmax(abs(v(xdut.gate5)-v(xdut.n4)))
let s5 = max(s5, vecmax(abs(v(xdut.gate5)-v(xdut.well5))))
let switches = max(max(max(s1, s2), max(s3, s4)), s5)

* auxiliary inverters: input against output, own node, rail and bulk
let a1 = vecmax(abs(v(ph2)-v(xdut.gate1)))
let a1 = max(a1, vecmax(abs(v(ph2)-v(xdut.well1))))
let a2 = vecmax(abs(v(xdut.n1)-v(xdut.gate2)))
let a2 = max(a2, vecmax(abs(v(xdut.n1)-v(ph1b))))
let a2 = max(a2, vecmax(abs(v(xdut.n1)-v(xdut.well2))))
let a3 = vecmax(abs(v(xdut.n2)-v(xdut.gate3)))
let a3 = max(a3, vecmax(abs(v(xdut.n2)-v(xdut.n1))))
let a3 = max(a3, vecmax(abs(v(xdut.n2)-v(xdut.well3))))
let a4 = vecmax(abs(v(xdut.n3)-v(xdut.gate4)))
let a4 = max(a4, vecmax(abs(v(xdut.n3)-v(xdut.n2))))
let a4 = max(a4, vecmax(abs(v(xdut.n3)-v(xdut.well4))))
let a5 = vecmax(abs(v(xdut.n4)-v(xdut.gate5)))
let a5 = max(a5, vecmax(abs(v(xdut.n4)-v(xdut.n3))))
let a5 = max(a5, vecmax(abs(v(xdut.n4)-v(xdut.well5))))
let inverters = max(max(max(a1, a2), max(a3, a4)), a5)

* selectors and diodes: neighbouring nodes and wells
let w1 = vecmax(abs(v(xdut.n1)-v(vdd)))
let w2 = vecmax(abs(v(xdut.n2)-v(xdut.n1)))
let w3 = vecmax(abs(v(xdut.n3)-v(xdut.n2)))
let w4 = vecmax(abs(v(xdut.n4)-v(xdut.n3)))
let w5 = vecmax(abs(v(xdut.n5)-v(xdut.n4)))
let wo = vecmax(abs(v(vhv)-v(xdut.n5)))
let wells = max(max(max(w1, w2), max(w3, w4)), max(w5, wo))
let wells = max(wells, vecmax(abs(v(xdut.well5)-v(xdut.n4))))
let wells = max(wells, vecmax(abs(v(xdut.well_out)-v(vhv))))

let gate_max_v = max(max(switches, inverters), wells)
echo "switch_drop_mv = $&switch_drop_mv"
echo "vhv_v = $&vhv_v"
echo "kick_mv = $&kick_mv"
echo "gate_max_v = $&gate_max_v"
.endc
.end
