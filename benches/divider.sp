pll_prescaler and pll_counter at every ratio, from the buffer at 800 MHz and from an inverter pair at 1.1 GHz
.include ../spice/pll_buffer.spice
.include ../spice/pll_prescaler.spice
.include ../spice/pll_counter.spice
.include ../spice/pll_detector.spice
.option method=trap

* supplies, the ratio 4 divider at 800 MHz on its own source for power
vsupply vdd 0 {vdd}
vmeasure vddmeasure 0 {vdd}

* oscillator drains at 800 MHz, 60 ps edges behind 300 ohm, into the real buffer
vdrainp sourcep 0 pulse({vdd-0.5} {vdd} 0 60p 60p 565p 1.25n)
vdrainn sourcen 0 pulse({vdd} {vdd-0.5} 0 60p 60p 565p 1.25n)
rdrainp sourcep inp 300
rdrainn sourcen inn 300

* 50 uA sink standing in for the bias block
ibias vdd biasgate 50u
xbiasdiode biasgate biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiassink iref biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_iref iref 0 20f
xbuffer inp inn vdd iref clk vdd 0 pll_buffer
cline clk 0 20f

* 1.1 GHz, 100 ps edges behind 50 ohm, then an inverter pair with the buffer's output stage
vfast sourcefast 0 pulse(0 {vdd} 0 100p 100p 354.5p 909.1p)
rfast sourcefast fastin 50
xfast1p fastmid fastin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast1n fastmid fastin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast2p clkfast fastmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfast2n clkfast fastmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
clinefast clkfast 0 20f

* resets released in the low phase of each clock, 100 ps edges behind 1 kohm
vreset resetsource 0 pwl(0 {vdd} 10.8n {vdd} 10.9n 0)
rreset resetsource reset 1k
vresetfast resetsourcefast 0 pwl(0 {vdd} 7.9n {vdd} 8.0n 0)
rresetfast resetsourcefast resetfast 1k

* instance k divides at ratio k, instance k + 5 at ratio k from the fast clock
xprescaler0 clk reset div0 vdd 0 pll_prescaler
xcounter0 div0 0 0 0 reset fb0 gray2_0 gray1_0 gray0_0 vdd 0 pll_counter
xprescaler1 clk reset div1 vdd 0 pll_prescaler
xcounter1 div1 0 0 vdd reset fb1 gray2_1 gray1_1 gray0_1 vdd 0 pll_counter
xprescaler2 clk reset div2 vdd 0 pll_prescaler
xcounter2 div2 0 vdd 0 reset fb2 gray2_2 gray1_2 gray0_2 vdd 0 pll_counter
xprescaler3 clk reset div3 vdd 0 pll_prescaler
xcounter3 div3 0 vdd vdd reset fb3 gray2_3 gray1_3 gray0_3 vdd 0 pll_counter
xprescaler4 clk reset div4 vddmeasure 0 pll_prescaler
xcounter4 div4 vdd 0 0 reset fb4 gray2_4 gray1_4 gray0_4 vddmeasure 0 pll_counter
xprescaler5 clkfast resetfast div5 vdd 0 pll_prescaler
xcounter5 div5 0 0 0 resetfast fb5 gray2_5 gray1_5 gray0_5 vdd 0 pll_counter
xprescaler6 clkfast resetfast div6 vdd 0 pll_prescaler
xcounter6 div6 0 0 vdd resetfast fb6 gray2_6 gray1_6 gray0_6 vdd 0 pll_counter
xprescaler7 clkfast resetfast div7 vdd 0 pll_prescaler
xcounter7 div7 0 vdd 0 resetfast fb7 gray2_7 gray1_7 gray0_7 vdd 0 pll_counter
xprescaler8 clkfast resetfast div8 vdd 0 pll_prescaler
xcounter8 div8 0 vdd vdd resetfast fb8 gray2_8 gray1_8 gray0_8 vdd 0 pll_counter
xprescaler9 clkfast resetfast div9 vdd 0 pll_prescaler
xcounter9 div9 vdd 0 0 resetfast fb9 gray2_9 gray1_9 gray0_9 vdd 0 pll_counter

* prescaler to counter wire as in pll_core
cdiv0 div0 0 10f
cdiv1 div1 0 10f
cdiv2 div2 0 10f
cdiv3 div3 0 10f
cdiv4 div4 0 10f
cdiv5 div5 0 10f
cdiv6 div6 0 10f
cdiv7 div7 0 10f
cdiv8 div8 0 10f
cdiv9 div9 0 10f

* fb drives the fb receiver of a detector held off by enable low, and 20 fF of wire
xdetector0 0 fb0 0 up0 upb0 dn0 dnb0 vdd 0 pll_detector
cfb0 fb0 0 20f
xdetector1 0 fb1 0 up1 upb1 dn1 dnb1 vdd 0 pll_detector
cfb1 fb1 0 20f
xdetector2 0 fb2 0 up2 upb2 dn2 dnb2 vdd 0 pll_detector
cfb2 fb2 0 20f
xdetector3 0 fb3 0 up3 upb3 dn3 dnb3 vdd 0 pll_detector
cfb3 fb3 0 20f
xdetector4 0 fb4 0 up4 upb4 dn4 dnb4 vdd 0 pll_detector
cfb4 fb4 0 20f
xdetector5 0 fb5 0 up5 upb5 dn5 dnb5 vdd 0 pll_detector
cfb5 fb5 0 20f
xdetector6 0 fb6 0 up6 upb6 dn6 dnb6 vdd 0 pll_detector
cfb6 fb6 0 20f
xdetector7 0 fb7 0 up7 upb7 dn7 dnb7 vdd 0 pll_detector
cfb7 fb7 0 20f
xdetector8 0 fb8 0 up8 upb8 dn8 dnb8 vdd 0 pll_detector
cfb8 fb8 0 20f
xdetector9 0 fb9 0 up9 upb9 dn9 dnb9 vdd 0 pll_detector
cfb9 fb9 0 20f

