Gielift test mode: regulating, ATEST load at 0 V, TEST_EN rises at 30 us
.include $ROOT/spice/gielift.spice
.param precharge=4.95
.param step_limit=20n
.param window_step=0.4n
.param window=1.2u
.csparam step={step_limit}

xdut vdd 0 clk en vref test_en vhv atest trip gielift

vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pulse(0 {vdd} 2.2u 5n 5n 1 2)
ren en_drive en 1k
vref vref_drive 0 1.0
rref vref_drive vref 1k
vtest test_drive 0 pwl(0 0 30u 0 30.005u {vdd})
rtest test_drive test_en 1k

cpd vhv 0 2p
bpd vhv 0 i=1u*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

* Small steps over the first clock edges after EN, where the gate stress peaks, and after
* TEST_EN. ngspice has one step limit for the whole run, so breakpoints every window_step hold
* the steps below it there. The clock driver starts the clock at the second CLK fall after EN
* (4 us).
.param window_pulses={floor(window/(4*window_step)+0.5)}
vfirst first 0 pulse(0 1 3.9u {window_step} {window_step} {window_step} {4*window_step}
+ {window_pulses})
rfirst first 0 1k
vtested tested 0 pulse(0 1 29.9u {window_step} {window_step} {window_step} {4*window_step}
+ {window_pulses})
rtested tested 0 1k

* ladder precharged with the clock parked and the EN latch cleared
.ic v(vhv)={precharge} v(xdut.xpump.n1)={vdd+0.75} v(xdut.xpump.n2)={vdd+0.75}
+ v(xdut.xpump.n3)={vdd+2.3} v(xdut.xpump.n4)={vdd+2.3} v(xdut.xpump.n5)={precharge+0.6}
+ v(xdut.tap)={precharge/5} v(atest)=0
+ v(xdut.xclkgen.en_store3)={vdd}

.control
set num_threads=1
save vdd clk vhv en trip atest xdut.ph1 xdut.ph2 xdut.ph1b xdut.tap
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out
tran 5n 200u 0 $&step
write testmode.raw
.endc
.end
