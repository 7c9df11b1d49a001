Gielift load step: photocurrent 0 to 1 uA at 60 us and back at 130 us
.include $ROOT/spice/gielift.spice
.param precharge=4.95
.param step_limit=20n
.csparam step_max={step_limit}

xdut vdd 0 clk en vref test_en vhv atest trip gielift

vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pulse(0 {vdd} 2.2u 5n 5n 1 2)
ren en_drive en 1k
vref vref_drive 0 1.0
rref vref_drive vref 1k
vtest test_drive 0 0
rtest test_drive test_en 1k

* photocurrent steps with 100 ns edges
cpd vhv 0 2p
vstep step 0 pwl(0 0 60u 0 60.1u 1 130u 1 130.1u 0)
bpd vhv 0 i=1u*v(step)*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

* ladder precharged with the clock parked and the EN latch cleared
.ic v(vhv)={precharge} v(xdut.xpump.n1)={vdd+0.75} v(xdut.xpump.n2)={vdd+0.75}
+ v(xdut.xpump.n3)={vdd+2.3} v(xdut.xpump.n4)={vdd+2.3} v(xdut.xpump.n5)={precharge+0.6}
+ v(xdut.tap)={precharge/5} v(atest)=1.0
+ v(xdut.xclkgen.en_store3)={vdd}

.control
set num_threads=1
save vdd clk vhv en trip xdut.ph1 xdut.ph2 xdut.ph1b
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out
tran 5n 200u 0 $&step_max
write loadstep.raw
.endc
.end
