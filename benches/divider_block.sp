gielift_divider block bench: ratio, ramp and step response with 10 pF on the tap
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_divider.spice
.option num_threads=1

* step of one kick and the start-up ramp of 74 mV/us
VSTEP vstep 0 pwl(0 5.0 10u 5.0 10.01u 5.12 200u 5.12)
VRAMP vramp 0 pwl(0 0 10u 0 77.57u 5.0 200u 5.0)

* ATEST bench load (ideal) and the mux dummy (cap_mim_m3_1)
XSTEP vstep tap_step 0 gielift_divider
CSTEP tap_step 0 10p
XRAMP vramp tap_ramp 0 gielift_divider
CRAMP tap_ramp 0 10p
XMIM vstep tap_mim 0 gielift_divider
XDUMMY tap_mim 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
XRAMPMIM vramp tap_ramp_mim 0 gielift_divider
XDUMMYRAMP tap_ramp_mim 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1

.control
set num_threads=1
save v(vstep) v(vramp) v(tap_step) v(tap_ramp) v(tap_mim) v(tap_ramp_mim)

* The res_xhigh_po model can converge to a false point of hundreds of volts, so the
* operating point is printed before the transient starts from it.
op
let ratio_error_pct = (v(tap_step)/v(vstep)*5 - 1)*100
echo "tap_op_v = $&v(tap_step)"
echo "ratio_error_pct = $&ratio_error_pct"

tran 20n 160u
let err_step = v(tap_step) - v(vstep)/5
let err_mim = v(tap_mim) - v(vstep)/5
let err_ramp = v(tap_ramp) - v(vramp)/5
let err_ramp_mim = v(tap_ramp_mim) - v(vramp)/5
meas tran step_final find err_step at=150u
meas tran step_peak max err_step from=10.05u to=150u
meas tran step_slow find err_step at=12u
meas tran mim_final find err_mim at=150u
meas tran mim_peak max err_mim from=10.05u to=150u
meas tran mim_slow find err_mim at=12u
meas tran ramp_max max err_ramp from=12u to=78u
meas tran ramp_min min err_ramp from=12u to=78u
meas tran ramp_mim_max max err_ramp_mim from=12u to=78u
meas tran ramp_mim_min min err_ramp_mim from=12u to=78u

let step_peak_mv = (step_peak - step_final)*1e3
let step_tail_mv = (step_slow - step_final)*1e3
let mim_step_peak_mv = (mim_peak - mim_final)*1e3
let mim_step_tail_mv = (mim_slow - mim_final)*1e3
let ramp_error_max_mv = ramp_max*1e3
let ramp_error_min_mv = ramp_min*1e3
echo "step_peak_mv = $&step_peak_mv"
echo "step_tail_mv = $&step_tail_mv"
echo "mim_step_peak_mv = $&mim_step_peak_mv"
echo "mim_step_tail_mv = $&mim_step_tail_mv"
echo "ramp_error_max_mv = $&ramp_error_max_mv"
echo "ramp_error_min_mv = $&ramp_error_min_mv"
let mim_ramp_error_max_mv = ramp_mim_max*1e3
let mim_ramp_error_min_mv = ramp_mim_min*1e3
echo "mim_ramp_error_max_mv = $&mim_ramp_error_max_mv"
echo "mim_ramp_error_min_mv = $&mim_ramp_error_min_mv"
.endc
.end
