detector: receiver skew over reference edges, up/down overlap and phase offsets
.include ../spice/pll_detector.spice

.param tref = {1/37.5meg}
.param t0 = 10n
.param fb_lead = 100p
.csparam tref = {tref}
.csparam t0 = {t0}

* cycle 0 settles, cycles 1 to 5 sweep the reference edge, 6 and 7 move ref
* 20 ps ahead and behind, and cycle 8 runs with enable low
.param ramp0 = {0.5n/0.8}
.param ramp1 = {0.1n/0.8}
.param ramp2 = {0.25n/0.8}
.param ramp3 = {0.5n/0.8}
.param ramp4 = {1n/0.8}
.param ramp5 = {2n/0.8}
.param ramp6 = {0.5n/0.8}
.param ramp7 = {0.5n/0.8}
.param ramp8 = {0.5n/0.8}
.param cross0 = {t0}
.param cross1 = {t0 + tref}
.param cross2 = {t0 + 2*tref}
.param cross3 = {t0 + 3*tref}
.param cross4 = {t0 + 4*tref}
.param cross5 = {t0 + 5*tref}
.param cross6 = {t0 + 6*tref - 20p}
.param cross7 = {t0 + 7*tref + 20p}
.param cross8 = {t0 + 8*tref}
.param half = {tref/2}

vdd vdd 0 {vdd}

* reference from a 50 ohm source
vref ref_source 0 pwl(0 0
+ {cross0-ramp0/2} 0 {cross0+ramp0/2} {vdd} {cross0+half-ramp0/2} {vdd} {cross0+half+ramp0/2} 0
+ {cross1-ramp1/2} 0 {cross1+ramp1/2} {vdd} {cross1+half-ramp1/2} {vdd} {cross1+half+ramp1/2} 0
+ {cross2-ramp2/2} 0 {cross2+ramp2/2} {vdd} {cross2+half-ramp2/2} {vdd} {cross2+half+ramp2/2} 0
+ {cross3-ramp3/2} 0 {cross3+ramp3/2} {vdd} {cross3+half-ramp3/2} {vdd} {cross3+half+ramp3/2} 0
+ {cross4-ramp4/2} 0 {cross4+ramp4/2} {vdd} {cross4+half-ramp4/2} {vdd} {cross4+half+ramp4/2} 0
+ {cross5-ramp5/2} 0 {cross5+ramp5/2} {vdd} {cross5+half-ramp5/2} {vdd} {cross5+half+ramp5/2} 0
+ {cross6-ramp6/2} 0 {cross6+ramp6/2} {vdd} {cross6+half-ramp6/2} {vdd} {cross6+half+ramp6/2} 0
+ {cross7-ramp7/2} 0 {cross7+ramp7/2} {vdd} {cross7+half-ramp7/2} {vdd} {cross7+half+ramp7/2} 0
+ {cross8-ramp8/2} 0 {cross8+ramp8/2} {vdd} {cross8+half-ramp8/2} {vdd} {cross8+half+ramp8/2} 0)
rref ref_source ref 50

* fb from a cmos inverter standing in for the counter output, high for 2 of 5 counter cycles
vfb fb_source 0 pulse({vdd} 0 {t0-fb_lead-62.5p} 125p 125p {0.4*tref-125p} {tref})
rfb fb_source fb_gate 50
xfb_n fb fb_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p fb fb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_fb fb 0 20f $ wire from the counter

venable enable_source 0 pwl(0 0 2n 0 2.2n {vdd} {cross8-5n} {vdd} {cross8-4.8n} 0)
renable enable_source enable 50

xdut ref fb enable up upb dn dnb vdd 0 pll_detector

* 25 fF standing in for the pump switches, plus 8 fF of wire
cup up 0 33f
cupb upb 0 33f
cdn dn 0 33f
cdnb dnb 0 33f

.option method=trap klu
.control
set num_threads=1

