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

- **Tail short of its budget in the regulator (R-3).** 14 tail units gave 17 uA at ss_cold in
  the regulator at 3 mA, under DR-3's 18 uA: the tail sits at Vds ~0.25 V while the nb diode
  sits at Vgs, so it copies less than the 0.69x unit current times 14. Fix: 16 units; the iq
  bench now measures the amplifier's whole VIN current (the tail's, in regulation) through a
  0 V ammeter in its VIN lead: 19.9 / 28.7 / 39.8 uA at ss_cold / tt / ff_hot (hand run
  `signoff sim ... iq`, schematic, 3 mA), and row `ea_tail_slow` holds it at ss_cold.
- **Line transient after a VIN dip (dip bench, schematic).** With VIN returning from 2.4 V to
  3.3 V in 1 us at 3 mA, out rises 60 to 85 mV (1.27 / 1.28 / 1.26 V at tt / ss_cold / ff_hot):
  the gate must follow VIN through Cc, and the amplifier supplies Cc dVIN/dt only from an error
  of Cc dVIN/dt / gm1, about dVIN/dt / (2 pi GBW) ~ 70 mV. Tried: a 1 pF cmim from the mirror's
  diode node d1 to vss (the mirror then injects a current that follows dVIN/dt): return
  overshoot 1.254 V at tt (2 pF: 1.239, 4 pF: 1.218), PSRR(100 kHz) 26.8-29.0 dB, PM 69-71 deg;
  but d1 then starts each wake-up at VIN and the gate falls uncontested until it discharges: the
  wake at 3 mA overshot to 1.27-1.30 V (1 pF; 1.43 V with 4 pF). Not taken; the row
  `dip_shallow_vout` stays pending with its figures.
- **Line transient on in-range VIN steps (linestep bench).** VIN 2.7 <-> 3.6 V in 1 us moved out
  by 50 to 76 mV (1.251-1.276 / 1.126-1.161 V over the corners, schematic), the same cause as
  above. Fix: a line feed-forward cell beside the amplifier (`ip/linefwd.sp`): a 3.6 pF cmim from
  VIN into the source of a common-gate NMOS (gate at ref, 4.4 to 9 uA from nb) whose drain is the
  pass gate, its DC returned by a replica branch through a PMOS mirror: out within 1.193 to
  1.222 V, PM and the wake-up unchanged, Iq +12.8 uA at tt, `dip_shallow_vout` met (hand runs,
  schematic, three corners). Slips on the way: the DC returned through the 5T's own mirror put
  out at +42 mV (ff_hot, 0.1 mA); a return copy at 2 V against the branch's 0.4 V copied 7 % more
  (out 7 to 12 mV low), hence a replica at the same Vds; the sinks on the amplifier's tail switch
  let its output device pull the gate 20 to 45 mV under the boost's level while it was off; a
  floating replica node lost the regulator's operating point in 2 of 360 vout runs (now tied to
  vss while disabled); 6u/2u sinks took out's sigma at ss_cold from 1.5 to 3.4 mV (12u/4u: 2.4).
- **Iq over 60 uA at the fast and hot crossings.** With the first feed-forward (XMSF W/L 3 and
  a whole replica branch returning its DC: 2 x 9 uA at ff_hot) the crossings' iq row read 65.5 uA
  at ff_hot_2v7 (the crossings configuration holds the 60 uA at every crossing; 47.8 uA at tt).
  Fix: XMSF W/L 2.5 (3.7 uA at ss_cold, still above the 3.2 uA a 0.9 V/us ramp draws), a half
  replica into a 1:2 PMOS mirror, and the guard's fast comparison on half an nb unit: 41.8 uA at
  tt, 57.2 uA at ff_hot_2v7, linestep and vout still met (hand runs, three corners).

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

- **Rz that could not be drawn (R-2).** `rsil w=0.5u l=40u b=27` was one bent device, but the
  kit's rsil PCell draws straight bars only, and the substrate terminal was global node 0 in a
  cell with no vss port. Fix: 16 bars of 0.5u x 70u in series (2240 squares as before), and
  `comp gate out vss`.
- **PSRR at 100 kHz short of the stretch row at ss_cold.** With Cc 4.1 pF it was 24.5 dB at
  ss_cold, 3 mA. Fix: Cc 3.5 pF (48u cmim): 25.8 / 27.5 / 28.5 dB at ss_cold / tt / ff_hot,
  PM 72-73 deg at 0.1 mA, undershoot 67-73 mV (hand runs, schematic).

## Sequencer (rtl/seq.sv)

- **Enable to regulation over the 1.5 us stretch row.** With A = 6 and B = 8 the amplifier
  waited 0.6 us after en_bias although the bias starts in 92-121 ns and the pre-charge takes
  about 200 ns: 1.60 / 1.76 / 1.48 us at tt / ss_cold / ff_hot. Fix: A = 3, B = 4: 1.11 / 1.24
  / 1.02 us (wake bench, schematic, with Cc 3.5 pF), the pre-charge still 0.48-0.70 V at en_amp.

- **The flow's power grid on a small core.** A 40 um square core stopped the kit's stock flow at
  the power grid (PDN-0185): the platform's TopMetal straps need more than 53.6 um of core width.
  Fix: a 60 um core in a 95 um die (flow/config.mk; 45 cells, about 25 % of the core).

- **A short guard trip unseen by the sequencer (R-10).** s1 and s2 only sampled en & vin_ok at
  the clock, so a vin_ok pulse between two edges left en_bias, en_amp and ready high; the seq_tb
  bench's trips case (3 to 15 ns vin_ok pulses) failed 134 checks on that RTL. Fix: vin_ok low
  clears every flop at once (clr_n = rst_n & vin_ok), released through the synchroniser: 0
  failures. Clearing only s1 and s2 would have let s2 fall between edges into the counter's and
  outputs' data inputs, which could then disagree for a cycle.
