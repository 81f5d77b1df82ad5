linefwd_ramp: the line feed-forward alone, its current into the gate on a VIN ramp
* The linefwd cell (ip/linefwd.sp) enabled: en at VIN, enb at 0, ref 1.2 V through 1 kOhm;
* nb from an ideal 2 uA source into an sg13_hv_nmos diode w=2u l=2u (the bias's unit,
* architecture: 2 uA at tt; held at 2 uA at every corner). The gate is held by a source at
* VIN - 1.0 V, a typical pass-gate level, that follows VIN. VIN: 2.7 V, then 2.7 -> 3.6 V in
* 1 us (0.9 V/us, the linestep bench's edge, the whole working range) from 5 us, 3.6 V, then
* 3.6 -> 2.7 V in 1 us from 11 us. The corner's vdd is not used.
* The cell's job: while VIN ramps, Cf dVIN/dt enters nf and comes out into the gate, as less
* sink in XMF and more return through XMSF's copy (class AB, ip/linefwd.sp), the current
* that Cc needs while the gate follows VIN. The figure is
* that extra current into the gate against Cf dVIN/dt, read from an instrument: a replica of
* XCF (cap_cmim 49u x 49u, the kit's model at the corner) from VIN into a 0 V source.
* i_gate: the current the cell gives into the gate (read in the holding source), averaged over
* 0.1 - 0.9 us of each ramp (VIN 2.79 -> 3.51 V, about 3 time constants Cf/gm of XMF after the
* ramp starts); its DC base is the mean of the DC levels at 2.7 V (4.5 - 5 us) and 3.6 V
* (10.5 - 11 us), the DC at the ramp window's middle VIN to first order.
* Prints:
*   idc_27_ua, idc_36_ua  the cell's DC current into the gate at VIN 2.7 and 3.6 V, uA
*   iff_up_ua, iff_dn_ua  the extra current into the gate on the rise and (sign turned) on the
*                         fall, uA
*   icf_ua                Cf dVIN/dt of the replica on the rise, uA
*   ratio_up, ratio_dn    iff_up_ua / icf_ua and iff_dn_ua / icf_ua
*   ratio                 whichever of the two lies further from 1

.include ../ip/linefwd.sp

.param v0=2.7 v1=3.6

vvin  vin 0 pwl(0 {v0} 5u {v0} 6u {v1} 11u {v1} 12u {v0})
vss   vss 0 0

* the bias's unit: 2 uA into the 2u/2u diode on nb
inb   vin nb 2u
xmnb  nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1

* enables as the amplifier's level shifter leaves them while on: en at VIN, enb at 0
ven   en vin 0
venb  enb vss 0
* reference through its source impedance
vref  refs vss 1.2
rref  refs ref 1k

* the pass gate, held 1.0 V below VIN; i(vgate) is the current the cell gives into it
vgate gate vss pwl(0 {v0-1} 5u {v0-1} 6u {v1-1} 11u {v1-1} 12u {v0-1})

xdut  vin vss gate ref nb en enb linefwd

* instrument: a replica of XCF from VIN into a 0 V source that reads Cf dVIN/dt
xcfr  vin cr cap_cmim w=49u l=49u
vcr   cr vss 0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) i(vgate) i(vcr)
tran 2n 14u 0 5n
let ig = i(vgate)*1e6
let icr = i(vcr)*1e6
meas tran m_dc27 avg ig from=4.5u to=5u
meas tran m_dc36 avg ig from=10.5u to=11u
meas tran m_up avg ig from=5.1u to=5.9u
meas tran m_dn avg ig from=11.1u to=11.9u
meas tran m_cf avg icr from=5.1u to=5.9u
let idc_27_ua = m_dc27
let idc_36_ua = m_dc36
let iff_up_ua = m_up - (m_dc27 + m_dc36)/2
let iff_dn_ua = (m_dc27 + m_dc36)/2 - m_dn
let icf_ua = m_cf
let ratio_up = iff_up_ua/icf_ua
let ratio_dn = iff_dn_ua/icf_ua
let ratio = (abs(ratio_up - 1) ge abs(ratio_dn - 1))*ratio_up + (abs(ratio_up - 1) lt abs(ratio_dn - 1))*ratio_dn
echo "idc_27_ua = $&idc_27_ua"
echo "idc_36_ua = $&idc_36_ua"
echo "iff_up_ua = $&iff_up_ua"
echo "iff_dn_ua = $&iff_dn_ua"
echo "icf_ua = $&icf_ua"
echo "ratio_up = $&ratio_up"
echo "ratio_dn = $&ratio_dn"
echo "ratio = $&ratio"
.endc
.end
