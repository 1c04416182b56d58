.subckt pll_counter_latch d en enb store q vdd vss
xpass_n store en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass device
xpass_p store enb d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ wider than the nmos to pass a clean high
xfwd_p q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for equal edges
xfwd_n q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, q loads are a few fF
xhold_p store q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak unclocked keeper, a third to a fifth of the nmos pair that writes a low
xhold_nc store enb hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off while the latch is open, so writing a high never fights it
xhold_n hold_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback, minimum
.ends pll_counter_latch

.subckt pll_counter clk ratio2 ratio1 ratio0 reset fb gray2 gray1 gray0 vdd vss

* local inverted clock and ratio
xclkn_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fast clk_n edge keeps the latch overlap short
xclkn_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the pmos width
xr1n_p ratio1_n ratio1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, minimum
xr1n_n ratio1_n ratio1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, minimum
xr2n_p ratio2_n ratio2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, minimum
xr2n_n ratio2_n ratio2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, minimum

* shift register, four rising-edge stages
xmaster0 feedback clk_n clk master0 master0_q vdd vss pll_counter_latch
xslave0 master0_q clk clk_n slave0 q0 vdd vss pll_counter_latch
xmaster1 q0 clk_n clk master1 master1_q vdd vss pll_counter_latch
xslave1 master1_q clk clk_n slave1 q1 vdd vss pll_counter_latch
xmaster2 q1 clk_n clk master2 master2_q vdd vss pll_counter_latch
xslave2 master2_q clk clk_n slave2 q2 vdd vss pll_counter_latch
xmaster3 q2 clk_n clk master3 master3_q vdd vss pll_counter_latch
xslave3 master3_q clk clk_n slave3 q3 vdd vss pll_counter_latch

* reset to 1000, the state just after the fb rise
* The prescaler holds clk high in reset, so the masters are closed and the open slaves copy them.
xrst0 master0_q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overrides the forward pmos, the keeper then agrees
xrst1 master1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the store node, only the weak keeper pmos opposes
xrst2 master2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xrst1
xrst3 master3 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xrst1

* tap select
xlow2_n tap_low ratio1 q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xlow2_p tap_low ratio1_n q2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xlow1_n tap_low ratio1_n q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xlow1_p tap_low ratio1 q1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xtap3_n tap ratio2 q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xtap3_p tap ratio2_n q3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xtapl_n tap ratio2_n tap_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xtapl_p tap ratio2 tap_low vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xnext3_n tap_next ratio1 q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xnext3_p tap_next ratio1_n q3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xnext2_n tap_next ratio1_n q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate
xnext2_p tap_next ratio1 q2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static mux, drives one gate

* feedback = not (tap or tap_next and (ratio0 or not q0 and q1))
* The q0 q1 term only acts off the wanted cycle, where it returns the register from every state.
xfb_tap_p feedback_p tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pmos stack, doubled
xfb_odd_p stray_p ratio0 feedback_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three-high stack, tripled
xfb_q0_p feedback slave0 stray_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ in series with xfb_odd_p
xfb_q1_p feedback q1 stray_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ in series with xfb_odd_p
xfb_next_p feedback tap_next feedback_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ in series with xfb_tap_p
xfb_tap_n feedback tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down, minimum
xfb_odd_n feedback ratio0 feedback_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high stack, widened
xfb_q0_n feedback slave0 stray_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three-high stack, off the wanted cycle only
xfb_q1_n stray_n q1 feedback_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ in series with xfb_q0_n
xfb_next_n feedback_n tap_next vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ shared by both upper branches, widened

* fb output, high in reset and rising next on the Mth clk edge after release
xout_p fb slave0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the detector receiver and 20 fF of wire
xout_n fb slave0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the pmos width

* parity toggles on the falling edge of q0, which is fb
xparity_m parity_slave q0 slave0 parity_master parity_master_q vdd vss pll_counter_latch
xparity_s parity_master_q slave0 q0 parity_slave parity vdd vss pll_counter_latch
xparity_rst parity reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ q0 is high in reset, so this slave is closed, as xrst1

* gray0 toggles as parity rises, quarter as it falls
xgray0 quarter_store parity parity_slave gray0_store gray0 vdd vss pll_counter_latch
xquarter gray0 parity_slave parity quarter_store quarter_q vdd vss pll_counter_latch
xgray0_rst gray0 reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parity is low in reset, so this latch is closed

* gray1 toggles as quarter_store rises, gray2 as it falls
xgray1 gray2 quarter_store quarter_q gray1_store gray1 vdd vss pll_counter_latch
xgray2 gray1_store quarter_q quarter_store gray2_store gray2 vdd vss pll_counter_latch
xgray1_rst gray1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ quarter_store is low in reset, so this latch is closed

* wire loads
cw_clk clk vss 5f $ runs past eight latches
cw_clk_n clk_n vss 5f $ as cw_clk
cw_reset reset vss 4f $ runs to seven reset devices

.ends pll_counter