- **The checker expected the old clear timing.** With the fix, the unchanged checker failed 15
  checks on the two long VIN trips, expecting the outputs to clear on the synchronised edge.
  Fix: the reference treats any vin_ok low like rst_n (outputs 0 within 20 ns, restart two or
  three edges after the low ends).

## Model (model/ldo.va, rutile_wake/model_fit.py)

Hand runs of the model bench (`signoff sim ... model`, ea, bias and comp extracted) at the
three corners; the figure is model_match, |model - transistors| / transistors on undershoot.

- **The pair's limit not reached.** The first amplifier sweep (vd = +-0.3 V, then +-0.8 V)
  ended before the tail's limit at ss_cold and ff_hot, and the fit refused it. Fix: +-1.2 V.
- **A tanh fitted over the whole transfer.** The degenerated pair is linear up to its limit and
  then bends sharply; a least-squares tanh over the sweep missed the residual bound and bent the
  slope. Fix: gm1 is the slope at the centre, islew half the distance between the limits.
- **The bias's start read from the input current.** The start-up's kick doubles the current for
  100 ns, and the 63 % crossing gave tau_b = 4 ns. Fix: the amplifier's tail current, and tau_b
  from its last entry into 5 % of its final value (t_5% = 3 tau_b): 51 ns at tt.
- **7 % short at tt, 15 % at ff_hot.** The model dipped less than the transistors. Four causes,
  each found by comparing the two waveforms and then fixed: the transconductance's own pole
  (4.3 ns, from the amplifier's AC phase; +1.2 mV of undershoot at tt); the pass device fitted
  from 1 uA, whose current came out 1 to 2 % off over vsg 0.6 to 0.9 V (fitted from 50 uA to
  4 mA); at ff_hot the output 13 mV low before the step, because the amplifier's output line
  missed the knee where the mirror's output device leaves saturation with the gate near VIN
  (the knee term, vdm); and Rz and Cc read from the source's current, which also feeds the
  network's 0.12 pF to the substrate (Rz 15.1 instead of 16.0 kOhm at ff_hot; now read from the
  current that reaches out, and csub added). After them: 1.5 / 0.7 / 4.6 % at tt / ss_cold /
  ff_hot.
- **A knee written in the comment and not in the equation.** One edit of ldo.va put vdm in the
  parameters and the header but left the old line in the equation; the run showed no change at
  ff_hot, and the internal node (ndut#vd, 3 mV against the 15 mV the fit implied) showed why.
- **The knee's fit stopped in a local minimum (CI run of 2158726, tt).** With the line
  feed-forward on the gate the amplifier's output knee at tt is sharper (vdm about 0.2 V); the
  least-squares fit, started from one width (0.1 V), settled at a residual of 5.4 % against the
  3 % bound, and the model bench gave no value at tt (model_match, model_gate_split, and the
  pass_length fault, which then caught nothing). The same curve fits to 0.5 % from a start at
  0.2 V. Fix: the fit starts from four widths (0.05 to 0.4 V) and keeps the best; a known-answer
  test with that knee (tests/test_model_fit.py) fails on the old start.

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

- **Bias layout: n-well enclosure and pads (drawn cell).** The PMOS PCell's own n-well enclosed
  the ntap by 0.24 um where NW.e1 needs 0.62 um: the drawn well was enlarged, and the
  thick-gate-oxide layer with it. The via pads on the 0.3 um start-up PMOS strips were under
  M1.d's 0.09 um^2: lengthened to 0.21 x 0.45 um. Extracted, the start-up takes 187 / 215 /
  174 ns against 96 / 119 / 91 ns on the schematic (about 20 fF of wire on nc, pb, nr and nb),
  inside the 500 ns row (`signoff run signoff/bias.toml`).

## Compensation layout (drawn cell)

- **TopMetal1 notch.** The TopMetal1 strip to the MIM's top plate left a 1.55 um notch against
  the plate, where TM1.b needs 1.64 um: the strip was moved 1.78 um below the MIM.
- **Blank layout pictures.** The first PNGs of the drawn cells came out blank: the image was
  taken in monochrome with no layer colours loaded. Fixed in the script.

## Level shifter layout (drawn cell)

- **vdig tie left open.** xmpi's source wire ended at the edge of its n-well tie's Activ, but
  the ntap1 PCell draws its Metal1 0.03 um inside the Activ: the kit's DRC found an M1.b space
  and LVS a vdig port short of xmpi's source (an unmatched net at (6.9, 9.4) um). Fix: a Metal1
  rail over the whole tie, as on the VIN tie row (`signoff run signoff/ls.toml --only drc,lvs`).

## Guard layout (drawn cell)

- **hold lost on a fast VIN edge.** The first drawn guard failed hold_low_ok_a (hold must stay
  high while VIN rises in 1 us with vdig absent) at tt and ss_cold: about 32 fF of track on node
  a held it near half VIN against Ca's 20 fF skew. Fix: the a and okb tracks each run between two
  VIN tracks, the capacitors just under the channel beside their devices, the pull-ups that
  drive a and okb next to the logic that reads them, gate risers jogged away from their own
  drains, ab kept short: margin 0.182 at ss_cold (schematic 0.198; `signoff run
  signoff/guard.toml`). Still thin: in 30 mismatch samples at ss_cold the extracted cell fails
  the figure once (margin -0.04; the schematic passes 30 of 30, and removing either the wiring
  or the device junctions, which the schematic omits, restores that sample). With the hold
  NAND's pull-ups at 3u (below, "The regulator on its drawn macro"), the CI run at 16879b4
  prints it in all 90 mismatch samples of the guard rows: every one passes, the least margin
  0.190.
- **Substrate ties joined only through the substrate.** The sign-off flagged the tie rows under
  and over the NMOS band while they met only through the substrate. Fix: joined on metal.

## Macro layout (layout/ldo.py)

- **M1.b notch at the boost's boost pin.** The 0.5 um Metal1 stub to the pin was centred on the
  pin's pad instead of on its 0.3 um line, leaving a 0.02 um notch. Fix: a 0.3 um stub centred on
  the label.
- **linefwd's n-well apart from vin (LVS).** A via stack typed from a merged bounding box landed
  0.2 um below the vin tie-row stub, on an isolated pad: one cmim top plate and three PMOS on an
  unmatched net. Fix: the stack on the vin label's point.

## The regulator on its drawn macro

Found by the first whole `signoff run signoff/ldo.toml` and `signoff/crossings.toml` on the
extracted macro (2026-12-25), each cured and checked by `signoff sim` of the rows concerned.

- **vin_ok dipped on a line step.** 25 us after power-up, as the slow comparison's ok switched
  (VIN 2.7 to 3.6 V in 1 us), vin_ok dipped to 0.86 of vdig (row at least 0.9): its 0.5u output
  PMOS could not hold the pin's wire against its coupling to okx (3.5 fF) and g1 (2 fF). Fix:
  XDp2 2u, XDn2 1u: least vin_ok 0.945.
- **out rose before the trip on the deep dip.** At ff_hot out reached 1.238 V (row 1.236) while
  VIN fell through 2.0 to 1.82 V at 1.8 V/us, before the fast comparison tripped: the amplifier
  loses its headroom there while the line feed-forward pulls the gate down. Fix: the fast
  comparison's PMOS 5u instead of 10u, which trips about 60 mV higher (1.89 to 1.95 V at 1 V/ms):
  out peaks at 1.220 V.
- **hold late at VIN 1 V on a 1 us ramp (crossings ss_cold_3v6, ss_cold_3v6_vdighi,
  ss_cold_bcs).** The drawn guard's hold reached 0.8 VIN only after VIN passed 1 V (margin -0.13
  V): at ss, -40 C the NAND's 1u pull-ups barely conduct at 0.9 V, and the hold wire adds its
  load; the power bench also stopped there ("timestep too small" at vdig). Fix: XNp1, XNp2 3u:
  margin +0.19 V, and the power bench runs at those crossings.
