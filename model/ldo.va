// ldo: behavioural model of rutile-wake, the capless 1.2 V LDO, for fast
// transient runs (the sequencer's bench, long records). Ports as the ldo cell.
// Continuous time only (OpenVAF): smooth tanh and exp limits and ddt, no
// events. Parameters are named as in the design note and fitted per corner
// from block runs on the transistors (rutile_wake/model_fit.py, bench model).
// The defaults are the fit at tt (mos_tt, 27 C, VIN 3.3 V; ea, bias and comp
// extracted) of the bench model in the signoff run at commit c195350; ioff,
// the guard's and the logic inputs' values are not fitted.
//
// The guard, in two parts as ip/guard.sp: the always-on slow comparison, a latch s that
// rises once VIN passes vok_up (the release) with vdig present and falls below vok_dn;
// and the fast comparison, which acts only while the bias's enable e is high and trips
// below vok_fast, clearing s as well, so that after a trip vin_ok stays low until VIN is
// back above the release. While e is high only the fast one can trip (oke = s or e):
//   s' = [vdig_ok fast_ok step(vin - (vok_up - s (vok_up - vok_dn)))] - s   over tau_ok
//   fast_ok = 1 - e step(vok_fast - vin),  vin_ok = vdig_ok fast_ok (1 - (1 - s)(1 - e)) vdig
// e is the bias enable behind its level shifter, which the guard's hold forces off while
// vin_ok is low: e' = step([en_bias vdig_ok fast_ok oke] - 1/2) - e over tau_ls (a latch,
// as the shifter is); so a trip clears e, and e stays off until the slow latch is set
// again, even with en_bias held high.
//
// Stage 1, the error amplifier (a degenerated 5T on fb and vref), drives the
// pass gate with a current limited to the tail current:
//   i1 = islew tanh(gm1 vd / islew) + (vsg - vsg_m) / ro1 - (islew / 2) (1 - tanh(vsg / vdm))
// with vd = v(fb) - v(vref) through one pole, tau1 (the mirror's and the pair's), vsg the
// gate's level below vin: a line through the balance vsg_m, and the knee where the gate
// nears vin and the mirror's output device leaves saturation.
// Stage 2, the hv PMOS pass device, an EKV interpolation from weak to strong
// inversion, with channel-length modulation and a triode edge for dropout:
//   i_pass = ispec ln^2(1 + exp((vsg - vt_p) / (2 n_p Ut))) (1 + lambda vds) tanh(vds / vdx)
// Miller compensation: Rz in series with Cc from gate to out. cgate lies from
// vin to gate (the pass device's gate, the amplifier's output and the wire); csub, the
// compensation's own capacitance from the gate side to the substrate, lies from gate to vss.
`include "constants.vams"
`include "disciplines.vams"

