# Review table

The design review of the plan (DR-1 to DR-8) and the cases raised later
(doc/design_review.rst), each with the test or run that covers it and its state. "Met" means
met in the last whole `signoff run signoff/ldo.toml` on the schematic (leaf cells from `ip/`,
estimated wire loads) at tt, ss_cold and ff_hot; the figures are in README.md.

| finding | what covers it | state |
|---|---|---|
| DR-1 boost stop level before the bias runs | `ip/boost.sp` takes both currents from nb (mirrors of the bias), nothing from pb; rows `wake_light_overshoot` (wake at 0.1 mA, out <= 1.236 V), `boost_precharge` (the gate pre-charged before the amplifier is enabled) and `t_enable` (3 mA), every corner | met |
| DR-2 ideal sinks through off intervals | every bench with an off or pre-charge interval loads out with a resistor (400 Ohm, 12 kOhm); `step` and `run` add the 2.9 mA step only while in regulation; `iq` subtracts the measured load current | met (benches as written) |
| DR-3 slew and wake-up at ss_cold | `ip/ea.sp` tail 14 units (19 uA at ss_cold, bias bench unit current 1.38 uA), degeneration by rppd; rows `t_enable` and `undershoot` at ss_cold | met |
| DR-4 PM at ff_hot, 0.1 mA | `ip/comp.sp` Rz ~15 kOhm rsil with Cc 4.1 pF; rows `pm` and `gm` at 0.1, 1 and 3 mA, every corner | met |
| DR-5 shifters undefined while vdig is absent | `ip/guard.sp` forces every shifter's y = 0; `power` bench (VIN first in 1 us and 1 ms, vdig absent; rows `vin_first_vout`, `vin_first_iin`); `guard` bench (rows `guard_vin_first_fast`, `guard_vin_first_slow`); `brownout` bench, vdig removed while on (rows `vdig_lost_vout`, `vdig_lost_iin`) | met |
| DR-6 vdig before VIN, VIN brown-out | guard's VIN-low detector and vin_ok into the sequencer (en & vin_ok); rows `guard_threshold`, `guard_release`, `ready_after_regulation`; `brownout` bench, en high, VIN stepped in 1 us and ramped over 1 ms (rows `vin_late_vout`, `vin_late_ready`); VIN dipping out of range while running: pending (`power-cases`) | met for VIN arriving late; the dip is pending |
| DR-7 shifter input polarity | each enable through a kit sg13g2_buf_1 (non-inverting) in every bench; row `enables_follow` (run bench: longest disagreement of each VIN-domain enable with its sequencer output) | met |
| DR-8 CI time of the vout row | `vout` has the enables raised in order through the buffers and shifters, without the sequencer, 30 mismatch samples at 4 conditions and 3 corners; a 10 us transient from the off state rather than a DC operating point, which did not converge by Newton and left out at 0 V in some samples (docs/failures.md); about 1 minute a corner on 8 cores; `.ci/run` prints the minutes of each configuration (about 4 in all) | met |
| Case 1 (second review): shifter at high VIN with low vdig | rows `shift_up_hi_vin`, `shift_dn_hi_vin` (ss_cold, VIN 3.6 V), `shift_hold`; `make crossings` (docs/crossings.md) with the slow-NMOS / fast-PMOS crossing | met |
