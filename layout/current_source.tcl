# Ramp current source layout

set top current_source
drc off
snap internal
file delete -force $top.mag
load $top
puts "current_source: drawing"

# shared drawing helpers and device placement
source [file join [file dirname [info script]] common draw.tcl]
source [file join [file dirname [info script]] common place.tcl]

# wires of standard widths
proc hwire {layer x1 x2 y} {
    set half [expr {$layer eq "m1" ? 0.115 : 0.18}]
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$layer eq "m1" ? 0.115 : ($layer eq "m2" ? 0.13 : 0.15)}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# centre of the gate contact row above or below a device
proc gate_offset {type w} {
    expr {$w / 2.0 + ([string match *pfet* $type] ? 0.32 : 0.275)}
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# matched units: name, finger width, drain net, cascode drain net, met2 track of the drain net
# Each unit is two single fingers of its row, mirrored about the row's centre, each
# under its own two-finger cascode.
set pmos_units {
    xref    10 REFM       REFP       8.5
    xsource 10 source_mid source_out 9.1
    xcopy   10 copy_mid   sink_gate  9.7
}
set nmos_units {
    xreference 5 reference_mid sink_gate -16.55
    xsink      5 sink_mid      sink_out  -15.95
}
set pmos_order {xref xsource xcopy xcopy xsource xref}
set nmos_order {xreference xsink xsink xreference}

# row geometry: unit length, cascode length, finger pitch
set unit_l 10
set cas_l 1
set finger_pitch [expr {$unit_l + 0.29 + 0.6}]
set cas_dummy_offset [expr {$cas_l + 0.29 + 0.6 + ($cas_l + 0.29) / 2.0}]

# row centres and met2 tracks
set yp_unit 2.5
set yp_cas 12.5
set yn_unit -20.0
set yn_cas -14.5
set tracks_p {REFP 16.0 source_out 16.8 sink_gate 17.6 RAMP 18.4 source_dump 19.2 ENB 20.0}
set tracks_n {sink_gate -12.3 sink_out -11.5 RAMP -10.7 sink_dump -9.9 source_dump -9.1 ENB -8.3 VDD -7.5}
set gates_p {DN 4.6 DNB 3.8 PCAS 3.0 EN 2.2}
set gates_n {DN -19.6 DNB -20.4 NCAS -21.2 EN -22.0 ENB -22.8}
array set track_p $tracks_p
array set track_n $tracks_n
array set gate_p $gates_p
array set gate_n $gates_n

# ring centre lines
set p_ring {-45.0 -4.0 77.6 21.1}
set n_ring {-34.0 -24.0 77.6 -6.3}

# switches, dumps, clamp and enable inverter: name, x from the first, w, l, left strip, right strip, gate
# A net of "VDD" or "VSS" on a strip runs to the ring; a gate of "tie" joins the right strip.
set switch_x0 47.0
set pmos_small {
    xsource_to_ramp   0.0 4    0.5  source_out  RAMP        DN
    xsource_to_dump   2.5 4    0.5  source_out  source_dump DNB
    xsource_dump_keep 6.5 2.25 4    VDD         source_dump PCAS
    xroff             12.5 0.42 4   VDD         REFP        EN
    xenable_p         16.5 1   0.35 VDD         ENB         EN
}
set nmos_small {
    xsink_to_ramp    0.0 0.5 0.5  sink_out  RAMP        DN
    xsink_to_dump    2.5 0.5 0.5  sink_out  sink_dump   DNB
    xsink_dump       5.5 2   1    sink_dump VDD         tie
    xsink_dump_keep  10.5 1  6    VSS       sink_dump   NCAS
    xenable_n        15.0 0.5 0.15 VSS      ENB         EN
    xclamp           17.5 0.5 1   VSS       RAMP        ENB
    xsource_dump     20.5 1  2    VSS       source_dump tie
}
set yp_small 8.0
set yn_small -17.0

# met3 columns that join the two halves
set column_x0 71.0
set columns {RAMP source_dump ENB DN DNB EN VDD}

proc finger_x {position count} {
    global finger_pitch
    expr {($position - ($count - 1) / 2.0) * $finger_pitch}
}

# Find a finger's source and drain strips: drains face the row's centre
proc finger_strips {position count} {
    global unit_l
    set x [finger_x $position $count]
    set left [strip $x 1 $unit_l 0]
    set right [strip $x 1 $unit_l 1]
    if {$position < $count / 2} { return [list $left $right] }
    return [list $right $left]
}

# Place one matched row of single fingers with its cascode row and dummies
proc matched_row {prefix type order units y_unit y_cas nominal cas_w} {
    global unit_l cas_l finger_pitch cas_dummy_offset
    array set width {}
    foreach {name w drain out ymid} $units { set width($name) $w }
    set count [llength $order]
    set seen {}
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $order $i]
        set x [finger_x $i $count]
        set copy [expr {[lsearch -all $seen $name] eq "" ? "a" : "b"}]
        lappend seen $name
        device ${name}_$copy $type $x $y_unit [list w $width($name) l $unit_l nf 1 botc 0]
        device ${name}_cascode_$copy $type $x $y_cas [list w $cas_w l $cas_l nf 2 topc 0]
    }
    set edge [finger_x [expr {$count - 1}] $count]
    foreach side {-1 1} end {left right} {
        device ${prefix}_dummy_$end $type [expr {$side * ($edge + $finger_pitch)}] $y_unit \
            [list w $nominal l $unit_l nf 1 botc 0]
        device ${prefix}_cascode_dummy_$end $type [expr {$side * ($edge + $cas_dummy_offset)}] $y_cas \
            [list w $cas_w l $cas_l nf 1 topc 0]
    }
}

