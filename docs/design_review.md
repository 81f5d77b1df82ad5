# Design review cases

Cases raised by reading the plan and the specification, each with the simulation that shows it
and where it is kept. Figures are schematic; the run that made each is named beside it.

## 1. Level shifter at high VIN with low vdig

The shifter's pull-downs see only vdig on their gates, while the latch PMOS that they must
overpower sees VIN. The hardest point is therefore slow NMOS at -40 C with vdig 1.08 V and VIN
3.6 V, not the 2.7 V point of the first budget: a shifter sized at 2.7 V can stay latched at 0
there, and a DC operating point (the `vout` bench) may still find the "on" solution of the latch
and pass.

What was run: `benches/shift.sp` (a kit buffer on vdig driving `ls`, 0.2 pF on each output, an
enable and a disable transient, then hold) by hand while sizing, at ss, -40 C, 3.6 V, vdig
1.08 V: an NMOS of 1u never flipped, 2u took 211 ns, 4u 14 ns; the 8u of `ip/ls.sp` takes 7.9 ns
up and 4.6 ns down.

Where it is kept:

- rows of the project's own in `signoff/ldo.toml`: `shift_up_hi_vin` and `shift_dn_hi_vin` (at
  most 20 ns) at ss_cold with VIN 3.6 V, run by `signoff run` in CI; `shift_hold` at every
  corner;
- `make crossings` (outside CI) runs the same bench at the slow-NMOS / fast-PMOS crossing
  (mos_sf) and the other crossings the ranges allow, and writes `docs/crossings.md`.
