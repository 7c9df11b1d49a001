Gielift clock generator block: phases, PH1B nesting, supply charge and parking
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_clkgen.spice
.option num_threads=1
.csparam supply={vdd}

xdut vdd 0 clk en run ph1 ph2 ph1b gielift_clkgen

* supply and inputs, each through its source impedance
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 100n 3n 3n 497n 1u)
rclk clk_drive clk 50
cpad clk 0 1p
vrun run_drive 0 pwl(0 {vdd} 5.2995u {vdd} 5.3005u 0 9.3495u 0 9.3505u {vdd})
rrun run_drive run 1k
ven en_drive 0 pwl(0 {vdd} 12.8995u {vdd} 12.9005u 0 15.1995u 0 15.2005u {vdd})
ren en_drive en 1k

* three flying capacitors on PH1, two on PH2, stage 2 pull-down rail on PH1B
cph1 ph1 0 30p
cph2 ph2 0 20p
cph1b ph1b 0 0.3p

* every latch holds a one, so the clock runs from the first edge
.ic v(xdut.run_store)=0 v(xdut.en_first)={vdd} v(xdut.en_second)={vdd} v(xdut.en_store3)=0

.control
set num_threads=1
save clk run en ph1 ph2 ph1b i(vdd)
tran 0.05n 18u 0 0.2n

let half = supply/2
let top = 0.9*supply
let bottom = 0.1*supply

* running, cycles 2 to 4
meas tran dead12 trig v(ph1) val=$&half fall=1 td=2.5u targ v(ph2) val=$&half rise=1 td=2.5u
meas tran dead21 trig v(ph2) val=$&half fall=1 td=3u targ v(ph1) val=$&half rise=1 td=3u
meas tran lead trig v(ph1) val=$&half rise=1 td=3u targ v(ph1b) val=$&half fall=1 td=3u
meas tran lag trig v(ph1b) val=$&half rise=1 td=3u targ v(ph1) val=$&half fall=1 td=3u
meas tran rise1 trig v(ph1) val=$&bottom rise=1 td=3u targ v(ph1) val=$&top rise=1 td=3u
meas tran fall1 trig v(ph1) val=$&top fall=1 td=3u targ v(ph1) val=$&bottom fall=1 td=3u
meas tran rise2 trig v(ph2) val=$&bottom rise=1 td=3u targ v(ph2) val=$&top rise=1 td=3u
meas tran fall2 trig v(ph2) val=$&top fall=1 td=3u targ v(ph2) val=$&bottom fall=1 td=3u
meas tran qrun integ i(vdd) from=2.35u to=4.35u
meas tran ph1_late trig v(clk) val=$&half fall=1 td=3u targ v(ph1) val=$&half fall=1 td=3u
meas tran ph1_early trig v(clk) val=$&half rise=1 td=3u targ v(ph1) val=$&half rise=1 td=3u

* RUN falls 200 ns into PH1 at 5.3 us and rises at 9.35 us
meas tran stop_ph1_min min v(ph1) from=5.2u to=9.55u
meas tran stop_ph2_max max v(ph2) from=5.2u to=9.55u
meas tran qpark integ i(vdd) from=7u to=9u
meas tran restart_ph2 trig v(ph2) val=$&half rise=1 td=9.5u targ v(ph2) val=$&half fall=1 td=9.5u
meas tran restart_ph1 trig v(ph1) val=$&half rise=1 td=10u targ v(ph1) val=$&half fall=1 td=10u

* EN falls at 12.9 us and rises at 15.2 us
meas tran park_ph1_min min v(ph1) from=13.2u to=15.55u
meas tran park_ph2_max max v(ph2) from=13.2u to=15.55u
meas tran enable_ph2 trig v(ph2) val=$&half rise=1 td=15.5u targ v(ph2) val=$&half fall=1 td=15.5u

* load charge of the three bench capacitors per period
let dead_ph1_ph2_ns = dead12*1e9
let dead_ph2_ph1_ns = dead21*1e9
let ph1b_lead_ns = lead*1e9
let ph1b_lag_ns = lag*1e9
let ph1_rise_ns = rise1*1e9
let ph1_fall_ns = fall1*1e9
let ph2_rise_ns = rise2*1e9
let ph2_fall_ns = fall2*1e9
let ph1_fall_after_clk_ns = ph1_late*1e9
let ph1_rise_after_clk_ns = ph1_early*1e9
let driver_charge_pc = (-qrun/2 - 50.3e-12*supply)*1e12
let parked_ua = -qpark/2e-6*1e6
let stop_ph1_min_v = stop_ph1_min
let stop_ph2_max_v = stop_ph2_max
let restart_ph2_ns = restart_ph2*1e9
let restart_ph1_ns = restart_ph1*1e9
let park_ph1_min_v = park_ph1_min
let park_ph2_max_v = park_ph2_max
let enable_ph2_ns = enable_ph2*1e9
echo "dead_ph1_ph2_ns = $&dead_ph1_ph2_ns"
echo "dead_ph2_ph1_ns = $&dead_ph2_ph1_ns"
echo "ph1b_lead_ns = $&ph1b_lead_ns"
echo "ph1b_lag_ns = $&ph1b_lag_ns"
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "ph1_fall_after_clk_ns = $&ph1_fall_after_clk_ns"
echo "ph1_rise_after_clk_ns = $&ph1_rise_after_clk_ns"
echo "driver_charge_pc = $&driver_charge_pc"
echo "parked_ua = $&parked_ua"
echo "stop_ph1_min_v = $&stop_ph1_min_v"
echo "stop_ph2_max_v = $&stop_ph2_max_v"
echo "restart_ph2_ns = $&restart_ph2_ns"
echo "restart_ph1_ns = $&restart_ph1_ns"
echo "park_ph1_min_v = $&park_ph1_min_v"
echo "park_ph2_max_v = $&park_ph2_max_v"
echo "enable_ph2_ns = $&enable_ph2_ns"
.endc
.end
