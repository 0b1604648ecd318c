units microns
drc off

# Start from an empty cell, never from the last run's local_bias.mag.
file delete -force local_bias.mag
load local_bias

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
    add $name [dict merge [dict create nf 1 right 0 polycov 100 jog 0] $args]
}

# PMOS
# XMT1 (32 fingers) around XM40 (8 fingers), the middle two fingers of each row
# being XM40; the smaller PMOS fill the rows' left ends.
set track_columns {vdd:d vtrack:u vdd:d vtrack:u vdd:d track_gate:u \
    vdd:d vtrack:u vdd:d vtrack:u vdd:d}
row P1 pmos 0.6 C0 C1
mos XM36 w 2 l 2 up vbp_out down vdd gate vbp_out
mos XM37 w 2 l 2 up track_sense down vdd gate vbp_out
mos XMT1_1 w 2 l 4 nf 10 gate track_gate columns $track_columns right 1

row P2 pmos 0.6 C1 C2
mos XMT1_2 w 2 l 4 nf 10 gate track_gate columns $track_columns right 1

row P3 pmos 0.6 C2 C3
mos XMT1_3 w 2 l 4 nf 10 gate track_gate columns $track_columns right 1

# RESET BUFFERS
# The PMOS sit under the NMOS, in the same order, so each net crosses C4 once.
row P4 pmos 0.6 C3 C4
mos XS1P w 1 l 0.13 jog 0.6 gate rst_in columns {sharp_b:u vdd:d}
mos XS2P w 3 l 0.13 jog 0.6 gate sharp_b columns {sharp:u vdd:d}
mos XI1P w 1.4 l 0.13 jog 0.6 gate sharp columns {rst_in_b:u vdd:d}
mos XI2P w 4 l 0.13 jog 0.6 gate rst_in_b columns {rst:u vdd:d}
mos XPP w 0.8 l 0.13 jog 0.6 gate vss columns {rst_pass:u sharp:d}
mos XI3P w 4 l 0.13 jog 0.6 gate rst_pass columns {rst_b:u vdd:d}
mos XLP w 0.3 l 0.13 jog 0.6 gate rst columns {vdd:d vdd:d}
mos XMT1_4 w 2 l 4 nf 10 gate track_gate columns $track_columns right 1

row N1 nmos 0.6 C4 C5
mos XS1N w 0.5 l 0.13 jog 0.6 gate rst_in columns {sharp_b:u vss:d}
mos XS2N w 1.5 l 0.13 jog 0.6 gate sharp_b columns {sharp:u vss:d}
mos XI1N w 0.7 l 0.13 jog 0.6 gate sharp columns {rst_in_b:u vss:d}
mos XI2N w 2 l 0.13 jog 0.6 gate rst_in_b columns {rst:u vss:d}
mos XPN w 0.4 l 0.13 jog 0.6 gate vdd columns {rst_pass:u sharp:d}
mos XI3N w 2 l 0.13 jog 0.6 gate rst_pass columns {rst_b:u vss:d}
mos XLN w 0.15 l 4 gate rst polycov 50 columns {vss:d vss:d}
mos XM35 w 1 l 8 up vbp_out down vsn gate vbn

# NMOS MIRRORS
row N2 nmos 0.6 C5 C6
mos XM38 w 1 l 8 nf 2 up sense_low down vss gate track_sense
mos XM39 w 1 l 8 nf 2 up gate_low down vss gate track_sense
mos XMT3 w 5.2 l 2 gate vtrack columns {vtrack:u mt2:u} right 1

# TRACKING REPLICA
# XMT2 sits at the top right, where the core places it level with the OTA's M6,
# and XMT3 stands right below XMT2C, turned as the OTA's Rz devices are.
row N3 nmos 0.6 C6 C7
mos XM38C w 4 l 1 nf 4 up track_sense down sense_low gate track_sense
mos XM39C w 4 l 1 nf 4 up track_gate down gate_low gate track_sense
mos XMT2 w 1 l 1 up mt2_low down vss gate mt2 right 1
mos XMT2C w 5 l 0.5 nf 2 gate mt2 columns {mt2_low:u mt2:d mt2_low:u} right 1

# VERTICAL ORDER
set vertical {C0 P1 C1 P2 C2 P3 C3 P4 C4 N1 C5 N2 C6 N3 C7}
set pins {vtrack C4 vbp_out C5 rst C4 rst_b C4}
set leftpins {vbn C5 vsn C4 rst_in C4}
set rails {vdd C0 vss C7}
set bulk {nmos vss pmos vdd}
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
load local_bias
# HORIZONTAL PLACEMENT
# Devices pack left to right 0.6 apart.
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
    set x [dict get $rowspec x]
    foreach spec [dict get $rowspec devices] {
        set x [expr {$x + [width [dict get $spec name]] + 0.6 + [dict get $spec jog]}]
    }
    set right [expr {max($right, $x)}]
}
set edge [snap [expr {$right + 0.6}]]

