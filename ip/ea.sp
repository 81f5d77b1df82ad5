* ea: NMOS-input five-transistor error amplifier of rutile-wake (stage 1 of the Miller loop)
* Ports: vin vss fb ref gate nb en enb
*   fb   - feedback (Kelvin sense of VOUT); diode side of the PMOS mirror
*   ref  - 1.2 V reference; output side, so VOUT up moves gate up (negative feedback
*          through the PMOS pass device)
*   gate - output, drives the pass gate and the Miller network
*   nb   - bias from the beta multiplier: NMOS diode w=2u l=2u at I_unit (2 uA at tt)
*   en/enb - VIN-level enable from the level shifter; en = 0: tail off, no current
* gm1 is set by source degeneration (rppd, gm1 ~ 1/(Rs + 1/gm)), so the loop's
* GBW = gm1/(2*pi*Cc) follows R*C and not the tail current (DR-3, DR-4).
* The input pair, the degeneration resistors and the PMOS mirror loads are each four
* equal units a side, separate instances (never m=), so that the drawn cell can place
* them in two rows crossed around one centre (ABBA over BAAB).
.subckt ea vin vss fb ref gate nb en enb

* Tail: 16 units of nb, l=2u as the nb diode, 8u fingers. It sits at Vds ~0.25 V
* against the diode's Vgs, so it copies a little under 16 units: 19.9 / 28.7 / 39.8 uA
* at ss_cold / tt / ff_hot in the regulator at 3 mA (iq bench, schematic), over DR-3's
* 18 uA at ss_cold for the slew charge Cc*(dVout + dVsg) + Cgate*dVsg in 0.6 us; the
* earlier 14 units gave 17 uA at ss_cold (unit 1.38 uA there)
XMT  tail nb   ts   vss sg13_hv_nmos w=32u l=2u ng=4
* Enable switch under the tail: 10u/0.45u drops ~20 mV at 30 uA, keeps headroom
XMEN ts   en   vss  vss sg13_hv_nmos w=10u l=0.45u ng=1

* Input pair, 4 units a side of 10u/2u (40u/2u a side): about 14 uA a side at tt in
* the regulator (half the tail), in weak-to-moderate inversion, low Vgs for the
* headroom line Vgs + I*Rs + Vds,sat <= 1.2 V at ss_cold. L = 2u: the output
* resistance is the NMOS side's (degeneration does not raise gm*ro), so L sets the
* stage gain (1u gave 41 dB at tt); sqrt(W*L) = 9 um a side for a small offset
XM1a d1   fb   s1   vss sg13_hv_nmos w=10u l=2u ng=1
XM1b d1   fb   s1   vss sg13_hv_nmos w=10u l=2u ng=1 ; unit of XM1a
XM1c d1   fb   s1   vss sg13_hv_nmos w=10u l=2u ng=1 ; unit of XM1a
XM1d d1   fb   s1   vss sg13_hv_nmos w=10u l=2u ng=1 ; unit of XM1a
XM2a gate ref  s2   vss sg13_hv_nmos w=10u l=2u ng=1 ; matched to XM1a, same unit
XM2b gate ref  s2   vss sg13_hv_nmos w=10u l=2u ng=1 ; matched unit
XM2c gate ref  s2   vss sg13_hv_nmos w=10u l=2u ng=1 ; matched unit
XM2d gate ref  s2   vss sg13_hv_nmos w=10u l=2u ng=1 ; matched unit

