proportional pump: charge per pulse into the oscillator input and dc currents per alpha code
.include ../spice/pll_proportional_pump.spice

.param iosc = 0.63m
.param edge = 60p
.param width = 200p

vdd vdd 0 {vdd}

* itrack from a pmos mirror, standing in for the transconductor output
itrack_ref track_gate 0 {iosc/8}
xtrack_diode track_gate track_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtrack_out itrack track_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cwire_itrack itrack 0 15f

* oscillator input: the input mirror of pll_oscillator with its sink drains held at dc, so that the
* oscillator switching does not mix into the charge measurement
iosc_in vdd osc_in {iosc}
xosc_diode osc_in osc_in 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xosc_sinks vdd osc_in 0 0 sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=143.22 ps=164.08
cwire_out pump_out 0 20f
vmeasure pump_out osc_in 0

* detector stand-in: each line is a pwl edge through a copy of the detector output stages
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends driver

vup_level up_level 0 0
vup_pulse up_in up_level pwl(0 0 20n 0 {20n+edge} {vdd} {20n+width} {vdd} {20n+width+edge} 0
+ 70n 0 {70n+edge} {vdd} {70n+width} {vdd} {70n+width+edge} 0)
vupb_level upb_level 0 {vdd}
vupb_pulse upb_in upb_level pwl(0 0 20n 0 {20n+edge} {-vdd} {20n+width} {-vdd} {20n+width+edge} 0
+ 70n 0 {70n+edge} {-vdd} {70n+width} {-vdd} {70n+width+edge} 0)
vdn_level dn_level 0 0
vdn_pulse dn_in dn_level pwl(0 0 45n 0 {45n+edge} {vdd} {45n+width} {vdd} {45n+width+edge} 0
+ 70n 0 {70n+edge} {vdd} {70n+width} {vdd} {70n+width+edge} 0)
vdnb_level dnb_level 0 {vdd}
vdnb_pulse dnb_in dnb_level pwl(0 0 45n 0 {45n+edge} {-vdd} {45n+width} {-vdd} {45n+width+edge} 0
+ 70n 0 {70n+edge} {-vdd} {70n+width} {-vdd} {70n+width+edge} 0)
xdrive_up up_in up vdd 0 driver
xdrive_upb upb_in upb vdd 0 driver
xdrive_dn dn_in dn vdd 0 driver
xdrive_dnb dnb_in dnb vdd 0 driver

valpha1 alpha1 0 0
valpha0 alpha0 0 {vdd}
venable enable 0 {vdd}

xpump up upb dn dnb itrack alpha1 alpha0 enable pump_out vdd 0 pll_proportional_pump

.option method=trap
.control
set num_threads=1

* dc currents, up held on then down held on, at every alpha code
let vsupply = @vdd[dc]
let i_up = vector(4)
let i_dn = vector(4)
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alter valpha1 dc = bit1 * vsupply
  alter valpha0 dc = bit0 * vsupply
  alter vup_level dc = vsupply
  alter vupb_level dc = 0
  op
  let i_up[$code] = i(vmeasure) * 1e6
  alter vup_level dc = 0
  alter vupb_level dc = vsupply
  alter vdn_level dc = vsupply
  alter vdnb_level dc = 0
  op
  let i_dn[$code] = -i(vmeasure) * 1e6
  alter vdn_level dc = 0
  alter vdnb_level dc = vsupply
end
alter venable dc = 0
alter vup_level dc = vsupply
alter vupb_level dc = 0
alter vdn_level dc = vsupply
alter vdnb_level dc = 0
op
let i_disabled_ua = abs(i(vmeasure)) * 1e6
alter venable dc = vsupply
alter vup_level dc = 0
alter vupb_level dc = vsupply
alter vdn_level dc = 0
alter vdnb_level dc = vsupply
echo "i_disabled_ua = $&i_disabled_ua"
let i_up_code0_ua = i_up[0]
echo "i_up_code0_ua = $&i_up_code0_ua"
let i_up_code1_ua = i_up[1]
echo "i_up_code1_ua = $&i_up_code1_ua"
let i_up_code2_ua = i_up[2]
echo "i_up_code2_ua = $&i_up_code2_ua"
let i_up_code3_ua = i_up[3]
echo "i_up_code3_ua = $&i_up_code3_ua"
let i_dn_code0_ua = i_dn[0]
echo "i_dn_code0_ua = $&i_dn_code0_ua"
let i_dn_code1_ua = i_dn[1]
echo "i_dn_code1_ua = $&i_dn_code1_ua"
let i_dn_code2_ua = i_dn[2]
echo "i_dn_code2_ua = $&i_dn_code2_ua"
let i_dn_code3_ua = i_dn[3]
echo "i_dn_code3_ua = $&i_dn_code3_ua"

* charge per 200 ps pulse at alpha code 1: up alone, down alone, then both together
alter valpha1 dc = 0
alter valpha0 dc = vsupply
tran 1p 94n
linearize vmeasure#branch osc_in xpump.dummy
let current = vmeasure#branch
let base = mean(current[12000,19000])
let q_up_fc = (mean(current[19000,44000]) - base) * 2.5e7
let q_dn_fc = -(mean(current[44000,69000]) - base) * 2.5e7
let q_net_fc = (mean(current[69000,94000]) - base) * 2.5e7
let mismatch_pct = 200 * (q_up_fc - q_dn_fc) / (q_up_fc + q_dn_fc)
let instant = time
let above_up = current gt (0.5e-6 * i_up[1])
let above_dn = current lt (-0.5e-6 * i_dn[1])
let centre_up = mean(instant[19700,20800] * above_up[19700,20800]) / mean(above_up[19700,20800]) - 20n
let centre_dn = mean(instant[44700,45800] * above_dn[44700,45800]) / mean(above_dn[44700,45800]) - 45n
let skew_ps = (centre_up - centre_dn) * 1e12
let v_out_v = osc_in[15000]
let dummy_offset_mv = (xpump.dummy[15000] - osc_in[15000]) * 1e3
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "mismatch_pct = $&mismatch_pct"
echo "q_net_fc = $&q_net_fc"
echo "skew_ps = $&skew_ps"
echo "v_out_v = $&v_out_v"
echo "dummy_offset_mv = $&dummy_offset_mv"
.endc
.end
