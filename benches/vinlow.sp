rutile-wake vinlow bench: the supply guard's VIN thresholds in the running regulator
* The regulator is enabled as in the vout bench (bias and boost, then the amplifier,
* then boost off, through the kit buffers and the shifters, no sequencer), 400 Ohm and
* 100 pF on out (3 mA at 1.2 V). Once it regulates, VIN falls from 3.3 V to 1.5 V and
* comes back to 3.3 V:
*   run 1: at 1 V/ms (3.3 V until 20 us, down to 1.5 V at 1.82 ms, 0.1 ms there, up to
*          3.3 V at 3.72 ms)
*   run 2: at 1 V/us (3.3 V until 20 us, down in 1.8 us, 10 us at 1.5 V, up in 1.8 us)
* While the regulator runs, the guard's fast comparison (biased from the bias) trips
* vin_ok on the way down. Half way through the time at 1.5 V the bench takes its enables
* low, as a sequencer does once vin_ok has fallen, so that the way up shows the release
* of the guard's slow comparison (nA, always on), which is what lets the sequencer start.
* Prints, for run 1 (_slow) and run 2 (_fast):
*   vin_dn_*_v     VIN where vin_ok falls (half of vdig) on the way down
*   vin_up_*_v     VIN where vin_ok rises again on the way up
*   hyst_*_v       vin_up less vin_dn (> 0: the release lies above the trip)
*   dn_lag_v       vin_dn_slow_v less vin_dn_fast_v: how far below its slow-ramp threshold
*                  the trip comes at 1 V/us (100 mV is 100 ns)
*   out_trip_*_v   lowest out from 20 us to just before the trip (1 us, 1 ns): at least 1.164 V (within 3 %) on the
*                  1 V/ms ramp means that the guard trips while the regulator still
*                  regulates, above dropout (at 1 V/us out dips by the loop's line
*                  transient before the trip, so out_trip_fast_v is printed, not held)
*   out_top_*_v    highest out over the same window: at most 1.236 V means that out stays in
*                  the band at the top as well while VIN sags towards the trip (R-14)
*   and out_drop_slow_v, the lowest out of run 1 to read them by.
* Run 3, at 10 V/ms (3.3 V until 20 us, down in 180 us; the trip comes before 1.5 V), between
* the two, prints out_top_mid_v and out_trip_mid_v the same way (R-14 was first seen at 30 and
* 10 V/ms, highest at 10).
.include ../ip/ldo.sp

.param tf=1.8m th=0.1m tw=0.02m

Vvin vin 0 pwl(0 3.3 20u 3.3 {20u+tf} 1.5 {20u+tf+th} 1.5 {20u+2*tf+th} 3.3 {20u+2*tf+th+tw} 3.3)
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
Vsb sb 0 pwl(0 0 0.2u 0 0.202u {vdig} {20u+tf+th/2} {vdig} {20u+tf+th/2+2n} 0)
Vsa sa 0 pwl(0 0 0.8u 0 0.802u {vdig} {20u+tf+th/2} {vdig} {20u+tf+th/2+2n} 0)
Vsc sc 0 pwl(0 0 0.2u 0 0.202u {vdig} 1.0u {vdig} 1.002u 0)
Rsb sb ab 1k
Rsa sa aa 1k
Rsc sc ac 1k
Xb_bias en_bias ab vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aa vdig 0 sg13g2_buf_1
Xb_bst  boost   ac vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 400

* rshunt and gmin as in the vout bench (its first operating point, everything off);
* chgtol 1e-16 C as in the guard bench (nA nodes of the guard). trtol 1 (default 7): at the
* trip the whole regulator turns off within ns out of 1 us steps, and with the default the
* ss_cold run stopped there once ("timestep too small" at vref); with 1 it ran at the three
* corners, about 1.6 times slower.
.options rshunt=1e12 gmin=1e-11 chgtol=1e-16 trtol=1

.control
set num_threads=1
* run 1: 1 V/ms
tran 10n 3.74m 0 1u
meas tran m_vd max v(vdig)
let okr = v(vin_ok)/m_vd
meas tran t_dn when okr=0.5 fall=1 from=20u
meas tran t_up when okr=0.5 rise=1 from=t_dn
meas tran vin_dn_slow_v find v(vin) at=t_dn
meas tran vin_up_slow_v find v(vin) at=t_up
* out until 1 us (1 mV of VIN) before vin_ok falls: hold switches the regulator off a few ns
* ahead of vin_ok (two inverters on vdig), and out's collapse is not what is measured
let t_pre = t_dn - 1u
meas tran out_trip_slow_v min v(out) from=20u to=t_pre
meas tran out_top_slow_v max v(out) from=20u to=t_pre
meas tran out_drop_slow_v min v(out) from=20u to=1.82m
let hyst_slow_v = vin_up_slow_v - vin_dn_slow_v
set s1 = "$&vin_dn_slow_v"
set s2 = "$&vin_up_slow_v"
set s3 = "$&hyst_slow_v"
set s4 = "$&out_trip_slow_v"
set s5 = "$&out_drop_slow_v"
set s6 = "$&out_top_slow_v"
* run 2: 1 V/us
alterparam tf=1.8u
alterparam th=10u
alterparam tw=20u
reset
tran 2n 53.6u 0 20n
meas tran m_vd max v(vdig)
let okr = v(vin_ok)/m_vd
meas tran t_dn when okr=0.5 fall=1 from=20u
meas tran t_up when okr=0.5 rise=1 from=t_dn
meas tran vin_dn_fast_v find v(vin) at=t_dn
meas tran vin_up_fast_v find v(vin) at=t_up
let t_pre = t_dn - 1n
meas tran out_trip_fast_v min v(out) from=20u to=t_pre
meas tran out_top_fast_v max v(out) from=20u to=t_pre
let hyst_fast_v = vin_up_fast_v - vin_dn_fast_v
set f1 = "$&vin_dn_fast_v"
set f2 = "$&vin_up_fast_v"
set f3 = "$&hyst_fast_v"
set f4 = "$&out_trip_fast_v"
set f5 = "$&out_top_fast_v"
* run 3: 10 V/ms
alterparam tf=180u
alterparam th=10u
alterparam tw=20u
reset
tran 5n 215u 0 50n
meas tran m_vd max v(vdig)
let okr = v(vin_ok)/m_vd
meas tran t_dn when okr=0.5 fall=1 from=20u
let t_pre = t_dn - 100n
meas tran out_trip_mid_v min v(out) from=20u to=t_pre
meas tran out_top_mid_v max v(out) from=20u to=t_pre
echo "vin_dn_slow_v = $s1"
echo "vin_up_slow_v = $s2"
echo "hyst_slow_v = $s3"
echo "out_trip_slow_v = $s4"
echo "out_drop_slow_v = $s5"
echo "out_top_slow_v = $s6"
echo "vin_dn_fast_v = $f1"
echo "vin_up_fast_v = $f2"
echo "hyst_fast_v = $f3"
echo "out_trip_fast_v = $f4"
echo "out_top_fast_v = $f5"
echo "out_trip_mid_v = $&out_trip_mid_v"
echo "out_top_mid_v = $&out_top_mid_v"
let dn_lag_v = $s1 - $f1
echo "dn_lag_v = $&dn_lag_v"
.endc
.end
