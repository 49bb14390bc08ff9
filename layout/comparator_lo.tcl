# Lower threshold comparator layout

# Delete the cells an earlier run saved here, or load reads them back.
foreach old [glob -nocomplain comparator_lo*.mag] { file delete $old }
drc off
load comparator_lo
puts "comparator_lo: drawing"

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Draw a via1 whose extra metal1 runs along dir (v or h) and metal2 across it
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
}

# Draw a via2 with its metal2 and metal3 landings
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Draw a tap ring on a centreline rectangle: diffusion, contacts, li and metal1
proc ring {tap x1 y1 x2 y2} {
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        foreach {layer half} [list $tap 0.205 ${tap}cont 0.085 locali 0.165 viali 0.085 metal1 0.145] {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        }
    }
}

# Generate a device once and return its cell, renamed after its role
proc device {role dev params} {
    box 0um 0um 0um 0um
    set before [cellname list children comparator_lo]
    magic::gencell sky130::$dev scratch {*}$params
    foreach child [cellname list children comparator_lo] {
        if {[lsearch -exact $before $child] < 0} { set cell $child }
    }
    select cell scratch
    delete
    cellname rename $cell comparator_lo_$role
    return comparator_lo_$role
}

# Place a device by its diffusion centre
# The generator centres a cell on its poly, so a device with gate contacts on
# one side only sits 0.155 um (NMOS) or 0.18 um (PMOS) off its diffusion.
proc place {cell instance x y kind side} {
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set origin [expr {$side eq "top" ? $y + $shift : $y - $shift}]
    box [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
    identify $instance
}

# Label a port on a drawn shape
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# generate the devices
puts "comparator_lo: generating devices"
set pair_upper [device pair_upper sky130_fd_pr__pfet_01v8_lvt {w 7.5 l 1.2 nf 10 guard 0 topc 0 botc 1}]
set pair_lower [device pair_lower sky130_fd_pr__pfet_01v8_lvt {w 7.5 l 1.2 nf 10 guard 0 topc 1 botc 0}]
set mirror [device mirror sky130_fd_pr__nfet_01v8_lvt {w 3.75 l 5 nf 4 guard 0 topc 1 botc 0}]
set mirror_dummy [device mirror_dummy sky130_fd_pr__nfet_01v8_lvt {w 3.75 l 5 nf 1 guard 0 topc 1 botc 0}]
set tail [device tail sky130_fd_pr__pfet_01v8_lvt {w 4 l 2 nf 3 guard 0 topc 1 botc 0}]
set gain_load [device gain_load sky130_fd_pr__pfet_01v8_lvt {w 4 l 2 nf 1 guard 0 topc 1 botc 0}]
set clamp [device clamp sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}]
set gain [device gain sky130_fd_pr__nfet_01v8_lvt {w 1.65 l 1 nf 1 guard 0 topc 0 botc 1}]
set x_off [device x_off sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}]
set y_off [device y_off sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0}]
set inverter_n [device inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set inverter_p [device inverter_p sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1 guard 0 topc 0 botc 1}]
set enable_n [device enable_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set enable_p [device enable_p sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1}]

# place the input pair, two cross-coupled rows with a dummy at each end
# The fingers pair up on shared drains (A A B B B B A A), so each row ends on a
# TAIL strip that the end dummy can share.
puts "comparator_lo: input pair"
set row1 0.0
set row2 -10.8
place $pair_upper xpair1 0 $row1 p bot
place $pair_lower xpair2 0 $row2 p top
proc strip {k} { return [expr {-7.45 + 1.49 * $k}] }
proc finger {f} { return [expr {-6.705 + 1.49 * $f}] }
set row1_nets {T T X T D T D T X T T}
set row2_nets {T T D T X T X T D T T}
array set track1 [list D [expr {$row1 + 2.2}] T $row1 X [expr {$row1 - 2.2}]]
array set track2 [list X [expr {$row2 + 2.2}] T $row2 D [expr {$row2 - 2.2}]]

