rutile-wake iq bench: active quiescent current from a transient after enable
* Everything starts off; the enables rise in the sequencer's order (bias and boost,
* then the amplifier, then boost off) through the kit buffers, with 0.2 ns edges.
* Resistive load for {iload} at 1.2 V (nothing pulls out below 0 while off, DR-2).
* iq_ua = input current less the measured load current, averaged over 2 us once in
* regulation. itail_ua = the error amplifier's tail current in the regulator, at its
* own Vds (R-3): the current through its two degeneration chains (ip/ea.sp: s1 -> tail
* and s2 -> tail, four rppd units of 2u x 19u in series each), that is the voltage
* across each chain over the chain's resistance at the corner, which a replica chain
* beside the regulator reads (below). The regulator is ip/ldo.sp itself.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
* logic inputs with 0.2 ns edges (a logic cell's output) into the kit buffers. With
* 20 ns edges the buffer input crossed its threshold mid-edge, after the step had
* grown to ns, and the buffer, shifter and the cell they enable switched inside one
* step: at sf_cold, 3 mA, that step's Newton iteration failed and ngspice stopped
* ("timestep too small", 4 of 20 runs with the edges shifted by 0 to 26 ns). A sharp
* edge puts the switching inside the short steps that follow the edge's start.
Vsb sb 0 pwl(0 0 0.2u 0 0.2002u {vdig})
Vsa sa 0 pwl(0 0 0.8u 0 0.8002u {vdig})
Vsc sc 0 pwl(0 0 0.2u 0 0.2002u {vdig} 1.0u {vdig} 1.0002u 0)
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

* Instrument beside the regulator, not in it: a replica of one degeneration chain,
* four rppd units of 2u x 19u in series (bulk at vss, as in ea), 0.14 V across it
* (the chain's drop at about 14 uA) from the tail's level, 0.25 V. Its current gives
* the chains' resistance at the corner's sheet resistance and temperature; the kit's
* rppd does not depend on its bias (10848 Ohm at ss_cold for 0-0.14, 0.25-0.39 and
* 1.0-1.14 V alike, to 3 ppm), so the replica's value is the chains'.
Vrt rt 0 0.39
Vrm rt rr0 0
XRR1 rr0 rr1 0 rppd w=2u l=19u b=0
XRR2 rr1 rr2 0 rppd w=2u l=19u b=0
XRR3 rr2 rr3 0 rppd w=2u l=19u b=0
XRR4 rr3 rrb 0 rppd w=2u l=19u b=0
Vrb rrb 0 0.25

* The first operating point, everything off: at -40 C (ss_cold_3v6 at 3 mA with the
* earlier guard; sf_cold, fs_cold, ss_cold_bcs and ss_cold_3v6_vdighi with the two-part
* one) Newton, gmin and source stepping missed it, and ngspice's transient fallback, with
* the supplies at full value from t = 0, ran into NaN ("Transient op failed"). gmin
* stepping trips on the kit resistors' thermal nodes (rppd, rsil; self-heating off),
* held only by the model's small thermal conductance: 1 TOhm on every node (rshunt, as
* the ioff, loop, psrr, step, wake, run and vout benches have it) lets it converge at
* every crossing (none of 132 runs took the fallback; the figures moved by under 0.06 uA).
* optran stays as the fallback, with the supplies ramped over 1 us.
.options rshunt=1e12

.control
set num_threads=1
optran 1 1 1 10n 20u 1u
tran 5n 10u 0 20n
meas tran iin avg i(Vvin) from=8u to=10u
meas tran il avg i(Vil) from=8u to=10u
meas tran vo avg v(out) from=8u to=10u
meas tran vs1 avg v(xdut.xea.s1) from=8u to=10u
meas tran vs2 avg v(xdut.xea.s2) from=8u to=10u
meas tran vtl avg v(xdut.xea.tail) from=8u to=10u
meas tran ir avg i(Vrm) from=8u to=10u
let iq_ua = (-iin - il)*1e6
let rs_kohm = 0.14/ir/1e3
let itail_ua = (vs1 + vs2 - 2*vtl)/(rs_kohm*1e3)*1e6
print vo iq_ua rs_kohm itail_ua
.endc
.end
