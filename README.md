# rutile-wake

rutile-wake is a capless 1.2 V low-dropout regulator for the duty-cycled sensor domain of a
power-management chip on IHP SG13G2. It runs from a 2.7 to 3.6 V input between -40 and 85 C,
feeds a 100 pF on-chip load with 0.1 to 3 mA, draws under 300 nA when off, and is back in
regulation within 3 us of its enable. Its loop is a two-stage Miller OTA whose second stage is the
hv PMOS pass device; a wake-up boost pre-charges the pass gate while the bias starts, and a
SystemVerilog sequencer (10 MHz, 1.2 V domain) orders bias, amplifier and boost. Every analog
device is sg13_hv; resistors and capacitors are the kit's. This landing is the first cut: every
block as hand-written transistors, simulated as schematics with estimated wire loads. Nothing is
drawn yet. The design note is [DESIGN.md](DESIGN.md).

## Block diagram

```
 1.2 V domain (bench)          VIN domain (2.7 - 3.6 V), every device sg13_hv
 --------------------    +----------------------------------------------------------------+
                         | guard: hold = 1 while vdig absent or VIN low -> ls x3 (force 0) |
 clk 10 MHz ---+         |        vin_ok (vdig level) --+                                  |
 en -----------+-> seq <--------------------------------+                                  |
 rst_n --------+  (SV)  --sg13g2_buf_1 x3--> ls x3: en_bias, en_amp, boost (vdig -> VIN)   |
 ready <-------+         | bias: beta multiplier + start-up --- nb ---> ea tail, boost     |
 vdig 1.2 V ------------>|                                                                 |
 vref 1.2 V --(1 kOhm)-->| ea (NMOS 5T, rppd degeneration) -- gate --+-- pass (hv PMOS) --+--> out
                         |   fb <------------------------------------|--------------------+  |
                         | boost: pre-charges gate ------------------+-- comp: Rz -- Cc -- out
                         +----------------------------------------------------------------+
                           load (bench): 100 pF cap_cmim to vss, 0.1 to 3 mA
```

Cells, one `.subckt` a file in `ip/`: `ls` (level shifter), `guard`, `bias`, `ea`, `comp`, `pass`,
`boost`; `ip/ldo.sp` is the top. The sequencer is `rtl/seq.sv`; in ngspice it runs through d_cosim
with Verilator (`rtl/seq_wrap.sv`, built by `make`).

## Results

Every figure below is from one run: `signoff run signoff/ldo.toml` in CI (`.ci/run` on a
clean clone, 2026-12-25, at commit 5e33bae), on the **schematic** (the leaf cells of `ip/` with estimated wire loads;
nothing is drawn or extracted yet). Corners: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, vdig
1.08 V, passives wcs), ff_hot (3.6 V, 85 C, vdig 1.32 V, passives bcs). Where a row runs at
several loads or supplies, the worst of them is given. Its verdict is `SIGNOFF OPEN`: every row
below is met, and what stays open is the parts not built yet (signoff/pending).

| row (specification) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin, 0.1 to 3 mA, 100 pF | >= 50 deg | 77.1 | 78.6 | 76.2 |
| Gain margin | >= 10 dB | 19.4 | 21.2 | 18.3 |
| Enable to within 2%, 3 mA, sequencer acting | <= 3 us | 1.60 | 1.76 | 1.48 |
| Undershoot, 0.1 to 3 mA in 1 us | <= 250 mV | 71 | 75 | 73 |
| Active quiescent current (tt) | <= 60 uA | 29.4 | | |
| Power-down input current (ff_hot) | <= 300 nA | | | 24.8 |
| Output, line and load, mean +- 3 sigma of 30 mismatch samples | 1.164 to 1.236 V | 1.197 to 1.208 | 1.196 to 1.207 | 1.198 to 1.221 |
| PSRR at 1 kHz | >= 45 dB | 65.9 | 60.9 | 52.5 |
| Whole circuit, sequencer acting: worst settled error | <= 3 % | 0.28 | 0.20 | 1.00 |
| Bias start-up | <= 500 ns | 98 | 121 | 92 |
| Stretch: PSRR at 100 kHz | >= 25 dB | 26.1 | 24.3 (missed) | 27.3 |
| Stretch: enable to regulation | <= 1.5 us | 1.60 (missed) | 1.76 (missed) | 1.48 |

