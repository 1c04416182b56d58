pll_buffer behind pll_oscillator at 600 MHz, driving the prescaler and clk_out, then standby
.include ../spice/pll_buffer.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_prescaler.spice
.include ../spice/pll_bias.spice
.option method=trap klu

.param target_mhz=600 band1=1 band0=1
.param enable_off={25n + 16 / (target_mhz * 1e6)}

* supplies, the buffer on its own source for power
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vtarget target 0 {target_mhz}
venable_off enable_time 0 {enable_off}

* oscillator on an ideal input current, trimmed below to the target
iin vdd iin dc 0.6m
vband1 band1 0 {band1 * vdd}
vband0 band0 0 {band0 * vdd}
xoscillator iin band1 band0 enable outp outn vdd 0 pll_oscillator

* the dc value holds enable low for the standby operating point
venable enable_source 0 dc 0 pwl(0 {vdd} {enable_off} {vdd} {enable_off + 100p} 0)
renable enable_source enable 1k

* bias, with diode loads standing in for the other users of its taps
xbias iref_osc iref_pump iref_buf preset_low preset_mid preset_high vdd 0 pll_bias
xload_osc iref_osc iref_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_iref iref_buf 0 20f

xbuffer outp outn enable iref_buf out vddbuf 0 pll_buffer

* prescaler clock input and the clk_out line
xprescaler out 0 divided vdd 0 pll_prescaler
cdivided divided 0 20f
cline out 0 50f

.control
set num_threads=1

op
let level = v(vdd)
set supply = "$&level"
let level = v(vdd) / 2
set half = "$&level"
let level = v(target)
set target = "$&level"
let level = v(enable_time)
set enable_off = "$&level"
let level = 1e-6 / $target
set period = "$&level"
let level = $period / 100
set fine = "$&level"
let level = 10n + 20 * $period
set trim_stop = "$&level"
let level = 40n + 16 * $period
set stop = "$&level"

* trim the oscillator current, three proportional steps at the measurement time step
set current = 0.6e-3
repeat 3
  tran $fine $trim_stop 0 $fine
  meas tran trim_first when v(out)=$half rise=1 td=10n
  meas tran trim_last when v(out)=$half rise=9 td=10n
  let next = $current * $target * 1e6 * (trim_last - trim_first) / 8
  set current = "$&next"
  alter iin dc = $current
  destroy tran1
end

tran $fine $stop 0 $fine

* crossings by interpolation, up to the fall of enable
* The output is read from the first input edge on, so each output edge pairs with the input
* edge of the same index.
let drains = v(outp) - v(outn)
let clock = v(out) - $half
let times = time
let points = length(times)
set window = 25n
foreach signal drains clock
  let x = $signal
  let rises = vector(64) * 0
  let falls = vector(64) * 0
  let rise_count = 0
  let fall_count = 0
  let k = 1
  while k < points
    if times[k] > $window
      if times[k] < $enable_off
        if x[k - 1] < 0
          if x[k] >= 0
            let rises[rise_count] = times[k - 1] + (times[k] - times[k - 1]) * x[k - 1] / (x[k - 1] - x[k])
            let rise_count = rise_count + 1
          end
        end
        if rise_count > 0
          if x[k - 1] >= 0
            if x[k] < 0
              let falls[fall_count] = times[k - 1] + (times[k] - times[k - 1]) * x[k - 1] / (x[k - 1] - x[k])
              let fall_count = fall_count + 1
            end
          end
        end
      end
    end
    let k = k + 1
  end
  let rises_$signal = rises
  let falls_$signal = falls
  let cycles_$signal = rise_count - 1
  let first_edge = rises[0]
  set window = "$&first_edge"
end

let cycles = cycles_clock
if cycles_drains < cycles
  let cycles = cycles_drains
end
let high_in = 0
let high_out = 0
let lag_rise = 0
let lag_fall = 0
let k = 0
while k < cycles
  let high_in = high_in + falls_drains[k] - rises_drains[k]
  let high_out = high_out + falls_clock[k] - rises_clock[k]
  let lag_rise = lag_rise + rises_clock[k] - rises_drains[k]
  let lag_fall = lag_fall + falls_clock[k] - falls_drains[k]
  let k = k + 1
end
let span_in = rises_drains[cycles] - rises_drains[0]
let span_out = rises_clock[cycles] - rises_clock[0]
let frequency_mhz = 1e-6 * cycles / span_out
let duty_pct = 100 * high_out / span_out
let input_duty_pct = 100 * high_in / span_in
let delay_ps = 1e12 * (lag_rise + lag_fall) / (2 * cycles)
let oscillator_current_ma = $current * 1e3

* buffer supply over whole output periods
let first = rises_clock[0]
let last = rises_clock[cycles]
meas tran supply_current avg i(vbuffer) from=$&first to=$&last
let power_mw = -1e3 * supply_current * $supply

* out must stay low once enable has fallen
let settled = $enable_off + 5n
meas tran out_standby max v(out) from=$&settled to=$stop
let out_standby_mv = 1e3 * out_standby

echo "frequency_mhz = $&frequency_mhz"
echo "oscillator_current_ma = $&oscillator_current_ma"
echo "duty_pct = $&duty_pct"
echo "input_duty_pct = $&input_duty_pct"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
echo "out_standby_mv = $&out_standby_mv"

* standby operating point
op
let standby_current_ua = -1e6 * i(vbuffer)
echo "standby_current_ua = $&standby_current_ua"
.endc
.end
