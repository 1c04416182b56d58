pll_prescaler and pll_counter at every ratio at 1.1 GHz, and from stray states of the earlier counter
.include ../spice/pll_prescaler.spice
.include ../spice/pll_counter.spice
.option method=trap klu bypass=1

* supplies, the ratio 4 divider on its own source for power
vsupply vdd 0 {vdd}
vmeasure vddmeasure 0 {vdd}

* 1.1 GHz, 100 ps edges behind 50 ohm, then an inverter pair like the buffer's output stage
* The stray instances are clocked for 30 counter clocks after release and then rest, which
* shortens the run.
vclock sourceclock 0 pulse(0 {vdd} 0 100p 100p 354.5p 909.1p)
vstrayclock sourcestray 0 pulse(0 {vdd} 0 100p 100p 354.5p 909.1p 72)
rclock0 sourceclock clockin0 50
xdrive0_1p clockmid0 clockin0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive0_1n clockmid0 clockin0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive0_2p clock0 clockmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrive0_2n clock0 clockmid0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cline0 clock0 0 20f
rclock1 sourcestray clockin1 50
xdrive1_1p clockmid1 clockin1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_1n clockmid1 clockin1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_2p clock1 clockmid1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrive1_2n clock1 clockmid1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cline1 clock1 0 20f

* resets released in the low phase of the clock, 100 ps edges behind 1 kohm
vreset resetsource 0 pwl(0 {vdd} 7.9n {vdd} 8.0n 0)
rreset resetsource reset 1k
rstrayreset resetsource strayreset 1k

* instance k divides at ratio k from reset
xprescaler0 clock0 reset div0 vdd 0 pll_prescaler
xcounter0 div0 0 0 0 reset fb0 gray2_0 gray1_0 gray0_0 vdd 0 pll_counter
xprescaler1 clock0 reset div1 vdd 0 pll_prescaler
xcounter1 div1 0 0 vdd reset fb1 gray2_1 gray1_1 gray0_1 vdd 0 pll_counter
xprescaler2 clock0 reset div2 vdd 0 pll_prescaler
xcounter2 div2 0 vdd 0 reset fb2 gray2_2 gray1_2 gray0_2 vdd 0 pll_counter
xprescaler3 clock0 reset div3 vdd 0 pll_prescaler
xcounter3 div3 0 vdd vdd reset fb3 gray2_3 gray1_3 gray0_3 vdd 0 pll_counter
xprescaler4 clock0 reset div4 vddmeasure 0 pll_prescaler
xcounter4 div4 vdd 0 0 reset fb4 gray2_4 gray1_4 gray0_4 vddmeasure 0 pll_counter

* stray instance s starts off the wanted cycle with its counter never reset
* Its prescaler holds clk high until it is released, so the masters are closed and the open
* slaves copy them, and .ic on both sets the start state.
xstrayprescaler0 clock1 strayreset straydiv0 vdd 0 pll_prescaler
xstray0 straydiv0 0 vdd 0 0 strayfb0 straygray2_0 straygray1_0 straygray0_0 vdd 0 pll_counter
xstrayprescaler1 clock1 strayreset straydiv1 vdd 0 pll_prescaler
xstray1 straydiv1 0 vdd 0 0 strayfb1 straygray2_1 straygray1_1 straygray0_1 vdd 0 pll_counter
xstrayprescaler2 clock1 strayreset straydiv2 vdd 0 pll_prescaler
xstray2 straydiv2 vdd 0 0 0 strayfb2 straygray2_2 straygray1_2 straygray0_2 vdd 0 pll_counter
.ic v(xstray0.master0)=0 v(xstray0.master1)={vdd} v(xstray0.master2)=0 v(xstray0.master3)=0
+ v(xstray0.q0)=0 v(xstray0.q1)={vdd} v(xstray0.q2)=0 v(xstray0.q3)=0
+ v(xstray0.parity)=0 v(straygray0_0)=0 v(straygray1_0)=0 v(straygray2_0)=0
.ic v(xstray1.master0)={vdd} v(xstray1.master1)=0 v(xstray1.master2)={vdd} v(xstray1.master3)={vdd}
+ v(xstray1.q0)={vdd} v(xstray1.q1)=0 v(xstray1.q2)={vdd} v(xstray1.q3)={vdd}
+ v(xstray1.parity)=0 v(straygray0_1)=0 v(straygray1_1)=0 v(straygray2_1)=0
.ic v(xstray2.master0)={vdd} v(xstray2.master1)=0 v(xstray2.master2)={vdd} v(xstray2.master3)={vdd}
+ v(xstray2.q0)={vdd} v(xstray2.q1)=0 v(xstray2.q2)={vdd} v(xstray2.q3)={vdd}
+ v(xstray2.parity)=0 v(straygray0_2)=0 v(straygray1_2)=0 v(straygray2_2)=0

