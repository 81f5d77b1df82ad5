* guard: vdig-absent and VIN-low hold for the level shifters, VIN domain, always on
*
* Ports: vin vdig vss hold vin_ok
*   hold    VIN level (0 / VIN): 1 while vdig is absent or VIN is below its working range;
*           drives the hold inputs of the three level shifters
*   vin_ok  vdig level (0 / vdig): 1 when VIN is in range; 0 whenever VIN is absent
*
* Reference: a resistor-free nA current source. The weak-inversion pair M3 (1x) : M4 (4x)
* sets x at about nVT ln 4 over vss; the self-cascode M2 (4 x 10u, saturated) over M1
* (4 x 10u, triode), both on gate g, turns that PTAT voltage into a current of the order of
* the specific current of a 0.3u/40u device: 2.2 nA at tt, 1.3 nA at ss_cold, 3.0 nA at
* ff_hot, and within +-5 % from VIN 1.4 to 3.6 V. The PMOS mirror (M5 : M6 : M7 = 2 : 3 : 3
* fingers) closes the loop with a gain of 1.5, so the loop gain is above 1 at low current and
* falls through 1 where the self-cascode leaves weak inversion.
* Start-up: n is held near vss by Cn while VIN rises; Mpu then pulls xs high and Ms pulls pb
* down until the mirror copy Mn lifts n to VIN; Md (a copy of M3) then holds xs at vss.
* Running, the start-up draws nothing; Mnl (leakage only) re-arms it if the reference stops.
*
* vdig absent: Mvd (gate on vdig) pulls a to vss against the mirror copy Mpa (about 3.6 nA
* at tt). Ca couples a to VIN so that a fast VIN edge keeps hold high before the reference runs.
* VIN low: Mc (gate on vdig, source and n-well on VIN) lifts e against a sink that copies Mr,
* Mc's own type with its source and n-well on vdig and its gate on vss, so Vsg = vdig. Mr's
* current goes into Mrd (3 units); the sink is Mk1 (1 unit) plus Mk2 (4 units, only while
* okb = 1). Mc has 4x Mr's W/L, so e rises once a device at Vsg = VIN - vdig carries 5/12 of
* its current at Vsg = vdig, and falls below 1/12: in square law VIN_up = vdig + Vth +
* 0.65 (vdig - Vth), VIN_dn = vdig + Vth + 0.29 (vdig - Vth). No reference current enters the
* comparison: the threshold moves with vdig and with a third of Vth's spread.
* okb (not ok) is pulled up by a kick, Mkl (a copy of Mc) through Mks while e is low, and held
* up by a latch, one mirror finger Mlc through Mls while ok = 0, which keeps okb high once VIN
* falls below vdig + Vth and Mkl turns off; Mno pulls okb down once e rises.
* DC operating point: ngspice's gmin stepping loads every node, which pulls pb down and runs
* the nA reference far above its current. A comparison against reference units (the sinks
* were copies of M3 and okb's pull-up a mirror finger) then read "VIN low" from about 1e-9 to
* 3e-6 S of gmin, hold rose, and the regulator had to start from off in the last steps, which
* failed (transient fallback). Now e's devices have their gates on vdig and vss, okb's kick is
* weaker than Mc, and the latch is off while ok = 1: a gmin sweep of the guard alone (3e-5
* to 1e-13 S on every node, continued from one step to the next) keeps okb below 3 uV and hold
* below 0.13 V at the 3 corners and 20 crossings.
* Bench at the 3 corners and 20 crossings (tt ss ff sf fs; -40 27 85 C; VIN 2.7, 3.3, 3.6 V;
* vdig 1.08, 1.2, 1.32 V): vin_up 1.96 to 2.44 V, vin_dn 1.68 to 2.19 V, hysteresis 0.20 to
* 0.35 V.
* vdig is the sequencer's supply; without it hold is 1 anyway, and Mr draws nothing.
* Static VIN current: 15 nA at tt, 22 nA at ff_hot, vdig on (6 / 8 nA vdig off); vdig current
* (Mr) 15 nA at tt, 7 to 27 nA over the crossings.

.subckt guard vin vdig vss hold vin_ok

* --- nA reference ---
XM3  h h vss vss sg13_hv_nmos w=0.3u l=10u ng=1        ; weak-inversion diode of the pair, 1 unit
XM4  pb h x vss sg13_hv_nmos w=1.2u l=10u ng=4         ; 4 units of M3: x = nVT ln 4 above vss in weak inversion
XM2a g g m2a vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode top (4 in series, 0.3u/40u): saturated, carries 1 I
XM2b m2a g m2b vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode top, 2 of 4
XM2c m2b g m2c vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode top, 3 of 4
XM2d m2c g x vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode top, 4 of 4
XM1a x g m1a vss sg13_hv_nmos w=0.3u l=10u ng=1        ; self-cascode bottom (4 in series, 0.3u/40u): triode at Vds = x, sets I
XM1b m1a g m1b vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 2 of 4
XM1c m1b g m1c vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 3 of 4
XM1d m1c g vss vss sg13_hv_nmos w=0.3u l=10u ng=1      ; self-cascode bottom, 4 of 4
XM5  pb pb vin vin sg13_hv_pmos w=0.6u l=10u ng=2      ; mirror diode, 2 fingers of 0.3u/10u; long L for VIN rejection
XM6  h pb vin vin sg13_hv_pmos w=0.9u l=10u ng=3       ; 3 fingers: loop gain 1.5 into the pair
XM7  g pb vin vin sg13_hv_pmos w=0.9u l=10u ng=3       ; 3 fingers into the self-cascode

* --- start-up of the reference ---
XMn  n pb vin vin sg13_hv_pmos w=0.3u l=10u ng=1       ; copy of the reference (0.7 nA) lifts n to VIN once running
XCn  n vss cap_cmim w=5u l=5u                          ; 37 fF: holds n near vss while VIN rises, against Mn's well junction
XMnl n vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; off device: leakage (pA) lowers n if the reference ever stops
XMpu xs n vin vin sg13_hv_pmos w=0.3u l=1u ng=1        ; on while n is low: raises xs
XMd  xs h vss vss sg13_hv_nmos w=0.3u l=10u ng=1       ; copy of M3: holds xs at vss once running
XMs  pb xs vss vss sg13_hv_nmos w=0.3u l=10u ng=1      ; injector: pulls pb down, so the mirror kicks h and g, until n rises

* --- vdig absent ---
XMpa a pb vin vin sg13_hv_pmos w=1.5u l=10u ng=5       ; pull-up of a, 5 fingers: about 3.6 nA at tt, 5 nA at ff_hot
XMvd a vdig vss vss sg13_hv_nmos w=1u l=1u ng=1        ; on vdig (>= 1.08 V): uA against nA, a = 0; vdig = 0: leakage only
XCa  vin a cap_cmim w=3.7u l=3.7u                      ; 20 fF skew: a follows VIN on a 1 us edge before the reference runs

* --- VIN low ---
XMc  e vdig vin vin sg13_hv_pmos w=0.3u l=25u ng=1     ; compares VIN - vdig with Mr at vdig; 4x Mr's W/L; L 25u, not 100u: its gate area slowed e, and vin_ok never fell at -40 C, 3.6 V, vdig 1.08 V
XMr  rd vss vdig vdig sg13_hv_pmos w=0.3u l=100u ng=1  ; Mc's type at Vsg = vdig (n-well on vdig): the comparison's reference, 7-27 nA from vdig; L 100u keeps it that low
XMrd rd rd vss vss sg13_hv_nmos w=0.9u l=10u ng=3      ; diode, 3 units of Mr's current, weak inversion (2-9 nA a unit)
XMk1 e rd vss vss sg13_hv_nmos w=0.3u l=10u ng=1       ; sink, 1 unit (Mr/3): falling threshold at 1/12 of Mc's current at Vsg = vdig
XMk2 e2 rd vss vss sg13_hv_nmos w=1.2u l=10u ng=4      ; sink, 4 more units while okb = 1: rising threshold at 5/12
XMsw e okb e2 vss sg13_hv_nmos w=0.3u l=1u ng=1        ; switches Mk2 in while okb = 1 (hysteresis)
XCe  e vss cap_cmim w=3.7u l=3.7u                      ; 20 fF: e stays low on a fast VIN edge, against Mc's drain junction
XMkl kk vdig vin vin sg13_hv_pmos w=0.3u l=25u ng=1    ; kick current, a copy of Mc: 2-9 nA at the falling threshold (Mc's own current there); over about 2x Mc it would lift okb where gmin holds e low
XMks okb e kk vin sg13_hv_pmos w=0.3u l=1u ng=1        ; kick switch: on while e is low; small, so e carries no large gate
XMlc kl pb vin vin sg13_hv_pmos w=0.3u l=10u ng=1      ; latch current, one finger of the mirror (0.5 I_ref): holds okb at VIN below vdig + Vth, where Mkl is off
XMls okb ok kl vin sg13_hv_pmos w=0.3u l=1u ng=1       ; latch switch on ok: off while ok = 1, so the reference (run up by gmin at DC) cannot lift okb
XMno okb e vss vss sg13_hv_nmos w=1u l=1u ng=1         ; pulls okb low once e rises; uA against nA
XCo  vin okb cap_cmim w=3.7u l=3.7u                    ; 20 fF skew: okb follows VIN (not ok) while VIN rises
XCk  ok vss cap_cmim w=2.6u l=2.6u                     ; 10 fF: ok stays low while VIN is too low for the gates

* --- logic, VIN domain (inputs at the rails: no static current) ---
XIp1 ok okb vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1   ; ok = not okb; minimum hv devices
XIn1 ok okb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; ok = not okb
XIp2 ab a vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1     ; ab = not a
XIn2 ab a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1     ; ab = not a
XNp1 hold ab vin vin sg13_hv_pmos w=1u l=0.45u ng=1    ; hold = not (ab and ok) = a or okb; 1u for 3 x 20 fF of shifter inputs
XNp2 hold ok vin vin sg13_hv_pmos w=1u l=0.45u ng=1    ; second pull-up of the NAND
XNn1 hold ab nn vss sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND pull-down, upper
XNn2 nn ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; NAND pull-down, lower

* --- vin_ok, vdig domain: two inverters on vdig, input ok at VIN level (0 when VIN is absent) ---
XDp1 okd ok vdig vdig sg13_hv_pmos w=0.5u l=0.45u ng=1 ; hv: the gate sees VIN; off when ok = VIN > vdig
XDn1 okd ok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; first inverter on vdig
XDp2 vin_ok okd vdig vdig sg13_hv_pmos w=0.5u l=0.45u ng=1 ; output inverter, drives one standard-cell input (5 fF)
XDn2 vin_ok okd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; output inverter

.ends guard
