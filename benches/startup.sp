Gielift start-up: every node at 0 V, EN rises, 1 uA; then disable, discharge and re-enable
.include $ROOT/spice/gielift.spice
* test_with_en = 1 raises TEST_EN together with EN
.param test_with_en=0

xdut vdd 0 clk en vref test_en vhv atest trip gielift

* Every source starts at 0 V, so the operating point is all nodes at 0 V. The supply ramps with
* EN low. EN rises at 5 us and falls at 250 us, VHV discharges through the load to about 0 V
* by 660 us, and EN rises again at 800 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pwl(0 0 5u 0 5.005u {vdd} 250u {vdd} 250.005u 0 800u 0 800.005u {vdd})
ren en_drive en 1k
vref vref_drive 0 pwl(0 0 1u 1.0)
rref vref_drive vref 1k
vtest test_drive 0 pwl(0 0 5u 0 5.005u {vdd*test_with_en})
rtest test_drive test_en 1k

cpd vhv 0 2p
bpd vhv 0 i=1u*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

.control
set num_threads=1
save vdd vhv en trip xdut.ph1 xdut.ph2 xdut.ph1b xdut.tap
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out
tran 5n 840u 0 20n
write startup.raw
rusage totaltime
.endc
.end
