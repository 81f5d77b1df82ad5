# rutile-wake: design note

rutile-wake is a capless 1.2 V LDO for a duty-cycled sensor domain on IHP SG13G2 (VIN 2.7 to
3.6 V, -40 to 85 C, load 100 pF and 0.1 to 3 mA). Its loop is the classic two-stage Miller OTA,
carried to this kit from a 1.2 V design with 1 um devices, a 1 pF load and a 300 fF Cc (the
walk-through "Miller CMOS Operational Transconductance Amplifier", sections 1 and 2). This note
says what changed from that original and why, and repeats its two checks on this kit. Figures
here name the run that made them and say whether it was on the schematic (the leaf cells in
`ip/`, with estimated wire loads) or on the drawn core extracted (ea, bias and comp from
`layout/ea.py`, `bias.py` and `comp.py`).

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
resistors (rppd 2u x 19u) and the PMOS loads (8u/2u, two 4u fingers; 2u/4u at first, below:
"Systematic offset at light load") are four equal units a side, so that the drawn cell places
them in two rows crossed around one centre (R-4).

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

**The sequence.** A SystemVerilog sequencer (`rtl/seq.sv`, 10 MHz) takes en through a
two-flop synchroniser and raises en_bias and boost at cycle 0, en_amp at cycle 3 and releases the
boost at cycle 4; ready follows at cycle 24. A = 3 leaves margin over the bias's start-up (172 to
216 ns extracted, up to 260 ns over mismatch samples) because the boost rides on the bias's first
current: in wake runs at 3 mA the gate was within 20 mV of its pre-charge level 20 to 25 ns after
en_bias, and 0.49 to 0.71 V below VIN at en_amp (tt, ss_cold, ff_hot). With the first choice,
A = 6 and B = 8, enable to regulation took 1.48 to 1.76 us, against the 1.5 us stretch row. A fall
of en at any cycle turns everything off on one edge. vin_ok low clears every flop at once
(asynchronous assert) and is released through the synchroniser, so that a guard trip of any
length, even one shorter than a clock period, restarts the sequence from cycle 0 with the boost
and drops ready (R-10; the `seq_tb` bench holds short vin_ok pulses at cycles 1, 3, 10 and 30).
Each output reaches the VIN domain through a kit buffer (sg13g2_buf_1) and a level shifter
(`ip/ls.sp`), and a guard cell (`ip/guard.sp`, below) holds the shifters off while vdig is absent
or VIN is low (DR-5, DR-6). In ngspice the sequencer runs through d_cosim with Verilator.

**A re-enable with out still charged.** At 0.1 mA out decays through the load with a time
constant of 1.2 us, so an enable after a short off time finds it partly charged (about 1.0 V
after 0.5 us off, 0.3 V after 2 us). The line feed-forward (below, "Line transients") starts by
charging its 3.6 pF: nf rises from vss to about 0.7 V through XMF, whose drain is the gate, so
that charge is taken from the gate. The cell therefore takes the bias's enable: the charge is
drawn in the 400 ns while the boost holds the gate (its replica diode supplies it), and the
amplifier meets the gate at the boost's level. Drawn at the boost's release instead, it drives
the gate some 0.3 V past its level within 10 ns, faster than Rz lets Cc pull it back, and a
partly charged out overshoots by hundreds of mV (docs/failures.md). Out's highest value after
0.5 and 2 us off is 1.2024 / 1.2017 / 1.2045 V at tt / ss_cold / ff_hot (reenable bench,
extracted macro, `signoff sim` runs; the CI figures are in README.md), and the wake from a
discharged out at 3 mA takes 1.11 / 1.23 / 1.02 us, the boost's pre-charge margin 51 / 24 / 81
mV at 3 mA and 42 / 12 / 73 mV at 0.1 mA (wake bench, the same runs).

## Supply supervision

The guard (`ip/guard.sp`, ports `vin vdig vss hold vin_ok en nb`) must hold the shifters off while
vdig is absent or VIN is below its working range, draw nA while the regulator is off, release
vin_ok inside the range (mean + 3 sigma at or below 2.6 V, row 2.7 V), trip above dropout at any
VIN slope from 1 V/ms to 1 V/us, and never trip on a VIN rise inside the range. The first guard
asked one circuit of about 2 nA to do all of that; its nodes moved tens of mV per us against tens
of fF, so a 1 V/us dip to 1.5 V passed without a trip (R-11), a 0.9 V/us rise inside the range
re-fired its start-up and tripped it (R-7), and its release spread with sigma 80 to 85 mV (R-8).
It is now two parts, each spending current only where it is needed:

