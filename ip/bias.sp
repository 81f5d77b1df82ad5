* bias: beta-multiplier current reference with start-up, VIN domain (2.7 - 3.6 V)
*
* Ports: vin vss en enb nb
*   en, enb  complementary VIN-level enables (0 / VIN) from a level shifter
*   nb       gate/drain of the unit NMOS diode (sg13_hv_nmos w=2u l=2u), I_unit = 2 uA at tt;
*            a mirror of n units elsewhere is l=2u, w=n*2u
*
* Core: NMOS pair Q1 (1x) : Q2 (8x) with rppd R1 in Q2's source, hv PMOS mirror M3/M4 on VIN,
* 1 uA a branch: I = dVgs/R1. The core is cascoded by the diode Q1c stacked on Q1 and the
* cascode Q2c, so Q1 and Q2 both sit at Vds = Vgs whatever VIN is. M5 copies the core current
* (x2) into the unit diode M1 on nb, so the nb node (about 0.7 pF of mirror gates) is a plain
* diode-loaded node that settles in C/gm, outside the core's positive-feedback loop.
* Branches at tt, 3.3 V: 1 + 1 + 2 uA = 4 uA.
*
* Start-up: x is held at pb by the weak pull-up Mpu1/Mpu2 (gate nc, source pb). While the core
* is dead (nc = 0, pb = VIN) x is high, and Ms pulls pb down: M3..M5 kick current into the core
* and into nb. Once the core runs, Md (a copy of Q1) pulls x to vss, and the pull-up sees
* Vsg = pb - nc, about 0.5 V at tt (below 0 at ss_cold, 0.9 V at ff_hot 3.6 V): the start-up
* then draws fA at tt and under 1 nA at ff_hot 3.6 V.
*
* Off (en = 0, enb = VIN): pb to vin, nr, nc and nb to vss; Mse breaks the injector's path to vss, and x
* is precharged to VIN (no path to vss) so that the next enable starts at once. Leakage only.

.subckt bias vin vss en enb nb

* --- core: beta multiplier, 1 uA a branch ---
XQ1   nr nr vss vss sg13_hv_nmos w=1u l=2u ng=1    ; core unit diode: 1 uA, moderate inversion; small, so the core's nodes settle in tens of ns
XQ1c  nc nc nr vss sg13_hv_nmos w=1u l=2u ng=1     ; diode stacked on Q1: nc = 2 Vgs biases the cascode Q2c
XQ2   nd nr ns vss sg13_hv_nmos w=8u l=2u ng=8     ; K = 8 fingers of Q1's 1u/2u: dVgs about 125 mV on R1; Q1's pair, separate device
XQ2c  pb nc nd vss sg13_hv_nmos w=1u l=2u ng=1     ; cascode, same as Q1c: holds Q2's drain at nc - Vgs = Q1's Vds (line 0.7 % over 2.7-3.6 V)
XR1   ns vss vss rppd w=1u l=48u b=9               ; 10 x 48u, about 490 squares, 127 kOhm: sets 1 uA a branch at tt; rppd, not rhigh (spread, TC)
XM3   pb pb vin vin sg13_hv_pmos w=1u l=2u ng=1    ; PMOS mirror diode, 1 uA at Vsg about 1.0 V; small gate area keeps pb fast
XM4   nc pb vin vin sg13_hv_pmos w=1u l=2u ng=1    ; 1:1 into the Q1 side; Vds >= 0.8 V at 2.7 V, ss_cold
XM5   nb pb vin vin sg13_hv_pmos w=2u l=2u ng=2    ; 1:2 into nb, two fingers of M3's 1u so both see the same narrow-width Vth

* --- output: the unit diode that every NMOS mirror copies ---
XM1   nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1    ; unit diode (fixed contract): 2 uA at tt

* --- enable ---
XMpoff pb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; off: pb to vin, M3/M4/M5 off; short L for a strong switch
XMnoff nb enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; off: nb to vss, every mirror on nb off; discharges 0.7 pF in a few ns
XMnofr nr enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; off: nr to vss, so Q2 and Md carry no subthreshold current
XMnofc nc enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; off: nc to vss, opens Q2c and arms the pull-up (precharges x)

* --- start-up ---
XMpu1 xu nc pb vin sg13_hv_pmos w=0.3u l=10u ng=1  ; weak pull-up of x from pb, gate nc: on while the core is dead (nc = 0)
XMpu2 x nc xu vin sg13_hv_pmos w=0.3u l=10u ng=1   ; second of the stack: 0.3u/20u halves its current once running
XMd   x nr vss vss sg13_hv_nmos w=1u l=2u ng=1     ; copy of Q1: 1 uA once running pulls x to vss against the pull-up (nA at most)
XMs   pb x xs vss sg13_hv_nmos w=0.3u l=4u ng=1    ; injector: pulls pb to about 1 V for about 15 ns, so M3..M5 kick tens of uA into the core and nb
XMse  xs en vss vss sg13_hv_nmos w=1u l=0.5u ng=1  ; breaks the injector's path while en = 0 (x is precharged high then)

* --- en held low while VIN ramps with vdig absent ---
* en is also the pass cell's gate pull-up enable (ip/ldo.sp: eb). Below VIN ~1 V at ss, -40 C the
* guard's hold and this enable's shifter are subthreshold and leave en undriven; its capacitance
* to VIN (about 19 fF, 12 fF of it the pull-up's own gate over its n-well) lifted en to 0.26 VIN
* on a 1 us VIN ramp, above the pass gate (held near out by Cc), so the 20x wider pass device
* out-conducted its pull-up: out reached 57.8 mV (`signoff sim signoff/crossings.toml power
* --corner ss_cold_bcs`, macro extracted). With 150 fF to vss, en stays under 0.1 VIN: 19.5 mV
* there, the worst of the crossings (same command at each). Hand runs of the bench's 1 us half
* on the macro's netlist at ss_cold_bcs: en tied to vss 10.7 mV (the rest is Cc's kick as the gate
* catches up), 100 fF 25.7 mV, 200 fF 14.5 mV, a 40u pull-up alone 59.4 mV (more gate over VIN).
* cmim, linear; drawn over free substrate inside the cell's outline. It slows en's rise from the
* shifter's 1u/1u latch PMOS: en_bias to en at half VIN 2.7 ns without it, 6.4 ns with it (the
* wake bench's deck at ss_cold, macro extracted, run with and without this capacitor)
XCen  en vss cap_cmim w=10u l=10u

.ends bias
