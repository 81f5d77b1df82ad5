rutile-wake ea bench: systematic offset, out - ref in unity feedback through a pass device
* The amplifier alone, closed as in the regulator: VIN = {vdd}, ref = {vref}, en at VIN,
* enb at 0; nb from a bench current {ibias} into an NMOS diode w=2u l=2u (the bias cell's
* unit), set in signoff/ea.toml's corners at the bias cell's unit current there (1.38 /
* 2.0 / 2.79 uA at ss_cold / tt / ff_hot: the bias_slow_ramp row of signoff/ldo.toml,
* extracted), so that the tail carries what it carries in the regulator: this bench reads
* 19.4 / 28.7 / 40.3 uA (itail_ua) against the iq bench's 19.9 / 28.7 / 39.8 uA. The
* next stage is a pass device of the kit as ip/pass.sp draws it, sg13_hv_pmos w=200u
* l=0.45u ng=20, source and bulk at VIN, its drain on out, which closes on fb directly
* (unity feedback, the regulator's DC loop). Loads for 0.1 mA and 3 mA at 1.2 V. No
* mismatch sample: the figure is the design's own offset.
* Prints:
*   offset_light_mv  out - ref at 0.1 mA, in mV
*   offset_heavy_mv  out - ref at 3 mA, in mV
*   itail_ua         the tail current at 3 mA, in uA (against the iq bench's): the
*                    amplifier's current from VIN, which is the tail's
.include ../ip/ea.sp

Vvin  vin 0 {vdd}
Vref  ref 0 {vref}
Ib    vin nb {ibias}
Xmb   nb nb 0 0 sg13_hv_nmos w=2u l=2u
Ven   en 0 {vdd}
Venb  enb 0 0

Vea   vin vea 0
Xdut  vea 0 out ref gate nb en enb ea
Xpass out gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20
Rload out 0 {1.2/1e-4}

.control
set num_threads=1
op
let offset_light_mv = 1000*(v(out) - v(ref))
echo "light: out $&v(out) V, gate $&v(gate) V, d1 $&v(xdut.d1) V"
print offset_light_mv
alter Rload = 400
op
let offset_heavy_mv = 1000*(v(out) - v(ref))
let itail_ua = 1e6*i(Vea)
echo "heavy: out $&v(out) V, gate $&v(gate) V, d1 $&v(xdut.d1) V"
print offset_heavy_mv
print itail_ua
.endc

.end
