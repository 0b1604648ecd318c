drc off
load ota
catch {cellname delete (UNNAMED)} ;# keeps writeall quiet

# Start from an empty cell
box values -10 -20 50 200
select area
delete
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

proc via {layer x y {width 0.3} {height 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via stack with minimum-area pads
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {via m$level $x $y 0.4 0.4}
        via via$level $x $y
    }
}

proc trunk {layer x y1 y2} {
    rect $layer [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}

proc wire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc pin {name x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    label $name c m3
    select area label
    port make
    select clear
}

# Generated cells are centred on their origin. An instance is kept by its
# centre and by whether it was turned a quarter clockwise.
set placed [dict create]

proc device {name kind x y params {turn 0}} {
    global placed
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    if {$turn} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    dict set placed $name [list $x $y $turn]
}

proc at {name x y} {
    global placed
    lassign [dict get $placed $name] centre_x centre_y turn
    if {$turn} {
        return [list [expr {$centre_x + $y}] [expr {$centre_y - $x}]]
    }
    return [list [expr {$centre_x + $x}] [expr {$centre_y + $y}]]
}

# Paint in device coordinates
proc local {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] left bottom
    lassign [at $name $x2 $y2] right top
    rect $layer $left $bottom $right $top
}

# Source/drain strip centre
proc strip {nf l k} {
    return [expr {($k - $nf / 2.0) * ($l + 0.38)}]
}

# Metal2 strap tapped on strips
proc strap {name nf l y x1 x2 strips {height 0.3}} {
    set half [expr {$height / 2.0}]
    local $name m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach k $strips {
        set x [strip $nf $l $k]
        local $name via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    }
}

proc ring_tap {name x y} {
    local $name via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# GENERATOR OPTIONS
# Source and drain vias are left to the straps below. With them, the generator
# puts its Metal2 columns 0.15 um from the gate bar (M2.b).
set nmos {guard 1 conn_gates 1 viasrc 0 viadrn 0}
set pmos {guard 1 conn_gates 1 viasrc 0 viadrn 0}
set single {guard 1 viasrc 0 viadrn 0}

# CAPACITORS
device cc2 cap_cmim 17.35 28.05 {w 23.1 l 23.1 ny 3}
device cc1 cap_cmim 17.75 78.75 {w 22.3 l 22.3}

# Top plate feed through a Metal5 island
proc top_plate_feed {x y plate} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] $plate [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.82}] [expr {$y - 2.25}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via via5 $x $y 0.62 0.62
    via via4 $x [expr {$y - 1.75}]
}
top_plate_feed 2.8 78.75 7.2
top_plate_feed 4.0 28.05 9.5

# Bottom plates are tapped on tabs, because Via4 must stay 0.81 um from a MIM.
rect m5 5.4 65.0 6.2 66.5
via via4 5.8 66.0
rect m5 24.0 90.5 25.0 92.0
via via4 24.5 91.6
via via3 24.5 91.6
via m4 24.5 91.6 0.4 0.4

trunk m4 2.8 76.85 97.19
wire m4 97.0 1.28 2.99 0.38
trunk m4 4.0 26.15 97.19
wire m4 97.0 3.81 5.72 0.38
trunk m4 5.8 65.85 93.19
wire m4 93.0 5.61 27.245 0.38
trunk m4 27.055 92.81 96.19

# RZ DEVICES
device xmz1 sg13_lv_nmos 2.66 96.52 [list {*}$nmos w 3.3 l 2 nf 1]
device xmz2 sg13_lv_nmos 6.72 95.87 [list {*}$nmos w 4.6 l 2 nf 1]
strap xmz1 1 2 -1.02 1.06 1.4 {1}
strap xmz2 1 2 -0.37 1.06 1.4 {1}
wire m2 95.5 3.7 10.09
stack 1.47 97.0 1 4
stack 5.53 97.0 1 4
wire m2 98.39 0.45 7.91

# DRIVER
device xm6c sg13_lv_nmos 4.99 102.52 [list {*}$nmos w 5 l 0.5 nf 8]
device xm6 sg13_lv_nmos 4.23 107.37 [list {*}$nmos w 1 l 1 nf 4]
strap xm6c 8 0.5 -1.0 -3.65 3.65 {0 2 4 6 8}
strap xm6c 8 0.5 1.0 -2.64 2.96 {1 3 5 7}
local xm6c m2 3.52 2.62 5.06 2.82

