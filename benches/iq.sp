rutile-wake iq bench: active quiescent current from a transient after enable
* Everything starts off; the enables rise in the sequencer's order (bias and boost,
* then the amplifier, then boost off) through the kit buffers, with 20 ns edges.
* Resistive load for {iload} at 1.2 V (nothing pulls out below 0 while off, DR-2).
* iq_ua = input current less the measured load current, averaged over 2 us once in
* regulation. itail_ua = the error amplifier's tail current in the regulator, at its
* own Vds (R-3): the amplifier's whole VIN current, which in regulation is the tail's
* (its gate output carries no DC). To read it the deck wires the leaves as ip/ldo.sp
* does, with a 0 V ammeter in the amplifier's VIN lead; the estimated wire loads are
* ip/ldo.sp's. Keep the two in step.
.include ../ip/guard.sp
.include ../ip/ls.sp
.include ../ip/bias.sp
.include ../ip/ea.sp
.include ../ip/comp.sp
.include ../ip/pass.sp
.include ../ip/boost.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
* logic inputs with 20 ns edges into the kit buffers, which square them
Vsb sb 0 pwl(0 0 0.2u 0 0.22u {vdig})
Vsa sa 0 pwl(0 0 0.8u 0 0.82u {vdig})
Vsc sc 0 pwl(0 0 0.2u 0 0.22u {vdig} 1.0u {vdig} 1.02u 0)
Rsb sb ab 1k
Rsa sa aa 1k
Rsc sc ac 1k
Xb_bias en_bias ab vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aa vdig 0 sg13g2_buf_1
Xb_bst  boost   ac vdig 0 sg13g2_buf_1
* the regulator, as ip/ldo.sp wires it (subcircuit ldo, ports vin vss vdig vref fb out
* en_bias en_amp boost vin_ok), with Vtail in the amplifier's VIN lead
Xguard vin vdig 0 hold vin_ok guard
Xls_bias  vin vdig 0 en_bias hold eb  ebb  ls
Xls_amp   vin vdig 0 en_amp  hold ea_en ea_enb ls
Xls_boost vin vdig 0 boost   hold bo  bob  ls
Xbias  vin 0 eb ebb nb bias
Vtail  vin vin_ea 0
Xea    vin_ea 0 out vref gate nb ea_en ea_enb ea
Xcomp  gate out 0 comp
Xpass  vin gate out eb pass
Xboost vin 0 gate nb bo bob boost
Xcw_gate gate 0 cparasitic c=50f
Xcw_out  out  0 cparasitic c=100f
Xcw_nb   nb   0 cparasitic c=50f
Xcw_ref  vref 0 cparasitic c=30f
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
meas tran it avg i(Vtail) from=8u to=10u
let iq_ua = (-iin - il)*1e6
let itail_ua = it*1e6
print vo iq_ua itail_ua
.endc
.end
