proportional pump: pulse charge into the running oscillator over the window and every alpha code
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice
.include ../spice/pll_detector.spice
.include ../spice/pll_proportional_pump.spice

.param ramp = {0.5n/0.8}
.param offset = 200p
.param long = 2n
.param edge_even = 8n
.param edge_ahead = 30n
.param edge_behind = 52n
.param edge_long = 72n
.csparam edge_even = {edge_even}
.csparam edge_ahead = {edge_ahead}
.csparam edge_behind = {edge_behind}
.csparam edge_long = {edge_long}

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

* the oscillator starts from an unbalanced state, so its input mirror never leaves its operating point
.ic v(outp)={vdd} v(outn)=1

* ref and fb coincide, then ref leads by the offset, then lags; 2 ns pulses come last
vref ref_source 0 pwl(0 0
+ {edge_even-ramp/2} 0 {edge_even+ramp/2} {vdd} {edge_even+5n} {vdd} {edge_even+5n+ramp} 0
+ {edge_ahead-ramp/2} 0 {edge_ahead+ramp/2} {vdd} {edge_ahead+5n} {vdd} {edge_ahead+5n+ramp} 0
+ {edge_behind+offset-ramp/2} 0 {edge_behind+offset+ramp/2} {vdd} {edge_behind+5n} {vdd} {edge_behind+5n+ramp} 0
+ {edge_long-ramp/2} 0 {edge_long+ramp/2} {vdd} {edge_long+5n} {vdd} {edge_long+5n+ramp} 0
+ {edge_long+25n+long-ramp/2} 0 {edge_long+25n+long+ramp/2} {vdd} {edge_long+30n} {vdd} {edge_long+30n+ramp} 0)
rref ref_source ref 50
vfb fb_source 0 pwl(0 0
+ {edge_even-ramp/2} 0 {edge_even+ramp/2} {vdd} {edge_even+5n} {vdd} {edge_even+5n+ramp} 0
+ {edge_ahead+offset-ramp/2} 0 {edge_ahead+offset+ramp/2} {vdd} {edge_ahead+5n} {vdd} {edge_ahead+5n+ramp} 0
+ {edge_behind-ramp/2} 0 {edge_behind+ramp/2} {vdd} {edge_behind+5n} {vdd} {edge_behind+5n+ramp} 0
+ {edge_long+long-ramp/2} 0 {edge_long+long+ramp/2} {vdd} {edge_long+5n} {vdd} {edge_long+5n+ramp} 0
+ {edge_long+25n-ramp/2} 0 {edge_long+25n+ramp/2} {vdd} {edge_long+30n} {vdd} {edge_long+30n+ramp} 0)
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

.option method=trap
.control
set num_threads=1
let vsupply = @vdd[dc]
let vhalf = vsupply / 2
let taper = 3n
let stop = edge_behind + 15n
let stop_long = edge_long + 50n
let window_v = vector(3)
let window_v[0] = 0.5
let window_v[1] = 0.85
let window_v[2] = 1.2
let ratio = vector(12)
let mismatch = vector(12)
let overlap_net = vector(12)
let skew = vector(12)
let overlap = vector(12)
let iosc_ma = vector(3)
let charges = vector(3)
let widths_up = vector(3)
let widths_dn = vector(3)
let edges = vector(3)
let edges[0] = edge_ahead
let edges[1] = edge_even
let edges[2] = edge_behind

* one run for each window point and alpha code, each from its own operating point, because the
* dummy follower takes tens of nanoseconds to recover from a code change
foreach index 0 1 2
  let level = window_v[$index]
  alter vcontrol dc = $&level
  foreach code 0 1 2 3
    let bit1 = floor($code / 2)
    let bit0 = $code - 2 * bit1
    alter valpha1 dc = bit1 * vsupply
    alter valpha0 dc = bit0 * vsupply
    tran 5p $&stop 0 20p
    linearize i(vmeasure) i(vsense_osc) v(up) v(dn)
    let t = time
    let pump = i(vmeasure)
    let dt = 5p

    * raised-cosine tapers a few oscillator periods long take out the oscillator's own ripple
    let open = (t - 1n) / taper
    let close = (edge_even - 1n - t) / taper
    let open = (open + abs(open)) / 2
    let open = (open + 1 - abs(open - 1)) / 2
    let close = (close + abs(close)) / 2
    let close = (close + 1 - abs(close - 1)) / 2
    let weight = (1 - cos(pi * open)) * (1 - cos(pi * close)) / 4
    let base = mean(weight * pump) / mean(weight)
    let iosc_here = mean(weight * i(vsense_osc)) / mean(weight)

    foreach event 0 1 2
      let from = edges[$event] - 1n - taper
      let to = edges[$event] + 14n
      let open = (t - from) / taper
      let close = (to - t) / taper
      let open = (open + abs(open)) / 2
      let open = (open + 1 - abs(open - 1)) / 2
      let close = (close + abs(close)) / 2
      let close = (close + 1 - abs(close - 1)) / 2
      let weight = (1 - cos(pi * open)) * (1 - cos(pi * close)) / 4
      let charges[$event] = mean(weight * (pump - base)) * length(pump) * dt
      let inside = (t gt (edges[$event] - 1n)) * (t lt (edges[$event] + 3n))
      let widths_up[$event] = mean(inside * (v(up) gt vhalf)) * length(t) * dt
      let widths_dn[$event] = mean(inside * (v(dn) gt vhalf)) * length(t) * dt
    end

    * pulse currents from the extra width on each side, overlap charge from coincident edges
    let i_up = (charges[0] - charges[1]) / (widths_up[0] - widths_up[1])
    let i_dn = (charges[1] - charges[2]) / (widths_dn[2] - widths_dn[1])
    let slot = 4 * $index + $code
    let ratio[slot] = (i_up + i_dn) / 2 / iosc_here
    let mismatch[slot] = 200 * (i_up - i_dn) / (i_up + i_dn)
    let overlap[slot] = (widths_up[1] + widths_dn[1]) / 2
    let overlap_net[slot] = charges[1] * 1e15
    let skew[slot] = 1e12 * (charges[1] * 2 / (i_up + i_dn) - mismatch[slot] / 100 * overlap[slot])
  end
  let iosc_ma[$index] = iosc_here * 1e3
end

* dummy against out through the 2 ns pulses, mid window, alpha code 3
alter vcontrol dc = 0.85
tran 5p $&stop_long 0 20p
let late = time gt edge_long
let apart = (v(xpump.dummy) - v(iin)) * late
let dummy_swing_mv = (vecmax(apart) - vecmin(apart)) * 1e3

foreach code 0 1 2 3
  let middle = ratio[4 + $code]
  let low = ratio[$code]
  let high = ratio[8 + $code]
  echo "ratio_alpha{$code} = $&middle"
  echo "ratio_alpha{$code}_low = $&low"
  echo "ratio_alpha{$code}_high = $&high"
  let middle = mismatch[4 + $code]
  echo "mismatch_alpha{$code}_pct = $&middle"
end
let mismatch_worst_pct = mismatch[0]
let skew_worst_ps = skew[0]
foreach slot 1 2 3 4 5 6 7 8 9 10 11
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
let iosc_low_ma = iosc_ma[0]
let iosc_mid_ma = iosc_ma[1]
let iosc_high_ma = iosc_ma[2]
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
