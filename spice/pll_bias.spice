.subckt pll_bias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss

* constant-gm core
Xmn1 ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long for matching and low lambda
Xmn2 ptat_p ptat_n ptat_source vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units of mn1, moderate inversion
Xrs ptat_source vss vss sky130_fd_pr__res_high_po w=1 l=40 $ 13 kohm sets about 10 uA a branch
Xmp3 ptat_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt, a regular pfet needs over 1.1 V of vsg here
Xmp4 ptat_p ptat_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches mp3

* start-up
Xmps1 startup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up near 1 uA, l=20 has a bad ss bin
Xmns2 startup ptat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns mps1 once the core conducts
Xmns3 ptat_p startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the pmos gates low from the zero state

* complementary share
* mpa is held at a fixed current by mnsa, and mpb forces its vsg across r2. The lvt pmos threshold
* falls with temperature and rises at the slow corner, so this share also offsets a high r2 at ss.
Xmnsa ctat_drain ptat_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of mn1 current
Xmpa ctat_drain ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near threshold so vsg tracks vth
Xmpb ctat_n ctat_drain ctat_gate vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, has only 0.2 V of vsd at ss cold
Xr2 vdd ctat_gate vss sky130_fd_pr__res_high_po w=1 l=168 $ 55 kohm, about 10 uA
Xmnc ctat_n ctat_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps mpb out of deep triode

* output cascode bias
Xmpk cascode_bias ptat_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the core current
Xmnk cascode_bias cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode puts the sinks at 0.25 V

* threshold share
* mnta is the oscillator pair's own device at the pair's length, in weak inversion, and mntb forces
* its vgs across rt. The pair's turn-on voltage sets the capacitor swing, so this share follows the
* swing over process, skew and temperature. The complementary share follows a pmos threshold and
* moves the wrong way at fs and sf, where the two thresholds part.
Xmnta threshold_drive threshold_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide and fed about 1 uA, so weak inversion
Xmptf threshold_drive ptat_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of mp4
Xmntb threshold_p threshold_drive threshold_gate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, low vgs leaves mptf its vsd at ss cold
Xrt threshold_gate vss vss sky130_fd_pr__res_high_po w=1 l=124.5 $ 41 kohm, about 9 uA at tt
Xmptd threshold_p threshold_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching
Xmpto threshold_n threshold_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mptd
Xmntd threshold_n threshold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=2 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ one finger of mnoc

* sinks
* iref_osc is the threshold share less a ptat share, which steepens its fall with temperature and
* from ss to ff. It holds the oscillator frequency over the window rather than its input current.
Xmnko iref_osc cascode_bias osc_low vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ short cascode, wide for 70 uA at ss cold
Xmnoc osc_low threshold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=46.4 l=2 nf=8 ad=6.728 as=8.41 pd=48.72 ps=60.9 $ eight fingers of mntd
Xmpop osc_low ptat_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.4 l=2 nf=3 ad=2.204 as=2.204 pd=16.36 ps=16.36 $ ptat share taken back out of the sink
Xmnkp iref_pump cascode_bias pump_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
Xmnpp pump_low ptat_n vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=2 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ ptat share
Xmnpc pump_low ctat_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=2 nf=2 ad=0.6815 as=1.363 pd=5.28 ps=10.56 $ ctat share, 10 uA in all
Xmnkb iref_buf cascode_bias buf_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode
Xmnbp buf_low ptat_n vss vss sky130_fd_pr__nfet_01v8 w=12.1 l=2 nf=2 ad=1.7545 as=3.509 pd=12.68 ps=25.36 $ ptat share
Xmnbc buf_low ctat_n vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=2 nf=4 ad=3.045 as=4.5675 pd=22.16 ps=33.24 $ ctat share, 50 uA in all

* gate lines along the sink row
Cptat_n ptat_n vss 10f
Cctat_n ctat_n vss 10f
Ccascode_bias cascode_bias vss 10f

* preset ladder
* The taps divide vdd, so the window follows the supply as the integral pump's top compliance does.
* The top tap is 1.2 V at 1.71 V and the bottom one 0.5 V at 1.89 V. Under 2 kohm at the middle tap
* with high resistors, about 0.55 mW.
Xrl1 vss vpreset_low vss sky130_fd_pr__res_high_po w=2.85 l=12.36 $ 1.56 kohm, 0.263 vdd
Xrl2 vpreset_low vpreset_mid vss sky130_fd_pr__res_high_po w=2.85 l=10.08 $ 1.30 kohm, 0.482 vdd
Xrl3 vpreset_mid vpreset_high vss sky130_fd_pr__res_high_po w=2.85 l=10.08 $ 1.30 kohm, 0.702 vdd
Xrl4 vpreset_high vdd vss sky130_fd_pr__res_high_po w=2.85 l=14.15 $ 1.76 kohm to vdd

.ends pll_bias