set place [dict create]
dict for {rowname rowspec} $rows {
    set x [dict get $rowspec x]
    set top 0
    foreach spec [dict get $rowspec devices] {
        set name [dict get $spec name]
        if {[dict get $spec right]} continue
        dict set place $name [snap $x]
        set x [expr {$x + [width $name] + 0.6 + [dict get $spec jog]}]
        set top [expr {max($top, [height $name])}]
    }
    set x [expr {$edge - 0.6}]
    foreach spec [lreverse [dict get $rowspec devices]] {
        set name [dict get $spec name]
        if {![dict get $spec right]} continue
        set x [expr {$x - [width $name]}]
        dict set place $name [snap $x]
        set x [expr {$x - 0.6}]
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
        # A short gate sits too close to its drain's stub, so its via moves right
        # on a Metal1 jog over the source.
        set jog [dict get $spec jog]
        if {$jog > 0} {
            if {$draw} {rect m1 $x [expr {$gate - 0.105}] [expr {$x + $jog}] [expr {$gate + 0.105}]}
            set x [expr {$x + $jog}]
        }
    } else {
        set x [lindex $free 0]
        foreach candidate $free {if {abs($candidate - $middle) < abs($x - $middle)} {set x $candidate}}
    }
    if {$draw} {via 1 $x $gate 0.3 0.21}
    stub $above [dict get $spec gate] $x $gate up
}

proc wire_row {rowname base draw} {
    global rows
    set rowspec [dict get $rows $rowname]
    foreach spec [dict get $rowspec devices] {wire_mos $spec $rowspec $base $draw}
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
foreach {net channel} [concat $pins $leftpins] {dict lappend tracks $channel [list $net pin]}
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
foreach step $vertical {
    if {[dict exists $rows $step]} {
        dict set base $step $y
        set y [expr {$y + [dict get $rows $step top]}]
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
    # C4 also holds the well edge between the PMOS and NMOS rows.
    if {$step eq "C4"} {set y [expr {max($y, $start + 3.0)}]}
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
set welltop [expr {[dict get $channelbase C4] + 0.3}]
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
    rst_in 1.4 sharp_b 2.3 sharp 3.2 rst_in_b 4.1 rst 5.0 rst_pass 5.9 rst_b 6.8 vbp_out 10.2
    track_sense 14.0 track_gate 31.0 vtrack 52.6 mt2 55.4
}
set supplies {vdd {8.5 40.0} vss {18.0 42.0}}
set supplywidth 1.0

# VCM DECOUPLING
# The capacitor sits under the rows with its bottom plate's left edge over the
# first vss column, and its top plate leaves on TopMetal1 for the vcm pin.
set cap_size 25.7
set cap_x 17.7
set cap_y -29.2
set cap_middle [expr {$cap_size / 2.0 + 0.6}]
set cap_centery [expr {$cap_y + $cap_middle}]
set vcm_x [expr {$cap_x + $cap_size + 3.0}]
set extra [dict create vss [list [list 18.0 $cap_centery]]]

foreach {net channel} $pins {extend $channel $net [expr {$edge - 0.5}]}
foreach {net channel} $leftpins {extend $channel $net 0.5}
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

set cell [make cap_cmim w $cap_size l $cap_size]
load local_bias
box values [snap $cap_x]um [snap $cap_y]um [snap $cap_x]um [snap $cap_y]um
select cell [getcell $cell]
identify XCVCM
set centerx [expr {$cap_x + $cap_middle}]
rect m6 [expr {$centerx - 1.0}] [expr {$cap_centery - 1.0}] [expr {$vcm_x + 1.0}] [expr {$cap_centery + 1.0}]
pad via5 $vcm_x $cap_centery 0.62 0.62
pad m5 $vcm_x $cap_centery 1.0 1.0
via 4 $vcm_x $cap_centery
via 3 $vcm_x $cap_centery
pad m4 $vcm_x $cap_centery 0.5 0.5
via 4 18.0 $cap_centery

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
foreach {net channel} $leftpins {
    set y [dict get $tracky $channel $net]
    lassign [dict get $reach [list $channel $net]] low high
    rect m3 0 [expr {$y - 0.3}] [expr {$high + 0.15}] [expr {$y + 0.3}]
}
rect m3 $vcm_x [expr {$cap_centery - 0.3}] $edge [expr {$cap_centery + 0.3}]

proc port_label {net x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c metal3
    port make
}
foreach {net channel} [concat $pins $rails] {
    set y [dict get $tracky $channel $net]
    set size [expr {$net in {vdd vss} ? 2.0 : 0.6}]
    port_label $net [expr {$edge - 1.0}] [expr {$y - $size / 2.0}] $edge [expr {$y + $size / 2.0}]
}
foreach {net channel} $leftpins {
    set y [dict get $tracky $channel $net]
    port_label $net 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
}
port_label vcm [expr {$edge - 1.0}] [expr {$cap_centery - 0.3}] $edge [expr {$cap_centery + 0.3}]

# OUTPUT
select top cell
puts "local_bias: [box values]"
set replica_y [expr {[dict get $base N3] + 1.4 + [height XMT2] / 2.0}]
puts "XMT2 centre: [expr {[dict get $place XMT2] + [width XMT2] / 2.0}] $replica_y"
writeall force
gds write local_bias
quit -noprompt
