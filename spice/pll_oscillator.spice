.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss

* input mirror
XMN0 iin iin vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 12 unit fingers of 10/2, 2 um long for a quarter of the flicker of 1 um
XMN1 sp iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ sink three times the diode, same length as the diode so the ratio holds over the window
XMN2 sn iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ sink three times the diode, same length as the diode so the ratio holds over the window
XMN3 pbias iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ load bias branch at 3 iin, for a third of the relative noise that reaches both loads

* active loads
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ same 4 um fingers and length as the loads
XMP1 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ twice the diode at 3 iin so the swing ratio is 2, minimum length
XMP2 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ twice the diode at 3 iin so the swing ratio is 2, minimum length

* cross-coupled pair
XMA outp outn sp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ low ron when on, sets the swing with its turn-on vgs
XMB outn outp sn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ low ron when on, sets the swing with its turn-on vgs

* fixed capacitor, split so that each source node carries one bottom plate.
* the MIM model has no bottom-plate capacitance, which the extracted layout gives
XCF1 sp sn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ band 3, 705 MHz at 0.93 mA at ss, 1.71 V, -40 C
XCF2 sn sp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ band 3, 705 MHz at 0.93 mA at ss, 1.71 V, -40 C

* band bit 0, two arms in series through the switch
XC0A sp b0a sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9 $ band 2 about 1.5 times slower than band 3
XC0B sn b0b sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9 $ band 2 about 1.5 times slower than band 3
XS0 b0a band0 b0b vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ ron c under 2 % of the band 0 period

* band bit 1
XC1A0 sp b1a sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 $ band 1 step, two units an arm
XC1A1 sp b1a sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 $ band 1 step, two units an arm
XC1B0 sn b1b sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 $ band 1 step, two units an arm
XC1B1 sn b1b sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 $ band 1 step, two units an arm
XS1 b1a band1 b1b vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ twice bit 0 for the same ron c

* The arm nodes float when a switch is off and get pumped above vdd through the
* switch junctions, which adds capacitance at the bottom of the range. These
* resistors hold them at vdd.
XR0A b0a vdd vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, well above the arm reactance
XR0B b0b vdd vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, well above the arm reactance
XR1A b1a vdd vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, well above the arm reactance
XR1B b1b vdd vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, well above the arm reactance

* standby
XI1 enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XI2 enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMEN1 iin enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the sinks off
XMEP1 pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the loads off
XMEP2 outp enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outp high so the restart always starts the same way
XMEN2 outn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outn low so the restart always starts the same way
.ends
