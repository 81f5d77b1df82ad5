rutile-wake model step: the fitted model through the step bench's load step
* The same load and step as benches/step.sp: 100 pF (kit cap_cmim), 12 kOhm (0.1 mA) and
* a 0 to 2.9 mA current step with 1 us edges from 10 us; the reference through 1 kOhm
* and its 1 pF. The enables rise in the sequencer's order at the bench's times, straight
* from vdig-level sources (the model reads them at half vdig). kit.inc (the corner's
* models) and params.inc (the fitted .model line, `ldo_fit`) are written beside this deck
* by rutile_wake.model_bench; the model's OSDI library is loaded by the folder's .spiceinit.
* rusage prints the transient's own time, against which the transistors' is set.
.include kit.inc
.include params.inc

Vvin vin 0 {vdd}
Vvdig vdig 0 {vdig}
Vref vrs 0 {vref}
Rref vrs vref 1k
XCref vref 0 cap_cmim w=26u l=26u
Vsb en_bias 0 pwl(0 0 0.2u 0 0.22u {vdig})
Vsa en_amp 0 pwl(0 0 0.8u 0 0.82u {vdig})
Vsc boost 0 pwl(0 0 0.2u 0 0.22u {vdig} 1.0u {vdig} 1.02u 0)
Ndut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo_fit
Cok vin_ok 0 5f
XCL out 0 cap_cmim w=258u l=258u
Rload out 0 12k
Vist out nst 0
Istep nst 0 pwl(0 0 10u 0 11u 2.9m 20u 2.9m 21u 0)

.control
set num_threads=1
tran 5n 30u 0 20n
rusage trantime
let istep = i(Vist)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) istep
.endc
.end
