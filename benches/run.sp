rutile-wake run bench: the whole regulator with the sequencer acting
* The sequencer (rtl/seq.sv, Verilator through d_cosim) runs from a 10 MHz clock;
* clock, reset and en reach it through 1 kOhm with 2 ns edges and adc bridges; its
* outputs leave through dac bridges (2 ns edges) and a kit buffer each (DR-7);
* vin_ok comes back from the guard. Enable at 1 us; load 0.1 -> 3 mA at 6 us and
* back at 11 us (1 us edges); disable at 15 us; enable again at 19 us. Load: 100 pF,
* 12 kOhm and a 0 to 2.9 mA step that flows only while out is in regulation (DR-2).
* vout_err_pct: worst settled error against 1.2 V, each the mean over 0.2 us at the
* end of a phase. follow_ns: for each VIN-domain enable, the time that it disagrees
* with its sequencer output as a logic level, summed over the whole run (the delays of
* all its edges through enable, disable and enable again: 3 edges of en_bias and
* en_amp, 4 of boost); the largest of the three sums (DR-7).
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u

* bench logic: 10 MHz clock, reset released at 0.2 us, en up at 1.03 us, down at
* 15.03 us, up again at 19.03 us
Vclk clks 0 pulse(0 {vdig} 50n 2n 2n 48n 100n)
Vrst rsts 0 pwl(0 0 0.2u 0 0.202u {vdig})
Ven  ens  0 pwl(0 0 1.03u 0 1.032u {vdig} 15.03u {vdig} 15.032u 0 19.03u 0 19.032u {vdig})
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
Vist out nst 0
Istep nst 0 pwl(0 0 6u 0 7u 2.9m 11u 2.9m 12u 0)

* Convergence aid: 1 TOhm from every node to ground (at most 3.6 pA a node) for the
* first operating point. 10 GOhm (0.36 nA a node) was tried first: it upset the
* guard's nA reference at 85 C, VIN 2.7 V, and the regulator stayed off.
.options rshunt=1e12

.control
set num_threads=1
tran 2n 25u
meas tran v1 avg v(out) from=5.6u to=5.8u
meas tran v2 avg v(out) from=10.6u to=10.8u
meas tran v3 avg v(out) from=14.6u to=14.8u
meas tran v4 avg v(out) from=24.6u to=24.8u
let e1 = abs(v1 - 1.2)
let e2 = abs(v2 - 1.2)
let e3 = abs(v3 - 1.2)
let e4 = abs(v4 - 1.2)
let emax = e1
if e2 gt emax
  let emax = e2
end
if e3 gt emax
  let emax = e3
end
if e4 gt emax
  let emax = e4
end
let vout_err_pct = emax/1.2*100
* DR-7: each shifter output against its sequencer output, as logic levels
let dis_bias = abs((v(xdut.eb) gt 0.5*v(vin)) - (v(s_bias) gt 0.5*v(vdig)))
let dis_amp  = abs((v(xdut.ea_en) gt 0.5*v(vin)) - (v(s_amp) gt 0.5*v(vdig)))
let dis_bst  = abs((v(xdut.bo) gt 0.5*v(vin)) - (v(s_boost) gt 0.5*v(vdig)))
meas tran t_bias integ dis_bias from=0 to=25u
meas tran t_amp  integ dis_amp  from=0 to=25u
meas tran t_bst  integ dis_bst  from=0 to=25u
let follow_ns = t_bias*1e9
if t_amp*1e9 gt follow_ns
  let follow_ns = t_amp*1e9
end
if t_bst*1e9 gt follow_ns
  let follow_ns = t_bst*1e9
end
print v1 v2 v3 v4 vout_err_pct follow_ns
.endc
.end
