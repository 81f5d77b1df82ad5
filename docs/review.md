# Review table

The design review of the plan (DR-1 to DR-8), the cases raised later (docs/design_review.md),
the review of the first build (R-1 to R-6), the review of the built regulator (R-7 to R-11
and its lesser findings), the review of the drawn regulator (R-12 to R-14 and its lesser
findings) and the review of the modes plan (MR-1 to MR-5), each with the test or run that covers
it and its state. "Met" means met in the last whole `signoff run signoff/ldo.toml` (the drawn macro extracted
whole, at tt, ss_cold and ff_hot); the figures and the run are in README.md.

| finding | what covers it | state |
|---|---|---|
| DR-1 boost stop level before the bias runs | `ip/boost.sp` takes both currents from nb (mirrors of the bias), nothing from pb; rows `wake_light_overshoot` (wake at 0.1 mA, out <= 1.236 V), `boost_precharge` and `boost_precharge_light` (the gate's pre-charge at the amplifier's enable, less the pass device's 10 uA threshold measured at the corner, at least 0, at 3 and 0.1 mA) and `t_enable` (3 mA), every corner | met |
| DR-2 ideal sinks through off intervals | every bench with an off or pre-charge interval loads out with a resistor (400 Ohm, 12 kOhm); `step` and `run` add the 2.9 mA step only while in regulation; `iq` subtracts the measured load current | met (benches as written) |
| DR-3 slew and wake-up at ss_cold | `ip/ea.sp` tail 16 units (19.9 uA at ss_cold in the regulator, iq bench; R-3), degeneration by rppd; rows `t_enable` and `undershoot` at ss_cold | met |
| DR-4 PM at ff_hot, 0.1 mA | `ip/comp.sp` Rz ~15.7 kOhm rsil (16 bars) with Cc 3.5 pF; rows `pm` and `gm` at 0.1, 1 and 3 mA, every corner | met |
| DR-5 shifters undefined while vdig is absent | `ip/guard.sp` forces every shifter's y = 0; `power` bench (VIN first in 1 us and 1 ms, vdig absent; rows `vin_first_vout`, `vin_first_iin`); `guard` bench (rows `guard_vin_first_fast`, `guard_vin_first_slow`); `brownout` bench, vdig removed while on (rows `vdig_lost_vout`, `vdig_lost_iin`) | met |
| DR-6 vdig before VIN, VIN brown-out | the guard's VIN-low comparisons and vin_ok into the sequencer, which clears at once on vin_ok low (R-10); rows `guard_threshold`, `guard_release`, `ready_after_regulation` and `ready_after_regulation_light`; `brownout` bench, en high, VIN stepped in 1 us and ramped over 1 ms (rows `vin_late_vout`, `vin_late_ready`); VIN dipping out of range while running: `dip` bench (3.3 V to 1.5 V and to 2.4 V for 5 us at 3 mA, sequencer acting), rows `dip_deep_vout`, `dip_deep_ready_falls`, `dip_deep_ready_late`, `dip_shallow_vout`, `dip_shallow_recover`; the sequencer's side: `seq_tb` (VIN of the model dropped to 2.0 V at cycle 10 and after ready, and short vin_ok pulses: every output off at once, a restart from cycle 0; row `seq_bench`) | met (the shallow dip's overshoot, pending before the line feed-forward, with its attempts in docs/failures.md) |
| DR-7 shifter input polarity | each enable through a kit sg13g2_buf_1 (non-inverting) in every bench; row `enables_follow` (run bench: for each enable, the time it disagrees with its sequencer output summed over the run, the largest of the three); in `seq_tb` each sequencer output reaches the model through a transistor-level sg13g2_buf_1 (row `seq_bench`) | met |
| DR-8 CI time of the vout row | `vout` has the enables raised in order through the buffers and shifters, without the sequencer, 30 mismatch samples at 4 conditions and 3 corners; a 10 us transient from the off state rather than a DC operating point, which did not converge by Newton and left out at 0 V in some samples (docs/failures.md); about 1 minute a corner on 8 cores; `.ci/run` prints the minutes of each configuration (about 4 in all) | met |
| Case 1 (second review): shifter at high VIN with low vdig | rows `shift_up_hi_vin`, `shift_dn_hi_vin` (ss_cold, VIN 3.6 V), `shift_hold`; `make crossings` (docs/crossings.md) with the slow-NMOS / fast-PMOS crossing | met |
| R-1 operating point of the loop and psrr benches | `optran 0 0 0 10n 20u 1u` before `op` in both decks, which quit with no figure unless out is within 3 % of 1.2 V and the pass gate at least 0.3 V below VIN; rows `loop_op_out`, `loop_op_gate`, `psrr_op_out`, `psrr_op_gate`; `pm_fast_low_vin` and `psrr_1k_fast_low_vin` (ff_hot, VIN 2.7 V, 0.1 and 3 mA), `pm_slow_high_vin` (ss_cold, VIN 3.6 V); the crossings (signoff/crossings.toml, in CI): with the two-part guard the decks reach the regulating state at fs_hot too | met at the three corners and at the 11 crossings |
| R-2 Rz cannot be drawn | `ip/comp.sp`: Rz as 16 straight rsil bars (0.5u x 70u) in series, `comp gate out vss`; drawn so in layout/comp.py; LVS in `signoff run signoff/comp.toml` and in signoff/ldo.toml | met |
| R-3 tail current below its budget | tail 16 units; the iq bench prints `itail_ua`, the tail current read from the voltages across the amplifier's degeneration resistors against a replica rppd chain in the bench (the same figure to 0.004 uA as the 0 V ammeter in the amplifier's VIN lead that it replaced), at every corner; row `ea_tail_slow` (at least 18 uA at ss_cold) | met |
| R-4 mirror loads and degeneration not drawable common-centroid | `ip/ea.sp`: pair, degeneration resistors and PMOS loads each four equal units a side as separate instances; layout/ea.py places each in two rows crossed (ABBA over BAAB), with dummies at the MOS row ends; LVS in `signoff run signoff/ea.toml` | met |
| R-5 the kit's deck misses wide-metal spacing and LU.b as worded | `rutile_wake/drawing_rules.py` with tests/test_drawing_rules.py (the R-5 cases among them); bench `rules` on every drawn cell and the macro (ea, bias, comp, ls, guard, linefwd, pass, boost, ldo) with rows `rules_CELL_tie` (LU.b, on every cell with an N+ area) and `rules_CELL_space` (on every cell with wide-metal cases); planted fault `ea_tie_row` (a dropped tie row: 23 um) | met |
| R-6 the record | signoff/pending rewritten, one reason a row; DESIGN.md and the cells' comments brought to the cells as they are (16 tail units, four units a side, Rz bars, Cc 3.5 pF, A = 3 and B = 4) | done |
| R-7 a VIN step inside the range trips the guard | `ip/guard.sp`: the start-up's pull-up 0.3u/100u against a 4-unit hold-down (an in-range rise no longer re-fires it), and the slow comparison masked while the regulator is enabled (only the fast one, biased from the bias, can trip then); `linestep` bench: VIN 2.7 <-> 3.6 V in 1 us, 25 us and 1 ms after power-up, 3 and 0.1 mA, sequencer acting; rows `linestep_vin_ok`, `linestep_ready`, `linestep_vout_max`, `linestep_vout_min` (25 us) and `linestep_slow_vin_ok`, `_ready`, `_vout_max`, `_vout_min` (1 ms, benches/linestep_slow.sp, a run for each load and direction); out during the step, the loop's line transient, answered by the line feed-forward `ip/linefwd.sp` (DESIGN.md, "Line transients") | met |
| R-8 the release threshold about 3 sigma from the range's bottom | the guard's ratio devices 0.6u/20u and a wider sensing PMOS (sigma 80 to 85 mV became about 35 mV); row `guard_threshold_3sigma` (mean + 3 sigma of 30 samples at each corner, at most 2.7 V; design target 2.6 V) beside `guard_threshold_mismatch` (every sample) | met |
| R-9 no start at a legal crossing | the crossings configuration, now `signoff/crossings.toml`, run whole by CI: every row at the 11 crossings (the guard's release among them, 2.02 to 2.36 V); docs/crossings.md | met: 28 of 28 rows at every crossing |
| R-10 a short guard trip invisible to the sequencer | `rtl/seq.sv`: vin_ok low clears every flop at once, released through the two-flop synchroniser; `seq_tb` "trips" case: 3 to 15 ns vin_ok pulses between clock edges, in the synchroniser, at cycles 1, 3, 10 and 30, and with en low, checked by `rutile_wake/seq_check.py` (coverage for each span) and `tests/test_seq_check.py` (known answers; the old RTL fails 134 checks); row `seq_bench` | met |
| R-11 overshoot after dropout | the guard's fast VIN-low comparison (one nb unit while enabled) trips inside the dip and latches the slow one off, so the sequencer restarts with the boost (DESIGN.md, "Supply supervision", says why this remedy); `vinlow` bench, VIN 3.3 -> 1.5 -> 3.3 V at 1 V/ms and 1 V/us in the running regulator: rows `guard_trip_regulating` (out within 3 % when vin_ok falls, so above dropout), `guard_trip_fast` (within 100 mV of VIN of the slow-ramp trip), `guard_hysteresis_slow`, `guard_hysteresis_fast`, `guard_release_running`; `dip` rows `dip_deep_vout`, `dip_deep_ready_falls`, `dip_deep_ready_late` | met |
| Lesser: two bias start-up benches, two loads | one deck, `benches/bias.sp` (ea's 16-unit tail and the boost's mirrors on nb), for rows `bias_start`, `bias_start_mismatch`, `bias_slow_ramp` and signoff/bias.toml's `bias_start` | met |
| Lesser: rtl/seq.sv's start-up time from the schematic | the comment gives the extracted 172 to 216 ns (up to 260 ns over mismatch) and why A = 3 keeps margin | done |
| Lesser: boost_precharge's 0.4 V floor below the pass device's threshold at ss_cold | the wake bench measures the pass device's threshold at the corner (a replica at 10 uA, an instrument in the bench); rows `boost_precharge`, `boost_precharge_light` hold the margin over it | met |
| Lesser: enables_follow labelled the longest disagreement | the row's `about` and the run bench's comment say what is summed; figure and limit unchanged | done |
| Lesser: benches/iq.sp re-wires ip/ldo.sp by hand | iq.sp instantiates ip/ldo.sp; the tail current from the voltages across the amplifier's degeneration resistors and a replica rppd in the bench; row `ea_tail_slow` | met |
| Lesser: ip/ea.sp's stale comments | comments only (16 units, about 14 uA a side, Cc 3.5 pF, the loads' Vsg); `signoff run signoff/ea.toml` PASS | done |
| Lesser: systematic offset +17 mV at ff_hot, 0.1 mA, unexplained | explained in DESIGN.md, "Systematic offset at light load" (the output-side load leaves saturation; vout bench and four hand experiments); cured by ea's 8u/2u loads, redrawn: rows `offset_light` and `offset_heavy` in signoff/ea.toml (the ea_offset bench, within ±5 mV at each corner and load: +2.3 mV at worst) | met |
| R-12 the line feed-forward cuts off on a fast VIN edge, then leaves the gate unsunk | `ip/linefwd.sp` class AB (XMSF a diode on nf whose half copy returns its current into the gate; XMF's gate from a replica stack, kicked from en; DESIGN.md, "Line transients", with the capacity per corner: 4.5 / 3 / 3 V/us at tt / ss_cold / ff_hot from linestep runs at 200 to 300 ns edges); `linestep` bench runs 5 to 7 (2.7 -> 3.6 V at 25 us and back at 40 us with 600, 300 and 100 ns edges, sequencer acting, 3 and 0.1 mA); rows `linestep_fast_vout_max`, `_vout_min`, `_vin_ok`, `_ready` (600 ns: in the band, no trip), `linestep_edge_vout_max`, `_vout_min`, `_vin_ok`, `_ready`, `_settled_max`, `_settled_min` (100 ns: within 1.2 V ± 250 mV, no trip, back within 2 % 2 us after each edge), `linestep_300ns_vout_max`, `_vout_min` (stretch: the 300 ns design target) | met |
| R-13 the load release is not measured | `rutile_wake.transient.undershoot` gives the release overshoot and peak; rows `release` (3 -> 0.1 mA, 1 us edge, at most 250 mV) and `release_peak` (stretch: out at most 1.236 V); the datasheet's load-step plot gives both edges' figures at each corner | `release` met; `release_peak` (design target) missed: 1.27 to 1.28 V (DESIGN.md, "The load release") |
| R-14 out leaves the band at the top as VIN sags towards the trip | cause isolated by run: the fb-side input device in triode near VIN 2.0 V, ea's loads needing 1.48 V of Vsg (docs/failures.md); `ip/ea.sp` loads 8u/2u a unit (less Vsg, so d1 sits higher); `vinlow` bench prints out's highest and lowest value before the trip at 1 V/ms, 10 V/ms and 1 V/us; rows `guard_trip_top_slow`, `guard_trip_top_mid`, `guard_trip_top_fast` (at most 1.236 V) and `guard_trip_low_mid` (at least 1.164 V) beside `guard_trip_regulating` | met |
| Lesser (drawn regulator): couplings onto nb (vin_ok 11 fF, eb 13 fF), hold to vin_ok, the guard's nA nodes | each measured by a probed copy of the wake or vinlow bench, extracted against schematic (DESIGN.md, "Couplings in the macro"): nb's track in the guard now runs between VIN tracks (0.02 fF to en and vin_ok); hold/vin_ok, bo/bob and the guard's nA nodes left, with the runs that show why | done |
| Lesser (drawn regulator): out reaches 1.144 V during the load step at ff_hot | row `undershoot` (at most 250 mV) at every corner | met |
| Lesser (drawn regulator): en toggled during the boost and after ready | the reviewer's runs found no fault (the sequence restarts from cycle 0 with the boost, out at most 1.205 V); `seq_tb` case "falls" (en raised, dropped at each cycle 0 to 24 of the sequence and raised again, on the regulator's model, row `seq_bench`); no transistor-level bench repeats the reviewer's runs | no fault found; the transistor-level case not rerun |
| VIN powered up fast: vin_ok released before the guard's nA reference ran, then low for 8 to 18 us | `ip/guard.sp` start-up that lands the reference at its level; release only once it runs; rows `poweron_enable`, `poweron_vin_ok`, `poweron_slow_*` | met |
| Re-enable at 0.1 mA after a short off time: out to 1.54 V at ss_cold | the line feed-forward on the bias's enable, its start over while the boost holds the gate; row `reenable_overshoot` (0.5 and 2 us off) | met |
| MR-1 quiescent current at the fast, hot crossing, with the modes' reference and limit to come | crossings row `iq` (at most 60 uA at every crossing): 55.5 uA at worst (ff_hot_2v7_vdiglo, CI run at c77f582; 57.2 before the class-AB feed-forward); where the current goes and four attempts at the bias's spread in DESIGN.md, "The current budget", and docs/failures.md | 60 uA row met; the 50 uA design target not met; the modes are not built |
| MR-2 trim code 0 at one end of the range | the trimmed reference is not built yet | open: not built |
| MR-3 VIN steps pass through the reference | the internal reference is not built yet; the line-step rows hold with the bench's reference | open: not built |
| MR-4 no pnpMPA mismatch in the kit, trim range too narrow | the reference and its mismatch wrapper are not built yet | open: not built |
| MR-5 no headroom for a cascoded core at 2.7 V, -40 C | the reference's core is not built yet | open: not built |
