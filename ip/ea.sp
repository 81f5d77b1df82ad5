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
.subckt ea vin vss fb ref gate nb en enb

* Tail: 14 units of nb (28 uA at tt; 19 uA at ss_cold, where the unit falls to
* 0.69x) for the slew charge Cc*(dVout + dVsg) + Cgate*dVsg in 0.6 us, >= 18 uA at
* ss_cold (DR-3: 12 units gave 16.6 uA there); l=2u as the nb diode, 7u fingers
XMT  tail nb   ts   vss sg13_hv_nmos w=28u l=2u ng=4
* Enable switch under the tail: 10u/0.45u drops ~20 mV at 28 uA, keeps headroom
XMEN ts   en   vss  vss sg13_hv_nmos w=10u l=0.45u ng=1

* Input pair as two separate devices (never m=) for a common-centroid layout later.
* W/L = 40u/2u puts 12 uA in weak-to-moderate inversion: low Vgs for the headroom
* line Vgs + I*Rs + Vds,sat <= 1.2 V at ss_cold. L = 2u: the output resistance is
* the NMOS side's (degeneration does not raise gm*ro), so L sets the stage gain
* (1u gave 41 dB at tt); sqrt(W*L) = 9 um for a small offset
XM1  d1  fb   s1   vss sg13_hv_nmos w=40u l=2u ng=4
XM2  gate ref s2   vss sg13_hv_nmos w=40u l=2u ng=4 ; matched to XM1, same size

* Degeneration, rppd 2u x 76u (38 sq, ~10 kOhm at 260 Ohm/sq): gm1 = 1/(Rs + 1/gm)
* ~ 53 uS at tt (make design-checks), so GBW = gm1/(2*pi*Cc) ~ 2 MHz with Cc = 4.1 pF;
* wide for matching; I*Rs ~ 0.12 V of headroom
XRS1 s1 tail vss rppd w=2u l=76u b=0
XRS2 s2 tail vss rppd w=2u l=76u b=0 ; matched to XRS1, same size

* PMOS mirror load: l=4u for output resistance and 8u wide for matching
* (W*L = 32 um^2); Vsg ~ 0.95 V puts the balanced gate near the pass device's
* mid-load level
XMP1 d1   d1 hd vin sg13_hv_pmos w=8u l=4u ng=1
XMP2 gate d1 hd vin sg13_hv_pmos w=8u l=4u ng=1 ; matched to XMP1, same size
* Head switch, on (enb = 0) while enabled: 10u/0.45u drops ~10 mV at 28 uA, common
* to both mirror halves. Off, it cuts every path from VIN through the amplifier, so
* the disabled amplifier neither sources into nor sinks from the gate
XMHD hd   enb vin vin sg13_hv_pmos w=10u l=0.45u ng=1
* Off state: en = 0 ties the mirror gate to VIN (no float); minimum size, off
* (gate at VIN) while enabled. The tail node is left to float when off: tying it
* to vss would let the ref-side device sink current from the gate
XMOFF d1  en  vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1

* Estimated wire load of the reference net inside the amplifier
XCREF ref vss cparasitic c=20f
.ends ea