* fb into a copy of the detector's fb receiver input pair and 20 fF of wire
.subckt receiver fb vdd vss
xsense_n sense fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p sense fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
csense sense vss 3f
.ends receiver
xreceiver0 fb0 vdd 0 receiver
cfb0 fb0 0 20f
xreceiver1 fb1 vdd 0 receiver
cfb1 fb1 0 20f
xreceiver2 fb2 vdd 0 receiver
cfb2 fb2 0 20f
xreceiver3 fb3 vdd 0 receiver
cfb3 fb3 0 20f
xreceiver4 fb4 vdd 0 receiver
cfb4 fb4 0 20f
xstrayreceiver0 strayfb0 vdd 0 receiver
cstrayfb0 strayfb0 0 20f
xstrayreceiver1 strayfb1 vdd 0 receiver
cstrayfb1 strayfb1 0 20f
xstrayreceiver2 strayfb2 vdd 0 receiver
cstrayfb2 strayfb2 0 20f

* prescaler to counter wire as in pll_core
cdiv0 div0 0 10f
cdiv1 div1 0 10f
cdiv2 div2 0 10f
cdiv3 div3 0 10f
cdiv4 div4 0 10f
cstraydiv0 straydiv0 0 10f
cstraydiv1 straydiv1 0 10f
cstraydiv2 straydiv2 0 10f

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
cstraygray2_0 straygray2_0 0 25f
cstraygray1_0 straygray1_0 0 25f
cstraygray0_0 straygray0_0 0 25f
cstraygray2_1 straygray2_1 0 25f
cstraygray1_1 straygray1_1 0 25f
cstraygray0_1 straygray0_1 0 25f
cstraygray2_2 straygray2_2 0 25f
cstraygray1_2 straygray1_2 0 25f
cstraygray0_2 straygray0_2 0 25f

.control
set num_threads=1
tran 20p 140n

meas tran supply avg v(vdd) from=0 to=5n
let half = supply / 2
let period = 909.1e-12
let samples = length(time)
let last = samples - 1
let before = samples - 2
let times = time[1,$&last]
meas tran release when v(reset)=$&half fall=1

* power of the ratio 4 divider at 1.1 GHz
meas tran divider_current avg i(vmeasure) from=40n to=135n
let divider_power_uw = -1e6 * divider_current * supply
echo "divider_power_uw = $&divider_power_uw"

* fb is high in reset, falls once and then rises on the Mth counter clock after release
let gray_delay_max = 0
foreach k 0 1 2 3 4
  meas tran rise_start when v(fb$k)=$&half rise=2
  meas tran rise_end when v(fb$k)=$&half rise=6
  meas tran fall_start when v(fb$k)=$&half fall=3
  let ratio = (rise_end - rise_start) / (4 * period)
  let high = (fall_start - rise_start) / (2 * period)

  * clock input edges from reset release to the first fb rise, N with the prescaler's extra edge
  meas tran first_fb when v(fb$k)=$&half rise=1
  let input_high = v(clock0) gt half
  let input_rises = (input_high[1,$&last] - input_high[0,$&before]) gt 0.5
  let window = (times gt release) * (times lt first_fb)
  let product = input_rises * window
  let cycles = mean(product) * length(product)

  * gray count just before each fb rise, one step ahead from the first fall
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
    let wanted = edge - 8 * floor(edge / 8)
    let errors = errors + (abs(count - wanted) gt 0.5)
  end

  * nine falls of fb must move the gray bits exactly nine times
  let window = (times gt release) * (times lt sample)
  let moves = 0
  foreach node gray0_ gray1_ gray2_
    let level = v($node$k) gt half
    let change = abs(level[1,$&last] - level[0,$&before]) * window
    let moves = moves + mean(change) * length(change)
  end
  let errors = errors + abs(moves - 9)

  * gray transition after the first four falls of fb, which move gray0, gray1, gray0, gray2
  let delay_max = 0
  foreach fall 1 2 3 4
    if $fall eq 2
      set bit = gray1_
    else
      if $fall eq 4
        set bit = gray2_
      else
        set bit = gray0_
      end
    end
    meas tran fall_time when v(fb$k)=$&half fall=$fall
    meas tran gray_time when v($bit$k)=$&half cross=1 td=$&fall_time
    let delay = gray_time - fall_time
    if delay gt delay_max
      let delay_max = delay
    end
  end
  let gray_delay_ps = delay_max * 1e12
  if delay_max gt gray_delay_max
    let gray_delay_max = delay_max
  end

  echo "divide_ratio$k = $&ratio"
  echo "fb_high_cycles$k = $&high"
  echo "release_to_fb_cycles$k = $&cycles"
  echo "gray_errors$k = $&errors"
  echo "gray_delay_ps$k = $&gray_delay_ps"
