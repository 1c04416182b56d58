standby exit: pll_core at N = 16 from lock-like operation through standby and the aligned exit

.include ../spice/pll_core.spice
.option method=trap klu

* controls of one run, each signal starting at its level and toggling at its two times
.param vctrl_start=0.5 band1_level=1 band0_level=1 reference_delay=5n
.param osc_level=0 osc_first=2n osc_second=2
.param reset_level=1 reset_first=2n reset_second=2
.param pump_level=0 pump_first=1 pump_second=2

* Every control edge (osc_enable, div_reset, hold_n and pump_enable) is launched this long after
* its reference edge: the routed logic's worst release delay at the flow's slow corner with the
* 5 % derate, clock tree included (flow bench, release_delay_slow_ns, run at 064b29d).
.param release_delay = 2.495n
.csparam release_delay = {release_delay}

vsupply vdd 0 {vdd}

* reference, 0.5 ns edges (10 to 90 %) behind 50 ohm
vreference reference_source 0 pulse(0 {vdd} {reference_delay - 0.3125n} 0.625n 0.625n 12.7083n 26.6667n)
rreference reference_source ref 50

* logic outputs, an inverter stage behind each pwl, edges centred release_delay after the
* launching reference edge
.subckt logic_driver in out vdd vss
xdrive_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 to 200 ps edges into 20 to 60 fF
xdrive_n out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos width
.ends logic_driver

vosc osc_in 0 pwl(0 {vdd * (1 - osc_level)} {osc_first - 0.15n} {vdd * (1 - osc_level)}
+ {osc_first - 0.05n} {vdd * osc_level} {osc_second - 0.15n} {vdd * osc_level}
+ {osc_second - 0.05n} {vdd * (1 - osc_level)})
vreset reset_in 0 pwl(0 {vdd * (1 - reset_level)} {reset_first - 0.15n} {vdd * (1 - reset_level)}
+ {reset_first - 0.05n} {vdd * reset_level} {reset_second - 0.15n} {vdd * reset_level}
+ {reset_second - 0.05n} {vdd * (1 - reset_level)})
vpump pump_in 0 pwl(0 {vdd * (1 - pump_level)} {pump_first - 0.15n} {vdd * (1 - pump_level)}
+ {pump_first - 0.05n} {vdd * pump_level} {pump_second - 0.15n} {vdd * pump_level}
+ {pump_second - 0.05n} {vdd * (1 - pump_level)})
rosc osc_in osc_gate 200
rreset reset_in reset_gate 200
rpump pump_in pump_gate 200
xosc osc_gate osc_enable vdd 0 logic_driver
xreset reset_gate div_reset vdd 0 logic_driver
xpump pump_gate pump_enable vdd 0 logic_driver
xhold pump_gate hold_n vdd 0 logic_driver

* static codes: band from the search, ratio 4 (N = 16), the register defaults alpha code 2 and icode 1, no preset
vband1 band1_in 0 {vdd * (1 - band1_level)}
vband0 band0_in 0 {vdd * (1 - band0_level)}
vhigh code_high 0 0
vlow code_low 0 {vdd}
xband1 band1_in band1 vdd 0 logic_driver
xband0 band0_in band0 vdd 0 logic_driver
xratio2 code_high ratio2 vdd 0 logic_driver
xratio1 code_low ratio1 vdd 0 logic_driver
xratio0 code_low ratio0 vdd 0 logic_driver
xalpha1 code_high alpha1 vdd 0 logic_driver
xalpha0 code_low alpha0 vdd 0 logic_driver
xicode2 code_low icode2 vdd 0 logic_driver
xicode1 code_low icode1 vdd 0 logic_driver
xicode0 code_high icode0 vdd 0 logic_driver
xpreset1 code_low preset1 vdd 0 logic_driver
xpreset0 code_low preset0 vdd 0 logic_driver
xfast code_low fast_settle vdd 0 logic_driver

xcore ref fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0
+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0
+ vdd 0 pll_core

* clk_out line and the synchronisers on the gray count
cclock clk_out 0 50f
cgray2 gray2 0 5f
cgray1 gray1 0 5f
cgray0 gray0 0 5f

.ic v(xcore.vctrl)={vctrl_start}
.save v(vdd) v(ref) v(clk_out) v(osc_enable) v(div_reset) v(pump_enable) v(xcore.fb) v(xcore.vctrl)
+ v(xcore.outp) v(xcore.outn) v(xcore.up) v(xcore.dn) v(xcore.vpreset_low) v(xcore.vpreset_high)

