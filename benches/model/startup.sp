Gielift model fit: transistor start-up from every node at 0 V, 1 uA, no disable
.include $ROOT/spice/gielift.spice

xdut vdd 0 clk en vref test_en vhv atest trip gielift

* As benches/startup.sp up to the first disable: the supply ramps with EN low, so the
* operating point is every node at 0 V and the EN flip-flop is cleared by the running
* clock before EN rises at 5 us. The run ends after enough limit cycles for a final mean.
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_drive en 1k
vref vref_drive 0 pwl(0 0 1u 1.0)
rref vref_drive vref 1k
vtest test_drive 0 0
rtest test_drive test_en 1k

* photodiode, ATEST load and the sequencer's TRIP input
cpd vhv 0 2p
bpd vhv 0 i=1u*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

.control
save vdd vhv en trip i(vdd) xdut.ph1 xdut.ph2 xdut.tap
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5
tran 5n 160u 0 20n
write startup.raw
.endc
.end
