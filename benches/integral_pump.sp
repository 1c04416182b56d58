integral pump: currents at every icode at the window ends, net charge of equal detector pulses, gate, leakage and Ci
.include ../spice/pll_integral_pump.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_detector.spice

.param tref = {1/37.5meg}
.param t0 = 2n
.param ramp = {0.5n/0.8}
.csparam tref = {tref}
.csparam t0 = {t0}

vdd vdd 0 {vdd}

* time points every 20 ps through the detector pulse, so that a long step cannot jump an edge
vmarks marks 0 pwl(0 0 {t0-0.4n} 0
+ {t0-0.4n+20p} 1 {t0-0.4n+40p} 0 {t0-0.4n+60p} 1 {t0-0.4n+80p} 0 {t0-0.4n+100p} 1 {t0-0.4n+120p} 0 {t0-0.4n+140p} 1 {t0-0.4n+160p} 0 {t0-0.4n+180p} 1 {t0-0.4n+200p} 0
+ {t0-0.4n+220p} 1 {t0-0.4n+240p} 0 {t0-0.4n+260p} 1 {t0-0.4n+280p} 0 {t0-0.4n+300p} 1 {t0-0.4n+320p} 0 {t0-0.4n+340p} 1 {t0-0.4n+360p} 0 {t0-0.4n+380p} 1 {t0-0.4n+400p} 0
+ {t0-0.4n+420p} 1 {t0-0.4n+440p} 0 {t0-0.4n+460p} 1 {t0-0.4n+480p} 0 {t0-0.4n+500p} 1 {t0-0.4n+520p} 0 {t0-0.4n+540p} 1 {t0-0.4n+560p} 0 {t0-0.4n+580p} 1 {t0-0.4n+600p} 0
+ {t0-0.4n+620p} 1 {t0-0.4n+640p} 0 {t0-0.4n+660p} 1 {t0-0.4n+680p} 0 {t0-0.4n+700p} 1 {t0-0.4n+720p} 0 {t0-0.4n+740p} 1 {t0-0.4n+760p} 0 {t0-0.4n+780p} 1 {t0-0.4n+800p} 0
+ {t0-0.4n+820p} 1 {t0-0.4n+840p} 0 {t0-0.4n+860p} 1 {t0-0.4n+880p} 0 {t0-0.4n+900p} 1 {t0-0.4n+920p} 0 {t0-0.4n+940p} 1 {t0-0.4n+960p} 0 {t0-0.4n+980p} 1 {t0-0.4n+1000p} 0
+ {t0-0.4n+1020p} 1 {t0-0.4n+1040p} 0 {t0-0.4n+1060p} 1 {t0-0.4n+1080p} 0 {t0-0.4n+1100p} 1 {t0-0.4n+1120p} 0 {t0-0.4n+1140p} 1 {t0-0.4n+1160p} 0 {t0-0.4n+1180p} 1 {t0-0.4n+1200p} 0
+ {tref} 0) r=0
rmarks marks 0 1k

* static copy: bias, pump driven by sources, transconductor on vctrl
xbias iref_osc iref iref_buf vpreset_low vpreset_mid vpreset_high vdd 0 pll_bias
xload_buf iref_buf iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cwire_iref iref 0 20f
cwire_low vpreset_low 0 50f
cwire_mid vpreset_mid 0 50f
cwire_high vpreset_high 0 50f

vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicode2 icode2 0 0
vicode1 icode1 0 {vdd}
vicode0 icode0 0 {vdd}
venable enable 0 {vdd}
vhold hold_n 0 {vdd}
vpreset1 preset1 0 0
vpreset0 preset0 0 0

* vctrl forced behind the hold gate, the current into vforce is the pump output
vforce vctrl 0 dc 0.85 ac 1

xpump up upb dn dnb iref icode2 icode1 icode0 enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd 0 pll_integral_pump

vfast fast_settle 0 0
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd 0 pll_transconductor
xosc_in iosc iosc 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xtrack_in itrack itrack 0 0 sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
cwire_vctrl vctrl 0 10f

* pulsed copy with its own bias, driven by the detector with ref and fb from identical sources
xbias_pulsed pulsed_iref_osc pulsed_iref pulsed_iref_buf pulsed_low pulsed_mid pulsed_high vdd 0 pll_bias
xload_pulsed_osc pulsed_iref_osc pulsed_iref_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=3 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xload_pulsed_buf pulsed_iref_buf pulsed_iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cwire_pulsed_iref pulsed_iref 0 20f

