# Design failures met, with cause and fix

Each entry is a failure seen in a simulation while the first cut was built (schematic, hand
runs of the benches at tt unless named), what caused it and what was changed.

## Error amplifier (ip/ea.sp)

- **Mirror held off while enabled.** The first cut put the off-state pull-up of the PMOS mirror
  gate on `enb`; enabled, `enb` = 0 turned it on, the mirror never conducted and the operating
  point put out at 2.05 V. Cause: the polarity of a PMOS switch. Fix: its gate is on `en`.
- **Disabled amplifier dragging the pass gate down.** A device tying the tail node to vss while
  disabled let the ref-side input device (1.2 V on its gate) sink current from the gate through
  its degeneration resistor: in the wake hand run the gate fell to 2.49 V before the amplifier
  was enabled, and out rose to 1.37 V at 0.1 mA (above the 1.236 V of DR-1). Fix: no tail tie;
  a PMOS head switch on `enb` cuts the mirror from VIN, so the disabled amplifier neither
  sources into nor sinks from the gate, and the tail floats.
- **Too little loop gain at 3 mA.** With a 20u/1u input pair and a 100u pass device the DC loop
  gain at 3 mA was 49 dB (stage 1 about 41 dB: the output resistance is the NMOS side's, and
  degeneration does not raise gm·ro), under the 50 dB that the PSRR(1 kHz) target needs. Fix:
  pair 40u/2u and pass device 200u/0.45u: 58 dB at 3 mA.

## Wake-up boost (ip/boost.sp)

- **Slow end of the pre-charge.** A 1/40 replica of the pass device (5u) at 1/4 unit left the
  clamp's gm so small near Vpre that the gate was still 50 mV above Vpre 600 ns after the
  bias ran. Fix: four times the replica and clamp widths and the reference current (Vpre
  unchanged, the last part four times faster).

## Pass device (ip/pass.sp)

- **Gate lagging a fast VIN ramp.** With a 1u gate pull-up, VIN ramped 0 to 3.3 V in 1 us with
  everything off let the gate (held by Cc to out) lag VIN; the pass device conducted and out
  rose to 170 mV (power bench, tt, guard not yet built). Fix: pull-up 10u (33 mV).

## Compensation (ip/comp.sp)

- **Loop slower than planned.** Cc = 6.1 pF gave a unity-gain frequency of 1.2 MHz (plan 1.5 to
  2 MHz), PSRR at 100 kHz of 22 dB (stretch row 25 dB) and 90 mV of undershoot at tt. Fix: Cc
  4.1 pF with Rz raised to about 15 kOhm to keep its zero on the light-load output pole: PM at
  ff_hot, 0.1 mA, went 69 deg with the old Rz to 75 deg.

## Level shifter (ip/ls.sp)

- **Latch that never flips at high VIN and low vdig.** At ss, -40 C, VIN 3.6 V and vdig 1.08 V
  a 1u pull-down never overpowered the 1u/1u latch PMOS; 2u took 211 ns and 4u 14 ns. Cause:
  the pull-down sees only vdig while the PMOS sees VIN. Fix: 8u pull-downs (7.9 ns).

## Bias (ip/bias.sp)

- **Slow start with nb inside the core loop.** With the unit diode on nb as part of the beta
  multiplier's loop, nb's 0.7 pF of mirror gates settled with a time constant of about 110 ns
  and the start-up took about 350 ns. Fix: a 1 uA core and a separate 1:2 copy into the nb
  diode, outside the loop (about 100 ns at tt).
- **Line regulation.** The plain core moved 4.4% over VIN 2.7 to 3.6 V through the Vds of the
  K-side NMOS. Fix: a stacked diode and a cascode hold both core NMOS at Vds = Vgs (0.7%).
- **Start-up drawing current once started.** The first start-up pull-up, from VIN with its gate
  on nc, drew 190 nA at tt and 370 nA at ff_hot while running. Fix: its source on pb (fA at tt,
  0.7 nA at ff_hot).
- **nb 4% low.** A 1:2 mirror of one 2u finger against 1u fingers (narrow-width Vth). Fix: two
  fingers of the reference's width.
- **Off-current tail.** After a disable nr decayed slowly and drew about 0.3 nA for microseconds.
  Fix: nr and nc pulled to vss while off.