* Degeneration, 4 rppd units of 2u x 19u in series a side (38 squares, ~10 kOhm at
* 260 Ohm/sq): gm1 = 1/(Rs + 1/gm) ~ 55 uS at tt (make design-checks), so GBW =
* gm1/(2*pi*Cc) ~ 2.5 MHz with Cc = 3.5 pF (ip/comp.sp); 2u wide for matching;
* I*Rs ~ 0.14 V of headroom at 14 uA
XRS1a s1  r1a  vss rppd w=2u l=19u b=0
XRS1b r1a r1b  vss rppd w=2u l=19u b=0 ; unit of XRS1a
XRS1c r1b r1c  vss rppd w=2u l=19u b=0 ; unit of XRS1a
XRS1d r1c tail vss rppd w=2u l=19u b=0 ; unit of XRS1a
XRS2a s2  r2a  vss rppd w=2u l=19u b=0 ; matched to XRS1a, same unit
XRS2b r2a r2b  vss rppd w=2u l=19u b=0 ; matched unit
XRS2c r2b r2c  vss rppd w=2u l=19u b=0 ; matched unit
XRS2d r2c tail vss rppd w=2u l=19u b=0 ; matched unit

* PMOS mirror load, 4 units a side of 8u/2u, each two 4u fingers (32u/2u a side, W/L 16
* a side): W*L = 64 um^2 a side for matching (twice the first 2u/4u units' area, half the
* 8u/4u units' that came between). The width sets the cell's systematic offset. The output side's load sits at the pass device's Vsg (0.56 V at ff_hot, 0.1 mA,
* down to 0.81 V at ss_cold), the diode side at the load's own Vsg; the 2u/4u units needed
* 1.31 / 1.38 / 1.48 V at ss_cold / tt / ff_hot (10 / 14 / 20 uA a side), more than that
* Vsd plus a threshold, so the output side left saturation at light load and out sat
* +16.9 mV above ref at ff_hot, 0.1 mA (ea_offset bench, schematic). Units of 8u/2u (two 4u
* fingers at L = 2u, W/L 4 where it was 0.5) bring the load's overdrive down: the output side
* stays in saturation, and what is left is the two sides' Vds difference through the pair's
* and the loads' output conductance: +2.3 / +1.3 / +0.8 mV at 0.1 mA and -1.7 / -1.7 / -2.0 mV
* at 3 mA at ff_hot / tt / ss_cold (ea_offset bench, schematic; the drawn cell's figures are
* signoff/ea.toml's rows offset_light and offset_heavy). L is 2u, not 4u: the d1 node's gate
* area sets how fast the mirror turns on when out first reaches ref in the wake-up (the diode
* side carries nothing until then, with d1 at VIN); 8u/4u units (four times the first area)
* let out overshoot to 1.257 V at the ss_cold_bcs crossing, 0.1 mA, where 6u/3u gave 1.206 V,
* 8u/3u 1.220 V and 8u/2u 1.204 V (wake bench, schematic); 8u/2u also gave the most PSRR at
* 1 kHz, ff_hot, 0.1 mA: 58.1 dB against 56.6 dB (psrr bench, schematic). Longer units at the
* same W/L (12u/6u, 16u/8u) gave the same offset within 0.5 mV (hand runs, ff_hot).
XMP1a d1   d1 hd vin sg13_hv_pmos w=8u l=2u ng=2
XMP1b d1   d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; unit of XMP1a
XMP1c d1   d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; unit of XMP1a
XMP1d d1   d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; unit of XMP1a
XMP2a gate d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; matched to XMP1a, same unit
XMP2b gate d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; matched unit
XMP2c gate d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; matched unit
XMP2d gate d1 hd vin sg13_hv_pmos w=8u l=2u ng=2 ; matched unit
* Head switch, on (enb = 0) while enabled: 12u/0.45u in three 4u fingers (the loads'
* finger, so that it stands in their row), a little wider than the former 10u/0.45u, which
* dropped about 10 mV at 30 uA; common to both mirror halves. Off, it cuts every path
* from VIN through the amplifier, so the disabled amplifier neither sources into nor sinks
* from the gate
XMHD hd   enb vin vin sg13_hv_pmos w=12u l=0.45u ng=3
* Off state: en = 0 ties the mirror gate to VIN (no float); minimum size, off
* (gate at VIN) while enabled. The tail node is left to float when off: tying it
* to vss would let the ref-side device sink current from the gate
XMOFF d1  en  vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends ea
