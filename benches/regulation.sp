Gielift regulation: output precharged, photodiode load {iload}
.include $ROOT/spice/gielift.spice
* vref other than 1.0 V is for the absolute maximum ratings, not for a row
.param vref=1.0
.param precharge={4.95*vref}
.param clk_edge=2n
.param clk_duty=0.5
* The step is limited to 20 ns because a 100 ns limit let a step across a clock edge flip the
* clock driver's retiming latch at ff_hot. Across a slow clock edge ngspice can still settle a
* latch in its other state inside one step, so the slow-clock rows set 2 ns (doc/failures.rst).
.param step_limit=20n
.csparam load={iload}
.csparam step={step_limit}

xdut vdd 0 clk en vref test_en vhv atest trip gielift

* supply and inputs, each through its source impedance
vdd vdd 0 {vdd}
* high for clk_duty of the period between the 50% points
vclk clk_drive 0 pulse(0 {vdd} 0.5u {clk_edge} {clk_edge} {clk_duty*1u-clk_edge} 1u)
rclk clk_drive clk 50
ven en_drive 0 pulse(0 {vdd} 2.2u 5n 5n 1 2)
ren en_drive en 1k
vref vref_drive 0 {vref}
rref vref_drive vref 1k
vtest test_drive 0 0
rtest test_drive test_en 1k

* photodiode, ATEST load and the sequencer's TRIP input
cpd vhv 0 2p
bpd vhv 0 i={iload}*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

* clock parked with PH1 high until EN rises, so odd nodes start high, and the EN
* latch cleared, since the operating point can leave it either way
.ic v(vhv)={precharge} v(xdut.xpump.n1)={vdd+0.75} v(xdut.xpump.n2)={vdd+0.75}
+ v(xdut.xpump.n3)={vdd+2.3} v(xdut.xpump.n4)={vdd+2.3} v(xdut.xpump.n5)={precharge+0.6}
+ v(xdut.tap)={precharge/5} v(atest)=1.0
+ v(xdut.xclkgen.en_store3)={vdd}

.control
set num_threads=1
save vdd clk vhv en trip atest xdut.ph1 xdut.ph2 xdut.ph1b xdut.tap i(vdd)
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out
* At no load the bursts alternate between one and two kicks, whose cycle means differ by
* about 36 mV at tt, so the run holds five or more limit cycles after settling.
if load < 0.5e-6
  tran 5n 400u 0 $&step
else
  tran 5n 100u 0 $&step
end
write regulation.raw
.endc
.end
