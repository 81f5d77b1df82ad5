# rutile-wake

rutile-wake is a capless 1.2 V low-dropout regulator for the duty-cycled sensor domain of a
power-management chip on IHP SG13G2. It runs from a 2.7 to 3.6 V input between -40 and 85 C,
feeds a 100 pF on-chip load with 0.1 to 3 mA, draws under 300 nA when off, and is back in
regulation within 3 us of its enable. Its loop is a two-stage Miller OTA whose second stage is the
hv PMOS pass device; a wake-up boost pre-charges the pass gate while the bias starts, and a
SystemVerilog sequencer (10 MHz, 1.2 V domain) orders bias, amplifier and boost. Every analog
device is sg13_hv; resistors and capacitors are the kit's. The error amplifier, the bias and the
compensation are drawn (`layout/core.py`) and simulated from their extracted layouts in every row
of the regulator; the level shifters, guard, pass device and boost are hand-written schematics
with estimated wire loads. The design note is [DESIGN.md](DESIGN.md).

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
`boost`; `ip/ldo.sp` is the top. `layout/core.py` draws `ea`, `bias` and `comp`. The sequencer is `rtl/seq.sv`; in ngspice it runs through d_cosim
with Verilator (`rtl/seq_wrap.sv`, built by `make`).

@@RESULTS@@

## Set-up and use

Two commands do all the set-up, from a clone, with the tools below on the machine:

    make typical    # builds the sequencer, then simulates the whole regulator at typical
                    # (enable, load steps, disable, enable again; then the wake-up and the
                    # load step) and prints each figure and the rows it meets
    make test       # makes a Python venv (.venv) and passes the tests of the measurement code

Other targets: `make layout` (the drawn core's GDS under build/layout/; `make` builds it too),
`make layout-png` (docs/layout_*.png), `make plots` (the two plots above), `make crossings` (each
block's shortest bench at the crossings the specification's ranges allow, through the sign-off
command on crossings/crossings.toml; docs/crossings.md), `make design-checks` (the design note's
two checks, docs/design_checks.md). CI is `.ci/run`.

## Tools the project needs

- `signoff`, the project's sign-off: `signoff run signoff/ldo.toml` runs every bench at the
  tt, ss_cold and ff_hot corners (and the mismatch samples) and holds each figure to the
  specification's locked limits (`signoff/ldo.limits.toml`). Only its last line `SIGNOFF PASS`
  is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list,
  `signoff/pending`, which is what is not met or not built yet.
- ngspice 45 with its `vlnggen` script and Verilator (d_cosim), KLayout (the drawn core, from the
  kit's SG13_dev PCells), the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), GNU make, and
  Python 3 (the venv gets numpy, matplotlib, pytest and the klayout package).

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
| `layout/` | `core.py`, the KLayout script that draws ea, bias and comp |
| `crossings/` | the crossings' sign-off configuration (outside CI) |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `benches/` | one plain ngspice deck per row (loop, wake, step, iq, ioff, vout, psrr, run, bias), the project's own (power, brownout, dip, shift, guard), and the drawn cells' own (ea_gain, bias_start, comp_zero) |
| `rutile_wake/` | measurements: phase and gain margin, undershoot, settling (numpy), run after the benches; the drawing-rule script |
| `signoff/` | the sign-off configuration of the regulator (ldo.toml), the locked limits, the drawn cells' configurations (ea, bias, comp), the pending list |
| `tests/` | pytest tests; `tests/faults/` the planted faults (deliberate test bugs: a circuit slip, a layout slip) |
| `tools/` | design checks, plots, the crossings record |
| `docs/` | review table, design failures, crossings, design checks, plots |
| `doc/` | design review cases |
