rutile-wake loop bench: AC loop gain by a series voltage probe between out and fb
* Enables held on through the kit buffers (sg13g2_buf_1 on vdig) and the shifters;
* boost held off. Load: 100 pF cap_cmim and a resistor for {iload} at 1.2 V.
* fb is a gate, so a voltage source in series between out and fb injects exactly:
* T = -v(out)/v(fb). Written to loop.txt; rutile_wake.post computes PM and GM.
.include ../ip/ldo.sp

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* logic levels through 1 kOhm into the kit buffers
Von von 0 {vdig}
Ron von aon 1k
Roff 0 aoff 1k
Xb_bias en_bias aon  vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aon  vdig 0 sg13g2_buf_1
Xb_bst  boost   aoff vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref fb out en_bias en_amp boost vin_ok ldo
* vin_ok drives one standard-cell input
Cok vin_ok 0 5f
Vprobe fb out dc 0 ac 1
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 {1.2/iload}

* Convergence aid: 1 TOhm from every node to ground (at most 3.6 pA a node) for the
* first operating point. 10 GOhm (0.36 nA a node) was tried first: it upset the
* guard's nA reference at 85 C, VIN 2.7 V, and the regulator stayed off.
.options rshunt=1e12

.control
set num_threads=1
op
print v(out) v(xdut.gate) v(xdut.nb)
ac dec 40 10 1g
let tl = -v(out)/v(fb)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata loop.txt tl
.endc
.end
