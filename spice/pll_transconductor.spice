.subckt pll_transconductor vctrl iref fast_settle enable iosc itrack vdd vss

* fixed current, filtered mirror
* The filter corner is about 12 kHz rather than 50 kHz because the thermal noise of rf, seen through
* the output gm, sets the relative noise at 1 MHz. fast_settle bypasses rf during the bias wait. Both
* halves of the bypass are needed, because the nmos has too little gate drive at ff and 125 C.
Xmpref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=3 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 $ diode for the 50 uA sink, same length as mpfo, ratio 8.3 sets 0.41 mA at tt
Xrf iref fixed_gate vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm, noise falls as 1/r at 1 MHz for a fixed cap
Xmnfast iref fast_settle fixed_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, injects under 1 fC at release
Xmpfast iref fast_settle_b fixed_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, conducts where the nmos half has too little vgs
Xmpcap vdd fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 4.3 pF to vdd, about 6 pF with the mirror gates for a 12 kHz corner
Xmpfo osc_sum fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ l=3 holds gm over id near 3, still saturated at 1.03 V at ss_hot
Xmpft track_sum fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ one eighth of mpfo
Xmpfinv fast_settle_b fast_settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pmos bypass
Xmnfinv fast_settle_b fast_settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter for the pmos bypass

* degenerated transconductor
* The mirror is 1:1 and the resistor is halved instead of doubling the output, which halves the
* share of the diode noise in iosc.
Xmngm gm_gate vctrl gm_source vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ lvt and wide, conducts at vctrl 0.5 V and stays saturated at 1.2 V at ss_hot
Xrdeg gm_source vss vss sky130_fd_pr__res_high_po w=2.85 l=7.0 $ 940 ohm, about 0.7 mS through the unity mirror
Xmpgm gm_gate gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ unity mirror so that its noise is not doubled, l=1.5 for low gm over id
Xmpgo osc_sum gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ equal to mpgm
Xmpgt track_sum gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one eighth of mpgo

* output steering
* In standby both sums are steered into vss instead of being cut, so the filtered gate and the gm
* branch keep their bias. The dump devices are sized so that their vsg holds each sum node within
* about 20 mV of its running value, which keeps the cgd kick on fixed_gate small.
Xmpso iosc enable_b osc_sum vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ wide, about 45 mV of drop at the window top
Xmpdo vss enable osc_sum vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ vsg close to the running sum voltage
Xmpst itrack enable_b track_sum vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24 $ one eighth of mpso
Xmpdt vss enable track_sum vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 nf=2 ad=1.276 as=2.552 pd=9.38 ps=18.76 $ vsg close to the running track sum, which sits lower than the oscillator input
Xmpinv enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.7 pF of switch gate
Xmninv enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.7 pF of switch gate

* wire loads
Cfixed_gate fixed_gate vss 30f
Cosc_sum osc_sum vss 20f

.ends pll_transconductor
