# Device placement

# place a generated device with its diffusion centred on x, y
# A device drawn without its top or bottom gate contacts is centred on its bounding box, so
# its diffusion sits off the cell origin by half the missing contact's reach. Devices of the
# same type and size share one generated cell.
proc device {name type x y params} {
    set params [dict merge {guard 0 topc 1 botc 1} $params]
    set reach [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    if {![dict get $params topc]} { set y [expr {$y - $reach}] }
    if {![dict get $params botc]} { set y [expr {$y + $reach}] }
    set cell [generate $name $type $params]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# source and drain strips, and fingers, of a device centred on x
proc strip {x nf l k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc finger {x nf l j} { expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)} }
