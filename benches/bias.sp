* bias: start-up time, reference current, own current, off current, slow VIN ramp
*
* One deck for the bias cell's start-up, used by the regulator's configuration
* (signoff/ldo.toml: rows bias_start, bias_start_mismatch, bias_slow_ramp) and by the drawn
* cell's own (signoff/bias.toml: row bias_start).
*
* Run 1 (ramp = 0): VIN = {vdd}; en rises at 0.2 us and falls at 3 us (VIN-level sources through
* 1 kOhm, 5 ns edges, enb their complement: the level shifter's outputs). Run 2 (ramp = 1): VIN
* ramps 0 -> {vdd} in 1 ms with en = VIN following it and enb = 0.
* nb carries the gates of every NMOS mirror of the regulator, all kit sg13_hv_nmos l=2u as
* in the cells: the amplifier tail (ip/ea.sp XMT, w=32u ng=4, 16 units of the 2u unit diode)
* and the boost's two (ip/boost.sp XNMR w=2u, 1 unit, and XNMS w=50u ng=5, 25 units). Their
* drains are held at 1 V, about the nb diode's own Vds (its Vgs, 0.7 to 0.9 V over the
* corners), so that the tail, read through a 0 V ammeter, copies 16 unit currents, and no
* mirror current flows from VIN. (In the regulator the tail's enable switch is still off
* while the bias starts, the amplifier being enabled three clock cycles later; the copy
* here carries its current so that it can be read.)
*
* Prints:
*   t_start_ns  en edge (50 % of VIN at the en pin) to the last entry of the unit current
*               (tail / 16) into +-5 % of its final value
*   iref_ua     final unit current through the mirror: tail / 16, average over 2.5 - 2.95 us
*   ibias_ua    the bias cell's own VIN current, enabled
*   ioff_na     the bias cell's VIN current 2 us after en falls (transient, not .op)
*   ramp_ua     tail / 16 at the end of the 1 ms VIN ramp (must be near iref_ua: it started)

.include ../ip/bias.sp

.param ramp=0 ten=0.2u toff=3u tramp=1m

vin   vin 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
ven1  ens ens2 pwl(0 0 {ten} 0 {ten+5n} {vdd*(1-ramp)} {toff} {vdd*(1-ramp)} {toff+5n} 0)
ven2  ens2 0 pwl(0 0 {tramp} {vdd*ramp})
ren   ens en 1k
venb  enbs 0 pwl(0 {vdd*(1-ramp)} {ten} {vdd*(1-ramp)} {ten+5n} 0 {toff} 0 {toff+5n} {vdd*(1-ramp)})
renb  enbs enb 1k

xdut  vin 0 en enb nb bias

* the mirrors on nb: amplifier tail (read) and the boost's reference and strong sink
xtail  dtail nb 0 0 sg13_hv_nmos w=32u l=2u ng=4
vitail vd1 dtail 0
xbr    vd1 nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
xbs    vd1 nb 0 0 sg13_hv_nmos w=50u l=2u ng=5
vd1   vd1 0 1

.options method=gear

.control
set num_threads=1

* run 1: enable, disable
tran 1n 5u
let itail = i(vitail)/16*1e6
let ivin = -i(vin)
let enrel = v(en)/v(vin)
meas tran t_en when enrel=0.5 rise=1
meas tran m_ifin avg itail from=2.5u to=2.95u
meas tran m_ion avg ivin from=2.5u to=2.95u
meas tran m_ioff avg ivin from=4.5u to=5u
let dev = abs(itail/m_ifin - 1)
meas tran t_in when dev=0.05 cross=last to=2.95u
let t_start_ns = (t_in - t_en)*1e9
let iref_ua = m_ifin
let ibias_ua = m_ion*1e6
let ioff_na = m_ioff*1e9
echo "t_start_ns = $&t_start_ns"
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "ioff_na = $&ioff_na"

* run 2: slow VIN ramp, en following VIN
alterparam ramp=1
reset
tran 1u 1.1m 0 1u
let itail = i(vitail)/16*1e6
meas tran m_iramp avg itail from=1.05m to=1.1m
let ramp_ua = m_iramp
echo "ramp_ua = $&ramp_ua"
.endc

.end
