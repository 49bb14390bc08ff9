# Ramp direction latch layout

set top latch
drc off
snap internal

# start from an empty cell, since load would read back the last run's cell
file delete -force $top.mag
load $top
puts "latch: drawing"

# shared drawing helpers and device placement
source [file join [file dirname [info script]] common draw.tcl]
source [file join [file dirname [info script]] common place.tcl]

# metal 3 risers
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# columns, each a PMOS over an NMOS on one gate: gate net, PMOS name and width, NMOS name and width
# The PMOS diffusions share a bottom edge and the NMOS diffusions a top edge, with the gate
# contacts facing the routing channel between the rows.
set columns {
    EN        xenable_p 1 xenable_n 0.5
    RESET     xbar_p1   2 xbar_n1   0.5
    state     xbar_p2   2 xbar_n2   0.5
    ENB       xstate_p1 3 xstate_n3 0.5
    SET       xstate_p2 3 xstate_n1 0.5
    state_bar xstate_p3 3 xstate_n2 0.5
    state     xbuffer_p 2 xbuffer_n 1
    buffer    xdn_p     2 xdn_n     1
    state     xdnb_p    2 xdnb_n    1
    buffer    xout_p    4 xout_n    2
}

# column pitch, PMOS strip offset and NMOS strip offset from the gate
set pitch 1.5
set pdx 0.32
set ndx 0.22
set drain_offset 0.7

# row edges, gate contacts and channel tracks
set pbottom 0.0
set ntop -3.6
set ppad [expr {$pbottom - 0.32}]
set npad [expr {$ntop + 0.275}]
set tracks {-1.0 -1.6 -2.2 -2.8}

# rings: n-tap round the PMOS row, p-tap round the whole latch
set nring {-1.2 -1.2 14.7 4.8}
set pring {-2.4 -6.4 15.9 6.0}
set left_edge -3.0
set right_edge 16.5

# place the devices
puts "latch: placing [expr {[llength $columns] / 5 * 2}] devices"
set column 0
foreach {gate pname pw nname nw} $columns {
    set x [expr {$column * $pitch}]
    device $pname $pfet $x [expr {$pbottom + $pw / 2.0}] [list w $pw l 0.35 nf 1 topc 0 botc 1]
    device $nname $nfet $x [expr {$ntop - $nw / 2.0}] [list w $nw l 0.15 nf 1 topc 1 botc 0]
    set gate_x($column) $x
    set drain_x($column) [expr {$x + $drain_offset}]
    set pwidth($column) $pw
    set nwidth($column) $nw
    incr column
}

# draw the p-tap ring first and clear its substrate marker, then the n-tap ring inside it
puts "latch: drawing guard rings"
ring {*}$pring psd psc psub
lassign $pring px1 py1 px2 py2
box [um [expr {$px1 - 0.5}]] [um [expr {$py1 - 0.5}]] [um [expr {$px2 + 0.5}]] [um [expr {$py2 + 0.5}]]
erase pwell
ring {*}$nring nsd nsc nwell
set vdd_y [lindex $nring 3]
set vss_y $py1

# run the NMOS sources to the p-tap ring
foreach column [array names gate_x] {
    set x [expr {$gate_x($column) - $ndx}]
    rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$ntop - $nwidth($column)}]
}

# run the PMOS sources to the n-tap ring, except in the series stacks
foreach column {0 1 3 6 7 8 9} {
    set x [expr {$gate_x($column) - $pdx}]
    rect m1 [expr {$x - 0.115}] [expr {$pbottom + $pwidth($column)}] [expr {$x + 0.115}] $vdd_y
}

# join the series PMOS: RESET then state, and ENB then SET then state_bar
puts "latch: wiring the stacks"
foreach column {1 3 4} {
    set y [expr {$pbottom + $pwidth($column) / 2.0}]
    rect m1 [expr {$gate_x($column) + $pdx - 0.115}] [expr {$y - 0.15}] \
        [expr {$gate_x([expr {$column + 1}]) - $pdx + 0.115}] [expr {$y + 0.15}]
}

# bring every gate onto a riser across the channel
puts "latch: wiring gates and drains"
foreach column [array names gate_x] {
    stack $gate_x($column) $ppad
    stack $gate_x($column) $npad
    riser $gate_x($column) $npad $ppad
}

# bring the drains onto risers beside the gates
# A column whose PMOS drain is inside a stack takes only its NMOS drain to the channel.
proc drain {column side} {
    global gate_x drain_x pdx ndx pbottom ntop pwidth nwidth
    if {$side eq "p"} {
        set strip [expr {$gate_x($column) + $pdx}]
        set y [expr {$pbottom + $pwidth($column) / 2.0}]
    } else {
        set strip [expr {$gate_x($column) + $ndx}]
        set y [expr {$ntop - $nwidth($column) / 2.0}]
    }
    via1 $strip $y
    rect m2 [expr {$strip - 0.13}] [expr {$y - 0.19}] [expr {$drain_x($column) + 0.14}] [expr {$y + 0.19}]
    via2 $drain_x($column) $y
    return $y
}
foreach column [array names gate_x] {
    set top_y [expr {[lindex $tracks 0] + 0.15}]
    if {$column ni {1 3 4}} { set top_y [drain $column p] }
    set bottom_y [drain $column n]
    riser $drain_x($column) $bottom_y $top_y
}

# channel tracks: net, track, then each pin as g (gate) or d (drain) with its column,
# or left and right for a port at the block's edge
set routes {
    {EN        0 left g0}
    {state_bar 0 d1 d2 g5}
    {buffer    0 d6 g7 g9}
    {RESET     1 left g1}
    {state     1 g2 d3 d4 d5 g6 g8}
    {OUT       1 d9 right}
    {SET       2 left g4}
    {DN        2 d7 right}
    {ENB       3 d0 g3}
    {DNB       3 d8 right}
}
foreach route $routes {
    set pins [lassign $route net track]
    set y [lindex $tracks $track]
    set xs {}
    foreach pin $pins {
        switch -glob $pin {
            left  { lappend xs $left_edge; set port($net) [list $left_edge $y] }
            right { lappend xs $right_edge; set port($net) [list [expr {$right_edge - 0.4}] $y] }
            g*    { set x $gate_x([string range $pin 1 end]); via2 $x $y; lappend xs $x }
            d*    { set x $drain_x([string range $pin 1 end]); via2 $x $y; lappend xs $x }
        }
    }
    set xs [lsort -real $xs]
    set x1 [expr {max([lindex $xs 0] - 0.14, $left_edge)}]
    set x2 [expr {min([lindex $xs end] + 0.14, $right_edge)}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# label the ports
puts "latch: labelling ports"
foreach net {EN RESET SET DN DNB OUT} {
    lassign $port($net) x y
    box [um $x] [um [expr {$y - 0.15}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.15}]]
    label $net c metal2
    port make
}
foreach {name layer x1 y1 x2 y2} [list \
    VDD metal1 6.0 [expr {$vdd_y - 0.05}] 7.0 [expr {$vdd_y + 0.05}] \
    VSS metal1 6.0 [expr {$vss_y - 0.05}] 7.0 [expr {$vss_y + 0.05}] \
    VSS locali 8.0 [expr {$vss_y - 0.05}] 9.0 [expr {$vss_y + 0.05}]] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# save, write and check the cell
finish $top
