tuning curve: frequency and input current of every band at eight points between the preset taps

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

.save v(vdd) v(vpreset_low) v(vpreset_mid) v(vpreset_high) v(outp) v(outn) i(vsense_osc)
.option method=trap klu
.control
set num_threads=1

* preset taps of the deck's own bias, which divides vdd
op
let level = v(vdd)
set supply = "$&level"
let level = v(vpreset_low)
set tap_low = "$&level"
let level = v(vpreset_mid)
set tap_mid = "$&level"
let level = v(vpreset_high)
set tap_high = "$&level"
destroy all
echo "vpreset_low_v = $tap_low"
echo "vpreset_mid_v = $tap_mid"
echo "vpreset_high_v = $tap_high"

* points closer at both ends of the window, where the curve bends most
let share = vector(8)
let share[0] = 0
let share[1] = 0.05 / 0.7
let share[2] = 0.12 / 0.7
let share[3] = 0.21 / 0.7
let share[4] = 0.32 / 0.7
let share[5] = 0.45 / 0.7
let share[6] = 0.58 / 0.7
let share[7] = 1
let vctrl_points = $tap_low + share * ($tap_high - $tap_low)
let f_mhz = vector(32)
let iin_ma = vector(32)

* The steps are kept from the longer runs, because the frequency moves with
* the step (0.4 % from 13 to 24 ps at the top of band 3). Four periods are
* counted after 12 ns, where the slow drift of the bank arms leaves under
* 0.15 % against a count from 30 ns.
let step_ps = vector(4)
let step_ps[0] = 30
let step_ps[1] = 25
let step_ps[2] = 18
let step_ps[3] = 13
let settle_s = 12e-9
let periods = 4

* Each stop leaves 1.25 periods spare at the period of the point below (or
* of the band below), which is never shorter. The first run stops at 125 ns,
* which holds the count down to about 45 MHz.
let first_period_s = (125e-9 - settle_s) / (periods + 1.25)
let period_s = first_period_s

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
    let index = 8 * band + point
    let level = vctrl_points[point]
    alter vcontrol dc = $&level
    let tstep = step_ps[band] * 1e-12
    let tstop = settle_s + (periods + 1.25) * period_s
    tran $&tstep $&tstop 0 $&tstep

    meas tran first_edge_s when v(outp)=v(outn) rise=1 td=$&settle_s
    meas tran last_edge_s when v(outp)=v(outn) rise=5 td=$&settle_s
    meas tran iin_average_a avg i(vsense_osc) from=$&first_edge_s to=$&last_edge_s
    let f_mhz[index] = periods / (last_edge_s - first_edge_s) / 1e6
    let iin_ma[index] = iin_average_a * 1e3
    destroy all
    let period_s = 1e-6 / f_mhz[index]
    if point = 0
      let first_period_s = period_s
    end
    let point = point + 1
  end
  let period_s = first_period_s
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