Rows of the project's own (same run):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wake at 0.1 mA: highest out (DR-1) | <= 1.236 V | 1.204 | 1.202 | 1.212 |
| Boost pre-charge: VIN less the pass gate when the amplifier is enabled | >= 0.4 V | 0.60 | 0.71 | 0.48 |
| ready after regulation, 3 and 0.1 mA (DR-6) | >= 0 us | 1.02 | 0.86 | 1.14 |
| Enables follow the sequencer (DR-7) | <= 100 ns | 5.1 | 9.1 | 3.9 |
| VIN first, vdig absent: highest out / input current (DR-5) | <= 60 mV / 300 nA | 11.5 / 10.4 | 12.3 / 6.0 | 12.6 / 19.4 |
| en high before VIN (step, ramp): highest out / ready margin (DR-6) | <= 1.236 V / >= 0 us | 1.201 / 1.02 | 1.200 / 0.85 | 1.202 / 1.15 |
| vdig lost while on: out 20 us later / input current (DR-5) | <= 60 mV / 300 nA | 0.0 / 10.4 | 0.0 / 6.0 | 0.002 / 19.3 |
| Level shifter at ss_cold, VIN 3.6 V, vdig 1.08 V: up / down | <= 20 ns | | 7.9 / 4.6 | |
| Guard: vin_ok release VIN / static current | <= 2.7 V / 50 nA | 2.28 | 2.13 | 2.41 / 19.7 |
| Bias after a 1 ms VIN ramp (unit current) | >= 1 uA | 1.99 | 1.38 | 2.79 |

Not yet built, so not in the table (listed in `signoff/pending`): the Verilog-A model and its
agreement row, the sequencer's bench, reset test and OpenROAD flow, the drawn core and the
extracted phase margin, the layout and its fault. The crossings outside the three corners
(`make crossings`, docs/crossings.md) are run outside CI; what fails there is listed as pending.

![Enable to regulation at tt](docs/wake_tt.png)
![Loop gain at tt](docs/loop_tt.png)

The two plots are from `make plots` (the wake and loop benches at tt through `signoff sim`,
schematic).

## Set-up and use

Two commands do all the set-up, from a clone, with the tools below on the machine:

    make typical    # builds the sequencer, then simulates the whole regulator at typical
                    # (enable, load steps, disable, enable again; then the wake-up and the
                    # load step) and prints each figure and the rows it meets
    make test       # makes a Python venv (.venv) and passes the tests of the measurement code

Other targets: `make plots` (the two plots above), `make crossings` (each block's shortest bench at
the crossings the specification's ranges allow, docs/crossings.md), `make design-checks` (the
design note's two checks, docs/design_checks.md). CI is `.ci/run`.

## Tools the project needs

- `signoff`, the project's sign-off: `signoff run signoff/ldo.toml` runs every bench at the
  tt, ss_cold and ff_hot corners (and the mismatch samples) and holds each figure to the
  specification's locked limits (`signoff/ldo.limits.toml`). Only its last line `SIGNOFF PASS`
  is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list,
  `signoff/pending`, which is what is not met or not built yet.
- ngspice 45 with its `vlnggen` script and Verilator (d_cosim), the IHP SG13G2 kit under
  `$PDK_ROOT` (`ihp-sg13g2`), GNU make, and Python 3 (the venv gets numpy, matplotlib and pytest).

## Files

| folder | what |
|---|---|
| `ip/` | the leaf cells and the top, hand-written SPICE, each device with the reason for its size |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `benches/` | one plain ngspice deck per row (loop, wake, step, iq, ioff, vout, psrr, run, bias) and the project's own (power, brownout, shift, guard) |
| `rutile_wake/` | measurements: phase and gain margin, undershoot, settling (numpy), run after the benches |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | pytest tests; `tests/faults/` the planted fault (a deliberate test bug) |
| `tools/` | crossings, design checks and plots |
| `docs/` | review table, design failures, crossings, design checks, plots |
| `doc/` | design review cases |
