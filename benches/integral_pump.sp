integral pump: current through the hold gate across the control window, code steps, leakage and preset paths
.include ../spice/pll_integral_pump.spice
.include ../spice/pll_bias.spice

vdd vdd 0 {vdd}

* bias block, its other two sinks loaded by diode-connected lvt pmos like their users
xbias iref_osc iref iref_buf vpreset_low vpreset_mid vpreset_high vdd 0 pll_bias
xload_osc iref_osc iref_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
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
vforce vctrl 0 0.85

xpump up upb dn dnb iref icode2 icode1 icode0 enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd 0 pll_integral_pump

.control
set num_threads=1
let vsupply = @vdd[dc]
let result = vector(24)

* up held on, then down held on, across the window at icode 3
alter vup dc = vsupply
alter vupb dc = 0
dc vforce 0.5 1.2 0.01
let current = i(vforce) * 1e6
let gate = (v(xpump.pump) - v(vctrl)) / i(vforce)
let result[0] = current[0]
let result[1] = current[70]
let result[2] = vecmin(current)
let result[3] = vecmax(gate)
alter vup dc = 0
alter vupb dc = vsupply

alter vdn dc = vsupply
alter vdnb dc = 0
dc vforce 0.5 1.2 0.01
let current = -i(vforce) * 1e6
let gate = (v(vctrl) - v(xpump.pump)) / -i(vforce)
let result[4] = current[0]
let result[5] = current[70]
let result[6] = vecmin(current)
let result[7] = vecmax(gate)
alter vdn dc = 0
alter vdnb dc = vsupply

* up current at every icode, mid window
alter vup dc = vsupply
alter vupb dc = 0
foreach step 0 1 2 3 4 5 6 7
  let bit2 = floor($step / 4)
  let bit1 = floor(($step - 4 * bit2) / 2)
  let bit0 = $step - 4 * bit2 - 2 * bit1
  alter vicode2 dc = bit2 * vsupply
  alter vicode1 dc = bit1 * vsupply
  alter vicode0 dc = bit0 * vsupply
  op
  let result[8 + $step] = i(vforce) * 1e6
end
alter vicode2 dc = 0
alter vicode1 dc = vsupply
alter vicode0 dc = vsupply
alter vup dc = 0
alter vupb dc = vsupply

* leakage out of vctrl with hold_n low, pump running and then in standby
alter vhold dc = 0
dc vforce 0.5 1.2 0.35
let leak = abs(i(vforce)) * 1e9
let result[20] = vecmax(leak)
alter venable dc = 0
dc vforce 0.5 1.2 0.35
let leak = abs(i(vforce)) * 1e9
let result[16] = max(vecmax(leak), result[20])

* preset paths, vctrl held 50 mV off each level, resistance of the switch alone
alter vpreset1 dc = 0
alter vpreset0 dc = vsupply
alter vforce dc = 0.55
op
let result[17] = (v(vctrl) - v(vpreset_low)) / -i(vforce) / 1000
alter vpreset1 dc = vsupply
alter vpreset0 dc = 0
alter vforce dc = 0.9
op
let result[18] = (v(vctrl) - v(vpreset_mid)) / -i(vforce) / 1000
alter vpreset0 dc = vsupply
alter vforce dc = 1.15
op
let result[19] = (v(vctrl) - v(vpreset_high)) / -i(vforce) / 1000

let i_up_0p5_ua = result[0]
let i_up_1p2_ua = result[1]
let i_up_min_ua = result[2]
let i_dn_0p5_ua = result[4]
let i_dn_1p2_ua = result[5]
let i_dn_min_ua = result[6]
let mismatch_top_pct = 100 * (result[1] - result[5]) / result[5]
let r_gate_max_kohm = max(result[3], result[7]) / 1000
let i_code0_ua = result[8]
let i_code1_ua = result[9]
let i_code2_ua = result[10]
let i_code3_ua = result[11]
let i_code4_ua = result[12]
let i_code5_ua = result[13]
let i_code6_ua = result[14]
let i_code7_ua = result[15]
let leak_max_na = result[16]
let r_preset_low_kohm = result[17]
let r_preset_mid_kohm = result[18]
let r_preset_high_kohm = result[19]
echo "i_up_0p5_ua = $&i_up_0p5_ua"
echo "i_up_1p2_ua = $&i_up_1p2_ua"
echo "i_up_min_ua = $&i_up_min_ua"
echo "i_dn_0p5_ua = $&i_dn_0p5_ua"
echo "i_dn_1p2_ua = $&i_dn_1p2_ua"
echo "i_dn_min_ua = $&i_dn_min_ua"
echo "mismatch_top_pct = $&mismatch_top_pct"
echo "r_gate_max_kohm = $&r_gate_max_kohm"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1_ua = $&i_code1_ua"
echo "i_code2_ua = $&i_code2_ua"
echo "i_code3_ua = $&i_code3_ua"
echo "i_code4_ua = $&i_code4_ua"
echo "i_code5_ua = $&i_code5_ua"
echo "i_code6_ua = $&i_code6_ua"
echo "i_code7_ua = $&i_code7_ua"
echo "leak_max_na = $&leak_max_na"
echo "r_preset_low_kohm = $&r_preset_low_kohm"
echo "r_preset_mid_kohm = $&r_preset_mid_kohm"
echo "r_preset_high_kohm = $&r_preset_high_kohm"
.endc
.end
