units microns
drc off

# Start from an empty cell, never from the last run's bank_bias.mag.
file delete -force bank_bias.mag
load bank_bias

# GEOMETRY HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y width height} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Lower pad, upper pad, then the cut, so the cut survives the metal.
proc via {lower x y {lowerwidth 0.3} {lowerheight 0.3} {upperwidth 0.3} {upperheight 0.3}} {
    pad m$lower $x $y $lowerwidth $lowerheight
    pad m[expr {$lower + 1}] $x $y $upperwidth $upperheight
    pad via$lower $x $y 0.2 0.2
}

# Tall pads on the middle metals to meet their minimum area
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        set lower [expr {$level == 1 ? 0.3 : 0.5}]
        via $level $x $y 0.3 $lower 0.3 0.5
    }
}

proc center {name} {
    findlabel $name
    set area [box values]
    return [list [expr {([lindex $area 0] + [lindex $area 2]) / 2.0}] \
        [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}]]
}

proc bounds {cell} {
    load $cell
    select top cell
    return [box values]
}

# DEVICE TABLES
# Even contact columns carry the up net (drain side), odd ones the down net,
# unless a device lists its own columns (net:u, net:d or -).
set rows [dict create]
set order {}

proc row {name kind x below above} {
    global rows order current
    dict set rows $name [dict create kind $kind x $x below $below above $above devices {}]
    lappend order $name
    set current $name
}

proc add {name spec} {
    global rows current
    dict set spec name $name
    set devices [dict get $rows $current devices]
    lappend devices $spec
    dict set rows $current devices $devices
}

proc mos {name args} {
    add $name [dict merge [dict create nf 1 right 0 polycov 100] $args]
}

proc res {name args} {
    add $name [dict merge [dict create right 0] $args]
}

set chains {}
proc chain {name segments side first last} {
    global chains
    lappend chains [list $name $segments $side $first $last]
}

# PMOS
row P1 pmos 0.6 C0 C1
mos XM12 w 5 l 10 nf 4 gate vbp columns {vdd:d vdd:d vdd:d vdd:d vdd:d}
mos XM30 w 0.15 l 6 up start down vdd gate vss polycov 50
mos XM16 w 0.15 l 0.2 nf 6 gate cascode_ref \
    columns {vdd:d - - - - - cascode_ref:u}

row P2 pmos 0.6 C1 C2
mos XM1 w 2 l 2 nf 2 up inner_a down vdd gate vbp
mos XM3 w 2 l 2 nf 2 up inner_b down vdd gate vbp
mos XM4 w 2 l 0.5 nf 2 up inner_b down drain_b gate vbpc
mos XM2 w 2 l 0.5 nf 2 up inner_a down drain_a gate vbpc

row P3 pmos 0.6 C2 C3
mos XM41 w 2.5 l 2 up boost_sense down vdd gate mirror
mos XM9 w 2.5 l 2 up mirror down vdd gate mirror
mos XM10 w 2.5 l 2 up vbp down vdd gate mirror
mos XM13 w 0.4 l 2 up sense down vdd gate vbp
mos XM49 w 0.4 l 2 up release down vdd gate vbp
mos XM33 w 2 l 2 up vbn down vdd gate vbp

row P4 pmos 0.6 C3 C5
mos XM23 w 0.3 l 6 up follower_gate down vdd gate vbp
mos XM43 w 1 l 4 up boost down vdd gate boost_sense
mos XM47 w 0.5 l 1 up vbn down vdd gate boost_sense

# MULTIPLIER MIRROR
# XM5 (a) and XM6 (b) as nf 4 units in the order b b a b b b b a b b.
row N3 nmos 0.6 C5 C6
foreach unit {1 2 3 4 5 6 7 8 9 10} {
    if {$unit == 3 || $unit == 8} {
        mos XM5_$unit w 1 l 1 nf 4 up gate_n down vss gate gate_n
    } else {
        mos XM6_$unit w 1 l 1 nf 4 up bottom_b down degen gate gate_n
    }
}

