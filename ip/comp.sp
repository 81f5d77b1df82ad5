* comp: Miller compensation of rutile-wake, Rz (rsil) in series with Cc (cap_cmim)
* Ports: gate out
* Rz ~ (1 + CL/Cc)/gm_pass(0.1 mA) = (1 + 100/6)/1.6 mS ~ 11 kOhm puts its left-half-
* plane zero on the light-load output pole (DR-4); the pole 1/(2*pi*Rz*Cgate) stays
* far above the GBW.
.subckt comp gate out
* rsil 0.5u wide, 20 segments of 40u (b = 19 bends): ~1600 squares, ~11 kOhm at
* 7 Ohm/sq; silicided poly for its low spread (+-14%) beside rppd's
* (its substrate terminal is node 0, the substrate: the cell has no vss port)
XRZ  gate mid 0 rsil w=0.5u l=40u b=19
* Cc = 64u x 64u cmim, 6.1 pF at 1.5 fF/um^2: GBW = gm1/(2*pi*Cc) ~ 2 MHz.
* PLUS (top plate) to the Rz side, MINUS (bottom plate, the larger substrate
* capacitance) to out, which the 100 pF load makes a quiet node
XCC  mid out cap_cmim w=64u l=64u
.ends comp
