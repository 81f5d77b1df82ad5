rutile-wake model block run: the boost alone on the pass gate
* The bias (enabled, VIN = {vdd}) gives nb; the boost with boost at VIN and boostb at 0
* pulls on the gate, which is held by a source at vsg below VIN, swept 0 .. 1.6 V.
* kit.inc (models, cells) is written beside this deck. Writes boost_vsg.txt: the current
* the boost draws out of the gate (positive: it pulls the gate down).
.include kit.inc

Vvin  vin 0 {vdd}
Ven   en 0 {vdd}
Venb  enb 0 0
Vsg   vin gate 0
Xbias vin 0 en enb nb bias
Xbst  vin 0 gate nb en enb boost

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vsg 0 1.6 5m
let ipull = i(Vsg)
wrdata boost_vsg.txt ipull
.endc
.end
