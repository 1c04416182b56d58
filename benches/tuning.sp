tuning: every band at both ends of the control window, bias to prescaler, and the supply gain at 600 MHz

.include ../spice/pll_bias.spice
.include ../spice/pll_transconductor.spice
.include ../spice/pll_oscillator.spice
.include ../spice/pll_buffer.spice
.include ../spice/pll_prescaler.spice

vsupply vdd 0 {vdd}
vground vss 0 0
xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias
xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor
xoscillator iin band1 band0 enable outp outn vdd vss pll_oscillator
xbuffer outp outn enable iref_buf clk_out vdd vss pll_buffer
xprescaler clk_out reset prescaled vdd vss pll_prescaler

* integral pump input, estimated as a diode-connected lvt pmos
xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* proportional pump input, estimated as a copy of its itrack diode
xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* vctrl stands for the integral capacitor
vcontrol vctrl_source 0 0.85
rcontrol vctrl_source vctrl 1k
ccontrol vctrl 0 10p

* controls, all static
vband1 band1_source 0 0
vband0 band0_source 0 0
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vfast fast_settle 0 0
venable enable_source 0 {vdd}
renable enable_source enable 500
vreset reset 0 0

* wiring, and the counter behind the prescaler as an estimated load
vsense_osc iosc iin 0
cwire_iin iin 0 15f
cwire_iref_osc iref_osc 0 20f
cwire_iref_buf iref_buf 0 20f
cwire_clock clk_out 0 50f
ccounter prescaled 0 20f

* Both drains start apart, because the balanced operating point is an
* unstable equilibrium that a noiseless transient can take long to leave.
.ic v(outp)=1.7 v(outn)=1.0

.save v(vdd) v(vpreset_low) v(vpreset_mid) v(vpreset_high) v(outp) v(outn) i(vsense_osc)
.option method=trap klu
.control
set num_threads=1

* the window is read from the ladder of this deck's own bias at the corner
op
let level = v(vdd)
set supply_text = "$&level"
let level = v(vpreset_low)
set low_text = "$&level"
let level = v(vpreset_mid)
set mid_text = "$&level"
let level = v(vpreset_high)
set high_text = "$&level"
destroy all
let supply = $supply_text
let vpreset_low_v = $low_text
let vpreset_mid_v = $mid_text
let vpreset_high_v = $high_text

let vctrl_points = vector(2)
let vctrl_points[0] = vpreset_low_v
let vctrl_points[1] = vpreset_high_v
let f_mhz = vector(8)
let iin_ma = vector(8)

* The step gives 50 points a cycle at the top of each band at ff and 125 C, and
* the stop time leaves nine cycles after 30 ns at the bottom at ss and -40 C.
let step_ps = vector(4)
let step_ps[0] = 30
let step_ps[1] = 25
let step_ps[2] = 18
let step_ps[3] = 13
let stop_ns = vector(4)
let stop_ns[0] = 125
let stop_ns[1] = 110
let stop_ns[2] = 90
let stop_ns[3] = 75

let band = 0
while band < 4
  let bit1 = floor(band / 2)
  let bit0 = band - 2 * bit1
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  let point = 0
  while point < 2
    let level = vctrl_points[point]
    alter vcontrol dc = $&level
    let tstep = step_ps[band] * 1e-12
    let tstop = stop_ns[band] * 1e-9
    tran $&tstep $&tstop 0 $&tstep

    * eight periods once start-up and the bank nodes have settled
    meas tran first_edge_s when v(outp)=v(outn) rise=1 td=30n
    meas tran last_edge_s when v(outp)=v(outn) rise=9 td=30n
    meas tran iin_average_a avg i(vsense_osc) from=30n to=$&tstop
    let index = 2 * band + point
    let f_mhz[index] = 8 / (last_edge_s - first_edge_s) / 1e6
    let iin_ma[index] = iin_average_a * 1e3
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

let f_band0_low_mhz = f_mhz[0]
let f_band0_high_mhz = f_mhz[1]
let f_band1_low_mhz = f_mhz[2]
let f_band1_high_mhz = f_mhz[3]
let f_band2_low_mhz = f_mhz[4]
let f_band2_high_mhz = f_mhz[5]
let f_band3_low_mhz = f_mhz[6]
let f_band3_high_mhz = f_mhz[7]
let iin_low_ma = iin_ma[6]
let iin_high_ma = iin_ma[7]

