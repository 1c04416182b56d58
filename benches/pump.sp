pump: detector and both pumps at lock at 600 MHz, static phase error and reference spur
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice
.include ../spice/pll_detector.spice
.include ../spice/pll_proportional_pump.spice
.include ../spice/pll_integral_pump.spice

.param tref = {1/37.5meg}
.param ramp = {0.5n/0.8}
.param t0 = 5n
.csparam tref = {tref}
.csparam t0 = {t0}

vdd vdd 0 {vdd}

* ratio, first band tried and the register defaults for N = 16 (the logic's package); the
* ratio bench sets them for the other ratios
.param ratio = 16
.param band_code = 3
.param alpha_code = 2
.param icode = 1
.csparam ratio = {ratio}
.csparam band_code = {band_code}

valpha1 alpha1 0 {vdd * floor(alpha_code / 2)}
valpha0 alpha0 0 {vdd * (alpha_code - 2 * floor(alpha_code / 2))}
vicode2 icode2 0 {vdd * floor(icode / 4)}
vicode1 icode1 0 {vdd * (floor(icode / 2) - 2 * floor(icode / 4))}
vicode0 icode0 0 {vdd * (icode - 2 * floor(icode / 2))}
vband1 band1 0 {vdd * floor(band_code / 2)}
vband0 band0 0 {vdd * (band_code - 2 * floor(band_code / 2))}
vfast fast_settle 0 0
vosc_enable osc_enable 0 {vdd}
vpump_enable pump_enable 0 {vdd}
vhold hold_n 0 {vdd}
vpreset1 preset1 0 0
vpreset0 preset0 0 0

* the blocks of pll_core, with current probes into the oscillator and out of the proportional pump
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd 0 pll_bias
xdetector ref fb pump_enable up upb dn dnb vdd 0 pll_detector
xproportional up upb dn dnb itrack alpha1 alpha0 pump_enable proportional_out vdd 0 pll_proportional_pump
vsense_proportional proportional_out iin 0
xintegral up upb dn dnb iref_pump icode2 icode1 icode0 pump_enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd 0 pll_integral_pump
xtransconductor vctrl iref_osc fast_settle osc_enable iin itrack vdd 0 pll_transconductor
vsense_in iin oscillator_in 0
xoscillator oscillator_in band1 band0 osc_enable outp outn vdd 0 pll_oscillator
xbuffer outp outn osc_enable iref_buf clk_out vdd 0 pll_buffer
cprescaler clk_out 0 30f

cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_iin iin 0 15f
cw_itrack itrack 0 10f
cw_vctrl vctrl 0 10f
cw_fb fb 0 20f
cw_iref_osc iref_osc 0 20f
cw_iref_pump iref_pump 0 20f
cw_iref_buf iref_buf 0 20f

* vctrl held at the lock point through 1 kohm, which leaves it its ripple on Ci within a cycle;
* the current in vforce is the integral pump's net charge over a cycle
vforce force 0 pwl(0 0.85 1 0.85)
rforce force vctrl 1k

* during the pump runs the oscillator's outputs are clamped through 1 ohm, which stops it while
* its input mirror carries the lock current at its own operating point; the clamps are 1 Tohm
* during the oscillator runs, which start from an unbalanced state
vclamp_p clamp_p 0 {vdd}
rclamp_p clamp_p outp 1e12
vclamp_n clamp_n 0 1
rclamp_n clamp_n outn 1e12
.ic v(outp)={vdd} v(outn)=1

* reference from 50 ohm with a 0.5 ns edge (10 to 90 %)
vref ref_source 0 pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {tref/2-ramp} {tref})
rref ref_source ref 50

