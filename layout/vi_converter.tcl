# V-I converter layout

set top vi_converter
drc off
snap internal
file delete -force $top.mag
load $top
puts "vi_converter: drawing"

# shared drawing helpers and device placement
source [file join [file dirname [info script]] common draw.tcl]
source [file join [file dirname [info script]] common place.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# resistor row: ten 20 kOhm units in series from FB down to VSS, a dummy at each end
set pitch 1.17
set unit_length 41.35
set head_half 0.295
set head_inner [expr {$unit_length / 2.0 - 0.055}]
set head_outer [expr {$unit_length / 2.0 + 2.05}]
set units {dummy_left xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 dummy_right}
proc unit_x {position} {
    global pitch
    expr {($position - 5.5) * $pitch}
}

# pass device left of the row's FB end, the control column below it
set xpass -10.0
set ypass 19.5
set xcol -10.0
set ygoff 14.5
set yinvn 11.5
set yinvp 7.5

# ring centre lines
set ring_left -13.5
set ring_right 7.6
set ring_bottom [expr {-$head_outer - 0.6}]
set ring_top [expr {$head_outer + 0.6}]

# place the resistor units
puts "vi_converter: placing the resistor row"
set position 0
foreach name $units {
    device $name sky130_fd_pr__res_high_po_0p69 [unit_x $position] 0 \
        [list w 0.69 l $unit_length guard 0]
    incr position
}

# place the pass device, four fingers of 5 um
puts "vi_converter: placing the pass device and the control column"
device xpass $nlvt $xpass $ypass {w 5 l 0.5 nf 4}

# place the clamp, the inverter's NMOS and its PMOS in its own n-well ring
device xgoff $nfet $xcol $ygoff {w 0.5 l 0.5 nf 1 botc 0}
device xinvn $nfet $xcol $yinvn {w 0.5 l 0.15 nf 1 botc 0}
device xinvp $pfet $xcol $yinvp {w 1 l 0.35 nf 1 botc 0 guard 1}

# draw the p-tap ring around the block
puts "vi_converter: drawing the guard ring"
ring $ring_left $ring_bottom $ring_right $ring_top psd psc psub
box [um [expr {$ring_left - 0.5}]] [um [expr {$ring_bottom - 0.5}]] \
    [um [expr {$ring_right + 0.5}]] [um [expr {$ring_top + 0.5}]]
erase pwell

# join the units in series, top and bottom heads alternating
puts "vi_converter: wiring the resistor string"
foreach {first side} {1 bottom 2 top 3 bottom 4 top 5 bottom 6 top 7 bottom 8 top 9 bottom} {
    set x1 [expr {[unit_x $first] - $head_half}]
    set x2 [expr {[unit_x [expr {$first + 1}]] + $head_half}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$head_inner + 0.1}] $x2 [expr {$head_outer - 0.1}]
    } else {
        rect m1 $x1 [expr {0.1 - $head_outer}] $x2 [expr {-0.1 - $head_inner}]
    }
}

# tie the dummies' heads and the string's foot to the ring on li
foreach {position sides} {0 {top bottom} 11 {top bottom} 10 top} {
    set x [unit_x $position]
    foreach side $sides {
        if {$side eq "top"} {
            rect li [expr {$x - 0.345}] [expr {$head_outer - 0.3}] [expr {$x + 0.345}] $ring_top
        } else {
            rect li [expr {$x - 0.345}] $ring_bottom [expr {$x + 0.345}] [expr {0.3 - $head_outer}]
        }
    }
}

# carry FB from the first unit's top head to the pass device's sources
set yfb 21.2
via1 [unit_x 1] $yfb
foreach k {0 2 4} { via1 [strip $xpass 4 0.5 $k] $yfb }
rect m2 [expr {[strip $xpass 4 0.5 0] - 0.13}] [expr {$yfb - 0.18}] \
    [expr {[unit_x 1] + 0.13}] [expr {$yfb + 0.18}]

# join the pass device's drains on REFP
set yrefp 17.8
foreach k {1 3} { via1 [strip $xpass 4 0.5 $k] $yrefp }
rect m2 [expr {[strip $xpass 4 0.5 1] - 0.13}] [expr {$yrefp - 0.18}] \
    [expr {[strip $xpass 4 0.5 3] + 0.13}] [expr {$yrefp + 0.18}]

