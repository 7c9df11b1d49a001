Gielift model fit: pump core with bench-driven phases into a held output
* The phases have the clock driver's shape, as in benches/pump_core.sp: 3 ns edges through
* 50 ohm, 20 ns dead time and PH1B nested inside PH1. VHV is held by a source, so every half
* period is a transfer at a known output, from the start-up's range up to regulation. The
* ladder need not settle, since the fit reads each transfer on its own. The last run parks
* the phases with PH1 high after one kick, as between bursts, to see the output diode go on
* conducting.
.param tenths=50
.param vout={tenths/10}
.param park=0
.param period={1u + park*100u}

xdut vdd 0 ph1 ph2 ph1b vhv gielift_pump
vdd vdd 0 {vdd}

* phases
vph1 ph1_drive 0 pulse(0 {vdd} 20n 3n 3n {475n + park*50u} {period})
vph2 ph2_drive 0 pulse(0 {vdd} {520n + park*50u} 3n 3n 475n {period})
vph1b ph1b_drive 0 pulse({vdd} 0 33n 3n 3n {450n + park*50u} {period})
rph1 ph1_drive ph1 50
rph2 ph2_drive ph2 50
rph1b ph1b_drive ph1b 50

* held output
vout vhv 0 {vout}

* ladder started on a straight line from VDD to the output, both phases low
.ic v(xdut.n1)={vdd+0.2*(vout+0.9-vdd)-0.95*vdd} v(xdut.n2)={vdd+0.4*(vout+0.9-vdd)-0.95*vdd}
+ v(xdut.n3)={vdd+0.6*(vout+0.9-vdd)-0.95*vdd} v(xdut.n4)={vdd+0.8*(vout+0.9-vdd)-0.95*vdd}
+ v(xdut.n5)={vout+0.9-0.95*vdd}

.control
save vdd ph1 ph2 ph1b vhv i(vout) i(vdd) xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5
foreach point 5 15 25 35 45 50
  alterparam tenths=$point
  reset
  tran 1n 8u 0 2n
  set name = pump_$point
  write {$name}.raw
end
alterparam tenths=50
alterparam park=1
reset
tran 1n 12u 0 5n
write park.raw
.endc
.end
