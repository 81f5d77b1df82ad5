* bias_start: start-up of the bias cell into the mirrors it feeds in the regulator
*
* VIN = {vdd}. en rises at 0.2 us from 0 to VIN through 1 kOhm with a 5 ns edge, enb falls as
* its complement (the level shifter's outputs). nb carries the gates of every NMOS mirror of
* the regulator, all kit sg13_hv_nmos l=2u: the amplifier tail w=32u ng=4 (16 units of the
* 2u unit diode) and the boost's w=2u and w=50u ng=5, their drains at VIN; the tail's current
* is read through a 0 V source.
*
* Prints:
*   t_start_ns  en edge (50 % of VIN at the en pin) to the last entry of the unit current
*               (tail / 16) into +-5 % of its final value
*   iunit_ua    final unit current (tail / 16), average over 2.5 - 2.95 us
*   ibias_ua    the bias cell's own VIN current, enabled

.include ../ip/bias.sp

.param ten=0.2u

vin   vin 0 {vdd}
ven   ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
ren   ens en 1k
venb  enbs 0 pwl(0 {vdd} {ten} {vdd} {ten+5n} 0)
renb  enbs enb 1k

xdut  vbias 0 en enb nb bias
vib   vin vbias 0

* the mirrors on nb: amplifier tail and the boost's two
xtail  dtail nb 0 0 sg13_hv_nmos w=32u l=2u ng=4
vitail vin dtail 0
xbr    vin nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
xbs    vin nb 0 0 sg13_hv_nmos w=50u l=2u ng=5

.control
set num_threads=1
tran 0.5n 3u
let iunit = i(vitail)/16*1e6
let enrel = v(en)/v(vin)
meas tran t_en when enrel=0.5 rise=1
meas tran m_ifin avg iunit from=2.5u to=2.95u
meas tran m_ion avg i(vib) from=2.5u to=2.95u
let dev = abs(iunit/m_ifin - 1)
meas tran t_in when dev=0.05 cross=last to=2.95u
let t_start_ns = (t_in - t_en)*1e9
let iunit_ua = m_ifin
let ibias_ua = m_ion*1e6
echo "t_start_ns = $&t_start_ns"
echo "iunit_ua = $&iunit_ua"
echo "ibias_ua = $&ibias_ua"
.endc

.end
