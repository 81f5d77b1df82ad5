* comp: Miller compensation of rutile-wake, Rz (rsil) in series with Cc (cap_cmim)
* Ports: gate out vss
*   vss - the rsil bars' substrate terminal (the cell's substrate net; no global node)
* Rz ~ (1 + CL/Cc)/gm_pass(0.1 mA) = (1 + 100/3.5)/1.6 mS ~ 18 kOhm (15.7 drawn) puts its
* left-half-plane zero near the light-load output pole (DR-4); the pole 1/(2*pi*Rz*Cgate), with
* Cgate ~ 0.4 pF, is near 25 MHz, far above the GBW.
.subckt comp gate out vss
* Rz: 16 straight rsil bars in series, as drawn (the kit's rsil PCell has no bends).
* Each 0.5u x 70u (140 squares, ~1 kOhm at 7 Ohm/sq): 2240 squares, ~15.7 kOhm in
* all, the value the bent b=27 form had; silicided poly for its low spread (+-14%)
* beside rppd's. With 6 pF, 11 kOhm gave PM 81 deg at ff_hot 0.1 mA; with 4 pF,
* 11 kOhm gave 69 deg and 15 kOhm 75 deg (loop bench, schematic)
XRZ1  gate z1  vss rsil w=0.5u l=70u
XRZ2  z1   z2  vss rsil w=0.5u l=70u
XRZ3  z2   z3  vss rsil w=0.5u l=70u
XRZ4  z3   z4  vss rsil w=0.5u l=70u
XRZ5  z4   z5  vss rsil w=0.5u l=70u
XRZ6  z5   z6  vss rsil w=0.5u l=70u
XRZ7  z6   z7  vss rsil w=0.5u l=70u
XRZ8  z7   z8  vss rsil w=0.5u l=70u
XRZ9  z8   z9  vss rsil w=0.5u l=70u
XRZ10 z9   z10 vss rsil w=0.5u l=70u
XRZ11 z10  z11 vss rsil w=0.5u l=70u
XRZ12 z11  z12 vss rsil w=0.5u l=70u
XRZ13 z12  z13 vss rsil w=0.5u l=70u
XRZ14 z13  z14 vss rsil w=0.5u l=70u
XRZ15 z14  z15 vss rsil w=0.5u l=70u
XRZ16 z15  mid vss rsil w=0.5u l=70u
* Cc = 48u x 48u cmim, 3.5 pF at 1.5 fF/um^2: GBW = gm1/(2*pi*Cc) ~ 2.4 MHz. 6.1 pF
* gave 1.2 MHz, PSRR(100 kHz) 22 dB against the 25 dB stretch row and 90 mV of
* undershoot at tt; 4.1 pF (52u) gave 24.5 dB at ss_cold; 3.5 pF gives 25.8 / 27.5 /
* 28.5 dB at ss_cold / tt / ff_hot with PM 72-73 deg at 0.1 mA and 67-73 mV of
* undershoot (loop, psrr and step benches, schematic).
* PLUS (top plate) to the Rz side, MINUS (bottom plate, the larger substrate
* capacitance) to out, which the 100 pF load makes a quiet node
XCC  mid out cap_cmim w=48u l=48u
.ends comp
