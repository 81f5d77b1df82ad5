* guard: VIN ramps with vdig absent, vdig arrival, VIN thresholds, static currents
*
* Run 1 (tr = 1u): (a) VIN 0 -> {vdd} in 1 us with vdig = 0; hold must follow VIN.
* Run 2 (tr = 1m): (b) VIN 0 -> {vdd} in 1 ms with vdig = 0; hold must follow VIN;
*   (c) vdig rises at 1.1 ms (1 us edge): hold falls, vin_ok rises;
*   (d) VIN ramps down to 1.5 V (1.5 -> 3.5 ms) and back to {vdd} (3.5 -> 5.5 ms) with vdig
*   present: vin_ok falls and rises near the threshold.
* The guard alone, with the regulator disabled (en = 0, nb = 0): its always-on part, whose
* slow VIN comparison sets the release threshold (vin_up_v). Its fast comparison runs only
* with the bias, and is measured in the running regulator by the vinlow bench.
* Loads: hold drives the hold inputs of three level shifters (3 x 20 fF); vin_ok drives one
* kit standard-cell input (sg13g2_buf_1 on its own copy of vdig, so that idig_guard_na is the
* guard's alone). vdig is a source with a 1 us edge: with 100 Ohm and 1 pF of rail in
* front of it (0.1 ns), 1 to 10 of 30 mismatch runs stopped ("timestep too small" at vdig)
* as the VIN comparison switched; with the source alone none of 90 did.
*
* Prints:
*   hold_low_ok_a, hold_low_ok_b  1 if hold >= 0.8 VIN wherever VIN >= 1 V while vdig = 0
*   vdig_on_ok       1 if, 0.2 ms after vdig rises, hold < 0.1 VIN and vin_ok > 0.9 vdig
*   vin_dn_v         VIN where vin_ok falls (half of vdig) on the falling ramp
*   vin_up_v         VIN where vin_ok rises again on the rising ramp
*   iq_guard_off_na  VIN current, VIN = {vdd} steady, vdig = 0
*   iq_guard_on_na   VIN current, VIN = {vdd} steady, vdig present
*   idig_guard_na    the guard's vdig current, vdig present

.param tr=1m

vin   vin 0 pwl(0 0 {tr} {vdd} 1.5m {vdd} 3.5m 1.5 5.5m {vdd})
vdg   vdig 0 pwl(0 0 1.1m 0 1.101m {vdig})

xdut  vin vdig 0 hold vin_ok 0 0 guard

chold1 hold 0 20f
chold2 hold 0 20f
chold3 hold 0 20f
vdgl  vdigl 0 pwl(0 0 1.1m 0 1.101m {vdig})
xload okload vin_ok vdigl 0 sg13g2_buf_1

* reltol 1e-4: with the default, run 2 stopped on 'timestep too small' at node vdig in 2 of 180
* crossing runs (fs, -40 C, wcs, 3.6 V); with 1e-4 none did. chgtol 1e-16 C (default 1e-14):
* the guard's nodes move by nA into tens of fF, charges under the default's floor, so the step
* control took steps that the VIN comparison's switching could not follow: 1 to 3 of 30
* mismatch runs a corner stopped ("timestep too small" at h or vdig); with 1e-16, none of 90.
* trtol 1 (default 7): sample 22 at tt still stopped at h on the falling ramp (VIN 1.93 V,
* 3.03 ms) in the CI run of 2026-12-25; with trtol 1 it ran (release 2.191 V; also with a
* 0.2 us maximum step, 2.191 V), as in the vinlow and brownout benches.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1

.control
set num_threads=1

* run 1: (a) 1 us VIN edge, vdig absent
alterparam tr=1u
reset
tran 10n 50u 0 0.2u
let hm = v(hold) - 0.8*v(vin) + 10*(v(vin) lt 1)
meas tran m_hma min hm from=0 to=50u
let hold_low_ok_a = m_hma gt 0
echo "hold_low_ok_a = $&hold_low_ok_a"

* run 2: (b) 1 ms VIN ramp, vdig absent; (c) vdig arrives; (d) VIN down and up
alterparam tr=1m
reset
* 0.5 us maximum step in the 1 ms ramps: with 2 us, 2 of 30 mismatch samples at ss_cold stopped
* ("timestep too small" at vdig) in the VIN up-ramp; 1 us served the guard before its fast part
tran 1u 5.6m 0 0.5u
let hm = v(hold) - 0.8*v(vin) + 10*(v(vin) lt 1)
meas tran m_hmb min hm from=0 to=1.1m
let hold_low_ok_b = m_hmb gt 0
meas tran m_ioff avg i(vin) from=1.04m to=1.1m
meas tran m_ion avg i(vin) from=1.4m to=1.5m
meas tran m_idig avg i(vdg) from=1.4m to=1.5m
meas tran m_hc find v(hold) at=1.3m
meas tran m_okc find v(vin_ok) at=1.3m
meas tran m_vinc find v(vin) at=1.3m
meas tran m_vdc find v(vdig) at=1.3m
let vdig_on_ok = (m_hc lt 0.1*m_vinc) * (m_okc gt 0.9*m_vdc)
let okr = v(vin_ok)/(v(vdig) + 1e-3)
meas tran m_tdn when okr=0.5 fall=1 from=1.5m to=3.5m
meas tran m_tup when okr=0.5 rise=1 from=3.5m to=5.5m
meas tran m_vdn find v(vin) at=m_tdn
meas tran m_vup find v(vin) at=m_tup
let vin_dn_v = m_vdn
let vin_up_v = m_vup
let iq_guard_off_na = -m_ioff*1e9
let iq_guard_on_na = -m_ion*1e9
let idig_guard_na = -m_idig*1e9
echo "hold_low_ok_b = $&hold_low_ok_b"
echo "vdig_on_ok = $&vdig_on_ok"
echo "vin_dn_v = $&vin_dn_v"
echo "vin_up_v = $&vin_up_v"
echo "iq_guard_off_na = $&iq_guard_off_na"
echo "iq_guard_on_na = $&iq_guard_on_na"
echo "idig_guard_na = $&idig_guard_na"
.endc

.end
