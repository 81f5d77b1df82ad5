{{header}}
# rutile-wake: datasheet

A capless 1.2 V low-dropout regulator for a duty-cycled sensor domain, on IHP SG13G2, every analog
device sg13_hv. It runs from a 2.7 to 3.6 V input between -40 and 85 C, feeds 0.1 to 3 mA into a
100 pF on-chip load, draws under 300 nA from its input when off, and is back in regulation
within 3 us of its enable (the rows below give the figures). Its loop is a two-stage Miller OTA: a five-transistor NMOS
error amplifier with rppd degeneration, then the hv PMOS pass device, compensated by a cap_cmim
Miller capacitor in series with an rsil nulling resistor. A wake-up boost pre-charges the pass
gate to the edge of conduction while the bias starts, and a SystemVerilog sequencer (10 MHz,
vdig domain) enables the bias, then the amplifier, then releases the boost, and raises ready 24
clock cycles after the enable.

{{run}}

## Block diagram

```
 1.2 V domain (bench)          VIN domain (2.7 - 3.6 V), every device sg13_hv
 --------------------    +-----------------------------------------------------------------+
                         | guard: always-on nA part (vdig absent, VIN release) + fast VIN- |
                         |   low comparison on nb while enabled: hold -> ls x3 (force 0)    |
 clk 10 MHz ---+         |        vin_ok (vdig level) --+                                   |
 en -----------+-> seq <--------------------------------+ (vin_ok low clears seq at once)  |
 rst_n --------+  (SV)  --sg13g2_buf_1 x3--> ls x3: en_bias, en_amp, boost (vdig -> VIN)    |
 ready <-------+         | bias: beta multiplier + start-up --- nb ---> ea tail, boost,     |
 vdig 1.2 V ------------>|                                              linefwd, guard      |
 vref 1.2 V --(1 kOhm)-->| ea (NMOS 5T, rppd degeneration) -- gate --+-- pass (hv PMOS) ---+--> out
                         |   fb <------------------------------------|---------------------+  |
                         | linefwd: Cf from VIN into the gate ------+ |                        |
                         | boost: pre-charges gate ------------------+-- comp: Rz -- Cc -- out |
                         +-----------------------------------------------------------------+
                           load (bench): 100 pF cap_cmim to vss, 0.1 to 3 mA
```

## Pins

The regulator, `ldo` (ip/ldo.sp), in its port order:

| pin | direction | level | function |
|---|---|---|---|
| vin | supply | 2.7 to 3.6 V | input; supplies every analog block |
| vss | supply | 0 V | ground, and the substrate of the kit's resistors |
| vdig | supply | 1.08 to 1.32 V | the sequencer's supply; the level shifters' low side and the guard's sense |
| vref | input | 1.2 V | reference, from a source of about 1 kOhm with 1 pF at the pin |
| fb | input | out | Kelvin sense of out (an amplifier gate); tie to out at the load |
| out | output | 1.2 V, 0.1 to 3 mA | regulated output, 100 pF on-chip load |
| en_bias | input | 0 / vdig | enables the bias and the line feed-forward, and releases the pass gate's pull-up |
| en_amp | input | 0 / vdig | enables the error amplifier |
| boost | input | 0 / vdig | the boost pre-charges the pass gate while high |
| vin_ok | output | 0 / vdig | VIN is in its working range, vdig present and the guard's nA reference running (guard); once risen, high while VIN stays in range |

en_bias, en_amp and boost come from the sequencer through one sg13g2_buf_1 each and cross to VIN
in cross-coupled level shifters, which the guard holds off while vdig is absent or VIN low. The
guard has two parts: an always-on nA part that releases vin_ok once VIN is in range and its nA
reference runs (and holds the shifters while vdig is absent), and a fast VIN-low comparison,
biased from the bias while the regulator is enabled, that drops vin_ok at any VIN slope; the
sequencer clears at once on vin_ok low and restarts from its first cycle, with the boost, once
VIN is back.

The sequencer, `seq` (rtl/seq.sv), in the vdig domain:

| pin | direction | level | function |
|---|---|---|---|
| clk | input | 0 / vdig, 10 MHz | clock |
| rst_n | input | 0 / vdig | reset, active low: every output 0 |
| en | input | 0 / vdig | enable (taken with vin_ok through a two-flop synchroniser) |
| vin_ok | input | 0 / vdig | from the regulator's guard |
| en_bias, en_amp, boost | output | 0 / vdig | to the regulator, in that order; boost falls after en_amp rises |
| ready | output | 0 / vdig | 24 cycles after the synchronised enable; falls at once with vin_ok low, and two to three clock periods after en falls |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input VIN | 2.7 | 3.3 | 3.6 | V |
| vdig | 1.08 | 1.2 | 1.32 | V |
| vref | | 1.2 | | V |
| temperature | -40 | 27 | 85 | C |
| load current | 0.1 | | 3 | mA |
| load capacitance | | 100 | | pF |
| clock | | 10 | | MHz |

The sign-off's corners: tt (tt devices, VIN 3.3 V, 27 C, vdig 1.2 V), ss_cold (ss, 2.7 V, -40 C,
vdig 1.08 V, passives wcs) and ff_hot (ff, 3.6 V, 85 C, vdig 1.32 V, passives bcs).

## Rows

Every row of signoff/ldo.toml and its included limits, in their order. min and max are over every
corner and condition that the row runs at; typ is the tt figure. Limit and status are the
sign-off's own words from its spec/table.md; a pending note is the first words of the row's
entry in signoff/pending. Every regulator bench simulates the drawn macro `ldo`, extracted whole
(Magic, capacitance: the leaves and the wires between them); the benches of one block simulate
that leaf's extracted layout, and the enables' kit buffers the kit's own layout.

{{rows}}

## Not met

{{not_met}}

## Curves

All from the sign-off run named above; each corner a line (tt blue, ss_cold green, ff_hot red).

Loop gain at 0.1 and 3 mA (loop bench, a series probe between out and fb):

![loop gain](ds_loop.png)

Enable to regulation at 3 mA and 0.1 mA, sequencer acting (wake bench), with the enables at the
buffer outputs, the pass gate and VIN at tt:

![wake-up](ds_wake.png)

Load step, 0.1 to 3 mA and back with 1 us edges (step bench):

![load step](ds_step.png)

PSRR against frequency at 0.1 and 3 mA (psrr bench):

![PSRR](ds_psrr.png)

The output of every mismatch sample at each corner, VIN and load (vout bench), against the ±3 %
row; the bars are the sign-off's mean ± 3 sigma:

![output spread](ds_vout.png)

The fitted Verilog-A model against the transistors on the same load step (model bench):

![model against transistors](ds_model.png)

## The model

`model/ldo.va` (Verilog-A, OpenVAF; equations in DESIGN.md) is fitted at each corner from block
runs on the transistors (ea, bias and comp extracted): the pass device alone, the bias and
amplifier into the pass gate, the compensation network alone, the boost and the bias's start-up.
The fitted model and the transistors then run the same 0.1 to 3 mA step with 1 us edges (the
step bench), in the same command. Its figures, side by side, from the model bench's log of the
run named above; the speed is the ratio of the two transient analyses' times as ngspice reports
them in that run (reading the kit's models, a fixed cost of about 0.2 s, is left out):

{{model}}

## Layout

The macro and its cells, from `make layout-png` (layout/ldo.py placing the leaves that
layout/ea.py, bias.py, comp.py, ls.py, pass.py, boost.py, linefwd.py and guard.py draw from the
kit's SG13_dev PCells): 185.5 x 183.1 um, pins at its edges, a LEF beside its GDS.

![ldo macro](layout_ldo.png)

The error amplifier (common-centroid input pair, mirror and degeneration resistors interleaved,
dummies and substrate ties), the bias, the compensation (rsil bars in series and the cmim), the
level shifter, the pass device, the boost, the line feed-forward and the guard:

![ea](layout_ea.png)
![bias](layout_bias.png)
![comp](layout_comp.png)
![ls](layout_ls.png)
![pass](layout_pass.png)
![boost](layout_boost.png)
![linefwd](layout_linefwd.png)
![guard](layout_guard.png)

The sequencer through the kit's OpenROAD flow (flow/):

![sequencer, routed](seq_flow.png)