* each gray bit drives a synchroniser flip-flop (5 fF) and 20 fF of wire
cgray2_0 gray2_0 0 25f
cgray1_0 gray1_0 0 25f
cgray0_0 gray0_0 0 25f
cgray2_1 gray2_1 0 25f
cgray1_1 gray1_1 0 25f
cgray0_1 gray0_1 0 25f
cgray2_2 gray2_2 0 25f
cgray1_2 gray1_2 0 25f
cgray0_2 gray0_2 0 25f
cgray2_3 gray2_3 0 25f
cgray1_3 gray1_3 0 25f
cgray0_3 gray0_3 0 25f
cgray2_4 gray2_4 0 25f
cgray1_4 gray1_4 0 25f
cgray0_4 gray0_4 0 25f
cgray2_5 gray2_5 0 25f
cgray1_5 gray1_5 0 25f
cgray0_5 gray0_5 0 25f
cgray2_6 gray2_6 0 25f
cgray1_6 gray1_6 0 25f
cgray0_6 gray0_6 0 25f
cgray2_7 gray2_7 0 25f
cgray1_7 gray1_7 0 25f
cgray0_7 gray0_7 0 25f
cgray2_8 gray2_8 0 25f
cgray1_8 gray1_8 0 25f
cgray0_8 gray0_8 0 25f
cgray2_9 gray2_9 0 25f
cgray1_9 gray1_9 0 25f
cgray0_9 gray0_9 0 25f

.control
set num_threads=1
tran 18p 205n

meas tran supply avg v(vdd) from=0 to=10n
let half = supply / 2
let samples = length(time)
let last = samples - 1
let before = samples - 2
let times = time[1,$&last]

* power of one divider at 800 MHz and ratio 4
meas tran divider_current avg i(vmeasure) from=50n to=200n
let divider_power_uw = -1e6 * divider_current * supply
echo "divider_power_uw = $&divider_power_uw"

foreach k 0 1 2 3 4 5 6 7 8 9
  if $k lt 5
    let period = 1.25e-9
    let release = 10.85e-9
    set input = clk
  else
    let period = 909.1e-12
    let release = 7.95e-9
    set input = clkfast
  end

  * division over four fb periods, and the fb high time in counter cycles
  meas tran rise_start when v(fb$k)=$&half rise=2
  meas tran rise_end when v(fb$k)=$&half rise=6
  meas tran fall_start when v(fb$k)=$&half fall=2
  let ratio = (rise_end - rise_start) / (4 * period)
  let high = (fall_start - rise_start) / (2 * period)

  * prescaler input edges from reset release to the first fb rise
  meas tran first_fb when v(fb$k)=$&half rise=1
  let input_high = v($input) gt half
  let input_rises = (input_high[1,$&last] - input_high[0,$&before]) gt 0.5
  let window = (times gt release) * (times lt first_fb)
  let product = input_rises * window
  let cycles = mean(product) * length(product)

  * gray count just before each fb rise, 000 before the first fall
  let errors = 0
  foreach step 0 1 2 3 4 5 6 7 8
    let edge = $step + 1
    meas tran sample_edge when v(fb$k)=$&half rise=$&edge
    let sample = sample_edge - 100e-12
    meas tran bit2 find v(gray2_$k) at=$&sample
    meas tran bit1 find v(gray1_$k) at=$&sample
    meas tran bit0 find v(gray0_$k) at=$&sample
    let binary2 = bit2 gt half
    let binary1 = abs((bit1 gt half) - binary2)
    let binary0 = abs((bit0 gt half) - binary1)
    let count = 4 * binary2 + 2 * binary1 + binary0
    let wanted = $step - 8 * floor($step / 8)
    let errors = errors + (abs(count - wanted) gt 0.5)
  end

  * eight falls of fb must move the gray bits exactly eight times
  let window = (times gt release) * (times lt sample)
  let moves = 0
  foreach node gray0_ gray1_ gray2_
    let level = v($node$k) gt half
    let change = abs(level[1,$&last] - level[0,$&before]) * window
    let moves = moves + mean(change) * length(change)
  end
  let errors = errors + abs(moves - 8)

  if $k lt 5
    echo "divide_ratio$k = $&ratio"
    echo "fb_high_cycles$k = $&high"
    echo "release_to_fb_cycles$k = $&cycles"
    echo "gray_errors$k = $&errors"
  else
    let index = $k - 5
    echo "fast_divide_ratio$&index = $&ratio"
    echo "fast_fb_high_cycles$&index = $&high"
    echo "fast_release_to_fb_cycles$&index = $&cycles"
    echo "fast_gray_errors$&index = $&errors"
  end
end
.endc
.end
