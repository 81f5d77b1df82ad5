rutile-wake step bench: 0.1 to 3 mA load step with 1 us edges, once in regulation
* Everything starts off; the enables rise in the sequencer's order through the kit
* buffers. Load 100 pF, 12 kOhm (0.1 mA) and a 0 to 2.9 mA current step with 1 us
* edges from 10 us, when out is in regulation. step.txt holds time, v(out) and the
* step current; rutile_wake.post measures the undershoot.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
* logic inputs with 0.2 ns edges (a logic cell's output) into the kit buffers, as in the iq
* and vout benches: with 20 ns edges the run stopped at fs_cold at the bias and boost edge
* ("timestep too small", crossings configuration)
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
Rload out 0 12k
Vist out nst 0
Istep nst 0 pwl(0 0 10u 0 11u 2.9m 20u 2.9m 21u 0)

* Convergence aid: 1 TOhm from every node to ground (at most 3.6 pA a node) for the
* first operating point. 10 GOhm (0.36 nA a node) was tried first: it upset the
* guard's nA reference at 85 C, VIN 2.7 V, and the regulator stayed off.
.options rshunt=1e12

.control
set num_threads=1
tran 5n 30u 0 20n
let istep = i(Vist)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) istep
.endc
.end
