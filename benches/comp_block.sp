gielift_comp block bench: thresholds, hysteresis, delay, supply current and enable
.param vdd=1.8
.param ramp=1 step=0 vup=0.005 vlo=-0.005 toff=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_comp.spice
.option num_threads=1

VDD vdd 0 {vdd}
VEN en_src 0 pwl(0 0 2u 0 2.005u {vdd} {toff} {vdd} {toff+5n} 0)
REN en_src en 1k
VREF vref 0 1.0
RREF vref inn 1k
CREF inn 0 1p

* INP sits on INN at enable, then a slow ramp finds the thresholds and the
* second run steps from 10 or 15 mV past one threshold to as far past the other
VRMP ramp_node vref pwl(0 0 10u 0 15u {-0.02*ramp} 95u {0.02*ramp} 175u {-0.02*ramp})
VSTP step_node ramp_node pwl(0 {step*(vlo-0.01)} 10u {step*(vlo-0.01)} 10.005u {step*(vup+0.01)} 15u {step*(vup+0.01)}
+ 15.005u {step*(vlo-0.01)} 20u {step*(vlo-0.01)} 20.005u {step*(vup+0.015)} 25u {step*(vup+0.015)} 25.005u {step*(vlo-0.015)}
+ 27u {step*(vlo-0.015)} 27.005u {step*(vup+0.015)})
RINP step_node inp 1k
CINP inp 0 10p

XDUT vdd 0 en inp inn trip gielift_comp
CTRIP trip 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(trip) i(vdd)

* thresholds
tran 20n 175u
let dv = v(inp) - v(inn)
meas tran trip_at_enable max v(trip) from=0 to=10u
meas tran idd_disabled avg i(vdd) from=0.5u to=1.9u
meas tran idd_low avg i(vdd) from=6u to=9.5u
meas tran vth_up find dv when v(trip)=0.9 rise=1 from=15u
meas tran vth_lo find dv when v(trip)=0.9 fall=1 from=95u

let vth_up_mv = vth_up*1e3
echo "vth_up_mv = $&vth_up_mv"
let vth_lo_mv = vth_lo*1e3
echo "vth_lo_mv = $&vth_lo_mv"
let hysteresis_mv = (vth_up-vth_lo)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
let trip_at_enable_mv = trip_at_enable*1e3
echo "trip_at_enable_mv = $&trip_at_enable_mv"
let idd_disabled_na = -idd_disabled*1e9
echo "idd_disabled_na = $&idd_disabled_na"
let idd_low_ua = -idd_low*1e6
echo "idd_low_ua = $&idd_low_ua"

* delays
alterparam ramp=0
alterparam step=1
alterparam vup=$&vth_up
alterparam vlo=$&vth_lo
alterparam toff=29u
reset
tran 2n 32u
meas tran delay_up10 trig at=10.0025u targ v(trip) val=0.9 rise=1 from=10u
meas tran delay_lo10 trig at=15.0025u targ v(trip) val=0.9 fall=1 from=15u
meas tran delay_up15 trig at=20.0025u targ v(trip) val=0.9 rise=1 from=20u
meas tran delay_lo15 trig at=25.0025u targ v(trip) val=0.9 fall=1 from=25u
meas tran idd_high avg i(vdd) from=21.5u to=22.9u
meas tran trip_disable trig at=29.0025u targ v(trip) val=0.9 fall=1 from=29u

let delay_up10_ns = delay_up10*1e9
echo "delay_up10_ns = $&delay_up10_ns"
let delay_lo10_ns = delay_lo10*1e9
echo "delay_lo10_ns = $&delay_lo10_ns"
let delay_up15_ns = delay_up15*1e9
echo "delay_up15_ns = $&delay_up15_ns"
let delay_lo15_ns = delay_lo15*1e9
echo "delay_lo15_ns = $&delay_lo15_ns"
let trip_disable_ns = trip_disable*1e9
echo "trip_disable_ns = $&trip_disable_ns"
let idd_high_ua = -idd_high*1e6
echo "idd_high_ua = $&idd_high_ua"
.endc
.end
