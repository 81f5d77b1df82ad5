rutile-wake model block run: the compensation network alone
* comp between the gate, driven with 1 V AC about VIN - 1 V, and out, held at 1.2 V by a
* source (AC ground); its vss pin through an ammeter. Z = (v(gate) - v(out)) / i(out), the
* current that reaches out through Rz and Cc, gives Rz and Cc; the current into vss (the
* drawn resistor's and wires' capacitance to the substrate, 0.18 pF on the gate side,
* extracted) gives csub. Over 10 kHz to 3 MHz, the band up to the loop's unity frequency
* (above it the resistor's distributed substrate capacitance lowers the apparent Cc: 10 % at
* 10 MHz, extracted, ss_cold). kit.inc (models, cells) is written beside this deck.
* Writes comp_z.txt: frequency, Z (complex), the current into vss (complex).
.include kit.inc

Vg   gate 0 dc {vdd-1} ac 1
Vout out 0 1.2
Vsub sub 0 0
Xdut gate out sub comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 20 10k 3meg
let z = (v(gate) - v(out)) / i(Vout)
let isub = i(Vsub)
wrdata comp_z.txt z isub
.endc
.end