# run the drain and source tracks over each row
rect metal2 -7.65 [expr {$row1 - 0.2}] 7.65 [expr {$row1 + 0.2}]
rect metal2 -4.67 [expr {$track1(X) - 0.2}] 15.315 [expr {$track1(X) + 0.2}]
rect metal2 -2.435 [expr {$track1(D) - 0.2}] 11.895 [expr {$track1(D) + 0.2}]
rect metal2 -7.65 [expr {$row2 - 0.2}] 7.65 [expr {$row2 + 0.2}]
rect metal2 -1.69 [expr {$track2(X) - 0.2}] 1.69 [expr {$track2(X) + 0.2}]
rect metal2 -4.67 [expr {$track2(D) - 0.2}] 4.67 [expr {$track2(D) + 0.2}]
for {set k 0} {$k <= 10} {incr k} {
    via1 [strip $k] $track1([lindex $row1_nets $k])
    via1 [strip $k] $track2([lindex $row2_nets $k])
}

# strap the gates in the channel, INP above INN
# Each device gets four short and four long stubs: row 1 reaches INP directly
# and row 2 reaches INN directly. The two rows' stubs sit 0.3 um either side of
# the finger centre, so crossing stubs never meet.
set inp_y -4.85
set inn_y -5.75
rect metal2 -9.7 [expr {$inp_y - 0.2}] 5.75 [expr {$inp_y + 0.2}]
rect metal2 -9.7 [expr {$inn_y - 0.2}] 5.75 [expr {$inn_y + 0.2}]
set row1_pad [expr {$row1 - 4.07}]
set row2_pad [expr {$row2 + 4.07}]
proc stubs {f row1_y row2_y} {
    global row1_pad row2_pad
    set x [expr {[finger $f] - 0.3}]
    rect metal1 [expr {$x - 0.13}] [expr {$row1_y - 0.18}] [expr {$x + 0.13}] $row1_pad
    via1 $x $row1_y
    set x [expr {[finger $f] + 0.3}]
    rect metal1 [expr {$x - 0.13}] $row2_pad [expr {$x + 0.13}] [expr {$row2_y + 0.18}]
    via1 $x $row2_y
}
foreach f {1 2 7 8} { stubs $f $inp_y $inn_y }
foreach f {3 4 5 6} { stubs $f $inn_y $inp_y }

# tie the dummy gates to their outer TAIL strips
foreach sign {-1 1} {
    set inner [expr {$sign * 6.125}]
    set edge [expr {$sign * 7.565}]
    rect metal1 $edge [expr {$row1_pad - 0.115}] [expr {$sign * 7.335}] [expr {$row1 - 3.75}]
    rect metal1 $edge [expr {$row1_pad - 0.115}] $inner [expr {$row1_pad + 0.115}]
    rect metal1 $edge [expr {$row2 + 3.75}] [expr {$sign * 7.335}] [expr {$row2_pad + 0.115}]
    rect metal1 $edge [expr {$row2_pad - 0.115}] $inner [expr {$row2_pad + 0.115}]
}

# tie the TAIL well with its own n-tap ring, joined to the end strips
ring nsubdiff -8.1 [expr {$row2 - 4.385}] 8.1 [expr {$row1 + 4.385}]
rect nwell -8.485 [expr {$row2 - 4.77}] 8.485 [expr {$row1 + 4.77}]
foreach y [list $row1 $row2] {
    rect metal1 -8.1 [expr {$y - 0.15}] -7.45 [expr {$y + 0.15}]
    rect metal1 7.45 [expr {$y - 0.15}] 8.1 [expr {$y + 0.15}]
}

# place the mirror load, D A B B A D with dummies of their own
puts "comparator_lo: mirror load"
set mirror_y -18.8
place $mirror xmirror 0 $mirror_y n top
place $mirror_dummy xmirror_left -13.815 $mirror_y n top
place $mirror_dummy xmirror_right 13.815 $mirror_y n top
set mirror_pad [expr {$mirror_y + 2.15}]

# join the outer drains to their gates and every gate to the D strap
rect metal1 -10.695 [expr {$mirror_y + 1.875}] -10.3 [expr {$mirror_pad + 0.115}]
rect metal1 10.3 [expr {$mirror_y + 1.875}] 10.695 [expr {$mirror_pad + 0.115}]
rect metal2 -10.6 [expr {$mirror_pad - 0.2}] 10.6 [expr {$mirror_pad + 0.2}]
foreach x {-7.935 -2.645 2.645 7.935} { via1 $x $mirror_pad h }

