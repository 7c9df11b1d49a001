gielift_comp block bench: a trip, a disable with the tap moved to 0.39 V, and a re-enable
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_comp.spice
.option num_threads=1

* INP starts above INN, so the comparator trips at the first enable and its output stage is left
* in the tripped state when EN falls at 10 us. INP then drops to 0.39 V, as a partly discharged
* VHV puts it, and EN rises again at 60 us: TRIP must stay low.
VDD vdd 0 {vdd}
VEN en_src 0 pwl(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0 60u 0 60.005u {vdd})
REN en_src en 1k
VREF vref 0 1.0
RREF vref inn 1k
VINP inp_src 0 pwl(0 1.05 20u 1.05 21u 0.39)
RINP inp_src inp 100k
CINP inp 0 10p

XDUT vdd 0 en inp inn trip gielift_comp
CTRIP trip 0 20f

.control
set num_threads=1
save v(trip) v(en)
tran 1n 64u 0 1n
meas tran first_trip trig v(en) val=0.9 rise=1 targ v(trip) val=0.9 rise=1
meas tran reenable_trip max v(trip) from=60u to=64u
let first_trip_ns = first_trip*1e9
echo "first_trip_ns = $&first_trip_ns"
let reenable_trip_mv = reenable_trip*1e3
echo "reenable_trip_mv = $&reenable_trip_mv"
.endc
.end