module ldo(vin, vss, vdig, vref, fb, out, en_bias, en_amp, boost, vin_ok);
  inout vin, vss, vdig, vref, fb, out, en_bias, en_amp, boost, vin_ok;
  electrical vin, vss, vdig, vref, fb, out, en_bias, en_amp, boost, vin_ok;
  electrical gate, cz, xb, vd;  // pass gate, Rz-Cc midpoint, bias state (0 off .. 1 running),
                               // the amplifier's input after its own pole
  electrical sok, eb;           // the guard's slow latch (0 .. 1), the bias enable behind its
                               // level shifter (0 .. 1)

  // stage 1: error amplifier
  parameter real gm1     = 55.2e-6  from (0:inf);  // transconductance at balance, S
  parameter real ro1     = 3.79e6   from (0:inf);  // output resistance at the gate, Ohm
  parameter real vsg_m   = 1.39     from (0:inf);  // gate level below vin where the pair balances, V
  parameter real vdm     = 0.193    from (0:inf);  // the mirror output's saturation knee, V
  parameter real islew   = 27.4e-6  from (0:inf);  // tail current: the most it drives the gate with, A
  parameter real tau1    = 4.35e-9  from (0:inf);  // the transconductance's own pole, 1/(2 pi f1), s
  // stage 2: pass device
  parameter real ispec   = 45.6e-6  from (0:inf);  // specific current, A
  parameter real vt_p    = 0.590;                  // threshold |Vth|, V
  parameter real n_p     = 1.63     from (0:inf);  // slope factor
  parameter real lambda  = 0.0364   from [0:inf);  // channel-length modulation, 1/V
  parameter real vdx     = 0.234    from (0:inf);  // drain voltage of the triode edge, V
  parameter real cgate   = 0.433e-12 from (0:inf); // gate node to vin, F
  // compensation
  parameter real cc      = 3.47e-12 from (0:inf);  // Miller capacitor, F
  parameter real rz      = 15.66e3  from (0:inf);  // nulling resistor, Ohm
  parameter real csub    = 0.122e-12 from [0:inf); // the gate side's capacitance to the substrate, F
  // bias, boost, supply current
  parameter real tau_b   = 50.9e-9  from (0:inf);  // bias start-up time constant, s
  parameter real iq      = 32.6e-6  from [0:inf);  // input current while enabled, A
  parameter real ioff    = 25e-9    from [0:inf);  // input current while off, A
  parameter real iboost  = 52.0e-6  from [0:inf);  // boost's strong path, A
  parameter real vsg_pre = 0.606    from (0:inf);  // pre-charge level of the gate below vin, V
  parameter real vbs     = 0.516    from (0:inf);  // softness of the boost's clamp, V
  parameter real rpu     = 541      from (0:inf);  // gate pull-up while the bias is off, Ohm
  // guard (ip/guard.sp: the drawn guard's figures at tt, CI run at 16879b4)
  parameter real vok_up  = 2.22;                   // release: VIN above which the slow part sets vin_ok, V
  parameter real vok_dn  = 2.0;                    // the slow part's own falling threshold (bias off), V
  parameter real vok_fast = 1.92;                  // the fast part's trip while the bias is enabled, V
  parameter real vok_w   = 0.02     from (0:inf);  // width of those edges, V
  parameter real tau_ok  = 20e-9    from (0:inf);  // the guard's response time, s
  parameter real tau_ls  = 5e-9     from (0:inf);  // the level shifter's delay, s
  parameter real vdig_on = 0.6;                    // vdig under which everything is held off, V
  parameter real rok     = 1e3      from (0:inf);  // vin_ok's output resistance, Ohm
  parameter real vlog    = 0.05     from (0:inf);  // width of a logic input's threshold, V

  real vdig_ok, fast_ok, oke, ok, vth_s, on_bias, on_amp, on_boost, run, vsg, vds, x, sp, i_pass, i1;

  analog begin
    // guard: the slow latch, the fast trip while the bias is enabled, vdig present
    vdig_ok  = 0.5 * (1 + tanh((V(vdig, vss) - vdig_on) / vlog));
    fast_ok  = 1 - V(eb, vss) * 0.5 * (1 - tanh((V(vin, vss) - vok_fast) / vok_w));
    vth_s    = vok_up - V(sok, vss) * (vok_up - vok_dn);
    I(sok, vss) <+ 1e-6 * (V(sok, vss)
                   - vdig_ok * fast_ok * 0.5 * (1 + tanh((V(vin, vss) - vth_s) / vok_w)));
    I(sok, vss) <+ ddt(1e-6 * tau_ok * V(sok, vss));
    oke      = 1 - (1 - V(sok, vss)) * (1 - V(eb, vss));
    ok       = vdig_ok * fast_ok * oke;
    I(eb, vss) <+ 1e-6 * (V(eb, vss) - 0.5 * (1 + tanh((ok * 0.5
                  * (1 + tanh((V(en_bias, vss) - 0.5 * V(vdig, vss)) / vlog)) - 0.5) / 0.05)));
    I(eb, vss) <+ ddt(1e-6 * tau_ls * V(eb, vss));
    // each enable at half vdig, passed while the guard is ok
    on_bias  = ok * V(eb, vss);
    on_amp   = ok * 0.5 * (1 + tanh((V(en_amp, vss)  - 0.5 * V(vdig, vss)) / vlog));
    on_boost = ok * 0.5 * (1 + tanh((V(boost, vss)   - 0.5 * V(vdig, vss)) / vlog));
    I(vin_ok, vss) <+ (V(vin_ok, vss) - ok * V(vdig, vss)) / rok;

    // bias: first-order start-up towards on_bias; every mirror scales with it
    I(xb, vss) <+ 1e-6 * (V(xb, vss) - on_bias);
    I(xb, vss) <+ ddt(1e-6 * tau_b * V(xb, vss));
    run = V(xb, vss);
    I(vin, vss) <+ ioff + iq * run;

    // stage 1: the input through the transconductance's pole (mirror and pair), then the
    // amplifier's current into the gate, limited by the tail
    I(vd, vss) <+ 1e-6 * (V(vd, vss) - V(fb, vref));
    I(vd, vss) <+ ddt(1e-6 * tau1 * V(vd, vss));
    vsg = V(vin, gate);
    i1 = islew * tanh(gm1 * V(vd, vss) / islew) + (vsg - vsg_m) / ro1
         - 0.5 * islew * (1 - tanh(vsg / vdm));
    I(gate, vss) <+ -on_amp * run * i1;

    // stage 2: the pass device
    vds = V(vin, out);
    x = (vsg - vt_p) / (2 * n_p * $vt);
    if (x > 40)
      sp = x;
    else
      sp = ln(1 + exp(x));
    i_pass = ispec * sp * sp * (1 + lambda * vds) * tanh(vds / vdx);
    I(vin, out) <+ i_pass;
    I(vin, gate) <+ ddt(cgate * vsg);

    // compensation: Rz then Cc, gate to out
    I(gate, cz) <+ V(gate, cz) / rz;
    I(cz, out) <+ ddt(cc * V(cz, out));
    I(gate, vss) <+ ddt(csub * V(gate, vss));

    // boost: pulls the gate to vin - vsg_pre, mirrored from the running bias
    I(gate, vss) <+ on_boost * run * iboost * tanh((vsg_pre - vsg) / vbs);
    // the pass gate's pull-up while the bias is off
    I(vin, gate) <+ (1 - on_bias) * vsg / rpu;
  end
endmodule