vref ref_source 0 pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {tref/2-ramp} {tref})
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {tref/2-ramp} {tref})
rfb fb_source fb 50
cwire_ref ref 0 20f
cwire_fb fb 0 20f

* the detector is enabled 1 ns before the first edge, so the operating point starts it from reset
venable_detector detector_enable 0 pwl(0 0 {t0-1.1n} 0 {t0-1n} {vdd})
xdetector ref fb detector_enable pulsed_up pulsed_upb pulsed_dn pulsed_dnb vdd 0 pll_detector

* proportional pump switch gates, about 25 fF, and 8 fF of wire
cload_up pulsed_up 0 33f
cload_upb pulsed_upb 0 33f
cload_dn pulsed_dn 0 33f
cload_dnb pulsed_dnb 0 33f

vforce_pulsed pulsed_vctrl 0 0.5
xpump_pulsed pulsed_up pulsed_upb pulsed_dn pulsed_dnb pulsed_iref icode2 icode1 icode0 enable hold_n
+ preset1 preset0 pulsed_low pulsed_mid pulsed_high pulsed_vctrl vdd 0 pll_integral_pump

.option method=trap klu
.control
set num_threads=1
let vsupply = @vdd[dc]
let window = vector(5)
let up_code = vector(8)
let dn_code = vector(8)
let up_end = 0 * vector(16)
let dn_end = 0 * vector(16)
let charge_end = vector(16)
let result = vector(16)
let stop = t0 + 0.5 * tref

* window from the preset taps of this copy's own bias
op
let window[0] = v(vpreset_low)
let window[1] = v(vpreset_mid)
let window[2] = v(vpreset_high)
let window[3] = (window[0] + window[2]) / 2
let window[4] = (window[2] - window[0]) / 6

* up held in the middle of the window, codes 0 to 3 and then 4 to 7 in each sweep
alter vforce dc = window[3]
alter vup dc = vsupply
alter vupb dc = 0
foreach bit2 0 1
  alter vicode2 dc = $bit2 * vsupply
  dc vicode0 0 $&vsupply $&vsupply vicode1 0 $&vsupply $&vsupply
  let current = i(vforce) * 1e6
  foreach low 0 1 2 3
    let up_code[4 * $bit2 + $low] = current[$low]
  end
end
alter vup dc = 0
alter vupb dc = vsupply

* down held at the low end, the middle and the high end
alter vdn dc = vsupply
alter vdnb dc = 0
foreach place 0 3 2
  alter vforce dc = window[$place]
  foreach bit2 0 1
    alter vicode2 dc = $bit2 * vsupply
    dc vicode0 0 $&vsupply $&vsupply vicode1 0 $&vsupply $&vsupply
    let current = -i(vforce) * 1e6
    foreach low 0 1 2 3
      let code = 4 * $bit2 + $low
      if $place eq 3
        let dn_code[code] = current[$low]
      else
        let dn_end[2 * code + $place / 2] = current[$low]
      end
    end
  end
end
alter vdn dc = 0
alter vdnb dc = vsupply
alter vicode2 dc = 0
alter vicode1 dc = vsupply
alter vicode0 dc = vsupply

* hold gate across the window at icode 3
alter vup dc = vsupply
alter vupb dc = 0
let from = window[0]
let step = window[4]
let to = window[2] + step / 2
dc vforce $&from $&to $&step
let gate = (v(xpump.pump) - v(vctrl)) / i(vforce)
let result[0] = vecmax(gate)
let current = i(vforce) * 1e6
let result[1] = vecmin(current)
alter vup dc = 0
alter vupb dc = vsupply

* ci with the gate closed and both switches off
alter vforce dc = window[3]
ac lin 1 1meg 1meg
let result[2] = abs(imag(i(vforce))) / (2 * pi * 1e6) * 1e12

* hold leakage, positive into ci: standby in the middle, then the worst at the ends and middle
alter vhold dc = 0
alter venable dc = 0
op
let result[3] = i(vforce) * 1e9
let result[4] = 0
foreach state 0 1
  alter venable dc = $state * vsupply
  let from = window[0]
  let step = 3 * window[4]
  let to = window[2] + step / 2
  dc vforce $&from $&to $&step
  let leak = abs(i(vforce)) * 1e9
  let result[4] = max(vecmax(leak), result[4])
end
alter vhold dc = vsupply