# tie the sources and the dummies to VSS
set vss_y [expr {$mirror_y - 0.9}]
rect metal1 -16.575 [expr {$mirror_y + 1.875}] -16.2 [expr {$mirror_pad + 0.115}]
rect metal1 16.2 [expr {$mirror_y + 1.875}] 16.575 [expr {$mirror_pad + 0.115}]
rect metal2 -17.31 [expr {$vss_y - 0.2}] 17.31 [expr {$vss_y + 0.2}]
foreach x {-17.11 -16.46 -11.17 -5.29 5.29 11.17 16.46 17.11} { via1 $x $vss_y }

# bring the output drain up to the X riser
via1 0 [expr {$mirror_y - 0.3}]
rect metal2 -0.19 [expr {$mirror_y - 0.43}] 0.19 [expr {$mirror_y + 0.29}]
via2 0 [expr {$mirror_y + 0.1}]

# surround the mirror with the p-tap ring
ring psubdiff -17.11 -21.31 17.11 -15.955

# run the X, D and TAIL risers between the pair, the mirror and the tail
puts "comparator_lo: risers"
rect metal3 -0.2 [expr {$mirror_y + 0.1 - 0.19}] 0.2 [expr {$track1(X) + 0.19}]
foreach y [list $track1(X) $track2(X)] { via2 0 $y }
rect metal3 -2.435 [expr {$mirror_pad - 0.2}] -2.035 [expr {$track1(D) + 0.2}]
foreach y [list $track1(D) $track2(D) $mirror_pad] { via2 -2.235 $y }
set tail_row 9.4
set tail_y [expr {$tail_row - 1.0}]
rect metal3 2.035 [expr {$row2 - 0.2}] 2.435 [expr {$tail_y + 0.19}]
foreach y [list $row1 $row2 $tail_y] { via2 2.235 $y }

# place the clamp, the gain stage and the power-down switches on the X line
puts "comparator_lo: gain stage"
set x_line $track1(X)
place $clamp xclamp 11.3 -1.67 p bot
place $gain xgain 13.9 -1.1 n bot
place $x_off xxoff 15.53 $x_line n bot
place $y_off xyoff 15.53 -0.9 n top

# wire the clamp: gate and drain on X, source and its well on D
rect metal1 10.79 [expr {$x_line - 0.115}] 11.3 -1.46
via1 11.3 $x_line h
rect metal1 11.58 -1.88 11.81 -0.825
ring nsubdiff 10.255 -2.87 12.345 -0.825
rect nwell 9.87 -3.255 12.73 -0.44
rect metal2 11.495 -1.005 11.895 [expr {$track1(D) + 0.2}]
via1 11.695 -0.825 h

# land the gain gate and the X switch drain on the X line
via1 13.9 $x_line h
via1 15.135 $x_line

# start Y at the gain drain, take in the Y switch drain and rise on the spine
set spine 13.255
via1 $spine -0.9
via1 15.135 -0.9
rect metal2 $spine -1.1 15.315 -0.7

# bring ENB to both switch gates
set enb_x 16.4
rect metal1 15.3 -2.8 16.58 -2.57
via1 $enb_x -2.685 h
rect metal1 15.3 -0.53 16.58 -0.3
via1 $enb_x -0.415 h

# tie the switch and gain sources to the ring
rect metal1 15.81 -2.41 16.04 -0.69
rect metal1 14.43 -1.7 17.11 -1.4

# place the inverter and enable NMOS under their PMOS
set nmos_row 4.6
place $inverter_n xinvn $spine $nmos_row n top
place $enable_n xenbn 15.5 $nmos_row n top
set out_x 14.005
via1 $spine [expr {$nmos_row + 0.6}] h
rect metal1 13.36 [expr {$nmos_row - 0.13}] [expr {$out_x + 0.18}] [expr {$nmos_row + 0.13}]
via1 $out_x $nmos_row h
via1 15.5 [expr {$nmos_row + 0.56}] h
rect metal1 15.605 [expr {$nmos_row - 0.13}] [expr {$enb_x + 0.18}] [expr {$nmos_row + 0.13}]
via1 $enb_x $nmos_row h
rect metal1 12.92 3.4 17.11 3.7
rect metal1 12.92 3.4 13.15 [expr {$nmos_row - 0.25}]
rect metal1 15.165 3.4 15.395 [expr {$nmos_row - 0.21}]

# surround the gain stage with a p-tap ring that shares the mirror ring's top side
ring psubdiff 8.905 -15.955 17.11 5.965

