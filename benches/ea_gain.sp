rutile-wake ea bench: DC gain from the differential input to the pass gate
* The amplifier alone, at its operating point in the regulator: VIN = {vdd}, ref = {vref},
* nb from a 2 uA bench current into an NMOS diode w=2u l=2u (the bias cell's own), en at
* VIN, enb at 0. Its load is the next stage: a pass device of the kit, sg13_hv_pmos
* w=200u l=0.45u ng=20, source and bulk at VIN, drain into 1.2 kOhm (1 mA at 1.2 V).
* The output closes on fb through 1 GH, so that the operating point is the regulating
* one (fb = out ~ ref, gate where the pass device carries 1 mA: about VIN - 1 V), and 1 F
* holds fb at AC ground, so that at 10 Hz the loop is open (without it fb's own gate
* capacitance against 2 pi f L = 63 GOhm left fb following out, and the common-mode
* gain of the pair read as differential gain). An AC volt on ref drives the pair.
* Prints:
*   gain_db  |v(gate) / (v(ref) - v(fb))| at 10 Hz, in dB
.include ../ip/ea.sp

Vvin  vin 0 {vdd}
Vref  ref 0 dc {vref} ac 1
Ib    vin nb 2u
Xmb   nb nb 0 0 sg13_hv_nmos w=2u l=2u
Ven   en 0 {vdd}
Venb  enb 0 0

Xdut  vin 0 fb ref gate nb en enb ea
Xpass out gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20
Rload out 0 1.2k
Lfb   out fb 1G
Cfb   fb 0 1

.control
set num_threads=1
op
echo "op: gate $&v(gate) V, out $&v(out) V, fb $&v(fb) V"
ac lin 1 10 10
let gain = v(gate)/(v(ref)-v(fb))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc

.end
