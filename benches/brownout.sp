rutile-wake brownout bench: power order with en high and the sequencer acting (DR-5, DR-6)
* en is high from the start and vdig is present; VIN arrives afterwards. The guard
* must keep every shifter off and vin_ok low until VIN is in range; vin_ok then
* starts the sequencer from cycle 0, so ready rises only after the wake-up.
* Run 1: (a) VIN steps 0 -> {vdd} in 1 us (0.5 to 1.5 us); (c) once settled, vdig
*   falls to 0 in 1 us at 20 us through its rail source: the sequencer's model keeps
*   running, its buffers, the guard's vin_ok and the shifters lose vdig; the guard
*   must turn everything off, out falls toward 0 and must not rise.
* Run 2: (b) VIN ramps 0 -> {vdd} over 1 ms (0.5 us to 1.0005 ms), vdig present.
* The two runs are one deck through alterparam and reset; d_cosim reloads the
* sequencer on reset and restarts it from reset.
* Sequencer (rtl/seq.sv, Verilator through d_cosim) as in wake: reset and en reach
* it through 1 kOhm with 2 ns edges and adc bridges; its outputs leave through dac
* bridges and a kit buffer each (DR-7); vin_ok comes back from the guard. The
* 10 MHz clock is a digital oscillator (d_osc) straight into d_cosim: an analog
* pulse through an adc bridge puts four breakpoints in every period (about 240,000
* time points a millisecond); with d_osc the analog steps follow the circuit.
* The max step (40 ns, under the half period) keeps one clock edge per analog
* step; the sequencer's output delay (50 ns, over the max step) lets d_cosim
* schedule each output ahead of the analog time. With its default 1 ns delay,
* d_cosim cut the analog step back to the clock edge (the runs stopped at ss_cold
* and ff_hot, timestep too small) and, with steps over a half period, dropped clock
* edges. Every sequencer output is 50 ns late by this, all alike. The dac bridges
* have 10 ns edges (the kit buffers square them): with 2 ns edges, 4 of 18 runs of
* the wake-up (three corners, VIN edge moved by 0 to 31 ns, output delay 50 or
* 75 ns) stopped at a sequencer output edge (timestep too small); with 10 ns and
* 50 ns, none of 24 (VIN edge moved by 3 to 47 ns).
* Load: 100 pF and 400 Ohm (3 mA at 1.2 V; a resistor, so nothing pulls out below 0).
* Prints:
*   vout_max_v       highest out over (a), (b) and (c)
*   ready_early_us   largest of t(out enters 1.2 V +- 2% for the last time) less
*                    t(ready rises), over (a) and (b); <= 0: ready after regulation.
*                    A ready that never rises counts as rising at 0, an out that
*                    never enters the band as entering at the window's end (20 us in
*                    (a), 1.02 ms in (b)): a wake that does not finish fails here.
*   ready_margin_us  the same with its sign turned (>= 0: ready after regulation)
*   vout_off_v       out 20 us after vdig reached 0 in (c)
*   iin_off_na       VIN current averaged over 120 to 170 us of run 1 (VIN at {vdd},
*                    vdig at 0 since 21 us)
*   and, to read them by: t_ok_a_us (vin_ok rises in (a)), t_ready_a_us, t_reg_a_us,
*   vout_a_v (out settled before (c)), t_off_c_us (from vdig at 0, 21 us, to out
*   below 0.6 V), vout_c_late_v (highest out from 20 us after vdig reached 0 to the
*   end), t_ready_b_us, t_reg_b_us, vin_ready_b_v (VIN when ready rises in (b)),
*   vout_b_v (out at the end of (b)). Times are from t = 0 unless said.
.include ../ip/ldo.sp

* run parameters: VIN rise time; vdig's level after 20 us as a fraction of {vdig}
.param tr=1u kc=0

Vvin vin 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd})
Vvdig vdig 0 pwl(0 {vdig} 20u {vdig} 21u {kc*vdig})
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

* chgtol 1e-16 C and trtol 1, as in the vinlow bench (the guard's nA nodes; the regulator
* switching on or off within ns out of long steps): without them the run stopped at
* crossing ss_cold_3v6 ("timestep too small" at 1.95 us, a sequencer output rising through
* its kit buffer); 0.2 ns bridge edges cured that crossing but stopped tt and ff_hot; with
* these options the three corners and three crossings (ss_cold_3v6, sf_cold, fs_cold) ran
.options chgtol=1e-16 trtol=1

