rutile-wake power bench: VIN first with vdig absent (DR-5)
* Two copies of the regulator, each with its own input: VIN ramps 0 -> {vdd} in
* 1 us (dut 1) and in 1 ms (dut 2) while vdig is absent (held at 0 by 10 kOhm, a
* discharged rail). The sequencer is unpowered, so its kit buffers are too: their
* inputs sit at 0. The guard must hold every shifter off: out stays near 0 and the
* input current is the off current. Load 400 Ohm and 100 pF on each out.
* vout_max_mv: the highest out of either copy; iin_na: the larger input current,
* averaged over the last 20 us, VIN then at {vdd} for 30 us (dut 2) and 1 ms (dut 1).
.include ../ip/ldo.sp

Vvin1 vin1 0 pwl(0 0 1u {vdd})
Vvin2 vin2 0 pwl(0 0 1m {vdd})
Rvdig vdig 0 10k
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
Roff 0 aoff 1k
Xb_bias en_bias aoff vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aoff vdig 0 sg13g2_buf_1
Xb_bst  boost   aoff vdig 0 sg13g2_buf_1
Xdut1 vin1 0 vdig vref out1 out1 en_bias en_amp boost vin_ok ldo
Xdut2 vin2 0 vdig vref out2 out2 en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL1 out1 0 cap_cmim w=258u l=258u
XCL2 out2 0 cap_cmim w=258u l=258u
Rload1 out1 0 400
Rload2 out2 0 400

* Step control for the guard's two events that run on their own feedback, in either
* copy: its nA reference starting (g rises over a few us; VIN ~1.7 V in the 1 ms ramp)
* and its hysteresis loop snapping (e rises, okb falls, ok and okx follow, within tens of
* ns) once VIN is in range. Where such an event began inside one long step, that step's
* Newton iteration failed and no shorter step recovered ("timestep too small"): with a
* 1 us maximum step and ngspice's truncation-error tolerance of 7, 8 of 20 runs at
* crossing sf_cold (-40 to -33 C) stopped, at 0.86 and 10 us (the loop, 1 us copy), 217 us
* (okb) and 468 us (the reference), and 2 of 20 at ss_cold_bcs. A maximum step of 0.2 us
* and a tolerance of 1 shorten the steps as each event starts: 0 of 20 at each, 0 of 66
* over the 11 crossings. chgtol 1e-16 C (default 1e-14), as in the guard, brownout and vinlow
* benches (the guard's nA nodes): the slow comparison's sensing PMOS draws its current from
* the reference's mirror, so with vdig absent it switches as the reference starts, near VIN
* 1.3 V in the 1 ms copy, and with the default charge tolerance that run stopped there at
* crossings ff_hot_2v7 and ff_hot_2v7_vdiglo ("timestep too small" at vdig, 381 us).
.options trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 20n 1.03m 0 0.2u
meas tran vo1 max v(out1)
meas tran vo2 max v(out2)
meas tran i1 avg i(Vvin1) from=1.01m to=1.03m
meas tran i2 avg i(Vvin2) from=1.01m to=1.03m
let vout_max_mv = vo1*1000
if vo2 gt vo1
  let vout_max_mv = vo2*1000
end
let iin_na = -i1*1e9
if -i2 gt -i1
  let iin_na = -i2*1e9
end
print vout_max_mv iin_na
.endc
.end
