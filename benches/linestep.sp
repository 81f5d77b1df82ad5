rutile-wake linestep bench: VIN steps inside the working range while the regulator runs
* en is high from the start, vdig present, sequencer acting (clock, reset, bridges and
* kit buffers as in the dip bench). VIN rises 0 -> {vfrom} in 1 us (0.5 to 1.5 us); the
* regulator wakes; at {tstep} VIN steps to {vto} in {trn} ns and, at {tback}, back to
* {vfrom} in {trn} ns. Five runs (alterparam and reset), at the load {rload} (400 Ohm:
* 3 mA; 12 kOhm: 0.1 mA), 100 pF:
*   run 1: 2.7 -> 3.6 V in 1 us at 25 us after power-up (the guard's nA nodes still moving)
*   run 2: 3.6 -> 2.7 V in 1 us at 25 us
*   run 5: 2.7 -> 3.6 V in 600 ns at 25 us and back in 600 ns at 40 us (1.5 V/us)
*   run 6: the same with 300 ns edges (3 V/us)
*   run 7: the same with 100 ns edges (9 V/us), past what the line feed-forward must follow
* Runs 3 and 4, the same 1 us steps at 1 ms, every slow node of the supervision at its final
* value, are benches/linestep_slow.sp, a run each, so that they run beside the others.
* Prints, worst over runs 1 and 2, from 3 us before the step to 10 us after it:
*   out_max_v    highest out
*   out_min_v    lowest out
*   ok_min       least vin_ok, as a fraction of vdig (1: vin_ok never fell)
*   ready_min    least ready, as a fraction of vdig (1: ready stayed high)
*   and, for each run k = 1, 2, out_max_k_v, out_min_k_v, ok_min_k, ready_min_k.
* For runs 5, 6 and 7 (E = 600, 300, 100: the edge in ns), from 3 us before the rise to
* 5 us after the fall:
*   fE_out_max_v, fE_out_min_v, fE_ok_min, fE_ready_min  as above
*   fE_late_max_v, fE_late_min_v  highest and lowest out from 2 us after the end of each
*                edge to the next edge (the rise) or to the run's end (the fall)
.include ../ip/ldo.sp

.param vfrom=2.7 vto=3.6 tstep=25u trn=1000 tback=1 rload=400

Vvin vin 0 pwl(0 0 0.5u 0 1.5u {vfrom} {tstep} {vfrom} {tstep+trn*1n} {vto} {tback} {vto}
+ {tback+trn*1n} {vfrom})
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u

* bench logic: 10 MHz clock, reset released at 0.2 us, en high from the start
Vosc cosc 0 1
aosc cosc d_clk oscm
.model oscm d_osc(cntl_array=[0 2] freq_array=[1e7 1e7] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n)
Vrst rsts 0 pwl(0 0 0.2u 0 0.202u {vdig})
Ven  ens  0 {vdig}
Rrst rsts rst_n 1k
Ren  ens  en 1k
Crst rst_n 0 5f
Cen  en 0 5f
Cok  vin_ok 0 5f
aadc [vin_ok en rst_n] [d_ok d_en d_rst] adcb
.model adcb adc_bridge(in_low={0.35*vdig} in_high={0.65*vdig})
aseq [d_ok d_en d_rst d_clk] [d_ready d_boost d_amp d_bias] seqm
.model seqm d_cosim(simulation="$ROOT/build/rtl/seq_wrap.so" delay=50n)
adac [d_bias d_amp d_boost d_ready] [s_bias s_amp s_boost ready] dacb
.model dacb dac_bridge(out_low=0 out_high={vdig} t_rise=10n t_fall=10n)
Cready ready 0 5f
Xb_bias en_bias s_bias  vdig 0 sg13g2_buf_1
Xb_amp  en_amp  s_amp   vdig 0 sg13g2_buf_1
Xb_bst  boost   s_boost vdig 0 sg13g2_buf_1

Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 {rload}

* chgtol 1e-16 C as in the guard bench (nA nodes of the guard)
.options chgtol=1e-16

.control
set num_threads=1
* run 1
tran 10n 35u 0 40n
meas tran o1 max v(out) from=22u to=35u
meas tran u1 min v(out) from=22u to=35u
meas tran vd max v(vdig)
let okr = v(vin_ok)/vd
let rdr = v(ready)/vd
meas tran k1 min okr from=22u to=35u
meas tran r1 min rdr from=22u to=35u
set so1 = "$&o1"
set su1 = "$&u1"
set sk1 = "$&k1"
set sr1 = "$&r1"
* run 2
alterparam vfrom=3.6
alterparam vto=2.7
reset
tran 10n 35u 0 40n
meas tran o2 max v(out) from=22u to=35u
meas tran u2 min v(out) from=22u to=35u
meas tran vd max v(vdig)
let okr = v(vin_ok)/vd
let rdr = v(ready)/vd
meas tran k2 min okr from=22u to=35u
meas tran r2 min rdr from=22u to=35u
set so2 = "$&o2"
set su2 = "$&u2"
set sk2 = "$&k2"
set sr2 = "$&r2"
* runs 5, 6, 7: rise at 25 us and fall at 40 us, edges of 600, 300 and 100 ns
alterparam vfrom=2.7
alterparam vto=3.6
alterparam tstep=25u
alterparam tback=40u
foreach e 600 300 100
alterparam trn=$e
reset
* time step at most a tenth of the edge (40 ns as in runs 1 and 2 for the slower edges)
let tm = min(40n, $e*0.1n)
tran 10n 48u 0 $&tm
meas tran fo max v(out) from=22u to=45u
meas tran fu min v(out) from=22u to=45u
meas tran vd max v(vdig)
let okr = v(vin_ok)/vd
let rdr = v(ready)/vd
meas tran fk min okr from=22u to=45u
meas tran fr min rdr from=22u to=45u
let t1 = 27u + $e*1n
let t2 = 42u + $e*1n
meas tran la max v(out) from=$&t1 to=40u
meas tran lb max v(out) from=$&t2 to=48u
meas tran lc min v(out) from=$&t1 to=40u
meas tran ld min v(out) from=$&t2 to=48u
let fl = max(la, lb)
let fm = min(lc, ld)
echo "f{$e}_out_max_v = $&fo"
echo "f{$e}_out_min_v = $&fu"
echo "f{$e}_ok_min = $&fk"
echo "f{$e}_ready_min = $&fr"
echo "f{$e}_late_max_v = $&fl"
echo "f{$e}_late_min_v = $&fm"
end
let out_max_v = max($so1, $so2)
let out_min_v = min($su1, $su2)
let ok_min = min($sk1, $sk2)
let ready_min = min($sr1, $sr2)
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
echo "ok_min = $&ok_min"
echo "ready_min = $&ready_min"
echo "out_max_1_v = $so1"
echo "out_min_1_v = $su1"
echo "ok_min_1 = $sk1"
echo "ready_min_1 = $sr1"
echo "out_max_2_v = $so2"
echo "out_min_2_v = $su2"
echo "ok_min_2 = $sk2"
echo "ready_min_2 = $sr2"
.endc
.end
