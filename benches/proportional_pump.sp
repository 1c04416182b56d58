proportional pump: pulse charge into the oscillator's own input mirror across the window and every alpha code
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice
.include ../spice/pll_detector.spice
.include ../spice/pll_proportional_pump.spice

.param ramp = {0.5n/0.8}
.param offset = 200p
.param long = 2n
.param spacing = 22n
.param edge_even = 3n
.param edge_ahead = {edge_even + spacing}
.param edge_behind = {edge_even + 2*spacing}
.param edge_long_up = {edge_even + 3*spacing}
.param edge_long_down = {edge_even + 4*spacing}
.csparam edge_even = {edge_even}
.csparam edge_ahead = {edge_ahead}
.csparam edge_behind = {edge_behind}
.csparam edge_long_up = {edge_long_up}
.csparam edge_long_down = {edge_long_down}
.csparam long = {long}

vdd vdd 0 {vdd}

* bias, transconductor and oscillator as in pll_core, band 3
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd 0 pll_bias
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cw_iref_osc iref_osc 0 20f
cw_iref_buf iref_buf 0 20f

vcontrol vctrl 0 0.85
vfast fast_settle 0 0
venable enable 0 {vdd}
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd 0 pll_transconductor
vsense_osc iosc iin 0
cw_itrack itrack 0 10f

vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
xoscillator iin band1 band0 enable outp outn vdd 0 pll_oscillator
xbuffer outp outn enable iref_buf clk_out vdd 0 pll_buffer
cclock clk_out 0 30f
cw_iin iin 0 15f

* The oscillator's outputs are clamped through 1 ohm, which stops it while its input mirror
* carries iosc at its own operating point. Every run then starts from its operating point, and
* no ripple lies on the pulse charge.
vclamp_p clamp_p 0 {vdd}
rclamp_p clamp_p outp 1
vclamp_n clamp_n 0 1
rclamp_n clamp_n outn 1

* ref and fb coincide, then ref leads by the offset, then lags; 2 ns pulses come last
vref ref_source 0 pwl(0 0
+ {edge_even-ramp/2} 0 {edge_even+ramp/2} {vdd} {edge_even+5n} {vdd} {edge_even+5n+ramp} 0
+ {edge_ahead-ramp/2} 0 {edge_ahead+ramp/2} {vdd} {edge_ahead+5n} {vdd} {edge_ahead+5n+ramp} 0
+ {edge_behind+offset-ramp/2} 0 {edge_behind+offset+ramp/2} {vdd} {edge_behind+5n} {vdd} {edge_behind+5n+ramp} 0
+ {edge_long_up-ramp/2} 0 {edge_long_up+ramp/2} {vdd} {edge_long_up+5n} {vdd} {edge_long_up+5n+ramp} 0
+ {edge_long_down+long-ramp/2} 0 {edge_long_down+long+ramp/2} {vdd} {edge_long_down+5n} {vdd} {edge_long_down+5n+ramp} 0)
rref ref_source ref 50
vfb fb_source 0 pwl(0 0
+ {edge_even-ramp/2} 0 {edge_even+ramp/2} {vdd} {edge_even+5n} {vdd} {edge_even+5n+ramp} 0
+ {edge_ahead+offset-ramp/2} 0 {edge_ahead+offset+ramp/2} {vdd} {edge_ahead+5n} {vdd} {edge_ahead+5n+ramp} 0
+ {edge_behind-ramp/2} 0 {edge_behind+ramp/2} {vdd} {edge_behind+5n} {vdd} {edge_behind+5n+ramp} 0
+ {edge_long_up+long-ramp/2} 0 {edge_long_up+long+ramp/2} {vdd} {edge_long_up+5n} {vdd} {edge_long_up+5n+ramp} 0
+ {edge_long_down-ramp/2} 0 {edge_long_down+ramp/2} {vdd} {edge_long_down+5n} {vdd} {edge_long_down+5n+ramp} 0)
rfb fb_source fb 50
cw_ref ref 0 20f
cw_fb fb 0 20f
vpump_enable pump_enable 0 {vdd}
xdetector ref fb pump_enable up upb dn dnb vdd 0 pll_detector

* wire to both pumps and the integral pump inputs
cw_up up 0 11f
cw_upb upb 0 11f
cw_dn dn 0 11f
cw_dnb dnb 0 11f

valpha1 alpha1 0 0
valpha0 alpha0 0 0

xpump up upb dn dnb itrack alpha1 alpha0 pump_enable pump_out vdd 0 pll_proportional_pump
vmeasure pump_out iin 0

* The trapezoidal rule stopped on the clamped drawn oscillator at one mismatch sample of the
* pump bench, so these runs use the gear rule.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
let vsupply = @vdd[dc]
let vhalf = vsupply / 2
let before = 1n
let after = 11n
let stop = edge_behind + after + 1n
let stop_long = edge_long_down + 25n
let window_v = vector(3)
let ratio = vector(12)
let mismatch = vector(12)
let overlap_net = vector(12)
let skew = vector(12)
let overlap = vector(12)
let iin_ma = vector(3)
let charges = vector(3)
let widths_up = vector(3)
let widths_dn = vector(3)
let edges = vector(3)
let edges[0] = edge_ahead
let edges[1] = edge_even
let edges[2] = edge_behind
let dummy_swing_mv = 0
let last = 0

* window ends and middle at the ladder taps of this corner
op
let window_v[0] = v(vpreset_low)
let window_v[1] = v(vpreset_mid)
let window_v[2] = v(vpreset_high)

