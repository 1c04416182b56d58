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

* loads: the oscillator input diode and an estimate of the proportional pump diode
vsense_osc iosc osc_in 0
xosc_in osc_in osc_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cwire_osc osc_in 0 15f
vsense_track itrack track_in 0
xtrack_in track_in track_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
cwire_track track_in 0 10f

* current probe for the noise analysis
hprobe noise_probe 0 vsense_osc 1

.option method=trap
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
