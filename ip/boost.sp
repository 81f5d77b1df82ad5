* boost: wake-up pre-charge of the pass gate, rutile-wake
* Ports: vin vss gate nb boost boostb
*   boost/boostb - VIN-level, from the level shifter; boost = 0: no current at all
*   nb - the bias's NMOS diode (w=2u l=2u at I_unit); both currents are mirrored
*        from it, so nothing pulls the gate before the bias runs (DR-1)
* While boost = 1 a strong sink (25 units, ~50 uA) pulls the gate from VIN through a
* PMOS clamp MC. MC's gate sits at rb, two diode drops below VIN (MA, a 1/10 replica
* of the pass device, then MB, a copy of MC), both at I_r = 1 unit. MC therefore
* stops pulling as the gate nears ra = VIN - Vsg_pass(10 * I_r), where MG, the
* replica diode on the gate, sources what MC sinks: the gate settles at Vpre with
* the pass device near 10 * I_r ~ 20 uA (the edge of conduction), MA:MG and MB:MC
* each matched at equal current density.
.subckt boost vin vss gate nb boost boostb

* Reference branch: switch, replica diode MA, diode MB, sink of 1 unit
XSWR  sr   boostb vin vin sg13_hv_pmos w=4u l=0.45u ng=1
* MA: w=20u l=0.45u, 1/10 of the pass device (200u/0.45u) at the pass device's L.
* A 1/40 replica at 1/4 unit (5u) worked but MC's small gm near Vpre made the last
* 0.2 V of the pre-charge take over 300 ns; 4x the widths and the current keep Vpre
* and make that tail 4x faster
XMA   ra   ra   sr   vin sg13_hv_pmos w=20u l=0.45u ng=2
* MB: copy of MC, sets MC's gate one Vsg(I_r) below ra
XMB   rb   rb   ra   vin sg13_hv_pmos w=16u l=0.45u ng=2
XNSR  rb   boost nr  vss sg13_hv_nmos w=2u l=0.45u ng=1 ; switch, on while boost = 1; min L, drops mV at 2 uA
* I_r = 1 unit (2 uA at tt): w=2u l=2u, a copy of the nb diode
XNMR  nr   nb   vss  vss sg13_hv_nmos w=2u l=2u ng=1

* Gate branch: switch and MG, the matched replica diode on the pass gate
XSWG  sg   boostb vin vin sg13_hv_pmos w=4u l=0.45u ng=1
* MG: copy of MA
XMG   gate gate sg   vin sg13_hv_pmos w=20u l=0.45u ng=2

* Strong path: clamp MC (source on the gate, gate on rb), then 25 units of sink.
* MC, a copy of MB, passes the full 50 uA while the gate is far above Vpre; 50 uA
* moves Cc*dVsg ~ 6 pF * 0.8 V in ~100 ns (budget 200 ns)
XMC   ns   rb   gate vin sg13_hv_pmos w=16u l=0.45u ng=2
XNSS  ns   boost ns2 vss sg13_hv_nmos w=10u l=0.45u ng=1 ; switch, on while boost = 1; 10u keeps its drop small at 50 uA
* 25 units: w=50u l=2u as 25 fingers of 2u, each a copy of the nb diode (drawn so: 25 unit devices)
XNMS  ns2  nb   vss  vss sg13_hv_nmos w=50u l=2u ng=25
.ends boost
