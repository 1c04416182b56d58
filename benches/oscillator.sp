oscillator: band 3 at the top of the vctrl window, bias to prescaler

.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice
.include ../spice/pll_prescaler.spice

vsupply vdd 0 {vdd}
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor
xoscillator iin band1 band0 enable outp outn vdd vss pll_oscillator
xbuffer outp outn enable iref_buf clk_out vdd vss pll_buffer
xprescaler clk_out reset prescaled vdd vss pll_prescaler

* integral pump input, estimated as a diode-connected lvt pmos
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* proportional pump input, estimated as a copy of its itrack diode
xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* vctrl stands for the integral capacitor
vcontrol vctrl_source 0 1.2
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* controls, all static, band 3
vband1 band1_source 0 {vdd}
vband0 band0_source 0 {vdd}
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vfast fast_settle 0 0
venable enable_source 0 {vdd}
renable enable_source enable 500
vreset reset 0 0

* wiring between the blocks, and the counter behind the prescaler as an estimated load
vsense_osc iosc iin 0
cwire_iin iin 0 15f
cwire_iref_osc iref_osc 0 20f
cwire_iref_buf iref_buf 0 20f
cwire_clock clk_out 0 50f
ccounter prescaled 0 20f

* Both drains start apart, because the balanced operating point is an
* unstable equilibrium that a noiseless transient can take long to leave.
.ic v(outp)=1.7 v(outn)=1.0

.option method=trap
.control
set num_threads=1

* The tuning bench's step and stop time for band 3, so that both benches give
* the same schematic figure. The step is 57 points a cycle at ff_cold.
tran 13p 75n 0 13p

* eight periods once start-up and the bank nodes have settled
meas tran first_edge_s when v(outp)=v(outn) rise=1 td=30n
meas tran last_edge_s when v(outp)=v(outn) rise=9 td=30n
meas tran iin_average_a avg i(vsense_osc) from=30n to=75n
let f_high_mhz = 8 / (last_edge_s - first_edge_s) / 1e6
let iin_high_ma = iin_average_a * 1e3

echo "f_high_mhz = $&f_high_mhz"
echo "iin_high_ma = $&iin_high_ma"
.endc
.end
