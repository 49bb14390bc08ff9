# Upper threshold comparator layout

set top comparator_hi
drc off
snap internal

# start from an empty cell, since load would read back the last run's cell
file delete -force $top.mag
load $top
puts "comparator_hi: drawing"

# shared drawing helpers and device placement
source [file join [file dirname [info script]] common draw.tcl]
source [file join [file dirname [info script]] common place.tcl]

# metal 3 risers
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# row centres
set yload 3.3
set ypair -3.75
set ytail -8.14
set yclamp -3.25
set xclamp 9.3
set vdd_top 5.7
set vdd_bottom 0.6
set vss_top -0.6
set vss_bottom -10.0
set left -14.3
set right 29.0

# place the input pair, INN on fingers 0 3 4 7 and INP on 1 2 5 6
puts "comparator_hi: placing devices"
device xpair $nfet 0 $ypair {w 4 l 1 nf 8}
foreach side {-1 1} name {xpair_dummy_left xpair_dummy_right} {
    device $name $nfet [expr {$side * 6.395}] $ypair {w 4 l 1 nf 1}
}

# place the tail units
device xtail $nfet 0 $ytail {w 2 l 2 nf 3 botc 0}
foreach side {-1 1} name {xtail_dummy_left xtail_dummy_right} {
    device $name $nfet [expr {$side * 5.17}] $ytail {w 2 l 2 nf 1 botc 0}
}

# place the mirror load, ld lx lx ld
device xload $pfet 0 $yload {w 3 l 4 nf 4 topc 0}
foreach side {-1 1} name {xload_dummy_left xload_dummy_right} {
    device $name $pfet [expr {$side * 11.315}] $yload {w 3 l 4 nf 1 topc 0}
}

# place the clamp in its own well
device xclamp $pfet $xclamp $yclamp {w 0.42 l 0.5 nf 1 guard 1}

# place the logic columns, PMOS above the rings and NMOS below
set columns {
    15 xenbp 0.42 0.35 xenbn 0.42 0.15
    18 xxoff 0.42 0.5  xyoff 0.42 0.5
    21 xgain 0.55 0.7  xgload 2 2
    24 xinv1p 1 0.35   xinv1n 0.5 0.15
    27 xinv2p 1 0.35   xinv2n 0.5 0.15
}
foreach {x pname pw pl nname nw nl} $columns {
    device $pname $pfet $x [expr {1.6 + $pw / 2.0}] [list w $pw l $pl nf 1 botc 0]
    device $nname $nfet $x [expr {-1.6 - $nw / 2.0}] [list w $nw l $nl nf 1 topc 0]
    set ppad($x) [expr {1.6 + $pw + 0.32}]
    set npad($x) [expr {-1.6 - $nw - 0.275}]
    set pdx($x) [expr {($pl + 0.29) / 2.0}]
    set ndx($x) [expr {($nl + 0.29) / 2.0}]
}

# draw the guard rings
puts "comparator_hi: drawing guard rings"
ring $left $vdd_bottom $right $vdd_top nsd nsc nwell
ring $left $vss_bottom $right $vss_top psd psc psub

# clear the substrate marker the p-tap ring paints, which would cover the clamp's well
box [um [expr {$left - 0.5}]] [um [expr {$vss_bottom - 0.5}]] [um [expr {$right + 0.5}]] [um [expr {$vss_top + 0.5}]]
erase pwell

# wire the pair's drains and sources onto their tracks
puts "comparator_hi: wiring the pair and tail"
foreach k {0 4 8} { via1 [strip 0 8 1 $k] [expr {$ypair + 1.0}] }
foreach k {2 6} { via1 [strip 0 8 1 $k] $ypair }
foreach k {1 3 5 7} { via1 [strip 0 8 1 $k] [expr {$ypair - 1.0}] }
rect m2 -5.29 [expr {$ypair + 0.8}] 9.825 [expr {$ypair + 1.2}]
rect m2 -2.71 [expr {$ypair - 0.2}] 9.035 [expr {$ypair + 0.2}]
rect m2 -4.0 [expr {$ypair - 1.2}] 4.0 [expr {$ypair - 0.8}]

