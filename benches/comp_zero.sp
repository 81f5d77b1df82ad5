* comp_zero: the zero of Rz and Cc between the pass gate and out
*
* The comp network sits between the pass gate and out, as in the regulator; out carries the
* 100 pF load (a kit cap_cmim 258u x 258u to vss) and is held at 1.2 V for DC through 1 GOhm.
* The gate is driven with 1 V AC about VIN - 1 V. The network's impedance is
* Z = (v(gate) - v(out)) / i, i the current the source delivers; its phase rises from -90 deg
* (Cc) to 0 (Rz) and passes -45 deg where Rz = 1/(2 pi f Cc): the zero, 1/(2 pi Rz Cc).
*
* Prints:
*   f_zero_mhz  frequency where the phase of Z is -45 deg
*   rz_kohm     Re Z at 20 MHz, well above the zero (Rz as drawn)
*   cc_pf       Cc from Im Z at 10 kHz, well below the zero

.include ../ip/comp.sp

vg    gate 0 dc {vdd-1} ac 1
xdut  gate out 0 comp
xcl   out 0 cap_cmim w=258u l=258u
rdc   out vdc 1g
vdc   vdc 0 1.2

.control
set num_threads=1
ac dec 100 10k 1g
let z = (v(gate) - v(out)) / (-i(vg))
let phz = cph(z) * 180 / pi
meas ac f45 when phz=-45 rise=1
let zr = real(z)
let zi = imag(z)
meas ac rz find zr at=20e6
meas ac imz find zi at=10e3
let f_zero_mhz = f45 / 1e6
let rz_kohm = abs(rz) / 1e3
let cc_pf = 1 / (2 * pi * 10e3 * abs(imz)) * 1e12
echo "f_zero_mhz = $&f_zero_mhz"
echo "rz_kohm = $&rz_kohm"
echo "cc_pf = $&cc_pf"
.endc

.end
