.subckt pll_buffer inp inn enable iref out vdd vss

* bias and enable
xreference pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ diode that the bias pulls its sink current through
xpass pbias enable iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, opens the sink path in standby
xpark pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias to vdd in standby
xcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1:1 copy of iref
xsinkdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the tail mirror
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ tail at 2 times iref

* input pair with diode loads
xinputp loadp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully switched by 0.5 V, gate load well under 15 fF
xinputn loadn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches inputp
xloadp loadp loadp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 $ low vsg keeps the pair drains above the tail
xloadn loadn loadn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches loadp

* push and pull into the switching node
xpush swing loadp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copies the inp side current
xcopyn mirror loadn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copies the inn side current
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short diode, small delay in the pull path
xpull swing mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches mirror

* gate and driver
xgatep1 gated swing vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xgatep2 gated enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds gated high in standby
xgaten1 gated swing stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair sized for equal edges
xgaten2 stack enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the stack in standby
xdrivep out gated vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives 60 fF of line and prescaler
xdriven out gated vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 60 fF of line and prescaler

* wiring
cwire_swing swing vss 2f $ switching node, estimate
.ends pll_buffer
