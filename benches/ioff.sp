rutile-wake ioff bench: power-down input current, everything off
* vdig present, every enable low through the kit buffers, the 400 Ohm load on out
* (nothing pulls out below 0, DR-2). Input current from a transient, averaged over
* its last 5 us.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
Roff 0 aoff 1k
Xb_bias en_bias aoff vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aoff vdig 0 sg13g2_buf_1
Xb_bst  boost   aoff vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 400

.control
set num_threads=1
tran 10n 10u
meas tran iin avg i(Vvin) from=5u to=10u
meas tran vo max v(out) from=5u to=10u
let ioff_na = -iin*1e9
print vo ioff_na
.endc
.end