# RESISTORS
# Segment lengths add up to the schematic's l: 4 x 17.75, 5 x 14.2, 5 x 20, 1 x 19.3.
row R res 0.6 C6 C9
res XR24 l 17.75 nx 8
res XR13 l 14.2 nx 10
res XR6 l 20 nx 5
res XR5 l 19.3 nx 1
chain XR2 {0 1 2 3} bottom tap_a gate_n
chain XR4 {4 5 6 7} bottom tap_b bottom_b
chain XR1 {8 9 10 11 12} bottom tap_a drain_a
chain XR3 {13 14 15 16 17} bottom tap_b drain_b
chain XR6 {18 19 20 21 22} top drain_b drain_a
chain XR5 {23} top degen vss

# NMOS BESIDE THE RESISTORS
row NR1 nmos 24.4 C6 C7
mos XM11 w 1 l 1 nf 10 up tail down vss gate gate_n
mos XM31 w 1 l 1 nf 4 up start down vss gate gate_n
mos XM24 w 1 l 1 up follower_gate down cascode_ref gate follower_gate
mos XM14 w 1 l 4 up sense down vss gate sense
mos XM22 w 1 l 4 up cascode_ref down vss gate sense_filtered

row NR2 nmos 24.4 C7 C9
mos XM34 w 1 l 8 nf 2 up vbn down vsn gate vbn
mos XM26 w 1 l 4 nf 3 up vbpc down vss gate sense_filtered
mos XM42 w 1 l 1 nf 2 up boost_sense down vss gate gate_n
mos XM44 w 1 l 1 up boost down vss gate boost
mos XM45 w 1 l 1 nf 4 up vbp down vss gate boost
mos XM46 w 1 l 1 nf 4 up vbpc down vss gate boost

# CASCODE BIAS, AMPLIFIER PAIR AND START-UP
row N4 nmos 0.6 C9 C10
mos XM15 w 0.15 l 20 gate vdd polycov 50 columns {sense:u sense_filtered:u}
mos XM25 w 1 l 1 nf 10 up vdd down vbpc gate follower_gate
mos XM7 w 4 l 1 gate tap_b columns {mirror:u tail:u}
mos XM8 w 4 l 1 gate tap_a columns {vbp:u tail:u}
mos XM32 w 5 l 2 up vbp down vss gate start
mos XM48 w 5 l 2 up vbpc down vss gate start
mos XM52 w 0.5 l 4 up start down vss gate start
mos XM50 w 1 l 2 up release down vss gate release
mos XM51 w 1 l 2 nf 3 up start down vss gate release

# VERTICAL ORDER
# NR2 is raised to end level with R. XM15, XM7 and XM8 take both ends up.
set vertical {C0 P1 C1 P2 C2 P3 C3 P4 C5 N3 C6 NR1 +R C7 NR2 ^R C9 N4 C10}
set pins {vbp C1 vbpc C9 vbn C9 vsn C7}
set rails {vdd C0 vss C10}
set bulk {nmos vss res vss pmos vdd}

# DEVICE CELLS
set made [dict create]
proc make {gencell args} {
    global made
    set key [list $gencell {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$gencell {*}$args]
    }
    return [dict get $made $key]
}

set geometry [dict create]
dict for {rowname rowspec} $rows {
    set kind [dict get $rowspec kind]
    foreach spec [dict get $rowspec devices] {
        set name [dict get $spec name]
        if {$kind eq "res"} {
            set cell [make rppd w 0.5 l [dict get $spec l] nx [dict get $spec nx] \
                bar 0 guard 0 vias 0]
            set area [bounds $cell]
            set heads {}
            set nx [dict get $spec nx]
            for {set index 0} {$index < $nx} {incr index} {
                if {$nx == 1} {set suffix ""} else {set suffix _$index}
                set top [center R1$suffix]
                set bottom [center R2$suffix]
                lappend heads [list [lindex $top 0] [lindex $top 1] [lindex $bottom 1]]
            }
            dict set geometry $name [dict create cell $cell area $area heads $heads]
        } else {
            set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set nf [dict get $spec nf]
            # One finger gets conn_gates 0, because the generator clears it only in a
            # local variable and would still draw a Metal1 bar from drain to source.
            set cell [make $model w [dict get $spec w] l [dict get $spec l] nf $nf \
                topc 1 botc 0 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 guard 0 \
                polycov [dict get $spec polycov]]
            set area [bounds $cell]
            if {$nf == 1} {set first [center D]; set second [center S]} \
                else {set first [center D0]; set second [center S1]}
            set gate [center G]
            dict set geometry $name [dict create cell $cell area $area \
                column [lindex $first 0] pitch [expr {[lindex $second 0] - [lindex $first 0]}] \
                contact [lindex $first 1] gate [lindex $gate 1]]
        }
    }
}
load bank_bias

