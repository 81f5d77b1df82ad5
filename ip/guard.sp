* guard: vdig-absent and VIN-low hold for the level shifters, VIN domain, always on
*
* Ports: vin vdig vss hold vin_ok en nb
*   hold    VIN level (0 / VIN): 1 while vdig is absent or VIN is below its working range;
*           drives the hold inputs of the three level shifters
*   vin_ok  vdig level (0 / vdig): 1 when VIN is in range; 0 whenever VIN is absent
*   en      the bias's VIN-level enable (from its level shifter): the regulator is on
*   nb      the bias's NMOS diode: the fast comparison's sink, no current while the bias is off
*
* Two parts (design note, "Supply supervision"):
* Always on, nA. A resistor-free nA reference: the weak-inversion pair M3 (1 unit, 0.6u/20u) :
* M4 (4 units) sets x at about nVT ln 4 over vss; the self-cascode M2 over M1 (each four
* 0.3u/10u in series, on gate g) turns that PTAT voltage into a current of the order of the
* specific current of a 0.3u/40u device, about 2 nA a unit at tt. The PMOS mirror (M5 : M6 :
* M7 = 2 : 3 : 3 fingers) closes the loop with a gain of 1.5. Its nodes settle with a time
* constant of tens of us (nA into the ratio devices' gates), so the start-up brings h to about
* its settled level at once and lets the loop take over from there, without driving the mirror
* past its level. Start-up: Cn holds n near vss while VIN rises, so Mpu pulls xs up (clamped at
* two Vgs by Mxc1, Mxc2) from VIN of about 1.2 V. From xs the follower Msi charges h, drawing
* its current out of pb (so the mirror moves only by what h takes), and the follower Msg lifts
* g to about h's level, so that the self-cascode conducts. Md, 67 units of M3 in W/L, takes
* Mpu's current once h is near its settled level: xs falls, both followers stop, and the loop
* runs on its own; the mirror copy Mn then lifts n to VIN and Mpu turns off. Md also holds xs
* at vss while n lags a VIN step inside the range, so that such a step does not re-fire it.
* vdig absent: Mvd (gate on vdig) pulls a to vss against the mirror copy Mpa; Ca couples a to
* VIN so that a fast VIN edge keeps hold high before the reference runs.
* Slow VIN comparison, which sets the release: Mc (0.6u/100u, gate on vdig, n-well on VIN,
* source on VIN through Mqp) lifts e once VIN > vdig + Vsg(Mc) at the sink current, against Mk1
* (1 unit) plus Mk2 (3 units, steered into e only while ok = 0): release at 4 units, fall at 1.
* One Vsg, so that the threshold moves with vdig and a single device's spread. Mqp, a wide copy
* of the mirror (gate pb), is Mc's supply: while the reference has not started the sinks carry
* nothing and e would rise at any VIN above vdig + Vth, but Mqp carries nothing either, so e
* stays low until the reference runs; once it runs Mqp can pass some 10 to 30 times the
* release's sink current, with a few mV across it at the release. Ce holds e under Mno's threshold
* against its wiring while VIN rises (in the drawn cell pb's track, which rises with VIN while
* the reference is off, runs between VIN tracks, clear of e's).
* Fast, biased from the bias while the regulator is enabled: Mcf (5u/1u, gate on vdig)
* against half an nb unit trips at vdig + Vsg(Mcf); nothing flows while the bias is off. Its
* trip discharges e and sets okb, so that the slow comparison needs its release again.
* Logic: oke = (ok or en) and ef; hold = a or not oke; vin_ok = oke on vdig, tied low while vdig
* is absent. Figures (thresholds, currents) are in the design note with the runs that made them.

.subckt guard vin vdig vss hold vin_ok en nb

* --- nA reference ---
XM3  h h vss vss sg13_hv_nmos w=0.6u l=20u ng=1        ; weak-inversion diode of the pair, 1 unit
XM4  pb h x vss sg13_hv_nmos w=2.4u l=20u ng=4         ; 4 units of M3: x = nVT ln 4 above vss in weak inversion
XM2a g g m2a vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode top (4 in series, 0.3u/40u): saturated, carries 1 I
XM2b m2a g m2b vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode top, 2 of 4
XM2c m2b g m2c vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode top, 3 of 4
XM2d m2c g x vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode top, 4 of 4
XM1a x g m1a vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode bottom (4 in series, 0.3u/40u): triode at Vds = x, sets I
XM1b m1a g m1b vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 2 of 4
XM1c m1b g m1c vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 3 of 4
XM1d m1c g vss vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 4 of 4
XM5  pb pb vin vin sg13_hv_pmos w=1.2u l=20u ng=2      ; mirror diode, 2 fingers of 0.3u/10u; long L for VIN rejection
XM6  h pb vin vin sg13_hv_pmos w=1.8u l=20u ng=3       ; 3 fingers: loop gain 1.5 into the pair
XM7  g pb vin vin sg13_hv_pmos w=1.8u l=20u ng=3       ; 3 fingers into the self-cascode
XCh  h vss cap_cmim w=8u l=8u                          ; 100 fF on h: the sinks' gate node stays put while e and e2 switch (their drain charge kicked h and stalled the transient)

* --- start-up of the reference ---
XMn  n pb vin vin sg13_hv_pmos w=1.2u l=10u ng=4       ; 4 fingers of the 0.3u/10u copy (about 3 nA): lift n and Cn to VIN within about 120 us of power-up, after which Mpu draws nothing (1 finger took over 400 us with this Cn)
XCn  n vss cap_cmim w=12u l=12u                        ; 216 fF: holds n near 1/3 of VIN while VIN rises, against Mpu's gate (75 fF) and Mn's well junction, so that Mpu pulls xs up from VIN of about 1.2 V (with 37 fF n followed VIN to 2/3 and the start-up waited for VIN near 2 V)
XMnl n vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; off device: leakage (pA) lowers n if the reference ever stops
XMpu xs n vin vin sg13_hv_pmos w=0.3u l=100u ng=1      ; on while n is low: raises xs; 0.3u/100u: 0.1 to 0.5 uA at power-up (n at 1/3 of VIN), a few nA while n lags a VIN step by < 1 V, under Md's hold
XMd  xs h vss vss sg13_hv_nmos w=4u l=2u ng=1          ; W/L 2, 67 units of M3: takes Mpu's 0.1 to 0.5 uA with h within about +-40 mV of its settled level, so the start-up stops there; holds xs at vss once running, also while n lags a VIN step (with 4 units of M3 the start-up stopped only with h far above its level)
XMxc1 xs xs xm vss sg13_hv_nmos w=0.3u l=10u ng=1      ; clamp diode, upper: xs at most two Vgs (about 1.7 V), so that Msg cannot lift g far above its level
XMxc2 xm xm vss vss sg13_hv_nmos w=0.3u l=10u ng=1     ; clamp diode, lower
XMsi pb xs h vss sg13_hv_nmos w=0.3u l=1u ng=1         ; follower into h, its current drawn from pb: h reaches its level in about 1 us and the mirror follows what h takes (a pull-down on pb drove the mirror far past its level: h rose to 1.2 to 1.9 V, twice its settled value, and took 20 us to come back)
XMsg vin xs g vss sg13_hv_nmos w=0.3u l=1u ng=1        ; follower into g: g to about h's level, so that M1 conducts and x settles (without it x rose with M4's source and the loop stalled with h held)

* --- vdig absent ---
XMpa a pb vin vin sg13_hv_pmos w=1.5u l=5u ng=5        ; pull-up of a, 5 fingers of 0.3u/5u: after vdig's loss the regulator is off within 2.7 to 4.6 us over the crossings on the macro (0.3u/10u: 25 us at ss_cold_bcs, against the row's 20); it flows through Mvd while vdig is present: the guard's static current at ff_hot 42.7 nA (34.3 with 0.3u/10u)
XMvd a vdig vss vss sg13_hv_nmos w=1u l=1u ng=1        ; on vdig (>= 1.08 V): uA against nA, a = 0; vdig = 0: leakage only
XCa  vin a cap_cmim w=3.7u l=3.7u                      ; 20 fF skew: a follows VIN on a 1 us edge before the reference runs