# Wire one matched row: rails, gate straps, unit drains to cascode sources, cascode drains to tracks
proc wire_row {type order units y_unit y_cas nominal cas_w rail tracks_name} {
    global unit_l cas_l finger_pitch cas_dummy_offset
    upvar #0 $tracks_name track
    array set width {}
    array set out {}
    foreach {name w drain output ymid} $units {
        set width($name) $w
        set out($name) $output
        set mid($name) $ymid
    }
    set count [llength $order]
    set pitch [expr {$unit_l + 0.29}]
    set cas_gate [expr {$y_cas - [gate_offset $type $cas_w]}]
    set strap [expr {$y_unit + [gate_offset $type $nominal]}]
    set rail_y [lindex $rail 0]
    set ysource [expr {$y_cas - $cas_w / 2.0 + 0.35}]

    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $order $i]
        set x [finger_x $i $count]
        set w $width($name)
        lassign [finger_strips $i $count] xs xd
        set drains($i) $xd

        # run the source strip to the rail
        vwire m1 $xs $rail_y [expr {$y_unit - $w / 2.0}]

        # lift a narrow unit's gate contact to the strap
        set gate [expr {$y_unit + [gate_offset $type $w]}]
        if {$gate < $strap - 0.01} {
            rect m1 [expr {$x - 4.98}] [expr {$gate - 0.115}] [expr {$x + 4.98}] $strap
        }

        # join the drain to the cascode sources on met3, and to the unit's other finger on met2
        # The met3 is as wide as the via pads, so that no notch forms between them.
        set ydrain [expr {$y_unit + $w / 2.0 - 0.35}]
        stack $xd $ydrain
        rect m3 [expr {$xd - 0.2}] [expr {$ydrain - 0.2}] [expr {$xd + 0.2}] [expr {$ysource + 0.2}]
        via2 $xd $ysource
        foreach k {0 2} { via1 [strip $x 2 $cas_l $k] $ysource }
        hwire m2 [expr {min($xd, $x - $cas_l - 0.29)}] [expr {max($xd, $x + $cas_l + 0.29)}] $ysource
        via2 $xd $mid($name)
        lappend fingers($name) $xd

        # raise the cascode drain to its track
        set ytrack $track($out($name))
        vwire m1 $x [expr {$y_cas + $cas_w / 2.0 - 0.1}] [expr {$ytrack + 0.115}]
        via1 $x $ytrack
    }

    # merge the met3 of the two centre drains, which are 0.6 um apart on one net
    set left [expr {$count / 2 - 1}]
    set right [expr {$count / 2}]
    set ydrain [expr {$y_unit + $nominal / 2.0 - 0.35}]
    rect m3 $drains($left) [expr {$ydrain - 0.2}] $drains($right) [expr {$ysource + 0.2}]

    # run each unit's drain track between its two fingers
    foreach name [array names fingers] {
        hwire m2 [lindex $fingers($name) 0] [lindex $fingers($name) end] $mid($name)
    }

    # strap the unit gates and the cascode gates on met1
    set first [expr {[finger_x 0 $count] - $pitch / 2.0 + 0.175}]
    set last [expr {[finger_x [expr {$count - 1}] $count] + $pitch / 2.0 - 0.175}]
    rect m1 $first [expr {$strap - 0.115}] $last [expr {$strap + 0.115}]
    set first [expr {[finger_x 0 $count] - $cas_l - 0.29 + 0.175}]
    set last [expr {[finger_x [expr {$count - 1}] $count] + $cas_l + 0.29 - 0.175}]
    rect m1 $first [expr {$cas_gate - 0.115}] $last [expr {$cas_gate + 0.115}]

    # tie the dummies' gates to their strips and the strips to the rails
    set edge [finger_x [expr {$count - 1}] $count]
    foreach side {-1 1} {
        set x [expr {$side * ($edge + $finger_pitch)}]
        set half [expr {$pitch / 2.0 + 0.115}]
        rect m1 [expr {$x - $half}] [expr {$strap - 0.6}] [expr {$x + $half}] [expr {$strap + 0.115}]
        foreach k {0 1} {
            vwire m1 [strip $x 1 $unit_l $k] $rail_y [expr {$y_unit - $nominal / 2.0}]
        }
        set x [expr {$side * ($edge + $cas_dummy_offset)}]
        set half [expr {($cas_l + 0.29) / 2.0 + 0.115}]
        rect m1 [expr {$x - $half}] [expr {$cas_gate - 0.115}] [expr {$x + $half}] [expr {$cas_gate + 0.6}]
        foreach k {0 1} {
            vwire m1 [strip $x 1 $cas_l $k] [expr {$y_cas + $cas_w / 2.0 - 0.1}] [lindex $rail 1]
        }
    }
    return [list $strap $cas_gate]
}

