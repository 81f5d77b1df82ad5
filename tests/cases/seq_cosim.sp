seq_cosim: the wake-up sequencer through d_cosim, with kit buffers and shifters
* Hand check, outside CI. Build the library first (make), then from a folder
* holding the kit's .spiceinit, with PDK=ihp-sg13g2 and ROOT the project root:
*   sed "s|\$ROOT|$ROOT|g" $ROOT/tests/cases/seq_cosim.sp > seq_cosim.sp
*   ngspice -b seq_cosim.sp
* 10 MHz clock and the logic inputs (2 ns edges) enter through adc_bridge; the
* sequencer (Verilator, d_cosim) drives dac_bridge outputs (1 ns edges), each into
* a transistor-level sg13g2_buf_1 on vdig (non-inverting, DR-7); the three
* enables then go through ls to VIN, loaded with 0.2 pF on y and on yb.
* en rises at 1.014 us, falls at 5.014 us, rises again at 5.514 us; vin_ok drops
* for 10 ns at 6.08 us, between the clock edges of cycles 3 and 4 of that run (a
* guard trip shorter than a period); rst_n falls between clock edges at 9.03 us.
* Figures are in clock cycles (100 ns) or ns.

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include $ROOT/ip/ls.sp

.param vdig=1.2 vdd=3.3 tr=2n
.temp 27

vvdig vdig 0 {vdig}
vvin vin 0 {vdd}

* bench logic sources, 2 ns edges
vclk clk 0 pulse(0 {vdig} 50n {tr} {tr} {50n-tr} 100n)
vrst rst_n 0 pwl(0 0 230n 0 {230n+tr} {vdig} 9.03u {vdig} {9.03u+tr} 0)
ven en 0 pwl(0 0 1.013u 0 {1.013u+tr} {vdig} 5.013u {vdig} {5.013u+tr} 0
+ 5.513u 0 {5.513u+tr} {vdig})
vok vin_ok 0 pwl(0 {vdig} 6.08u {vdig} {6.08u+tr} 0 {6.09u} 0 {6.09u+tr} {vdig})

* into the digital domain: thresholds around vdig/2
aadc [vin_ok en rst_n clk] [d_vin_ok d_en d_rst_n d_clk] adc_vdig
.model adc_vdig adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

* the sequencer: d_cosim lists each vector from its top bit (see rtl/seq_wrap.sv)
acos [d_vin_ok d_en d_rst_n d_clk] [d_ready d_boost d_en_amp d_en_bias] null seq
.model seq d_cosim(simulation="$ROOT/build/rtl/seq_wrap.so")

* out of the digital domain, 1 ns edges
adac [d_ready d_boost d_en_amp d_en_bias] [s_ready s_boost s_en_amp s_en_bias] dac_vdig
.model dac_vdig dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* kit buffers on vdig
xbb en_bias s_en_bias vdig 0 sg13g2_buf_1
xba en_amp s_en_amp vdig 0 sg13g2_buf_1
xbo boost s_boost vdig 0 sg13g2_buf_1
xbr ready s_ready vdig 0 sg13g2_buf_1
xcr ready 0 cparasitic c=10f

* shifters to VIN, hold = 0
rhold hold 0 10k
xlb vin vdig 0 en_bias hold en_bias_y en_bias_yb ls
xla vin vdig 0 en_amp hold en_amp_y en_amp_yb ls
xlo vin vdig 0 boost hold boost_y boost_yb ls
xc1 en_bias_y 0 cparasitic c=0.2p
xc2 en_bias_yb 0 cparasitic c=0.2p
xc3 en_amp_y 0 cparasitic c=0.2p
xc4 en_amp_yb 0 cparasitic c=0.2p
xc5 boost_y 0 cparasitic c=0.2p
xc6 boost_yb 0 cparasitic c=0.2p