- **Planted faults with nothing to catch.** pass_width and pass_length patched ip/pass.sp only;
  once the rows simulate the drawn macro, a schematic slip changes no figure. Fix: each patch
  makes the slip in the drawing too (layout/pass.py), with `build = "make layout"`.
- **A fault's build failed beside another's.** KLayout stopped in the kit's PCell library
  ("No such file or directory: /tmp/via_stack_code_pre.py"): the library preprocesses its
  modules into TMPDIR under fixed names, and two planted faults' `make layout` ran at once. Fix:
  each KLayout run in the Makefile gets a TMPDIR of its own under build/tmp.

## Layout scripts

- **Layout freed under the script.** When layout/core.py was split into a script a cell, the
  first shared helper made the Layout inside a function and returned only its top cell; Python
  freed the Layout and KLayout stopped with "Object has been destroyed already in
  Cell.layout". Fix: layout/kit.py's new_layout() returns the Layout, which each script holds.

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

- **Slow VIN-low detection, and a spurious trip after a VIN rise (dip bench, R-6's power
  order).** With VIN dipping from 3.3 V to 1.5 V for 5 us, the guard did not drop vin_ok during
  the dip at any corner: e, the sensing node, sits above VIN (held near vdig + Vth by the
  0.3u/100u sensing PMOS's own channel) and falls only through the 1-unit sink (nA) against
  tens of fF; the regulator stayed enabled in dropout with the gate at 0.28 V, and when VIN came
  back out rose to 1.34 / 1.36 / 1.56 V before the guard tripped. After a shallow dip to 2.4 V
  the guard tripped 1 us after VIN's return: the start-up's hold node n (37 fF to vss, charged
  by 0.7 nA) lagged the VIN edge, the start-up fired, and its kick through the mirror made the
  VIN-low sink pull e down. Tried: (1) a second 37 fF from n to VIN, so a 0.9 V edge lifts n by
  half: no spurious trip after the shallow dip, but the power bench then stopped at ss_cold
  ("timestep too small" at 443 us of the 1 ms VIN ramp with vdig absent); taken back.
  (2) Sinks of 2 and 6 units, a 5 fF e and a 7 fF okb skew capacitor: e still fell only from
  2.26 V to 1.31 V in the 5 us dip (the sensing PMOS's channel charge), no trip inside it.
  (3) The d1 capacitor above for the overshoot on VIN's return. Rows `dip_deep_vout`,
  `dip_shallow_vout` and `dip_shallow_recover` stay pending with their figures; a VIN-low
  detector with a faster falling path (µA only while VIN is low) is the next design step.
  Fix (the two-part guard, DESIGN.md "Supply supervision"): a fast VIN-low comparison biased
  from one nb unit while the regulator runs trips in about 30 ns at 1 V/us and latches the slow
  comparison off; the start-up's pull-up is 0.3u/100u against a 4-unit hold-down, so an in-range
  VIN rise no longer re-fires it (R-7). Deep dip: out at most 1.200 to 1.202 V; shallow dip: no
  trip, back within 2 % (dip bench, hand runs). The shallow dip's overshoot stays (line transient).
- **Release threshold spread (R-8).** Sigma 80 to 85 mV over 30 samples at tt: the reference's
  ratio devices were 0.3u/10u (its unit current spread 4.7 to 20 nA over the samples) and the
  sensing PMOS (0.3u/100u at 9 nA) sits in strong inversion, where its Vsg moves 0.19 V per
  e-fold of current. Fix: the ratio devices (pair, mirror, sinks) 0.6u/20u, same W/L: sigma
  45 mV; the sensing PMOS 0.6u/100u: sigma 35 mV, mean + 3 sigma 2.20 / 2.31 / 2.40 V at
  ss_cold / tt / ff_hot (guard bench, 30 samples each).
- **The vdig-absent state forced through the sensing node.** Pulling e low while vdig is absent
  (so the VIN comparison would not switch then) drew 544 nA: the sensing PMOS has Vsg = VIN with
  its gate on a missing vdig. Taken back; vin_ok is instead tied low by an NMOS on a.
- **Transients of the new guard stopping ("timestep too small" at vdig or h).** 1 to 10 of 30
  mismatch runs a corner stopped where the slow comparison switched. Causes found one by one,
  each cured, each checked on 90 runs (30 at each of tt, ss_cold, ff_hot): the okb set device
  driven by ef itself (now a buffered copy); vin_ok floating between two unpowered devices
  while vdig is absent (now tied low by a); the hysteresis sink switched off into triode, whose
  gate charge kicked h (now steered into VIN, so it stays saturated; 100 fF on h); e2 and ok
  with junction capacitance only (10 fF each); the hysteresis switch on okb, whose loop gain at
  VIN ~1.8 V and 85 C was under 1, so okb dwelt at mid-rail for tens of us (now on okx, a full
  logic level two inverters later: the loop snaps); the bench's 100 Ohm and 1 pF of vdig rail
  (0.1 ns) in a millisecond run (now a source with a 1 us edge); the default charge tolerance,
  10 fC, above the charges that nA nodes move (now 1e-16 C in the decks that hold the guard).
  Last state: 0 of 90 stopped.
- **Fast comparison sized for more dropout margin.** Tried 5u/1u in place of 10u/1u: the trip
  rose by 45 mV (1.93 V at ss_cold) and the gap to the slow release fell to 0.17 V there; the
  trip at 10u/1u already comes with out within 1.2 mV of its level. Back to 10u/1u (0.22 V gap).
- **vinlow bench: out's collapse read as the level before the trip.** hold switches the
  regulator off a few ns ahead of vin_ok (two inverters on vdig), and the lowest out up to the
  trip read 1.150 V at ss_cold. Fix: the lowest out until 1 us (1 mV of VIN) before the trip,
  1.199 V. At 1 V/us out dips by the line transient before the trip, so that figure is printed
  and not held.
- **vinlow bench stopping at the trip.** At the trip the whole regulator turns off within ns
  out of 1 us steps; the ss_cold run stopped there ("timestep too small" at vref). Fix: trtol 1
  (default 7) in that deck: the three corners ran, about 1.6 times slower.
- **Release late on a 1 V/us VIN return.** After a trip and a fast VIN return the slow comparison
  releases 1 to 2 us after VIN passes its threshold (vin_ok rises near 3.3 V in the vinlow
  bench's fast run): e's 20 fF skew capacitor, there so that vin_ok cannot rise on a fast VIN
  edge before the reference runs, charges through the sensing PMOS's tens of nA. Kept: a late
  release only delays the restart; the release threshold is a slow-ramp figure.
- **vin_ok rose, fell and stayed low for up to 20 us after a fast VIN power-up (poweron bench).**
  vdig present, en low, VIN from 0 in 2 us: at tt the guard released vin_ok at 2.4 us while its
  nA reference had not started (h 0.02 V against 0.56 V settled; the sinks carried nothing, so
  e rose with Mc). The start-up fired only near the ramp's end (Cn, 37 fF, let n follow VIN to
  2/3 through Mpu's 75 fF gate, and the inversion charge of Mpu's 100 um channel pulls xs below
  vss while VIN rises fast), and Ms, a pull-down on pb, drove the mirror far past its level: h
  reached 1.2 to 1.9 V over the corners. The sinks pulled e down, ok fell, Mk2's three units
  came in, and vin_ok stayed low until h had decayed to about 0.7 V. On the extracted macro
  (`signoff sim signoff/ldo.toml poweron`, old guard) en to out within 2 % took 9.65 us at tt
  (en 4 us after VIN passed 2.7 V) and 17.7 us at ss_cold (6 us after); on a 100 us ramp vin_ok
  was low from 70.5 to 88.9 us at tt and released only at VIN 2.99 V at ff_hot. The
  reference's nodes relax with a time constant of tens of us (a hand run of the guard alone at
  tt from h 0.60 V, 40 mV above its level: 0.566 V after 60 us), so the release cannot wait
  for it to settle, and a start-up that overshoots leaves it high for that long. Attempts, each
  a hand run of the guard alone (schematic, VIN from 0 in 2 us, tt / ss_cold / ff_hot and four
  crossings): (1) Cn 216 fF, so that the start-up acts from VIN of about 1.2 V on slower
  ramps, and xs clamped by a diode so that Ms follows Mpu's current: h still peaked at 0.75 /
  0.81 / 0.65 V; (2) with Md 2u to 8u over 2u in place of four 0.3u/10u units: within 20 mV of
  that, since the overshoot is pb's (driven past its level while h charges, and back only at
  nA); (3) a 100 to 300 fF capacitor on g: h still 0.75 V at tt; (4) a follower from VIN into
  h, with Md regulating h: h at its level within 3 mV, but the loop stalled (x rose with M4's
  source while g stayed at 0) and the start-up never ended; (5) the follower's current drawn
  from pb, and a second follower into g, with xs clamped at two Vgs (kept): h within +15 to
  +75 mV of its settled level at every corner and crossing, no overshoot beyond; (6) the
  release held by an NMOS on e while xs is high: on a 100 us ramp the start-up stays active
  until VIN stops rising, so vin_ok waited for that; (7) an NMOS on h in series under Mno: okb
  then crossed mid-rail in 80 to 130 ns instead of 7 to 13 (the guard alone, 100 us ramp) and
  vin_ok chattered three times at the release on the extracted macro (tt, 100 us ramp); (8)
  Mc's supply through Mqp, a wide PMOS copy on pb (kept): clean on the schematic, but on the
  macro e's track ran beside pb's (10.4 fF; pb rises with VIN while the reference is off) and
  lifted e to 0.2 VIN before the reference ran, and Mno released vin_ok at VIN 2.5 V at ff_hot
  with h at 0.12 V; (9) a diode under Mno, so that e must reach two Vgs: the low okb then sat a
  Vgs above vss and the ok inverter drew 35 nA at ff_hot (guard_current 69 nA against 50); (10)
  the same with an NMOS on ok shorting the diode: the power bench stopped at tt (VIN 1.32 V,
  vdig absent, before its charge tolerance was tightened; below) and the guard bench's runs
  took ten times the steps in 5 of 90 mismatch samples, vin_ok oscillating near VIN 1.7 V on
  the falling ramp (extracted guard); both taken back;
  (11) pb's track between two VIN tracks, away from e's, and e's capacitor 54 fF instead of
  20 fF (kept): e reaches 0.1 VIN before the reference runs (0.37 V at ff_hot), and the release
  comes with h at its level; (12) Mqp W/L 3 passed only 25 nA at ss_cold, where the mirror's
  Vsg is least, and e took 3 us to rise after the reference ran (vin_ok at 5.6 us on the 2 us
  ramp); W/L 10 (kept): 5.0 us. Fix: (5), (8), (11) and (12), with Md 4u/2u and Mn four
  fingers so that n reaches VIN within about 120 us of power-up (DESIGN.md, "Supply
  supervision"). The vout bench raised its enables at 2.5 us, before the release at ss_cold,
  VIN 2.7 V (4.8 us after VIN began to rise): hold dropped with all three enables high, out
  came up without the boost and read 1.144 V at 0.1 mA in one of three samples over its 6 to
  7 us window; it now raises them at 6.0 us and reads out over 9.5 to 10.5 us. With Mc's
  supply from the mirror, the slow comparison switches as the reference starts even with vdig
  absent (near VIN 1.3 V on the power bench's 1 ms ramp), and that run stopped there at the
  crossings ff_hot_2v7 and ff_hot_2v7_vdiglo ("timestep too small" at vdig, 381 us); the power
  bench now takes chgtol 1e-16 C, as the guard, brownout and vinlow benches do: 11 of 11
  crossings and 3 of 3 corners ran (`signoff sim ... power`). Figures of the fix: README.md
  (the poweron rows).
- **vdig lost while on: out still on 20 us later at ss_cold_bcs (the first whole CI run with
  the new start-up, at 7a34976).** The crossings' brownout bench removes vdig 20 us after
  power-up; hold then rises only once Mpa, the reference's copy, has charged a (about 55 fF on
  the macro) to the ab inverter's threshold: 24.5 us at ss_cold_bcs (out 1.198 V at the row's
  20 us). The old start-up had left the reference at two or three times its current 20 us
  after power-up, so a rose within 1 us then; the guard alone (schematic) took 5 to 6 us at
  every corner, old and new alike, with vdig lost 500 us after power-up. Fix: Mpa's fingers
  0.3u/5u (was 0.3u/10u): out below 0.6 V 2.7 to 4.6 us after vdig's loss over the 11
  crossings (`signoff sim signoff/crossings.toml brownout`); the guard's static current at
  ff_hot 42.7 nA (was 34.3; 50 allowed). Mpa's stack, now of its own, moved the guard's logic
  row, and on a 1 us VIN ramp with vdig absent hold then rose only at VIN 1.05 V at
  ss_cold_3v6 and ss_cold_bcs (row guard_vin_first_fast: hold at 0.8 VIN from VIN 1 V): ab
  stayed up against its coupling to hold while a followed VIN. Fix: XIn2, the NMOS of ab, 1u
  (was 0.3u): margin 0.197 V at both (`signoff sim signoff/crossings.toml guard`).
