rutile-wake vout bench: output voltage as a DC operating point at {vdd} and {iload}
* The enables are held on through the kit buffers and the shifters (no sequencer,
* DR-8), boost off; resistive load for {iload} at 1.2 V; one mismatch sample a run.
* A bias stuck at zero current shows as a wrong output and fails the row loudly.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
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

* Convergence aid: 10 GOhm from every node to ground lets the first operating point
* converge by gmin stepping (without it ngspice fell back to a transient operating
* point, which failed in 28 of 360 vout runs); it adds at most 0.36 nA a node.
.options rshunt=1e10

.control
set num_threads=1
op
let vout_v = v(out)
print vout_v
.endc
.end
