rutile-wake model block run: the bias's start-up, loaded by the amplifier's tail
* The bias and the amplifier (VIN = {vdd}, ref and fb at {vref}); en rises at 100 ns with
* a 20 ns edge (enb falls). Writes bias_t.txt: time, the amplifier's tail current (at its
* vss pin: the current that the bias's mirror sets, without the start-up's kick).
* kit.inc (models, cells) is written beside this deck.
.include kit.inc

Vvin  vin 0 {vdd}
Ven   en 0 pwl(0 0 100n 0 120n {vdd})
Venb  enb 0 pwl(0 {vdd} 100n {vdd} 120n 0)
Vref  ref 0 {vref}
Vsg   vin gate 1.0
Xbias vin 0 en enb nb bias
Vtail vss_ea 0 0
Xea   vin vss_ea ref ref gate nb en enb ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 1.5u 0 2n
let itail = i(Vtail)
wrdata bias_t.txt itail
.endc
.end