- **dip bench stopped at tt in the same CI run** ("timestep too small" at 3.65 us, as the guard
  released vin_ok and the sequencer started): the bench had the default charge and
  truncation tolerances, where the brownout bench, whose power-up it repeats, has chgtol
  1e-16 C and trtol 1. Fix: the same options: the three corners ran.

## Benches

- **vout as a DC operating point.** With the enables held on, the operating point of the whole
  regulator (latches, beta multiplier, guard) converged only by ngspice's transient fallback in
  110 of 120 runs, and in 5 of them the fallback failed or left out at 0 V (the guard still
  holding). Fix: vout is a 10 us transient from the off state with the enables raised in the
  sequencer's order (about 70 s for 120 runs at one corner on 8 cores).
- **Convergence of the loop and psrr operating points.** Same cause; first fix: `.options
  rshunt=1e12` in the decks that start from an operating point with the regulator on. It was not
  enough (R-1): ngspice's transient fallback, with the supplies at full value from t = 0,
  settled at ff, 85 C, VIN 2.7 V with the guard holding and the regulator off, and the loop
  and psrr benches measured a dead regulator. Fix: `optran 0 0 0 10n 20u 1u` before `op`
  (supplies ramped over 1 us, as at power-up), and each deck quits, with no figure, unless out
  is within 3 % of 1.2 V and the pass gate at least 0.3 V below VIN.