# place the PMOS row, A B C C B A, and the NMOS row, A B B A
puts "current_source: placing the matched rows"
matched_row p $pfet $pmos_order $pmos_units $yp_unit $yp_cas 10 5
matched_row n $nfet $nmos_order $nmos_units $yn_unit $yn_cas 5 2.5

# place the switches, dumps, clamp and enable inverter, gates below
puts "current_source: placing the switches"
foreach {name x w l left right gate} $pmos_small {
    device $name $pfet [expr {$switch_x0 + $x}] $yp_small [list w $w l $l nf 1 topc 0]
}
foreach {name x w l left right gate} $nmos_small {
    device $name $nfet [expr {$switch_x0 + $x}] $yn_small [list w $w l $l nf 1 topc 0]
}

# draw the n-tap ring and well around the PMOS half, the p-tap ring around the NMOS half
puts "current_source: drawing guard rings"
lassign $p_ring x1 y1 x2 y2
ring $x1 $y1 $x2 $y2 nsd nsc nwell
rect nwell [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
lassign $n_ring x1 y1 x2 y2
ring $x1 $y1 $x2 $y2 psd psc psub

# wire the matched rows
puts "current_source: wiring the matched rows"
lassign [wire_row $pfet $pmos_order $pmos_units $yp_unit $yp_cas 10 5 \
    [list [lindex $p_ring 1] [lindex $p_ring 3]] track_p] p_strap p_cas_gate
lassign [wire_row $nfet $nmos_order $nmos_units $yn_unit $yn_cas 5 2.5 \
    [list [lindex $n_ring 1] [lindex $n_ring 3]] track_n] n_strap n_cas_gate

# run the output tracks along each row
set xsink_gate [finger_x 0 4]
hwire m2 [finger_x 0 6] [finger_x 5 6] $track_p(REFP)
hwire m2 [finger_x 1 6] [finger_x 4 6] $track_p(source_out)
hwire m2 $xsink_gate [finger_x 3 6] $track_p(sink_gate)
hwire m2 [finger_x 0 4] [finger_x 3 4] $track_n(sink_gate)
hwire m2 [finger_x 1 4] [finger_x 2 4] $track_n(sink_out)

# drop REFP from its track to the unit gates at both ends of the row
foreach x [list [finger_x 0 6] [finger_x 5 6]] {
    stack $x $p_strap
    vwire m3 $x $p_strap $track_p(REFP)
    stack $x $track_p(REFP)
}

# carry sink_gate from the copy cascodes to the NMOS row on met3
# The column stands over an NMOS reference finger, whose cascode drain is on the same net.
stack $xsink_gate $track_p(sink_gate)
stack $xsink_gate $track_n(sink_gate)
stack $xsink_gate $n_strap
vwire m3 $xsink_gate $n_strap $track_p(sink_gate)

# bring PCAS and NCAS from the cascode straps to the switch gate tracks
set last_finger [finger_x 5 6]
set xpcas [expr {$last_finger + 0.8}]
stack $xpcas $p_cas_gate
via2 $xpcas $gate_p(PCAS)
vwire m3 $xpcas $gate_p(PCAS) $p_cas_gate
set xncas [expr {[finger_x 3 4] + 0.8}]
stack $xncas $n_cas_gate
via2 $xncas $gate_n(NCAS)
vwire m3 $xncas $gate_n(NCAS) $n_cas_gate

# Wire one small device's strips up to their tracks and its gate down to its track
proc wire_small {type x y w l left right gate tracks_name gates_name ring_y} {
    upvar #0 $tracks_name track $gates_name gate_track
    set top [expr {$y + $w / 2.0 - 0.1}]
    foreach net [list $left $right] k {0 1} {
        set sx [strip $x 1 $l $k]
        if {$net eq "VDD" && [string match *pfet* $type] || $net eq "VSS"} {
            vwire m1 $sx $top $ring_y
        } else {
            vwire m1 $sx $top [expr {$track($net) + 0.115}]
            via1 $sx $track($net)
        }
    }
    set pad [expr {$y - [gate_offset $type $w]}]
    if {$gate eq "tie"} {
        rect m1 [expr {$x - 0.2}] [expr {$pad - 0.115}] [expr {[strip $x 1 $l 1] + 0.115}] [expr {$y - $w / 2.0 + 0.2}]
    } else {
        vwire m1 $x [expr {$gate_track($gate) - 0.115}] $pad
        via1 $x $gate_track($gate)
    }
}

# wire the switches
puts "current_source: wiring the switches"
foreach {name x w l left right gate} $pmos_small {
    wire_small $pfet [expr {$switch_x0 + $x}] $yp_small $w $l $left $right $gate \
        track_p gate_p [lindex $p_ring 3]
}
foreach {name x w l left right gate} $nmos_small {
    wire_small $nfet [expr {$switch_x0 + $x}] $yn_small $w $l $left $right $gate \
        track_n gate_n [lindex $n_ring 3]
}

# Find the span of a net's pins on a track, from the small devices
proc small_span {devices net} {
    global switch_x0
    set xs {}
    foreach {name x w l left right gate} $devices {
        set x [expr {$switch_x0 + $x}]
        if {$left eq $net} { lappend xs [strip $x 1 $l 0] }
        if {$right eq $net} { lappend xs [strip $x 1 $l 1] }
        if {$gate eq $net} { lappend xs $x }
    }
    return $xs
}

# run each switch track from its pins to its met3 column or to the matched rows
set index 0
foreach net $columns {
    set column($net) [expr {$column_x0 + $index * 0.8}]
    incr index
}
foreach {net y} [concat $tracks_p $gates_p] {
    set xs [small_span $pmos_small $net]
    if {[info exists column($net)]} { lappend xs $column($net) }
    if {$net eq "REFP"} { lappend xs [finger_x 5 6] }
    if {$net eq "source_out"} { lappend xs [finger_x 4 6] }
    if {$net eq "PCAS"} { lappend xs $xpcas }
    if {[llength $xs] < 2 || $net eq "sink_gate"} { continue }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}
foreach {net y} [concat $tracks_n $gates_n] {
    set xs [small_span $nmos_small $net]
    if {[info exists column($net)]} { lappend xs $column($net) }
    if {$net eq "sink_out"} { lappend xs [finger_x 2 4] }
    if {$net eq "NCAS"} { lappend xs $xncas }
    if {[llength $xs] < 2 || $net eq "sink_gate"} { continue }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# join the halves on the met3 columns
foreach net $columns {
    set x $column($net)
    set ys {}
    foreach {name y} [concat $tracks_p $gates_p] { if {$name eq $net} { lappend ys $y } }
    foreach {name y} [concat $tracks_n $gates_n] { if {$name eq $net} { lappend ys $y } }
    if {$net eq "VDD"} {
        lappend ys [lindex $p_ring 1]
        via1 $x [lindex $p_ring 1]
    }
    foreach y $ys { via2 $x $y }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# label the ports
puts "current_source: labelling ports"
set port_x 40.0
foreach {name layer x1 y1 x2 y2} [list \
    VDD metal1 0.0 [expr {[lindex $p_ring 3] - 0.05}] 1.0 [expr {[lindex $p_ring 3] + 0.05}] \
    VSS metal1 0.0 [expr {[lindex $n_ring 1] - 0.05}] 1.0 [expr {[lindex $n_ring 1] + 0.05}] \
    VSS locali 2.0 [expr {[lindex $n_ring 1] - 0.05}] 3.0 [expr {[lindex $n_ring 1] + 0.05}] \
    REFP metal2 $port_x [expr {$track_p(REFP) - 0.1}] [expr {$port_x + 0.4}] [expr {$track_p(REFP) + 0.1}] \
    PCAS metal2 $port_x [expr {$gate_p(PCAS) - 0.1}] [expr {$port_x + 0.4}] [expr {$gate_p(PCAS) + 0.1}] \
    NCAS metal2 $port_x [expr {$gate_n(NCAS) - 0.1}] [expr {$port_x + 0.4}] [expr {$gate_n(NCAS) + 0.1}] \
    RAMP metal2 [expr {$switch_x0 + 8}] [expr {$track_p(RAMP) - 0.1}] [expr {$switch_x0 + 8.4}] [expr {$track_p(RAMP) + 0.1}] \
    DN metal2 [expr {$switch_x0 + 8}] [expr {$gate_p(DN) - 0.1}] [expr {$switch_x0 + 8.4}] [expr {$gate_p(DN) + 0.1}] \
    DNB metal2 [expr {$switch_x0 + 8}] [expr {$gate_p(DNB) - 0.1}] [expr {$switch_x0 + 8.4}] [expr {$gate_p(DNB) + 0.1}] \
    EN metal2 [expr {$switch_x0 + 14}] [expr {$gate_p(EN) - 0.1}] [expr {$switch_x0 + 14.4}] [expr {$gate_p(EN) + 0.1}]] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# save, write and check the cell
finish $top