* fb from the counter's output inverter, its input driven with 100 ps edges
vfb fb_source 0 pulse({vdd} 0 {t0-50p} 100p 100p {tref/2-100p} {tref})
rfb fb_source fb_gate 50
xfb_p fb fb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_n fb fb_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* time points every 20 ps through each detector pulse, so that a long step cannot jump an edge
vmarks marks 0 pwl(0 0 {t0-0.6n} 0
+ {t0-0.6n+20p} 1 {t0-0.6n+40p} 0 {t0-0.6n+60p} 1 {t0-0.6n+80p} 0 {t0-0.6n+100p} 1
+ {t0-0.6n+120p} 0 {t0-0.6n+140p} 1 {t0-0.6n+160p} 0 {t0-0.6n+180p} 1 {t0-0.6n+200p} 0
+ {t0-0.6n+220p} 1 {t0-0.6n+240p} 0 {t0-0.6n+260p} 1 {t0-0.6n+280p} 0 {t0-0.6n+300p} 1
+ {t0-0.6n+320p} 0 {t0-0.6n+340p} 1 {t0-0.6n+360p} 0 {t0-0.6n+380p} 1 {t0-0.6n+400p} 0
+ {t0-0.6n+420p} 1 {t0-0.6n+440p} 0 {t0-0.6n+460p} 1 {t0-0.6n+480p} 0 {t0-0.6n+500p} 1
+ {t0-0.6n+520p} 0 {t0-0.6n+540p} 1 {t0-0.6n+560p} 0 {t0-0.6n+580p} 1 {t0-0.6n+600p} 0
+ {t0-0.6n+620p} 1 {t0-0.6n+640p} 0 {t0-0.6n+660p} 1 {t0-0.6n+680p} 0 {t0-0.6n+700p} 1
+ {t0-0.6n+720p} 0 {t0-0.6n+740p} 1 {t0-0.6n+760p} 0 {t0-0.6n+780p} 1 {t0-0.6n+800p} 0
+ {t0-0.6n+820p} 1 {t0-0.6n+840p} 0 {t0-0.6n+860p} 1 {t0-0.6n+880p} 0 {t0-0.6n+900p} 1
+ {t0-0.6n+920p} 0 {t0-0.6n+940p} 1 {t0-0.6n+960p} 0 {t0-0.6n+980p} 1 {t0-0.6n+1000p} 0
+ {t0-0.6n+1020p} 1 {t0-0.6n+1040p} 0 {t0-0.6n+1060p} 1 {t0-0.6n+1080p} 0 {t0-0.6n+1100p} 1
+ {t0-0.6n+1120p} 0 {t0-0.6n+1140p} 1 {t0-0.6n+1160p} 0 {t0-0.6n+1180p} 1 {t0-0.6n+1200p} 0
+ {tref} 0) r=0
rmarks marks 0 1k

.option method=trap
.control
set num_threads=1
let vsupply = @vdd[dc]
let vhalf = vsupply / 2
let target = ratio * 37.5e6
* the dwell at each vctrl step grows as (16/N)^2, so that five periods at the bottom of
* the band still fit after its 5 ns of settling at N = 8
let dwell = 18n * (16 / ratio)^2
let step_a = dwell
let step_b = dwell + 0.1n
let step_c = 2 * dwell
let step_d = 2 * dwell + 0.1n
let step_e = 3 * dwell
let step_f = 3 * dwell + 0.1n
let sweep_stop = 4 * dwell
let gain_stop = 2 * dwell
let levels = vector(4)
let frequencies = vector(6)
let currents = vector(7)
let offsets = vector(4)
let integral = vector(4)
let crossing = vector(2)
let pins_per_source = vector(2)
let proportional = vector(4)
let width_up = vector(4)
let width_dn = vector(4)
let spur_current = vector(4)
let requested = vector(4)
let requested[0] = 40p
let requested[1] = -260p
let fb_high = tref / 2 - 100p
let edge_after = t0 - 1n
let band = vector(2)
let band[0] = band_code
let attempt = vector(2)
let lock_v = vector(2)
let lock_v[0] = 0.5

* window from the preset taps of this bias
op
let levels[0] = v(vpreset_low)
let levels[3] = v(vpreset_high)
let levels[1] = levels[0] + (levels[3] - levels[0]) / 3
let levels[2] = levels[0] + 2 * (levels[3] - levels[0]) / 3

* oscillator runs with the pumps off and vctrl stepped through 1 ohm: four points across the
* window in the first band, or in the band below when the first already runs above the target
* at the bottom, then
* 20 mV either side of the lock point for the gain; about 55 steps a cycle, which reads the
* frequency slightly high and hardly moves the gain, a difference
alter rforce = 1
alter vpump_enable dc = 0
while attempt[0] < 2
  let level_0 = levels[0]
  let level_1 = levels[1]
  let level_2 = levels[2]
  let level_3 = levels[3]
  alter @vforce[pwl] = [ 0 $&level_0 $&step_a $&level_0 $&step_b $&level_1 $&step_c $&level_1 $&step_d $&level_2 $&step_e $&level_2 $&step_f $&level_3 ]
  tran 30p $&sweep_stop 0 30p
  foreach point 0 1 2 3
    let from = $point * dwell + 5n
    meas tran cycle_start when v(outp)=v(outn) rise=1 td=$&from
    meas tran cycle_stop when v(outp)=v(outn) rise=5 td=$&from
    meas tran in_mean avg i(vsense_in) from=cycle_start to=cycle_stop
    let frequencies[$point] = 4 / (cycle_stop - cycle_start)
    let currents[$point] = in_mean
  end
  let attempt[0] = attempt[0] + 1
  if attempt[0] eq 1
    if frequencies[0] > target
      if band[0] > 0
        let band[0] = band[0] - 1
        let band_high = vsupply * floor(band[0] / 2)
        let band_low = vsupply * (band[0] - 2 * floor(band[0] / 2))
        alter vband1 dc = $&band_high
        alter vband0 dc = $&band_low
      else
        let attempt[0] = 2
      end
    else
      let attempt[0] = 2
    end
  end
