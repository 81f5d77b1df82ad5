* pass: hv PMOS pass device of rutile-wake (stage 2 of the Miller loop)
* Ports: vin gate out en
*   en - bias enable, VIN level: en = 0 pulls the gate to VIN (pass off)
.subckt pass vin gate out en
* 200u/0.45u in 20 fingers of 10u: >= 5 mA at ss_cold, VIN 2.7 V with margin (100u
* gave 5 mA at Vsg 1.88 V, the edge); gm 9 mS at 3 mA for the stage-2 gain that PSRR
* needs (100u: 6.3 mS, 8 dB into 400 Ohm); gate capacitance ~0.3 pF, well under
* Cc/3 = 2 pF; off leakage ~2 nA at ff, 85 C, 3.6 V. Minimum L for the least gate
* capacitance and the highest gm at 0.1 mA
XMPASS out gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20
* Gate pull-up while disabled: on at en = 0 with its gate at 0 (Vsg = VIN), so it
* holds the gate at VIN while VIN ramps; 1u let the gate lag a 1 us VIN ramp and
* out rose to 170 mV, 4u to 57 mV, 10u to 33 mV (power bench, tt, no guard yet);
* off (gate at VIN) when enabled; its drain adds ~10 fF to the gate node. Wider does not
* help while en is undriven (VIN below ~1 V at ss, -40 C): its own gate over the n-well (12 fF)
* lifts en with VIN, and 40u gave 59.4 mV against 57.6 mV (hand runs of the power bench's 1 us
* half on the macro's netlist, ss_cold_bcs); en is held down by 150 fF in ip/bias.sp instead
XMPU   gate en  vin vin sg13_hv_pmos w=10u l=0.45u ng=1
.ends pass
