rutile-wake model block run: the pass device alone
* The pass cell with its source at VIN = {vdd}, its drain held at 1.2 V (and at 1.5 V, a
* second drain voltage for lambda), its gate swept from VIN down by vsg = 0 .. 2.2 V, en
* at VIN (the pull-up off). Then vsg at 1.2 V with the drain swept up to VIN (the triode
* edge that dropout reaches), and the pull-up alone: en at 0, the gate 0.1 V below VIN.
* kit.inc (the corner's models and the cells) is written beside this deck.
* Writes pass_dc.txt (vsg, drain current at 1.2 V and at 1.5 V), pass_tri.txt (vds,
* drain current) and prints pullup_a (the pull-up's current at vsg = 0.1 V).
.include kit.inc

Vvin vin 0 {vdd}
Vsg  vin gate 0
Vout out 0 1.2
Ven  en 0 {vdd}
Xdut vin gate out en pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vsg 0 2.2 5m
let id12 = i(Vout)
alter Vout dc=1.5
dc Vsg 0 2.2 5m
let id15 = i(Vout)
let id12b = dc1.id12
wrdata pass_dc.txt id12b id15
alter Vout dc=1.2
op
let vinv = v(vin)
let vlo = vinv - 1.2
alter Vsg dc=1.2
dc Vout $&vlo $&vinv 5m
let vds = v(vin) - v(out)
let id = i(Vout)
wrdata pass_tri.txt id vds
alter Vout dc=1.2
alter Vsg dc=0.1
alter Ven dc=0
op
let pullup_a = abs(i(Vsg))
echo "pullup_a = $&pullup_a"
.endc
.end
