Gielift noise: VHV parked at 5.0 V between bursts, output diode carrying node 5's share of the droop
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/gielift_pump.spice
.include ../../spice/gielift_divider.spice
* KLU breaks .noise
.option sparse

* Between bursts node 5 follows VHV about 0.78 V above it, so the droop current is shared by the
* flying capacitor of stage 5 (10 pF, through the output diode) and VHV's own 104 pF. The bench
* replaces both capacitor currents with noiseless sources in that ratio.
.param node5_share=0.088
.param iload=1u
.param idivider=250n
.csparam share={node5_share}
.csparam idivider={idivider}

* clock parked with PH1 high
vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph1b ph1b 0 0
xpump vdd 0 ph1 ph2 ph1b vhv gielift_pump

* output load as in the top level
xdecap vhv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
cvhv vhv 0 20f
cpd vhv 0 2p
ipd vhv 0 dc {iload}
xdivider vhv tap 0 gielift_divider
xdummy tap 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1

* droop currents; an element at the top level reaches a subcircuit's node by its flattened name
ihold 0 vhv dc {(1-node5_share)*(iload+idivider)} ac 1
inode5 0 xpump.n5 dc {node5_share*(iload+idivider)}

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

foreach case 1 0
  let load = $case*1e-6
  alter @ipd[dc] = load
  alter @ihold[dc] = (1 - share)*(load + idivider)
  alter @inode5[dc] = share*(load + idivider)

  * VHV to 5.0 V, with the divider's resistance from a first operating point
  op
  let rdivider = v(vhv)/(@ihold[dc] + @inode5[dc] - @ipd[dc])
  set rdivider = "$&rdivider"
  let total = load + 5.0/rdivider
  alter @ihold[dc] = (1 - share)*total
  alter @inode5[dc] = share*total
  alter @rthermal_top[resistance] = 0.8*rdivider
  alter @gcancel_top[gain] = -1/(0.8*rdivider)
  alter @rthermal_bottom[resistance] = 0.2*rdivider
  alter @gcancel_bottom[gain] = -1/(0.2*rdivider)
  op
  let node5_above = v(xpump.n5) - v(vhv)
  echo "vhv_op_v_{$case}ua = $&v(vhv)"
  echo "node5_above_vhv_v_{$case}ua = $&node5_above"
  let rdivider_mohm = $rdivider/1e6
  echo "divider_mohm_{$case}ua = $&rdivider_mohm"

  * 1 Hz to 100 MHz, 20 points a decade: 1 kHz, 100 kHz and 1 MHz are points 60, 100 and 120
  noise v(vhv) ihold dec 20 1 1e8 1
  let rms_uv = onoise_total*1e6
  echo "vhv_noise_uv_{$case}ua = $&rms_uv"
  write parked_{$case}ua.raw
  setplot previous
  let density = onoise_spectrum*1e9
  let point = density[60]
  echo "vhv_density_1k_nv_{$case}ua = $&point"
  let point = density[100]
  echo "vhv_density_100k_nv_{$case}ua = $&point"
  let point = density[120]
  echo "vhv_density_1m_nv_{$case}ua = $&point"

  noise v(vhv) ihold dec 20 10 1e8
  let rms_uv = onoise_total*1e6
  echo "vhv_noise_10hz_uv_{$case}ua = $&rms_uv"
  noise v(vhv) ihold dec 20 1e4 1e8
  let rms_uv = onoise_total*1e6
  echo "vhv_noise_10k_uv_{$case}ua = $&rms_uv"
end
.endc
.end