# HORIZONTAL PLACEMENT
# Devices pack left to right 0.6 apart; resistor cells keep the 0.98 segment pitch.
proc width {name} {
    global geometry
    set area [dict get $geometry $name area]
    return [expr {[lindex $area 2] - [lindex $area 0]}]
}
proc height {name} {
    global geometry
    set area [dict get $geometry $name area]
    return [expr {[lindex $area 3] - [lindex $area 1]}]
}

set right 0
dict for {rowname rowspec} $rows {
    set gap [expr {[dict get $rowspec kind] eq "res" ? 0.48 : 0.6}]
    set x [dict get $rowspec x]
    foreach spec [dict get $rowspec devices] {
        set x [expr {$x + [width [dict get $spec name]] + $gap}]
    }
    set right [expr {max($right, $x)}]
}
set edge [snap [expr {$right + 0.6}]]

set place [dict create]
dict for {rowname rowspec} $rows {
    set gap [expr {[dict get $rowspec kind] eq "res" ? 0.48 : 0.6}]
    set x [dict get $rowspec x]
    set top 0
    foreach spec [dict get $rowspec devices] {
        set name [dict get $spec name]
        if {[dict get $spec right]} continue
        dict set place $name [snap $x]
        set x [expr {$x + [width $name] + $gap}]
        set top [expr {max($top, [height $name])}]
    }
    set x [expr {$edge - 0.6}]
    foreach spec [lreverse [dict get $rowspec devices]] {
        set name [dict get $spec name]
        if {![dict get $spec right]} continue
        set x [expr {$x - [width $name]}]
        dict set place $name [snap $x]
        set x [expr {$x - $gap}]
        set top [expr {max($top, [height $name])}]
    }
    dict set rows $rowname top [expr {$top + 1.4}]
}

# ROW WIRING
# Row base: tap strip 0 to 0.44, bar 0.7 to 1.0, device bottoms at 1.4.
set stubs {}
proc stub {channel net x y direction} {
    global stubs
    lappend stubs [list $channel $net [snap $x] [snap $y] $direction]
}

proc columns {spec} {
    if {[dict exists $spec columns]} {return [dict get $spec columns]}
    set list {}
    for {set index 0} {$index <= [dict get $spec nf]} {incr index} {
        if {$index % 2 == 0} {lappend list [dict get $spec up]:u} \
            else {lappend list [dict get $spec down]:d}
    }
    return $list
}

proc place_cell {name base} {
    global geometry place
    set x [snap [dict get $place $name]]
    set y [snap [expr {$base + 1.4}]]
    box values ${x}um ${y}um ${x}um ${y}um
    select cell [getcell [dict get [dict get $geometry $name] cell]]
    identify $name
}

