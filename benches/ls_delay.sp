ls_delay: enable level shifter ls, rise and fall delay into its load
* As in the regulator, a kit buffer on vdig drives a (a PWL source through 1 kOhm, 2 ns
* edges); ls has 0.2 pF on y and on yb, the load of the shift bench (the enable gates of
* bias, ea and boost with their wires); hold = 0 through 10 kOhm.
* a rises at 0.1 us and falls at 1.1 us. t_up_ns: a crossing half vdig, rising, to y crossing
* half VIN, rising; t_dn_ns: the same, falling; t_ns: the larger of the two.

.param tr=2n

vvin vin 0 {vdd}
vvdig vdig 0 {vdig}
vss vss 0 0

vsrc src vss pwl(0 0 100n 0 {100n+tr} {vdig} 1.1u {vdig} {1.1u+tr} 0)
rsrc src ain 1k
xbuf a ain vdig vss sg13g2_buf_1

vhold hsrc vss 0
rhold hsrc hold 10k

xls vin vdig vss a hold y yb ls
xcy y vss cparasitic c=0.2p
xcyb yb vss cparasitic c=0.2p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vdig) v(a) v(y)
tran 0.1n 2u 0 2n
meas tran vin_v find v(vin) at=50n
meas tran vdig_v find v(vdig) at=50n
let th_a = 0.5*vdig_v
let th_y = 0.5*vin_v
meas tran ta_up when v(a)=$&th_a rise=1
meas tran ty_up when v(y)=$&th_y rise=1
meas tran ta_dn when v(a)=$&th_a fall=1
meas tran ty_dn when v(y)=$&th_y fall=1
let t_up_ns = (ty_up - ta_up)*1e9
let t_dn_ns = (ty_dn - ta_dn)*1e9
let t_ns = (t_up_ns gt t_dn_ns)*t_up_ns + (t_up_ns le t_dn_ns)*t_dn_ns
echo "t_up_ns = $&t_up_ns"
echo "t_dn_ns = $&t_dn_ns"
echo "t_ns = $&t_ns"
.endc
.end
