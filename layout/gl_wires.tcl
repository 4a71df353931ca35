# gl_wires: the wiring between gl_rx's blocks as a leaf of its own, so that every row runs on
# extracted leaves and extracted wiring, and the stb bench still breaks its loops at the blocks'
# ports (DR30). gl_rx.tcl sources it once the blocks are read and placed: every size and port
# position comes from the drawn blocks (blk, at, box_at) and the plan made there (tracks, risers).
# Metal only: m2 rails over the blocks' own; from each port an m3 stub across its block's edge to
# the net's m4 track in the channel it faces; m3 risers at the sides join a net's tracks; TOUT and
# VPOST as short m4 straps over the bottom row. No m3 enters a block beyond its port's pad.

load gl_wires -force
box values 0 0 0 0

proc via34 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.4
    square m4 $x $y 0.4
}

# m3 stubs and risers as {net x y1 y2}, for the check at the end
set verticals {}
proc vertical {net x y1 y2} {
    global verticals
    wire m3 0.4 $x $y1 $x $y2
    lappend verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# SUPPLY
# VSS: each row's rail along its bottom, joined by the riser at the left edge
rect m2 0 $y_bottom $x_right [expr {$y_bottom + 0.8}]
rect m2 0 $y_top $x_right [expr {$y_top + 0.8}]
rect m2 0 $y_bottom $rail [expr {$y_top + 0.8}]
# VDD: each row's rail at its tallest block, 2 um drops about 10 um apart onto a shorter block's
# rail (a plate would be wide metal2, which needs 0.28 um to the block's own metal2 under its rail),
# and the riser at the right edge
foreach row [list $bottom $top] y_row [list $y_bottom $y_top] {
    set y_vdd [expr {$y_row + [row_height $row]}]
    rect m2 $x_left [expr {$y_vdd - 0.8}] $width $y_vdd
    foreach name $row {
        if {$blk($name,h) > [row_height $row] - 0.001} continue
        set n [expr {int(ceil(($blk($name,w) - 2.0) / 10.0)) + 1}]
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$bx($name) + 1.0 + $i * ($blk($name,w) - 2.0) / ($n - 1)}]
            rect m2 [expr {$x - 1.0}] [expr {$y_row + $blk($name,h) - 0.8}] [expr {$x + 1.0}] $y_vdd
        }
    }
}
rect m2 [expr {$width - $rail}] [expr {$y_mid - 0.8}] $width $y_cap

# STRAPS
# from each port an m3 stub to the net's track (or, for a pin, on to the macro's edge); the track
# joins the stubs, the riser and a pin at the side
set edge_y [dict create B 0 T $height]
foreach {net ports} $nets {
    set pin_port [expr {[dict exists $pins $net] ? [dict get $pins $net] : {}}]
    foreach ch $channels($net) {
        set xs {}
        foreach {name port} $ports {
            if {[facing $name $port] ne $ch} continue
            lassign [at $name $port] x y
            rect m3 {*}[box_at $name $port]
            if {[list $name $port] eq $pin_port && $ch ne "M"} {
                set y_end [dict get $edge_y $ch]
                set pin_box($net) [list m3 [expr {$x - 0.2}] [expr {min($y_end, $height - 0.7)}] \
                    [expr {$x + 0.2}] [expr {max($y_end, 0.7)}]]
                vertical $net $x $y [expr {$y_end + ($ch eq "B" ? 0.2 : -0.2)}]
            } else {
                vertical $net $x $y $track($ch,$net)
            }
            lappend xs $x
        }
        if {[info exists riser($net)]} { lappend xs $riser($net) }
        if {[llength $pin_port] && $ch eq "M" && [facing {*}$pin_port] eq "M"} {
            set t $track(M,$net)
            if {[lindex [at {*}$pin_port] 0] < $width / 2.0} {
                lappend xs 0.2
                set pin_box($net) [list m4 0 [expr {$t - 0.2}] 0.7 [expr {$t + 0.2}]]
            } else {
                lappend xs [expr {$width - 0.2}]
                set pin_box($net) [list m4 [expr {$width - 0.7}] [expr {$t - 0.2}] $width [expr {$t + 0.2}]]
            }
        }
        if {[llength $xs] < 2} continue
        foreach x $xs {
            if {$x > 0.2 && $x < $width - 0.2} { via34 $x $track($ch,$net) }
        }
        wire m4 0.4 [tcl::mathfunc::min {*}$xs] $track($ch,$net) [tcl::mathfunc::max {*}$xs] $track($ch,$net)
    }
    if {[info exists riser($net)]} {
        set ys [lmap ch $channels($net) { set track($ch,$net) }]
        vertical $net $riser($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# SIGNAL PATH
# m4 from the first port to each other one, across then along. A side port is m2 (lib.tcl's pin):
# its via stack's m3 reaches out of the block, not in, where the block's own m3 may stand 0.3 off.
proc land {name port} {
    global blk
    lassign [at $name $port] x y
    lassign $blk($name,$port) x1 y1 x2 y2
    if {$x1 < 0.01} {
        up m2 $x $y
        rect m3 [expr {$x - 0.65}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    } elseif {$x2 > $blk($name,w) - 0.01} {
        up m2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.65}] [expr {$y + 0.2}]
    } else {
        rect m3 {*}[box_at $name $port]
    }
    via34 $x $y
}
foreach {net ports} $direct {
    lassign [at {*}[lrange $ports 0 1]] x0 y0
    land {*}[lrange $ports 0 1]
    foreach {name port} [lrange $ports 2 end] {
        lassign [at $name $port] x y
        land $name $port
        wire m4 0.4 $x0 $y0 $x $y0
        wire m4 0.4 $x $y0 $x $y
    }
}

# CHECK: no two m3 verticals of different nets closer than m3's spacing
foreach a $verticals {
    foreach b $verticals {
        lassign $a net_a xa a1 a2
        lassign $b net_b xb b1 b2
        if {$net_a eq $net_b} continue
        need {abs($xa - $xb) >= 0.7 || $a2 + 0.5 <= $b1 || $b2 + 0.5 <= $a1} \
            "$net_a and $net_b cross on m3 near x = [format %.2f $xa]: reorder their tracks"
    }
}

# PORTS: one label a net, on its own metal
set labels [dict create VDD [list m2 [expr {$width - $rail / 2.0}] [expr {$y_mid - 0.4}]] \
    VSS [list m2 [expr {$rail / 2.0}] [expr {$y_bottom + 0.4}]]]
foreach {net ports} [concat $nets $direct] {
    dict set labels $net [list m3 {*}[at {*}[lrange $ports 0 1]]]
}
set index 0
foreach net {VDD VSS IIN OUT PD VTUNE PDB NB PB PG VLS VLSF RT TOUT VPOST} {
    lassign [dict get $labels $net] layer x y
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    port make [incr index]
}

write_block gl_wires