.control
set num_threads=1

* Vectors made before the first run live in the constant plot and keep their values from
* run to run, so every one that the runs share is made here.
let period = 1 / 37.5e6
let target = 600e6
let window_low = 0
let window_high = 0
let half = 0.9
let runs = 0
let search_runs = 8
let band = 3
let vctrl = window_low
let converged = 0
let f_previous = 0
let v_previous = 0
let frequency = 0
let slope = 0
let v_middle = 0
let f_middle = 0
let fb_edge = 0
let lock_error = 0
let f_lock = 0
let vctrl_before = 0
let vctrl_entry = 0
let vctrl_end = 0
let droop_rate = 0
let lock_phase_ps = 0
let vctrl_entry_step_mv = 0
let tuned_frequency_mhz = 0
let entry = 0
let pumps_on = 0
let stop = 0
let lock_end = 0
let before = 0
let k0 = 0
let osc_on = 0
let release = 0
let final_from = 0
let f_final = 0
let restart_offset_pct = 0
let settled = 0
let count = 0
let next = 0
let restart_ns = 0
let periods = 0
let after = 0
let held_at = 0
let curve_time = 0
let curve_error = 0
let first_comparison_ps = 0
let up_width_ps = 0
let dn_width_ps = 0
let early = 0
let late = 0
let gate_before = 0
let gate_after = 0
let compared_after = 0
let vctrl_gate_step_mv = 0
let vctrl_step_mv = 0
let vctrl_standby_change_mv = 0
let vctrl_droop_rate_uv_us = 0
let vctrl_droop_50us_mv = 0
let from = 0
let comparison = 0
let release_delay_ps = 0
let release_to_clock_ps = 0
let f_lock_mhz = 0
let f_final_mhz = 0
compose curve_periods values 1 2 4 6 8 12 16 24

* window ends at the ladder taps of this corner
op
let window_low = v(xcore.vpreset_low)
let window_high = v(xcore.vpreset_high)
let vctrl = window_low
echo "vpreset_low_v = $&window_low"
echo "vpreset_high_v = $&window_high"

* tuning runs: oscillator on and counter released at 2 ns, pumps off
* Band 3 is used unless 600 MHz lies below its window, as the band search would then choose
* band 2. The first step follows the secant through the window bottom and middle, each later
* one the secant through the middle and the last run once they lie 50 mV apart or more, which
* follows the bent curve and is too wide for a few MHz of reading wander to turn; at most
* eight runs find vctrl within 0.25 %. The frequency is read over eight periods from 60 ns, down to 320 MHz, because the
* restarted oscillator is several percent off for its first 30 ns, and the running divider
* raises it by some 0.4 % over the 90 ns after its release. A release inside the window made
* the readings wander by a few MHz from run to run, and the secant steps with them.
* Every run that has the oscillator on takes steps of 20 ps at most. With the trapezoidal rule a
* 33 ps step made the period ring by up to 2.5 % from cycle to cycle. A 20 ps step reads the
* oscillator about 0.15 % fast against 10 ps, which the search takes up in vctrl, and leaves the
* figures of the exit within the tolerances of the block records.
while runs lt search_runs
  alterparam vctrl_start=$&vctrl
  reset
  tran 20p 85n 0 20p
  let runs = runs + 1
  meas tran supply avg v(vdd) from=0 to=2n
  let half = supply / 2
  meas tran clock_first when v(clk_out)=$&half rise=1 td=60n
  meas tran clock_last when v(clk_out)=$&half rise=9 td=60n
  let frequency = 8 / (clock_last - clock_first)
  if runs eq 1
    if frequency gt target
      if band eq 3
        let band = 2
        alterparam band0_level=0
        let runs = 0
        let search_runs = search_runs - 1
      else
        let runs = search_runs
      end
    else
      let f_previous = frequency
      let v_previous = vctrl
      let vctrl = (window_low + window_high) / 2
    end
  else
    if runs eq 2
      let slope = (frequency - f_previous) / (vctrl - v_previous)
      let v_middle = vctrl
      let f_middle = frequency
    end
    if runs gt 2
      if abs(vctrl - v_middle) gt 0.05
        let slope = (frequency - f_middle) / (vctrl - v_middle)
      end
    end
    if abs(frequency / target - 1) lt 2.5e-3
      let converged = 1
      meas tran fb_first when v(xcore.fb)=$&half rise=1 td=60n
      let fb_edge = fb_first
      let runs = search_runs
    else
      let vctrl = vctrl + (target - frequency) / slope
      if vctrl lt window_low
        let runs = search_runs
      end
      if vctrl gt window_high
        let runs = search_runs
      end
    end
  end
