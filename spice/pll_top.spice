* pll_top: pll_core with pll_control in the loop

* The logic runs as compiled Verilog inside ngspice's d_cosim, because the
* alternative, the routed netlist's cells at transistor level, is far larger
* than pll_core itself. The deck that includes this file supplies the model
* pll_control_cosim, a d_cosim card on the compiled pll_control_cosim module
* (benches/top_level_cosim.sv), which also carries the routed release delays.
* Thresholds and levels are the kit's: inputs switch at half the supply, as
* the cell libraries time them.

.subckt pll_top_driver in out vdd vss
xdrive_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 to 200 ps edges into 20 to 60 fF, as the logic's output cells
xdrive_n out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos width
.ends pll_top_driver

.subckt pll_top ref_clk rst_n reg_write reg_address3 reg_address2 reg_address1 reg_address0
+ reg_write_data7 reg_write_data6 reg_write_data5 reg_write_data4
+ reg_write_data3 reg_write_data2 reg_write_data1 reg_write_data0
+ reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4
+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0
+ locked lost_lock calibration_failure refused_write state3 state2 state1 state0 clk_out vdd vss
+ supply=1.8

* inputs of the logic
ainputs [ref_clk rst_n reg_write reg_address3 reg_address2 reg_address1 reg_address0
+ reg_write_data7 reg_write_data6 reg_write_data5 reg_write_data4
+ reg_write_data3 reg_write_data2 reg_write_data1 reg_write_data0 gray2 gray1 gray0]
+ [d_ref_clk d_rst_n d_reg_write d_address3 d_address2 d_address1 d_address0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_gray2 d_gray1 d_gray0] logic_input
.model logic_input adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=1p fall_delay=1p

acontrol [d_ref_clk d_rst_n d_reg_write d_address3 d_address2 d_address1 d_address0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_gray2 d_gray1 d_gray0]
+ [d_fast_settle d_osc_enable d_pump_enable d_hold_n d_preset1 d_preset0 d_band1 d_band0
+ d_ratio2 d_ratio1 d_ratio0 d_alpha1 d_alpha0 d_icode2 d_icode1 d_icode0 d_div_reset
+ d_read7 d_read6 d_read5 d_read4 d_read3 d_read2 d_read1 d_read0
+ d_locked d_lost_lock d_calibration_failure d_refused_write d_state3 d_state2 d_state1 d_state0]
+ pll_control_cosim

* codes to pll_core, inverted at the bridge and driven by an inverter each
acodes [~d_fast_settle ~d_osc_enable ~d_pump_enable ~d_hold_n ~d_preset1 ~d_preset0 ~d_band1 ~d_band0
+ ~d_ratio2 ~d_ratio1 ~d_ratio0 ~d_alpha1 ~d_alpha0 ~d_icode2 ~d_icode1 ~d_icode0 ~d_div_reset]
+ [a_fast_settle a_osc_enable a_pump_enable a_hold_n a_preset1 a_preset0 a_band1 a_band0
+ a_ratio2 a_ratio1 a_ratio0 a_alpha1 a_alpha0 a_icode2 a_icode1 a_icode0 a_div_reset] logic_output
.model logic_output dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} t_rise=100p t_fall=100p

rfast_settle a_fast_settle g_fast_settle 200
rosc_enable a_osc_enable g_osc_enable 200
rpump_enable a_pump_enable g_pump_enable 200
rhold_n a_hold_n g_hold_n 200
rpreset1 a_preset1 g_preset1 200
rpreset0 a_preset0 g_preset0 200
rband1 a_band1 g_band1 200
rband0 a_band0 g_band0 200
rratio2 a_ratio2 g_ratio2 200
rratio1 a_ratio1 g_ratio1 200
rratio0 a_ratio0 g_ratio0 200
ralpha1 a_alpha1 g_alpha1 200
ralpha0 a_alpha0 g_alpha0 200
ricode2 a_icode2 g_icode2 200
ricode1 a_icode1 g_icode1 200
ricode0 a_icode0 g_icode0 200
rdiv_reset a_div_reset g_div_reset 200

xfast_settle g_fast_settle fast_settle vdd vss pll_top_driver
xosc_enable g_osc_enable osc_enable vdd vss pll_top_driver
xpump_enable g_pump_enable pump_enable vdd vss pll_top_driver
xhold_n g_hold_n hold_n vdd vss pll_top_driver
xpreset1 g_preset1 preset1 vdd vss pll_top_driver
xpreset0 g_preset0 preset0 vdd vss pll_top_driver
xband1 g_band1 band1 vdd vss pll_top_driver
xband0 g_band0 band0 vdd vss pll_top_driver
xratio2 g_ratio2 ratio2 vdd vss pll_top_driver
xratio1 g_ratio1 ratio1 vdd vss pll_top_driver
xratio0 g_ratio0 ratio0 vdd vss pll_top_driver
xalpha1 g_alpha1 alpha1 vdd vss pll_top_driver
xalpha0 g_alpha0 alpha0 vdd vss pll_top_driver
xicode2 g_icode2 icode2 vdd vss pll_top_driver
xicode1 g_icode1 icode1 vdd vss pll_top_driver
xicode0 g_icode0 icode0 vdd vss pll_top_driver
xdiv_reset g_div_reset div_reset vdd vss pll_top_driver

* register and status pins
astatus [d_read7 d_read6 d_read5 d_read4 d_read3 d_read2 d_read1 d_read0
+ d_locked d_lost_lock d_calibration_failure d_refused_write d_state3 d_state2 d_state1 d_state0]
+ [reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4
+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0
+ locked lost_lock calibration_failure refused_write state3 state2 state1 state0] logic_output

xcore ref_clk fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0
+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0
+ vdd vss pll_core

* synchronisers on the gray count
cgray2 gray2 vss 5f
cgray1 gray1 vss 5f
cgray0 gray0 vss 5f
.ends pll_top