proc wire_mos {spec rowspec base draw} {
    global geometry place bulk
    set name [dict get $spec name]
    set shape [dict get $geometry $name]
    set area [dict get $shape area]
    set dx [expr {[dict get $place $name] - [lindex $area 0]}]
    set dy [expr {$base + 1.4 - [lindex $area 1]}]
    set below [dict get $rowspec below]
    set above [dict get $rowspec above]
    set ground [dict get $bulk [dict get $rowspec kind]]
    if {$draw} {place_cell $name $base}
    set middle [expr {([lindex $area 0] + [lindex $area 2]) / 2.0 + $dx}]
    # Labels can sit 5 nm off the drawn contact, so metal added on a contact stays
    # narrower than the contact's own 0.26 um to leave no notch.
    set contact [expr {[dict get $shape contact] + $dy}]
    # A narrow finger's contact is too short for a via, so the via sits just below it
    # on extra Metal1 that also makes up the minimum area.
    set via [expr {[dict get $spec w] >= 0.5 ? $contact : $contact - 0.1}]
    set gate [expr {[dict get $shape gate] + $dy}]
    set bar {}
    set free {}
    set index 0
    foreach column [columns $spec] {
        set x [expr {[dict get $shape column] + $index * [dict get $shape pitch] + $dx}]
        incr index
        if {$column eq "-"} {
            if {$draw} {rect m1 [expr {$x - 0.1}] $contact [expr {$x + 0.1}] [expr {$contact - 0.5}]}
            lappend free $x
            continue
        }
        lassign [split $column :] net direction
        if {$direction eq "u"} {
            if {$draw} {
                via 1 $x $via 0.21 0.3
                if {$via != $contact} {rect m1 [expr {$x - 0.105}] $contact [expr {$x + 0.105}] [expr {$contact - 0.45}]}
            }
            stub $above $net $x $via up
            continue
        }
        lappend free $x
        if {$net eq $ground} {
            if {$draw} {rect m1 [expr {$x - 0.1}] $contact [expr {$x + 0.1}] [expr {$base + 0.3}]}
        } else {
            if {$draw} {rect m1 [expr {$x - 0.1}] $contact [expr {$x + 0.1}] [expr {$base + 0.85}]}
            lappend bar $x
            set barnet $net
        }
    }
    if {[llength $bar]} {
        set bar [lsort -real $bar]
        set best [lindex $bar 0]
        foreach x $bar {if {abs($x - $middle) < abs($best - $middle)} {set best $x}}
        if {$draw} {
            rect m1 [expr {[lindex $bar 0] - 0.15}] [expr {$base + 0.7}] \
                [expr {[lindex $bar end] + 0.15}] [expr {$base + 1.0}]
            via 1 $best [expr {$base + 0.85}]
        }
        stub $below $barnet $best [expr {$base + 0.85}] down
    }
    if {[dict get $spec nf] == 1} {
        set x [expr {[dict get $shape column] + [dict get $shape pitch] / 2.0 + $dx}]
    } else {
        set x [lindex $free 0]
        foreach candidate $free {if {abs($candidate - $middle) < abs($x - $middle)} {set x $candidate}}
    }
    if {$draw} {via 1 $x $gate 0.3 0.21}
    stub $above [dict get $spec gate] $x $gate up
}

proc wire_res {rowspec base draw} {
    global geometry place chains
    set heads {}
    foreach spec [dict get $rowspec devices] {
        set name [dict get $spec name]
        set shape [dict get $geometry $name]
        set area [dict get $shape area]
        set dx [expr {[dict get $place $name] - [lindex $area 0]}]
        set dy [expr {$base + 1.4 - [lindex $area 1]}]
        if {$draw} {place_cell $name $base}
        foreach head [dict get $shape heads] {
            lassign $head x top bottom
            lappend heads [list [expr {$x + $dx}] [expr {$top + $dy}] [expr {$bottom + $dy}]]
        }
    }
    foreach item $chains {
        lassign $item name segments side first last
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        set count [llength $segments]
        for {set index 0} {$index < $count - 1} {incr index} {
            set joint [expr {$index % 2 == 0 ? $other : $side}]
            set from [lindex $heads [lindex $segments $index]]
            set to [lindex $heads [lindex $segments [expr {$index + 1}]]]
            set y [lindex $from [expr {$joint eq "top" ? 1 : 2}]]
            if {$draw} {rect m1 [lindex $from 0] [expr {$y - 0.13}] [lindex $to 0] [expr {$y + 0.13}]}
        }
        set finish [expr {$count % 2 ? $other : $side}]
        foreach net [list $first $last] segment [list [lindex $segments 0] [lindex $segments end]] \
            end [list $side $finish] {
            set head [lindex $heads $segment]
            set x [lindex $head 0]
            set y [lindex $head [expr {$end eq "top" ? 1 : 2}]]
            if {$net eq "vss" && $end eq "bottom"} {
                if {$draw} {rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$base + 0.3}]}
            } elseif {$end eq "top"} {
                if {$draw} {via 1 $x $y 0.4 0.3}
                stub [dict get $rowspec above] $net $x $y up
            } else {
                if {$draw} {via 1 $x $y 0.4 0.3}
                stub [dict get $rowspec below] $net $x $y down
            }
        }
    }
}