end
if converged lt 0.5
  echo "standby exit: no control voltage for 600 MHz within the window and the run count"
  quit 1
end
let tuned_frequency_mhz = frequency / 1e6
echo "band = $&band"
echo "vctrl_lock_v = $&vctrl"
echo "tuned_frequency_mhz = $&tuned_frequency_mhz"

* lock-like run: the reference edges fall on the fb rises of the last tuning run, the pumps
* start on the falling reference edge before the first of them, and standby is entered on the
* fourth, which the logic launches release_delay after the edge
let entry = fb_edge + 3 * period + release_delay
let pumps_on = fb_edge - period / 2 + release_delay
let stop = entry + 20e-9
alterparam reference_delay=$&fb_edge
alterparam pump_first=$&pumps_on
alterparam pump_second=$&entry
alterparam osc_second=$&entry
alterparam reset_second=$&entry
reset
tran 20p $&stop 0 20p
let lock_error = 0
foreach k 0 1 2
  let edge = fb_edge + $k * period
  let from = edge - period / 2
  meas tran reference_rise when v(ref)=$&half rise=1 td=$&from
  meas tran fb_rise when v(xcore.fb)=$&half rise=1 td=$&from
  let lock_error = lock_error + (fb_rise - reference_rise) / 3
end
let lock_phase_ps = lock_error * 1e12
let lock_end = fb_edge + 3 * period
meas tran lock_first when v(clk_out)=$&half rise=1 td=$&fb_edge
meas tran lock_last when v(clk_out)=$&half rise=41 td=$&fb_edge
let f_lock = 40 / (lock_last - lock_first)
let before = lock_end - 2e-9
let held_at = stop - 1e-9
meas tran vctrl_lock find v(xcore.vctrl) at=$&before
meas tran vctrl_held find v(xcore.vctrl) at=$&held_at
let vctrl_before = vctrl_lock
let vctrl_entry = vctrl_held
let vctrl_entry_step_mv = (vctrl_held - vctrl_lock) * 1e3

* standby: 3 us from the standby operating point with vctrl carried over
* Nothing switches but the reference receiver, so steps of up to 5 ns suffice.
alterparam vctrl_start=$&vctrl_entry
alterparam osc_first=1
alterparam reset_first=1
alterparam pump_first=1
alterparam osc_second=2
alterparam reset_second=2
alterparam pump_second=2
alterparam reference_delay=5n
reset
tran 1n 3.1u 0 5n
meas tran droop_start find v(xcore.vctrl) at=0.1u
meas tran droop_end find v(xcore.vctrl) at=3.1u
let droop_rate = (droop_end - droop_start) / 3e-6
let vctrl_end = droop_end

* exit: osc_enable on reference edge k0 = 5 ns, div_reset falls on k0 + 4, hold_n and
* pump_enable rise on the falling edge after it, all release_delay after their edges
let k0 = 5e-9
let osc_on = k0 + release_delay
let release = k0 + 4 * period + release_delay
let pumps_on = k0 + 4.5 * period + release_delay
let stop = k0 + 6 * period + 5e-9
alterparam vctrl_start=$&vctrl_end
alterparam osc_first=$&osc_on
alterparam reset_first=$&release
alterparam pump_first=$&pumps_on
reset
tran 20p $&stop 0 20p

* restarted oscillator against its frequency over the cycles before the counter is released
* The running divider raises the oscillator frequency by a few tenths of a percent within some
* 40 ns, so the restart is judged up to the release.
meas tran enable_time when v(osc_enable)=$&half rise=1
meas tran release_time when v(div_reset)=$&half fall=1
meas tran pump_time when v(pump_enable)=$&half rise=1
let final_from = k0 + 2.5 * period
meas tran final_first when v(clk_out)=$&half rise=1 td=$&final_from
meas tran final_last when v(clk_out)=$&half rise=21 td=$&final_from
let f_final = 20 / (final_last - final_first)
let restart_offset_pct = (f_final / f_lock - 1) * 100

* end of the first period from which every period up to the release is within 1 %
let settled = enable_time
let count = 1
meas tran edge_previous when v(xcore.outp)=v(xcore.outn) rise=1 td=$&enable_time
while count lt 200
  let next = count + 1
  meas tran edge_next when v(xcore.outp)=v(xcore.outn) rise=$&next td=$&enable_time
  if edge_next gt release_time
    break
  end
  if abs((edge_next - edge_previous) * f_final - 1) gt 0.01
    let settled = edge_next
  end
  let edge_previous = edge_next
  let count = count + 1
