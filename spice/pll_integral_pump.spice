.subckt pll_integral_pump up upb dn dnb iref icode2 icode1 icode0 enable hold_n preset1 preset0 vpreset_low vpreset_mid vpreset_high vctrl vdd vss

* reference
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA drawn by the bias block, about 0.75 V of vsg
xreference_copy nref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches reference
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=35 l=5 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ five 7/5 fingers of 2 uA, the unit of every dac leg, all in the widest model bin
cwire_nref nref vss 15f

* dac, 2 (icode + 1) uA
xdac_base pbias nref vss vss sky130_fd_pr__nfet_01v8 w=7 l=5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 uA
xdac_bit0 dac0 nref vss vss sky130_fd_pr__nfet_01v8 w=7 l=5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2 uA
xdac_bit1 dac1 nref vss vss sky130_fd_pr__nfet_01v8 w=14 l=5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 4 uA
xdac_bit2 dac2 nref vss vss sky130_fd_pr__nfet_01v8 w=28 l=5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 8 uA
xdac_code0 pbias icode0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
xdac_code1 pbias icode1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
xdac_code2 pbias icode2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* source and sink
xmirror_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ regular vt, half the lvt mismatch, 0.5 uA/um at 16 uA
xsource source_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32.3 l=4 nf=4 ad=4.6835 as=7.0252 pd=33.46 ps=50.19 $ 1 % over mirror_diode to centre source on sink across the window, vdsat 0.15 V
xsink_feed sink_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches mirror_diode
xsink_diode sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ long, w/l 2: a 32/4 sink gained 6.6 % of its current across the window at 2 uA, ff_cold
xsink sink_node sink_bias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches sink_diode
cwire_pbias pbias vss 15f

* steering
* each switch gate has its own inverter, so its edge does not depend on the detector's load
* and the complement timing of up and upb survives to the gates
xgate_up_out_n gate_up_out up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
xgate_up_out_p gate_up_out up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos, evens the up and dn pulse widths
xgate_up_dummy_n gate_up_dummy upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches gate_up_out_n
xgate_up_dummy_p gate_up_dummy upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches gate_up_out_p
xgate_down_out_n gate_down_out dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches gate_up_out_n
xgate_down_out_p gate_down_out dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches gate_up_out_p
xgate_down_dummy_n gate_down_dummy dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches gate_up_out_n
xgate_down_dummy_p gate_down_dummy dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches gate_up_out_p
xup_out source_node gate_up_out pump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low on-resistance, so switch mismatch moves the switched node little
xup_dummy source_node gate_up_dummy dummy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches up_out
xdown_out sink_node gate_down_out pump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for gate drive with its source near 1.2 V, low on-resistance as up_out
xdown_dummy sink_node gate_down_dummy dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches down_out
cwire_pump pump vss 10f

* dummy follower
* the second stage holds dummy on vctrl to within the pair offset across the window, because every
* millivolt between them leaves about 15 aC a pulse through the switched nodes
xfollower_tail follower_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half the pump current
xfollower_plus follower_mirror dummy follower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion for 1.2 V at 1.71 V
xfollower_minus follower_out vctrl follower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches follower_plus, on ci so dummy holds vctrl while the gate is open
xfollower_diode follower_mirror follower_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vgs leaves the pair drain room at 0.5 V
xfollower_load follower_out follower_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches follower_diode
xdummy_source dummy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one pump current, so the sink below can hold a lone up or dn pulse
xdummy_sink dummy follower_out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four follower_diode fingers, carries one pump current when balanced
xcompensation follower_out compensation_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF miller capacitor
ccompensation_bottom compensation_bottom vss 5f
xzero compensation_bottom dummy vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 9 kohm in series with the miller capacitor
xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, bottom plate on vss

* gate to ci, closed with hold_n and enable both high
xgate_nand_n1 gate_n hold_n gate_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xgate_nand_n2 gate_stack enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xgate_nand_p1 gate_n hold_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xgate_nand_p2 gate_n enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xgate_hold_n pump hold_n gate_series vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the lower part of the window
xgate_enable_n gate_series enable vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ in series with gate_hold_n
xgate_p pump gate_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt for the top of the window, under 5 kohm down to -40 C at ss

* pump parked on dummy while the gate is open
* left floating, pump sank to vss in hold, shared about 10 mV with ci as the gate closed, and the
* follower then took several reference cycles to slew dummy back to vctrl
xgate_inv_n gate gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xgate_inv_p gate gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpark_n pump gate_n dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only settles the pump node's 0.1 pF in a few ns
xpark_p pump gate dummy vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ for the top of the window

* preset, 1 low, 2 mid, 3 high
xpreset_inv1_n preset1_n preset1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpreset_inv1_p preset1_n preset1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpreset_inv0_n preset0_n preset0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpreset_inv0_p preset0_n preset0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpreset_low_a vctrl preset0 preset_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 V level
xpreset_low_b preset_low preset1_n vpreset_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with preset_low_a
xpreset_upper vctrl preset1_n preset_upper vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ shared by mid and high
xpreset_mid preset_upper preset0 vpreset_mid vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 0.85 V level, the weakest path
xpreset_high preset_upper preset0_n vpreset_high vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 1.2 V level

* integrating capacitor
* bottom plates go on vss, so their capacitance to substrate loads no signal net and
* substrate noise does not reach vctrl through it
xci1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci6 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci7 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
xci8 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF
cwire_vctrl vctrl vss 40f

.ends pll_integral_pump
