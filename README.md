# rutile-wake

rutile-wake is a capless 1.2 V low-dropout regulator for the duty-cycled sensor domain of a
power-management chip on IHP SG13G2. It runs from a 2.7 to 3.6 V input between -40 and 85 C,
feeds a 100 pF on-chip load with 0.1 to 3 mA, draws under 300 nA when off, and is back in
regulation within 3 us of its enable. Its loop is a two-stage Miller OTA whose second stage is the
hv PMOS pass device; a wake-up boost pre-charges the pass gate while the bias starts, and a
SystemVerilog sequencer (10 MHz, 1.2 V domain) orders bias, amplifier and boost. Every analog
device is sg13_hv; resistors and capacitors are the kit's. Every cell is drawn, one KLayout
script a cell under `layout/`, and the regulator itself is one drawn macro, `ldo` (185.7 x 181.6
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
HOME, 2026-12-25, at commit 16879b4 (31.6 minutes in all: `signoff run signoff/ldo.toml` 17.5,
the crossings 12.1, the eleven other configurations 1.1 together). Every configuration's verdict
is `SIGNOFF PASS`; signoff/pending is empty. **Every regulator row is simulated on the drawn
macro `ldo`, extracted whole** (Magic, capacitance: the eight leaves and the wires between them,
build/signoff/ldo/netlists/); the benches of one block (bias, guard, shift, the model's block
runs) on that leaf's extraction; the enables' kit buffers on the kit's own layout. The sign-off
labels such runs "configured netlists" (its table says "met"). Corners: tt (3.3 V, 27 C), ss_cold
(2.7 V, -40 C, vdig 1.08 V, passives wcs), ff_hot (3.6 V, 85 C, vdig 1.32 V, passives bcs).
Where a row runs at several loads or supplies, the worst of them is given (both ends for a
two-sided row). The four planted faults (two circuit slips, drawn as well as written; one
layout slip; one logic slip) are caught. The datasheet, made from the same run, has every row
at each corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin, 0.1 to 3 mA, 100 pF | >= 50 deg | 72.3 | 73.8 | 73.3 |
| Enable to within 2 %, 3 mA, sequencer acting | <= 3 us | 1.094 | 1.21 | 1.004 |
| Undershoot, 0.1 to 3 mA in 1 us | <= 250 mV | 66.4 | 70 | 72.2 |
| Active quiescent current (tt) | <= 60 uA | 41.9 |  |  |
| Power-down input current (ff_hot) | <= 300 nA |  |  | 43.1 |
| Output, line and load, mean +- 3 sigma of 30 mismatch samples | 1.164 to 1.236 V | 1.196 to 1.21 | 1.196 to 1.208 | 1.197 to 1.228 |
| PSRR at 1 kHz | >= 45 dB | 75.7 | 62.8 | 49.4 |
| Stretch: PSRR at 100 kHz | >= 25 dB | 61.4 | 60.1 | 46.2 |
| Stretch: enable to regulation | <= 1.5 us | 1.094 | 1.21 | 1.004 |
| Whole circuit, sequencer acting: worst settled error (tt) | <= 3 % | 0.325 |  |  |
| Whole circuit, every corner: worst settled error | <= 3 % | 0.325 | 0.221 | 1.387 |
| Gain margin | >= 10 dB | 20.1 | 22 | 18.8 |
| Bias start-up | <= 500 ns | 188.9 | 216.3 | 175.3 |
| Model against the transistors, load-step undershoot | <= 15 % | 0.852 | 0.331 | 3.805 |
| Sequencer's bench around the model: failed checks | <= 0 | 0 |  |  |
| Sequencer's reset test in Icarus: unknown outputs | <= 0 | 0 |  |  |
| Sequencer through the OpenROAD flow: DRC, unrouted, antenna | <= 0 | 0 |  |  |
| Sequencer: setup slack, slow Liberty, 5 % derate | >= 0 ns | 4.032 |  |  |
| Sequencer: hold slack, fast Liberty, 5 % derate | >= 0 ns | 0.125 |  |  |

The sequencer's bench ran 38 cases (6303 checks; the short vin_ok pulses of R-10 among them).
Targets of the design (architecture): PM >= 55 deg on the drawn layout at every corner (72.3 deg
at worst, tt 0.1 mA, on the macro), enable <= 1.5 us at every corner (1.21 us at worst), and
output within ±2 % at 3 sigma: missed at ff_hot (0.1 mA, VIN 3.6 V: up to 1.228 V, 2.3 %; tt and
ss_cold within 0.9 %; the amplifier's systematic offset at light load, DESIGN.md). Both stretch
rows are met at every corner. The model's targets: within 5 % of the transistors on undershoot
(0.9 / 0.3 / 3.8 %: 65.7 against 66.2, 70.1 against 69.9, 69.3 against 72.0 mV; its
transistors are the extracted leaves with 50 fF of gate wire, model/amp.sp) and at least 20
times faster on the same step (its transient analysis 627 / 591 / 653 times shorter).

Rows of the project's own (same run). The supply events (R-7 to R-11): the guard's release over
mismatch, its trip in the running regulator at 1 V/ms and 1 V/us, the line steps (VIN 2.7 <->
3.6 V in 1 us, 25 us and 1 ms after power-up, 3 and 0.1 mA, sequencer acting) and the VIN dips;
the rule script on every drawn cell and on the macro:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wake at 0.1 mA: highest out (DR-1) | <= 1.236 V | 1.205 | 1.203 | 1.218 |
| Boost pre-charge margin over the pass device's 10 uA threshold, 3 mA | >= 0 V | 0.048 | 0.0161 | 0.0803 |
| The same at 0.1 mA | >= 0 V | 0.0427 | 0.0139 | 0.0724 |
| ready after regulation, 3 mA (DR-6) | >= 0 us | 1.53 | 1.414 | 1.62 |
| ready after regulation, 0.1 mA (DR-6) | >= 0 us | 1.733 | 1.653 | 1.783 |
| Enables follow the sequencer, summed disagreement (DR-7) | <= 100 ns | 7.973 | 14.2 | 5.966 |
| VIN first, vdig absent: highest out (DR-5) | <= 60 mV | 38.5 | 48.6 | 25.2 |
| VIN first, vdig absent: input current (DR-5) | <= 300 nA | 23.2 | 15.9 | 33 |
| Shifter rise delay, ss_cold, VIN 3.6 V | <= 20 ns |  | 8.083 |  |
| Shifter fall delay, ss_cold, VIN 3.6 V | <= 20 ns |  | 5.849 |  |
| hold forces the shifter off | >= 1 | 1 | 1 | 1 |
| Bias started after a 1 ms VIN ramp (unit current) | >= 1 uA | 1.996 | 1.383 | 2.792 |
| Guard: hold high, VIN in 1 us, vdig absent (DR-5) | >= 1 | 1 | 1 | 1 |
| Guard: hold high, VIN in 1 ms, vdig absent (DR-5) | >= 1 | 1 | 1 | 1 |
| Guard: release once vdig arrives | >= 1 | 1 | 1 | 1 |
| Guard: vin_ok release VIN | <= 2.7 V | 2.219 | 2.111 | 2.307 |
| Guard: static VIN current, vdig present (ff_hot) | <= 50 nA |  |  | 34.3 |
| en high before VIN: highest out (DR-6) | <= 1.236 V | 1.201 | 1.2 | 1.202 |
| en high before VIN: ready after regulation (DR-6) | >= 0 us | 1.527 | 1.405 | 1.625 |
| vdig lost while on: out 20 us later (DR-5) | <= 0.06 V | 1.5e-08 | 4.83e-09 | 1.18e-06 |
| vdig lost while on: input current (DR-5) | <= 300 nA | 23.4 | 16.5 | 33.2 |
| VIN dip to 1.5 V for 5 us: highest out (R-11) | <= 1.236 V | 1.213 | 1.211 | 1.219 |
| VIN dip to 1.5 V: ready falls | >= 1 | 1 | 1 | 1 |
| VIN dip to 1.5 V: ready after regulation | >= 0 us | 1.536 | 1.419 | 1.629 |
| VIN dip to 2.4 V for 5 us: highest out | <= 1.236 V | 1.206 | 1.206 | 1.207 |
| VIN dip to 2.4 V: error from 3 us after VIN's return | <= 2 % | 0.0371 | 0.0187 | 0.118 |
| Bias start-up, 30 mismatch samples, every sample | <= 500 ns | 215.0 | 259.5 | 196.5 |
| Guard release, 30 mismatch samples, every sample | <= 2.7 V | 2.316 | 2.202 | 2.407 |
| Guard release, mean + 3 sigma of 30 samples (R-8) | <= 2.7 V | 2.349 | 2.23 | 2.443 |
| vin_ok falls above dropout: out at the trip, 1 V/ms (R-11) | >= 1.164 V | 1.2 | 1.199 | 1.201 |
| Guard hysteresis in the regulator, 1 V/ms | >= 0 V | 0.309 | 0.24 | 0.363 |
| Guard hysteresis in the regulator, 1 V/us | >= 0 V | 1.432 | 1.464 | 1.398 |
| Trip at 1 V/us below the 1 V/ms trip by (R-11) | <= 0.1 V | 0.0533 | 0.0586 | 0.0492 |
| Release after a trip, in the regulator | <= 2.7 V | 2.23 | 2.135 | 2.315 |
| Line steps 2.7 <-> 3.6 V in 1 us: highest out (R-7) | <= 1.236 V | 1.209 | 1.21 | 1.222 |
| Line steps: lowest out (R-7) | >= 1.164 V | 1.195 | 1.19 | 1.196 |
| Line steps: least vin_ok, fraction of vdig (R-7) | >= 0.9 | 0.945 | 0.954 | 0.968 |
| Line steps: least ready, fraction of vdig (R-7) | >= 0.9 | 1 | 1 | 1 |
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
| Loop and psrr operating points: out (R-1) | 1.164 to 1.236 V | 1.2 to 1.204 | 1.2 to 1.203 | 1.201 to 1.217 |
| Pass gate below VIN at those points (R-1) | >= 0.3 V | 0.686 | 0.813 | 0.56 |
| PM at ff_hot, VIN 2.7 V (R-1) | >= 50 deg |  |  | 72.9 |
| PSRR at 1 kHz, ff_hot, VIN 2.7 V (R-1) | >= 45 dB |  |  | 59.9 |
| PM at ss_cold, VIN 3.6 V (R-1) | >= 50 deg |  | 73.9 |  |
| Amplifier tail current in the regulator (R-3) | >= 18 uA |  | 19.9 |  |
| Model's gate capacitance over Cc (Miller split) | <= 0.333 | 0.113 | 0.105 | 0.125 |

The crossings (`signoff run signoff/crossings.toml` in the same CI run; the macro extracted; 11
crossings of process, temperature, passives, VIN and vdig): 28 of 28 rows met at every
crossing, `SIGNOFF PASS` (docs/crossings.md: that run's table, written by tools/crossings_doc.py;
`make crossings` makes it anew). The closest: VIN first with vdig absent, out 57.8 mV at
ss_cold_bcs against 60 mV (DESIGN.md, "The drawn leaves and the macro").

The drawn cells and the macro, each signed off on its own in the same CI (its own
configuration: zero DRC errors, LVS match, extracted, one row on the cell alone; the macro also
its LEF, size, pins and obstructions, by the sign-off's lef check):

| cell | size | row on the cell alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ldo (macro) | 185.7 x 181.6 um | PM at 0.1 mA, 100 pF, >= 55 deg | 72.3 | 73.8 | 73.3 |
| ea | 39.4 x 57.7 um | DC gain into the pass gate, >= 40 dB | 45.8 | 45.3 | 44.4 |
| bias | 57.8 x 27.1 um | start-up into its mirrors, <= 500 ns | 188.9 | 216.3 | 175.3 |
| comp | 71.4 x 75.6 um | zero of Rz and Cc, 1.5 to 4 MHz | 3.01 | 3.03 | 3.28 |
| ls | 17.2 x 15.0 um | delay, the larger of rise and fall, 0.2 pF on y and yb, <= 20 ns (at ss_cold only, VIN 2.7 / 3.6 V) | | 8.39 / 8.08 | |
| pass | 19.8 x 13.5 um | drop at 3 mA, gate at the amplifier's floor, VIN 2.7 V, <= 0.2 V (at ss_cold only) | | 0.112 | |
| boost | 45.8 x 27.8 um | the pass device's current at the end of the boost window, 10 to 50 uA | 28.9 | 26.1 | 29.8 |
| linefwd | 50.9 x 77.9 um | current taken from the gate on a 0.9 V/us VIN ramp over Cf dVIN/dt, 0.67 to 1.33 | 0.980 | 0.975 | 0.983 |
| guard | 103.2 x 58.2 um | release threshold, <= 2.7 V | 2.22 | 2.11 | 2.31 |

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
| `benches/` | one plain ngspice deck per row (loop, wake, step, iq, ioff, vout, psrr, run, bias), the project's own (power, brownout, dip, vinlow, linestep, shift, guard), the drawn cells' own (ea_gain, comp_zero, ls_delay, pass_drop, boost_pre, linefwd_ramp; bias and guard serve their drawn cells too; loop serves the macro), and the sequencer's (seq_tb) |
| `rutile_wake/` | measurements: phase and gain margin, undershoot, settling (numpy), run after the benches; the drawing-rule script; the model's fit and bench (numpy, scipy); the sequencer's checker and bench; the flow's report |
| `signoff/` | the sign-off configuration of the regulator (ldo.toml), the locked limits, the crossings' configuration (crossings.toml, its own 11 corners), the drawn cells' configurations (ea, bias, comp, ls, pass, boost, linefwd, guard) and the macro's (macro.toml), the pending list |
| `tests/` | pytest tests; `tests/faults/` the planted faults (deliberate test bugs: two circuit slips, a layout slip, a logic slip) |
| `tools/` | design checks, the datasheet, the crossings record |
| `docs/` | datasheet and its plots, review table, design review cases, design failures, crossings, design checks, layout pictures |
