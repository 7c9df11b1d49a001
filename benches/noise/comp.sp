Gielift noise: comparator input noise 1 mV below its upper threshold, referred to INP
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/gielift_comp.spice
* KLU breaks .noise
.option sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref inn 0 1.0
vramp ramp 0 pwl(0 1.0 5u 0.98 85u 1.02)
vinp inp ramp dc 0 ac 1
xdut vdd 0 en inp inn trip gielift_comp
ctrip trip 0 20f

* The bias resistors are res_xhigh_po, whose body makes no noise in ngspice. Their thermal noise
* comes from a resistor and a noiseless negative conductance that cancels it, both placed on the
* comparator's nodes by their flattened names.
rthermal_bias xdut.rtop xdut.vbn 3.7e6
gcancel_bias xdut.rtop xdut.vbn xdut.rtop xdut.vbn -270e-9

* inside the hysteresis both states are stable, so the operating point starts on TRIP low
.nodeset v(trip)=0 v(xdut.out)={vdd} v(xdut.outa)=1.3 v(xdut.outb)=0.87

.control
set num_threads=1
set filetype=ascii

* upper threshold from a ramp of 0.5 mV/us, which trips 0.2 to 0.5 mV late at tt
tran 20n 85u
let overdrive = v(inp) - v(inn)
meas tran vth_up find overdrive when v(trip)=0.9 rise=1 from=5u
let bias = vth_up - 1e-3
meas tran outa_ramp find v(xdut.outa) when overdrive=bias rise=1 from=5u
let vth_up_mv = vth_up*1e3
echo "vth_up_mv = $&vth_up_mv"
set bias = "$&bias"
set outa_ramp = "$&outa_ramp"

alter vinp dc = $bias
op
let rbias = (v(xdut.rtop) - v(xdut.vbn))/@m.xdut.xmbias.msky130_fd_pr__nfet_01v8[id]
alter @rthermal_bias[resistance] = rbias
alter @gcancel_bias[gain] = -1/rbias
let rbias_mohm = rbias/1e6
echo "bias_resistor_mohm = $&rbias_mohm"
echo "trip_op_v = $&v(trip)"
let outa_error = (v(xdut.outa) - $outa_ramp)*1e3
echo "outa_op_minus_ramp_mv = $&outa_error"

* 1 Hz to 1 MHz, 20 points a decade: 1 kHz, 100 kHz and 1 MHz are points 60, 100 and 120
noise v(xdut.outa,xdut.outb) vinp dec 20 1 1e6 1
let rms_uv = inoise_total*1e6
echo "comp_noise_uv = $&rms_uv"
write comp.raw
setplot previous
let density = inoise_spectrum*1e9
let point = density[0]
echo "comp_density_1_nv = $&point"
let point = density[60]
echo "comp_density_1k_nv = $&point"
let point = density[100]
echo "comp_density_100k_nv = $&point"
let point = density[120]
echo "comp_density_1m_nv = $&point"

noise v(xdut.outa,xdut.outb) vinp dec 20 1 4e5
let rms_uv = inoise_total*1e6
echo "comp_noise_400k_uv = $&rms_uv"
noise v(xdut.outa,xdut.outb) vinp dec 20 10 1e6
let rms_uv = inoise_total*1e6
echo "comp_noise_10hz_uv = $&rms_uv"
.endc
.end
