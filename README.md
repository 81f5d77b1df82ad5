# rutile-wake

rutile-wake is a capless 1.2 V low-dropout regulator for the duty-cycled sensor domain of a
power-management chip on IHP SG13G2. It runs from a 2.7 to 3.6 V input between -40 and 85 C,
feeds a 100 pF on-chip load with 0.1 to 3 mA, draws under 300 nA when off, and is back in
regulation within 3 us of its enable. Its loop is a two-stage Miller OTA whose second stage is the
hv PMOS pass device; a wake-up boost pre-charges the pass gate while the bias starts, and a
SystemVerilog sequencer (10 MHz, 1.2 V domain) orders bias, amplifier and boost. Every analog
device is sg13_hv; resistors and capacitors are the kit's. Every cell is drawn, one KLayout
script a cell under `layout/`, and the regulator itself is one drawn macro, `ldo` (185.5 x 183.1
um, `layout/ldo.py`, with a LEF for placement): every row of the regulator runs on the macro's
extraction, the wires between the cells included. A two-part supply guard (an always-on nA part that sets
the release, a fast VIN-low comparison biased from the bias while the regulator runs) keeps the
regulator safe through every legal VIN change. The design note is [DESIGN.md](DESIGN.md).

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

Cells, one `.subckt` a file in `ip/`: `ls` (level shifter), `guard`, `bias`, `ea`, `linefwd` (the
line feed-forward), `comp`, `pass`, `boost`; `ip/ldo.sp` is the top. `layout/ea.py`, `bias.py`,
`comp.py`, `ls.py`, `pass.py`, `boost.py`, `linefwd.py` and `guard.py` draw the leaves, and
`layout/ldo.py` places them in the macro. The sequencer is `rtl/seq.sv`; in ngspice it runs through d_cosim
with Verilator (`rtl/seq_wrap.sv`, built by `make`), and it goes through the kit's stock OpenROAD
flow (`flow/run.sh`, 95 x 95 um, 45 cells). The regulator has a behavioural model,
`model/ldo.va` (Verilog-A, OpenVAF), fitted at each corner from block runs on the transistors;
the sequencer's self-checking bench runs around it (`benches/seq_tb.sp`).

![sequencer, routed](docs/seq_flow.png)

## Results

Every figure below is from one run: `.ci/run` on a clean clone beside a copy of shared/, empty
HOME, 2026-12-26, at commit ac9a267 (68.9 minutes in all, nothing else running; the
configurations side by side: `signoff run signoff/ldo.toml` 67.4, the crossings 52.5, the nine
other configurations 0.9 to 2.3 each). The verdict of all eleven is `SIGNOFF PASS`; signoff/pending is empty. **Every
regulator row is simulated on the drawn macro `ldo`, extracted whole** (Magic, capacitance: the
eight leaves and the wires between them, build/signoff/ldo/netlists/); the benches of one block
(bias, guard, shift, the model's block runs) on that leaf's extraction; the enables' kit buffers
on the kit's own layout. The sign-off labels such runs "configured netlists" (its table says
"met"). Corners: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, vdig 1.08 V, passives wcs), ff_hot
(3.6 V, 85 C, vdig 1.32 V, passives bcs). Where a row runs at several loads or supplies, the
worst of them is given (both ends for a two-sided row). The four planted faults (two circuit
slips, drawn as well as written; one layout slip; one logic slip) are caught. The datasheet,
made from the same run, has every row at each corner.

