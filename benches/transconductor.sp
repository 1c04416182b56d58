transconductor: iosc and itrack over the vctrl window, settling and noise

.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice

vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vsupply_gm vdd_gm 0 dc {vdd} pwl(0 0 100n {vdd})
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd_gm vss pll_transconductor

* other bias users, estimated as diode-connected lvt pmos
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf iref_buf iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* vctrl sits on the 10 pF integral capacitor
vcontrol vctrl_source 0 dc 0.85 ac 1
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* fast_settle is held high for the 48-cycle bias wait, enable stays high
vfast fast_source 0 dc 0 pwl(0 0 100n {vdd} 1.28u {vdd} 1.2803u 0)
rfast fast_source fast_settle 500
venable enable_source 0 dc {vdd} pwl(0 0 100n {vdd})
renable enable_source enable 500

* oscillator input mirror, with its sinks and load branch returned to 1 V
vsense_osc iosc osc_in 0
xosc_in osc_in osc_in vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xosc_sinkp osc_drain osc_in vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
xosc_sinkn osc_drain osc_in vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
xosc_load osc_drain osc_in vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
vosc_drain osc_drain 0 1
cwire_osc osc_in 0 15f
vsense_track itrack track_in 0
xtrack_in track_in track_in vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
cwire_track track_in 0 10f

* second copy with its output held by a source, for the output compliance sweep
vsupply_compliance vdd_compliance 0 {vdd}
xbias_compliance comp_iref comp_pump comp_buf comp_low comp_mid comp_high vdd_compliance vss pll_bias
xcompliance comp_vctrl comp_iref vss vdd_compliance comp_iosc comp_track vdd_compliance vss pll_transconductor
vcomp_vctrl comp_vctrl 0 1.2
vcomp_pump comp_pump 0 1
vcomp_buf comp_buf 0 1
vcomp_out comp_iosc 0 0.94
vcomp_track comp_track 0 0.6

* current probe for the noise analysis
hprobe noise_probe 0 vsense_osc 1

.option method=trap klu
.control
set num_threads=1

* window points
alter vcontrol dc=0.5
op
let iosc_0p5_ma = i(vsense_osc) * 1e3
let itrack_0p5_ma = i(vsense_track) * 1e3
echo "iosc_0p5_ma = $&iosc_0p5_ma"
echo "itrack_0p5_ma = $&itrack_0p5_ma"
set low_value = $&iosc_0p5_ma
alter vcontrol dc=1.2
op
let iosc_1p2_ma = i(vsense_osc) * 1e3
let itrack_1p2_ma = i(vsense_track) * 1e3
echo "iosc_1p2_ma = $&iosc_1p2_ma"
echo "itrack_1p2_ma = $&itrack_1p2_ma"
let gm_ms = (iosc_1p2_ma - $low_value) / 0.7
echo "gm_ms = $&gm_ms"
alter vcontrol dc=0
op
let ifixed = i(vsense_osc)
let fixed_ma = ifixed * 1e3
echo "fixed_ma = $&fixed_ma"
set fixed_value = $&ifixed
alter vcontrol dc=0.85
op
let iosc_steady = i(vsense_osc)
let iosc_0p85_ma = iosc_steady * 1e3
let itrack_0p85_ma = i(vsense_track) * 1e3
let track_ratio = i(vsense_osc) / i(vsense_track)
let power_mw = -i(vsupply_gm) * v(vdd_gm) * 1e3
let overhead_mw = power_mw - (i(vsense_osc) + i(vsense_track)) * v(vdd_gm) * 1e3
echo "iosc_0p85_ma = $&iosc_0p85_ma"
echo "itrack_0p85_ma = $&itrack_0p85_ma"
echo "track_ratio = $&track_ratio"
echo "power_mw = $&power_mw"
echo "overhead_mw = $&overhead_mw"
set steady_value = $&iosc_steady

* output held from 0.85 to 1.03 V at the window top
dc vcomp_out 0.85 1.03 0.01
let iosc_sweep = i(vcomp_out)
meas dc iosc_held_low find iosc_sweep at=0.85
meas dc iosc_held_high find iosc_sweep at=1.03
let iosc_compliance_pct = (iosc_held_low - iosc_held_high) / iosc_held_low * 100
echo "iosc_compliance_pct = $&iosc_compliance_pct"

* power-up with fast_settle, error before and after its release
tran 1n 3u
meas tran iosc_release find i(vsense_osc) at=1.27u
meas tran iosc_after find i(vsense_osc) at=2.5u
let settle_error_pct = (iosc_release / $steady_value - 1) * 100
let release_error_pct = (iosc_after / $steady_value - 1) * 100
echo "settle_error_pct = $&settle_error_pct"
echo "release_error_pct = $&release_error_pct"

* relative noise of the fixed current alone, then of iosc at mid window
alter vcontrol dc=0
noise v(noise_probe) vcontrol dec 10 1k 10meg
setplot previous
let fixed_density = onoise_spectrum[30]
let fixed_noise_1mhz = fixed_density * fixed_density / ($fixed_value * $fixed_value)
echo "fixed_noise_1mhz = $&fixed_noise_1mhz"
alter vcontrol dc=0.85
noise v(noise_probe) vcontrol dec 10 1k 10meg
setplot previous
let iosc_density = onoise_spectrum[30]
let iosc_noise_1mhz = iosc_density * iosc_density / ($steady_value * $steady_value)
echo "iosc_noise_1mhz = $&iosc_noise_1mhz"
.endc
.end
