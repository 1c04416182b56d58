.subckt pll_detector ref fb enable up upb dn dnb vdd vss

* ref receiver
xref_sense_n ref_sense ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 against the lvt pfet keeps the trip point offset steady over corners
xref_sense_p ref_sense ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, trips about 120 mV under mid-supply to cancel the lag of slow edges
xref_clock_n ref_clock ref_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the sense node fast
xref_clock_p ref_clock ref_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the sense node fast

* fb receiver
xfb_sense_n fb_sense fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ identical to the ref receiver
xfb_sense_p fb_sense fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to the ref receiver
xfb_clock_n fb_clock fb_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to the ref receiver
xfb_clock_p fb_clock fb_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ identical to the ref receiver

* up flip-flop
xup_arm_reset up_arm_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, arming has half a cycle
xup_arm_clock up_arm ref_clock up_arm_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next to the arm node, so releasing reset shares no charge into it
xup_arm_clear up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drops the arm node at reset, part of the overlap
xup_hold up_n up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lifts the flip-flop node at reset against the buffer load
xup_eval_clock up_n ref_clock up_eval_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clock on top, so a floating flip-flop node shares no charge with the stack
xup_eval_arm up_eval_mid up_arm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the clock device, for a fast falling edge

* dn flip-flop
xdn_arm_reset dn_arm_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, arming has half a cycle
xdn_arm_clock dn_arm fb_clock dn_arm_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next to the arm node, so releasing reset shares no charge into it
xdn_arm_clear dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drops the arm node at reset, part of the overlap
xdn_hold dn_n dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lifts the flip-flop node at reset against the buffer load
xdn_eval_clock dn_n fb_clock dn_eval_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clock on top, so a floating flip-flop node shares no charge with the stack
xdn_eval_arm dn_eval_mid dn_arm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the clock device, for a fast falling edge

* reset gate, held high by enable low
xgate_up_n reset up_n gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ either flip-flop clearing ends reset
xgate_dn_n reset dn_n gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ either flip-flop clearing ends reset
xgate_enable_n gate_mid enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with both inputs
xgate_up_p gate_stack up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair raises reset, sized for the overlap
xgate_dn_p reset dn_n gate_stack vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair raises reset, sized for the overlap
xgate_enable_p reset enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enable low holds reset
cw_reset reset vss 2f $ estimated wire, reset runs to both flip-flops

* up and upb
xup_buffer_n up_buffer up_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ strong, so the node settles inside one short pulse
xup_buffer_p up_buffer up_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ strong, so the node settles inside one short pulse
xup_pass_n up_pass vdd up_buffer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ always-on gate in place of an inverter, times the complement with the true output
xup_pass_p up_pass vss up_buffer vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ always-on gate in place of an inverter, times the complement with the true output
xupb_out_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ p to n of 2.5 gives equal edges into the pump load
xupb_out_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ p to n of 2.5 gives equal edges into the pump load
xup_drive_n up_drive up_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow pull-down, paired with the wide pull-up
xup_drive_p up_drive up_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up matches the pass gate on both edges
xup_out_n up up_drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ p to n of 2.5 gives equal edges into the pump load
xup_out_p up up_drive vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ p to n of 2.5 gives equal edges into the pump load

* dn and dnb
xdn_buffer_n dn_buffer dn_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ strong, so the node settles inside one short pulse
xdn_buffer_p dn_buffer dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ strong, so the node settles inside one short pulse
xdn_pass_n dn_pass vdd dn_buffer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ always-on gate in place of an inverter, times the complement with the true output
xdn_pass_p dn_pass vss dn_buffer vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ always-on gate in place of an inverter, times the complement with the true output
xdnb_out_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ p to n of 2.5 gives equal edges into the pump load
xdnb_out_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ p to n of 2.5 gives equal edges into the pump load
xdn_drive_n dn_drive dn_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow pull-down, paired with the wide pull-up
xdn_drive_p dn_drive dn_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up matches the pass gate on both edges
xdn_out_n dn dn_drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ p to n of 2.5 gives equal edges into the pump load
xdn_out_p dn dn_drive vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ p to n of 2.5 gives equal edges into the pump load

.ends pll_detector
