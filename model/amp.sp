rutile-wake model block run: the error amplifier into the pass gate's load
* The bias, the amplifier and its line feed-forward as in the regulator (VIN = {vdd}, ref = {vref}, both enabled),
* the amplifier's output on the pass gate: the pass cell (its own source at VIN, drain
* held at 1.2 V) and 50 fF for the gate's wire between the cells (the drawn macro's
* extraction puts 74 fF on gate, the cells' own wiring included, which the extracted cells here
* already carry). The gate is held by a source at vsg below VIN; fb = ref + vd.
*   1. op at vd = 0, vsg = {vsg_ac}: iq_a, the bias and amplifier's input current
*   2. vd swept -1.2 .. 1.2 V at vsg = {vsg_ac}: amp_vd.txt, the current into the gate
*   3. vsg swept 0.5 .. 1.9 V at vd = 0: amp_vsg.txt, the current into the gate
*   4. AC on the gate at vsg = {vsg_ac}: cgate_f, the gate node's capacitance at 1 MHz
*   5. AC on fb, the gate held: amp_ac.txt, the transconductance against frequency
* kit.inc (models, cells) and block.inc (.param vsg_ac, the pass device's vsg at 1 mA,
* from the pass run) are written beside this deck.
.include kit.inc
.include block.inc

Vvin  vin 0 {vdd}
Vvinp vinp 0 {vdd}
Ven   en 0 {vdd}
Venb  enb 0 0
Vref  ref 0 {vref}
Vfb   fb ref 0
Vsg   vinp gate dc {vsg_ac} ac 1
Vout  out 0 1.2
Xbias vin 0 en enb nb bias
Xea   vin 0 fb ref gate nb en enb ea
Xlff  vin 0 gate ref nb en enb linefwd
Xpass vinp gate out en pass
Xcw_gate gate 0 cparasitic c=50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let iq_a = -i(Vvin)
echo "iq_a = $&iq_a"
dc Vfb -1.2 1.2 4m
let iamp = -i(Vsg)
wrdata amp_vd.txt iamp
dc Vsg 0.5 1.9 5m
let iamp = -i(Vsg)
wrdata amp_vsg.txt iamp
ac lin 1 1e6 1e6
let cgate_f = imag(-i(Vsg)) / (2 * pi * 1e6)
echo "cgate_f = $&cgate_f"
alter Vsg acmag=0
alter Vfb acmag=1
ac dec 10 1e5 1e8
let g = -i(Vsg)
wrdata amp_ac.txt g
.endc
.end