# strap the pair's gates, INP above and INN below, both the same length
foreach j {1 2 5 6} { via1 [finger 0 8 1 $j] [expr {$ypair + 2.275}] }
foreach j {0 3 4 7} { via1 [finger 0 8 1 $j] [expr {$ypair - 2.275}] }
rect m2 -13.5 [expr {$ypair + 2.095}] 5.5 [expr {$ypair + 2.455}]
rect m2 -13.5 [expr {$ypair - 2.455}] 5.5 [expr {$ypair - 2.095}]

# tie the pair's dummies to VSS
foreach x {-6.395 6.395} {
    rect m1 [expr {$x - 0.76}] [expr {$ypair + 2.0}] [expr {$x + 0.76}] [expr {$ypair + 2.39}]
    rect m1 [expr {$x - 0.76}] [expr {$ypair - 2.39}] [expr {$x + 0.76}] [expr {$ypair - 2.0}]
    set outer [expr {$x + ($x > 0 ? 0.645 : -0.645)}]
    rect m1 [expr {$outer - 0.115}] $vss_bottom [expr {$outer + 0.115}] [expr {$ypair - 2.0}]
}

# join the tail drains and drop TAIL from the pair
foreach k {1 3} { via1 [strip 0 3 2 $k] [expr {$ytail + 0.4}] }
rect m2 -1.6 [expr {$ytail + 0.2}] 3.6 [expr {$ytail + 0.6}]
foreach x {-1.29 1.29} {
    via2 $x [expr {$ypair - 1.0}]
    riser $x [expr {$ypair - 1.0}] [expr {$ytail + 0.4}]
    via2 $x [expr {$ytail + 0.4}]
}

# run the tail sources and dummies down to the ring
foreach k {0 2} {
    set x [strip 0 3 2 $k]
    rect m1 [expr {$x - 0.115}] $vss_bottom [expr {$x + 0.115}] [expr {$ytail - 1.0}]
}
foreach x {-5.17 5.17} {
    rect m1 [expr {$x - 1.26}] [expr {$ytail + 1.0}] [expr {$x + 1.26}] [expr {$ytail + 1.39}]
    foreach k {0 1} {
        set strip_x [strip $x 1 2 $k]
        rect m1 [expr {$strip_x - 0.115}] $vss_bottom [expr {$strip_x + 0.115}] [expr {$ytail - 1.0}]
    }
}

# bridge the tail gates and carry NB to the gain-stage load
set ynb [expr {$ytail + 1.275}]
rect m1 -3.27 [expr {$ynb - 0.115}] 3.27 [expr {$ynb + 0.115}]
via1 3.0 $ynb
rect m2 2.87 [expr {$ynb - 0.18}] 21.14 [expr {$ynb + 0.18}]
via2 21 $ynb
riser 21 $ynb $npad(21)
stack 21 $npad(21)

# bridge the load gates and tie the outer drains to them as the diode
puts "comparator_hi: wiring the load and clamp"
set ybridge [expr {$yload - 1.82}]
rect m1 -8.695 [expr {$ybridge - 0.115}] 8.695 [expr {$ybridge + 0.115}]
foreach x {-8.58 8.58} {
    rect m1 [expr {$x - 0.115}] [expr {$ybridge - 0.115}] [expr {$x + 0.115}] [expr {$yload - 1.5}]
}

# run the load sources and dummies up to the ring
foreach x {-4.29 4.29} {
    rect m1 [expr {$x - 0.115}] [expr {$yload + 1.5}] [expr {$x + 0.115}] $vdd_top
}
foreach x {-11.315 11.315} {
    rect m1 [expr {$x - 2.26}] [expr {$ybridge - 0.115}] [expr {$x + 2.26}] [expr {$yload - 1.5}]
    foreach k {0 1} {
        set strip_x [strip $x 1 4 $k]
        rect m1 [expr {$strip_x - 0.115}] [expr {$yload + 1.5}] [expr {$strip_x + 0.115}] $vdd_top
    }
}

# raise D to the load gates and X to the load's middle drain
foreach x {-5.16 5.16} {
    via2 $x [expr {$ypair + 1.0}]
    riser $x [expr {$ypair + 1.0}] $ybridge
    stack $x $ybridge
}
set yx 3.6
via2 0 $ypair
riser 0 $ypair $yx
stack 0 $yx

