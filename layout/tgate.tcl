units microns
drc off

# Start from an empty cell, never from the last run's tgate.mag.
file delete -force tgate.mag
load tgate
catch {cellname delete (UNNAMED)} ;# keeps writeall quiet

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Metal1 pads stay within the 0.26 um Metal1 of the contact or gate they sit on.
proc via1 {x y {width 0.21}} {
    pad m1 $x $y $width 0.3
    pad m2 $x $y 0.3 0.3
    pad via1 $x $y 0.2 0.2
}

proc via2 {x y} {
    pad m2 $x $y 0.3 0.3
    pad m3 $x $y 0.3 0.3
    pad via2 $x $y 0.2 0.2
}

# Generated devices are drawn around their own origin, which is placed at x y.
proc device {name model x y params} {
    set cell [magic::gencell_makecell sg13g2::$model {*}$params \
        viasrc 0 viadrn 0 viagate 0 guard 0]
    load $cell
    select top cell
    lassign [box values] left bottom
    load tgate
    box values [snap [expr {$x + $left}]]um [snap [expr {$y + $bottom}]]um \
        [snap [expr {$x + $left}]]um [snap [expr {$y + $bottom}]]um
    select cell [getcell $cell]
    identify $name
    select clear
}

proc port_label {net layer index x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make $index
}

# FLOOR PLAN
# NMOS row over the vss tap, the two gate tracks, then the PMOS row under the vdd tap.
# Each dummy stands beside the switch on its own net's side, a on the left and b on
# the right. The PMOS dummies sit 0.6 um further out than the NMOS ones, so that
# the gate stubs crossing the tracks in opposite directions clear each other.
set edge 3.6
set nmos_y 2.815
set pmos_y 6.65
set clk_y 5.1
set clk_b_y 5.7
set nmos_dummy 1.665
set pmos_dummy 2.265
set a_x -3.2
set b_x 3.2

# DEVICES
# Gates face the tracks: on top of the NMOS, under the PMOS. The NMOS contacts cover
# 40% of the width, because full-height Metal1 on the switch's a, b and a columns put
# 1.4 fF across it, which in S_rst adds to Cf and cost 0.7% of gain.
set nmos {l 0.13 topc 1 botc 0 diffcov 40}
set pmos {l 0.13 topc 0 botc 1}
device XMN sg13_lv_nmos 0 $nmos_y [list {*}$nmos w 3 nf 2 conn_gates 1]
device XMNA sg13_lv_nmos -$nmos_dummy $nmos_y [list {*}$nmos w 3 nf 1 conn_gates 0]
device XMNB sg13_lv_nmos $nmos_dummy $nmos_y [list {*}$nmos w 3 nf 1 conn_gates 0]
device XMP sg13_lv_pmos 0 $pmos_y [list {*}$pmos w 0.3 nf 2 conn_gates 1]
device XMPA sg13_lv_pmos -$pmos_dummy $pmos_y [list {*}$pmos w 0.3 nf 1 conn_gates 0]
device XMPB sg13_lv_pmos $pmos_dummy $pmos_y [list {*}$pmos w 0.3 nf 1 conn_gates 0]

# TAPS AND WELL
rect psd -$edge 0 $edge 0.44
rect psc [expr {0.12 - $edge}] 0.12 [expr {$edge - 0.12}] 0.32
rect m1 -$edge 0.07 $edge 0.37

set tap_y [expr {$pmos_y + 1.3}]
rect nsd [expr {0.3 - $edge}] $tap_y [expr {$edge - 0.3}] [expr {$tap_y + 0.44}]
rect nsc [expr {0.42 - $edge}] [expr {$tap_y + 0.12}] [expr {$edge - 0.42}] [expr {$tap_y + 0.32}]
rect m1 -$edge [expr {$tap_y + 0.07}] $edge [expr {$tap_y + 0.37}]
set top [expr {$tap_y + 0.74}]
rect nwell -$edge [expr {$pmos_y - 0.5}] $edge $top

