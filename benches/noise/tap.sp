Gielift noise: divider noise at the tap with VHV held at 5.0 V
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/gielift_divider.spice
* KLU breaks .noise
.option sparse

vvhv vhv 0 dc 5.0 ac 1
xdivider vhv tap 0 gielift_divider
xdummy tap 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1

* The body of res_xhigh_po is a behavioural resistor and makes no noise in ngspice. Each half of
* the divider gets a resistor for its thermal noise and a noiseless negative conductance that
* cancels it, so the operating point and the impedances stay those of the kit's divider.
rthermal_top vhv tap 16e6
gcancel_top vhv tap vhv tap -62.5e-9
rthermal_bottom tap 0 4e6
gcancel_bottom tap 0 tap 0 -250e-9

.control
set num_threads=1
set filetype=ascii

op
let rdivider = -v(vhv)/i(vvhv)
alter @rthermal_top[resistance] = 0.8*rdivider
alter @gcancel_top[gain] = -1/(0.8*rdivider)
alter @rthermal_bottom[resistance] = 0.2*rdivider
alter @gcancel_bottom[gain] = -1/(0.2*rdivider)
let ratio = v(tap)/v(vhv)
echo "divider_ratio = $&ratio"

* 1 Hz to 1 MHz, 20 points a decade: 1 kHz is point 60
noise v(tap) vvhv dec 20 1 1e6 1
let rms_uv = onoise_total*1e6
echo "tap_noise_uv = $&rms_uv"
write tap.raw
setplot previous
let density = onoise_spectrum*1e9
let point = density[0]
echo "tap_density_1_nv = $&point"
let point = density[60]
echo "tap_density_1k_nv = $&point"
.endc
.end
