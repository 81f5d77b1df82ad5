shift: enable level shifter ls, delay up and down, and hold
* A kit buffer on vdig drives a (a PWL source through 1 kOhm, 2 ns edges); ls with
* 0.2 pF on y and on yb (the enable gates of bias, ea and boost).
* Part 1, hold = 0: a rises at 0.1 us and falls at 5.1 us: t_up_ns, t_dn_ns.
* Part 2, hold = VIN from 10.1 us: a rises at 10.3 us and falls at 10.8 us;
* hold_ok = 1 if, with a high, y stays below 10% of VIN and yb above 90%.
* Static VIN current of the shifter (its own supply source), from the transient,
* 4 us after each edge: iq_hi_na with y high (4.1-5.0 us), iq_lo_na with y low
* (9.1-10.0 us).

.param tr=2n

vvin vin 0 {vdd}
vvls vin_ls 0 {vdd}
vvdig vdig 0 {vdig}
vss vss 0 0

* input: rises at 0.1 us and 10.3 us, falls at 5.1 us and 10.8 us, through
* 1 kOhm into the kit buffer on vdig
vsrc src vss pwl(0 0 100n 0 {100n+tr} {vdig} 5.1u {vdig} {5.1u+tr} 0
+ 10.3u 0 {10.3u+tr} {vdig} 10.8u {vdig} {10.8u+tr} 0)
rsrc src ain 1k
xbuf a ain vdig vss sg13g2_buf_1

* hold: 0 for part 1, VIN from 10.1 us, through 10 kOhm
vhold hsrc vss pwl(0 0 10.1u 0 {10.1u+tr} {vdd})
rhold hsrc hold 10k

xls vin_ls vdig vss a hold y yb ls
xcy y vss cparasitic c=0.2p
xcyb yb vss cparasitic c=0.2p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vdig) v(a) v(y) v(yb) i(vvls)
tran 0.1n 11u 0 2n
* thresholds from the supplies as simulated
meas tran vin_v find v(vin) at=50n
meas tran vdig_v find v(vdig) at=50n
let th_a = 0.5*vdig_v
let th_y = 0.5*vin_v
let th_hold = 0.1*vin_v
meas tran ta_up when v(a)=$&th_a rise=1
meas tran ty_up when v(y)=$&th_y rise=1
meas tran ta_dn when v(a)=$&th_a fall=1
meas tran ty_dn when v(y)=$&th_y fall=1
meas tran y_hold_max max v(y) from=10.35u to=10.79u
meas tran a_hold_min min v(a) from=10.35u to=10.79u
meas tran yb_hold_min min v(yb) from=10.35u to=10.79u
meas tran i_hi avg i(vvls) from=4.1u to=5.0u
meas tran i_lo avg i(vvls) from=9.1u to=10.0u
let t_up_ns = (ty_up - ta_up)*1e9
let t_dn_ns = (ty_dn - ta_dn)*1e9
let hold_ok = (y_hold_max lt th_hold) and (a_hold_min gt th_a) and (yb_hold_min gt 0.9*vin_v)
let iq_hi_na = -i_hi*1e9
let iq_lo_na = -i_lo*1e9
echo "t_up_ns = $&t_up_ns"
echo "t_dn_ns = $&t_dn_ns"
echo "hold_ok = $&hold_ok"
echo "iq_hi_na = $&iq_hi_na"
echo "iq_lo_na = $&iq_lo_na"
.endc
.end