- **Always on, nA.** The nA reference (self-cascode, about 2 nA a unit at tt), the vdig-absent
  hold (an NMOS on vdig against a nA pull-up, with a 20 fF skew capacitor to VIN), and the slow
  VIN comparison: a 0.6u/100u PMOS with its gate on vdig against 4 reference units while VIN is
  low and 1 unit once it is in range, so the release sits at vdig + Vsg(4 units). Its devices that
  set ratios (the reference pair, its mirror, the sinks) are 0.6u/20u instead of 0.3u/10u (four
  times the area, half the sigma), and the sensing PMOS is twice as wide, in less strong inversion,
  so that a given error in the sink current moves the threshold less: sigma 35 mV at tt (30
  samples), mean + 3 sigma 2.20 / 2.31 / 2.40 V at ss_cold / tt / ff_hot on the schematic (guard
  bench, hand runs of 2026-12-25) and 2.23 / 2.34 / 2.43 V on the drawn guard (CI run at
  c77f582; README.md), inside the 2.6 V target. The hysteresis switch takes a full logic level
  (two inverters after the comparison) and steers its 3 units either into the sensing node or
  into VIN, so that the sink stays saturated and the loop snaps instead of dwelling at mid-rail.
- **The nA reference's start-up, and the release after power-up.** The reference's nodes are the
  ratio devices' gates, charged by nA, and relax with a time constant of tens of us, so the
  start-up must bring the reference near its level rather than kick it past, and vin_ok must
  not be released before it runs. Cn (216 fF) holds the start-up's node n near a third of VIN
  while VIN rises, so its pull-up (0.3u/100u) raises xs, clamped at two Vgs; from xs a follower
  charges h with a current drawn out of pb, so that the mirror moves only by what h takes, and a
  second follower lifts g to about h's level, so that the self-cascode conducts. Md (4u/2u, 67
  units of the reference's diode in W/L) takes the pull-up's current once h is within some tens
  of mV of its level: xs falls, both followers stop and the loop runs on its own; four fingers
  of the reference's copy then lift n to VIN within about 120 us, after which the pull-up draws
  nothing. Md also holds xs at vss while n lags a VIN step inside the range, so that such a step
  does not re-fire it (R-7). The slow comparison's PMOS draws its current through Mqp, a wide
  PMOS on the mirror's gate, which carries nothing before the reference runs, so that the
  sinks' absence cannot release vin_ok; e's capacitor (54 fF) and a drawn cell in which pb's
  track runs between VIN tracks, not beside e's, keep e under the NMOS that reads it while VIN
  rises fast (e reached 0.1 VIN before the reference ran, at ff_hot, 2 us ramp, on the macro).
  After a 2 us VIN ramp from 0 with vdig present, vin_ok rises at 3.5 / 4.9 / 3.2 us at tt /
  ss_cold / ff_hot and does not fall again (least 0.951 / 0.956 / 0.952 of vdig); on a 100 us
  ramp it rises at VIN 2.39 / 2.33 / 2.41 V (least 0.945 / 0.954 / 0.959); an enable 4 or 6 us
  (2 us ramp) or 2 us (100 us ramp) after VIN passes 2.7 V brings out within 2 % in 1.15 /
  1.21 / 1.12 us (poweron bench, CI run at c77f582; README.md).
- **Fast, biased from the bias while the regulator is enabled.** A 5u/1u PMOS with its gate on
  vdig against half an nb unit (about 1 uA at tt; nothing while the bias is off) trips at vdig +
  Vsg(Mcf at that current): 1.89 / 1.92 / 1.95 V at ss_cold / tt / ff_hot on a 1 V/ms ramp, 49 to
  59 mV lower at 1 V/us (vinlow bench on the extracted macro, `signoff sim` of 2026-12-25). It
  was 10u/1u (1.86 / 1.87 / 1.89 V on the schematic); on the drawn macro the trip came later,
  and on the 1.8 V/us dip to 1.5 V out rose to 1.238 V at ff_hot before it (the amplifier
  loses its headroom below VIN of about 2 V while the line feed-forward pulls the gate down);
  the narrower device trips earlier and out peaks at 1.220 V. Both comparisons are PMOS with
  their gates on vdig, so they track each other over process, temperature and vdig: the fast trip
  lies 0.24 to 0.38 V under the slow release. Its trip also discharges the slow comparison's node
  and sets its not-ok state, so once the bias is off the guard stays tripped until VIN is back
  above the release: a trip cannot restart the regulator at the same VIN.

