# rutile-wake: design note

rutile-wake is a capless 1.2 V LDO for a duty-cycled sensor domain on IHP SG13G2 (VIN 2.7 to
3.6 V, -40 to 85 C, load 100 pF and 0.1 to 3 mA). Its loop is the classic two-stage Miller OTA,
carried to this kit from a 1.2 V design with 1 um devices, a 1 pF load and a 300 fF Cc (the
walk-through "Miller CMOS Operational Transconductance Amplifier", sections 1 and 2). This note
says what changed from that original and why, and repeats its two checks on this kit. Figures
here name the run that made them and say whether it was on the schematic (the leaf cells in
`ip/`, with estimated wire loads) or on the drawn core extracted (ea, bias and comp from
`layout/core.py`).

## The loop

```
 ref --|M2         M1|-- fb (= out)       stage 1: ip/ea.sp, NMOS-input 5T
        \__Rs   Rs__/                       gm1 = 1/(Rs + 1/gm) with Rs = rppd 10 kOhm
            tail (16 x nb)
 gate = M2's drain, PMOS mirror load        stage 2: ip/pass.sp, 200u/0.45u hv PMOS
 gate --Rz (16 rsil bars, ~15.7 kOhm)-- Cc (cmim 3.5 pF) -- out      ip/comp.sp
 out: 100 pF and 0.1 to 3 mA (bench)
```

## What changed from the original, and why

**hv devices everywhere.** VIN reaches 3.6 V, above the 1.2 to 1.5 V rating of sg13_lv, so every
analog device is sg13_hv (L >= 0.45 um NMOS, 0.40 um PMOS, Vth about 0.6 to 0.7 V at tt). The
original's 1 um devices at 1.2 V become 2 um input devices (40u/2u) and 4 um mirror devices
(8u/4u): the NMOS side sets the first stage's output resistance, and L = 1 um gave only 41 dB of
stage gain (docs/failures.md).