- **vout runs stopping once the core was extracted.** With ea, bias and comp extracted, 1 to 3
  of the 360 vout runs (30 mismatch samples, 4 conditions, 3 corners) stopped at an enable edge
  ("timestep too small" at vref), at a different sample each time the bench changed: a 10 ns
  maximum step and a 1 pF reference capacitor moved the failures, and 20 ns logic edges made
  it 39 of 360 (.ci/run on a clean clone at 2184f6e). Fix: `.options gmin=1e-11` in the vout deck
  (36 pA a junction at most): all 360 measured (`signoff sim signoff/ldo.toml vout --samples
  30`), the two failing samples tried by hand gave the same out within 0.7 mV.
- **Guard bench mismatch runs stopping.** 2 of 90 guard runs with mismatch stopped in the 1 ms
  VIN ramp at ss_cold ("timestep too small" at vdig) with a 2 us maximum step: 1 us cured them.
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
- **Two bias start-up decks, two loads.** benches/bias.sp loaded nb with a 14-unit tail lumped
  with the boost's mirrors at 1 V, while bias_start.sp had the 16-unit tail of ip/ea.sp, so the
  regulator's rows and the drawn cell's row measured different loads. Fix: one deck, bias.sp,
  with the tail and the boost's two mirrors as in the cells, for both configurations: 188.9 /
  216.4 / 175.3 ns at tt / ss_cold / ff_hot (signoff run signoff/bias.toml).
