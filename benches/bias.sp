bias block: reference currents, preset levels and start-up

.include ../spice/pll_bias.spice
.include ../spice/pll_integral_pump.spice
.include ../spice/pll_transconductor.spice

.param tref = {1/37.5meg}
.csparam tref = {tref}

vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias

* the transconductor and the integral pump, on a supply of their own, as the users of iref_osc,
* iref_pump and the presets;
* the sequencer asks for the middle preset two cycles into the 48-cycle bias wait, and the band
* search counts from cycle 56, so vctrl must have settled by then
vusers vdd_users 0 pwl(0 0 100n {vdd})
vsense_osc osc_diode iref_osc 0
vfast fast_settle 0 pwl(0 0 100n {vdd} {48*tref} {vdd} {48*tref+100p} 0)
xtransconductor vctrl osc_diode fast_settle vdd_users iosc itrack vdd_users vss pll_transconductor
xosc_in iosc iosc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
vsense_pump pump_diode iref_pump 0
vicode1 icode1 0 pwl(0 0 100n {vdd})
vpreset1 preset1 0 pwl(0 0 {2*tref} 0 {2*tref+100p} {vdd})
xintegral vss vdd_users vss vdd_users pump_diode vss icode1 icode1 vss vss preset1 vss
+ vpreset_low vpreset_mid vpreset_high vctrl vdd_users vss pll_integral_pump
cwire_vctrl vctrl 0 10f
vsense_buf buf_diode iref_buf 0
xload_buf buf_diode buf_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* estimated wiring to each user
cwire_osc iref_osc 0 100f
cwire_pump iref_pump 0 100f
cwire_buf iref_buf 0 100f
cwire_low vpreset_low 0 50f
cwire_mid vpreset_mid 0 50f
cwire_high vpreset_high 0 50f

* 20 uA test steps give the source impedance of each tap
itest_low vpreset_low 0 pulse(0 20u 1.6u 1n 1n 300n 10u)
itest_mid vpreset_mid 0 pulse(0 20u 2.1u 1n 1n 300n 10u)
itest_high vpreset_high 0 pulse(0 20u 2.6u 1n 1n 300n 10u)

* second copy on a steady supply for the output compliance sweep
vsteady vdd_steady 0 {vdd}
xcompliance comp_osc comp_pump comp_buf comp_low comp_mid comp_high vdd_steady vss pll_bias
vdrain comp_osc 0 1
vdrain_pump comp_pump 0 1
vdrain_buf comp_buf 0 1

.option method=trap klu
.control
set num_threads=1

tran 1n 3u

meas tran vdd_final find v(vdd) at=1.5u
meas tran osc_final find i(vsense_osc) at=1.5u
meas tran pump_final find i(vsense_pump) at=1.5u
meas tran buf_final find i(vsense_buf) at=1.5u
meas tran low_final find v(vpreset_low) at=1.5u
meas tran mid_final find v(vpreset_mid) at=1.5u
meas tran high_final find v(vpreset_high) at=1.5u
meas tran supply_final find i(vsupply) at=1.5u
meas tran low_loaded find v(vpreset_low) at=1.85u
meas tran mid_loaded find v(vpreset_mid) at=2.35u
meas tran high_loaded find v(vpreset_high) at=2.85u
meas tran t_ramp when v(vdd)=vdd_final*0.9 rise=1
meas tran t_settle when i(vsense_osc)=osc_final*0.99 rise=1
let first_count = 56 * tref
meas tran vctrl_count find v(vctrl) at=$&first_count
meas tran mid_count find v(vpreset_mid) at=$&first_count

let startup_ns = (t_settle - t_ramp) * 1e9
let iref_osc_ua = osc_final * 1e6
let iref_pump_ua = pump_final * 1e6
let iref_buf_ua = buf_final * 1e6
let vpreset_low_v = low_final
let vpreset_mid_v = mid_final
let vpreset_high_v = high_final
let preset_low_kohm = (low_final - low_loaded) / 20u / 1e3
let preset_mid_kohm = (mid_final - mid_loaded) / 20u / 1e3
let preset_high_kohm = (high_final - high_loaded) / 20u / 1e3
let power_mw = -supply_final * vdd_final * 1e3
let preset_settle_mv = abs(vctrl_count - mid_count) * 1e3

echo "startup_ns = $&startup_ns"
echo "iref_osc_ua = $&iref_osc_ua"
echo "iref_pump_ua = $&iref_pump_ua"
echo "iref_buf_ua = $&iref_buf_ua"
echo "vpreset_low_v = $&vpreset_low_v"
echo "vpreset_mid_v = $&vpreset_mid_v"
echo "vpreset_high_v = $&vpreset_high_v"
echo "preset_low_kohm = $&preset_low_kohm"
echo "preset_mid_kohm = $&preset_mid_kohm"
echo "preset_high_kohm = $&preset_high_kohm"
echo "power_mw = $&power_mw"
echo "preset_settle_mv = $&preset_settle_mv"

dc vdrain 0.35 1.1 0.05
let iosc_sweep = -i(vdrain)
let drain_v = v(comp_osc)
meas dc comp_min min iosc_sweep
meas dc comp_max max iosc_sweep
meas dc comp_nominal find iosc_sweep when drain_v=0.6
let iref_osc_compliance_pct = (comp_max - comp_min) / comp_nominal * 100

echo "iref_osc_compliance_pct = $&iref_osc_compliance_pct"
.endc
.end
