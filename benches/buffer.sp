pll_buffer at 600 MHz from a 0.5 V differential drain swing, then standby
.include ../spice/pll_buffer.spice
.option method=trap

* supplies, the buffer on its own source for power
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* oscillator drains, 600 MHz, 60 ps edges behind 300 ohm
vdrainp sourcep 0 pulse({vdd-0.5} {vdd} 0 60p 60p 773.3p 1.6667n)
vdrainn sourcen 0 pulse({vdd} {vdd-0.5} 0 60p 60p 773.3p 1.6667n)
rdrainp sourcep inp 300
rdrainn sourcen inn 300

* enable drops after 40 cycles
venable enablesource 0 pwl(0 {vdd} 66.667n {vdd} 66.767n 0)
renable enablesource enable 1k

* 50 uA sink standing in for the bias block
ibias vdd biasgate 50u
xbiasdiode biasgate biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiassink iref biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_iref iref 0 20f

xbuffer inp inn enable iref out vddbuf 0 pll_buffer

* loads: prescaler clock input estimated at 10 fF until it exists, clk_out line 50 fF
cprescaler out 0 10f
cline out 0 50f

.control
set num_threads=1
tran 33.33p 110n
let difference = v(inp) - v(inn)
meas tran supply avg v(vdd) from=0 to=10n
let half = supply / 2
meas tran t_in_rise when difference=0 rise=20
meas tran t_in_fall when difference=0 fall=20
meas tran t_out_rise when v(out)=$&half rise=20
meas tran t_out_fall when v(out)=$&half fall=20
meas tran t_out_next when v(out)=$&half rise=21
meas tran supply_current avg i(vbuffer) from=25n to=58.333n
meas tran standby_current avg i(vbuffer) from=100n to=110n
meas tran out_standby max v(out) from=100n to=110n
let period = t_out_next - t_out_rise
let duty_pct = 100 * (t_out_fall - t_out_rise) / period
let power_mw = -1000 * supply_current * supply
let delay_ps = 1e12 * ((t_out_rise - t_in_rise) + (t_out_fall - t_in_fall)) / 2
let standby_current_ua = -1e6 * standby_current
let out_standby_mv = 1000 * out_standby
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
echo "delay_ps = $&delay_ps"
echo "standby_current_ua = $&standby_current_ua"
echo "out_standby_mv = $&out_standby_mv"
.endc
.end