**One bias network for two bias voltages.** The original needed two bias voltages (800 mV for
the tail, 900 mV for the second stage's load) and could not make one serve both. Here the second
stage is the pass device, whose load is the regulator's load, so it needs no bias at all; the one
bias left is the tail's, and the wake-up boost's two currents. All three are NMOS mirrors (l = 2u,
w = n x 2u) of one unit diode, nb, fed by a beta multiplier (`ip/bias.sp`, rppd resistor, 2 uA a
unit at tt). One network and one mirror rule also mean that nothing pulls the pass gate before
the bias runs (DR-1).

**Source degeneration.** gm1 is set by rppd resistors in the input pair's sources,
gm1 ~ 1/(Rs + 1/gm), so GBW = gm1/(2 pi Cc) follows R and C and not the tail current. The tail can
then be sized for slewing at ss_cold without raising the GBW (DR-3: 16 units, measured in the
regulator by the iq bench at its own Vds: 19.9 / 28.7 / 39.8 uA at ss_cold / tt / ff_hot, 3 mA,
schematic; 14 units gave 17 uA at ss_cold, R-3). The pair (10u/2u), the degeneration
resistors (rppd 2u x 19u) and the PMOS loads (2u/4u) are four equal units a side, so that the
drawn cell places them in two rows crossed around one centre (R-4).

**The second stage is the pass device.** 200u/0.45u in 20 fingers: at least 5 mA at ss_cold with
the gate at the amplifier's lowest level, 9 mS at 3 mA for the stage-2 gain that PSRR needs, and
a gate capacitance of about 0.3 pF, well under Cc/3. The load is 100 pF and 0.1 to 3 mA instead
of 1 pF, so the output pole gm_pass/(2 pi CL) moves with the load and is lowest at 0.1 mA, where
the pass device is in moderate inversion (about 1.6 mS).

**Rz and where its zero goes.** The plain Miller stage has a right-half-plane zero at
gm_pass/(2 pi Cc). An rsil resistor Rz in series with Cc moves it to
s = 1/(Cc (1/gm_pass - Rz)), into the left half plane once Rz > 1/gm_pass, at about
1/(2 pi Rz Cc) once Rz >> 1/gm_pass. It is placed near the
light-load output pole: Rz ~ (1 + CL/Cc)/gm_pass(0.1 mA), 15.7 kOhm as 16 straight rsil bars
in series (the kit's rsil PCell has no bends, R-2), with Cc = 3.5 pF, so at 0.1 mA (the
stability corner, DR-4) the zero (3.0 to 3.3 MHz over the corners, `signoff run
signoff/comp.toml`, extracted) sits near the output pole. Cc went from 4.1 pF to 3.5 pF for
PSRR at 100 kHz (24.5 dB at ss_cold before, 25.8 dB after, hand runs, schematic). The pole that Rz makes with the
gate capacitance, 1/(2 pi Rz Cgate) ~ 25 MHz, stays far above the GBW. The cmim's bottom plate,
with the larger substrate capacitance, goes to out, which the 100 pF makes a quiet node.

**The wake-up boost.** From its enable the regulator must be in regulation within 3 us. The slow
part is the gate: it starts at VIN (pass off) and must come down by a Vsg through Cc before the
pass device conducts. While boost = 1, `ip/boost.sp` pulls the gate down with 25 units (50 uA at
tt) through a PMOS clamp whose gate sits two diode drops below VIN: a 1/10 replica of the pass
device, then a copy of the clamp, both at one unit. The clamp stops pulling as the gate nears the
replica's level, where a matched replica diode on the gate sources what the clamp sinks: the gate
settles at Vpre, with the pass device near 10 units (20 uA), the edge of conduction, so out cannot
rise while the amplifier is not in control. Both currents are mirrored from nb: before the bias
runs, nothing pulls. boost = 0: every branch is switched off.

**The sequence.** A SystemVerilog sequencer (`rtl/seq.sv`, 10 MHz) takes en & vin_ok through a
two-flop synchroniser and raises en_bias and boost at cycle 0, en_amp at cycle 3 and releases the
boost at cycle 4; ready follows at cycle 24. A = 3 is the first cycle by which the bias has
started (92 to 121 ns, schematic) and the boost has pre-charged the gate at every corner; with
the first choice, A = 6 and B = 8, enable to regulation took 1.48 to 1.76 us, against the
1.5 us stretch row. A fall at any cycle turns everything off on one edge.
Each output reaches the VIN domain through a kit buffer (sg13g2_buf_1) and a level shifter
(`ip/ls.sp`), and a guard cell (`ip/guard.sp`) holds the shifters off while vdig is absent or VIN
is low (DR-5, DR-6). In ngspice the sequencer runs through d_cosim with Verilator.

## The original's two checks, on this kit

Both are made by `make design-checks` (tools/design_checks.py), which writes
[docs/design_checks.md](docs/design_checks.md); the figures below are from its run of
2026-12-25 with Cc 3.5 pF, schematic, at tt (mos_tt, 27 C, VIN 3.3 V, res_typ, cap_typ), 100 pF load.

**GBW against gm1/(2 pi Cc).** In the original, GBW = gm1/(2 pi (CL + Cn)) held within a few
percent for its one-stage OTA (92.3 MHz predicted, 91.7 simulated), and the Miller OTA's GBW was
2.73 MHz with Cc = 300 fF. Here gm1 is measured on the amplifier alone at its operating point,
55 uS (degenerated: 1/(Rs + 1/gm) with Rs ~10 kOhm; the 1/gm part is larger than first assumed,
so gm1 is below the 80 uS of the first estimate), and Cc is 3.46 pF: gm1/(2 pi Cc) = 2.53 MHz.
The loop's unity-gain frequency is 1.97, 2.80 and 2.45 MHz at 0.1, 1 and 3 mA: 0.78 to 1.11 of
the prediction. It departs from it where the output pole (0.1 mA) or the Rz zero (1 and 3 mA)
sits near the crossing, which the one-stage check of the original did not have.

**Phase margin at three Cc.** The original moved Cc from 100 fF to 600 fF and saw the phase move
a lot and the gain and GBW little. Here, with Rz fixed:

| Cc | PM at 0.1 mA | PM at 3 mA | f_unity at 0.1 mA |
|---|---|---|---|
| 3.46 pF (the design) | 71.6 deg | 116 deg | 1.97 MHz |
| 6.15 pF | 90.7 deg | 122 deg | 1.41 MHz |
| 8.01 pF | 98.7 deg | 124 deg | 1.18 MHz |

The light load is the margin corner, as DR-4 said; the heavy load has margin to spare because
the output pole is far out and the Rz zero adds phase. GM is 33 dB at 0.1 mA and about 19 dB at
3 mA for every Cc: it is set by the high-frequency poles, not by Cc. The smallest Cc that keeps
PM above the 55 deg target was taken, for the faster loop: undershoot and PSRR at 100 kHz follow
f_unity.

## The drawn core

`layout/core.py` (KLayout Python, the kit's SG13_dev PCells one at a time, wires typed in the
script) draws ea, bias and comp, each its own GDS (`make layout`; pictures docs/layout_*.png).
In ea the input pair sits in two rows crossed, BAAB over ABBA, with a shorted dummy at each
row end; the PMOS loads and the degeneration resistors are interleaved the same way; substrate
tie rows border each NMOS group. In bias, Q2's eight fingers are two halves around Q1 and Md.
comp is the MIM beside the 16 rsil bars with substrate ties on both sides. Each cell has a
configuration of kind analog (signoff/ea.toml, bias.toml, comp.toml: zero DRC errors, LVS
match, one row on the cell with its next stage as load), and signoff/ldo.toml simulates every
row of the regulator with the three cells extracted. The kit's DRC deck, as the sign-off runs
it, misses wide-metal spacing where both lines are wide and reads LU.b as "an FET touching the
tie grown by 20 um" (R-5), so `rutile_wake/drawing_rules.py` measures both rules as the
specification words them on each drawn GDS.

## Over the corners

The whole regulator's rows over tt, ss_cold and ff_hot are in README.md, from `signoff run`.
The loop's worst PM is at ff_hot, 0.1 mA (76 deg), as the plan expected; its worst GM at ff_hot,
3 mA (18 dB). The crossings the specification's ranges allow are a sign-off configuration of their own
(crossings/crossings.toml, `make crossings`, docs/crossings.md), run outside CI; what fails
there is on the pending list.

## The model

`model/ldo.va` is the regulator as a two-stage Miller loop in Verilog-A (OpenVAF, `make model`),
continuous in time (tanh and exp limits, ddt; no events), with the `ldo` cell's ports. Its
equations, with the names the fit gives the parameters:

- stage 1, the amplifier: i1 = islew tanh(gm1 vd / islew) + (vsg - vsg_m)/ro1
  - (islew/2)(1 - tanh(vsg/vdm)) into the gate, vd = fb - vref through one pole tau1 (the
  mirror's and the pair's), vsg the gate's level below VIN. The line through vsg_m is the 5T's
  output resistance about its balance; the knee is the mirror's output device leaving
  saturation as the gate nears VIN. At ff_hot and 0.1 mA (vsg 0.56 V) that knee alone sets out
  16 mV above vref; a model without it read the output 13 mV low there and its undershoot 15 %
  short, since the step is measured from the level before it.
- stage 2, the pass device: i = ispec ln^2(1 + exp((vsg - vt_p)/(2 n_p Ut))) (1 + lambda vds)
  tanh(vds/vdx), an EKV interpolation from weak to strong inversion; cgate from VIN to the gate
  (the pass device, the amplifier's output and the wire).
- compensation: Rz then Cc from gate to out; csub, the drawn network's capacitance from its gate
  side to the substrate (0.12 pF, extracted).
- bias: a first-order start, tau_b; the quiescent current iq; the boost pulls the gate to
  VIN - vsg_pre with at most iboost; the pull-up holds the gate at VIN while the bias is off;
  vin_ok follows VIN above 2.4 V while vdig is there (not fitted: a statement of the guard).

The bench `model` (rutile_wake/model_bench.py, run by `signoff run` at each corner with the
corner's netlist, ea, bias and comp extracted) runs five block decks on the transistors
(model/pass.sp: the pass device alone; amp.sp: bias and amplifier into the pass gate, DC, the
gate's capacitance and the transconductance's phase; comp.sp: the network alone; boost.sp;
bias.sp: the start-up), fits each equation (rutile_wake/model_fit.py, numpy and scipy), then runs
the fitted model (model/step.sp) and the transistors (benches/step.sp itself) through the same
0.1 to 3 mA step with 1 us edges. The fit's choices, each from a hand run of the bench at the
three corners: gm1 is the slope at the pair's centre and islew half the distance between its
limits (a least-squares tanh over the sweep bent the slope by 10 %: the degenerated pair is
linear up to its limit); the pass device is fitted from 50 uA to 4 mA (fitted from 1 uA, its
current came out 1 to 2 % off over 0.6 to 0.9 V, and a 1 % error in the dip's first 100 ns is
about 2 mV of undershoot); Rz and Cc come from the current that reaches out, not the current the
source gives (that one also feeds csub and read Rz 15.1 instead of 16.0 kOhm at ff_hot). The
last choice and the knee took the worst error from 14.6 % to 4.6 % (ff_hot); the figures of the
whole run are in docs/datasheet.md and README.md.