# The straps of XM6 are thin to clear the gate pads of its 1 um fingers.
strap xm6 4 1 -0.21 -3.42 3.42 {0 2 4} 0.2
ring_tap xm6 -3.27 -0.21
ring_tap xm6 3.27 -0.21
strap xm6 4 1 0.21 -1.6 1.6 {1 3} 0.2
local xm6 m2 2.76 0.62 5.82 0.82

trunk m3 3.5 101.37 107.78
via via2 3.5 101.52
via via2 3.5 107.58 0.3 0.2
trunk m3 7.8 103.37 114.89
via via2 7.8 103.52

# MIRROR
device mirror sg13_lv_nmos 15.75 95.17 [list {*}$nmos w 2 l 2 nf 4]
strap mirror 4 2 -0.61 -4.89 4.89 {0 4}
strap mirror 4 2 0 -5.42 5.42 {1 3}
ring_tap mirror -5.27 0
ring_tap mirror 5.27 0
strap mirror 4 2 0.61 -0.13 3.9 {2}
local mirror m2 4.76 1.12 5.4 1.32

# The cascode fingers stand apart and run ABBAABBA, sources outward in each half.
device mirror_cascode sg13_lv_nmos 16.3 102.02 [list {*}$nmos w 4 l 0.5 nf 8 doverlap 0]
proc finger {i side} {
    return [expr {($i - 3.5) * 1.39 + $side * 0.44}]
}
foreach {y taps} {-1.35 {0 -1 3 -1 4 1 7 1} -0.45 {1 -1 2 -1 5 1 6 1}
                  0.45 {0 1 3 1 4 -1 7 -1} 1.35 {1 1 2 1 5 -1 6 -1}} {
    foreach {i side} $taps {
        set x [finger $i $side]
        local mirror_cascode via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
}
local mirror_cascode m2 [finger 0 -1] -1.5 [finger 7 1] -1.2
local mirror_cascode m2 [finger 1 -1] -0.6 [finger 6 1] -0.3
local mirror_cascode m2 [finger 0 1] 0.3 4.85 0.6
local mirror_cascode m2 -6.55 1.2 [finger 6 -1] 1.5
local mirror_cascode m2 [finger 0 -1] 2.12 [finger 7 1] 2.32
local mirror_cascode m2 [finger 0 -1] -2.32 [finger 7 1] -2.12

trunk m3 12.0 94.41 100.82
via via2 12.0 94.56
via via2 12.0 100.67
trunk m3 19.5 95.63 101.72
via via2 19.5 95.78
via via2 19.5 101.57

# SWITCH AND DRIVE
# The two small drive devices get a wider guard ring, so that their 0.16 um
# contacts can be grown to the Metal1 minimum area.
device xms2 sg13_lv_nmos 26.8 95.4 [list {*}$single w 2 l 0.13 nf 1]
device xmsd sg13_lv_nmos 26.1 99.3 [list {*}$single w 0.15 l 4 nf 1 polycov 50 set_x_to_guard 0.75]
device xmsu sg13_lv_pmos 27.6 102.6 [list {*}$single w 0.3 l 0.13 nf 1 set_x_to_guard 0.8]

local xms2 m2 -2.45 -0.65 -0.125 -0.35
local xms2 via1 -0.385 -0.65 -0.125 -0.35
via via2 24.5 94.9
stack 27.055 96.0 1 4
local xms2 m2 -0.14 1.075 0.14 2.35
local xms2 m2 -0.14 2.05 2.25 2.35
local xms2 m2 -0.25 -1.365 0.25 -1.075

local xmsd m1 -3.04 -0.08 -2.09 0.08
local xmsd m1 2.09 -0.08 2.75 0.08
local xmsd via1 2.4 -0.15 2.7 0.15
local xmsd m2 2.4 -0.15 2.95 0.15

local xmsu m1 -1.125 -0.08 -0.125 0.08
local xmsu m1 0.125 -0.08 0.75 0.08
local xmsu via1 0.45 -0.15 0.75 0.15
local xmsu m2 0.45 -0.15 1.45 0.15
local xmsu m2 -0.14 0.225 0.14 1.8
local xmsu m2 -2.15 1.5 0.14 1.8
local xmsu m2 -0.25 -0.515 0.25 -0.225
stack 28.2 103.34 1 3

trunk m3 28.9 97.45 102.75
foreach y {97.6 99.3 102.6} {via via2 28.9 $y}
trunk m3 25.6 99.45 104.4
via via2 25.6 99.6 0.3 0.2
stack 25.6 104.25 2 4

# LOAD
device xm7 sg13_lv_pmos 15 112.82 [list {*}$pmos w 2 l 2 nf 8 m 2]
foreach row {-1.47 1.47} {
    set side [expr {$row > 0 ? 1 : -1}]
    strap xm7 8 2 [expr {$row - $side * 0.45}] -9.52 13.55 {0 2 4 6 8}
    ring_tap xm7 10.03 [expr {$row - $side * 0.45}]
    strap xm7 8 2 [expr {$row + $side * 0.45}] -7.35 9.65 {1 3 5 7}
}
foreach y {-2.69 -0.25 0.25 2.69} {
    local xm7 m2 -12.75 [expr {$y - 0.1}] -9.52 [expr {$y + 0.1}]
    via via2 2.4 [expr {112.82 + $y}] 0.3 0.2
}
foreach y {110.9 114.74} {
    via via2 7.8 $y
    via via2 24.5 $y
}
foreach y {111.8 113.84} {via via2 28.4 $y}
trunk m3 2.4 110.03 115.61
trunk m3 24.5 91.45 114.89
trunk m3 28.4 103.14 143.5

# INPUT PAIR
# Each row is a single device of 18 fingers: a dummy, four A, eight B, four A
# and a dummy, with B and A swapped in the upper row. Gates of inp leave
# toward the gap between the rows, gates of inn away from it, and the
# dummies are tied to the tail strap.
set outer_fingers {1 2 3 4 13 14 15 16}
set inner_fingers {5 6 7 8 9 10 11 12}
set outer_drains {2 4 14 16}
set inner_drains {6 8 10 12}
set tail_strips {0 1 3 5 7 9 11 13 15 17 18}
set pair {guard 1 conn_gates 0 viasrc 0 viadrn 0 w 4 l 0.5 nf 18}
device row1 sg13_lv_pmos 15 121.19 $pair
device row2 sg13_lv_pmos 15 127.29 $pair

proc gate_x {k} {
    return [expr {($k - 8.5) * 0.88}]
}

foreach {row toward inp_fingers inn_fingers n1_strips nd_strips} [list \
        row1 1 $outer_fingers $inner_fingers $outer_drains $inner_drains \
        row2 -1 $inner_fingers $outer_fingers $inner_drains $outer_drains] {
    foreach y {-1.35 1.35} {
        strap $row 18 0.5 $y -8.58 8.58 $tail_strips
        ring_tap $row -8.43 $y
        ring_tap $row 8.43 $y
    }
    set first [expr {min(-5.25, [strip 18 0.5 [lindex $n1_strips 0]] - 0.13)}]
    strap $row 18 0.5 0.45 $first [expr {[strip 18 0.5 [lindex $n1_strips end]] + 0.13}] $n1_strips
    strap $row 18 0.5 -0.45 [expr {[strip 18 0.5 [lindex $nd_strips 0]] - 0.13}] 6.15 $nd_strips

    # Gate pads left unused are widened to the Metal2 minimum area.
    foreach k {0 17} {
        set x [gate_x $k]
        local $row m2 [expr {$x - 0.14}] 1.2 [expr {$x + 0.14}] 2.365
        local $row m2 [expr {$x - 0.25}] -2.365 [expr {$x + 0.25}] -2.075
    }
    foreach k $inp_fingers {
        set x [gate_x $k]
        local $row m2 [expr {$x - 0.14}] [expr {$toward * 2.075}] [expr {$x + 0.14}] [expr {$toward * 3.2}]
        local $row m2 [expr {$x - 0.25}] [expr {-$toward * 2.075}] [expr {$x + 0.25}] [expr {-$toward * 2.365}]
    }
    foreach k $inn_fingers {
        set x [gate_x $k]
        local $row m2 [expr {$x - 0.14}] [expr {-$toward * 2.075}] [expr {$x + 0.14}] [expr {-$toward * 3.45}]
        local $row m2 [expr {$x - 0.25}] [expr {$toward * 2.075}] [expr {$x + 0.25}] [expr {$toward * 2.365}]
    }
}
wire m2 124.24 8.26 26.15
wire m2 117.89 11.78 26.95
wire m2 130.59 8.26 26.95
stack 26.0 124.24 2 4
trunk m3 26.8 117.74 130.74
via via2 26.8 117.89
via via2 26.8 130.59

# TAIL
# The segments stand a quarter turn round, each source device above its
# cascode, so that all six fit in one row over the pair.
foreach k {1 2 3 4 5 6} {
    set source xmts$k
    set cascode xmtc$k
    set x [expr {15 + ($k - 3.5) * 4.1}]
    device $source sg13_lv_pmos $x 140.93 [list {*}$pmos w 2 l 2 nf 3] 1
    device $cascode sg13_lv_pmos $x 134.43 [list {*}$pmos w 2 l 0.5 nf 3] 1

    strap $source 3 2 -0.45 -4.23 1.32 {0 2}
    ring_tap $source -4.08 -0.45
    strap $source 3 2 0.45 -1.32 3.57 {1 3}
    strap $cascode 3 0.5 -0.45 -0.57 1.45 {1 3}
    strap $cascode 3 0.5 0.45 -1.45 0.57 {0 2}
    rect m2 [expr {$x + 0.3}] 135.88 [expr {$x + 0.6}] 137.36
    rect m1 [expr {$x - 1.67}] 136.18 [expr {$x - 1.51}] 136.93
    rect m1 [expr {$x + 1.51}] 136.18 [expr {$x + 1.67}] 136.93

    via via2 [expr {$x - 0.45}] 133.5
    via via2 [expr {$x - 0.45}] 143.0
    foreach side {-1.22 1.22} {
        via via2 [expr {$x + $side}] 135.3 0.2 0.3
        via via2 [expr {$x + $side}] 138.3 0.2 0.3
    }
}
wire m3 133.5 4.1 24.95 0.38
wire m3 135.3 0 26.62 0.38
wire m3 138.3 0 26.62 0.38
wire m3 143.0 0 28.59 1.0

# LONG NETS
foreach y {95.5 103.37 121.64 127.74} {via via2 9.9 $y}
foreach y {105.24 108.09} {via via2 9.9 $y 0.3 0.2}
trunk m3 9.9 95.35 127.89

foreach y {102.47 120.74 126.84} {via via2 21.0 $y}
foreach y {96.39 99.8 104.24} {via via2 21.0 $y 0.3 0.2}
trunk m3 21.0 96.24 126.99

foreach x {7.0 23.0} {
    foreach y {119.84 122.54 125.94 128.64} {via via2 $x $y}
    trunk m3 $x 119.69 133.69
}

# VSS
# The NMOS guard rings are joined on Metal1 and meet the pin once.
rect m1 0.88 98.68 1.04 99.51
rect m1 0.88 105.53 1.04 106.36
rect m1 6.85 98.68 7.15 99.51
rect m1 4.28 94.85 5.1 95.15
rect m1 8.34 93.85 10.56 94.15
rect m1 10.4 96.68 10.56 99.51
rect m1 22.035 99.35 23.06 100.055
rect m1 25.85 97.0 26.15 98.6
stack 0.96 102.52 1 3

# PINS
pin vtrack 0 98.0 1.0 98.8
via via2 0.6 98.39
pin vss 0 101.52 1.5 103.52
pin vbp_out 0 112.52 2.59 113.12
pin vbpc 0 135.0 1.0 135.6
pin vbp 0 138.0 1.0 138.6
pin vdd 0 142.0 1.5 144.0

pin out 24.31 91.35 30 91.85
pin rst_b 29.3 103.95 30 104.55
wire m4 104.25 25.4 29.8 0.4
via via3 29.6 104.25
pin rst 29.3 106.0 30 106.6
pin inp 29.3 123.94 30 124.54
wire m4 124.24 25.8 29.8 0.4
via via3 29.6 124.24
pin inn 29.3 125.7 30 126.3
wire m4 126.0 26.6 29.8 0.4
via via3 29.6 126.0
via via3 26.8 126.0

# OUTPUT
select top cell
save ota
writeall force
gds write ota.gds
quit -noprompt
