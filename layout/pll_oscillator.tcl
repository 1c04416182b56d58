# run from build/layout by make layout (magic -dnull -noconsole -rcfile <kit magicrc>)

snap internal
drc off
load pll_oscillator -silent
box values 0 0 0 0

# geometry helpers, all in um
proc u {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.22
    square m4 $x $y 0.22
    square via3 $x $y 0.16
}

proc device {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type template {*}$args
    set def [instance list celldef template]
    select cell template
    delete
    return $def
}

proc place {name def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# tap ring: diffusion, contact, local interconnect and metal1 along the centre line
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set tap ptap; set contact ptapc} else {set tap ntap; set contact ntapc}
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
    }
    set x1 [expr {$x1 + 0.25}]; set y1 [expr {$y1 + 0.25}]
    set x2 [expr {$x2 - 0.25}]; set y2 [expr {$y2 - 0.25}]
    foreach {layer half} [list li 0.17 m1 0.17 $contact 0.085 mcon 0.085] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# gate strap of a unit: bars over the gate contacts and a strip beside the diffusion
proc gate_strap {x y side strip_in bar_reach top_y bottom_y strip_to_y} {
    set s [expr {$side eq "left" ? -1 : 1}]
    set inner [expr {$x + $s * $strip_in}]
    set outer [expr {$inner + $s * 0.33}]
    set reach [expr {$x - $s * $bar_reach}]
    set strip_x1 [expr {min($inner, $outer)}]
    set strip_x2 [expr {max($inner, $outer)}]
    set bar_x1 [expr {min($outer, $reach)}]
    set bar_x2 [expr {max($outer, $reach)}]
    rect m1 $bar_x1 [expr {$y + $top_y}] $bar_x2 [expr {$y + $top_y + 0.34}]
    set low [expr {$y + $strip_to_y}]
    if {$bottom_y ne ""} {
        rect m1 $bar_x1 [expr {$y - $bottom_y - 0.34}] $bar_x2 [expr {$y - $bottom_y}]
        set low [expr {min($low, $y - $bottom_y - 0.34)}]
    }
    rect m1 $strip_x1 $low $strip_x2 [expr {$y + $top_y + 0.34}]
    return [expr {($strip_x1 + $strip_x2) / 2.0}]
}

# input mirror: 2 um long fingers, two a unit, 6 x 10 units and a dummy at each row end.
# Each row is the reverse of the row opposite, so that the diode, both sinks and the load
# bias branch share the array's centroid.
set mirror_unit [device sky130_fd_pr__nfet_01v8 w 10 l 2 nf 2 guard 0 botc 0]
set mirror_pitch 5.6
set mirror_rows {
    {3 1 2 3 0 1 2 3 1 2}
    {2 3 1 2 3 0 1 2 3 1}
    {1 2 3 0 1 2 3 1 2 3}
    {3 2 1 3 2 1 0 3 2 1}
    {1 3 2 1 0 3 2 1 3 2}
    {2 1 3 2 1 0 3 2 1 3}
}
set mirror_net {iin sp sn pbias}
array set mirror_strap {vss -4.4 iin -2.7 sp -1.0 sn 0.7 pbias 2.4}
# column centres sit 0.155 um below the unit origin
set mirror_lines {iin -1.65 iin 1.65 sp -7.25 sn 7.25 pbias -12.85 pbias 12.85 sp -18.45 sn 18.45 vss -29.65 vss 29.65}

for {set row 0} {$row < 6} {incr row} {
    set y [expr {12.0 * $row}]
    set units [concat vss [lindex $mirror_rows $row] vss]
    for {set column 0} {$column < 12} {incr column} {
        set x [expr {($column - 5.5) * $mirror_pitch}]
        set code [lindex $units $column]
        set drain [expr {$code eq "vss" ? "vss" : [lindex $mirror_net $code]}]
        set gate [expr {$code eq "vss" ? "vss" : "iin"}]
        place mn_${row}_$column $mirror_unit $x $y
        via1 [expr {$x - 2.29}] [expr {$y + $mirror_strap(vss)}]
        via1 [expr {$x + 2.29}] [expr {$y + $mirror_strap(vss)}]
        via1 $x [expr {$y + $mirror_strap($drain)}]
        set strip [gate_strap $x $y left 2.62 2.125 5.005 "" [expr {$mirror_strap($gate) - 0.2}]]
        via1 $strip [expr {$y + $mirror_strap($gate)}]
    }
    foreach net {iin sp sn pbias} {
        set ys [expr {$y + $mirror_strap($net)}]
        rect m2 -34.0 [expr {$ys - 0.35}] 34.0 [expr {$ys + 0.35}]
    }
    set ys [expr {$y + $mirror_strap(vss)}]
    rect m2 -34.65 [expr {$ys - 0.35}] 34.65 [expr {$ys + 0.35}]
    via1 -34.65 $ys
    via1 34.65 $ys
    foreach {net x} $mirror_lines {
        via2 $x [expr {$y + $mirror_strap($net)}]
    }
}
ring p -34.9 -6.5 34.9 66.7