* advance the fb source by the inverter delay, so that fb crosses with ref
tran 1p 15n 0 10p
meas tran supply_v avg v(vdd) from=1n to=2n
let vhalf = supply_v/2
meas tran fb_source_s when v(fb_gate)=$&vhalf fall=1
meas tran fb_pin_s when v(fb)=$&vhalf rise=1
let lead = fb_pin_s - fb_source_s
alterparam fb_lead = $&lead
reset

let tstop = t0 + 9*tref
tran 1p $&tstop 0 10p
meas tran supply_v avg v(vdd) from=1n to=2n
let vhalf = supply_v/2

* skew at the flip-flop clocks, receiver delay of ref minus that of fb
let start = t0 + tref - 3n
meas tran ref_pin_0p1_s when v(ref)=$&vhalf rise=1 td=$&start
meas tran ref_clock_0p1_s when v(xdut.ref_clock)=$&vhalf rise=1 td=$&start
meas tran fb_pin_0p1_s when v(fb)=$&vhalf rise=1 td=$&start
meas tran fb_clock_0p1_s when v(xdut.fb_clock)=$&vhalf rise=1 td=$&start
let skew_ps_0p1 = 1e12*((ref_clock_0p1_s - ref_pin_0p1_s) - (fb_clock_0p1_s - fb_pin_0p1_s))

let start = t0 + 2*tref - 3n
meas tran ref_pin_0p25_s when v(ref)=$&vhalf rise=1 td=$&start
meas tran ref_clock_0p25_s when v(xdut.ref_clock)=$&vhalf rise=1 td=$&start
meas tran fb_pin_0p25_s when v(fb)=$&vhalf rise=1 td=$&start
meas tran fb_clock_0p25_s when v(xdut.fb_clock)=$&vhalf rise=1 td=$&start
let skew_ps_0p25 = 1e12*((ref_clock_0p25_s - ref_pin_0p25_s) - (fb_clock_0p25_s - fb_pin_0p25_s))

let start = t0 + 3*tref - 3n
meas tran ref_pin_0p5_s when v(ref)=$&vhalf rise=1 td=$&start
meas tran ref_clock_0p5_s when v(xdut.ref_clock)=$&vhalf rise=1 td=$&start
meas tran fb_pin_0p5_s when v(fb)=$&vhalf rise=1 td=$&start
meas tran fb_clock_0p5_s when v(xdut.fb_clock)=$&vhalf rise=1 td=$&start
let skew_ps_0p5 = 1e12*((ref_clock_0p5_s - ref_pin_0p5_s) - (fb_clock_0p5_s - fb_pin_0p5_s))

let start = t0 + 4*tref - 3n
meas tran ref_pin_1_s when v(ref)=$&vhalf rise=1 td=$&start
meas tran ref_clock_1_s when v(xdut.ref_clock)=$&vhalf rise=1 td=$&start
meas tran fb_pin_1_s when v(fb)=$&vhalf rise=1 td=$&start
meas tran fb_clock_1_s when v(xdut.fb_clock)=$&vhalf rise=1 td=$&start
let skew_ps_1 = 1e12*((ref_clock_1_s - ref_pin_1_s) - (fb_clock_1_s - fb_pin_1_s))

let start = t0 + 5*tref - 3n
meas tran ref_pin_2_s when v(ref)=$&vhalf rise=1 td=$&start
meas tran ref_clock_2_s when v(xdut.ref_clock)=$&vhalf rise=1 td=$&start
meas tran fb_pin_2_s when v(fb)=$&vhalf rise=1 td=$&start
meas tran fb_clock_2_s when v(xdut.fb_clock)=$&vhalf rise=1 td=$&start
let skew_ps_2 = 1e12*((ref_clock_2_s - ref_pin_2_s) - (fb_clock_2_s - fb_pin_2_s))

