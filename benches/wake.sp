rutile-wake wake bench: enable to regulation with the sequencer acting
* The sequencer (rtl/seq.sv, Verilator through d_cosim) runs from a 10 MHz clock;
* clock, reset and en reach it through 1 kOhm with 2 ns edges and adc bridges; its
* outputs leave through dac bridges (2 ns edges) and a kit buffer each (DR-7);
* vin_ok comes back from the guard. Load: 100 pF and {rload} (400 Ohm: 3 mA at
* 1.2 V, the default; 12 kOhm: 0.1 mA); a resistor, so nothing pulls out below 0 (DR-2).
* wake.txt holds time, en, out and ready; rutile_wake.post measures the settling.
* vsg_pre_v: VIN less the pass gate when the amplifier is enabled, after the boost's
* pre-charge (vsg_start_v: the same at the bias's enable, gate at VIN); gate.txt
* holds the gate, en_bias, en_amp, boost and VIN for the datasheet plot.
* vth_pass_v: the pass device's edge of conduction at this corner, the Vsg at which a
* replica of it carries 10 uA with its drain at 1.2 V (Vds = VIN - 1.2 V, as in
* regulation); precharge_margin_v = vsg_pre_v - vth_pass_v, >= 0 once the pre-charge
* has brought the pass device to conduction before the amplifier takes the gate.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u

* bench logic: 10 MHz clock, reset released at 0.2 us, en rising at 1.03 us
Vclk clks 0 pulse(0 {vdig} 50n 2n 2n 48n 100n)
Vrst rsts 0 pwl(0 0 0.2u 0 0.202u {vdig})
Ven  ens  0 pwl(0 0 1.03u 0 1.032u {vdig})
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
.param rload=400
Rload out 0 {rload}

* Instrument, not part of the regulator: a replica of the pass device (ip/pass.sp,
* 200u/0.45u in 20 fingers) from the bench's VIN, its drain held at 1.2 V by a source
* that reads its current, its Vsg ramped from 0 to 1.5 V over the 5 us run (0.3 mV/ns,
* slow enough that the gate-drain capacitance moves the drain current by tens of nA).
* The edge of conduction is taken at 10 uA: a tenth of the lightest load (0.1 mA);
* thousands of times the off leakage (about 2 nA at ff_hot) and under the 44 uA of a
* constant-current threshold (0.1 uA x W/L), so it marks the start of conduction, in weak
* inversion; and about half the pass current at the boost's stop level (10 units: about
* 20 uA at tt, 14 uA at ss_cold), so that a pre-charge that has reached its level passes
* with some mV to spare (15 mV at ss_cold, the least, wake bench with ea, bias and comp
* extracted) and one that stops short fails.
Vrsg vin rg pwl(0 0 5u 1.5)
Vrd  rd 0 1.2
XMrep rd rg vin vin sg13_hv_pmos w=200u l=0.45u ng=20

* Convergence aid: 1 TOhm from every node to ground (at most 3.6 pA a node) for the
* first operating point. 10 GOhm (0.36 nA a node) was tried first: it upset the
* guard's nA reference at 85 C, VIN 2.7 V, and the regulator stayed off.
.options rshunt=1e12

.control
set num_threads=1
tran 2n 5u
* the boost's pre-charge: VIN less the gate when the amplifier is enabled (en_amp
* at the shifter's input rises), against the same at the bias's enable
meas tran t_bias when v(en_bias)=0.6 rise=1
meas tran t_amp when v(en_amp)=0.6 rise=1
meas tran vg_bias find v(xdut.gate) at=t_bias
meas tran vg_amp find v(xdut.gate) at=t_amp
meas tran vin_amp find v(vin) at=t_amp
meas tran vo_amp find v(out) at=t_amp
let vsg_pre_v = vin_amp - vg_amp
let vsg_start_v = vin_amp - vg_bias
* the replica's Vsg where its drain current first reaches 10 uA
let vsg_rep = v(vin) - v(rg)
meas tran t_vth when i(vrd)=10u rise=1
meas tran vth_pass_v find vsg_rep at=t_vth
let precharge_margin_v = vsg_pre_v - vth_pass_v
print vsg_start_v vsg_pre_v vo_amp vth_pass_v precharge_margin_v
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(out) v(ready)
wrdata gate.txt v(xdut.gate) v(en_bias) v(en_amp) v(boost) v(vin)
.endc
.end