# substrate taps between the rows, for latch-up
for {set row 0} {$row < 5} {incr row} {
    set y [expr {12.0 * $row + 6.1}]
    rect ptap -34.65 [expr {$y - 0.2}] 34.65 [expr {$y + 0.2}]
    rect ptapc -34.3 [expr {$y - 0.085}] 34.3 [expr {$y + 0.085}]
    rect li -34.65 [expr {$y - 0.17}] 34.65 [expr {$y + 0.17}]
    rect mcon -34.3 [expr {$y - 0.085}] 34.3 [expr {$y + 0.085}]
    rect m1 -34.65 [expr {$y - 0.17}] 34.65 [expr {$y + 0.17}]
}

# cross-coupled pair: A B B A, five fingers a unit, gates strapped at both ends
set pair_unit [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 5 guard 0]
set pair_y 79.0
array set pair_strap {sp -4.05 outp -1.85 outn 1.85 sn 4.05}
foreach {name x side source drain gate} {
    ma_0 -5.1 left sp outp outn
    mb_0 -1.7 left sn outn outp
    mb_1 1.7 right sn outn outp
    ma_1 5.1 right sp outp outn
} {
    place $name $pair_unit $x $pair_y
    for {set k 0} {$k < 6} {incr k} {
        set even [expr {($k % 2 == 0) == ($side eq "left")}]
        set net [expr {$even ? $source : $drain}]
        via1 [expr {$x - 1.2 + 0.48 * $k}] [expr {$pair_y + $pair_strap($net)}]
    }
    set strip [gate_strap $x $pair_y $side 1.5 1.105 5.16 5.16 0]
    via1 $strip [expr {$pair_y + $pair_strap($gate)}]
}
foreach {net x1 x2} {sp -7.6 6.9 outp -6.9 6.9 outn -6.9 6.9 sn -6.9 7.6} {
    set ys [expr {$pair_y + $pair_strap($net)}]
    rect m2 $x1 [expr {$ys - 0.35}] $x2 [expr {$ys + 0.35}]
}
foreach {net x} {sp -7.25 sn 7.25 outp -3.4 outn 3.4} {
    via2 $x [expr {$pair_y + $pair_strap($net)}]
}
ring p -8.5 72.4 8.5 85.6
foreach x {-8.25 8.25} {rect m1 [expr {$x - 0.17}] 66.45 [expr {$x + 0.17}] 72.65}

# active loads: four 4 um fingers a unit, the bias diode in the middle
set load_unit [device sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 4 guard 0]
set load_y 93.0
array set load_strap {vdd -1.6 outp -0.75 outn 0.1 pbias 0.95}
set load_net {pbias outp outn}
set column 0
foreach code {1 2 1 2 1 2 0 0 0 2 1 2 1 2 1} {
    set x [expr {($column - 7) * 2.9}]
    place mp_$column $load_unit $x $load_y
    foreach k {0 2 4} {via1 [expr {$x - 0.96 + 0.48 * $k}] [expr {$load_y + $load_strap(vdd)}]}
    foreach k {1 3} {via1 [expr {$x - 0.96 + 0.48 * $k}] [expr {$load_y + $load_strap([lindex $load_net $code])}]}
    set strip [gate_strap $x $load_y left 1.25 0.865 2.205 2.205 0]
    via1 $strip [expr {$load_y + $load_strap(pbias)}]
    incr column
}
foreach {net x1 x2} {vdd -22.2 22.2 outp -22.2 24.4 outn -22.2 22.2 pbias -24.0 22.2} {
    set ys [expr {$load_y + $load_strap($net)}]
    rect m2 $x1 [expr {$ys - 0.25}] $x2 [expr {$ys + 0.25}]
}
set ys [expr {$load_y + $load_strap(vdd)}]
rect m2 -26.75 [expr {$ys - 0.25}] 26.75 [expr {$ys + 0.25}]
via1 -26.75 $ys
via1 26.75 $ys
foreach {net x} {outp -3.4 outn 3.4 pbias -12.85 pbias 12.85} {
    via2 $x [expr {$load_y + $load_strap($net)}]
}
rect nwell -27.2 89.0 27.2 97.0
ring n -27.0 89.2 27.0 96.8