The logic makes oke = (ok or en) and ef, where en is the bias's VIN-level enable: while the
regulator is enabled only the fast comparison can trip, and the slow one, whose nA nodes may lag
a VIN edge, is masked; while it is off the slow one alone decides. hold = a or not oke; vin_ok is
oke on vdig, tied low while vdig is absent. The trip lies above dropout: out is within 2 mV of
its level when vin_ok falls at 1 V/ms (dropout, where out leaves 3 % at 3 mA, is at VIN 1.51 to
1.73 V over seven MOS/temperature corners, hand runs with the guard held off). The budget: the
guard draws 23.5 / 33.6 / 42.7 nA at ss_cold / tt / ff_hot with vdig present (50 nA allowed at
ff_hot); the whole regulator off 53.4 nA at ff_hot (ioff bench; target 60 nA, row 300 nA; both
from the CI run at c77f582); enabled, the fast
comparison adds half an nb unit, about 1 uA, to Iq (one unit gave 35.0 uA at tt before the line
feed-forward below; half a unit helps the fast and hot crossings stay under 60 uA).

**Overshoot after dropout (R-11).** With VIN at 1.5 V the amplifier drives the gate to its floor;
when VIN returns the pass device is fully on and out overshoots, so something must act before or
as VIN returns. Three remedies were weighed. A sink on out above 1.236 V would have to take the
pass device's whole current with its gate at the floor and VIN at 3.3 V, tens of mA. A limit on
the pass device's Vsg in dropout would have to act inside the amplifier's output (a drawn cell)
and still leaves the gate to slew up by 1 to 2 V through Cc as VIN returns at 1 V/us. A guard
that trips inside the dip turns everything off while VIN is low (the gate pulled to VIN by the
pass cell's pull-up) and lets the sequencer restart from cycle 0 with the boost when VIN is
back: the wake-up then is an ordinary one. That needs only the fast comparison above, one bias
unit while enabled, and it is the one taken: after the 5 us dip to 1.5 V out peaks at 1.200 to
1.202 V (dip bench, was 1.32 to 1.57 V), ready falls and rises again 1.4 to 1.6 us after out is
back in regulation.

**Line transients.** Inside the range the guard holds (linestep bench: vin_ok and ready never
fall on 2.7 <-> 3.6 V steps in 1 us, 25 us and 1 ms after power-up, at 0.1 and 3 mA). Out, at
first, did not: the pass gate must rise with VIN while Cc ties it to out, and the 5T gives the
Cc dVIN/dt that Cc then needs (3.2 uA at 0.9 V/us) only from an input error of that over gm1,
about 58 mV (+51 to +76 mV on the rise, -48 to -76 mV on the fall over the corners; the same
transient made the shallow dip's overshoot). A line feed-forward (`ip/linefwd.sp`, a cell beside
the drawn amplifier, on the gate, nb and the bias's enable) supplies it instead: a 3.6 pF cmim (Cc plus the
pass device's Cgd and the wire) from VIN into the source of a common-gate NMOS whose drain is the
pass gate, so that Cf dVIN/dt reaches the gate as that much less sink, with no input error. The
first cell (class A: XMSF a fixed sink of 3.7 / 5.3 / 7.5 uA from nb at ss_cold / tt / ff_hot,
its DC returned by a half replica through a 1:2 PMOS mirror outside the 5T's) kept out within
1.190 to 1.222 V on the 1 us steps, but its capacity was its bias: past Cf dVIN/dt = XMSF's
current (about 1.0 V/us at ss_cold, 1.5 at tt) XMF cut off, nf rode up with VIN, and after the
edge the return pushed into the gate while XMSF pulled nf back (R-12: 1.122 to 1.428 V at 3 mA,
tt, 100 ns edges). The cell is now class AB. nf is held by the common-gate XMF and the diode
XMSF, and XMSF's current returns into the gate through its half copy XMSD and the 1:2 PMOS
mirror, so the gate receives XMSF's current less XMF's, which at nf is exactly what Cf feeds in,
at any slope: on a fast rise XMF turns off and the whole Cf dVIN/dt comes back through the
return; on a fast fall XMF carries it; nf moves only by the Vgs that XMSF needs and returns
within about 100 ns, and at DC the return and XMF cancel whatever their bias. XMF's gate comes
from a replica stack (one finger each of XMF and XMSF at I_r, 5/8 of an nb unit, through XMSB),
kicked by a 4u/1u MOS capacitor from its enable so that nf charges while the boost still holds
the gate (without it, out reached 1.2357 V in the wake at ss_cold, 0.1 mA, with the cell then on
the amplifier's enable; why the enable is now the bias's: "A re-enable with out still charged"). On the drawn macro out stays
within 1.164 to 1.236 V up to 4.5 / 3 / 3 V/us at tt / ss_cold / ff_hot (the linestep deck with
200, 250 and 300 ns edges, hand runs with the first ea; at ff_hot, 0.1 mA the band's top
limits, 1.2388 V at 250 ns), so its capacity is at least twice the 1.5 V/us that the rows ask
(with the final ea the 300 ns rows read 1.176 to 1.233 V at the three corners in the CI run); with 100 ns edges out
stays within 1.123 to 1.265 V and is back within 2 % 2 us after each edge (CI run; rows
`linestep_fast_*` and `linestep_edge_*`). The cell draws 5 I_r: Iq 55.55 uA at ff_hot_2v7
against 57.2 uA with the class-A cell (`signoff sim signoff/crossings.toml iq --corner
ff_hot_2v7`). The figures of the whole CI run are in README.md.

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

One KLayout Python script a cell, `layout/ea.py`, `bias.py` and `comp.py` (the kit's SG13_dev
PCells one at a time, wires typed in the script, the kit's layers, vias, ties and labels shared
in `layout/kit.py`), draws ea, bias and comp, each its own GDS (`make layout`; pictures
docs/layout_*.png).
In ea the input pair sits in two rows crossed, BAAB over ABBA, with a shorted dummy at each
row end; the PMOS loads (with the head switch and the off switch at the rows' right end) and the
degeneration resistors are interleaved the same way; substrate
tie rows border each NMOS group. In bias, Q2's eight fingers are two halves around Q1 and Md.
comp is the MIM beside the 16 rsil bars with substrate ties on both sides. Each cell has a
configuration of kind analog (signoff/ea.toml, bias.toml, comp.toml: zero DRC errors, LVS
match, one row on the cell with its next stage as load), and signoff/ldo.toml simulates every
row of the regulator with the three cells extracted. The kit's DRC deck, as the sign-off runs
it, misses wide-metal spacing where both lines are wide and reads LU.b as "an FET touching the
tie grown by 20 um" (R-5), so `rutile_wake/drawing_rules.py` measures both rules as the
specification words them on each drawn GDS.

The level shifter is drawn too (`layout/ls.py`, 17.2 x 15.0 um), and signed off alone
(signoff/ls.toml). The set and reset pull-downs
(xmna, xmnb) and the latch PMOS (xmpy, xmpyb) are mirror images about one axis, gate cuts on
the inner fingers; each latch drain sits straight above the pull-down path that discharges it;
the two inverters stand NMOS under PMOS, joined by straight Metal1; xmpi has an n-well of its own
on vdig, 2.85 um from the VIN well. A substrate tie row runs under every NMOS (LU.b 4.8 um by
the project's script). Extracted, with 0.2 pF on y and yb at ss_cold and vdig 1.08 V, the delay
is 8.08 ns up / 5.85 ns down at VIN 3.6 V and 8.39 / 4.96 ns at 2.7 V (schematic: 7.92 / 4.57
and 8.22 / 3.75 ns). The fall, through the vdig inverter onto xmnb's gate, gains about 1.2 ns;
the extracted netlist puts about 6 fF of wire on ab (2.8 fF of it to a), which that weak
inverter charges, the likely cause (not isolated by a run).

## The drawn leaves and the macro

The other four leaves are drawn the same way, each signed off alone with one row on the cell
(DRC, LVS, extraction; the rule script on every GDS):

- **pass** (`layout/pass.py`, 19.8 x 13.5 um): one pmosHV PCell, 20 fingers of 10 um, its 21
  strips interleaved vin / out, each with a Metal2 strip over it, vin up to a 3 um Metal3 strap
  on the top edge and out down to one on the bottom edge. Sized for 5 mA at 85 C by the kit's
  current-density rules (SG13G2 process specification, section 2.15, given at 105 C: Metal2 and
  Metal3 2 mA/um, Via1 and Via2 0.4 mA a cut): 0.4 um strips carry the 0.5 mA of two fingers,
  the 3 um straps 6 mA. The gate pull-up stands beside it in the same n-well. Row: the drop at
  3 mA with the gate at the amplifier's floor (0.282 V at ss_cold, VIN 2.7 V), at most 0.2 V.
- **boost** (`layout/boost.py`, 45.8 x 27.8 um): MA:MG and MB:MC interleaved one-finger units
  with dummies (D MB MC MB MC D, D MA MG MA MG D), fingers vertical like the pass device's, MG's
  finger on the edge that faces it; the 26 nb sink units (XNMR and XNMS's 25, now written as 25
  fingers of 2u, the bias diode's size) in two rows facing across the nb line. Row: the pass
  device's current at the end of the boost window, 10 to 50 uA (26 to 30 uA).
- **linefwd** (`layout/linefwd.py`, 50.9 x 77.9 um): the 49 x 49 um cmim (top plate on VIN) over
  three device rows, each a replica between the halves of its main device (XMSF-XMSD-XMSF,
  XMF-XMCD-XMF, XMPF-XMPD-XMPF), the class-AB cell's replica stack (XMAR, XMFR) in the left
  dummy places and the kick capacitor XMKG in the right one, with a PMOS group for its bias.
  Row: the current it takes from the gate on a 0.9 V/us VIN ramp over Cf dVIN/dt, 0.67 to 1.33
  (0.984 at each corner).
- **guard** (`layout/guard.py`, 103.2 x 59.7 um, its width set by the two 100 um devices): the
  ratio devices as one-finger units in columns, common centroid on M3 (D B C B K A C B C B D:
  M3, M4's four units, Mk1 and Mk2's three on h) and on M5 (the mirror's column D C B A C B A B
  C D); the vdig inverters in an n-well of their own; a and okb, which must follow VIN on a fast
  edge through 20 fF, routed between VIN tracks, and nb and pb between VIN tracks too (below,
  "Couplings in the macro", and above, "Supply supervision"). Row: the release threshold, at
  most 2.7 V.

The macro (`layout/ldo.py`, 185.5 x 183.1 um, inside the 250 x 250 um target) reads the eight
leaves' GDS, places them in a floorplan typed in the script and joins them with straight typed
wires: linefwd at the left, the pass device right of it with the boost mirrored against its
right edge (MG's replica fingers level with the pass device's), ea above the pass device and
comp right of ea (mirrored, Rz's column facing ea), bias above linefwd, the three shifters at
the top left and the guard at the top right. The gate node's spine is the pass device's Metal1
gate bus (linefwd at one end, the boost at the other, one Metal4 riser to ea and comp); nb is
one Metal5 trunk over ea. linefwd's two enables rise beside its left edge to eb (in the band over linefwd
and ea) and to ebb (across the bias, clear of its via stacks). VIN and out leave as 3 and 4 um Metal3 straps, vss is a 2 um Metal1
ring over a substrate tie row, and every port is a labelled pin at the edge; `layout/ldo.py`
also writes the LEF (size, pins, obstructions), which the sign-off's lef check reads
(signoff/macro.toml, with one row, PM at 0.1 mA on the macro alone, at least 55 deg). The
leaves' own labels are removed inside the macro, so that the three shifters' y, yb and vss are
not joined by name. signoff/ldo.toml lists the macro with its layout, so every regulator row
runs on its extraction (its run folders' cells.spice hold the flat `ldo` of the macro's
netlist; the benches of one block run that leaf's extraction), and ip/ldo.sp no longer carries
estimated wire loads.

**Figures that moved by more than 10 %** from the schematic view (CI run at 6a396b8: ea, bias
and comp extracted, the other cells schematic with estimated wire loads) to the drawn macro (CI
run at 16879b4), at the three corners; every row is still met:

- VIN first with vdig absent, out: 12 / 11 / 13 mV to 38 / 49 / 25 mV at tt / ss_cold / ff_hot
  (row 60 mV; 57.8 mV at the ss_cold_bcs crossing). A probed run isolated the cause: below VIN
  of about 1 V nothing drives eb, the pass gate pull-up's gate (hold and the bias shifter are
  still subthreshold), and its 19 fF to VIN (12 fF of it the pull-up's own gate) lift it to
  0.26 VIN while Cc holds the gate near out, so the pass device conducts; eb's 8.9 fF to the
  guard's xs, suspected before, made no difference. Fixed by a 150 fF cmim from eb to vss in the
  bias cell: 11.8 to 19.5 mV at every corner and crossing (docs/failures.md). The input current
  on the same ramp rose 13 to 19 % (23 / 16 nA).
- The fast trip's lag at 1 V/us against 1 V/ms: 30 to 33 mV to 49 to 59 mV (row 100 mV): the
  comparison's PMOS is now 5u (it was resized on the macro, above), whose drain moves ef more
  slowly, and ef's wire.
- enables_follow, the summed disagreement of the enables with the sequencer: 5 / 9 / 4 ns to
  8 / 14 / 6 ns (row 100 ns), and the shifter's fall at ss_cold, VIN 3.6 V: 4.6 to 5.8 ns (row
  20 ns): the extracted shifters (about 1.2 ns on the fall, ls's own sign-off) and the enables'
  wires across the macro.
- The model's fitted gate capacitance over Cc: 0.136 / 0.124 / 0.151 to 0.114 / 0.105 / 0.125,
  and the model's error on undershoot 1.7 / 0.6 / 5.0 % to 0.9 / 0.3 / 3.8 %: its block run now
  takes the pass device and the feed-forward from their extracted layouts. Magic gives the
  interleaved fingers' shared diffusions their drawn areas, where the schematic left the kit's
  subcircuit to estimate them; that is the likely cause of the lower gate capacitance (not
  isolated by a run).
- PSRR at 100 kHz, ss_cold, 3 mA: 54.6 to 60.1 dB; vdig lost while on, out 20 us later: a few
  uV to under 2 uV.

## The load release

On the release, 3 -> 0.1 mA with a 1 us edge (the step bench's falling edge, row `release`), out
rises 74.8 / 80.3 / 69.4 mV over its level before the step and peaks at 1.276 / 1.281 / 1.271 V
at tt / ss_cold / ff_hot (the CI run of README.md, on the drawn macro): within the 250 mV
transient allowance, above the 1.236 V design target (row `release_peak`, stretch) by 35 to
45 mV. The peak sits at the end
of the edge, not after it: out climbs while the load falls, as the pass device still gives the
current it gave at the start of the edge. The gate must rise by the difference of the pass
device's Vsg at 3 and 0.1 mA within the edge, and the amplifier gives the current that this
needs through Cc and the gate's capacitance only from an error of that current over gm1, which
the degeneration resistors set (the same limit as the line transient before the feed-forward).
By reading, not isolated by a run; neither ea's loads nor the feed-forward changed it by more
than a millivolt (75.1 mV at tt before both). A smaller error needs a larger gm1 (tail current, against the current
budget below) or a path that acts on out's rise itself, a sink on out above the band that takes
the excess for the edge's length; that path belongs with the discharge mode of architecture
section 9, and is not built here. The undershoot and the release are both in the datasheet's
load-step plot and table.

## The current budget

Iq at 0.1 mA on the drawn macro: 41.2 uA at tt and at most 55.5 uA over the crossings
(ff_hot_2v7_vdiglo), in the CI run of README.md, against the 60 uA row; 57.0 uA at ff_hot
(`signoff sim signoff/ldo.toml iq --corner ff_hot`, with the first ea). The class-AB
feed-forward took 1.6 uA off the fast, hot crossing's 57.2 uA. Where it goes at ff_hot (a copy of the iq bench with an
ammeter in each block's VIN lead, schematic, with the class-A feed-forward): the amplifier 40.0,
the feed-forward 11.0, the bias 5.5, the guard 1.7 uA, the shifters and the boost nothing. Every
block follows nb, whose unit current spreads 1.94 times from ss_cold to ff_hot (1.46 from
temperature, 1.36 from rppd's sheet, almost none from the MOS corner), and the amplifier's tail
must keep its 18 uA at ss_cold (undershoot, wake-up), so the design target of 50 uA at every
corner and crossing needs a spread of at most 1.85. Four changes to the bias cell were tried
(docs/failures.md): only a second, Vgs/R branch on rppd summed into nb brings it down (1.53 to
1.68, about 46 uA at ff_hot), and it needs 1 to 2 MOhm of rppd, several times the bias cell's
area, and its own start-up. The target is not met in this mode; the modes' bias (architecture
section 9) is where that branch belongs.

## Couplings in the macro

The review of the drawn regulator listed four couplings onto bias and control nodes in the
macro's extraction. Each was measured by a copy of a bench with probes added (a copy of
benches/wake.sp measuring nb after eb's rise, bo's edge and the amplifier's enable; a copy of
benches/vinlow.sp's 1 V/us run measuring nb around the trip and the release), run with
`signoff sim` on the extracted macro and, for comparison, with `--schematic`:

- **nb against vin_ok (11 fF) and against eb (13 fF).** Both lay inside the guard cell, not in
  the macro's wires: the guard's own extraction had nb's port track beside en's (10.6 fF) and
  vin_ok's (10.7 fF). vin_ok moves only at a trip, where the sequencer shuts the bias (nb falls
  to 0 within 0.3 us after vin_ok, tt), and at the release, with the bias off (nb kicked 9.8 mV
  from 0): no effect. eb rises at the bias's enable: nb's start-up peaked at 1.047 / 0.990 V
  (ss_cold / ff_hot; 0.944 / 0.857 V in the schematic) and came within 10 mV of its final value
  213 / 195 ns after eb (103 / 92 ns in the schematic), with the amplifier enabled 300 ns after
  eb. Fix: nb's track in the guard runs between two VIN tracks (0.02 fF to en and to vin_ok,
  21.5 fF to VIN; eb is at VIN whenever nb is live). Then: peak 1.029 / 0.966 V, 212 / 193 ns.
  The rest of the extracted start-up's difference is nb's own load (117 fF of wiring, 55 fF of
  it to vss, 8.7 fF to the bias cell's pb), not a coupling; 88 ns of margin remain before the
  amplifier's enable at ss_cold. PSRR at 1 kHz, ff_hot, 0.1 mA: 49.43 dB before and after.
- **hold against vin_ok (8.1 fF, inside the guard).** Both are the guard's outputs and switch at
  the same events in opposite directions; left as drawn: in the 1 V/us run the trip latched
  (vin_ok stayed low until the release) and the guard's rows hold.
- **bo against bob (13.7 fF, about 190 um of the macro's wires side by side).** The boost
  shifter's complementary outputs; bo's rise against eb's, both raised by the sequencer at once:
  -0.37 / -0.52 ns extracted, -0.36 / -0.28 ns in the schematic (ss_cold / ff_hot): under
  0.3 ns on a 1.2 us wake. Left as drawn.
- The guard's nA nodes (e, h, pb, 5 to 10 fF from their neighbours) are inside the guard cell,
  whose rows (its bench on its own extraction, 30 mismatch samples) carry them; left as drawn.

## Over the corners

The whole regulator's rows over tt, ss_cold and ff_hot are in README.md, from `signoff run`.
The loop's worst PM is at 0.1 mA (72 to 74 deg over the corners, on the drawn macro); its worst GM at
ff_hot, 3 mA (18.8 dB). The crossings the specification's ranges allow are a sign-off configuration
of their own (signoff/crossings.toml, its own 11 corners), which CI runs whole; `make crossings`
writes docs/crossings.md from that run, and what it misses is on the pending list.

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

## Systematic offset at light load

With the first ea (2u/4u loads), at ff_hot and 0.1 mA out sat 16.3 mV above vref (1.2163 V at
VIN 3.6 V, 1.2160 V at 2.7 V),
against 1.7 to 2.1 mV at 3 mA; at 0.1 mA tt gives 3.9 to 4.1 mV and ss_cold 2.4 to 2.6 mV (vout
bench, nominal, no mismatch, ea, bias and comp extracted: `signoff sim signoff/ldo.toml vout
--samples 0 --at iload=1e-4,3e-3 --at vdd=2.7,3.6`; with `--schematic` ff_hot gives the same
1.2163 V). The cause is the 5T's two halves running at unequal Vds. The pass gate sits where the
pass device needs it, while the mirror's diode side holds d1 one load Vsg below VIN (node
levels from copies of the extracted vout deck that print them, ff_hot, VIN 3.6 V):

| ff_hot, VIN 3.6 V | 0.1 mA | 3 mA |
|---|---|---|
| pass gate (d1) | 3.040 V (2.101 V) | 2.444 V (2.111 V) |
| pass device's Vsg | 0.560 V | 1.156 V |
| load Vsd, diode side XMP1 / output side XMP2 | 1.480 / 0.542 V | 1.470 / 1.137 V |
| pair Vds, M1 (drain d1) / M2 (drain gate) | 1.64 / 2.59 V | 1.66 / 2.00 V |
| M1's current over M2's (their Rs drops) | 1.041 | 1.001 |
| out - vref = (Vgs1 - Vgs2) + (drop1 - drop2) | 9.1 + 7.2 = 16.3 mV | 1.7 mV |

At 0.1 mA the output-side load has 0.54 V across it against its diode's 1.48 V (the first
loads, four 2u/4u units a side, at 20 uA a side): it has left saturation and copies about 4 % less than the diode side carries,
and M1 must carry that much more than M2, so fb (out) rises by about dI/gm1 above ref. Four hand
runs split it, each a copy of the vout deck at ff_hot, 0.1 mA, 3.6 V with one ideal DC source
added (an experiment, not a design): 0.94 V between the amplifier's output and the pass gate,
so that the amplifier's output sits at d1's level, gives -0.05 mV (0.46 V: +2.5 mV); the 0.94 V
under the four XMP2 drains alone gives +3.7 mV, under the four M2 drains alone +12.5 mV. The load
leaving saturation thus makes about 12.6 mV and the pair's Vds difference about 3.8 mV. tt and
ss_cold are milder: the pass device needs more Vsg there (0.68 to 0.69 V and 0.81 V), and the
load, at 14 and 10 uA a side, less (1.38 and 1.31 V). ff_hot has both the pass device's lowest
threshold and the largest tail current (40 uA).

No cheap cure left ea as drawn: the pass cell cannot close the gap (a pass device that needed
1 V at 0.1 mA would not give 5 mA at ss_cold, 2.7 V), a bleed on out would need milliamperes, and
a level shift between the amplifier and the pass gate is a new stage in the loop. The cure is in
ea: its PMOS loads went from 2u/4u to 8u/2u a unit (two 4u fingers, four units a side, W/L 4
where it was 0.5), which lowers their overdrive, so the output-side load stays saturated at the
pass device's 0.56 V light-load Vsg. What remains is the two sides' Vds difference through the
output conductances: +1.3 / +0.8 / +2.3 mV at 0.1 mA and -1.7 / -2.0 / -1.7 mV at 3 mA at tt /
ss_cold / ff_hot (ea_offset bench, rows `offset_light` and `offset_heavy`, signoff/ea.toml in the
CI run of README.md, extracted). In the regulator on the macro, out is 1.192 to 1.208 V at mean
± 3 sigma of 30 samples over corners, line and load (within 0.7 %, the ±2 % target met). The
higher d1 keeps the fb-side input device saturated down to the trip, so out stays within 1.195 to
1.198 V until vin_ok falls at every corner and slope (R-14; rows `guard_trip_top_*` and
`guard_trip_low_mid`, vinlow bench). A first cure, 8u/4u units (four times the first area at the
same L), gave the same offset within 0.6 mV but let the wake-up overshoot: while out is below ref
the diode side carries nothing and d1 sits at VIN, and when out first reaches ref the mirror
turns on only once d1 has fallen by about 1.2 V, later with four times the gate area on it; at
the ss_cold_bcs crossing, 0.1 mA, out reached 1.268 V (docs/failures.md). 8u/2u has half that
gate area (twice the first units'): 1.218 V there, and 1.204 V since the line feed-forward
takes the bias's enable (CI run at ac9a267). The cell is 39.15 x 57.65 um, as before; PM at 0.1 mA is 69.6
deg at ff_hot (73.3 before, 66.3 with 8u/4u), and PSRR at 1 kHz, ff_hot, 0.1 mA is 58.0 dB (49.4
before; the 56 dB target met). The table above is the first cell's.
