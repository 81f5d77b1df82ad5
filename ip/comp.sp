* comp: Miller compensation of rutile-wake, Rz (rsil) in series with Cc (cap_cmim)
* Ports: gate out
* Rz ~ (1 + CL/Cc)/gm_pass(0.1 mA) = (1 + 100/4)/1.6 mS ~ 16 kOhm puts its left-half-
* plane zero on the light-load output pole (DR-4); the pole 1/(2*pi*Rz*Cgate), with
* Cgate ~ 0.4 pF, is near 25 MHz, far above the GBW.
.subckt comp gate out
* rsil 0.5u wide, 28 segments of 40u (b = 27 bends): ~2200 squares, ~15 kOhm at
* 7 Ohm/sq; silicided poly for its low spread (+-14%) beside rppd's. With 6 pF,
* 20 segments (11 kOhm) gave PM 81 deg at ff_hot 0.1 mA; with 4 pF they gave 69 deg
* and 28 segments 75 deg (loop bench, schematic)
* (its substrate terminal is node 0, the substrate: the cell has no vss port)
XRZ  gate mid 0 rsil w=0.5u l=40u b=27
* Cc = 52u x 52u cmim, 4.1 pF at 1.5 fF/um^2: GBW = gm1/(2*pi*Cc) ~ 2 MHz (6.1 pF
* gave 1.2 MHz, PSRR(100 kHz) 22 dB against the 25 dB stretch row, and 90 mV of
* undershoot at tt; 4.1 pF gives 1.7 MHz, 26 dB and 72 mV, loop and psrr benches).
* PLUS (top plate) to the Rz side, MINUS (bottom plate, the larger substrate
* capacitance) to out, which the 100 pF load makes a quiet node
XCC  mid out cap_cmim w=52u l=52u
.ends comp