* one run for each window point and alpha code, each from its own operating point, because the
* dummy follower takes tens of nanoseconds to recover from a code change
foreach index 0 1 2
  let level = window_v[$index]
  alter vcontrol dc = $&level
  let iin_ma[$index] = 0
  foreach code 0 1 2 3
    let bit1 = floor($code / 2)
    let bit0 = $code - 2 * bit1
    alter valpha1 dc = bit1 * vsupply
    alter valpha0 dc = bit0 * vsupply
    let last = stop
    if $index eq 1
      if $code eq 3
        let last = stop_long
      end
    end
    tran 5p $&last 0 1n

    * idle current before the first edge
    let from = 0.5n
    let to = edge_even - before
    meas tran pump_idle avg i(vmeasure) from=$&from to=$&to
    meas tran osc_idle avg i(vsense_osc) from=$&from to=$&to
    let iin_ma[$index] = iin_ma[$index] + (pump_idle + osc_idle) * 1e3 / 4

    foreach event 0 1 2
      let from = edges[$event] - before
      let to = edges[$event] + after
      meas tran pump_charge integ i(vmeasure) from=$&from to=$&to
      meas tran up_rise when v(up)=$&vhalf rise=1 td=$&from
      meas tran up_fall when v(up)=$&vhalf fall=1 td=$&from
      meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&from
      meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&from
      let charges[$event] = pump_charge - pump_idle * (to - from)
      let widths_up[$event] = up_fall - up_rise
      let widths_dn[$event] = dn_fall - dn_rise
    end

    * pulse currents from the extra width on each side, overlap charge from coincident edges
    let i_up = (charges[0] - charges[1]) / (widths_up[0] - widths_up[1])
    let i_dn = (charges[1] - charges[2]) / (widths_dn[2] - widths_dn[1])
    let slot = 4 * $index + $code
    let ratio[slot] = (i_up + i_dn) / 2 / osc_idle
    let mismatch[slot] = 200 * (i_up - i_dn) / (i_up + i_dn)
    let overlap[slot] = (widths_up[1] + widths_dn[1]) / 2
    let overlap_net[slot] = charges[1] * 1e15
    let skew[slot] = 1e12 * (charges[1] * 2 / (i_up + i_dn) - mismatch[slot] / 100 * overlap[slot])

    * dummy against out through the 2 ns pulses, mid window, alpha code 3
    if last gt stop
      let from = edge_long_up - before
      let apart = v(xpump.dummy) - v(iin)
      meas tran apart_max max apart from=$&from to=$&last
      meas tran apart_min min apart from=$&from to=$&last
      let dummy_swing_mv = (apart_max - apart_min) * 1e3
    end
  end
end

foreach k 0 1 2
  let level = window_v[$k]
  let current = iin_ma[$k]
  echo "pulse_vctrl_p{$k}_v = $&level"
  echo "pulse_iin_p{$k}_ma = $&current"
end
foreach code 0 1 2 3
  let middle = ratio[4 + $code]
  let low = ratio[$code]
  let high = ratio[8 + $code]
  echo "ratio_alpha{$code} = $&middle"
  echo "ratio_alpha{$code}_low = $&low"
  echo "ratio_alpha{$code}_high = $&high"
  foreach k 0 1 2
    let value = ratio[4 * $k + $code]
    echo "ratio_alpha{$code}_p{$k} = $&value"
  end
  let middle = mismatch[4 + $code]
  echo "mismatch_alpha{$code}_pct = $&middle"
end

* pulse ratio over its design value alpha = (3 + code)/16, every code and window point
let ratio_to_alpha_min = ratio[0] / (3 / 16)
let ratio_to_alpha_max = ratio_to_alpha_min
let mismatch_worst_pct = mismatch[0]
let skew_worst_ps = skew[0]
foreach slot 1 2 3 4 5 6 7 8 9 10 11
  let code = $slot - 4 * floor($slot / 4)
  let share = ratio[$slot] / ((3 + code) / 16)
  if share lt ratio_to_alpha_min
    let ratio_to_alpha_min = share
  end
  if share gt ratio_to_alpha_max
    let ratio_to_alpha_max = share
  end
  if abs(mismatch[$slot]) > abs(mismatch_worst_pct)
    let mismatch_worst_pct = mismatch[$slot]
  end
  if abs(skew[$slot]) > abs(skew_worst_ps)
    let skew_worst_ps = skew[$slot]
  end
end
let skew_ps = skew[5]
let overlap_ps = overlap[5] * 1e12
let overlap_net_fc = overlap_net[5]
let iosc_low_ma = iin_ma[0]
let iosc_mid_ma = iin_ma[1]
let iosc_high_ma = iin_ma[2]
echo "ratio_to_alpha_min = $&ratio_to_alpha_min"
echo "ratio_to_alpha_max = $&ratio_to_alpha_max"
echo "mismatch_worst_pct = $&mismatch_worst_pct"
echo "skew_ps = $&skew_ps"
echo "skew_worst_ps = $&skew_worst_ps"
echo "overlap_ps = $&overlap_ps"
echo "overlap_net_fc = $&overlap_net_fc"
echo "dummy_swing_mv = $&dummy_swing_mv"
echo "iosc_low_ma = $&iosc_low_ma"
echo "iosc_mid_ma = $&iosc_mid_ma"
echo "iosc_high_ma = $&iosc_high_ma"
.endc
.end