**CI time.** Clean-clone runs of `.ci/run` on this machine's 8 cores: 35.0 minutes at f6fa1ad
(configurations one after another: ldo 19.3, crossings 13.4), 31.6 at 16879b4 (ldo 17.5,
crossings 12.1), 38.8 at 469b5bf (configurations side by side, the faster line edges' runs
added; ldo 37.9, crossings 29.4), and 35.4 at da0b4e0 (the linestep bench's 1 ms runs split into
their own bench, the long benches' rows first, vout's runs 30 % shorter). The CI run that
accepted c77f582 took 49.5 minutes (2969 s), with the poweron bench added and vout's runs
30 % longer again (the enables wait for the guard's release after power-up); the run above,
with the reenable bench added as well, took 68.9 minutes on this machine (a run of c77f582 here
took 72.3 minutes with other simulations beside it, so the two machines' times are not
compared here). The 30-minute aim is not met: the two heavy configurations are bound by the total of their simulations, about 240
core-minutes, and the sign-off starts a configuration's runs in the order of its rows, the
locked rows first (docs/failures.md, "CI took 38.8 minutes").

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin, 0.1 to 3 mA, 100 pF | >= 50 deg | 72.72 | 74.22 | 69.59 |
| Enable to within 2 %, 3 mA, sequencer acting | <= 3 us | 1.112 | 1.234 | 1.017 |
| Undershoot, 0.1 to 3 mA in 1 us | <= 250 mV | 65.89 | 69.7 | 63.39 |
| Active quiescent current (tt) | <= 60 uA | 41.21 |  |  |
| Power-down input current (ff_hot) | <= 300 nA |  |  | 53.4 |
| Output, line and load, mean +- 3 sigma of 30 mismatch samples | 1.164 to 1.236 V | 1.191 to 1.208 | 1.191 to 1.208 | 1.191 to 1.209 |
| PSRR at 1 kHz | >= 45 dB | 75.24 | 63.58 | 58.05 |
| Stretch: PSRR at 100 kHz | >= 25 dB | 61.74 | 58.8 | 56.35 |
| Stretch: enable to regulation | <= 1.5 us | 1.112 | 1.234 | 1.017 |
| Whole circuit, sequencer acting: worst settled error (tt) | <= 3 % | 0.1583 |  |  |
| Whole circuit, every corner: worst settled error | <= 3 % | 0.1583 | 0.1789 | 0.1968 |
| Gain margin | >= 10 dB | 20.07 | 21.75 | 18.88 |
| Bias start-up | <= 500 ns | 189.1 | 216.6 | 175.5 |
| Model against the transistors, load-step undershoot | <= 15 % | 0.7639 | 0.3847 | 0.2966 |
| Sequencer's bench around the model: failed checks | <= 0 | 0 |  |  |
| Sequencer's reset test in Icarus: unknown outputs | <= 0 | 0 |  |  |
| Sequencer through the OpenROAD flow: DRC, unrouted, antenna | <= 0 | 0 |  |  |
| Sequencer: setup slack, slow Liberty, 5 % derate | >= 0 ns | 4.032 |  |  |
| Sequencer: hold slack, fast Liberty, 5 % derate | >= 0 ns | 0.125 |  |  |

The sequencer's bench ran 38 cases (6315 checks; the short vin_ok pulses of R-10 among them).
Targets of the design (architecture): PM >= 55 deg on the drawn layout at every corner (69.6 deg
at worst, ff_hot 0.1 mA, on the macro), enable <= 1.5 us at every corner (1.234 us at worst), and
output within ±2 % at 3 sigma: met at every corner (1.191 to 1.209 V, within 0.8 %; the
amplifier's systematic offset within 2.3 mV, DESIGN.md). Both stretch rows are met at every
corner. The model's targets: within 5 % of the transistors on undershoot (0.8 / 0.4 / 0.3 %:
65.2 against 65.7, 69.8 against 69.5, 63.4 against 63.2 mV) and at least 20 times faster on the
same step (its transient analysis 824 / 778 / 822 times shorter).

Rows of the project's own (same run). The supply events (R-7 to R-11, R-14): the guard's release
over mismatch, its trip in the running regulator at 1 V/ms, 10 V/ms and 1 V/us and out's highest
and lowest value before it, the line steps (VIN 2.7 <-> 3.6 V in 1 us, 25 us and 1 ms after
power-up; in 600, 300 and 100 ns, R-12; 3 and 0.1 mA, sequencer acting), the load release (R-13),
the VIN dips and VIN powered up from 0 with vdig present (in 2 and 100 us, then an enable); the
rule script on every drawn cell and on the macro:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wake at 0.1 mA: highest out (DR-1) | <= 1.236 V | 1.202 | 1.201 | 1.204 |
| Re-enable at 0.1 mA after 0.5 and 2 us off: highest out (DR-1) | <= 1.236 V | 1.202 | 1.202 | 1.204 |
| Boost pre-charge margin over the pass device's 10 uA threshold, 3 mA | >= 0 V | 0.05082 | 0.02414 | 0.08079 |
| The same at 0.1 mA | >= 0 V | 0.04217 | 0.01206 | 0.07286 |
| ready after regulation, 3 mA (DR-6) | >= 0 us | 1.512 | 1.389 | 1.607 |
| ready after regulation, 0.1 mA (DR-6) | >= 0 us | 1.739 | 1.674 | 1.796 |
| Enables follow the sequencer, summed disagreement (DR-7) | <= 100 ns | 15.67 | 22.52 | 12.95 |
| VIN first, vdig absent: highest out (DR-5) | <= 60 mV | 17.49 | 18.61 | 16.21 |
| VIN first, vdig absent: input current (DR-5) | <= 300 nA | 22.09 | 13.51 | 31.98 |
| Shifter rise delay, ss_cold, VIN 3.6 V | <= 20 ns |  | 8.083 |  |
| Shifter fall delay, ss_cold, VIN 3.6 V | <= 20 ns |  | 5.849 |  |
| hold forces the shifter off | >= 1 | 1 | 1 | 1 |
| Bias started after a 1 ms VIN ramp (unit current) | >= 1 uA | 1.996 | 1.383 | 2.792 |
| Guard: hold high, VIN in 1 us, vdig absent (DR-5) | >= 1 | 1 | 1 | 1 |
| Guard: hold high, VIN in 1 ms, vdig absent (DR-5) | >= 1 | 1 | 1 | 1 |
| Guard: release once vdig arrives | >= 1 | 1 | 1 | 1 |
| Guard: vin_ok release VIN | <= 2.7 V | 2.232 | 2.126 | 2.317 |
| Guard: static VIN current, vdig present (ff_hot) | <= 50 nA |  |  | 42.7 |
| en high before VIN: highest out (DR-6) | <= 1.236 V | 1.198 | 1.198 | 1.198 |
| en high before VIN: ready after regulation (DR-6) | >= 0 us | 1.487 | 1.331 | 1.587 |
| VIN from 0 in 2 us, en 4 and 6 us after 2.7 V: enable to within 2 %, 3 mA | <= 3 us | 1.205 | 1.365 | 1.146 |
| VIN from 0 in 2 us: least vin_ok once risen, fraction of vdig | >= 0.9 | 0.9543 | 0.9551 | 0.9516 |
| VIN from 0 in 100 us, en 2 us after 2.7 V: enable to within 2 %, 3 mA | <= 3 us | 1.226 | 1.366 | 1.149 |
| VIN from 0 in 100 us: least vin_ok once risen, fraction of vdig | >= 0.9 | 0.9595 | 0.9591 | 0.9575 |
| vdig lost while on: out 20 us later (DR-5) | <= 0.06 V | 1.466e-08 | 4.925e-09 | 1.177e-06 |
| vdig lost while on: input current (DR-5) | <= 300 nA | 21.7 | 14.96 | 31.68 |
| VIN dip to 1.5 V for 5 us: highest out (R-11) | <= 1.236 V | 1.198 | 1.198 | 1.199 |
| VIN dip to 1.5 V: ready falls | >= 1 | 1 | 1 | 1 |
| VIN dip to 1.5 V: ready after regulation | >= 0 us | 1.502 | 1.382 | 1.598 |
| VIN dip to 2.4 V for 5 us: highest out | <= 1.236 V | 1.202 | 1.206 | 1.2 |
| VIN dip to 2.4 V: error from 3 us after VIN's return | <= 2 % | 0.158 | 0.1579 | 0.1545 |
| Bias start-up, 30 mismatch samples, every sample | <= 500 ns | 210.9 | 252 | 194 |
| Guard release, 30 mismatch samples, every sample | <= 2.7 V | 2.337 | 2.225 | 2.425 |
| Guard release, mean + 3 sigma of 30 samples (R-8) | <= 2.7 V | 2.341 | 2.226 | 2.43 |
| vin_ok falls above dropout: out at the trip, 1 V/ms (R-11) | >= 1.164 V | 1.196 | 1.196 | 1.197 |
| Guard hysteresis in the regulator, 1 V/ms | >= 0 V | 0.3253 | 0.2586 | 0.3768 |
| Guard hysteresis in the regulator, 1 V/us | >= 0 V | 1.437 | 1.471 | 1.402 |
| Trip at 1 V/us below the 1 V/ms trip by (R-11) | <= 0.1 V | 0.05834 | 0.06527 | 0.0536 |
| Release after a trip, in the regulator | <= 2.7 V | 2.247 | 2.153 | 2.328 |
| Highest out before the trip, 1 V/ms (R-14) | <= 1.236 V | 1.198 | 1.198 | 1.198 |
| Highest out before the trip, 10 V/ms (R-14) | <= 1.236 V | 1.198 | 1.198 | 1.198 |
| Lowest out before the trip, 10 V/ms (R-14) | >= 1.164 V | 1.196 | 1.195 | 1.197 |
| Highest out before the trip, 1 V/us (R-14) | <= 1.236 V | 1.198 | 1.198 | 1.198 |
| Line steps 2.7 <-> 3.6 V in 1 us, 25 us after power-up: highest out (R-7) | <= 1.236 V | 1.206 | 1.21 | 1.205 |
| Line steps: lowest out (R-7) | >= 1.164 V | 1.195 | 1.192 | 1.196 |
| Line steps: least vin_ok, fraction of vdig (R-7) | >= 0.9 | 0.9999 | 0.9998 | 0.9999 |
| Line steps: least ready, fraction of vdig (R-7) | >= 0.9 | 1 | 1 | 1 |
| Line steps in 1 us 1 ms after power-up: highest out (R-7) | <= 1.236 V | 1.206 | 1.21 | 1.205 |
| Line steps 1 ms after power-up: lowest out (R-7) | >= 1.164 V | 1.195 | 1.192 | 1.196 |
| Line steps 1 ms after power-up: least vin_ok, fraction of vdig | >= 0.9 | 0.9999 | 0.9998 | 0.9999 |
| Line steps 1 ms after power-up: least ready, fraction of vdig | >= 0.9 | 1 | 1 | 1 |
| Line steps in 600 ns (1.5 V/us): highest out (R-12) | <= 1.236 V | 1.21 | 1.217 | 1.207 |
| Line steps in 600 ns: lowest out (R-12) | >= 1.164 V | 1.192 | 1.187 | 1.195 |
| Line steps in 600 ns: least vin_ok, fraction of vdig | >= 0.9 | 0.9998 | 0.9997 | 0.9999 |
| Line steps in 600 ns: least ready, fraction of vdig | >= 0.9 | 1 | 1 | 1 |
| Line steps in 100 ns (9 V/us): highest out (R-12) | <= 1.45 V | 1.25 | 1.265 | 1.239 |
| Line steps in 100 ns: lowest out (R-12) | >= 0.95 V | 1.137 | 1.123 | 1.15 |
| Line steps in 100 ns: least vin_ok, fraction of vdig | >= 0.9 | 0.9989 | 0.9981 | 0.9992 |
| Line steps in 100 ns: least ready, fraction of vdig | >= 0.9 | 1 | 1 | 1 |
| Line steps in 100 ns: highest out from 2 us after each edge | <= 1.224 V | 1.201 | 1.201 | 1.202 |
| Line steps in 100 ns: lowest out from 2 us after each edge | >= 1.176 V | 1.198 | 1.198 | 1.198 |
| Stretch: line steps in 300 ns: highest out | <= 1.236 V | 1.221 | 1.233 | 1.214 |
| Stretch: line steps in 300 ns: lowest out | >= 1.164 V | 1.187 | 1.176 | 1.19 |
| Load release, 3 to 0.1 mA in 1 us: overshoot (R-13) | <= 250 mV | 74.84 | 80.27 | 69.38 |
| Stretch: load release, highest out (R-13) | <= 1.236 V | 1.276 | 1.281 | 1.271 |
| LU.b on the drawn ea (rule script) | <= 20 um | 11 |  |  |
| LU.b on the drawn bias | <= 20 um | 2.82 |  |  |
| Wide-metal space margin, ea | >= 0 um | 0.1 |  |  |
| Wide-metal space margin, comp | >= 0 um | 0.85 |  |  |
| LU.b on the drawn ls | <= 20 um | 4.82 |  |  |
| LU.b on the drawn guard | <= 20 um | 9.62 |  |  |
| LU.b on the drawn linefwd | <= 20 um | 5.82 |  |  |
| LU.b on the drawn boost | <= 20 um | 2.82 |  |  |
| Wide-metal space margin, guard | >= 0 um | 0.36 |  |  |
| Wide-metal space margin, pass | >= 0 um | 0.19 |  |  |
| Wide-metal space margin, boost | >= 0 um | 0.15 |  |  |
| LU.b on the drawn macro | <= 20 um | 11 |  |  |
| Wide-metal space margin, macro | >= 0 um | 0.1 |  |  |
| Loop and psrr operating points: out (R-1) | 1.164 to 1.236 V | 1.198 to 1.201 | 1.198 to 1.201 | 1.198 to 1.202 |
| Pass gate below VIN at those points (R-1) | >= 0.3 V | 0.6859 | 0.8127 | 0.5593 |
| PM at ff_hot, VIN 2.7 V (R-1) | >= 50 deg |  |  | 69.42 |
| PSRR at 1 kHz, ff_hot, VIN 2.7 V (R-1) | >= 45 dB |  |  | 65.8 |
| PM at ss_cold, VIN 3.6 V (R-1) | >= 50 deg |  | 74.31 |  |
| Amplifier tail current in the regulator (R-3) | >= 18 uA |  | 19.88 |  |
| Model's gate capacitance over Cc (Miller split) | <= 0.333 | 0.1154 | 0.1071 | 0.127 |

The crossings (`signoff run signoff/crossings.toml` in the same CI run; the macro extracted; 11
crossings of process, temperature, passives, VIN and vdig): 28 of 28 rows met at every
crossing, `SIGNOFF PASS` (docs/crossings.md: that run's table, written by tools/crossings_doc.py;
`make crossings` makes it anew). The closest: Iq 55.5 uA at ff_hot_2v7_vdiglo against 60 uA
(the 50 uA design target is not met: DESIGN.md, "The current budget"), and the wake at 0.1 mA,
out 1.204 V at ss_cold_bcs against 1.236 V; VIN first with vdig absent reaches 23.7 mV (57.8
mV before the bias cell's capacitor on eb) against 60 mV; the off current is at most 48.2 nA
(ff_hot_2v7_vdiglo) against 300 nA.

The drawn cells and the macro, each signed off on its own in the same CI (its own
configuration: zero DRC errors, LVS match, extracted, one row on the cell alone; the macro also
its LEF, size, pins and obstructions, by the sign-off's lef check):

| cell | size | row on the cell alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ldo (macro) | 185.5 x 183.1 um | PM at 0.1 mA, 100 pF, >= 55 deg | 72.7 | 74.2 | 69.6 |
| ea | 39.2 x 57.7 um | DC gain into the pass gate, >= 40 dB; systematic offset at 0.1 and 3 mA, within ±5 mV | 45.6; 1.3, -1.7 | 44.8; 0.8, -2.0 | 45.1; 2.3, -1.7 |
| bias | 57.8 x 27.1 um | start-up into its mirrors, <= 500 ns | 189.1 | 216.6 | 175.5 |
| comp | 71.4 x 75.6 um | zero of Rz and Cc, 1.5 to 4 MHz | 3.01 | 3.03 | 3.28 |
| ls | 17.2 x 15.0 um | delay, the larger of rise and fall, 0.2 pF on y and yb, <= 20 ns (at ss_cold only, VIN 2.7 / 3.6 V) | | 8.39 / 8.08 | |
| pass | 19.8 x 13.5 um | drop at 3 mA, gate at the amplifier's floor, VIN 2.7 V, <= 0.2 V (at ss_cold only) | | 0.112 | |
| boost | 45.8 x 27.8 um | the pass device's current at the end of the boost window, 10 to 50 uA | 28.9 | 26.1 | 29.8 |
| linefwd | 50.9 x 77.9 um | current taken from the gate on a 0.9 V/us VIN ramp over Cf dVIN/dt, 0.67 to 1.33 | 0.984 | 0.983 | 0.985 |
| guard | 103.2 x 59.7 um | release threshold, <= 2.7 V | 2.23 | 2.13 | 2.32 |

![ldo macro](docs/layout_ldo.png)

![ea](docs/layout_ea.png)
![bias](docs/layout_bias.png)
![comp](docs/layout_comp.png)
![ls](docs/layout_ls.png)
![pass](docs/layout_pass.png)
![boost](docs/layout_boost.png)
![linefwd](docs/layout_linefwd.png)
![guard](docs/layout_guard.png)

The pictures are from `make layout-png` (layout/*.py).

The datasheet, with every row at each corner and the main curves, is
[docs/datasheet.md](docs/datasheet.md) (`make datasheet`, from the sign-off run named in it).

## Set-up and use

Two commands do all the set-up, from a clone, with the tools below on the machine:

    make typical    # builds the sequencer, then simulates the whole regulator at typical
                    # (enable, load steps, disable, enable again; then the wake-up and the
                    # load step) and prints each figure and the rows it meets
    make test       # makes a Python venv (.venv) and passes the tests of the measurement code

Other targets: `make layout` (every drawn cell's GDS under build/layout/, then the macro's GDS
and LEF, build/layout/ldo.gds and ldo.lef; `make` builds them too),
`make model` (the Verilog-A model's OSDI library, build/model/ldo.osdi; `make` builds it too),
`make layout-png` (docs/layout_*.png), `make datasheet` (docs/datasheet.md and its plots, from the
outputs of a `signoff run signoff/ldo.toml` already made; it simulates nothing), `make crossings` (each
block's shortest bench at the crossings the specification's ranges allow, through the sign-off
command on signoff/crossings.toml, the run CI also makes; docs/crossings.md), `make design-checks` (the design note's
two checks, docs/design_checks.md). CI is `.ci/run`.

## Tools the project needs

- `signoff`, the project's sign-off: `signoff run signoff/ldo.toml` runs every bench at the
  tt, ss_cold and ff_hot corners (and the mismatch samples) and holds each figure to the
  specification's locked limits (`signoff/ldo.limits.toml`). Only its last line `SIGNOFF PASS`
  is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list,
  `signoff/pending`, which is what is not met or not built yet.
- ngspice 45 with its `vlnggen` script and Verilator (d_cosim), OpenVAF (the model), Icarus
  Verilog (the sequencer's reset test), KLayout (the drawn cells and the macro, from the kit's
  SG13_dev PCells), OpenROAD-flow-scripts under `$FLOW_HOME` with its yosys and openroad (the sequencer's
  flow), the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), GNU make and patch, and Python 3
  (the venv gets numpy, scipy, matplotlib, pytest and the klayout package).

## Why the project measures two drawing rules itself

The kit's KLayout DRC deck, as the sign-off runs it, was tried on small drawn cases (design review
R-5): two 1 um Metal1 lines 0.20 um apart over 5 um (M1.e needs 0.22 um), two 1 um Metal2 lines
0.22 um apart (0.24 um) and two 12 um Metal1 plates 0.5 um apart (M1.f, 0.6 um) all passed, since
the deck's two-layer check lets each wide line shield its neighbour; and a 60 um N+ FET area whose
only substrate tie is at one end passed LU.b, which the deck reads as "an FET touching the tie
grown by 20 um". `rutile_wake/drawing_rules.py` therefore measures LU.b (every part of an N+ area
outside an N-well within 20 um of a substrate tie) and the wide-metal spacing rules as the
specification words them, on each drawn GDS; its tests (tests/test_drawing_rules.py) draw those
cases and fail them. The sign-off runs it as the `rules` bench, with rows of the project's own.

## Files

| folder | what |
|---|---|
| `ip/` | the leaf cells and the top, hand-written SPICE, each device with the reason for its size |
| `layout/` | one KLayout script a drawn cell (`ea.py`, `bias.py`, `comp.py`, `ls.py`, `pass.py`, `boost.py`, `linefwd.py`, `guard.py`), the macro (`ldo.py`: the leaves placed and joined, pins, vss ring, LEF) and `kit.py`, the kit's facts they share (layers, the PCell call, ties, vias, labels, writing) |
| `rtl/` | the wake-up sequencer, its d_cosim wrapper and its Icarus reset test |
| `model/` | the regulator's Verilog-A model (`ldo.va`) and the block decks it is fitted from |
| `flow/` | the sequencer through the kit's stock OpenROAD flow (`run.sh`, config.mk, the SDC) |
| `benches/` | one plain ngspice deck per row (loop, wake, step, iq, ioff, vout, psrr, run, bias), the project's own (power, brownout, dip, vinlow, linestep, linestep_slow, shift, guard), the drawn cells' own (ea_gain, ea_offset, comp_zero, ls_delay, pass_drop, boost_pre, linefwd_ramp; bias and guard serve their drawn cells too; loop serves the macro), and the sequencer's (seq_tb) |
| `rutile_wake/` | measurements: phase and gain margin, undershoot, settling (numpy), run after the benches; the drawing-rule script; the model's fit and bench (numpy, scipy); the sequencer's checker and bench; the flow's report |
| `signoff/` | the sign-off configuration of the regulator (ldo.toml), the locked limits, the crossings' configuration (crossings.toml, its own 11 corners), the drawn cells' configurations (ea, bias, comp, ls, pass, boost, linefwd, guard) and the macro's (macro.toml), the pending list |
| `tests/` | pytest tests; `tests/faults/` the planted faults (deliberate test bugs: two circuit slips, a layout slip, a logic slip) |
| `tools/` | design checks, the datasheet, the crossings record |
| `docs/` | datasheet and its plots, review table, design review cases, design failures, crossings, design checks, layout pictures |
