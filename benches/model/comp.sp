Gielift model fit: comparator thresholds, decision delay and enable delay
* The first run finds both thresholds on a slow ramp of 1 mV/us, slow beside the decision
* delay, and the supply current at both outputs. The second enables the comparator with the
* input 15 mV above the upper threshold, then steps the input across both thresholds to 10 and
* to 15 mV past the upper one, as a kick does.
.param ramp=1 step=0 vup=0.005 vlo=-0.005
.csparam half={vdd/2}

xdut vdd 0 en inp inn trip gielift_comp
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_drive en 1k
vref vref 0 1.0
rref vref inn 1k
cref inn 0 1p
ctrip trip 0 20f

* ramp from 20 mV below to 20 mV above and back, then the steps
vramp ramp_node vref pwl(0 {-0.02*ramp} 3u {-0.02*ramp} 43u {0.02*ramp} 83u {-0.02*ramp})
vstep step_node ramp_node pwl(0 {step*(vup+0.015)} 3u {step*(vup+0.015)} 3.005u {step*(vlo-0.01)}
+ 6u {step*(vlo-0.01)} 6.005u {step*(vup+0.01)} 9u {step*(vup+0.01)} 9.005u {step*(vlo-0.015)}
+ 12u {step*(vlo-0.015)} 12.005u {step*(vup+0.015)} 15u {step*(vup+0.015)} 15.005u {step*(vlo-0.01)})
rinp step_node inp 1k
cinp inp 0 10p

.control
save inp inn trip en i(vdd)
tran 20n 83u
let dv = v(inp) - v(inn)
meas tran vth_up find dv when v(trip)=$&half rise=1 from=3u
meas tran vth_lo find dv when v(trip)=$&half fall=1 from=43u
meas tran idd_low avg i(vdd) from=2u to=3u
meas tran idd_high avg i(vdd) from=45u to=50u
let vth_up_mv = vth_up*1e3
let vth_lo_mv = vth_lo*1e3
let idd_low_ua = -idd_low*1e6
let idd_high_ua = -idd_high*1e6
echo "vth_up_mv = $&vth_up_mv"
echo "vth_lo_mv = $&vth_lo_mv"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"

alterparam ramp=0
alterparam step=1
alterparam vup=$&vth_up
alterparam vlo=$&vth_lo
reset
tran 1n 18u 0 2n
meas tran enable_delay trig v(en) val=$&half rise=1 targ v(trip) val=$&half rise=1
meas tran delay_up10 trig at=6.0025u targ v(trip) val=$&half rise=1 from=6u
meas tran delay_up15 trig at=12.0025u targ v(trip) val=$&half rise=1 from=12u
let enable_delay_ns = enable_delay*1e9
let delay_up10_ns = delay_up10*1e9
let delay_up15_ns = delay_up15*1e9
echo "enable_delay_ns = $&enable_delay_ns"
echo "delay_up10_ns = $&delay_up10_ns"
echo "delay_up15_ns = $&delay_up15_ns"
.endc
.end