# tie the clamp: source and well to X, gate and drain to D
box [um [expr {$xclamp - 0.965}]] [um [expr {$yclamp - 0.085}]] [um [expr {$xclamp - 0.395}]] [um [expr {$yclamp + 0.085}]]
paint li
via1 [expr {$xclamp - 0.395}] [expr {$yclamp - 0.08}]
rect m2 [expr {$xclamp - 0.525}] [expr {$ypair - 0.2}] [expr {$xclamp - 0.265}] [expr {$yclamp - 0.08}]
via1 [expr {$xclamp + 0.395}] [expr {$yclamp + 0.08}]
rect m2 [expr {$xclamp + 0.265}] [expr {$yclamp + 0.08}] [expr {$xclamp + 0.525}] [expr {$ypair + 1.2}]
via1 $xclamp [expr {$yclamp + 0.53}]

# run the logic sources to the rings and drop the drains to their vias
puts "comparator_hi: wiring the logic"
foreach {x pname pw pl nname nw nl} $columns {
    set source [expr {$x - $pdx($x)}]
    rect m1 [expr {$source - 0.115}] $vdd_bottom [expr {$source + 0.115}] 1.6
    set source [expr {$x - $ndx($x)}]
    rect m1 [expr {$source - 0.115}] -1.6 [expr {$source + 0.115}] $vss_top
    via1 [expr {$x + $pdx($x)}] 1.81
    via1 [expr {$x + $ndx($x)}] -1.75
}

# carry X along the load to the off switch and the gain stage
rect m2 -0.2 [expr {$yx - 0.2}] 21.13 [expr {$yx + 0.2}]
set xdrain [expr {18 + $pdx(18)}]
via2 $xdrain $yx
riser $xdrain $yx 1.81
stack $xdrain 1.81
via1 21 $ppad(21)
rect m2 20.87 $ppad(21) 21.13 [expr {$yx + 0.2}]

# join EN on both enable gates and the off switch
stack 15 $ppad(15)
stack 15 $npad(15)
riser 15 $npad(15) $ppad(15)
via1 18 $ppad(18)
rect m2 14.86 [expr {$ppad(18) - 0.18}] 18.13 [expr {$ppad(18) + 0.18}]

# carry ENB to the Y clamp's gate
rect m2 15.19 -1.75 15.45 1.81
rect m2 15.09 -0.34 18.14 -0.06
via2 18 -0.2
riser 18 -0.2 $npad(18)
stack 18 $npad(18)

# join Y from the gain stage and its clamp to the first inverter
rect m2 18.37 -1.93 18.63 0.39
rect m2 21.365 0.11 21.625 1.81
rect m2 22.015 -1.75 22.275 0.39
rect m2 18.37 0.11 24.14 0.39

# wire the inverters, each gate on a riser and each drain pair on a jogged line
foreach x {24 27} {
    stack $x $ppad($x)
    stack $x $npad($x)
    riser $x $npad($x) $ppad($x)
    via2 $x 0.25
    rect m2 [expr {$x + 0.4}] -1.93 [expr {$x + 0.68}] 1.99
    rect m2 [expr {$x + 0.09}] -1.93 [expr {$x + 0.68}] -1.57
}
rect m2 24.4 0.11 27.14 0.39
rect m2 27.4 0.11 29.6 0.39

# label the ports
puts "comparator_hi: labelling ports"
foreach {name layer x1 y1 x2 y2} [list \
    VDD metal1 7.0 [expr {$vdd_top - 0.05}] 8.0 [expr {$vdd_top + 0.05}] \
    VSS locali 7.0 [expr {$vss_bottom - 0.05}] 8.0 [expr {$vss_bottom + 0.05}] \
    VSS metal1 9.0 [expr {$vss_bottom - 0.05}] 10.0 [expr {$vss_bottom + 0.05}] \
    INP metal2 -13.4 [expr {$ypair + 2.175}] -13.0 [expr {$ypair + 2.375}] \
    INN metal2 -13.4 [expr {$ypair - 2.375}] -13.0 [expr {$ypair - 2.175}] \
    NB metal2 12.0 [expr {$ynb - 0.1}] 12.4 [expr {$ynb + 0.1}] \
    EN metal2 16.0 [expr {$ppad(18) - 0.1}] 16.4 [expr {$ppad(18) + 0.1}] \
    OUT metal2 29.0 0.15 29.4 0.35] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# save, write and check the cell
finish $top
