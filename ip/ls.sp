* ls: enable level shifter, vdig (1.08-1.32 V) to VIN (2.7-3.6 V), all sg13_hv.
* Cross-coupled hv PMOS latch on VIN; hv NMOS pull-downs from a (on yb) and from
* a local vdig inverter ab (on y). a = vdig gives y = VIN, yb = 0.
* hold = VIN (from guard) cuts the set path through a series NMOS gated by holdb
* (VIN-domain inverse of hold) and pulls y low: y = 0, yb = VIN whatever vdig and
* a do, and no two devices fight. At rest only leakage flows.
* Sizing case: slow NMOS, -40 C, VIN 3.6 V, vdig 1.08 V: an NMOS with 1.08 V on
* its gate must overpower a latch PMOS with 3.6 V of gate drive.
.subckt ls vin vdig vss a hold y yb
* local vdig inverter: ab = not a
xmpi ab a vdig vdig sg13_hv_pmos w=1u l=0.4u ng=1      $ min L; 1.08 V gate drive still charges the xmnb gate in < 2 ns
xmni ab a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1     $ min L; discharges the xmnb gate, small load on a
* set path: a pulls yb down, through the hold gate
xmna ns a vss vss sg13_hv_nmos w=8u l=0.45u ng=2       $ 1.08 V gate vs 3.6 V on xmpyb; ss -40 C 3.6 V: 2u flips in 211 ns, 4u in 14 ns, 8u in 8 ns
xmnh yb holdb ns vss sg13_hv_nmos w=8u l=0.45u ng=2    $ series hold gate, VIN on its gate: as wide as xmna so it adds little drop
* reset path: ab pulls y down
xmnb y ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2       $ same fight against xmpy as xmna's, same width
* hold: y to vss
xmny y hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1     $ VIN on its gate: overpowers xmpy, y falls in 2 ns when hold rises with y high
* latch
xmpy y yb vin vin sg13_hv_pmos w=1u l=1u ng=1          $ L 1u: weak enough for xmnb, charges 0.2 pF on y in < 9 ns at ss -40 C 2.7 V
xmpyb yb y vin vin sg13_hv_pmos w=1u l=1u ng=1         $ equal to xmpy so both edges match
* holdb = not hold, VIN domain
xmph holdb hold vin vin sg13_hv_pmos w=0.5u l=0.4u ng=1 $ drives only the xmnh gate
xmnhi holdb hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives only the xmnh gate
.ends ls
