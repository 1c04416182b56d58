"""Pump decks that the characterisation writes into its run folder until the pump
benches print the figures it reads. Both take itrack and the control voltage
from the real transconductor, so a fault in the tracking mirror shows here.
"""

PROPORTIONAL = """\
proportional pump, interim: dc pulse current over iosc at every alpha code, mid-window
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_proportional_pump.spice

vsupply vdd 0 {vdd}
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor
xoscillator iin band1 band0 enable outp outn vdd vss pll_oscillator
xpump up upb dn dnb itrack alpha1 alpha0 enable pump_out vdd vss pll_proportional_pump

* bias users, estimated as diode-connected lvt pmos
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ integral pump input
xload_buf iref_buf iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ buffer input

* both currents meet at the oscillator input as in pll_core
vsense_osc iosc iin 0
vsense_pump pump_out iin 0
cwire_iin iin 0 15f
cwire_itrack itrack 0 10f

vcontrol vctrl_source 0 0.85
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
valpha1 alpha1 0 0
valpha0 alpha0 0 0
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
venable enable 0 {vdd}
vfast fast_settle 0 0

.control
set num_threads=1
let supply = @vsupply[dc]
let sample = vector(4)
let code = 0
while code < 4
  let bit1 = floor(code / 2)
  let bit0 = code - 2 * bit1
  alter valpha1 dc = bit1 * supply
  alter valpha0 dc = bit0 * supply

  * pump idle, up held on, dn held on
  op
  let sample[0] = i(vsense_pump)
  let sample[1] = i(vsense_osc)
  destroy all
  alter vup dc = supply
  alter vupb dc = 0
  op
  let sample[2] = i(vsense_pump) - sample[0]
  destroy all
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  op
  let sample[3] = sample[0] - i(vsense_pump)
  destroy all
  alter vdn dc = 0
  alter vdnb dc = supply

  let ratio = (sample[2] + sample[3]) / 2 / sample[1]
  let mismatch = 200 * (sample[2] - sample[3]) / (sample[2] + sample[3])
  echo "ratio_alpha{$&code} = $&ratio"
  echo "mismatch_alpha{$&code}_pct = $&mismatch"
  let code = code + 1
end
.endc
.end
"""

INTEGRAL = """\
integral pump, interim: dc currents, net charge of equal pulses, hold leakage and Ci
.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_integral_pump.spice

.param tref = {1/37.5meg}
.param width = 180p
.param edge = 60p

vsupply vdd 0 {vdd}
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor
xpump up upb dn dnb iref_pump icode2 icode1 icode0 enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd vss pll_integral_pump

* transconductor outputs into diodes like the oscillator and pump inputs
xload_osc iosc iosc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ oscillator input diode
xload_track itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ proportional pump input diode
xload_buf iref_buf iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ buffer input
cwire_vctrl vctrl 0 10f

* vctrl forced behind the hold gate, the current into vforce is the pump output
vforce vctrl 0 dc 0.85 ac 1

* detector output stages, equal pulses on up and dn once a reference period
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector output stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector output stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ detector output stage
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ detector output stage
.ends driver
vpulse pulse 0 dc 0 pulse(0 {vdd} 2n {edge} {edge} {width} {tref})
vpulse_b pulse_b 0 dc {vdd} pulse({vdd} 0 2n {edge} {edge} {width} {tref})
vlevel level 0 dc 0
vlevel_b level_b 0 dc {vdd}
vup_select up_in pulse 0
vupb_select upb_in pulse_b 0
vdn_select dn_in pulse 0
vdnb_select dnb_in pulse_b 0
xdrive_up up_in up vdd 0 driver
xdrive_upb upb_in upb vdd 0 driver
xdrive_dn dn_in dn vdd 0 driver
xdrive_dnb dnb_in dnb vdd 0 driver
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f

vicode2 icode2 0 0
vicode1 icode1 0 {vdd}
vicode0 icode0 0 {vdd}
venable enable 0 {vdd}
vhold hold_n 0 {vdd}
vpreset1 preset1 0 0
vpreset0 preset0 0 0
vfast fast_settle 0 0

.option method=trap
.control
set num_threads=1
let supply = @vsupply[dc]
let window = vector(2)
let window[0] = 0.5
let window[1] = 1.2
let sample = vector(4)

* Ci with the transconductor gate on it, from the admittance at 1 MHz
ac lin 1 1meg 1meg
let sample[0] = -imag(i(vforce)) / (2 * pi * 1e6) * 1e12
destroy all
let ci_pf = sample[0]
echo "ci_pf = $&ci_pf"

* hold leakage in standby, positive when it charges Ci
alter vhold dc = 0
alter venable dc = 0
op
let sample[0] = i(vforce) * 1e9
destroy all
let leak_hold_na = sample[0]
echo "leak_hold_na = $&leak_hold_na"
alter vhold dc = supply
alter venable dc = supply

let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  alter vicode2 dc = bit2 * supply
  alter vicode1 dc = bit1 * supply
  alter vicode0 dc = bit0 * supply

  * dc currents mid-window, each switch held on through its driver
  alter vforce dc = 0.85
  alter vup_select dc = supply
  alter vupb_select dc = -supply
  op
  let sample[0] = i(vforce) * 1e6
  destroy all
  alter vup_select dc = 0
  alter vupb_select dc = 0
  alter vdn_select dc = supply
  alter vdnb_select dc = -supply
  op
  let sample[1] = -i(vforce) * 1e6
  destroy all
  alter vdn_select dc = 0
  alter vdnb_select dc = 0
  let up_ua = sample[0]
  let down_ua = sample[1]
  echo "i_up_code{$&code}_ua = $&up_ua"
  echo "i_dn_code{$&code}_ua = $&down_ua"

  * net charge over one whole period around the second of three pulse pairs
  let end = 0
  while end < 2
    let level = window[end]
    alter vforce dc = $&level
    tran 10p 42n 0 100p
    meas tran charge integ i(vforce) from=15n to=41.6667n
    let sample[2 + end] = charge * 1e15
    destroy all
    let end = end + 1
  end
  let low_fc = sample[2]
  let high_fc = sample[3]
  echo "net_charge_code{$&code}_low_fc = $&low_fc"
  echo "net_charge_code{$&code}_high_fc = $&high_fc"
  let code = code + 1
end
.endc
.end
"""