let skews = vector(4)
let skews[0] = skew_ps_0p1
let skews[1] = skew_ps_0p25
let skews[2] = skew_ps_0p5
let skews[3] = skew_ps_1
let skew_max_ps = vecmax(abs(skews))

* overlap and complement timing with coincident edges, cycle 3
let start = t0 + 3*tref - 3n
meas tran up_rise_s when v(up)=$&vhalf rise=1 td=$&start
meas tran up_fall_s when v(up)=$&vhalf fall=1 td=$&start
meas tran dn_rise_s when v(dn)=$&vhalf rise=1 td=$&start
meas tran dn_fall_s when v(dn)=$&vhalf fall=1 td=$&start
meas tran upb_fall_s when v(upb)=$&vhalf fall=1 td=$&start
meas tran upb_rise_s when v(upb)=$&vhalf rise=1 td=$&start
meas tran dnb_fall_s when v(dnb)=$&vhalf fall=1 td=$&start
meas tran dnb_rise_s when v(dnb)=$&vhalf rise=1 td=$&start
let last_rise = (up_rise_s + dn_rise_s + abs(up_rise_s - dn_rise_s))/2
let first_fall = (up_fall_s + dn_fall_s - abs(up_fall_s - dn_fall_s))/2
let overlap_ps = 1e12*(first_fall - last_rise)
let pairs = vector(4)
let pairs[0] = upb_fall_s - up_rise_s
let pairs[1] = upb_rise_s - up_fall_s
let pairs[2] = dnb_fall_s - dn_rise_s
let pairs[3] = dnb_rise_s - dn_fall_s
let complement_skew_ps = 1e12*vecmax(abs(pairs))

* net up width, ref 20 ps ahead in cycle 6 and 20 ps behind in cycle 7
let start = t0 + 6*tref - 3n
meas tran up_rise_ahead_s when v(up)=$&vhalf rise=1 td=$&start
meas tran up_fall_ahead_s when v(up)=$&vhalf fall=1 td=$&start
meas tran dn_rise_ahead_s when v(dn)=$&vhalf rise=1 td=$&start
meas tran dn_fall_ahead_s when v(dn)=$&vhalf fall=1 td=$&start
let net_up_ps_plus20 = 1e12*((up_fall_ahead_s - up_rise_ahead_s) - (dn_fall_ahead_s - dn_rise_ahead_s))

let start = t0 + 7*tref - 3n
meas tran up_rise_behind_s when v(up)=$&vhalf rise=1 td=$&start
meas tran up_fall_behind_s when v(up)=$&vhalf fall=1 td=$&start
meas tran dn_rise_behind_s when v(dn)=$&vhalf rise=1 td=$&start
meas tran dn_fall_behind_s when v(dn)=$&vhalf fall=1 td=$&start
let net_up_ps_minus20 = 1e12*((up_fall_behind_s - up_rise_behind_s) - (dn_fall_behind_s - dn_rise_behind_s))

* outputs held low with enable low, cycle 8
let start = t0 + 8*tref - 3n
let stop = t0 + 8*tref + 5n
meas tran up_disabled_v max v(up) from=$&start to=$&stop
meas tran dn_disabled_v max v(dn) from=$&start to=$&stop
let disabled_peak_mv = 1000*(up_disabled_v + dn_disabled_v + abs(up_disabled_v - dn_disabled_v))/2

echo "skew_ps_0p1 = $&skew_ps_0p1"
echo "skew_ps_0p25 = $&skew_ps_0p25"
echo "skew_ps_0p5 = $&skew_ps_0p5"
echo "skew_ps_1 = $&skew_ps_1"
echo "skew_ps_2 = $&skew_ps_2"
echo "skew_max_ps = $&skew_max_ps"
echo "overlap_ps = $&overlap_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "net_up_ps_plus20 = $&net_up_ps_plus20"
echo "net_up_ps_minus20 = $&net_up_ps_minus20"
echo "disabled_peak_mv = $&disabled_peak_mv"
.endc
.end
