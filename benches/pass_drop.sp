pass_drop: pass cell alone, the drop VIN - out at 3 mA with the gate at the amplifier's floor
* The pass cell (ip/pass.sp; its drawn layout under sign-off) as in the regulator in dropout:
* VIN = {vdd}, en at VIN (the pull-up XMPU off), the gate held at the error amplifier's lowest
* output level, out drawing 3 mA (a current sink, the regulator's full load).
* gate_floor, the amplifier's lowest output level: ip/ea.sp alone as benches/ea_gain.sp biases
* it (nb from 2 uA into the bias cell's NMOS diode w=2u l=2u, ref 1.2 V, en at VIN, enb 0), its
* output loaded by this pass cell (en at VIN, out sinking 3 mA), DC sweep of fb at ss_cold (ss,
* -40 C, res/cap/hbt wcs), VIN 2.7 V, schematic. fb below ref pulls the gate down (fb is the
* mirror's diode side; fb above ref sends the gate to 2.47 V, the pass off): gate 1.28 V at
* fb = 1.20 V (balance), 0.44 V at 1.19, 0.34 V at 1.15, 0.282 V at 1.10, 0.13 V at 0.90,
* 2.5 mV at 0.60 (the gate follows XM2's source, 29 mV above it at 1.10). Taken at fb = 1.10 V,
* out 100 mV under 1.2 V as in dropout, well past the amplifier's linear range (fb 1.19 to 1.25):
* 0.282 V.
* Prints:
*   drop_v  VIN - v(out) at 3 mA, in V
*   gate_v  the gate level used, in V

.param gate_floor=0.282

vvin vin 0 {vdd}
ven en 0 {vdd}
vgate gate 0 {gate_floor}
iload out 0 3m

xdut vin gate out en pass

.control
set num_threads=1
option method=gear reltol=1e-4
op
let drop_v = v(vin) - v(out)
let gate_v = v(gate)
echo "drop_v = $&drop_v"
echo "gate_v = $&gate_v"
.endc
.end
