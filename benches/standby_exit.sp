standby exit: bias, transconductor, oscillator in band 3 and buffer

.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice

vsupply vdd 0 {vdd}
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor
xoscillator iin band1 band0 enable outp outn vdd vss pll_oscillator
xbuffer outp outn enable iref_buf clk_out vdd vss pll_buffer

* integral pump input, estimated as a diode-connected lvt pmos
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* proportional pump input, estimated as a copy of its itrack diode
xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* vctrl held near 1 V on the integral capacitor
vcontrol vctrl_source 0 1.0
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* band 3, fast_settle for the bias wait, standby from 2 us to 4 us
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vfast fast_source 0 pwl(0 {vdd} 1.28u {vdd} 1.2803u 0)
rfast fast_source fast_settle 500
venable enable_source 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
renable enable_source enable 500

* wiring and the prescaler input
vsense_osc iosc iin 0
cwire_iin iin 0 15f
cwire_iref iref_osc 0 20f
cwire_buf iref_buf 0 20f
cclock clk_out 0 30f

.option method=trap
.control
set num_threads=1
tran 10p 5.2u 0 10p

* iosc carries oscillator ripple, so it is averaged over about 14 cycles
let enable_edge = 4.0u
meas tran iosc_before avg i(vsense_osc) from=1.98u to=2u
meas tran iosc_restart avg i(vsense_osc) from=4.107u to=4.127u
meas tran gate_before find v(xtransconductor.fixed_gate) at=1.99u
meas tran gate_restart find v(xtransconductor.fixed_gate) at=4.107u
meas tran final_start when v(outp)=v(outn) rise=1 td=5.05u
meas tran final_stop when v(outp)=v(outn) rise=101 td=5.05u
let final_period = (final_stop - final_start) / 100

* end of the first period after the enable edge from which every period is within 1 %
let count = 1
meas tran edge_prev when v(outp)=v(outn) rise=1 td=4u
meas tran settled_at when v(outp)=v(outn) rise=2 td=4u
while count < 300
  let next = count + 1
  meas tran edge_next when v(outp)=v(outn) rise=$&next td=4u
  let period = edge_next - edge_prev
  if abs(period / final_period - 1) > 0.01
    let settled_at = edge_next
  end
  let edge_prev = edge_next
  let count = count + 1
end

let restart_ns = (settled_at - enable_edge) * 1e9
let iosc_error_pct = (iosc_restart / iosc_before - 1) * 100
let gate_shift_mv = (gate_restart - gate_before) * 1e3
let f_final_mhz = 1e-6 / final_period
echo "restart_ns = $&restart_ns"
echo "iosc_error_pct = $&iosc_error_pct"
echo "gate_shift_mv = $&gate_shift_mv"
echo "f_final_mhz = $&f_final_mhz"
.endc
.end