proc wire_row {rowname base draw} {
    global rows
    set rowspec [dict get $rows $rowname]
    if {[dict get $rowspec kind] eq "res"} {
        wire_res $rowspec $base $draw
    } else {
        foreach spec [dict get $rowspec devices] {wire_mos $spec $rowspec $base $draw}
    }
}

# CHANNEL TRACKS
# Tracks of nets fed only from below sit lowest and those fed only from above highest,
# so rising and falling stubs rarely meet.
dict for {rowname rowspec} $rows {wire_row $rowname 0 0}
set tracks [dict create]
foreach item $stubs {
    lassign $item channel net x y direction
    dict lappend tracks $channel [list $net $direction]
}
foreach {net channel} $pins {dict lappend tracks $channel [list $net pin]}
foreach {net channel} $rails {dict lappend tracks $channel [list $net rail]}

set layout [dict create]
dict for {channel entries} $tracks {
    set seen [dict create]
    foreach entry $entries {
        lassign $entry net direction
        dict lappend seen $net $direction
    }
    set groups [dict create 0 {} 1 {} 2 {} 3 {}]
    dict for {net directions} $seen {
        set up [expr {"up" in $directions}]
        set down [expr {"down" in $directions}]
        if {"rail" in $directions} {set group [expr {$channel eq "C0" ? 0 : 3}]} \
            elseif {$up && $down} {set group 2} \
            elseif {$down} {set group 3} \
            else {set group 1}
        if {"rail" in $directions} {set size 2.0} \
            elseif {"pin" in $directions} {set size 0.6} \
            else {set size 0.3}
        dict lappend groups $group [list $net $size]
    }
    set list {}
    foreach group {0 1 2 3} {
        set members [lsort -index 0 [dict get $groups $group]]
        if {$channel ne "C0" && $group == 3} {set members [lsort -index 1 -real $members]}
        lappend list {*}$members
    }
    dict set layout $channel $list
}

# Y STACKING
set y 0
set base [dict create]
set channelbase [dict create]
set tracky [dict create]
set previous ""
foreach step $vertical {
    if {[string index $step 0] eq "+"} {
        dict set base [string range $step 1 end] [dict get $base $previous]
        continue
    }
    if {[string index $step 0] eq "^"} {
        set other [string range $step 1 end]
        set lift [expr {max(0, [dict get $base $other] + [dict get $rows $other top] - $y)}]
        dict set base $previous [expr {[dict get $base $previous] + $lift}]
        set y [expr {$y + $lift}]
        continue
    }
    if {[dict exists $rows $step]} {
        dict set base $step $y
        set y [expr {$y + [dict get $rows $step top]}]
        set previous $step
        continue
    }
    set start $y
    if {$step ne "C0"} {set y [expr {$y + 0.5}]}
    set last 0
    foreach track [dict get $layout $step] {
        lassign $track net size
        set space [expr {max($size, $last) > 1 ? 0.5 : 0.3}]
        if {$last > 0} {set y [expr {$y + $space}]}
        set y [expr {$y + $size / 2.0}]
        dict set tracky $step $net [snap $y]
        set y [expr {$y + $size / 2.0}]
        set last $size
    }
    set y [expr {max($y + 0.6, $start + 1.6)}]
    # C5 also holds the well edge between the PMOS and NMOS rows.
    if {$step eq "C5"} {set y [expr {max($y, $start + 3.0)}]}
    dict set channelbase $step $start
}

# DRAW ROWS
set stubs {}
foreach rowname $order {wire_row $rowname [dict get $base $rowname] 1}

