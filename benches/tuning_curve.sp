tuning curve: frequency and input current of every band at eight points across the vctrl window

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
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands in for the pump's own input diode

* proportional pump input, estimated as a copy of its itrack diode
xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy of the pump's itrack diode

* vctrl stands for the integral capacitor
vcontrol vctrl_source 0 0.5
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* controls, all static
vband1 band1_source 0 0
vband0 band0_source 0 0
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vfast fast_settle 0 0
venable enable_source 0 {vdd}
renable enable_source enable 500
vreset reset 0 0

* wiring, and the counter behind the prescaler as an estimated load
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

op
let level = v(vdd)
set supply = "$&level"
destroy all

* points closer at both ends of the window, where the curve bends most
let vctrl_points = vector(8)
let vctrl_points[0] = 0.5
let vctrl_points[1] = 0.55
let vctrl_points[2] = 0.62
let vctrl_points[3] = 0.71
let vctrl_points[4] = 0.82
let vctrl_points[5] = 0.95
let vctrl_points[6] = 1.08
let vctrl_points[7] = 1.2
let f_mhz = vector(32)
let iin_ma = vector(32)

* The step gives 50 points a cycle at the top of each band at ff and 125 C, and
* the stop time leaves nine cycles after 30 ns at the bottom at ss and -40 C.
let step_ps = vector(4)
let step_ps[0] = 30
let step_ps[1] = 25
let step_ps[2] = 18
let step_ps[3] = 13
let stop_ns = vector(4)
let stop_ns[0] = 125
let stop_ns[1] = 110
let stop_ns[2] = 90
let stop_ns[3] = 75

let band = 0
while band < 4
  let bit1 = floor(band / 2)
  let bit0 = band - 2 * bit1
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  let point = 0
  while point < 8
    let level = vctrl_points[point]
    alter vcontrol dc = $&level
    let tstep = step_ps[band] * 1e-12
    let tstop = stop_ns[band] * 1e-9
    tran $&tstep $&tstop 0 $&tstep

    * every whole period after start-up and the bank nodes have settled, counted
    * from a two-period estimate, which is safe while periods vary under 1 %
    meas tran first_edge_s when v(outp)=v(outn) rise=1 td=30n
    meas tran third_edge_s when v(outp)=v(outn) rise=3 td=30n
    meas tran last_edge_s when v(outp)=v(outn) rise=last
    let periods = floor((last_edge_s - first_edge_s) / ((third_edge_s - first_edge_s) / 2) + 0.5)
    meas tran iin_average_a avg i(vsense_osc) from=$&first_edge_s to=$&last_edge_s
    let index = 8 * band + point
    let f_mhz[index] = periods / (last_edge_s - first_edge_s) / 1e6
    let iin_ma[index] = iin_average_a * 1e3
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

let point = 0
while point < 8
  let value = vctrl_points[point]
  echo "vctrl_p{$&point}_v = $&value"
  let point = point + 1
end
let band = 0
while band < 4
  let point = 0
  while point < 8
    let index = 8 * band + point
    let frequency = f_mhz[index]
    let current = iin_ma[index]
    echo "f_band{$&band}_p{$&point}_mhz = $&frequency"
    echo "iin_band{$&band}_p{$&point}_ma = $&current"
    let point = point + 1
  end
  let band = band + 1
end
.endc
.end
