* linefwd: line feed-forward into the pass gate, rutile-wake
* Ports: vin vss gate ref nb en enb
*   gate   - the pass gate (the error amplifier's output)
*   ref    - the 1.2 V reference (a gate bias here: no current)
*   nb     - the bias's NMOS diode (w=2u l=2u at I_unit, 2 uA at tt)
*   en/enb - the amplifier's VIN-level enable (from its level shifter)
* On a VIN ramp the pass gate must rise with VIN while out stays put, so Cc needs
* Cc*dVIN/dt (3.2 uA at 0.9 V/us). The 5T amplifier gives that only from an input error of
* Cc*dVIN/dt/gm1, about 58 mV (linestep bench: out moved 50 to 76 mV on a 2.7 <-> 3.6 V
* step in 1 us). Here XCF, from VIN to nf, a node held near vss, carries that current
* itself: Cf*dVIN/dt enters nf and the common-gate XMF passes it to the gate as that much
* less sink. nf (ref less one Vgs) does not move with VIN; at the enable it rises only
* from vss to ~0.4 V (XMF draws Cf*0.4 V ~1.5 pC from the gate then, while the boost still
* holds it). All devices sit on ports of the amplifier, so this is a cell of its own
* beside the drawn amplifier, not a change of it.
.subckt linefwd vin vss gate ref nb en enb
* Cf = Cc + the pass device's Cgd and the gate wire (3.5 + ~0.1 pF): 49u x 49u cmim;
* PLUS (top plate) on VIN, MINUS (the larger substrate capacitance) on nf, a quiet node
XCF  vin  nf   cap_cmim w=49u l=49u
* XMF: common gate at ref (1.2 V), source nf ~0.4 V, drain the pass gate (>= 0.8 V at
* the lowest gate level). 8u/1u: gm ~0.1 mS at 6 uA, so Cf/gm ~35 ns against a 1 us edge
XMF  gate vg   nf   vss sg13_hv_nmos w=8u l=1u ng=2   ; two fingers of 4u/1u, so that XMCD is one of them
* XMSF: XMF's bias from nb, two fingers of 5u/4u (W/L 2.5): 3.7 / 5.3 / 7.5 uA at ss_cold /
* tt / ff_hot, above Cf*dVIN/dt = 3.2 uA, so XMF stays on while VIN rises at 0.9 V/us (W/L 3
* gave 4.4 / 6.4 / 9.0 uA, and with its return the regulator's Iq reached 65.5 uA at the
* fast and hot crossings, against 60). l=4u: mismatch between XMSF and XMSD moves out's
* offset (6u/2u took out's sigma from 1.5 to 3.4 mV at ss_cold; 12u/4u, 2.4 mV; vout bench,
* 30 samples). Its source is on vss, not on the amplifier's tail switch: sharing it gave the
* amplifier's output device a path from the gate into nf while the amplifier was off,
* which pulled the gate 20 to 45 mV below the boost's level. Off, XMSF carries nothing:
* nf is held at vss and XMF is off
XMSF nf   nb   vss  vss sg13_hv_nmos w=10u l=4u ng=2
* The DC that XMF takes from the gate is given back by a PMOS copy of the same current,
* outside the 5T's mirror (through the mirror, an extra 8 uA at ff_hot took the mirror's
* output side deeper out of saturation at 0.1 mA: out +42 mV instead of +16 mV).
* XMSD and XMCD are a half replica of XMSF and XMF at the same Vds and current density
* (one finger of their two; a sink at 2 V against 0.4 V copied 7 % more: out -7 to -12 mV),
* without the capacitor; XMPD, a PMOS diode, takes their current, and XMPF, two fingers of
* XMPD's, sources twice it into the gate: XMF's current, for half a branch more instead of
* a whole one. 10u/2u fingers: Vsg - Vt ~0.25 V at 7.5 uA (ff_hot), so XMPF stays saturated
* with the gate 0.56 V below VIN (ff_hot, 0.1 mA); l=2u for its output resistance
XMSD nd   nb   vss  vss sg13_hv_nmos w=5u l=4u ng=1 ; one finger of XMSF's two: half its current
XMCD pd   vg   nd   vss sg13_hv_nmos w=4u l=1u ng=1  ; one finger of XMF's two, at XMF's current density
XMPD pd   pd   vin  vin sg13_hv_pmos w=10u l=2u ng=1 ; PMOS diode of the DC return, one finger of XMPF's two
XMPF gate pd   vin  vin sg13_hv_pmos w=20u l=2u ng=2 ; two fingers of XMPD: twice the replica's current, XMF's
* pd to VIN while disabled (XMPF off); minimum size, off while enabled
XMPDO pd  en   vin  vin sg13_hv_pmos w=0.5u l=0.45u ng=1
* XMF's gate: ref while enabled, vss while disabled (XMF off, so no current from the
* gate, which the pass cell holds at VIN, into nf); nf to vss while disabled, so that
* XCF holds VIN across it and nf only rises by ~0.4 V at the enable
XMFG  vg  en   ref  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; passes ref, minimum size: gate load only
XMFGD vg  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; vg to vss while disabled
XMNF  nf  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; nf to vss while disabled
* nd to vss while disabled: left floating, it stopped the regulator's DC operating point
* (gmin and source stepping failed; the transient fallback left the guard holding, out
* 0 V) in 2 of 360 vout runs
XMNDO nd  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends linefwd