- **Too little tail current at ss_cold.** The unit current falls to 0.69x at ss_cold, so a
  12-unit amplifier tail got 16.6 uA, under DR-3's 18 uA. Fix: 14 units in ip/ea.sp (19 uA).

## Guard (ip/guard.sp)

- **Current source spread.** Subthreshold stacks fed from VIN or vdig spread over 3 to 4 decades
  across corners. Fix: a self-cascode reference of a few nA with its own start-up (the first
  sizing gave 350 nA; resized with a loop-break sweep; it did not start from leakage on a VIN
  ramp until the start-up was added).
- **vin_ok glitch.** The first guard raised vin_ok at VIN ~0.95 V during a 1 us VIN edge with
  vdig present. Fix: small capacitors on its internal complement (to VIN) and on ok (to vss).
- **VIN threshold out of range at a crossing.** The first VIN-low detector released at
  vdig + 2 Vsg: 2.20 to 2.49 V over the three corners, but at ss, -40 C with vdig 1.32 V (a
  crossing the ranges allow) above 2.7 V, so the regulator could never have enabled at the
  lowest VIN. Fix: one long PMOS (0.3u/100u) in moderate inversion, vdig + 1 Vsg: 2.03 to
  2.51 V over 181 crossings. A stack of ten 0.3u/10u in its place stopped 71 of 181 runs with
  "timestep too small" (nA inner nodes); the single device runs clean with reltol 1e-4.
- **Whole-regulator operating point lands off.** With the guard's nA reference, the operating
  point of the whole regulator does not converge by Newton, gmin or source stepping: gmin
  stepping loads every node, which pulls the guard's reference far above its current, and the
  VIN-low comparison, made against reference units, reads "VIN low". ngspice then falls back
  to its transient operating point, which at 85 C, VIN 2.7 V leaves the guard holding and the
  regulator off (loop gain ~1e-7 in 10 of 40 loop crossings; the step bench, a transient from
  the off state, regulates at the same crossings). A comparison against a copy of the sensing
  PMOS biased at Vsg = vdig (no reference current in it) made the operating point converge
  (40 of 40 loop crossings), but stalled transients at the enable edges ("timestep too small",
  5 of 360 vout runs with 2 ns input edges, 17 with 10 ns), so it was taken back. Still open:
  listed under crossings in signoff/pending. Tries on the way to that comparison: a single
  0.3u/100u pull-up of okb was too strong; a 0.3u/400u kick slowed e so that vin_ok never fell
  at ff, 85 C, 3.6 V, vdig 1.08 V; a 0.3u/100u kick limiter did the same at ss, -40 C; a 9-unit
  diode gave 0.7 V of hysteresis, mostly delay.

## Benches

- **vout as a DC operating point.** With the enables held on, the operating point of the whole
  regulator (latches, beta multiplier, guard) converged only by ngspice's transient fallback in
  110 of 120 runs, and in 5 of them the fallback failed or left out at 0 V (the guard still
  holding). Fix: vout is a 10 us transient from the off state with the enables raised in the
  sequencer's order (about 70 s for 120 runs at one corner on 8 cores).
- **Convergence of the loop and psrr operating points.** Same cause; fix: `.options
  rshunt=1e10` in the decks that start from an operating point with the regulator on (about
  0.36 nA a node at most).
- **Two sequencer instances in one deck** (brownout): two d_cosim instances of one library
  crashed, then crossed their outputs (the Verilator glue keeps static state). Fix: two runs of
  one instance through alterparam and reset.
- **d_cosim timing** (brownout): with the default 1 ns output delay and a digital clock, d_cosim
  cut the analog step to each clock edge and runs stopped at ss_cold and ff_hot ("timestep too
  small"); 2 ns dac-bridge edges stopped 4 of 18 runs. Fix: 50 ns output delay with a 40 ns
  maximum step, and 10 ns bridge edges.
- In ngspice's `.control`, `>` and `<` inside `let` and `if` are read as redirections: the
  first run bench failed with "ambiguous output redirect". Fix: `gt` and `lt`.
- A `.control` expression cannot read a deck parameter (`iload`): the first iq bench failed.
  Fix: the load current is measured through a 0 V source in series with the load.