# strap the pass gates and bring GATE to the clamp's drain
set ygate [expr {$ypass + 2.775}]
set xgate_drop [expr {$xpass - 2.3}]
rect m1 $xgate_drop [expr {$ygate - 0.115}] [finger $xpass 4 0.5 3] [expr {$ygate + 0.115}]
via1 $xgate_drop $ygate
rect m2 [expr {$xgate_drop - 0.13}] $ygoff [expr {$xgate_drop + 0.13}] $ygate
set xgoff_drain [strip $xcol 1 0.5 1]
via1 $xgoff_drain $ygoff
rect m2 [expr {$xgoff_drain - 0.13}] [expr {$ygoff - 0.18}] [expr {$xgate_drop + 0.13}] [expr {$ygoff + 0.18}]

# run the NMOS sources to the ring's left side
puts "vi_converter: wiring the control column"
foreach {y l} [list $ygoff 0.5 $yinvn 0.15] {
    rect m1 $ring_left [expr {$y - 0.115}] [strip $xcol 1 $l 0] [expr {$y + 0.115}]
}

# tie the PMOS source to its own n-tap ring, which the generator draws on li only
set xinvp_source [strip $xcol 1 0.35 0]
rect li [expr {$xcol - 0.975}] [expr {$yinvp - 0.085}] $xinvp_source [expr {$yinvp + 0.085}]

# join EN on both inverter gates on a met2 column left of the devices
set xen [expr {$xcol - 1.0}]
foreach {y w} [list $yinvn 0.5] {
    set ypad [expr {$y + $w / 2.0 + 0.275}]
    rect m1 [expr {$xen - 0.15}] [expr {$ypad - 0.115}] $xcol [expr {$ypad + 0.115}]
    via1 $xen $ypad
}
set yen_p [expr {$yinvp + 0.5 + 0.32}]
rect m1 [expr {$xen - 0.15}] [expr {$yen_p - 0.115}] $xcol [expr {$yen_p + 0.115}]
via1 $xen $yen_p
rect m2 [expr {$xen - 0.13}] $yen_p [expr {$xen + 0.13}] [expr {$yinvn + 0.525}]

# join ENB from both inverter drains to the clamp gate on met3
set xenb [expr {$xcol + 1.3}]
foreach {y l} [list $yinvn 0.15 $yinvp 0.35] {
    set x [strip $xcol 1 $l 1]
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$xenb + 0.16}] [expr {$y + 0.18}]
    via2 $xenb $y
}
set yclamp_gate [expr {$ygoff + 0.525}]
rect m1 $xcol [expr {$yclamp_gate - 0.115}] [expr {$xenb + 0.16}] [expr {$yclamp_gate + 0.115}]
stack $xenb $yclamp_gate
rect m3 [expr {$xenb - 0.15}] $yinvp [expr {$xenb + 0.15}] $yclamp_gate

# label the ports
puts "vi_converter: labelling ports"
foreach {name layer x1 y1 x2 y2} [list \
    VSS locali 0.0 [expr {$ring_bottom - 0.05}] 1.0 [expr {$ring_bottom + 0.05}] \
    VSS metal1 -3.0 [expr {$ring_bottom - 0.05}] -2.0 [expr {$ring_bottom + 0.05}] \
    VDD metal1 [expr {$xinvp_source - 0.1}] [expr {$yinvp - 0.4}] [expr {$xinvp_source + 0.1}] [expr {$yinvp - 0.1}] \
    EN metal2 [expr {$xen - 0.13}] 9.6 [expr {$xen + 0.13}] 10.0 \
    GATE metal2 [expr {$xgate_drop - 0.13}] 20.5 [expr {$xgate_drop + 0.13}] 20.9 \
    FB metal2 -7.0 [expr {$yfb - 0.18}] -6.6 [expr {$yfb + 0.18}] \
    REFP metal2 [expr {$xpass - 0.4}] [expr {$yrefp - 0.18}] [expr {$xpass + 0.4}] [expr {$yrefp + 0.18}]] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# save, write and check the cell
finish $top