end

* lock point by linear interpolation inside the bracketing step
foreach point 0 1 2
  let f_a = frequencies[$point]
  let f_b = frequencies[$point + 1]
  if f_a <= target
    if f_b > target
      let lock_v[0] = levels[$point] + (target - f_a) * (levels[$point + 1] - levels[$point]) / (f_b - f_a)
    end
  end
end

* a target outside the window cannot be held in lock, so the run ends without figures
let reach = 1
if frequencies[0] > target
  let reach = 0
end
if frequencies[3] < target
  let reach = 0
end
if reach eq 0
  let band_used = band[0]
  let f_low_mhz = frequencies[0] * 1e-6
  let f_high_mhz = frequencies[3] * 1e-6
  let tap_low = levels[0]
  let tap_high = levels[3]
  echo "target outside the control window: band $&band_used spans $&f_low_mhz to $&f_high_mhz MHz from $&tap_low to $&tap_high V"
  quit 1
end

let below = lock_v[0] - 0.02
let above = lock_v[0] + 0.02
alter @vforce[pwl] = [ 0 $&below $&step_a $&below $&step_b $&above ]
tran 30p $&gain_stop 0 30p
foreach point 0 1
  let from = $point * dwell + 5n
  meas tran cycle_start when v(outp)=v(outn) rise=1 td=$&from
  meas tran cycle_stop when v(outp)=v(outn) rise=7 td=$&from
  meas tran in_mean avg i(vsense_in) from=cycle_start to=cycle_stop
  let frequencies[4 + $point] = 6 / (cycle_stop - cycle_start)
  let currents[4 + $point] = in_mean
end

* the lock point again, inside those 40 mV
let fraction = (target - frequencies[4]) / (frequencies[5] - frequencies[4])
let lock_v[0] = lock_v[0] - 0.02 + 0.04 * fraction
let currents[6] = currents[4] + fraction * (currents[5] - currents[4])

* pump runs at the lock point with the oscillator clamped: fb about 150 ps behind, about 150 ps
* ahead, at the zero of the integral pump's net charge interpolated from those two, and at the
* zero found from the third run and the outer run on its side, where the spur is taken.
* Each run is the first reference period after the operating point. The tails of a comparison
* die out well within a period, so the operating point stands for the quiet end of one and the
* first period matches the later ones.
let centre = lock_v[0]
alter @vforce[pwl] = [ 0 $&centre 1 $&centre ]
alter rforce = 1k
alter rclamp_p = 1
alter rclamp_n = 1
alter vpump_enable dc = $&vsupply
* the pump runs use the gear rule: with the drawn oscillator clamped, the trapezoidal rule
* failed with "timestep too small" at one ss_hot mismatch sample
option reltol=1e-5 method=gear
foreach run 0 1 2 3
  let start = t0 - 50p + requested[$run]
  alter @vfb[pulse] = [ $&vsupply 0 $&start 100p 100p $&fb_high $&tref ]
  tran 5p $&tref 0 1n
  meas tran ref_at when v(ref)=$&vhalf rise=1 td=$&edge_after
  meas tran fb_at when v(fb)=$&vhalf rise=1 td=$&edge_after
  meas tran up_rise when v(up)=$&vhalf rise=1 td=$&edge_after
  meas tran up_fall when v(up)=$&vhalf fall=1 td=$&edge_after
  meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&edge_after
  meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&edge_after
  let offsets[$run] = fb_at - ref_at
  let width_up[$run] = up_fall - up_rise
  let width_dn[$run] = dn_fall - dn_rise
  let charge = integ(i(vforce))
  let integral[$run] = charge[length(charge) - 1]
  let charge = integ(i(vsense_proportional))
  let proportional[$run] = charge[length(charge) - 1]
  let phase = 2 * pi * time / tref
  let total = integ(i(vsense_in))
  let span = time[length(time) - 1] - time[0]
  let varying = i(vsense_in) - total[length(total) - 1] / span
  let cosine = integ(varying * cos(phase))
  let sine = integ(varying * sin(phase))
  let spur_current[$run] = 2 * sqrt(cosine[length(cosine) - 1]^2 + sine[length(sine) - 1]^2) / span

  * source lag for the next run, the pins moving with the source
  if $run eq 1
    let pins_per_source[0] = (offsets[0] - offsets[1]) / (requested[0] - requested[1])
    let crossing[0] = offsets[1] - integral[1] * (offsets[0] - offsets[1]) / (integral[0] - integral[1])
    let requested[2] = requested[1] + (crossing[0] - offsets[1]) / pins_per_source[0]
  end
  if $run eq 2
    let side = 1
    if offsets[2] > 0
      let side = 0
    end
    let crossing[0] = offsets[2] - integral[2] * (offsets[side] - offsets[2]) / (integral[side] - integral[2])
    let requested[3] = requested[2] + (crossing[0] - offsets[2]) / pins_per_source[0]
  end