- **The wake bench's replica threshold unmeasured.** A first `meas ... find v(vin,rg)` failed in
  every run: ngspice's meas takes no two-node voltage. Fix: `let vsg_rep = v(vin) - v(rg)`.
- **iq and vout stopped at a logic edge (crossings).** "timestep too small" as a kit buffer, its
  shifter and the cell they enable switched (iq at sf_cold 3 mA, fs_cold 0.1 mA and
  ff_hot_2v7_vdiglo 3 mA; vout at sf_cold, 0.1 mA, 3.6 V): with 20 ns (iq) or 2 ns (vout) edges
  the switching fell inside one step of about 1 ns whose Newton iteration failed, and no shorter
  step recovered; with the edges shifted, iq stopped in 4 of 20 runs and vout in 8 of 10. Fix:
  0.2 ns edges, a logic cell's own: none of 352 iq and 440 vout runs stopped. step took the same
  fix after it stopped at fs_cold.
- **First operating point missed at -40 C (iq, ioff, vout).** Newton, gmin and source stepping
  missed the all-off point and ngspice's fallback (supplies at full value from t = 0) ran into
  NaN or left the regulator dead (vout 9 nV, 2 of 360 at tt). gmin stepping trips on the kit
  resistors' thermal nodes (rppd and rsil, self-heating off): 1 TOhm on those 25 nodes alone let
  ioff converge at fs_cold. Fix: rshunt 1 TOhm in iq and ioff (+1.8 nA on ioff) and `optran 1 1 1
  10n 20u 1u` in iq, ioff and vout: vout measured 360 of 360.
- **power stopped on the guard's own events (ss_cold_bcs, sf_cold).** The guard's hysteresis
  loop snapping or its reference starting in the 1 ms ramp began inside one long step; 8 of 20
  runs stopped at sf_cold with the two-part guard. Fix: maximum step 0.2 us (was 1 us) and
  trtol 1: 0 of 20 at each, 0 of 66 over the crossings, at about 2.5 times the run time.
- **brownout stopped at a crossing (ss_cold_3v6).** "timestep too small" at 1.95 us as a
  sequencer output rose through its kit buffer. 0.2 ns bridge edges cured that crossing but
  stopped tt and ff_hot; chgtol 1e-16 and trtol 1 (as in the vinlow bench), with the 10 ns
  edges, ran the three corners and three crossings.
- **guard stopped on one mismatch sample (CI run of 2158726, tt sample 22).** "timestep too
  small" at h at 3.03 ms, VIN 1.93 V on the falling ramp, as the slow comparison switched. Fix:
  trtol 1 (as in vinlow and brownout): the sample ran (release 2.191 V; a 0.2 us maximum step
  also ran it), and 90 of 90 samples at the three corners.
- **The datasheet's lower-right wake title clipped.** Too long for a half-width subplot at 8 pt.
  Fix: a shorter title, and a test that keeps every title inside the figure.

## Margins (the drawn regulator's review, R-12 to R-14)

- **Systematic offset at light load, +16.9 mV at ff_hot, 0.1 mA (ea_offset, schematic), and out
  at 1.326 to 1.338 V before the trip (vinlow, ff_hot, 3 mA).** Cause: ea's 2u/4u mirror loads
  needed 1.31 to 1.48 V of Vsg, more than the pass device's 0.56 to 0.81 V at light load, so the
  output-side load left saturation; the same Vsg held d1 low enough that the fb-side input
  device went into triode near VIN 2.0 V. Fix: loads 8u/4u a unit (four units a side, two 4u
  fingers each), Vsg about 1.03 V: offset +2.9 / +1.7 / +1.2 mV at 0.1 mA and -0.7 / -1.0 /
  -1.4 mV at 3 mA (ff_hot / tt / ss_cold, `signoff run signoff/ea.toml`, extracted); the top of
  the band before the trip 1.199 V at every corner (`signoff sim signoff/ldo.toml vinlow`). A
  first cut at 12u/6u gave the same offset within 0.2 mV for more area and was dropped. The
  8u/4u loads then let the wake-up overshoot at one crossing and became 8u/2u (below).
