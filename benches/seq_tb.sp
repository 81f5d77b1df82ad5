seq_tb: the wake-up sequencer (Verilator, d_cosim) around the regulator's model, self-checked
* Run by rutile_wake.seq_bench, which writes the folder's .spiceinit (one thread, the kit's
* OSDI models and build/model/ldo.osdi), replaces $ROOT and $PDK_ROOT, and then checks
* seq_tb.txt edge by edge (rutile_wake.seq_check). Typical kit corner, 27 C, one run.
* The model runs on ldo.va's own parameter values (none given on the .model line): the
* fit at tt.
*
* Clock: 10 MHz, 2 ns edges; rising edge k crosses vdig/2 at 51 ns + k * 100 ns.
* The logic inputs and VIN move at te(k), 29 ns after edge k; rst_n at tq(k), 39 ns
* after edge k. So each is first sampled at edge k + 1, clear of any clock edge.
* The sequencer's outputs pass dac_bridge (1 ns edges), then a transistor-level kit
* buffer sg13g2_buf_1 on vdig each, which drives the model's input.
*
* Cases, by the clock edge at which the input moves:
*   power-up    rst_n low from 0 to tq(2), en low
*   clean       en up te(5), down te(45): ready at cycle 24, held to cycle 39
*   falls       en up te(a), down te(a + c + 1): the sequence reaches cycle c, c = 0 .. 24,
*               then en stays low for 4 edges (2 after c = 6; 1 after c = 12 and c = 20)
*   vin_ok      en up te(470); VIN 3.3 -> 1.3 V at te(483) (cycle 10) for 3 edges, and
*               at te(516) (after ready) for 2 edges; en down te(550)
*   rst_n       en up te(560); rst_n low tq(570) .. tq(572) (cycle 7), tq(603) .. tq(604)
*               (after ready), and a 60 ns pulse that spans no clock edge, 10 ns after
*               edge 635 (after ready); en down te(668)
*   trips       vin_ok pulses that span no clock edge (a short guard trip: VIN dips to 1.3 V
*               with 5 ns edges, vin_ok below vdig/2 for about 3, 5 or 15 ns while the bias
*               runs, through the guard's fast part; with the bias off only the slow part,
*               whose 20 ns response (tau_ok) leaves a dip of under 20 ns above vdig/2,
*               decides, so those dips last 30 ns at 1.3 V, vin_ok low about 30 ns); each must
*               clear every output at once and restart the sequence from cycle 0 with the
*               boost. en up te(680); pulses at te(681) (in the synchroniser, bias off),
*               te(685) + 40 ns (cycle 1, before en_amp, clock low, 5 ns), te(691)
*               (cycle 3: en_amp on, boost on; 15 ns), te(704) (cycle 10, between the
*               boost's release and ready; 3 ns), te(737) (cycle 30, after ready; 5 ns);
*               en down te(770); a pulse with en low at te(775) (bias off)

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdig=1.2 vdd=3.3 vlow=1.3 tr=2n tvin=20n tdip=5n
.func te(k) {k*100n+80n}
.func tq(k) {k*100n+90n}
.temp 27

vvdig vdig 0 {vdig}

* VIN: 20 ns edges down to 1.3 V, below the model's guard both ways (its fast trip at
* 1.92 V while the bias is enabled, its slow part's 2.0 V while it is off), so that vin_ok
* falls; then dips with 5 ns edges, which cross 1.92 V 3.45 ns into the fall and 1.55 ns into
* the rise (2.0 V: 3.25 and 1.75 ns), so vin_ok is low for about as long as the dips to
* 2.0 V gave against the model's former single 2.4 V threshold
vvin vin 0 pwl(0 {vdd}
+ {te(483)} {vdd} {te(483)+tvin} {vlow} {te(486)} {vlow} {te(486)+tvin} {vdd}
+ {te(516)} {vdd} {te(516)+tvin} {vlow} {te(518)} {vlow} {te(518)+tvin} {vdd}
+ {te(681)} {vdd} {te(681)+tdip} {vlow} {te(681)+35n} {vlow} {te(681)+35n+tdip} {vdd}
+ {te(685)+40n} {vdd} {te(685)+40n+tdip} {vlow} {te(685)+47n} {vlow} {te(685)+47n+tdip} {vdd}
+ {te(691)} {vdd} {te(691)+tdip} {vlow} {te(691)+17n} {vlow} {te(691)+17n+tdip} {vdd}
+ {te(704)} {vdd} {te(704)+tdip} {vlow} {te(704)+2*tdip} {vdd}
+ {te(737)} {vdd} {te(737)+tdip} {vlow} {te(737)+7n} {vlow} {te(737)+7n+tdip} {vdd}
+ {te(775)} {vdd} {te(775)+tdip} {vlow} {te(775)+35n} {vlow} {te(775)+35n+tdip} {vdd})

* the reference through 1 kOhm and its 1 pF, as in the regulator's benches
vref vrs 0 1.2
rref vrs vref 1k
xcref vref 0 cap_cmim w=26u l=26u

* bench logic sources, 2 ns edges
vclk clk 0 pulse(0 {vdig} 50n {tr} {tr} {50n-tr} 100n)
vrst rst_n 0 pwl(0 0 {tq(2)} 0 {tq(2)+tr} {vdig}
+ {tq(570)} {vdig} {tq(570)+tr} 0 {tq(572)} 0 {tq(572)+tr} {vdig}
+ {tq(603)} {vdig} {tq(603)+tr} 0 {tq(604)} 0 {tq(604)+tr} {vdig}
+ {63560n} {vdig} {63560n+tr} 0 {63620n} 0 {63620n+tr} {vdig})
ven en 0 pwl(0 0
+ {te(5)} 0 {te(5)+tr} {vdig} {te(45)} {vdig} {te(45)+tr} 0
+ {te(50)} 0 {te(50)+tr} {vdig} {te(51)} {vdig} {te(51)+tr} 0
+ {te(55)} 0 {te(55)+tr} {vdig} {te(57)} {vdig} {te(57)+tr} 0
+ {te(61)} 0 {te(61)+tr} {vdig} {te(64)} {vdig} {te(64)+tr} 0
+ {te(68)} 0 {te(68)+tr} {vdig} {te(72)} {vdig} {te(72)+tr} 0
+ {te(76)} 0 {te(76)+tr} {vdig} {te(81)} {vdig} {te(81)+tr} 0
+ {te(85)} 0 {te(85)+tr} {vdig} {te(91)} {vdig} {te(91)+tr} 0
+ {te(95)} 0 {te(95)+tr} {vdig} {te(102)} {vdig} {te(102)+tr} 0
+ {te(104)} 0 {te(104)+tr} {vdig} {te(112)} {vdig} {te(112)+tr} 0
+ {te(116)} 0 {te(116)+tr} {vdig} {te(125)} {vdig} {te(125)+tr} 0
+ {te(129)} 0 {te(129)+tr} {vdig} {te(139)} {vdig} {te(139)+tr} 0
+ {te(143)} 0 {te(143)+tr} {vdig} {te(154)} {vdig} {te(154)+tr} 0
+ {te(158)} 0 {te(158)+tr} {vdig} {te(170)} {vdig} {te(170)+tr} 0
+ {te(174)} 0 {te(174)+tr} {vdig} {te(187)} {vdig} {te(187)+tr} 0
+ {te(188)} 0 {te(188)+tr} {vdig} {te(202)} {vdig} {te(202)+tr} 0
+ {te(206)} 0 {te(206)+tr} {vdig} {te(221)} {vdig} {te(221)+tr} 0
+ {te(225)} 0 {te(225)+tr} {vdig} {te(241)} {vdig} {te(241)+tr} 0
+ {te(245)} 0 {te(245)+tr} {vdig} {te(262)} {vdig} {te(262)+tr} 0
+ {te(266)} 0 {te(266)+tr} {vdig} {te(284)} {vdig} {te(284)+tr} 0
+ {te(288)} 0 {te(288)+tr} {vdig} {te(307)} {vdig} {te(307)+tr} 0
+ {te(311)} 0 {te(311)+tr} {vdig} {te(331)} {vdig} {te(331)+tr} 0
+ {te(335)} 0 {te(335)+tr} {vdig} {te(356)} {vdig} {te(356)+tr} 0
+ {te(357)} 0 {te(357)+tr} {vdig} {te(379)} {vdig} {te(379)+tr} 0
+ {te(383)} 0 {te(383)+tr} {vdig} {te(406)} {vdig} {te(406)+tr} 0
+ {te(410)} 0 {te(410)+tr} {vdig} {te(434)} {vdig} {te(434)+tr} 0
+ {te(438)} 0 {te(438)+tr} {vdig} {te(463)} {vdig} {te(463)+tr} 0
+ {te(470)} 0 {te(470)+tr} {vdig} {te(550)} {vdig} {te(550)+tr} 0
+ {te(560)} 0 {te(560)+tr} {vdig} {te(668)} {vdig} {te(668)+tr} 0
+ {te(680)} 0 {te(680)+tr} {vdig} {te(770)} {vdig} {te(770)+tr} 0)

* into the digital domain: thresholds around vdig/2; vin_ok is the model's own output
aadc [vin_ok en rst_n clk] [d_vin_ok d_en d_rst_n d_clk] adc_vdig
.model adc_vdig adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

* the sequencer: d_cosim lists each vector from its top bit (see rtl/seq_wrap.sv)
acos [d_vin_ok d_en d_rst_n d_clk] [d_ready d_boost d_en_amp d_en_bias] null seq
.model seq d_cosim(simulation="$ROOT/build/rtl/seq_wrap.so")

* out of the digital domain, 1 ns edges
adac [d_ready d_boost d_en_amp d_en_bias] [s_ready s_boost s_en_amp s_en_bias] dac_vdig
.model dac_vdig dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* kit buffers on vdig (non-inverting), each into the model's input or, for ready, a wire
xbb en_bias s_en_bias vdig 0 sg13g2_buf_1
xba en_amp s_en_amp vdig 0 sg13g2_buf_1
xbo boost s_boost vdig 0 sg13g2_buf_1
xbr ready s_ready vdig 0 sg13g2_buf_1
xcb en_bias 0 cparasitic c=10f
xca en_amp 0 cparasitic c=10f
xco boost 0 cparasitic c=10f
xcr ready 0 cparasitic c=10f
xck vin_ok 0 cparasitic c=10f

* the regulator's model, output sensed at out; 100 pF cap_cmim and 400 Ohm (3 mA at 1.2 V)
ndut vin 0 vdig vref out out en_bias en_amp boost vin_ok ldo_default
.model ldo_default ldo
xcl out 0 cap_cmim w=258u l=258u
rload out 0 400

.control
set num_threads=1
option method=gear reltol=1e-4
save clk rst_n en vin_ok en_bias en_amp boost ready vdig vin out vref
tran 0.5n 77.9u 0 2n
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata seq_tb.txt v(clk) v(rst_n) v(en) v(vin_ok) v(en_bias) v(en_amp) v(boost) v(ready) v(vdig) v(vin) v(out) v(vref)
.endc
.end