end

* the zero from the last two runs, which lie close to it
let crossing[0] = offsets[3] - integral[3] * (offsets[2] - offsets[3]) / (integral[2] - integral[3])
let static_phase_error_ps = abs(crossing[0]) * 1e12
let offset_ps = offsets[3] * 1e12
let integral_residual_fc = integral[3] * 1e15

* proportional pump from the two outer runs and the last: charge = i_up w_up - i_dn w_dn + q_switch
let a1 = width_up[0]
let b1 = -width_dn[0]
let c1 = proportional[0]
let a2 = width_up[1]
let b2 = -width_dn[1]
let c2 = proportional[1]
let a3 = width_up[3]
let b3 = -width_dn[3]
let c3 = proportional[3]
let determinant = a1 * (b2 - b3) - b1 * (a2 - a3) + (a2 * b3 - a3 * b2)
let i_up = (c1 * (b2 - b3) - b1 * (c2 - c3) + (c2 * b3 - c3 * b2)) / determinant
let i_dn = (a1 * (c2 - c3) - c1 * (a2 - a3) + (a2 * c3 - a3 * c2)) / determinant
let q_switch = (a1 * (b2 * c3 - b3 * c2) - b1 * (a2 * c3 - a3 * c2) + c1 * (a2 * b3 - a3 * b2)) / determinant
let i_pulse = (i_up + i_dn) / 2
let eps_p = (i_up - i_dn) / i_pulse
let overlap = (width_up[3] + width_dn[3] - abs(width_up[3] - width_dn[3])) / 2
let tr_ps = overlap * 1e12
let tskew_ps = q_switch / i_pulse * 1e12

* gain, lock point and spur
let kinc = (frequencies[5] - frequencies[4]) / (currents[5] - currents[4])
let pump_alpha = i_pulse / currents[6]
let lock_vctrl_v = lock_v[0]
let kinc_mhz_per_ma = kinc * 1e-9
let pump_offset = width_up[3] - width_dn[3]
let pump_offset_ps = pump_offset * 1e12
let spur_terms = pump_alpha * target * (pump_offset + eps_p * overlap + q_switch / i_pulse)
let proportional_net_fc = proportional[3] * 1e15
let i1_ua = spur_current[3] * 1e6
let spur_dbc = 20 * log10(kinc * spur_current[3] / (2 * 37.5e6))
let band_used = band[0]

echo "band = $&band_used"
echo "lock_vctrl_v = $&lock_vctrl_v"
echo "kinc_mhz_per_ma = $&kinc_mhz_per_ma"
echo "offset_ps = $&offset_ps"
echo "pump_offset_ps = $&pump_offset_ps"
echo "integral_residual_fc = $&integral_residual_fc"
echo "eps_p = $&eps_p"
echo "tr_ps = $&tr_ps"
echo "tskew_ps = $&tskew_ps"
echo "pump_alpha = $&pump_alpha"
echo "spur_terms = $&spur_terms"
echo "proportional_net_fc = $&proportional_net_fc"
echo "i1_ua = $&i1_ua"
echo "static_phase_error_ps = $&static_phase_error_ps"
echo "spur_dbc = $&spur_dbc"
.endc
.end
