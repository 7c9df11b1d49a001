Gielift clock generator alone: RUN or EN edges swept across the CLK fall
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_clkgen.spice
.option num_threads=1

* swept: 1 RUN falls, 2 RUN rises, 3 EN falls, 4 EN rises. Point k puts the swept edge at
* first + k*increment after the CLK fall at 1.6 + spacing*k us and takes it back 250 ns after
* the next CLK fall (a rising EN after the one after, since the driver admits EN one period
* later than RUN), so the clock parks or runs for one whole period before the next point. The
* other input stays high.
.param swept=1
.param first=-20n
.param increment=0.5n
.param points=161
.param step_limit=0.5n
* 100.3 ns keeps the ramp's corners off the CLK source's
.param ramp=100.3n
.param spacing={swept >= 3 ? 4u : 3u}
.csparam stop_time={1.2u + points*(spacing + increment)}
.csparam step={step_limit}

.param repeat={spacing + increment}
.param delay={1.6u + first - ramp/2}
.param width={(swept == 4 ? 2u : 1u) + 250n - first}
.param rises={swept == 2 || swept == 4 ? 1 : 0}
.param on_run={swept <= 2 ? 1 : 0}
.param on_en={1 - on_run}
.param run_rest={vdd*on_en}
.param en_rest={vdd*on_run}
.param run_start={swept == 2 ? 0 : vdd}
.param en_start={swept == 4 ? 0 : vdd}

xdut vdd 0 clk en run ph1 ph2 ph1b gielift_clkgen

* supply and inputs, each through its source impedance
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 99n 2n 2n 498n 1u)
rclk clk_drive clk 50
cpad clk 0 1p
* RUN and EN each come from a slow ramp through two minimum inverters, as TRIP reaches RUN
* through the top's inverter, so the solver meets their few-ns edges with no source breakpoint
vsweep ramp 0 pulse({vdd*(1 - rises)} {vdd*rises} {delay} {ramp} {ramp} {width} {repeat})
* one source, steered to the swept input, so that no two sources share a corner
brun run_ramp 0 v=on_run*v(ramp) + run_rest
ben en_ramp 0 v=on_en*v(ramp) + en_rest
xrunp1 run_mid run_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xrunn1 run_mid run_ramp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xrunp2 run run_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xrunn2 run run_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
crun run 0 3f
xenp1 en_mid en_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xenn1 en_mid en_ramp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xenp2 en en_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xenn2 en en_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
cen en 0 3f

* three flying capacitors on PH1, two on PH2, stage 2 pull-down rail on PH1B
cph1 ph1 0 30p
cph2 ph2 0 20p
cph1b ph1b 0 0.3p

* the retiming latches start in the state of their inputs, so the clock runs or is parked
.ic v(xdut.run_store)={vdd-run_start} v(xdut.en_first)={en_start} v(xdut.en_second)={en_start} v(xdut.en_store3)={vdd-en_start}

.control
set num_threads=1
save clk run en ph1 ph2 ph1b
tran 0.1n $&stop_time 0 $&step
write clkgen_trip_sweep.raw
rusage totaltime
.endc
.end
