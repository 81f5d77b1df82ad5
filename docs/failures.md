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

## Benches

- In ngspice's `.control`, `>` and `<` inside `let` and `if` are read as redirections: the
  first run bench failed with "ambiguous output redirect". Fix: `gt` and `lt`.
- A `.control` expression cannot read a deck parameter (`iload`): the first iq bench failed.
  Fix: the load current is measured through a 0 V source in series with the load.