* preset paths, vctrl held 50 mV inside each tap, resistance of the switch alone
alter vpreset1 dc = 0
alter vpreset0 dc = vsupply
alter vforce dc = window[0] + 0.05
op
let result[5] = (v(vctrl) - v(vpreset_low)) / -i(vforce) / 1000
alter vpreset1 dc = vsupply
alter vpreset0 dc = 0
alter vforce dc = window[1] + 0.05
op
let result[6] = (v(vctrl) - v(vpreset_mid)) / -i(vforce) / 1000
alter vpreset0 dc = vsupply
alter vforce dc = window[2] - 0.05
op
let result[7] = (v(vctrl) - v(vpreset_high)) / -i(vforce) / 1000
alter vpreset1 dc = 0
alter vpreset0 dc = 0

* net charge of the first pulse pair after the detector leaves reset, at both ends. The static
* copy holds up meanwhile, so each run's operating point also gives the up current there.
* A switched node off by 1 mV already moves 15 aC, so the default tolerance is too coarse.
alter vup dc = vsupply
alter vupb dc = 0
option reltol=1e-5
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor(($code - 4 * bit2) / 2)
  let bit0 = $code - 4 * bit2 - 2 * bit1
  alter vicode2 dc = bit2 * vsupply
  alter vicode1 dc = bit1 * vsupply
  alter vicode0 dc = bit0 * vsupply
  foreach place 0 2
    alter vforce dc = window[$place]
    alter vforce_pulsed dc = window[$place]
    tran 2p $&stop 0 1n
    let index = 2 * $code + $place / 2
    let current = i(vforce)
    let up_end[index] = current[0] * 1e6
    let charge = integ(i(vforce_pulsed))
    let charge_end[index] = charge[length(charge) - 1] * 1e15
  end
end

* mismatch of up to down against their mean, worst over the codes at each end. A current left
* at zero means a sweep that did not run, so the run ends without figures.
if vecmin(up_end) <= 0 | vecmin(dn_end) <= 0
  echo "integral pump current missing or not positive"
  quit 1
end
let mismatch = 200 * abs(up_end - dn_end) / (up_end + dn_end)
let mismatch_low_max_pct = 0
let mismatch_high_max_pct = 0
foreach code 0 1 2 3 4 5 6 7
  let mismatch_low_max_pct = max(mismatch_low_max_pct, mismatch[2 * $code])
  let mismatch_high_max_pct = max(mismatch_high_max_pct, mismatch[2 * $code + 1])
end
let mismatch_max_pct = max(mismatch_low_max_pct, mismatch_high_max_pct)

let vpreset_low_v = window[0]
let vpreset_mid_v = window[1]
let vpreset_high_v = window[2]
let i_up_low_ua = up_end[6]
let i_up_high_ua = up_end[7]
let i_dn_low_ua = dn_end[6]
let i_dn_high_ua = dn_end[7]
let i_up_min_ua = result[1]
let r_gate_max_kohm = result[0] / 1000
let ci_pf = result[2]
let leak_hold_na = result[3]
let leak_max_na = result[4]
let r_preset_low_kohm = result[5]
let r_preset_mid_kohm = result[6]
let r_preset_high_kohm = result[7]
echo "vpreset_low_v = $&vpreset_low_v"
echo "vpreset_mid_v = $&vpreset_mid_v"
echo "vpreset_high_v = $&vpreset_high_v"
echo "i_up_low_ua = $&i_up_low_ua"
echo "i_up_high_ua = $&i_up_high_ua"
echo "i_dn_low_ua = $&i_dn_low_ua"
echo "i_dn_high_ua = $&i_dn_high_ua"
echo "i_up_min_ua = $&i_up_min_ua"
echo "mismatch_low_max_pct = $&mismatch_low_max_pct"
echo "mismatch_high_max_pct = $&mismatch_high_max_pct"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "r_gate_max_kohm = $&r_gate_max_kohm"
foreach code 0 1 2 3 4 5 6 7
  let value = up_code[$code]
  echo "i_up_code{$code}_ua = $&value"
  let value = dn_code[$code]
  echo "i_dn_code{$code}_ua = $&value"
  let value = charge_end[2 * $code]
  echo "net_charge_code{$code}_low_fc = $&value"
  let value = charge_end[2 * $code + 1]
  echo "net_charge_code{$code}_high_fc = $&value"
end
echo "ci_pf = $&ci_pf"
echo "leak_hold_na = $&leak_hold_na"
echo "leak_max_na = $&leak_max_na"
echo "r_preset_low_kohm = $&r_preset_low_kohm"
echo "r_preset_mid_kohm = $&r_preset_mid_kohm"
echo "r_preset_high_kohm = $&r_preset_high_kohm"
.endc
.end
