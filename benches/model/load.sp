Gielift model fit: divider ratio, its current and the capacitance on VHV
* VHV's network as in the top cell: the 100 pF decoupling MIM, the divider, and the mux with
* its dummy on the tap in normal mode. A source holds VHV at 5.0 V for the operating point and
* then ramps it by 1 V in 5 us, so the source's current gives the divider's resistance and
* the capacitance that a kick charges.

xdivider vhv tap 0 gielift_divider
xmux vdd 0 vdd 0 0 tap vref atest gielift_mux
xdecap vhv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
cvhv vhv 0 20f
catest atest 0 10p
ratest atest 0 1G

vdd vdd 0 {vdd}
vref vref 0 1.0
vhv vhv 0 pwl(0 5.0 1u 5.0 6u 6.0 7u 6.0)

.control
save vhv tap i(vhv)
* The res_xhigh_po model can converge to a false point of hundreds of volts, so the tap is
* checked against VHV before anything rests on it.
op
let ratio = v(tap)/v(vhv)
let divider_ua = -i(vhv)*1e6
echo "op_ratio = $&ratio"
echo "op_divider_ua = $&divider_ua"
tran 10n 7u 0 20n
meas tran ramp_i avg i(vhv) from=3u to=5u
meas tran hold_i avg i(vhv) from=0.2u to=0.9u
meas tran tap_ramp find v(tap) at=4u
meas tran vhv_ramp find v(vhv) at=4u
let vhv_cap_pf = -(ramp_i - hold_i*vhv_ramp/5.0)/0.2e6*1e12
let ramp_ratio = tap_ramp/vhv_ramp
echo "vhv_cap_pf = $&vhv_cap_pf"
echo "ramp_ratio = $&ramp_ratio"
.endc
.end
