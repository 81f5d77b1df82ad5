rutile-wake iq bench: active quiescent current from a transient after enable
* Everything starts off; the enables rise in the sequencer's order (bias and boost,
* then the amplifier, then boost off) through the kit buffers, with 2 ns edges.
* Resistive load for {iload} at 1.2 V (nothing pulls out below 0 while off, DR-2).
* iq_ua = input current less the measured load current, averaged over 2 us once in
* regulation.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
Vsb sb 0 pwl(0 0 0.2u 0 0.202u {vdig})
Vsa sa 0 pwl(0 0 0.8u 0 0.802u {vdig})
Vsc sc 0 pwl(0 0 0.2u 0 0.202u {vdig} 1.0u {vdig} 1.002u 0)
Rsb sb ab 1k
Rsa sa aa 1k
Rsc sc ac 1k
Xb_bias en_bias ab vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aa vdig 0 sg13g2_buf_1
Xb_bst  boost   ac vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Vil out nl 0
Rload nl 0 {1.2/iload}

.control
set num_threads=1
tran 5n 10u 0 20n
meas tran iin avg i(Vvin) from=8u to=10u
meas tran il avg i(Vil) from=8u to=10u
meas tran vo avg v(out) from=8u to=10u
let iq_ua = (-iin - il)*1e6
print vo iq_ua
.endc
.end
