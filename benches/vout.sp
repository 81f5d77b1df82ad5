rutile-wake vout bench: output voltage at {vdd} and {iload}, one mismatch sample a run
* Everything starts off, VIN at 0: VIN rises to {vdd} from 0.5 to 1.5 us with vdig present,
* so that the guard releases vin_ok as it does at power-up (once its nA reference runs: 4.8 us
* at ss_cold, VIN 2.7 V, on the extracted macro); then the enables rise in the sequencer's
* order (bias and boost at 6.0 us, the amplifier at 6.6 us, boost off at 6.8 us) through the
* kit buffers and the shifters, with 0.2 ns edges (no sequencer: DR-8 keeps this row short).
* With the enables at 2.5 us, before the release, hold dropped with all three already high
* and out came up without the boost. Resistive load for {iload} at 1.2 V. vout_v is the mean
* of out over 9.5 to 10.5 us, in regulation, 2.9 us after the amplifier's enable: against
* the mean over a further 2 us it differed by 7 uV at most (10 samples at each load and VIN at
* ss_cold and ff_hot, a copy of this deck printing both, with the enables 3.5 us earlier). A DC operating
* point with the enables held on (the plan's first form) did not converge in 110 of
* 120 runs without ngspice's transient fallback, and that fallback left out at 0 V or
* failed in 5 of them: this short transient from the off state replaces it. A bias
* stuck at zero current still shows as a wrong output and fails the row loudly.
.include ../ip/ldo.sp

Vvin vin 0 pwl(0 0 0.5u 0 1.5u {vdd})
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
* the reference's output capacitor, 1 pF (a reference leaves its pin through R and C)
XCref vref 0 cap_cmim w=26u l=26u
* logic inputs with 0.2 ns edges (a logic cell's output) into the kit buffers. With 2 ns
* edges, at sf_cold (0.1 mA, VIN 3.6 V) the boost's release stopped the run ("timestep
* too small") in 8 of 10 runs with the edges shifted by 0 to 12 ns: the buffer, shifter
* and boost switched inside one step of about 1 ns, that step's Newton iteration failed,
* and no shorter step recovered. A sharp edge puts the switching inside the short steps
* that follow the edge's start (0 of 10).
Vsb sb 0 pwl(0 0 6.0u 0 6.0002u {vdig})
Vsa sa 0 pwl(0 0 6.6u 0 6.6002u {vdig})
Vsc sc 0 pwl(0 0 6.0u 0 6.0002u {vdig} 6.8u {vdig} 6.8002u 0)
Rsb sb ab 1k
Rsa sa aa 1k
Rsc sc ac 1k
Xb_bias en_bias ab vdig 0 sg13g2_buf_1
Xb_amp  en_amp  aa vdig 0 sg13g2_buf_1
Xb_bst  boost   ac vdig 0 sg13g2_buf_1
Xdut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 {1.2/iload}

* Convergence aid: 1 TOhm from every node to ground; without it the first
* operating point (everything off) failed, even by ngspice's transient fallback, in
* 2 of 360 runs (ss_cold, VIN 3.6 V). It adds at most 3.6 pA a node. The 10 ns
* maximum step: with none, one run of 120 at ss_cold stopped at the amplifier's enable
* edge (timestep too small at vref); with 20 ns, one of 360 did so once ea, bias and
* comp were extracted (ss_cold, 3 mA, VIN 3.6 V, sample 20); 10 ns ran those 30 clean.
* gmin 1e-11 S (from 1e-12) across the junctions: with ea, bias and comp extracted, 1 to 3
* of 360 runs stopped at an enable edge ("timestep too small" at vref) with the default,
* and 39 of 360 with 20 ns logic edges; with 1e-11 the failing runs ran clean, out the
* same to 0.7 mV. It adds at most 36 pA a junction at 3.6 V, nothing against the 0.1 mA
* load.
.options rshunt=1e12 gmin=1e-11

* The first operating point's fallback: in 3 of 360 runs with the two-part guard (tt,
* VIN 2.7 V, samples 18 and 25) Newton, gmin and source stepping missed the off state,
* and ngspice's transient fallback, with the supplies at full value from t = 0, either
* stopped ("Transient op failed", 0.1 mA) or settled in a state from which the regulator
* never started (out 9 nV at 3 mA, R-1's trap). optran keeps the three steps and ramps
* the supplies over 1 us in the fallback only: 1.2065, 1.2033 and 1.2018 V, and all 360
* runs measured (ea, bias and comp extracted). With VIN at its full value from t = 0 the
* operating point still chose the guard's state: in the CI run at 469b5bf, tt, VIN 2.7 V,
* sample 18 converged with the slow latch tripped (vin_ok 0, hold at VIN, 157 nA from VIN
* at the operating point), and out read 0.90 V at 3 mA and 0.95 V at 0.1 mA over 8 to 10 us
* (the 30 samples' 3 sigma then spanned 1.03 to 1.35 V). The first
* operating point is now at VIN = 0, where the guard has one state, and VIN rises through
* the release as at power-up.
.control
set num_threads=1
optran 1 1 1 10n 20u 1u
tran 5n 10.5u 0 10n
meas tran vout_v avg v(out) from=9.5u to=10.5u
print vout_v
.endc
.end