- **PSRR at 1 kHz, ff_hot, 0.1 mA, VIN 3.6 V: 55.1 dB against the 56 dB design target** (49.4
  dB before; the row is 45 dB). Attempts, each a hand run of the psrr bench on the schematic at
  that point: (1) wider loads at L = 4u: 6 / 8 / 12 / 16u a unit gave up to 56.2 dB at 16u, at
  the cost of phase margin (63.7 against 66.0 deg) and a cell about 90 um wide; (2) longer loads
  at the same W/L (12u/6u, 16u/8u, 8u/6u): 54.7 to 55.1 dB; (3) a longer input pair (l = 3u,
  or 20u/4u): 54.6 and 55.1 dB; (4) as an attribution test only, the line feed-forward
  disconnected from the gate: 56.9 dB, so that cell costs about 1.9 dB. Above the loop's
  dominant pole (about 0.6 kHz at light load) PSRR at 1 kHz follows the loop's bandwidth, not
  the amplifier's gain. Left at 8u/4u then; with the class-AB feed-forward beside it the same
  point read 56.6 dB (a merged branch, `signoff sim signoff/ldo.toml psrr --corner ff_hot`),
  and with the 8u/2u loads that followed (below) 58.0 dB in the CI run at da0b4e0: the target
  is met.
- **VIN first with vdig absent, out 57.8 mV at ss_cold_bcs against the 60 mV row** (the design
  note had blamed eb's 8.9 fF to the guard's xs, by reading). Isolated by a probed copy of the
  power bench's 1 us half at ss_cold_bcs: below VIN of about 1 V, hold sits at 0.17 VIN and the
  bias shifter's latch is undecided, so eb, the pass gate pull-up's gate, is not driven; about
  19 fF to VIN (11.9 fF the pull-up's own gate over its n-well, 3.3 fF of wire) lift it to 0.26
  to 0.29 VIN while Cc holds the pass gate near out, and the pass device conducts: out 57.6 mV
  at 0.37 us, as hold snaps high. eb tied to vss: 10.7 mV; the eb-xs coupling removed: 57.6 mV
  (no effect); the pull-up 40u wide: 59.4 mV (worse). Fix: a 150 fF cmim from en to vss in the
  bias cell (eb is its en), drawn inside its outline: 11.8 to 19.5 mV at every crossing and
  corner (`signoff sim signoff/crossings.toml power --corner X`, and signoff/ldo.toml at tt,
  ss_cold, ff_hot); en_bias to eb at half VIN 2.7 to 6.4 ns at ss_cold.
- **The boost's pre-charge margin over mismatch (DR-1), thin but not failing.** 30 samples of
  the wake at 0.1 mA, ss_cold (a copy of signoff/ldo.toml with the wake rows at 30 samples,
  `signoff sim ... wake --corner ss_cold --samples 30 --at rload=12000`): least margin 4.1 mV,
  mean 12.9 mV, sigma 4.4 mV (mean - 3 sigma -0.3 mV), highest out 1.2063 V; ff_hot: least
  64.7 mV, highest out 1.2243 V. No sample overshot, so the boost is unchanged; the margin is
  about 3 sigma at ss_cold.
- **Iq at most 50 uA at every crossing (design target): not met, 57.2 uA at ff_hot_2v7** (58.1 at
  ff_hot; the 60 uA row is met). Where it goes at ff_hot, 0.1 mA (a copy of the iq bench with an
  ammeter in each block's VIN lead): amplifier 40.0, line feed-forward 11.0, bias 5.5, guard
  1.7 uA. All follow nb, whose unit current spreads 1.94 times from ss_cold to ff_hot (1.46 from
  temperature, 1.36 from rppd's sheet, almost none from the MOS corner); keeping the tail's
  18 uA at ss_cold under 50 uA needs 1.85 at most. Attempts on the bias cell alone: (1) rhigh in
  place of rppd: 5.03; (2) the core 4 or 16 times wider, towards weak inversion: 1.96 / 2.14;
  (3) a resistor across the core's diode (1.5 / 3 / 6 MOhm): 1.95 with the current halved,
  11.7, 2.40; (4) a second, Vgs/R branch summed into nb: 1.68 / 1.53 with 4600 / 2300 squares of
  rppd (about 46 uA at ff_hot with the ss_cold tail kept), 1.96 with rhigh. Only (4) on rppd
  works, and it needs 1 to 2 MOhm of rppd, several times the bias cell's area, its own start-up
  and a new floorplan: left for the modes' bias (architecture section 9), recorded here.
- **The line feed-forward cut off on fast VIN edges (R-12).** With 100 ns edges (tt, 3 mA) out
  went to 1.122 to 1.428 V: Cf dVIN/dt exceeded XMSF's fixed sink (3.7 / 5.3 / 7.5 uA at
  ss_cold / tt / ff_hot), XMF cut off, nf rode up with VIN and, after the edge, the DC return
  pushed into the gate while XMSF pulled nf back. Cause: a class-A sink carries at most its
  bias. Fix: class AB, XMSF a diode on nf whose half copy returns its current into the gate, so
  the gate gets what Cf feeds in at any slope (DESIGN.md, "Line transients"): 1.148 to 1.296 V on
  the schematic at 100 ns, tt, 3 mA (hand run), and on the macro 1.123 to 1.270 V over the
  corners at 100 ns, back within 2 % 2 us after each edge (`signoff sim signoff/ldo.toml
  linestep --corner X`).
- **The macro's nb split in two after linefwd's redraw** (LVS, and a V2.c1 error at the macro's
  nb tap). Once XMSF no longer took nb, linefwd's nb track ended at its last tap, short of
  x = 24.8 where the macro taps it. Fix: the track runs to 24.8 (`signoff run
  signoff/macro.toml --only drc,lvs`).
- **Wake overshoot to 1.2357 V at ss_cold, 0.1 mA, with the class-AB cell on the macro** (1.203 V
  on the schematic). XMF's gate rose only at I_r, so nf charged about 3 pC from the gate after
  the boost let go. Fix: a 4u/1u MOS capacitor from en to XMF's gate (XMKG), 1.2030 V (hand runs
  of the wake deck; 2u/2u to 5u/4u behave alike).
- **The feed-forward's bias sized against Iq and the 300 ns target.** XMSB at 1.5u/2u drew 0.6 uA
  more than the class-A cell at ff_hot (schematic iq 58.71 against 58.13 uA); at 1u/2u the
  300 ns run at ss_cold, 0.1 mA left the band (1.174 to 1.238 V, schematic hand run). 1.25u/2u
  kept: Iq 55.55 uA at ff_hot_2v7 (57.2 before), the 300 ns run in the band by 0.45 mV at
  ss_cold, 0.1 mA.
- **Wake overshoot at the ss_cold_bcs crossing with the 8u/4u loads: 1.268 V at 0.1 mA** (CI run
  at 469b5bf, row wake_light_overshoot, 1.236 V; 1.257 V on the schematic). Attributed by runs of
  the wake bench on the schematic at that crossing: ea's 8u/4u loads alone 1.231 V, the class-AB
  feed-forward alone 1.207 V, the bias's en capacitor alone 1.207 V, all three 1.257 V. Probed
  (a copy of the wake deck printing d1, the gate and out): while out is below ref the diode side
  carries nothing and d1 sits at VIN; when out first reaches ref, d1 must fall about 1.2 V
  before the mirror pulls the gate up, and four times the first gate area on d1 made that late,
  so out ran on to 1.251 V within 0.25 us of the amplifier's enable. Fix: 8u/2u units (W/L 4,
  eight times the first's 0.5; twice the first units' gate area, half the 8u/4u's): 1.204 V on
  the schematic
  (6u/3u 1.206 V, 8u/3u 1.220 V, 4u/2u 1.205 V) and 1.218 V on the extracted macro at
  ss_cold_bcs, at most 1.203 V at the other crossings and corners (`signoff sim ... wake`);
  offset +2.3 / +1.3 / +0.8 mV at 0.1 mA (ff_hot / tt / ss_cold), ea back to 39.15 um wide.
- **seq_bench failed 6 checks in the same CI run, and so the planted fault seq_ready_early could
  catch nothing.** The model's vin_ok had been brought to the two-part guard (fast trip at
  1.92 V while the bias runs, slow part 2.0 V): the bench's VIN dips to 2.0 V, made for the
  model's former 2.4 V threshold, no longer tripped it (32 cases instead of 38). Fix: the dips
  go to 1.3 V, and the two with the bias off last 30 ns, over the slow part's 20 ns response:
  38 cases, 6315 checks, 0 failures (`signoff sim signoff/ldo.toml seq_tb --corner tt`).
