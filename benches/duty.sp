duty: clk_out duty cycle at 600 MHz, bias and transconductor to buffer with the prescaler as load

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
vcontrol vctrl_source 0 0.5
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* band 3 to start, the rest static
vband1 band1_source 0 {vdd}
vband0 band0_source 0 {vdd}
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vfast fast_settle 0 0
venable enable_source 0 {vdd}
renable enable_source enable 500
vreset reset 0 0

* wiring as in pll_core, the counter's clock input as 20 fF behind the prescaler, and the
* clk_out line
vsense_osc iosc iin 0
cwire_iin iin 0 15f
cwire_iref_osc iref_osc 0 20f
cwire_iref_buf iref_buf 0 20f
cwire_prescaled prescaled 0 10f
ccounter prescaled 0 20f
cclock clk_out 0 50f

* both drains start apart, since the balanced operating point is an unstable equilibrium
.ic v(outp)=1.7 v(outn)=1.0

.save v(vdd) v(vpreset_low) v(vpreset_high) v(outp) v(outn) v(clk_out)
.option method=trap klu
.control
set num_threads=1

* the window is read from the ladder of this deck's own bias at the corner
op
let level = v(vpreset_low)
set low_text = "$&level"
let level = v(vpreset_high)
set high_text = "$&level"
destroy all

* vectors shared between runs are made before the first, in the constant plot
let half = 0.9
let target = 600e6
let window_low = $low_text
let window_high = $high_text
let runs = 0
let run_limit = 6
let band = 3
let control_voltage = window_low
let converged = 0
let frequency = 0
let f_previous = 0
let v_previous = 0
let slope = 0
let duty = 0
let cycles = 20

* one run: 30 ns for the oscillator and its bank to settle, then 20 whole periods at 600 MHz
* Band 3 is used unless 600 MHz lies below its window, as the band search would then choose
* band 2, and steps along the secant through the window bottom and middle bring clk_out
* within 1 %. The slope is kept from those two runs, because the frequency read near the
* target wanders by a few MHz.
while runs lt run_limit
  alter vcontrol dc = $&control_voltage
  tran 20p 66n 0 20p
  let runs = runs + 1
  meas tran supply avg v(vdd) from=0 to=1n
  let half = supply / 2
  meas tran first_rise when v(clk_out)=$&half rise=1 td=30n
  meas tran tenth_rise when v(clk_out)=$&half rise=11 td=30n
  let frequency = 10 / (tenth_rise - first_rise)

  if runs eq 1
    if frequency gt target
      if band eq 3
        let band = 2
        alter vband0 dc = 0
        let runs = 0
        let run_limit = run_limit - 1
      else
        let runs = run_limit
      end
    else
      let f_previous = frequency
      let v_previous = control_voltage
      let control_voltage = (window_low + window_high) / 2
    end
  else
    if runs eq 2
      let slope = (frequency - f_previous) / (control_voltage - v_previous)
    end
    if abs(frequency / target - 1) lt 0.01
      let converged = 1

      * high time of each whole period from the first rise, at vdd/2
      meas tran last_rise when v(clk_out)=$&half rise=21 td=30n
      let frequency = cycles / (last_rise - first_rise)
      let high = 0
      let edge = 1
      while edge le cycles
        meas tran rise_time when v(clk_out)=$&half rise=$&edge td=30n
        meas tran fall_time when v(clk_out)=$&half fall=1 td=$&rise_time
        let high = high + fall_time - rise_time
        let edge = edge + 1
      end
      let duty = 100 * high / (last_rise - first_rise)
      let runs = run_limit
    else
      let control_voltage = control_voltage + (target - frequency) / slope
      if control_voltage lt window_low
        let runs = run_limit
      end
      if control_voltage gt window_high
        let runs = run_limit
      end
    end
  end
end

if converged lt 0.5
  echo "duty: no control voltage within 1 % of 600 MHz inside the window and the run count"
  quit 1
end
let frequency_mhz = frequency / 1e6
echo "vpreset_low_v = $&window_low"
echo "vpreset_high_v = $&window_high"
echo "band = $&band"
echo "vctrl_v = $&control_voltage"
echo "frequency_mhz = $&frequency_mhz"
echo "duty_pct = $&duty"
.endc
.end
