rutile-wake linestep_slow bench: a VIN step inside the working range 1 ms after power-up
* As benches/linestep.sp (en high from the start, vdig present, sequencer acting, 100 pF, the
* load {rload}: 400 Ohm, 3 mA; 12 kOhm, 0.1 mA), one run: VIN rises from 0 in 1 us (0.5
* to 1.5 us), the regulator wakes, and at 1 ms, every slow node of the supervision at its
* final value, VIN steps in 1 us: up = 1, 2.7 -> 3.6 V; up = 0, 3.6 -> 2.7 V (the
* linestep bench's runs 3 and 4, one a run so that the two 1 ms transients run side by side).
* Prints, from 3 us before the step to 10 us after it:
*   out_max_v    highest out
*   out_min_v    lowest out
*   ok_min       least vin_ok, as a fraction of vdig (1: vin_ok never fell)
*   ready_min    least ready, as a fraction of vdig (1: ready stayed high)
.include ../ip/ldo.sp

.param up=1 rload=400

* VIN from 2.7 V up to 3.6 V (up = 1) or from 3.6 V down to 2.7 V (up = 0)
Vvin vin 0 pwl(0 0 0.5u 0 1.5u {3.6-0.9*up} 1m {3.6-0.9*up} 1.001m {2.7+0.9*up})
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
tran 10n 1.01m 0 40n
meas tran out_max_v max v(out) from=0.997m to=1.01m
meas tran out_min_v min v(out) from=0.997m to=1.01m
meas tran vd max v(vdig)
let okr = v(vin_ok)/vd
let rdr = v(ready)/vd
meas tran ok_min min okr from=0.997m to=1.01m
meas tran ready_min min rdr from=0.997m to=1.01m
.endc
.end