* overlap of each band with the next faster one, the least is the figure
let overlap01 = (f_band0_high_mhz - f_band1_low_mhz) / f_band1_low_mhz * 100
let overlap12 = (f_band1_high_mhz - f_band2_low_mhz) / f_band2_low_mhz * 100
let overlap23 = (f_band2_high_mhz - f_band3_low_mhz) / f_band3_low_mhz * 100
let overlap_pct = overlap01
if overlap12 < overlap_pct
  let overlap_pct = overlap12
end
if overlap23 < overlap_pct
  let overlap_pct = overlap23
end
let f_low_mhz = f_band0_low_mhz
let f_high_mhz = f_band3_high_mhz

* supply gain at the 600 MHz lock point of the band that the search keeps for N = 16
* Band 3 serves unless 600 MHz lies below its window. Secant steps from the band's two window
* ends bring the lock point within 1 %, then vdd is stepped 50 mV either way with vctrl held.
* These runs step at 25 ps, 67 points a cycle at 600 MHz, and stop at 50 ns, which leaves nine
* periods after 30 ns.
let target_mhz = 600
let lock_band = 3
let f_lower = f_band3_low_mhz
let f_upper = f_band3_high_mhz
if f_band3_low_mhz > target_mhz
  let lock_band = 2
  let f_lower = f_band2_low_mhz
  let f_upper = f_band2_high_mhz
end
if f_upper < target_mhz
  echo "tuning: 600 MHz lies above the window of band $&lock_band"
  quit 1
end
alter vband1 dc = $&supply
let level0 = (lock_band - 2) * supply
alter vband0 dc = $&level0
let tstep = 25e-12
let tstop = 50e-9

let v_lower = vpreset_low_v
let v_upper = vpreset_high_v
let f_lock_mhz = 0
let lock_runs = 0
let converged = 0
while lock_runs < 4
  let vctrl_lock_v = v_lower + (target_mhz - f_lower) * (v_upper - v_lower) / (f_upper - f_lower)
  alter vcontrol dc = $&vctrl_lock_v
  tran $&tstep $&tstop 0 $&tstep
  meas tran first_edge_s when v(outp)=v(outn) rise=1 td=30n
  meas tran last_edge_s when v(outp)=v(outn) rise=9 td=30n
  let f_lock_mhz = 8 / (last_edge_s - first_edge_s) / 1e6
  destroy all
  let lock_runs = lock_runs + 1
  if abs(f_lock_mhz / target_mhz - 1) < 0.01
    let converged = 1
    let lock_runs = 4
  else
    if f_lock_mhz < target_mhz
      let v_lower = vctrl_lock_v
      let f_lower = f_lock_mhz
    else
      let v_upper = vctrl_lock_v
      let f_upper = f_lock_mhz
    end
  end
end
if converged < 0.5
  echo "tuning: no lock point within 1 % of 600 MHz in four runs"
  quit 1
end

let f_step_mhz = vector(2)
let step = 0
while step < 2
  let stepped = supply + 0.05 * (2 * step - 1)
  alter vsupply dc = $&stepped
  alter venable dc = $&stepped
  alter vband1 dc = $&stepped
  let level0 = (lock_band - 2) * stepped
  alter vband0 dc = $&level0
  tran $&tstep $&tstop 0 $&tstep
  meas tran first_edge_s when v(outp)=v(outn) rise=1 td=30n
  meas tran last_edge_s when v(outp)=v(outn) rise=9 td=30n
  let f_step_mhz[step] = 8 / (last_edge_s - first_edge_s) / 1e6
  destroy all
  let step = step + 1
end
let supply_gain_mhz_per_v = (f_step_mhz[1] - f_step_mhz[0]) / 0.1

echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
echo "f_band0_low_mhz = $&f_band0_low_mhz"
echo "f_band0_high_mhz = $&f_band0_high_mhz"
echo "f_band1_low_mhz = $&f_band1_low_mhz"
echo "f_band1_high_mhz = $&f_band1_high_mhz"
echo "f_band2_low_mhz = $&f_band2_low_mhz"
echo "f_band2_high_mhz = $&f_band2_high_mhz"
echo "f_band3_low_mhz = $&f_band3_low_mhz"
echo "f_band3_high_mhz = $&f_band3_high_mhz"
echo "iin_low_ma = $&iin_low_ma"
echo "iin_high_ma = $&iin_high_ma"
echo "vpreset_low_v = $&vpreset_low_v"
echo "vpreset_mid_v = $&vpreset_mid_v"
echo "vpreset_high_v = $&vpreset_high_v"
echo "lock_band = $&lock_band"
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "f_lock_mhz = $&f_lock_mhz"
echo "supply_gain_mhz_per_v = $&supply_gain_mhz_per_v"
.endc
.end