.control
set num_threads=1

* run 1: (a) VIN stepped in 1 us, then (c) vdig removed at 20 us
tran 10n 170u 0 40n
let err = abs(v(out) - 1.2)
meas tran m_vo1 max v(out)
meas tran m_vd1 max v(vdig)
let thr = 0.5*m_vd1
let m_rdy_a = 0
meas tran m_rdy_a when v(ready)=$&thr rise=1
let m_ok_a = 0
meas tran m_ok_a when v(vin_ok)=$&thr rise=1
let m_reg_a = 20e-6
meas tran m_reg_a when err=0.024 cross=last from=0 to=20u
meas tran m_vset_a avg v(out) from=18u to=20u
meas tran m_voff find v(out) at=41u
let m_toff = 170e-6
meas tran m_toff when v(out)=0.6 fall=1 from=21u to=170u
meas tran m_vlate max v(out) from=41u to=170u
meas tran m_ioff avg i(Vvin) from=120u to=170u
* run 1's results outlive its plot as variables
set s_vo1 = $&m_vo1
set s_rdy_a = $&m_rdy_a
set s_ok_a = $&m_ok_a
set s_toff = $&m_toff
set s_reg_a = $&m_reg_a
set s_vset_a = $&m_vset_a
set s_voff = $&m_voff
set s_vlate = $&m_vlate
set s_ioff = $&m_ioff

* run 2: (b) VIN ramped over 1 ms, vdig present throughout
alterparam tr=1m
alterparam kc=1
reset
tran 10n 1.02m 0 40n
let err = abs(v(out) - 1.2)
meas tran m_vo2 max v(out)
meas tran m_vd2 max v(vdig)
let thr = 0.5*m_vd2
let m_rdy_b = 0
meas tran m_rdy_b when v(ready)=$&thr rise=1
let m_reg_b = 1.02e-3
meas tran m_reg_b when err=0.024 cross=last from=0 to=1.02m
meas tran m_vin_b find v(vin) at=m_rdy_b
meas tran m_vend_b avg v(out) from=1.01m to=1.02m

let m_vo1 = $s_vo1
let m_rdy_a = $s_rdy_a
let m_ok_a = $s_ok_a
let m_toff = $s_toff
let m_reg_a = $s_reg_a
let m_vset_a = $s_vset_a
let m_voff = $s_voff
let m_vlate = $s_vlate
let m_ioff = $s_ioff
let vout_max_v = m_vo1
if m_vo2 gt m_vo1
  let vout_max_v = m_vo2
end
let early_a = m_reg_a - m_rdy_a
let early_b = m_reg_b - m_rdy_b
let ready_early_us = early_a*1e6
if early_b gt early_a
  let ready_early_us = early_b*1e6
end
let vout_off_v = m_voff
let iin_off_na = -m_ioff*1e9
let t_ok_a_us = m_ok_a*1e6
let t_ready_a_us = m_rdy_a*1e6
let t_off_c_us = (m_toff - 21e-6)*1e6
let t_reg_a_us = m_reg_a*1e6
let vout_a_v = m_vset_a
let vout_c_late_v = m_vlate
let t_ready_b_us = m_rdy_b*1e6
let t_reg_b_us = m_reg_b*1e6
let vin_ready_b_v = m_vin_b
let vout_b_v = m_vend_b
echo "vout_max_v = $&vout_max_v"
echo "ready_early_us = $&ready_early_us"
let ready_margin_us = -ready_early_us
echo "ready_margin_us = $&ready_margin_us"
echo "vout_off_v = $&vout_off_v"
echo "iin_off_na = $&iin_off_na"
echo "t_ok_a_us = $&t_ok_a_us"
echo "t_ready_a_us = $&t_ready_a_us"
echo "t_reg_a_us = $&t_reg_a_us"
echo "vout_a_v = $&vout_a_v"
echo "t_off_c_us = $&t_off_c_us"
echo "vout_c_late_v = $&vout_c_late_v"
echo "t_ready_b_us = $&t_ready_b_us"
echo "t_reg_b_us = $&t_reg_b_us"
echo "vin_ready_b_v = $&vin_ready_b_v"
echo "vout_b_v = $&vout_b_v"
.endc
.end
