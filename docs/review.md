# Review table

The design review of the plan (DR-1 to DR-8), the cases raised later (docs/design_review.md)
and the review of the first build (R-1 to R-6), each with the test or run that covers it and
its state. "Met" means met in the last whole `signoff run signoff/ldo.toml` (ea, bias and comp
extracted from their layouts, the other cells schematic, at tt, ss_cold and ff_hot); the
figures and the run are in README.md.

| finding | what covers it | state |
|---|---|---|
| DR-1 boost stop level before the bias runs | `ip/boost.sp` takes both currents from nb (mirrors of the bias), nothing from pb; rows `wake_light_overshoot` (wake at 0.1 mA, out <= 1.236 V), `boost_precharge` (the gate pre-charged before the amplifier is enabled) and `t_enable` (3 mA), every corner | met |
| DR-2 ideal sinks through off intervals | every bench with an off or pre-charge interval loads out with a resistor (400 Ohm, 12 kOhm); `step` and `run` add the 2.9 mA step only while in regulation; `iq` subtracts the measured load current | met (benches as written) |
| DR-3 slew and wake-up at ss_cold | `ip/ea.sp` tail 16 units (19.9 uA at ss_cold in the regulator, iq bench; R-3), degeneration by rppd; rows `t_enable` and `undershoot` at ss_cold | met |
| DR-4 PM at ff_hot, 0.1 mA | `ip/comp.sp` Rz ~15.7 kOhm rsil (16 bars) with Cc 3.5 pF; rows `pm` and `gm` at 0.1, 1 and 3 mA, every corner | met |
| DR-5 shifters undefined while vdig is absent | `ip/guard.sp` forces every shifter's y = 0; `power` bench (VIN first in 1 us and 1 ms, vdig absent; rows `vin_first_vout`, `vin_first_iin`); `guard` bench (rows `guard_vin_first_fast`, `guard_vin_first_slow`); `brownout` bench, vdig removed while on (rows `vdig_lost_vout`, `vdig_lost_iin`) | met |
| DR-6 vdig before VIN, VIN brown-out | guard's VIN-low detector and vin_ok into the sequencer (en & vin_ok); rows `guard_threshold`, `guard_release`, `ready_after_regulation`; `brownout` bench, en high, VIN stepped in 1 us and ramped over 1 ms (rows `vin_late_vout`, `vin_late_ready`); VIN dipping out of range while running: `dip` bench (3.3 V to 1.5 V and to 2.4 V for 5 us at 3 mA, sequencer acting), rows `dip_deep_vout`, `dip_deep_ready_falls`, `dip_deep_ready_late`, `dip_shallow_vout`, `dip_shallow_recover`; the sequencer's side: `seq_tb` (VIN of the model dropped to 2.0 V at cycle 10 and after ready: every output off within one clock of vin_ok falling, a restart from cycle 0; row `seq_bench`) | met for VIN arriving late and for ready after a deep dip; out above 1.236 V after both dips, and a spurious trip after the shallow one: pending, with three attempts in docs/failures.md |
| DR-7 shifter input polarity | each enable through a kit sg13g2_buf_1 (non-inverting) in every bench; row `enables_follow` (run bench: longest disagreement of each VIN-domain enable with its sequencer output); in `seq_tb` each sequencer output reaches the model through a transistor-level sg13g2_buf_1 (row `seq_bench`) | met |
| DR-8 CI time of the vout row | `vout` has the enables raised in order through the buffers and shifters, without the sequencer, 30 mismatch samples at 4 conditions and 3 corners; a 10 us transient from the off state rather than a DC operating point, which did not converge by Newton and left out at 0 V in some samples (docs/failures.md); about 1 minute a corner on 8 cores; `.ci/run` prints the minutes of each configuration (about 4 in all) | met |
| Case 1 (second review): shifter at high VIN with low vdig | rows `shift_up_hi_vin`, `shift_dn_hi_vin` (ss_cold, VIN 3.6 V), `shift_hold`; `make crossings` (docs/crossings.md) with the slow-NMOS / fast-PMOS crossing | met |
| R-1 operating point of the loop and psrr benches | `optran 0 0 0 10n 20u 1u` before `op` in both decks, which quit with no figure unless out is within 3 % of 1.2 V and the pass gate at least 0.3 V below VIN; rows `loop_op_out`, `loop_op_gate`, `psrr_op_out`, `psrr_op_gate`; `pm_fast_low_vin` and `psrr_1k_fast_low_vin` (ff_hot, VIN 2.7 V, 0.1 and 3 mA), `pm_slow_high_vin` (ss_cold, VIN 3.6 V); crossings (crossings/crossings.toml) | met at the three corners; at the fs_hot crossing (VIN 2.7 V, vdig 1.32 V) the decks refuse the operating point, as they should: the guard has not released there (listed under crossings in signoff/pending) |
| R-2 Rz cannot be drawn | `ip/comp.sp`: Rz as 16 straight rsil bars (0.5u x 70u) in series, `comp gate out vss`; drawn so in layout/core.py; LVS in `signoff run signoff/comp.toml` and in signoff/ldo.toml | met |
| R-3 tail current below its budget | tail 16 units; the iq bench prints `itail_ua` (the amplifier's VIN current through a 0 V ammeter in its lead) at every corner; row `ea_tail_slow` (at least 18 uA at ss_cold) | met |
| R-4 mirror loads and degeneration not drawable common-centroid | `ip/ea.sp`: pair, degeneration resistors and PMOS loads each four equal units a side as separate instances; layout/core.py places each in two rows crossed (ABBA over BAAB), with dummies at the MOS row ends; LVS in `signoff run signoff/ea.toml` | met |
| R-5 the kit's deck misses wide-metal spacing and LU.b as worded | `rutile_wake/drawing_rules.py` with tests/test_drawing_rules.py (the R-5 cases among them); bench `rules` with rows `rules_ea_tie`, `rules_bias_tie`, `rules_ea_space`, `rules_comp_space`; planted fault `ea_tie_row` (a dropped tie row: 23 um) | met |
| R-6 the record | signoff/pending rewritten, one reason a row; DESIGN.md and the cells' comments brought to the cells as they are (16 tail units, four units a side, Rz bars, Cc 3.5 pF, A = 3 and B = 4) | done |
