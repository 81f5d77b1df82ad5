rutile-wake reenable bench: enable, disable, and enable again while out is still charged
* The sequencer (rtl/seq.sv, Verilator through d_cosim) runs from a 10 MHz clock; clock,
* reset and en reach it through 1 kOhm with 2 ns edges and adc bridges; its outputs leave
* through dac bridges (2 ns edges) and a kit buffer each (DR-7); vin_ok comes back from the
* guard, as in the wake bench. Load: 100 pF and 12 kOhm (0.1 mA at 1.2 V), the lightest
* load, through which out decays slowest while the regulator is off (tau = 1.2 us).
* en rises at 1.03 us (a wake from a discharged out), falls at 4.03 us and rises again
* {toff} later, out then partly charged (0.96 to 1.01 V after 0.5 us off, 0.25 to 0.34 V
* after 2 us, over tt, ss_cold and ff_hot, extracted macro: vout_re_v of the CI run at ac9a267);
* the run ends 4 us after the second rise.
* Prints:
*   vout_max_v     out's highest value from the second rise of en to the end (as the wake
*                  bench's vout_max_v, which starts from out at 0 V)
*   and, to read them by: vout_first_max_v (out's highest value in the first wake),
*   vout_re_v (out at the second rise of en), vout_end_v (out's mean over the last 0.2 us).
.include ../ip/ldo.sp

* run parameter: the off time between en's fall and its second rise
.param toff=0.5u
.param toff_s={toff}
.param ten2={4.03u + toff_s}
.param tstop={ten2 + 4u}
.csparam ten2={ten2}
.csparam tstop={tstop}

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u

* bench logic: 10 MHz clock, reset released at 0.2 us, en up at 1.03 us, down at 4.03 us,
* up again at ten2
Vclk clks 0 pulse(0 {vdig} 50n 2n 2n 48n 100n)
Vrst rsts 0 pwl(0 0 0.2u 0 0.202u {vdig})
Ven  ens  0 pwl(0 0 1.03u 0 1.032u {vdig} 4.03u {vdig} 4.032u 0 {ten2} 0 {ten2 + 2n} {vdig})
Rclk clks clk 1k
Rrst rsts rst_n 1k
Ren  ens  en 1k
Cclk clk 0 5f
Crst rst_n 0 5f
Cen  en 0 5f
Cok  vin_ok 0 5f
aadc [vin_ok en rst_n clk] [d_ok d_en d_rst d_clk] adcb
.model adcb adc_bridge(in_low={0.35*vdig} in_high={0.65*vdig})
aseq [d_ok d_en d_rst d_clk] [d_ready d_boost d_amp d_bias] seqm
.model seqm d_cosim(simulation="$ROOT/build/rtl/seq_wrap.so")
adac [d_bias d_amp d_boost d_ready] [s_bias s_amp s_boost ready] dacb
.model dacb dac_bridge(out_low=0 out_high={vdig} t_rise=2n t_fall=2n)
Cready ready 0 5f
Xb_bias en_bias s_bias  vdig 0 sg13g2_buf_1
Xb_amp  en_amp  s_amp   vdig 0 sg13g2_buf_1
Xb_bst  boost   s_boost vdig 0 sg13g2_buf_1

Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 12k

* Convergence aid, as in the wake bench: 1 TOhm from every node to ground
.options rshunt=1e12

.control
set num_threads=1
tran 2n $&tstop
meas tran vout_first_max_v max v(out) from=1.03u to=4.03u
meas tran vout_re_v find v(out) at=$&ten2
meas tran vout_max_v max v(out) from=$&ten2 to=$&tstop
let tend0 = $&tstop - 0.2u
meas tran vout_end_v avg v(out) from=$&tend0 to=$&tstop
print vout_max_v vout_first_max_v vout_re_v vout_end_v
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata reenable.txt v(en) v(out) v(xdut.gate) v(en_bias) v(en_amp) v(boost)
.endc
.end