end
let gray_delay_max_ps = gray_delay_max * 1e12
echo "gray_delay_max_ps = $&gray_delay_max_ps"

* stray starts: the sampled state after each counter clock, as q0 + 2 q1 + 4 q2 + 8 q3
* The masks mark the wanted cycles of ratios 2 and 4. The runs from 0100 and 1011 at ratio 2
* and from 1011 at ratio 4 pass through every other stray state of the earlier counter, and
* each state visited is credited with the clocks from that visit to the return.
compose wanted2 values 0 1 0 1 0 0 0 1 1 0 0 0 1 0 1 0
compose wanted4 values 1 1 0 1 0 0 0 1 1 0 0 0 1 0 1 1
compose stray_ratio values 2 2 4
compose stray_code values 2 13 13
compose weight values 1 2 4 8
let found2 = vector(16) * 0 - 1
let found4 = vector(16) * 0 - 1
let clocks = 30
let codes = vector(31)
let never = 0
let start_errors = 0
foreach s 0 1 2
  let last_bad = 0
  let k = 0
  while k le clocks
    if k eq 0
      let sample = release - 500e-12
    else
      meas tran clock_time when v(straydiv$s)=$&half rise=$&k
      let sample = clock_time + period
    end
    let code = 0
    foreach bit 0 1 2 3
      set inner = .q$bit
      meas tran level find v(xstray$s$inner) at=$&sample
      let code = code + (level gt half) * weight[$bit]
    end
    let codes[k] = code
    if stray_ratio[$s] eq 2
      let member = wanted2[code]
    else
      let member = wanted4[code]
    end
    if member lt 0.5
      let last_bad = k
    end
    let k = k + 1
  end
  if codes[0] ne stray_code[$s]
    let start_errors = start_errors + 1
  end

  * a return needs two whole cycles of confirmation
  let returned = last_bad + 1
  if returned gt clocks - 16
    let never = never + 1
  else
    let k = returned - 1
    while k ge 0
      let code = codes[k]
      if stray_ratio[$s] eq 2
        let found2[code] = returned - k
      else
        let found4[code] = returned - k
      end
      let k = k - 1
    end
  end
end

* -1 marks a stray state that no run reached on its way back
compose print_code values 2 10 5 13 4 2 10 6 9 5 13 11
compose print_ratio values 2 2 2 2 4 4 4 4 4 4 4 4
let missing = 0
let index = 0
foreach label r2_0100 r2_0101 r2_1010 r2_1011 r4_0010 r4_0100 r4_0101 r4_0110 r4_1001 r4_1010 r4_1011 r4_1101
  let code = print_code[index]
  if print_ratio[index] eq 2
    let clocks_back = found2[code]
  else
    let clocks_back = found4[code]
  end
  let missing = missing + (clocks_back lt 0)
  echo "stray_clocks_$label = $&clocks_back"
  let index = index + 1
end
echo "stray_never_returned = $&never"
echo "stray_missing = $&missing"
echo "stray_start_errors = $&start_errors"
.endc
.end