- **vout's 3 sigma spanned 1.03 to 1.35 V at tt, VIN 2.7 V in the same CI run.** Sample 18's
  first operating point, with VIN at its full value from t = 0, held the guard's slow latch
  tripped (vin_ok 0, hold at VIN, 157 nA from VIN), and out read 0.90 V at 3 mA: the operating
  point, not the circuit, chose the guard's state (the bench's notes had met the same sample
  before). Fix: VIN rises from 0 (0.5 to 1.5 us) before the enables, so the guard releases as
  at power-up: 360 of 360 runs, mean +- 3 sigma 1.1923 to 1.2080 V.
- **CI took 38.8 minutes with the configurations side by side** (CI run at 469b5bf; 31.6 and
  35.0 minutes serially before). The run folders' times show why: the two heavy configurations
  are bound by their simulations' total (the runs' times summed, halved for two runs a core:
  about 240 core-minutes, 30 minutes on 8 cores), and the sign-off starts a configuration's
  runs in the order of its rows, so the six linestep runs (two 1 ms transients each) started
  at 27.5 minutes, after the locked rows' 360 vout runs and the mismatch samples, and ran alone
  to 37.1 minutes. Fix: the two 1 ms runs become their own bench, a run for each load and
  direction (rows linestep_slow_*), the line-step rows lead ldo.toml's own rows and the power
  and brownout rows lead crossings.toml's, and vout's runs end at 7 us (its mean over 6 to 7
  us is within 7 uV of 8 to 10 us); the figure after is in README.md.

## Re-enable with out still charged

- **out reached 1.54 V on a re-enable at 0.1 mA after 0.5 us off (ss_cold; 1.31 V after 2 us
  off, 1.237 V at tt after 0.5 us; reenable bench, extracted macro, `signoff sim`).** The wake
  had been designed and checked only from a discharged out. Cause: the line feed-forward was on
  the amplifier's enable, and at its start it charges its 3.6 pF (nf from vss to about 0.7 V)
  from the gate through XMF. That charge came at the boost's release: the gate fell from 1.69 to
  1.34 V within 10 ns (Vsg 1.36 V against 0.81 V in regulation), faster than Rz lets Cc pull it
  back, and out, already at 0.87 V, ran to 1.54 V in about 40 ns; with 0.1 mA to discharge
  100 pF it then dipped to 1.08 V. From 0 V the same charge only hastened the wake, so the wake
  rows held. Fix: linefwd takes the bias's enable (ip/ldo.sp, and its two enable wires in
  layout/ldo.py now join eb and ebb), so that nf charges while the boost still holds the gate:
  1.2017 / 1.2014 V at ss_cold after 0.5 / 2 us off, 1.2024 V at tt, 1.2045 V at ff_hot (the
  same benches). The wake at 3 mA is slower by the same token (1.23 us at ss_cold, 1.08 us
  before), inside the 1.5 us stretch row. Figures of the CI run: README.md.
