.subckt pll_buffer inp inn enable iref out vdd vss

* bias
xreference pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ iref diode, lvt holds pbias near 1.05 V for the bias sink
xcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xreference, 50 uA into the tail diode
xtaildiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching with the tail
xtail tail nbias tail_source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units, 200 uA

* standby
* pbias floats up in standby. A pull-up there would still leave xcopy leaking about 1 uA at
* 125 C, and with the tail switched off that leak only reaches xtaildiode.
xpass pbias enable iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the iref path, keeps the bias sink above 0.65 V
xtailswitch tail_source enable vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74 $ opens the tail, drops under 10 mV at 200 uA

* input pair
xinputp loadp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully switched by a 0.5 V swing, about 3 fF on each oscillator drain
xinputn loadn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinputp
xloadp loadp loadp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74 $ wide for a low vsg, keeps the pair drains above the tail
xloadn loadn loadn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xloadp

* push and pull on the switching node
* The pull path has one mirror more than the push path, so its side is made about twice as
* strong to give equal edges. Duty cycle moves about 1 % for a 10 % change in xpull.
xpush swing loadp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4
+ ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 1.5 times the inp side current
xcopyn mirror loadn vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4
+ ad=2.61 as=3.915 pd=19.16 ps=28.74 $ matches xpush on the inn side
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16 $ twice the length and width of a minimum device, half its mismatch
xpull swing mirror vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.3 nf=2
+ ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ centres the duty cycle at 50 %
cwire_swing swing vss 2f $ route from the mirrors to the gate, estimate

* gate and driver
xgatep1 gated swing vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small to keep the switching node light
xgatep2 gated enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds gated high in standby
xgaten1 gated swing stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xgaten2, so twice the width of one pull-down
xgaten2 stack enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the stack in standby
xdrivep out gated vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 65 fF of line and prescaler, 10 to 90 % in about 100 ps
xdriven out gated vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16 $ rise and fall within 10 ps of each other

.ends pll_buffer
