.subckt pll_prescaler clk reset out vdd vss

* input stage, transparent while clk is low
xreset_cut a0 reset vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.365 as=0.731 pd=3.1 ps=6.2 $ opens the input stage in reset, twice xp1 so the stack slows little
xp1 a1 qb a0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series pmos pair, twice the nmos width
xp2 n1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ matches xp1 in the stack
xn1 n1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ single pull-down, half the stack width
xreset_n1 n1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds n1 low in reset, so n2 never evaluates

* precharge stage
xp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ precharge within half of a 1.1 GHz period at ss
xn2 n2 n1 b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack, sized for the ss edge
xn3 b2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xn2 in the stack

* output stage, transparent while clk is high
xp4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives qb, the feedback and the buffer
xn4 qb n2 c3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, same width as xn2
xn5 c3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xn4 in the stack
xreset_qb qb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds out high in reset, xp4 is off then

* output buffer, high in reset
* After reset falls out drops on the first rising clk edge and rises on the second, so the counter
* sees its first clock one oscillator period later than a plain toggle would give it.
xout_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the counter clock tree, about 20 fF
xout_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the pmos width for equal edges

.ends pll_prescaler