end
let restart_ns = (settled - enable_time) * 1e9

* restart curve for the model: the middle of period P after osc_enable and its frequency error
foreach k 0 1 2 3 4 5 6 7
  let periods = curve_periods[$k]
  let after = periods + 1
  meas tran curve_start when v(xcore.outp)=v(xcore.outn) rise=$&periods td=$&enable_time
  meas tran curve_stop when v(xcore.outp)=v(xcore.outn) rise=$&after td=$&enable_time
  let curve_time = ((curve_start + curve_stop) / 2 - enable_time) * 1e9
  let curve_error = (1 / ((curve_stop - curve_start) * f_final) - 1) * 100
  echo "restart_time_ns_$k = $&curve_time"
  echo "restart_error_pct_$k = $&curve_error"
end

* first comparison: the first reference and fb rises after pump_enable, at the detector inputs
meas tran compared_ref when v(ref)=$&half rise=1 td=$&pump_time
meas tran compared_fb when v(xcore.fb)=$&half rise=1 td=$&pump_time
let first_comparison_ps = (compared_fb - compared_ref) * 1e12
meas tran up_width trig v(xcore.up) val=$&half rise=1 td=$&pump_time targ v(xcore.up) val=$&half fall=1 td=$&pump_time
meas tran dn_width trig v(xcore.dn) val=$&half rise=1 td=$&pump_time targ v(xcore.dn) val=$&half fall=1 td=$&pump_time
let up_width_ps = up_width * 1e12
let dn_width_ps = dn_width * 1e12

* vctrl across the hold gate closing, across the first comparison and across standby
let early = compared_ref
if compared_fb lt early
  let early = compared_fb
end
let late = compared_ref + compared_fb - early
let gate_before = pump_time - 0.5e-9
let gate_after = early - 0.5e-9
let compared_after = late + 3e-9
meas tran vctrl_gate_before find v(xcore.vctrl) at=$&gate_before
meas tran vctrl_gate_after find v(xcore.vctrl) at=$&gate_after
meas tran vctrl_compared find v(xcore.vctrl) at=$&compared_after
let vctrl_gate_step_mv = (vctrl_gate_after - vctrl_gate_before) * 1e3
let vctrl_step_mv = (vctrl_compared - vctrl_gate_after) * 1e3
let vctrl_standby_change_mv = (vctrl_gate_before - vctrl_before) * 1e3
let vctrl_droop_rate_uv_us = droop_rate
let vctrl_droop_50us_mv = droop_rate * 50e-6 * 1e3

* the second comparison
let from = k0 + 5.5 * period
meas tran next_ref when v(ref)=$&half rise=1 td=$&from
meas tran next_fb when v(xcore.fb)=$&half rise=1 td=$&from
let comparison = (next_fb - next_ref) * 1e12
echo "second_comparison_ps = $&comparison"

* where the release falls in the oscillator cycle, which moves the first comparison by up to
* one oscillator period
meas tran release_clock when v(clk_out)=$&half rise=1 td=$&release_time
let release_to_clock_ps = (release_clock - release_time) * 1e12
let release_delay_ps = (release_time - k0 - 4 * period) * 1e12
let f_lock_mhz = f_lock / 1e6
let f_final_mhz = f_final / 1e6
echo "lock_phase_ps = $&lock_phase_ps"
echo "f_lock_mhz = $&f_lock_mhz"
echo "vctrl_lock_end_v = $&vctrl_before"
echo "vctrl_entry_step_mv = $&vctrl_entry_step_mv"
echo "vctrl_droop_rate_uv_us = $&vctrl_droop_rate_uv_us"
echo "vctrl_droop_50us_mv = $&vctrl_droop_50us_mv"
echo "vctrl_standby_change_mv = $&vctrl_standby_change_mv"
echo "f_final_mhz = $&f_final_mhz"
echo "restart_offset_pct = $&restart_offset_pct"
echo "restart_ns = $&restart_ns"
echo "release_delay_ps = $&release_delay_ps"
echo "release_to_clock_ps = $&release_to_clock_ps"
echo "first_comparison_ps = $&first_comparison_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "vctrl_gate_step_mv = $&vctrl_gate_step_mv"
echo "vctrl_step_mv = $&vctrl_step_mv"
.endc
.end
