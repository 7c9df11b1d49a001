Gielift start-up: every node at 0 V, the supply ramps, EN rises, 1 uA
.include $ROOT/spice/gielift.spice
* test_with_en = 1 raises TEST_EN together with EN
.param test_with_en=0
.param photocurrent=1u
.param step_limit=20n
.param window_step=0.4n
.param window_start=5.9u
.param window=2.3u
.csparam step={step_limit}

xdut vdd 0 clk en vref test_en vhv atest trip gielift

* Every source starts at 0 V and the run skips the operating point (uic), so it starts from the
* real power-up state. An operating point at 0 V can still run away in res_xhigh_po's body
* model (doc/failures.rst). The supply ramps with EN low, and EN rises at 5 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_drive en 1k
vref vref_drive 0 pwl(0 0 1u 1.0)
rref vref_drive vref 1k
vtest test_drive 0 pwl(0 0 5u 0 5.005u {vdd*test_with_en})
rtest test_drive test_en 1k

cpd vhv 0 2p
bpd vhv 0 i={photocurrent}*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

* Small steps over the first clock edges after EN, where the gate stress peaks. ngspice has one
* step limit for the whole run, so breakpoints every window_step hold the steps below it there.
* The window runs from 0.1 us before the CLK fall at 6 us to 1.2 us after the one at 7 us, so it
* covers the start of the clock whether the clock driver admits EN one period later or not.
.param window_pulses={floor(window/(4*window_step)+0.5)}
vfirst first 0 pulse(0 1 {window_start} {window_step} {window_step} {window_step} {4*window_step}
+ {window_pulses})
rfirst first 0 1k

.control
set num_threads=1
save vdd clk vhv en trip xdut.ph1 xdut.ph2 xdut.ph1b xdut.tap
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out
* Start-up takes at most about 75 us, and the final mean is taken over the last 80 us.
tran 5n 200u 0 $&step uic
write startup.raw
rusage totaltime
.endc
.end