# GATE TRACKS
# Metal1 stubs rise from the NMOS gates and fall from the PMOS gates, and pass
# under the track they do not tap.
proc gate_stub {x from track} {
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $track
    via1 $x $track 0.26
}
set nmos_gate [expr {$nmos_y + 1.625}]
set pmos_gate [expr {$pmos_y - 0.275}]
gate_stub 0 $nmos_gate $clk_y
gate_stub -$nmos_dummy $nmos_gate $clk_b_y
gate_stub $nmos_dummy $nmos_gate $clk_b_y
gate_stub 0 $pmos_gate $clk_b_y
gate_stub -$pmos_dummy $pmos_gate $clk_y
gate_stub $pmos_dummy $pmos_gate $clk_y
rect m2 -$edge [expr {$clk_y - 0.15}] $edge [expr {$clk_y + 0.15}]
rect m2 -$edge [expr {$clk_b_y - 0.15}] $edge [expr {$clk_b_y + 0.15}]

# NMOS STRAPS
# a is tapped low on the contacts and b high, each on its own Metal2 strap.
set a_nmos [expr {$nmos_y - 0.48}]
set b_nmos [expr {$nmos_y + 0.29}]
foreach x [list [expr {-$nmos_dummy - 0.255}] [expr {-$nmos_dummy + 0.255}] -0.51 0.51] {
    via1 $x $a_nmos
}
foreach x [list 0 [expr {$nmos_dummy - 0.255}] [expr {$nmos_dummy + 0.255}]] {
    via1 $x $b_nmos
}
rect m2 $a_x [expr {$a_nmos - 0.15}] 0.51 [expr {$a_nmos + 0.15}]
rect m2 0 [expr {$b_nmos - 0.15}] $b_x [expr {$b_nmos + 0.15}]

# PMOS STRAPS
# The 0.3 um contacts are too short for a via, so their Metal1 is taken upward,
# away from the gates: b just above the diffusion, a further up over it.
set contact [expr {$pmos_y + 0.095}]
set b_pmos [expr {$pmos_y + 0.195}]
set a_pmos [expr {$pmos_y + 0.85}]
foreach x [list [expr {-$pmos_dummy - 0.255}] [expr {-$pmos_dummy + 0.255}] -0.51 0.51] {
    rect m1 [expr {$x - 0.105}] $contact [expr {$x + 0.105}] [expr {$a_pmos + 0.15}]
    via1 $x $a_pmos
}
foreach x [list 0 [expr {$pmos_dummy - 0.255}] [expr {$pmos_dummy + 0.255}]] {
    rect m1 [expr {$x - 0.105}] $contact [expr {$x + 0.105}] [expr {$b_pmos + 0.255}]
    via1 $x $b_pmos
}
rect m2 $a_x [expr {$a_pmos - 0.15}] 0.51 [expr {$a_pmos + 0.15}]
rect m2 0 [expr {$b_pmos - 0.15}] $b_x [expr {$b_pmos + 0.15}]

# SIDE COLUMNS
foreach {x lower upper} [list $a_x $a_nmos $a_pmos $b_x $b_nmos $b_pmos] {
    via2 $x $lower
    via2 $x $upper
    rect m3 [expr {$x - 0.15}] [expr {$lower - 0.15}] [expr {$x + 0.15}] [expr {$upper + 0.15}]
}

# PINS
port_label a metal3 1 [expr {$a_x - 0.15}] [expr {$a_nmos - 0.15}] [expr {$a_x + 0.15}] [expr {$a_pmos + 0.15}]
port_label b metal3 2 [expr {$b_x - 0.15}] [expr {$b_nmos - 0.15}] [expr {$b_x + 0.15}] [expr {$b_pmos + 0.15}]
port_label clk metal2 3 -$edge [expr {$clk_y - 0.15}] $edge [expr {$clk_y + 0.15}]
port_label clk_b metal2 4 -$edge [expr {$clk_b_y - 0.15}] $edge [expr {$clk_b_y + 0.15}]
port_label vdd metal1 5 -$edge [expr {$tap_y + 0.07}] $edge [expr {$tap_y + 0.37}]
port_label vss metal1 6 -$edge 0.07 $edge 0.37

# OUTPUT
select top cell
puts "tgate: [box values]"
writeall force
gds write tgate
quit -noprompt
