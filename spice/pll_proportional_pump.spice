.subckt pll_proportional_pump up upb dn dnb itrack alpha1 alpha0 enable out vdd vss

* itrack reference
xdiode itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ eight 8/3 fingers, the unit of every leg below, all in the widest model bin
cwire_itrack itrack vss 20f

* sink, (1.5 + 0.5 alpha0 + alpha1) itrack
xsink_base sink_node itrack vss vss sky130_fd_pr__nfet_01v8 w=96 l=3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 1.5 itrack
xsink_alpha0 sink_alpha0 itrack vss vss sky130_fd_pr__nfet_01v8 w=32 l=3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 0.5 itrack
xsink_alpha1 sink_alpha1 itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 1 itrack
xsink_code0 sink_node alpha0 sink_alpha0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 mV drop at 50 uA
xsink_code1 sink_node alpha1 sink_alpha1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 mV drop at 100 uA

* feed, a quarter of the pump current
xfeed_base pbias itrack vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 0.375 itrack
xfeed_alpha0 feed_alpha0 itrack vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.125 itrack
xfeed_alpha1 feed_alpha1 itrack vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.25 itrack
xfeed_code0 pbias alpha0 feed_alpha0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 uA at most
xfeed_code1 pbias alpha1 feed_alpha1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA at most
cwire_pbias pbias vss 15f

* source, four times the feed
xsource_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=2 nf=4 ad=5.684 as=8.526 pd=40.36 ps=60.54 $ regular vt for half the lvt mismatch, 2 % narrow to make up for the lower vsd of source
xsource source_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 0.3 mA at most, vdsat 0.25 V

* steering
xup_out source_node upb pump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt to switch with out near 1 V at 1.71 V, narrow so up is no slower than dn
xup_dummy source_node up dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches up_out
xdown_out sink_node dn pump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt to switch with out near 1 V at 1.71 V
xdown_dummy sink_node dnb dummy vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches down_out
cwire_pump pump vss 10f

* dummy follower
* the second stage holds dummy on out to within the pair offset whatever the source and sink
* mismatch, so the switched nodes share no charge with out at turn-on
xfollower_tail follower_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ an eighth of the pump current
xfollower_plus follower_mirror dummy follower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion, common mode up to 1.1 V at 1.71 V
xfollower_minus follower_out out follower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches follower_plus
xfollower_diode follower_mirror follower_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two fingers of dummy_sink
xfollower_load follower_out follower_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches follower_diode
xdummy_source dummy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ an eighth of the pump current
xdummy_sink dummy follower_out vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ density of follower_diode
xcompensation follower_out compensation_bottom sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF miller capacitor
ccompensation_bottom compensation_bottom vss 9f
xzero compensation_bottom dummy vss sky130_fd_pr__res_high_po_0p35 l=4 $ 4 to 5 kohm puts the zero near the output pole
xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, bottom plate on vss

* enable gate
xenable_inv_n enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xenable_inv_p enable_n enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
xenable_pass_n pump enable out vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ static, wide for a small drop
xenable_pass_p pump enable_n out vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ static, wide for a small drop

.ends pll_proportional_pump