# Tap strips
dict for {rowname rowspec} $rows {
    set low 1e9
    foreach spec [dict get $rowspec devices] {
        set low [expr {min($low, [dict get $place [dict get $spec name]])}]
    }
    set y [dict get $base $rowname]
    if {[dict get $rowspec kind] eq "pmos"} {set diffusion nsd; set cut nsc} \
        else {set diffusion psd; set cut psc}
    set low [expr {min($low, [dict get $rowspec x])}]
    set high [expr {$edge - 0.6}]
    rect $diffusion [expr {$low - 0.3}] $y [expr {$high + 0.3}] [expr {$y + 0.44}]
    rect m1 [expr {$low - 0.23}] [expr {$y + 0.07}] [expr {$high + 0.23}] [expr {$y + 0.37}]
    rect $cut [expr {$low - 0.18}] [expr {$y + 0.12}] [expr {$high + 0.18}] [expr {$y + 0.32}]
    dict set rows $rowname span [list $low $high]
}

# One well over every PMOS row
set wellbottom [expr {[dict get $base P1] - 0.6}]
set welltop [expr {[dict get $channelbase C5] + 0.3}]
rect nwell 0 $wellbottom $edge $welltop

# TRACKS AND STUBS
set reach [dict create]
proc extend {channel net x} {
    global reach
    set key [list $channel $net]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

foreach item $stubs {
    lassign $item channel net x y direction
    set track [dict get $tracky $channel $net]
    set end [expr {$track > $y ? min($y, $track - 0.5) : max($y, $track + 0.5)}]
    rect m2 [expr {$x - 0.15}] $end [expr {$x + 0.15}] $track
    via 2 $x $track
    extend $channel $net $x
}

# TRUNKS
# Metal4 columns join a net's tracks in different channels. Supply columns also drop
# onto every tap strip they cross.
set trunks {
    vbpc 29.00 follower_gate 30.30 sense_filtered 45.50 vbp 13.50
    drain_a 17.80 drain_b 14.55 sense 8.85 mirror 6.20
    start 23.35 cascode_ref 43.65 tap_a 9.50 tap_b 15.20 vbn 15.85 tail 27.35
    degen 24.05 gate_n 25.95 boost_sense 33.00 boost 34.00 release 35.00
}
set supplies {vss {12.5 58.0} vdd {19.5 56.5}}
set supplywidth 1.0

# MIM CAPACITORS
# Each top plate leaves on TopMetal1 for a point on its net's column, and each
# bottom plate sits with its edge over a supply column.
set capacitors {
    XC2 10 19.2 10.0 follower_gate 30.3 32.7 vdd 19.5 20.6
    XC1 10 47.2 62.0 sense_filtered 45.5 67.6 vss 58.0 67.6
    XC3 10 1.6 60.0 vbpc 29.0 65.6 vss 12.5 65.6
}
set extra [dict create]
foreach {name size x y top topx topy bottom bottomx bottomy} $capacitors {
    dict lappend extra $top [list $topx $topy]
    dict lappend extra $bottom [list $bottomx $bottomy]
}

foreach {net channel} $pins {extend $channel $net [expr {$edge - 0.5}]}
set channelsof [dict create]
dict for {key span} $reach {
    lassign $key channel net
    dict lappend channelsof $net $channel
}
foreach {net channel} $rails {
    if {![dict exists $channelsof $net] || $channel ni [dict get $channelsof $net]} {
        dict lappend channelsof $net $channel
    }
}
dict for {net list} $channelsof {
    if {[llength $list] > 1 && ![dict exists $trunks $net] && ![dict exists $supplies $net]} {
        set text "no column for $net:"
        foreach channel $list {
            if {[dict exists $reach [list $channel $net]]} {
                append text " $channel:[dict get $reach [list $channel $net]]"
            } else {append text " $channel:rail"}
        }
        puts $text
    }
}

set metal2 {}
foreach item $stubs {
    lassign $item channel net x y direction
    lappend metal2 [list $net $x [expr {min($y, [dict get $tracky $channel $net])}] \
        [expr {max($y, [dict get $tracky $channel $net])}]]
}
set metal4 {}
proc column {net x width} {
    global channelsof reach tracky metal4 extra
    set low 1e9
    set high -1e9
    if {[dict exists $extra $net]} {
        foreach point [dict get $extra $net] {
            if {abs([lindex $point 0] - $x) > 0.01} continue
            set low [expr {min($low, [lindex $point 1])}]
            set high [expr {max($high, [lindex $point 1])}]
        }
    }
    foreach channel [dict get $channelsof $net] {
        set y [dict get $tracky $channel $net]
        extend $channel $net $x
        via 3 $x $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m4 [expr {$x - $width / 2.0}] [expr {$low - 0.15}] [expr {$x + $width / 2.0}] [expr {$high + 0.15}]
    lappend metal4 [list $net $x $width $low $high]
    return [list $low $high]
}
dict for {net x} $trunks {column $net $x 0.3}
dict for {net list} $supplies {
    foreach x $list {
        lassign [column $net $x $supplywidth] low high
        dict for {rowname rowspec} $rows {
            if {[dict get $bulk [dict get $rowspec kind]] ne $net} continue
            set y [expr {[dict get $base $rowname] + 0.22}]
            lassign [dict get $rowspec span] left right
            if {$x < $left || $x > $right || $y < $low || $y > $high} continue
            stack 1 4 $x $y
            lappend metal2 [list $net $x [expr {$y - 0.15}] [expr {$y + 0.15}]]
        }
    }
}

foreach {name size x y top topx topy bottom bottomx bottomy} $capacitors {
    set cell [make cap_cmim w $size l $size]
    load bank_bias
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    select cell [getcell $cell]
    identify $name
    set middle [expr {$size / 2.0 + 0.6}]
    set centerx [expr {$x + $middle}]
    set centery [expr {$y + $middle}]
    rect m6 [expr {min($centerx, $topx) - 1.0}] [expr {$centery - 1.0}] \
        [expr {max($centerx, $topx) + 1.0}] [expr {$centery + 1.0}]
    rect m6 [expr {$topx - 1.0}] [expr {min($centery, $topy) - 1.0}] \
        [expr {$topx + 1.0}] [expr {max($centery, $topy) + 1.0}]
    pad via5 $topx $topy 0.62 0.62
    pad m5 $topx $topy 1.0 1.0
    via 4 $topx $topy
    via 4 $bottomx $bottomy
}

# Spacing check on the stub and column metals
# A clash here is a short that only LVS would otherwise name, so it is printed with its place.
set count [llength $metal2]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal2 $i] net x low high
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal2 $j] other otherx otherlow otherhigh
        if {$net eq $other} continue
        if {abs($x - $otherx) < 0.51 && $low < $otherhigh + 0.51 && $otherlow < $high + 0.51} {
            puts "clash on Metal2: $net and $other at x $x"
        }
    }
}
set count [llength $metal4]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal4 $i] net x width low high
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal4 $j] other otherx otherwidth otherlow otherhigh
        if {$net eq $other} continue
        if {abs($x - $otherx) < ($width + $otherwidth) / 2.0 + 0.3 && $low < $otherhigh + 0.5 && $otherlow < $high + 0.5} {
            puts "clash on Metal4: $net at x $x and $other at x $otherx"
        }
    }
}

