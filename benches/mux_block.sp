gielift_mux block bench: ATEST accuracy, tap leakage and the test-mode changeover
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/gielift_divider.spice
.include ../spice/gielift_mux.spice
.option num_threads=1

VDD vdd 0 {vdd}
VREFS vref_src 0 1.0
RREF vref_src vref 1k

* VHV puts the tap 11 mV above VREF, so off switches carry their leakage
VHV vhv 0 5.05

* EN rises at 5 us, TEST_EN at 20 us, ATEST starts charged to 1.0 V
VEN en_src 0 pwl(0 0 5u 0 5.005u {vdd})
REN en_src en 1k
VTEST test_src 0 pwl(0 0 20u 0 20.005u {vdd})
RTEST test_src test_en 1k
* one comparator trip at 10 us arms the changeover
VTRIP trip 0 pwl(0 0 10u 0 10.005u {vdd} 10.5u {vdd} 10.505u 0)
XDIV vhv tap 0 gielift_divider
XDUT vdd 0 en test_en trip tap vref atest gielift_mux
CAT atest 0 10p
RAT atest 0 1G

* reference tap with the same bench load and no mux
XREF vhv tap_ref 0 gielift_divider
CREF tap_ref 0 10p
RREFL tap_ref 0 1G

* static test-mode copy for leakage, held armed by a high TRIP
VON on 0 {vdd}
XDIV2 vhv tap2 0 gielift_divider
VTAP2 tap2 tap2_mux 0
XDUT2 vdd 0 on on on tap2_mux vref atest2 gielift_mux
VAT2 atest2 atest2_load 0
CAT2 atest2_load 0 10p
RAT2 atest2_load 0 1G

.ic v(atest)=1.0
.control
set num_threads=1
op
let atest_error_pct = (v(atest2) - v(tap2))/v(tap2)*100
let tap_shift_pct = (v(tap2) - v(tap_ref))/v(tap_ref)*100
let tap_leakage_pa = (i(vtap2) - i(vat2))*1e12
echo "atest_error_pct = $&atest_error_pct"
echo "tap_shift_pct = $&tap_shift_pct"
echo "tap_leakage_pa = $&tap_leakage_pa"

save v(tap) v(tap_ref) v(atest) v(xdut.dummy)
tran 5n 30u
let offset = v(tap) - v(tap_ref)
meas tran atest_disabled find v(atest) at=4.9u
meas tran atest_normal find v(atest) at=19.9u
meas tran offset_normal find offset at=19.9u
meas tran offset_max max offset from=20u to=30u
meas tran offset_min min offset from=20u to=30u
meas tran dummy_test find v(xdut.dummy) at=29.9u
let atest_disabled_mv = atest_disabled*1e3
let atest_normal_v = atest_normal
let glitch_dip_mv = (offset_min - offset_normal)*1e3
let glitch_peak_mv = (offset_max - offset_normal)*1e3
let dummy_test_v = dummy_test
echo "atest_disabled_mv = $&atest_disabled_mv"
echo "atest_normal_v = $&atest_normal_v"
echo "glitch_dip_mv = $&glitch_dip_mv"
echo "glitch_peak_mv = $&glitch_peak_mv"
echo "dummy_test_v = $&dummy_test_v"
.endc
.end
