.subckt pll_transconductor vctrl iref fast_settle enable iosc itrack vdd vss

* fixed current, filtered mirror
* The filter corner is about 12 kHz rather than 50 kHz because the thermal noise of rf, seen through
* the output gm, sets the relative noise at 1 MHz. fast_settle bypasses rf during the bias wait.
Xmpref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ diode for the 25 uA sink, ratio 16.7 sets 0.41 mA
Xrf iref fixed_gate vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm, noise falls as 1/r at 1 MHz for a fixed cap
Xmnfast iref fast_settle fixed_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, injects under 1 fC at release
Xmpcap vdd fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 5.8 pF to vdd, inverted at 1 V of vsg, small enough to slew in 0.3 us
Xmpfo osc_sum fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ gm over id near 3.5 for low noise, still saturated at ss_hot
Xmpft track_sum fixed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ one eighth of mpfo

* degenerated transconductor
Xmngm gm_gate vctrl gm_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt and wide, already conducts 20 uA at vctrl 0.5 V
Xrdeg gm_source vss vss sky130_fd_pr__res_high_po w=2.85 l=21.5 $ 2.6 kohm, half of 0.5 mS after the 2x mirror
Xmpgm gm_gate gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ diode at up to 0.27 mA
Xmpgo osc_sum gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ twice mpgm into the oscillator
Xmpgt track_sum gm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one eighth of mpgo

* output steering
* In standby both sums are steered into vss instead of being cut, so the filtered gate and the gm
* branch keep their bias. The dump devices are sized so that their vsg holds each sum node within
* about 40 mV of its running value, which keeps the cgd kick on fixed_gate small.
Xmpso iosc enable_b osc_sum vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ wide, 60 mV drop at 0.8 mA
Xmpdo vss enable osc_sum vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ vsg matches the running sum voltage
Xmpst itrack enable_b track_sum vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ one eighth of mpso
Xmpdt vss enable track_sum vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one eighth of mpdo
Xmpinv enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.3 pF of switch gate
Xmninv enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.3 pF of switch gate

* wire loads
Cfixed_gate fixed_gate vss 30f
Cosc_sum osc_sum vss 20f

.ends pll_transconductor
