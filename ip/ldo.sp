* ldo: top level of rutile-wake, the capless 1.2 V LDO (not a sign-off cell: decks
* .include it, and the sign-off tool supplies the leaf cells)
* Ports: vin vss vdig vref fb out en_bias en_amp boost vin_ok
*   vin    - input, 2.7 to 3.6 V
*   vdig   - the sequencer's 1.2 V supply (1.08 to 1.32 V)
*   vref   - 1.2 V reference (from the bench, through its source impedance)
*   fb     - Kelvin sense of out; tied to out except in the loop bench
*   en_bias, en_amp, boost - vdig-level enables from the sequencer (through kit buffers)
*   vin_ok - vdig-level, to the sequencer: VIN is in its working range
.subckt ldo vin vss vdig vref fb out en_bias en_amp boost vin_ok
* guard: holds every shifter off while vdig is absent or VIN is low (DR-5, DR-6)
Xguard vin vdig vss hold vin_ok eb nb guard
* level shifters, vdig -> VIN (y follows a; hold forces y = 0)
Xls_bias  vin vdig vss en_bias hold eb  ebb  ls
Xls_amp   vin vdig vss en_amp  hold ea_en ea_enb ls
Xls_boost vin vdig vss boost   hold bo  bob  ls
* bias, error amplifier and its line feed-forward, compensation, pass device, boost
Xbias  vin vss eb ebb nb bias
Xea    vin vss fb vref gate nb ea_en ea_enb ea
* line feed-forward: the current Cc needs while the gate follows a VIN ramp. On the bias's
* enable, not the amplifier's: at its enable it charges its 3.6 pF from the gate (nf from vss
* to about 0.7 V), which must be over while the boost still holds the gate; drawn at the
* boost's release, that charge drives the gate past its level and a partly charged out far
* above 1.2 V (reenable bench)
Xlff   vin vss gate vref nb eb ebb linefwd
Xcomp  gate out vss comp
Xpass  vin gate out eb pass
Xboost vin vss gate nb bo bob boost
.ends ldo
