* linefwd: line feed-forward into the pass gate, rutile-wake
* Ports: vin vss gate ref nb en enb
*   gate   - the pass gate (the error amplifier's output)
*   ref    - the 1.2 V reference; not used inside since XMF's gate is biased by its own
*            replica stack (kept so that the amplifier's ports stand; no current)
*   nb     - the bias's NMOS diode (w=2u l=2u at I_unit, 2 uA at tt)
*   en/enb - the bias's VIN-level enable (from its level shifter), so that the cell starts
*            with the bias, while the boost holds the gate (ip/ldo.sp)
* On a VIN ramp the pass gate must rise with VIN while out stays put, so Cc needs
* Cc*dVIN/dt (3.2 uA at 0.9 V/us). The 5T amplifier gives that only from an input error of
* Cc*dVIN/dt/gm1, about 58 mV (linestep bench: out moved 50 to 76 mV on a 2.7 <-> 3.6 V
* step in 1 us). Here XCF, from VIN to nf, carries that current itself into a class-AB
* node: nf is held by the common-gate XMF (gate vg, drain the pass gate) and the NMOS diode
* XMSF, with XMSD, a half copy of XMSF, returning XMSF's current into the gate through the
* 1:2 PMOS mirror XMPD/XMPF. The current into the gate is the return less XMF's current:
* I(XMSF) - I(XMF), which is, by Kirchhoff at nf, the current that XCF puts into nf (less
* what nf's own capacitance takes). That holds at any level: on a fast rise XMF turns off
* and XMSF takes the whole Cf*dVIN/dt, which comes back into the gate through the mirror;
* on a fast fall XMSF turns off and XMF takes it from the gate. There is no cut-off (a
* class-A sink of I_b gave at most I_b: 1.0 V/us at ss_cold), nf moves only by the Vgs
* that XMSF needs for the edge's current (no node is left to recover), and at DC
* I(XMF) = I(XMSF), so the return and XMF cancel whatever the bias. The bias is set by a
* translinear loop: vg = Vgs(XMFR) + Vgs(XMAR), a one-finger replica of each, at I_r from
* nb, so that XMF and XMSF carry 2 I_r. At the enable nf rises from vss to Vgs(XMSF),
* about 0.7 V, while the boost still holds the gate (vg is kicked up by XMKG from en).
.subckt linefwd vin vss gate ref nb en enb
* Cf = Cc + the pass device's Cgd and the gate wire (3.5 + ~0.1 pF): 49u x 49u cmim;
* PLUS (top plate) on VIN, MINUS (the larger substrate capacitance) on nf, a low-impedance
* node (1/(gm(XMF) + gm(XMSF)), about 10 kOhm at 2.5 uA)
XCF  vin  nf   cap_cmim w=49u l=49u
* XMF: common gate at vg, source nf ~0.7 V, drain the pass gate (>= 1.0 V at the lowest
* gate level, 3 mA, VIN 2.7 V). 8u/1u, weak inversion at 2.5 uA (gm ~60 uS)
XMF  gate vg   nf   vss sg13_hv_nmos w=8u l=1u ng=2   ; two fingers of 4u/1u, so that XMCD and XMFR are one of them
* XMSF: nf's diode, two fingers of 5u/4u: 2 I_r at DC, and whatever Cf*dVIN/dt brings on a
* rise (32 uA on a 100 ns step, nf up to ~1.1 V). l=4u: its mismatch with XMSD moves the
* DC return, hence out's offset
XMSF nf   nf   vss  vss sg13_hv_nmos w=10u l=4u ng=2
* The return: XMSD, one finger of XMSF's two, copies half of XMSF's current; XMCD, one
* finger of XMF's two at vg, holds XMSD's drain at XMSF's Vds (nd = vg - Vgs(XMCD) = nf at
* DC; a copy at 2 V against 0.4 V copied 7 % more); XMPD, a PMOS diode, takes it, and XMPF,
* two fingers of XMPD's, sources twice it into the gate: XMSF's current, for half a branch
* more instead of a whole one. 10u/2u fingers: Vsg - Vt ~0.15 V at 1.5 uA, so XMPF stays
* saturated with the gate 0.56 V below VIN (ff_hot, 0.1 mA); l=2u for its output resistance.
* The 5T's own mirror is not used for this (through it, an extra 8 uA at ff_hot took the
* mirror's output side out of saturation at 0.1 mA: out +42 mV instead of +16 mV)
XMSD nd   nf   vss  vss sg13_hv_nmos w=5u l=4u ng=1  ; one finger of XMSF's two: half its current
XMCD pd   vg   nd   vss sg13_hv_nmos w=4u l=1u ng=1  ; one finger of XMF's two, at XMF's current density
XMPD pd   pd   vin  vin sg13_hv_pmos w=10u l=2u ng=1 ; PMOS diode of the return, one finger of XMPF's two
XMPF gate pd   vin  vin sg13_hv_pmos w=20u l=2u ng=2 ; two fingers of XMPD: twice the copy, XMSF's current
* pd to VIN while disabled (XMPF off); minimum size, off while enabled
XMPDO pd  en   vin  vin sg13_hv_pmos w=0.5u l=0.45u ng=1
* XMF's gate: vg = Vgs(XMFR) + Vgs(XMAR) at I_r. XMFR and XMAR are one finger each of XMF
* and XMSF (XMFR's source on nr, at nf's level, so that its body effect is XMF's), so XMF
* and XMSF, at the same Vgs sum, carry 2 I_r. I_r from nb: XMSB, 1.25u/2u, 5/8 of the 2u/2u
* unit's W/L, through the PMOS pair XMPB/XMPV (1:1, 2u/2u, saturated with vg 1.5 V below
* VIN at 2.7 V). The cell then draws 2 I_r + 1.5 x 2 I_r = 5 I_r, and the regulator's Iq at
* ff_hot is 1.2 uA under that with the class-A cell (iq bench, schematic, 0.1 mA: 56.95
* against 58.13 uA). 1u/2u left nf's pole, (gm(XMF) + gm(XMSF))/(2 pi Cf), at 3 MHz at
* ss_cold: out 1.174 to 1.238 V on 300 ns edges at 0.1 mA there (1.177 to 1.233 V at
* 1.25u; 1.5u, 1.181 to 1.228 V, drew 0.6 uA more than the class-A cell at ff_hot)
XMSB pb   nb   vss  vss sg13_hv_nmos w=1.25u l=2u ng=1  ; 5/8 of a unit of nb: I_r
XMPB pb   pb   vin  vin sg13_hv_pmos w=2u l=2u ng=1  ; PMOS diode of I_r
XMPV vg   pb   vin  vin sg13_hv_pmos w=2u l=2u ng=1  ; copy of XMPB: I_r into the replica stack
XMFR vg   vg   nr   vss sg13_hv_nmos w=4u l=1u ng=1  ; replica of one XMF finger, diode
XMAR nr   nr   vss  vss sg13_hv_nmos w=5u l=4u ng=1  ; replica of one XMSF finger, diode
* XMKG: a MOS capacitor from en to vg (channel on while enabled), one finger of XMF's size
* (the common-gate row's right end, where a dummy stood). en's edge (0 to VIN in ns) puts vg
* near its level at once, where I_r alone took ~100 ns, so that nf rises to Vgs(XMSF) while
* the boost still holds the gate. Without it the wake at 0.1 mA, ss_cold, overshot to
* 1.2357 V (wake bench, extracted macro, with the cell then on the amplifier's enable; 1.203
* V with it, 4u/1u to 5u/4u alike); any excess on vg bleeds through the XMFR/XMAR diodes
XMKG vg   en   vg   vss sg13_hv_nmos w=4u l=1u ng=1
* pb to VIN while disabled (XMPV off, no current into vg); minimum size, off while enabled
XMPBO pb  en   vin  vin sg13_hv_pmos w=0.5u l=0.45u ng=1
* Disabled: vg to vss (XMF and XMCD off, so no current from the gate, which the pass cell
* holds at VIN, into nf); nf to vss, so that XCF holds VIN across it; nd to vss (left
* floating, it stopped the regulator's DC operating point in 2 of 360 vout runs)
XMFGD vg  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; vg to vss while disabled
XMNF  nf  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; nf to vss while disabled
XMNDO nd  enb  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1  ; nd to vss while disabled
.ends linefwd
