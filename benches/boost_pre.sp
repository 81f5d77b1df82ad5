boost_pre: the boost cell alone, pre-charging the pass gate
* The boost (ip/boost.sp) on VIN = {vdd}. nb: an ideal 2 uA source into an sg13_hv_nmos diode
* w=2u l=2u, the bias's unit (architecture: 2 uA a unit at tt; held at 2 uA at every corner
* here, so that the figures show the cell and not the bias). The gate is loaded by the device
* it pre-charges: the pass device (ip/pass.sp, sg13_hv_pmos w=200u l=0.45u ng=20, a plain kit
* device here), source and bulk on VIN, drain on out, which a 1.2 V source holds (the
* regulated level, Vds = VIN - 1.2 V, as in the wake bench's edge-of-conduction replica); its
* current is read by a 0 V source in its drain, so Cc's current is not in it. Cc from gate to
* out: a kit cap_cmim of 48u x 48u, the comp cell's Cc (3.5 pF).
* The gate starts at VIN, held there by a copy of the pass cell's pull-up (ip/pass.sp XMPU,
* sg13_hv_pmos w=10u l=0.45u, gate on en) until en rises with boost: en_bias and boost rise
* on the same sequencer cycle. (An .ic on the gate did not hold: with the boost off the gate
* has no DC path, and ngspice's first operating point left it at 1.26 V at ss_cold.)
* boost and en rise and boostb falls at 50 ns with 1 ns edges, the shifters' outputs through
* 1 kOhm. The boost window is 400 ns (rtl/seq.sv: boost from cycle 0 to cycle B = 4 at
* 10 MHz; the amplifier takes the gate at cycle A = 3, after 300 ns).
* Prints, at the end of the window (50 ns + 400 ns = 450 ns; the .meas times are typed):
*   vpre_v     VIN - v(gate): the pass device's Vsg, the pre-charge level
*   ipass_ua   the pass device's drain current there, uA
*   vpre300_v  VIN - v(gate) at 300 ns into the window, where the amplifier is enabled
*   ipass300_ua  the pass device's current there, uA
*   vsg_start_v  VIN - v(gate) just before the edge (near 0: the gate starts at VIN)

.include ../ip/boost.sp

.param tb=50n

vvin  vin 0 {vdd}
vss   vss 0 0

* the bias's unit: 2 uA into the 2u/2u diode on nb
inb   vin nb 2u
xmnb  nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1

* boost / boostb from the level shifter: 1 ns edges, through 1 kOhm
vbs   bs vss pwl(0 0 {tb} 0 {tb+1n} {vdd})
rbs   bs boost 1k
vbbs  bbs vss pwl(0 {vdd} {tb} {vdd} {tb+1n} 0)
rbbs  bbs boostb 1k

ven   ens vss pwl(0 0 {tb} 0 {tb+1n} {vdd})
ren   ens en 1k

xdut  vin vss gate nb boost boostb boost

* the pass device and Cc; out held at 1.2 V by the source that reads the pass current
xpass pd gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20
vipass pd out 0
xcc   gate out cap_cmim w=48u l=48u
vout  out vss 1.2
* the pass cell's pull-up: gate to VIN while en = 0
xmpu  gate en vin vin sg13_hv_pmos w=10u l=0.45u ng=1

* With the boost off, its inner nodes (sr, sg, ra, rb, ns) have no DC path: 1 TOhm from every
* node to ground (at most 3.6 pA a node, as in the wake bench) for the first operating point,
* which at ss_cold otherwise fell to ngspice's transient fallback
.options rshunt=1e12

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(gate) i(vipass)
tran 0.5n 500n 0 1n
let vsg = v(vin) - v(gate)
let ipass = i(vipass)*1e6
meas tran vpre_v find vsg at=450n
meas tran ipass_ua find ipass at=450n
meas tran vpre300_v find vsg at=350n
meas tran ipass300_ua find ipass at=350n
meas tran vsg_start_v find vsg at=49n
echo "vpre_v = $&vpre_v"
echo "ipass_ua = $&ipass_ua"
echo "vpre300_v = $&vpre300_v"
echo "ipass300_ua = $&ipass300_ua"
echo "vsg_start_v = $&vsg_start_v"
.endc
.end