# standby: loads and the restart pull-up off, the sinks held off
set standby_p [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0]
set inverter_p [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
set standby_n [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0]
set inverter_n [device sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 botc 0]
set vdd_y [expr {$load_y + $load_strap(vdd)}]
set enable_y 95.9

foreach {name def x drain_y column_bottom pad_top} [list \
        mep1 $standby_p -23.9 [expr {$load_y + $load_strap(pbias)}] 92.17 94.605 \
        mep2 $standby_p 23.9 [expr {$load_y + $load_strap(outp)}] 92.17 94.605 \
        xi1 $inverter_p 25.4 93.2 92.67 94.105] {
    place $name $def $x 93.35
    rect m1 [expr {$x - 0.335}] [expr {$vdd_y - 0.16}] [expr {$x - 0.105}] $column_bottom
    via1 [expr {$x - 0.22}] $vdd_y
    via1 [expr {$x + 0.22}] $drain_y
    rect m1 [expr {$x - 0.13}] [expr {$pad_top - 0.1}] [expr {$x + 0.13}] [expr {$enable_y + 0.16}]
    via1 $x $enable_y
}
rect m2 -24.1 [expr {$enable_y - 0.13}] 34.3 [expr {$enable_y + 0.13}]
via2 34.0 $enable_y
rect m2 25.46 93.07 33.3 93.33
via2 33.0 93.2

foreach {name def x} [list men2 $standby_n 4.6 men1 $standby_n 5.8 xi2 $inverter_n 7.0] {
    place $name $def $x 69.4
    rect m1 [expr {$x - 0.335}] 66.45 [expr {$x - 0.105}] 69.0
}
via1 4.82 68.7
rect m2 3.2 68.57 4.98 68.83
via2 3.4 68.7
via1 6.02 69.7
rect m2 1.5 69.57 6.18 69.83
via2 1.65 69.7
via1 7.22 69.25
rect m2 7.09 69.12 7.35 71.43
foreach x {4.6 5.8} {
    rect m1 [expr {$x - 0.13}] 70.5 [expr {$x + 0.13}] 71.46
    via1 $x 71.3
}
rect m2 4.4 71.17 33.3 71.43
via2 33.0 71.3
rect m1 6.87 69.75 7.13 72.06
via1 7.0 71.9
rect m2 6.8 71.77 34.3 72.03
via2 34.0 71.9
rect m3 32.7 71.0 33.3 93.5
rect m3 33.7 71.6 34.3 99.5

# vertical lines on metal3
foreach {net x} $mirror_lines {
    switch $net {
        iin {set top 57.5}
        sp - sn {set top [expr {abs($x) < 10 ? 86.0 : 72.0}]}
        pbias {set top [expr {$load_y + 1.2}]}
        vss {set top 64.0}
    }
    set bottom [expr {$net eq "iin" ? -9.0 : -4.8}]
    rect m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}
foreach {x} {-3.4 3.4} {
    rect m3 [expr {$x - 0.3}] 68.4 [expr {$x + 0.3}] 100.0
}
foreach {x} {-1.65 1.65} {
    rect m3 [expr {$x - 0.3}] 57.0 [expr {$x + 0.3}] 70.0
}
rect m3 -1.95 -9.0 1.95 -8.4

# timing capacitor, split so that each source node carries one bottom plate
set timing_cap [device sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
place cf_1 $timing_cap -23.5 $pair_y h
place cf_2 $timing_cap 23.5 $pair_y
rect m4 -15.6 72.0 7.6 73.0
via3 7.25 72.5
rect m4 -7.6 85.0 15.6 86.0
via3 -7.25 85.5

# band capacitors: each arm a column beside the core, bit 1 below bit 0, top plates inward
set bit1_cap [device sky130_fd_pr__cap_mim_m3_1 w 29.1 l 29.1]
set bit0_cap [device sky130_fd_pr__cap_mim_m3_1 w 25.9 l 25.9]
foreach {side net arm1 arm0} {-1 sp b1a b0a 1 sn b1b b0b} {
    set orient [expr {$side < 0 ? "h" : 0}]
    set tag [expr {$side < 0 ? "a" : "b"}]
    place c1${tag}_0 $bit1_cap [expr {$side * 55.5}] 0.0 $orient
    place c1${tag}_1 $bit1_cap [expr {$side * 55.5}] 31.0 $orient
    place c0${tag} $bit0_cap [expr {$side * 53.9}] 60.4 $orient

    # top plates to the timing capacitor's bottom-plate strip
    rect m4 [expr {$side * 39.4}] -14.3 [expr {$side * 40.6}] 73.5
    rect m4 [expr {$side * 31.4}] 72.5 [expr {$side * 40.6}] 73.5

    # bottom plates up to the switches
    rect m4 [expr {$side * 70.5}] -14.6 [expr {$side * 71.6}] 116.9
    rect m4 [expr {$side * 67.28}] 73.4 [expr {$side * 67.76}] 108.9
    rect m4 [expr {$side * 67.76}] 108.1 [expr {$side * 8.1}] 108.9
    rect m4 [expr {$side * 71.6}] 116.1 [expr {$side * 8.1}] 116.9
}

# band switches on the axis, each with its two arms meeting from either side
set switch_0 [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 6 guard 0]
set switch_1 [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 12 guard 0]
foreach {name def y columns strip_in reach gate} [list \
        xs0 $switch_0 108.5 6 1.74 1.345 band0 \
        xs1 $switch_1 116.5 12 3.3 2.785 band1] {
    place $name $def 0.0 $y
    set half [expr {0.24 * $columns}]
    for {set k 0} {$k <= $columns} {incr k} {
        set offset [expr {$k % 2 == 0 ? -1.35 : 1.35}]
        via1 [expr {-$half + 0.48 * $k}] [expr {$y + $offset}]
    }
    set strip [gate_strap 0.0 $y left $strip_in $reach 2.705 2.705 0]
    via1 $strip $y
    rect m2 -9.0 [expr {$y - 1.6}] [expr {$half + 0.3}] [expr {$y - 1.1}]
    rect m2 [expr {-$half - 0.3}] [expr {$y + 1.1}] 9.0 [expr {$y + 1.6}]
    rect m2 -12.0 [expr {$y - 0.25}] [expr {$strip + 0.2}] [expr {$y + 0.25}]
    via2 -8.5 [expr {$y - 1.35}]
    via2 8.5 [expr {$y + 1.35}]
    rect m3 -8.8 [expr {$y - 1.55}] -8.2 [expr {$y + 0.3}]
    rect m3 8.2 [expr {$y - 0.3}] 8.8 [expr {$y + 1.55}]
    via3 -8.5 $y
    via3 8.5 $y
}
rect nwell -5.2 104.0 5.2 121.0
ring n -5.0 104.2 5.0 120.8
rect m1 -0.2 96.4 0.2 104.45

# arm resistors to vdd
set arm_resistor [device sky130_fd_pr__res_high_po_0p35 l 12 guard 0]
foreach {name x arm_y} {xr0a -14.0 108.5 xr1a -17.0 116.5 xr0b 14.0 108.5 xr1b 17.0 116.5} {
    place $name $arm_resistor $x 112.5
    via1 $x 105.6
    via2 $x 105.6
    rect m3 [expr {$x - 0.3}] 105.3 [expr {$x + 0.3}] [expr {$arm_y + 0.3}]
    via3 $x $arm_y
}
rect m1 -17.2 120.35 17.2 120.75

# ports
foreach {name layer x y} {
    iin metal3 0 -8.7
    outp metal3 -3.4 99.7
    outn metal3 3.4 99.7
    enable metal3 34.0 99.2
    vdd metal1 0 96.68
    vss metal1 0 -6.12
    band0 metal2 -11.8 108.5
    band1 metal2 -11.8 116.5
} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}
foreach {name layer x y} {sp metal3 -18.45 70.0 sn metal3 18.45 70.0} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

gds write pll_oscillator.gds

# abstract, after the GDS: a port label adds pin shapes to what Magic writes
foreach {name direction use} {
    iin input analog
    band1 input signal
    band0 input signal
    enable input signal
    outp output analog
    outn output analog
    vdd bidirectional power
    vss bidirectional ground
} {
    select clear
    findlabel $name
    port make
    port class $direction
    port use $use
}
lef write pll_oscillator.lef
quit -noprompt
