rutile-wake poweron bench: VIN powered up from 0 with vdig present, then an enable, sequencer acting
* vdig is present from t = 0; VIN ramps from 0 to {vdd} over {tr} from t = 0 with en low; en
* rises {den} after VIN passes 2.7 V, the bottom of the working range (tr*2.7/vdd + den from
* t = 0). The guard must release vin_ok once, as VIN rises, and never drop it again; the
* enable must then be an ordinary wake, out within 2 % of its final value within 3 us.
* Runs (the rows' points): tr = 2 us with den = 4 and 6 us, and tr = 100 us with den = 2 us.
* Sequencer (rtl/seq.sv, Verilator through d_cosim) as in the brownout bench: reset (released
* at 0.1 us) and en reach it through 1 kOhm with 2 ns edges and adc bridges; its outputs leave
* through dac bridges (10 ns edges) and a kit buffer each (DR-7); vin_ok comes back from the
* guard. The 10 MHz clock is a d_osc straight into d_cosim, with a 50 ns output delay (see
* benches/brownout.sp for why): every sequencer output is 50 ns late by this, so t_settle_us
* reads up to 50 ns more than the wake bench's would.
* Load: 100 pF and 400 Ohm (3 mA at 1.2 V; a resistor, so nothing pulls out below 0).
* wake.txt holds time, en, out and ready for rutile_wake.post wake (t_settle_us: en to out's
* last entry into its final value +- 2 %); the run ends 20 us after en.
* Prints:
*   ok_min        least vin_ok, as a fraction of vdig, from its first rise through 0.95 vdig to
*                 the end (VIN only rises or stays: >= 0.9 when vin_ok never falls, nor chatters
*                 as it is released)
*   and, to read them by: t_ok_us (vin_ok's first rise through half vdig), vin_ok_v (VIN then),
*   t_en_us (en at the sequencer's input), t_oklow_us (time vin_ok spends below half vdig
*   after its first rise through 0.95 vdig).
.include ../ip/ldo.sp

* run parameters: VIN's ramp time; en's delay after VIN passes 2.7 V
.param tr=2u den=4u
.param tr_s={tr} den_s={den}
.param ten={tr_s*2.7/vdd + den_s}
.param tstop={ten + 20u}
.csparam tstop={tstop}

Vvin vin 0 pwl(0 0 {tr} {vdd})
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u

* bench logic: 10 MHz clock, reset released at 0.1 us, en rising at ten
Vosc cosc 0 1
aosc cosc d_clk oscm
.model oscm d_osc(cntl_array=[0 2] freq_array=[1e7 1e7] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n)
Vrst rsts 0 pwl(0 0 0.1u 0 0.102u {vdig})
Ven  ens  0 pwl(0 0 {ten} 0 {ten + 2n} {vdig})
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

* chgtol 1e-16 C and trtol 1, as in the brownout bench (the guard's nA nodes; the regulator
* switching on within ns out of long steps)
.options chgtol=1e-16 trtol=1

.control
set num_threads=1
tran 10n $&tstop 0 40n
let thr = 0.5*v(vdig)[0]
let thr95 = 0.95*v(vdig)[0]
meas tran m_ten when v(en)=$&thr rise=1
meas tran m_tok when v(vin_ok)=$&thr rise=1
meas tran m_tok95 when v(vin_ok)=$&thr95 rise=1
meas tran m_vinok find v(vin) at=m_tok
meas tran m_okmin min v(vin_ok) from=$&m_tok95 to=$&tstop
let oklow = v(vin_ok) lt thr
meas tran m_oklow integ oklow from=$&m_tok95 to=$&tstop
let ok_min = m_okmin/v(vdig)[0]
let t_ok_us = m_tok*1e6
let vin_ok_v = m_vinok
let t_en_us = m_ten*1e6
let t_oklow_us = m_oklow*1e6
echo "ok_min = $&ok_min"
echo "t_ok_us = $&t_ok_us"
echo "vin_ok_v = $&vin_ok_v"
echo "t_en_us = $&t_en_us"
echo "t_oklow_us = $&t_oklow_us"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(out) v(ready)
.endc
.end
