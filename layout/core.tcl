units microns
drc off
addpath ../ota
addpath ../bank_bias
addpath ../local_bias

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

set ota [pins ota {vbp vbpc vbp_out vtrack vdd vss inp inn out rst rst_b}]
set bank [pins bank_bias {vbp vbpc vbn vsn vdd vss}]
set local [pins local_bias {vbn vsn vcm rst_in rst rst_b vbp_out vtrack vdd vss}]

# PLACEMENT
# local_bias ends at x = 0 and is raised so that the replica MT2 is level with the
# driver M6 it copies, about 15 um apart. bank_bias sits to its left with its vdd
# rail on local_bias's. Both centres are printed by the subcells' scripts.
set driver_y 107.37
set replica_y 62.095
set local_gap 10.0
set bank_gap 7.5

lassign [dict get $local bounds] local_left local_bottom local_right local_top
lassign [dict get $bank bounds] bank_left bank_bottom bank_right bank_top
lassign [dict get $ota bounds] ota_left ota_bottom ota_right ota_top
set local_x [expr {-$local_right}]
set local_y [expr {$driver_y - $replica_y}]
set ota_x [expr {$local_gap - $ota_left}]
set bank_x [expr {$local_x + $local_left - $bank_gap - $bank_right}]
set bank_y [expr {$local_y + [lindex [dict get $local vdd] 1] - [lindex [dict get $bank vdd] 1]}]

load core -force
proc place {cell instance bounds x y} {
    lassign $bounds left bottom
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    move to [expr {$x + $left}] [expr {$y + $bottom}]
    select clear
}
place local_bias xlocal_bias [dict get $local bounds] $local_x $local_y
place ota xota [dict get $ota bounds] $ota_x 0
place bank_bias xbank_bias [dict get $bank bounds] $bank_x $bank_y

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

# A grid of cuts over an overlap of two metals
proc vias {cut x1 y1 x2 y2} {
    set columns [expr {max(1, int(($x2 - $x1 - 0.1) / 0.6))}]
    set rows [expr {max(1, int(($y2 - $y1 - 0.1) / 0.6))}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($columns - 1) * 0.3}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($rows - 1) * 0.3}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * 0.6}]
            set y [expr {$y0 + $j * 0.6}]
            rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc pin {cell net} {
    global ota local bank ota_x local_x local_y bank_x bank_y
    switch $cell {
        ota {return [moved [dict get $ota $net] $ota_x 0]}
        local {return [moved [dict get $local $net] $local_x $local_y]}
        bank {return [moved [dict get $bank $net] $bank_x $bank_y]}
    }
}

# A Metal4 track at x joins Metal3 runs from each pin (an edge pin of a subcell) to it.
proc track {x half ends} {
    set low 1e9
    set high -1e9
    foreach end $ends {
        lassign $end x1 y1 x2 y2
        set left [expr {$x - $half}]
        set right [expr {$x + $half}]
        rect m3 [expr {min($x1, $left)}] $y1 [expr {max($x2, $right)}] $y2
        vias via3 $left $y1 $right $y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# BANK_BIAS TO LOCAL_BIAS AND OTA
# vsn is the core's vss, and vbp and vbpc pass over local_bias to the OTA.
set left_edge [expr {$local_x + $local_left}]
set x [expr {$left_edge - $bank_gap}]
track [expr {$x + 1.5}] 0.75 [list [pin bank vss] [pin bank vsn] [pin local vss] [pin local vsn]]
track [expr {$x + 3.25}] 0.3 [list [pin bank vbn] [pin local vbn]]
track [expr {$x + 4.5}] 0.3 [list [pin bank vbpc] [pin ota vbpc]]
track [expr {$x + 5.75}] 0.3 [list [pin bank vbp] [pin ota vbp]]
lassign [pin local vdd] x1 y1 x2 y2
rect m3 [expr {$left_edge - $bank_gap - 1.0}] $y1 [expr {$left_edge + 1.0}] $y2

# LOCAL_BIAS TO OTA
track 1.5 0.3 [list [pin local vtrack] [pin ota vtrack]]
track 2.75 0.3 [list [pin local vbp_out] [pin ota vbp_out]]
track 4.25 0.75 [list [pin local vss] [pin ota vss]]
track 6.25 0.75 [list [pin local vdd] [pin ota vdd]]

# RESET PHASES
# rst and rst_b climb to Metal5 in the gap and cross the OTA above its capacitors
# to its pins on the far side, each on a path of the same length. Both drop at the
# OTA's own Via3 column for rst_b (x = 29.6 in the OTA).
foreach {net x} {rst 8.0 rst_b 9.0} {
    lassign [pin local $net] x1 y1 x2 y2
    lassign [pin ota $net] ox1 oy1 ox2 oy2
    set y [expr {($oy1 + $oy2) / 2.0}]
    set far [expr {$ota_x + 29.6}]
    rect m3 $x1 $y1 [expr {$x + 0.2}] $y2
    vias via3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$far + 0.25}] [expr {$y + 0.2}]
    rect via4 [expr {$far - 0.1}] [expr {$y - 0.1}] [expr {$far + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$far - 0.25}] [expr {$y - 0.25}] [expr {$far + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$far - 0.1}] [expr {$y - 0.1}] [expr {$far + 0.1}] [expr {$y + 0.1}]
}

# PORTS
proc core_port {net area} {
    lassign $area x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    label $net c m3
    select area label
    port make
    select clear
}
foreach net {vdd vss inp inn out rst rst_b} {core_port $net [pin ota $net]}
foreach net {vcm rst_in} {core_port $net [pin local $net]}

# OUTPUT
select top cell
puts "core: [box values]"
save core
gds write core.gds
quit -noprompt
