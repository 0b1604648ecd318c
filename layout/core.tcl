units microns
drc off
addpath ../ota
addpath ../bias

# SUBCELLS
# Pins are found by their labels, so the wires below follow the subcells.
proc pins {cell nets} {
    load $cell
    select top cell
    set found [dict create bounds [box values]]
    foreach net $nets {
        if {[catch {findlabel $net}]} {
            error "$cell has no label $net"
        }
        dict set found $net [box values]
    }
    return $found
}

set bias_nets {vbp vbpc vbp_out vtrack vdd vss}
set ota [pins ota [concat $bias_nets {inp inn out rst rst_b}]]
set bias [pins bias $bias_nets]

# PLACEMENT
# The bias block sits left of the OTA, raised so that the replica MT2 is level
# with the driver M6 it copies. Both centres are from the subcells' scripts.
set driver_y 107.37
set replica_y 84.885
set gap 10.0

lassign [dict get $bias bounds] bias_left bias_bottom bias_right bias_top
lassign [dict get $ota bounds] ota_left ota_bottom ota_right ota_top
set bias_x [expr {-$bias_right}]
set bias_y [expr {$driver_y - $replica_y}]
set ota_x [expr {$gap - $ota_left}]

load core -force
box values 0 0 0 0
getcell bias
identify xbias
select cell xbias
move to [expr {$bias_x + $bias_left}] [expr {$bias_y + $bias_bottom}]
box values 0 0 0 0
getcell ota
identify xota
select cell xota
move to [expr {$ota_x + $ota_left}] $ota_bottom
select clear

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A pin rectangle of a subcell, moved to where the subcell sits
proc moved {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A grid of Via3 cuts over a Metal3 to Metal4 overlap
proc vias {x1 y1 x2 y2} {
    set columns [expr {max(1, int(($x2 - $x1 - 0.1) / 0.6))}]
    set rows [expr {max(1, int(($y2 - $y1 - 0.1) / 0.6))}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($columns - 1) * 0.3}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($rows - 1) * 0.3}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * 0.6}]
            set y [expr {$y0 + $j * 0.6}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# BIAS LINES AND SUPPLIES ACROSS THE GAP
# Each net leaves the bias block on Metal3 at its pin, climbs to its own
# Metal4 track in the gap and enters the OTA on Metal3 at its pin.
set tracks {vdd 1.5 vbp 3.5 vbpc 4.75 vbp_out 6.0 vtrack 7.25 vss 8.75}
foreach net $bias_nets {
    set track [dict get $tracks $net]
    set half [expr {$net in {vdd vss} ? 0.75 : 0.3}]
    lassign [moved [dict get $bias $net] $bias_x $bias_y] bx1 by1 bx2 by2
    lassign [moved [dict get $ota $net] $ota_x 0] ox1 oy1 ox2 oy2
    set left [expr {$track - $half}]
    set right [expr {$track + $half}]

    rect m3 $bx1 $by1 $right $by2
    rect m3 $left $oy1 $ox2 $oy2
    rect m4 $left [expr {min($by1, $oy1)}] $right [expr {max($by2, $oy2)}]
    vias $left $by1 $right $by2
    vias $left $oy1 $right $oy2

    # the net's name in the top cell, and a port where core has one
    box values [snap $left] [snap $oy1] [snap $right] [snap $oy2]
    label $net c m3
    if {$net in {vdd vss}} {
        select area label
        port make
        select clear
    }
}

# SIGNAL PORTS
foreach net {inp inn out rst rst_b} {
    lassign [moved [dict get $ota $net] $ota_x 0] x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    label $net c m3
    select area label
    port make
    select clear
}

# OUTPUT
select top cell
save core
gds write core.gds
quit -noprompt