.control
set num_threads=1
option method=gear reltol=1e-4
save en rst_n vin_ok en_bias en_amp boost ready en_bias_y en_amp_y boost_y
tran 0.1n 9.5u 0 5n
* first enable
meas tran t_en when v(en)=0.6 rise=1
meas tran t_eb when v(en_bias)=0.6 rise=1
meas tran t_ea when v(en_amp)=0.6 rise=1
meas tran t_bor when v(boost)=0.6 rise=1
meas tran t_bof when v(boost)=0.6 fall=1
meas tran t_rd when v(ready)=0.6 rise=1
meas tran t_eby when v(en_bias_y)=1.65 rise=1
meas tran t_eay when v(en_amp_y)=1.65 rise=1
meas tran t_boy when v(boost_y)=1.65 fall=1
let en_to_bias_cyc = (t_eb - t_en)/100n
let boost_rise_cyc = (t_bor - t_eb)/100n
let a_cyc = (t_ea - t_eb)/100n
let b_cyc = (t_bof - t_eb)/100n
let ready_cyc = (t_rd - t_eb)/100n
let bias_ls_ns = (t_eby - t_eb)/1n
let amp_ls_ns = (t_eay - t_ea)/1n
let boost_ls_ns = (t_boy - t_bof)/1n
* disable: every output falls on one edge (boost is already low)
meas tran t_dis when v(en)=0.6 fall=1
meas tran t_ebf when v(en_bias)=0.6 fall=1
meas tran t_eaf when v(en_amp)=0.6 fall=1
meas tran t_rdf when v(ready)=0.6 fall=1
meas tran boost_off max v(boost) from=4.9u to=5.5u
let dis_to_off_cyc = (t_ebf - t_dis)/100n
let off_amp_ns = (t_eaf - t_ebf)/1n
let off_ready_ns = (t_rdf - t_ebf)/1n
* second enable: restarts from cycle 0, reaches cycle 3
meas tran t_eb2 when v(en_bias)=0.6 rise=2
meas tran t_ea2 when v(en_amp)=0.6 rise=2
let a2_cyc = (t_ea2 - t_eb2)/100n
* the short trip: every output falls at once (en_amp and boost both on at cycle 3)
meas tran t_trip when v(vin_ok)=0.6 fall=1
meas tran t_ebt when v(en_bias)=0.6 fall=2
meas tran t_eat when v(en_amp)=0.6 fall=2
meas tran t_bot when v(boost)=0.6 fall=2
let trip_to_bias_ns = (t_ebt - t_trip)/1n
let trip_to_amp_ns = (t_eat - t_trip)/1n
let trip_to_boost_ns = (t_bot - t_trip)/1n
* and the sequence starts again from cycle 0 with the boost
meas tran t_eb3 when v(en_bias)=0.6 rise=3
meas tran t_bor3 when v(boost)=0.6 rise=3
meas tran t_ea3 when v(en_amp)=0.6 rise=3
meas tran t_bof3 when v(boost)=0.6 fall=3
meas tran t_rd2 when v(ready)=0.6 rise=2
let trip_to_bias_cyc = (t_eb3 - t_trip)/100n
let boost3_rise_cyc = (t_bor3 - t_eb3)/100n
let a3_cyc = (t_ea3 - t_eb3)/100n
let b3_cyc = (t_bof3 - t_eb3)/100n
let ready3_cyc = (t_rd2 - t_eb3)/100n
* asynchronous reset between clock edges
meas tran t_rst when v(rst_n)=0.6 fall=1
meas tran t_ebr when v(en_bias)=0.6 fall=3
meas tran t_ear when v(en_amp)=0.6 fall=3
meas tran t_rdr when v(ready)=0.6 fall=2
let rst_to_bias_ns = (t_ebr - t_rst)/1n
let rst_to_amp_ns = (t_ear - t_rst)/1n
let rst_to_ready_ns = (t_rdr - t_rst)/1n
echo "en_to_bias_cyc = $&en_to_bias_cyc"
echo "boost_rise_cyc = $&boost_rise_cyc"
echo "a_cyc = $&a_cyc"
echo "b_cyc = $&b_cyc"
echo "ready_cyc = $&ready_cyc"
echo "bias_ls_ns = $&bias_ls_ns"
echo "amp_ls_ns = $&amp_ls_ns"
echo "boost_ls_ns = $&boost_ls_ns"
echo "dis_to_off_cyc = $&dis_to_off_cyc"
echo "off_amp_ns = $&off_amp_ns"
echo "off_ready_ns = $&off_ready_ns"
echo "boost_off_max_v = $&boost_off"
echo "a2_cyc = $&a2_cyc"
echo "trip_to_bias_ns = $&trip_to_bias_ns"
echo "trip_to_amp_ns = $&trip_to_amp_ns"
echo "trip_to_boost_ns = $&trip_to_boost_ns"
echo "trip_to_bias_cyc = $&trip_to_bias_cyc"
echo "boost3_rise_cyc = $&boost3_rise_cyc"
echo "a3_cyc = $&a3_cyc"
echo "b3_cyc = $&b3_cyc"
echo "ready3_cyc = $&ready3_cyc"
echo "rst_to_bias_ns = $&rst_to_bias_ns"
echo "rst_to_amp_ns = $&rst_to_amp_ns"
echo "rst_to_ready_ns = $&rst_to_ready_ns"
.endc
.end
