rutile-wake dip bench: VIN dips while the regulator runs, sequencer acting (DR-6)
* en is high from the start and vdig is present; VIN steps 0 -> 3.3 V in 1 us
* (0.5 to 1.5 us) and the regulator wakes as in the brownout bench. At 25 us, in
* regulation at 3 mA (400 Ohm), VIN falls in 1 us to {vlow}, stays there 5 us
* (26 to 31 us) and comes back to 3.3 V in 1 us (31 to 32 us).
* Run 1, deep dip: vlow = 1.5 V, below the guard's falling threshold at every
*   corner (1.76 to 2.14 V over the crossings): the guard drops vin_ok and holds the
*   shifters; ready must fall, out must never exceed 1.236 V, and after VIN's return
*   the sequencer restarts from cycle 0, so ready rises only after out is back
*   within 2 % of 1.2 V.
* Run 2, shallow dip: vlow = 2.4 V, below the working range but above the guard's
*   threshold, so the regulator stays enabled: out never above 1.236 V, and back
*   within 2 % within 3 us of VIN's return (from 31 us, the start of the return edge).
* The two runs are one deck through alterparam and reset, as in the brownout bench;
* the sequencer, clock, bridges and buffers are the brownout bench's (d_osc clock,
* 50 ns d_cosim delay, 10 ns dac edges: see there why).
* Prints:
*   deep_vout_max_v      highest out over run 1
*   deep_ready_fell      1 if ready, high before the dip, fell during it; else 0
*   deep_ready_margin_us t(ready rises after the dip) less t(out enters 1.2 V +- 2 %
*                        for the last time after 26 us); >= 0: ready after regulation
*   shallow_vout_max_v   highest out over run 2
*   shallow_err_pct      largest |out - 1.2 V| from 34 us (3 us after VIN's return
*                        began) to the end, in % of 1.2 V; <= 2: back in 3 us
*   and, to read them by: deep_t_ready_us, deep_t_reg_us, shallow_vout_min_v.
.include ../ip/ldo.sp

* run parameter: VIN's level during the dip
.param vlow=1.5

Vvin vin 0 pwl(0 0 0.5u 0 1.5u 3.3 25u 3.3 26u {vlow} 31u {vlow} 32u 3.3)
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
Rload out 0 400

* chgtol 1e-16 C and trtol 1, as in the brownout bench, whose power-up this is: without them
* the tt run stopped at 3.65 us ("timestep too small"), as the guard released vin_ok and the
* sequencer started, in the CI run at 7a34976
.options chgtol=1e-16 trtol=1

.control
set num_threads=1

* run 1: deep dip to 1.5 V
tran 10n 60u 0 40n
meas tran m_vd max v(vdig)
let thr = 0.5*m_vd
let err = abs(v(out) - 1.2)
meas tran m_vo1 max v(out)
meas tran m_rpre find v(ready) at=24.9u
meas tran m_rmin min v(ready) from=26u to=32u
meas tran m_rdy when v(ready)=$&thr rise=1 from=26u
meas tran m_reg when err=0.024 cross=last from=26u to=60u
set s_thr = $&thr
set s_vo1 = $&m_vo1
set s_rpre = $&m_rpre
set s_rmin = $&m_rmin
set s_rdy = $&m_rdy
set s_reg = $&m_reg

* run 2: shallow dip to 2.4 V
alterparam vlow=2.4
reset
tran 10n 60u 0 40n
let err = abs(v(out) - 1.2)
meas tran m_vo2 max v(out)
meas tran m_vmin2 min v(out) from=25u to=60u
meas tran m_err2 max err from=34u to=60u

let deep_vout_max_v = $s_vo1
let deep_ready_fell = 0
if $s_rpre gt $s_thr
  if $s_rmin lt $s_thr
    let deep_ready_fell = 1
  end
end
let deep_t_ready_us = $s_rdy*1e6
let deep_t_reg_us = $s_reg*1e6
let deep_ready_margin_us = deep_t_ready_us - deep_t_reg_us
let shallow_vout_max_v = m_vo2
let shallow_vout_min_v = m_vmin2
let shallow_err_pct = m_err2/1.2*100
echo "deep_vout_max_v = $&deep_vout_max_v"
echo "deep_ready_fell = $&deep_ready_fell"
echo "deep_ready_margin_us = $&deep_ready_margin_us"
echo "deep_t_ready_us = $&deep_t_ready_us"
echo "deep_t_reg_us = $&deep_t_reg_us"
echo "shallow_vout_max_v = $&shallow_vout_max_v"
echo "shallow_vout_min_v = $&shallow_vout_min_v"
echo "shallow_err_pct = $&shallow_err_pct"
.endc
.end