* --- VIN low ---
XMc  e vdig cs vin sg13_hv_pmos w=0.6u l=100u ng=1    ; compares VIN with vdig: on once VIN > vdig + Vsg; twice the first 0.3u/100u, in weaker inversion, so a sink error moves Vsg less; one device (a series stack's inner nodes stalled the transient)
XMqp cs pb vin vin sg13_hv_pmos w=10u l=1u ng=1        ; Mc's supply, gate pb: no current, so no release, while the reference has not started; W/L 10 (330 of M5's fingers in W/L): about 80 nA at ss_cold, where the mirror's Vsg is least, so that e rises at the release as fast as Mc lets it (with W/L 3, 25 nA there, the release came 3 us after the reference ran), a few mV across it at the release (a series NMOS on h under Mno did the same, but slowed okb through mid-rail to 80-130 ns at the release and vin_ok chattered on the macro)
XMk1 e h vss vss sg13_hv_nmos w=0.6u l=20u ng=1        ; sink, 1 unit of the reference: falling threshold
XMk2 e2 h vss vss sg13_hv_nmos w=1.8u l=20u ng=3       ; sink, 3 more units while VIN is low: rising threshold 4 units
XMsw e okx e2 vss sg13_hv_nmos w=0.3u l=1u ng=1        ; steers Mk2 into e while ok = 0 (hysteresis); gate okx = not ok, a full logic level, so that the loop e, okb, ok, okx has the gain of two inverters and snaps (with okb on its gate the loop's gain at VIN ~1.8 V, 85 C, was under 1: okb dwelt at mid-rail and the transient stopped)
XMsd vin ok e2 vss sg13_hv_nmos w=0.3u l=1u ng=1       ; ... and into VIN while ok = 1, so Mk2 stays saturated: a switched-off Mk2 fell into triode and its gate charge kicked h (timestep too small at h)
XCe2 e2 vss cap_cmim w=2.6u l=2.6u                     ; 10 fF: e2 and ok, the fast nodes of the hysteresis loop, get a capacitance that the
XCok ok vss cap_cmim w=2.6u l=2.6u                     ; transient can follow (with junctions alone, 1 to 3 of 30 runs stopped as ok switched)
XCe  e vss cap_cmim w=6u l=6u                          ; 54 fF: e stays low on a fast VIN edge, against its wiring to h, xs and VIN (about 17 fF in the drawn cell), so that Mno does not release before the reference runs (with 20 fF e reached 0.13 VIN at ff_hot, over Mno's threshold at 3.6 V)
XMpo okb pb vin vin sg13_hv_pmos w=0.9u l=10u ng=3     ; nA pull-up of okb (e moves slowly through mid-rail near the threshold, so no CMOS gate on e)
XMno okb e vss vss sg13_hv_nmos w=1u l=1u ng=1         ; pulls okb low once e rises
XCo  vin okb cap_cmim w=3.7u l=3.7u                    ; 20 fF skew: okb follows VIN (not ok) while VIN rises

* --- fast VIN-low comparison, biased from the bias while the regulator is enabled ---
XMcf ef vdig vin vin sg13_hv_pmos w=5u l=1u ng=1       ; compares VIN with vdig at half a bias unit; 5u: trips at 1.89 / 1.92 / 1.95 V (ss_cold / tt / ff_hot, 1 V/ms, extracted macro); with 10u, some 40 to 60 mV lower, out rose to 1.238 V at ff_hot on the dip to 1.5 V before the trip
XMkf ef nb vss vss sg13_hv_nmos w=1u l=2u ng=1         ; sink, half a unit of nb (about 1 uA at tt): ef falls at 50 V/us; none while disabled
XFp  efb ef vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1   ; efb = not ef
XFn  efb ef vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; efb = not ef
XMte e efb vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; trip: discharges e, so the slow comparison needs its rising threshold again
XF2p ef2 efb vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1  ; ef2 = not efb: a buffered copy of ef for the okb set device
XF2n ef2 efb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; (ef itself drove it first, and the transient stalled as okb switched)
XMto okb ef2 vin vin sg13_hv_pmos w=1u l=0.45u ng=1    ; trip: sets okb

* --- logic, VIN domain (inputs at the rails: no static current) ---
XIp1 ok okb vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1   ; ok = not okb; minimum hv devices
XIn1 ok okb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; ok = not okb
XIp3 okx ok vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1   ; okx = not ok, for the hysteresis switch
XIn3 okx ok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; okx = not ok
XIp2 ab a vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1     ; ab = not a
XIn2 ab a vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; ab = not a; 1u: pulls ab down while a follows a fast VIN rise with vdig absent, so that hold is up by VIN 1 V at ss, -40 C (with 0.3u hold rose only at VIN 1.05 V at ss_cold_3v6 and ss_cold_bcs, drawn guard), and sooner after vdig's loss
XGp1 g1p ok vin vin sg13_hv_pmos w=1u l=0.45u ng=1     ; g1 = not (ok or en)
XGp2 g1 en g1p vin sg13_hv_pmos w=1u l=0.45u ng=1      ; NOR, series pull-up
XGn1 g1 ok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down
XGn2 g1 en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down
XHp1 okep g1 vin vin sg13_hv_pmos w=1u l=0.45u ng=1    ; oke = not (g1 or efb) = (ok or en) and ef
XHp2 oke efb okep vin sg13_hv_pmos w=1u l=0.45u ng=1   ; NOR, series pull-up
XHn1 oke g1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; NOR pull-down
XHn2 oke efb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; NOR pull-down
XCk  oke vss cap_cmim w=2.6u l=2.6u                    ; 10 fF: oke stays low while VIN is too low for the gates
XNp1 hold ab vin vin sg13_hv_pmos w=3u l=0.45u ng=1    ; hold = not (ab and oke); 3u for 3 x 20 fF of shifter inputs and the macro's wire: with 1u, hold reached 0.8 VIN only after VIN passed 1 V on a 1 us ramp at ss, -40 C, 3.6 V (drawn guard)
XNp2 hold oke vin vin sg13_hv_pmos w=3u l=0.45u ng=1   ; second pull-up of the NAND, as XNp1
XNn1 hold ab nn vss sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND pull-down, upper
XNn2 nn oke vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND pull-down, lower

* --- vin_ok, vdig domain: two inverters on vdig, input oke at VIN level (0 when VIN is absent) ---
XDp1 okd oke vdig vdig sg13_hv_pmos w=0.5u l=0.45u ng=1 ; hv: the gate sees VIN; off when oke = VIN > vdig
XDn1 okd oke vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; first inverter on vdig
XDp2 vin_ok okd vdig vdig sg13_hv_pmos w=2u l=0.45u ng=1 ; output inverter: one standard-cell input and the macro's wire to the pin; 2u holds vin_ok against its coupling to okx and g1 (0.5u: vin_ok dipped to 0.86 vdig as ok switched, linestep bench on the extracted macro, tt)
XDn2 vin_ok okd vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; output inverter, 1u for the same wire when vin_ok is low
XDn3 vin_ok a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; vdig absent (a high): vin_ok tied to vss, not left floating between two unpowered devices (a floating vin_ok stalled the transient)

.ends guard
