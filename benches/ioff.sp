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

* The first operating point, everything off: at -40 C (sf_cold, fs_cold, and ss_cold_3v6
* with the earlier guard)
* Newton, gmin and source stepping missed it, and ngspice's transient fallback, with the
* supplies at full value from t = 0, ran into NaN ("Transient op failed"). What gmin
* stepping trips on are the kit resistors' thermal nodes (rppd and rsil with self-heating
* off: nodes held only by the model's small thermal conductance): a 1 TOhm shunt on those
* 25 nodes alone let it converge at fs_cold. rshunt puts 1 TOhm on every node (as the loop, psrr, step, wake,
* run and vout benches have it); it adds 1.8 nA to the figure at 2.7 and 3.6 V (18.0 ->
* 19.8 nA at ss_cold_2v7, 35.3 -> 37.1 nA at ff_hot_2v7), on the high side. optran
* stays as the fallback, with the supplies ramped over 1 us: where it was the path
* (sf_cold, fs_cold without rshunt) the state 10 us later was not yet the DC one at -40 C
* and the figure read 85-87 nA (23 nA after 300 us).
.options rshunt=1e12

.control
set num_threads=1
optran 1 1 1 10n 20u 1u
tran 10n 10u
meas tran iin avg i(Vvin) from=5u to=10u
meas tran vo max v(out) from=5u to=10u
let ioff_na = -iin*1e9
print vo ioff_na
.endc
.end
