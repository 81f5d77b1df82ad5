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
* M7 = 2 : 3 : 3 fingers) closes the loop with a gain of 1.5. Start-up: n is held near vss by
* Cn while VIN rises; Mpu (0.3u/100u) then pulls xs high and Ms pulls pb down until the mirror
* copy Mn lifts n to VIN; Md (4 units) then holds xs at vss, also while n lags a VIN step
* inside the range, so that such a step does not re-fire it.
* vdig absent: Mvd (gate on vdig) pulls a to vss against the mirror copy Mpa; Ca couples a to
* VIN so that a fast VIN edge keeps hold high before the reference runs.
* Slow VIN comparison, which sets the release: Mc (0.6u/100u, gate on vdig, source and n-well
* on VIN) lifts e once VIN > vdig + Vsg(Mc) at the sink current, against Mk1 (1 unit) plus Mk2
* (3 units, steered into e only while ok = 0): release at 4 units, fall at 1. One Vsg, so that
* the threshold moves with vdig and a single device's spread.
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
XMn  n pb vin vin sg13_hv_pmos w=0.3u l=10u ng=1       ; copy of the reference (0.7 nA) lifts n to VIN once running
XCn  n vss cap_cmim w=5u l=5u                          ; 37 fF: holds n near vss while VIN rises, against Mn's well junction
XMnl n vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; off device: leakage (pA) lowers n if the reference ever stops
XMpu xs n vin vin sg13_hv_pmos w=0.3u l=100u ng=1      ; on while n is low: raises xs; 0.3u/100u: tens of nA at power-up (Vsg = VIN), a few nA while n lags a VIN step by < 1 V, under Md's hold
XMd  xs h vss vss sg13_hv_nmos w=1.2u l=10u ng=4        ; 4 units of M3: holds xs at vss once running, against Mpu while n lags a VIN step (with 0.3u/1u and 1 unit, every in-range VIN rise re-fired the start-up)
XMs  pb xs vss vss sg13_hv_nmos w=0.3u l=10u ng=1      ; injector: pulls pb down, so the mirror kicks h and g, until n rises

* --- vdig absent ---
XMpa a pb vin vin sg13_hv_pmos w=1.5u l=10u ng=5       ; pull-up of a, 5 fingers: about 3.6 nA at tt, 5 nA at ff_hot
XMvd a vdig vss vss sg13_hv_nmos w=1u l=1u ng=1        ; on vdig (>= 1.08 V): uA against nA, a = 0; vdig = 0: leakage only
XCa  vin a cap_cmim w=3.7u l=3.7u                      ; 20 fF skew: a follows VIN on a 1 us edge before the reference runs

* --- VIN low ---
XMc  e vdig vin vin sg13_hv_pmos w=0.6u l=100u ng=1   ; compares VIN with vdig: on once VIN > vdig + Vsg; twice the first 0.3u/100u, in weaker inversion, so a sink error moves Vsg less; one device (a series stack's inner nodes stalled the transient)
XMk1 e h vss vss sg13_hv_nmos w=0.6u l=20u ng=1        ; sink, 1 unit of the reference: falling threshold
XMk2 e2 h vss vss sg13_hv_nmos w=1.8u l=20u ng=3       ; sink, 3 more units while VIN is low: rising threshold 4 units
XMsw e okx e2 vss sg13_hv_nmos w=0.3u l=1u ng=1        ; steers Mk2 into e while ok = 0 (hysteresis); gate okx = not ok, a full logic level, so that the loop e, okb, ok, okx has the gain of two inverters and snaps (with okb on its gate the loop's gain at VIN ~1.8 V, 85 C, was under 1: okb dwelt at mid-rail and the transient stopped)
XMsd vin ok e2 vss sg13_hv_nmos w=0.3u l=1u ng=1       ; ... and into VIN while ok = 1, so Mk2 stays saturated: a switched-off Mk2 fell into triode and its gate charge kicked h (timestep too small at h)
XCe2 e2 vss cap_cmim w=2.6u l=2.6u                     ; 10 fF: e2 and ok, the fast nodes of the hysteresis loop, get a capacitance that the
XCok ok vss cap_cmim w=2.6u l=2.6u                     ; transient can follow (with junctions alone, 1 to 3 of 30 runs stopped as ok switched)
XCe  e vss cap_cmim w=3.7u l=3.7u                      ; 20 fF skew: e stays low on a fast VIN edge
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
XIn2 ab a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1     ; ab = not a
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