# place the tail, the gain-stage load and the inverter and enable PMOS in the VDD well
puts "comparator_lo: tail and PMOS"
set pmos_row 8.45
place $tail xtail 0 $tail_row p top
place $gain_load xgload 10.9 $tail_row p top
place $inverter_p xinvp $spine $pmos_row p bot
place $enable_p xenbp 15.5 $pmos_row p bot

# take the tail drains to TAIL and every PMOS source to the VDD rail
set vdd_y [expr {$tail_row + 1.0}]
rect metal2 -3.635 [expr {$tail_y - 0.2}] 2.435 [expr {$tail_y + 0.2}]
foreach x {-3.435 1.145} { via1 $x $tail_y }
rect metal2 -4.5 [expr {$vdd_y - 0.2}] 17.11 [expr {$vdd_y + 0.2}]
rect metal1 12.82 [expr {$pmos_row + 0.5}] 13.05 [expr {$vdd_y + 0.18}]
rect metal1 15.065 [expr {$pmos_row + 0.21}] 15.295 [expr {$vdd_y + 0.18}]
foreach x {-4.5 -1.145 3.435 9.755 12.935 15.18 17.11} { via1 $x $vdd_y }

# strap PB across the tail and load gates
set pb_y [expr {$tail_row + 2.32}]
rect metal1 -3.27 [expr {$pb_y - 0.115}] 11.88 [expr {$pb_y + 0.115}]

# join the load drain to the inverter gate and the top of the Y spine
set inverter_pad [expr {$pmos_row - 0.82}]
via1 $spine [expr {$inverter_pad - 0.075}] h
rect metal1 11.93 [expr {$inverter_pad - 0.205}] $spine [expr {$inverter_pad + 0.055}]
rect metal2 [expr {$spine - 0.2}] -1.08 [expr {$spine + 0.2}] [expr {$inverter_pad + 0.105}]

# run OUT, EN and ENB up between the NMOS and PMOS rows
rect metal1 13.46 [expr {$pmos_row - 0.13}] [expr {$out_x + 0.18}] [expr {$pmos_row + 0.13}]
via1 $out_x $pmos_row h
rect metal2 [expr {$out_x - 0.2}] [expr {$nmos_row - 0.18}] [expr {$out_x + 0.2}] [expr {$pmos_row + 0.18}]
set enable_pad [expr {$pmos_row - 0.53}]
via1 15.5 [expr {$enable_pad - 0.075}] h
rect metal2 15.3 [expr {$nmos_row + 0.38}] 15.7 [expr {$enable_pad + 0.105}]
rect metal1 15.705 [expr {$pmos_row - 0.13}] [expr {$enb_x + 0.18}] [expr {$pmos_row + 0.13}]
via1 $enb_x $pmos_row h
rect metal2 [expr {$enb_x - 0.2}] -2.865 [expr {$enb_x + 0.2}] [expr {$pmos_row + 0.18}]

# surround the VDD well with its n-tap ring
ring nsubdiff -4.5 6.735 17.11 12.39
rect nwell -4.885 6.35 17.495 12.775

# label the ports
puts "comparator_lo: ports"
pin VDD metal1 0 12.245 1 12.535
pin VSS metal1 -1 -21.455 0 -21.165
pin VSS locali -3 -21.475 -2 -21.145
pin INP metal2 -9.7 [expr {$inp_y - 0.2}] -9.3 [expr {$inp_y + 0.2}]
pin INN metal2 -9.7 [expr {$inn_y - 0.2}] -9.3 [expr {$inn_y + 0.2}]
pin PB metal1 -1 [expr {$pb_y - 0.115}] 1 [expr {$pb_y + 0.115}]
pin EN metal2 15.3 6.25 15.7 6.45
pin OUT metal2 [expr {$out_x - 0.2}] 6.25 [expr {$out_x + 0.2}] 6.45

# save, check and write the cell
select top cell
save comparator_lo
foreach child [cellname list children comparator_lo] { load $child; save $child }
load comparator_lo
select top cell
puts "comparator_lo: bounding box [box values]"
drc on
drc style drc(full)
drc check
drc catchup
puts "comparator_lo: magic drc errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "comparator_lo: drc $why at $boxes" }
gds write ../../gds/comparator_lo.gds
puts "comparator_lo: wrote ../../gds/comparator_lo.gds"
quit -noprompt
