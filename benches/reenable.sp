Gielift re-enable: regulating, disabled, discharged through the photodiode to reenable_vhv, enabled again
.include $ROOT/spice/gielift.spice
.param vref=1.0
.param reenable_vhv=2
.param photocurrent=1u
.param regulate_periods=10
.param step_limit=20n
.param window_step=0.4n
.param window=1.2u
.param clocked_step=5n
* test_with_en = 1 raises TEST_EN together with each EN rise
.param test_with_en=0
* short_disable = 1 disables for 300 ns only, from a regulated and parked VHV, with EN back
* 85 ns before a CLK fall; reenable_vhv is then unused
.param short_disable=0

* The run is made twice. The first pass (finding = 1) holds CLK and EN low, starts VHV above
* 5.05 V and finds how long the parked circuit takes to fall from 5.05 V to reenable_vhv; the
* flying capacitors that follow VHV down make that time depend on the corner and the pump. The
* second pass regulates from the precharge, disables after regulate_periods and enables again
* that long after the disable, rounded to 0.2 us after a CLK fall, as at the first enable.
* With short_disable the first pass regulates instead and finds TRIP's first rise after the
* enable, the loop's first trip from the precharge. The disable then starts 385 ns before the
* first CLK fall that comes a period or more after that rise, so the comparator has stopped the
* pump and the loop is parked.
.param finding=0
.param t_disable={2.2u+regulate_periods*1u}
.param t_reenable=300u
.param precharge={(4.95+0.15*finding*(1-short_disable))*vref}
* CLK, EN and TEST_EN stay low in the first pass, unless it is the short disable's
.param swing={vdd*(1-finding*(1-short_disable))}
.param t_limit={t_reenable+150u}
.csparam limit={t_limit}
.csparam step={step_limit}
.csparam disable={t_disable}
.csparam top={5.05*vref}
.csparam level={reenable_vhv}
.csparam trip_level={vdd/2}
.csparam short={short_disable}
.csparam settled={2.2u+regulate_periods*1u*(1-short_disable)}

xdut vdd 0 clk en vref test_en vhv atest trip gielift

* supply and inputs, each through its source impedance
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {swing} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 50
ven en_drive 0 pwl(0 0 2.2u 0 2.205u {swing} {t_disable} {swing} {t_disable+5n} 0
+ {t_reenable} 0 {t_reenable+5n} {swing})
ren en_drive en 1k
vref vref_drive 0 {vref}
rref vref_drive vref 1k
.param test_high={vdd*test_with_en*(1-finding*(1-short_disable))}
vtest test_drive 0 pwl(0 0 2.2u 0 2.205u {test_high} {t_disable} {test_high} {t_disable+5n} 0
+ {t_reenable} 0 {t_reenable+5n} {test_high})
rtest test_drive test_en 1k

* photodiode, ATEST load and the sequencer's TRIP input
cpd vhv 0 2p
bpd vhv 0 i={photocurrent}*(1-exp(-max(v(vhv),-0.2)/0.026))
catest atest 0 10p
ratest atest 0 1G
ctrip trip 0 10f

* Small steps after each enable. ngspice has one step limit for the whole run, so these
* breakpoints, every window_step from 0.1 us before the first clock edge, hold the steps below
* window_step there (ngspice restarts at a tenth of the gap after each). The gate stress peaks at
* the first edges after an enable, which come at the second CLK fall after EN rises.
.param window_pulses={floor(window/(4*window_step)+0.5)}
.param window_delay={finding*(1-short_disable)}
vfirst first 0 pulse(0 1 {3.9u+window_delay} {window_step} {window_step} {window_step} {4*window_step}
+ {window_pulses})
rfirst first 0 1k
vagain again 0 pulse(0 1 {t_reenable+1.7u+window_delay} {window_step} {window_step} {window_step}
+ {4*window_step} {window_pulses})
ragain again 0 1k

* While the clock runs, breakpoints every clocked_step keep the steps at 2 ns or less. They were
* added when the clock driver's earlier stack latches flipped inside one 20 ns step as TRIP moved
* (once at ss_cold). While parked the 20 ns limit holds.
vregulate regulate 0 pulse(0 1 {2.1u+window_delay} {clocked_step} {clocked_step} {clocked_step}
+ {4*clocked_step} {floor((t_disable-1.6u)/(4*clocked_step))})
rregulate regulate 0 1k
vrecover recover 0 pulse(0 1 {t_reenable-0.1u+window_delay} {clocked_step} {clocked_step}
+ {clocked_step} {4*clocked_step} {floor((t_limit-t_reenable)/(4*clocked_step))})
rrecover recover 0 1k

* clock parked with PH1 high until EN rises, so odd nodes start high, and the EN
* latch cleared, since the operating point can leave it either way
.ic v(vhv)={precharge} v(xdut.xpump.n1)={vdd+0.75} v(xdut.xpump.n2)={vdd+0.75}
+ v(xdut.xpump.n3)={vdd+2.3} v(xdut.xpump.n4)={vdd+2.3} v(xdut.xpump.n5)={precharge+0.6}
+ v(xdut.tap)={precharge/5} v(atest)=1.0
+ v(xdut.xclkgen.en_store3)={vdd}

.options method=gear

.control
set num_threads=1

if short = 0
  * discharge time from 5.05 V to reenable_vhv, parked
  alterparam finding=1
  reset
  save vhv
  stop when v(vhv) < $&top
  tran 5n 3m 0 1u
  let crossed_top = time[length(time)-1]
  delete all
  stop when v(vhv) < $&level
  resume
  let fall_time = time[length(time)-1] - crossed_top
  let reenable_at = floor((disable + fall_time)/1u + 0.5)*1u + 0.2u
  echo "discharge from 5.05 V to the re-enable level (s): $&fall_time"
  set reenable_time = $&reenable_at
  delete all
  destroy all
  alterparam finding=0
  alterparam t_reenable = $reenable_time
else
  * TRIP's first rise after the enable, regulating (CLK falls 1 ns after each whole us)
  alterparam finding=1
  alterparam t_disable=1
  alterparam t_reenable=2
  reset
  save trip
  stop when time > $&settled
  tran 5n 1m 0 $&step
  delete all
  stop when v(trip) < $&trip_level
  resume
  delete all
  stop when v(trip) > $&trip_level
  resume
  let trip_at = time[length(time)-1]
  let clock_fall = floor(trip_at/1u + 2)*1u + 1n
  let short_start = clock_fall - 385n
  let short_end = clock_fall - 85n
  echo "TRIP rise (s): $&trip_at, short disable from $&short_start to $&short_end"
  set disable_time = $&short_start
  set reenable_time = $&short_end
  delete all
  destroy all
  alterparam finding=0
  alterparam t_disable = $disable_time
  alterparam t_reenable = $reenable_time
end
reset
save vdd clk vhv en trip xdut.ph1 xdut.ph2 xdut.ph1b xdut.tap
save xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5 xdut.xpump.gate1 xdut.xpump.gate2 xdut.xpump.gate3 xdut.xpump.gate4 xdut.xpump.gate5 xdut.xpump.well1 xdut.xpump.well2 xdut.xpump.well3 xdut.xpump.well4 xdut.xpump.well5 xdut.xpump.well_out

* to the re-enable, then to TRIP's first rise after it, then two more periods
stop when time > $reenable_time
tran 5n $&limit 0 $&step
delete all
stop when v(trip) > $&trip_level
resume
let finish = time[length(time)-1] + 2u
delete all
stop when time > $&finish
resume
write reenable.raw
rusage all
.endc
.end