# Tracks, rails and pins
dict for {key span} $reach {
    lassign $key channel net
    lassign $span low high
    if {$high - $low < 0.3} {
        set low [expr {($low + $high) / 2.0 - 0.15}]
        set high [expr {$low + 0.3}]
    }
    set y [dict get $tracky $channel $net]
    set size 0.3
    foreach {pinnet pinchannel} $pins {
        if {$pinnet eq $net && $pinchannel eq $channel} {set size 0.6; set high [expr {$edge - 0.15}]}
    }
    rect m3 [expr {$low - 0.15}] [expr {$y - $size / 2.0}] [expr {$high + 0.15}] [expr {$y + $size / 2.0}]
}
foreach {net channel} $rails {
    set y [dict get $tracky $channel $net]
    rect m3 0 [expr {$y - 1.0}] $edge [expr {$y + 1.0}]
}
foreach {net channel} [concat $pins $rails] {
    set y [dict get $tracky $channel $net]
    set size [expr {$net in {vdd vss} ? 2.0 : 0.6}]
    box values [snap [expr {$edge - 1.0}]]um [snap [expr {$y - $size / 2.0}]]um \
        ${edge}um [snap [expr {$y + $size / 2.0}]]um
    label $net c metal3
    port make
}

# OUTPUT
select top cell
puts "bank_bias: [box values]"
writeall force
gds write bank_bias
quit -noprompt
