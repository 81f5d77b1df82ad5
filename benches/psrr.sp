rutile-wake psrr bench: AC on VIN at {iload}, enables held on
* Enables held on through the kit buffers and the shifters, boost off; load 100 pF
* cap_cmim and a resistor for {iload} at 1.2 V; fb tied to out.
* PSRR = -20 log10 |v(out)/v(vin)| at 1 kHz and 100 kHz.
.include ../ip/ldo.sp

Vvin vin 0 dc {vdd} ac 1
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
Von von 0 {vdig}
Ron von aon 1k
Roff 0 aoff 1k
Xb_bias en_bias aon  vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aon  vdig 0 sg13g2_buf_1
Xb_bst  boost   aoff vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 {1.2/iload}

* Convergence aid: 1 TOhm from every node to ground (at most 3.6 pA a node) for the
* first operating point. 10 GOhm (0.36 nA a node) was tried first: it upset the
* guard's nA reference at 85 C, VIN 2.7 V, and the regulator stayed off.
.options rshunt=1e12

.control
set num_threads=1
* R-1: the transient operating point ramps the supplies over 1 us, so that the guard's
* and the bias's start-ups act as at power-up; ngspice's default (supplies at full value
* from t = 0) settled with the guard holding and the regulator off at 85 C, 2.7 V
optran 0 0 0 10n 20u 1u
op
* the operating point must be the regulating one: out within 3 % of 1.2 V (rows
* loop_op_out / psrr_op_out) and the pass gate below VIN (vsg_op_v, rows *_op_gate)
let out_op_v = v(out)
let vsg_op_v = v(vin) - v(xdut.gate)
print out_op_v vsg_op_v
if out_op_v lt 1.164 or out_op_v gt 1.236 or vsg_op_v lt 0.3
  echo "psrr bench: the operating point is not the regulating one; no figure is measured"
  quit 1
end
ac dec 20 100 10meg
meas ac g1k find vdb(out) at=1e3
meas ac g100k find vdb(out) at=1e5
let psrr_1k_db = -g1k
let psrr_100k_db = -g100k
print psrr_1k_db psrr_100k_db
* the curve, for the datasheet: out against VIN (1 V AC) in dB
let psrr_db = -vdb(out)
set numdgt=8
set wr_singlescale
set wr_vecnames
wrdata psrr.txt psrr_db
.endc
.end
