# Drawing procedures shared by the block scripts (layout/gl_*.tcl): paint, via stacks, ports, and
# placement of the kit's device generators with the geometry that the scripts route to.
# A block script sources this file, then draws one cell and writes build/layout/CELL.gds.

# SETUP
set out build/layout
file mkdir $out
set dev [dict create]

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $v}]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from li, m1 or m2 up to m2 or m3; an m1 start is a horizontal bar
proc up {from x y {to m3}} {
    if {$from eq "li"} {
        square mcon $x $y 0.17
        square m1 $x $y 0.32
    }
    if {$from ne "m2"} {
        square via1 $x $y 0.26
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        square m2 $x $y 0.37
    }
    if {$to eq "m3"} {
        square m2 $x $y 0.37
        square via2 $x $y 0.28
        square m3 $x $y 0.4
    }
}

proc m1_to_li {x y} {
    square mcon $x $y 0.17
    square m1 $x $y 0.32
}

proc m1_to_m2 {x y} {
    square via1 $x $y 0.26
    square m1 $x $y 0.32
    square m2 $x $y 0.32
}

proc spine {x y1 y2} {
    wire m3 0.4 $x $y1 $x $y2
}

# an m3 column through via stacks {from y ...}, on to y_end if given
proc col {x stops {y_end {}}} {
    set ys [concat [lmap {from y} $stops {set y}] $y_end]
    spine $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach {from y} $stops { up $from $x $y }
}

# ports sit 0.35 inside an edge: m3 ones on the bottom or top edge, m2 ones on a side
proc pin {name index layer x y} {
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    } else {
        rect m2 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    }
    label $name c $layer
    port make $index
}

proc need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "[file tail [info script]]: $message"
    }
}

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# DEVICES
proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# contact column offset from a gate centre, as the generator draws it
proc half_pitch {l nf} {
    set half [expr {max($l, $nf > 1 ? 0.185 : 0) / 2.0 + 0.145}]
    return [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
}

proc get_pitch {l nf} {
    return [expr {2 * [half_pitch $l $nf]}]
}

proc mos_edge {l nf} {
    return [expr {$nf * [half_pitch $l $nf] + 0.57}]
}

proc mos {name model x y w l nf {cov {}}} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf {*}$cov]
    place $cell $name $x $y
    set half [half_pitch $l $nf]
    set p [string match pfet* $model]
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf pitch [expr {2 * $half}] \
        gate [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}] \
        ring [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}] \
        edge [expr {$nf * $half + 0.57}] \
        alternate [expr {$nf > 1 && $l < 0.26}]]
}

proc get {name key} {
    global dev
    return [dict get $dev $name $key]
}

proc column {name j} {
    return [expr {[get $name x] + ($j - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc finger {name i} {
    return [expr {[get $name x] + ($i - ([get $name nf] - 1) / 2.0) * [get $name pitch]}]
}

# m2 bus on the top or bottom half of the diffusion through the listed columns, via1 on each
proc bus {name columns side} {
    set y [expr {[get $name y] + [bus_dy [get $name w] $side]}]
    bus_at $name $columns $y
    return $y
}

# via1 and its metal1 pad on the listed columns at y, under an m2 line drawn apart
proc vias {name columns y} {
    foreach j $columns {
        set x [column $name $j]
        square via1 $x $y 0.26
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

proc range {first last {step 1}} {
    set values {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend values $i}
    return $values
}

proc bus_dy {w side} {
    set dy [expr {$w >= 2 ? $w / 4.0 : $w / 2.0 - 0.2}]
    return [expr {$side eq "top" ? $dy : -$dy}]
}

# m1 bars over the gate contacts of fingers i1..i2, stretched to reach x_to if given
proc gate {name i1 i2 {sides {top bottom}} {x_to {}}} {
    set l [get $name l]
    set h [expr {max(0.145, $l / 2.0 - 0.05)}]
    foreach side $sides {
        set y [gate_y $name $side]
        set xs {}
        for {set i $i1} {$i <= $i2} {incr i} {
            if {[get $name alternate] && ($i % 2 == 0) == ($side eq "top")} continue
            lappend xs [finger $name $i]
        }
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set x1 [expr {min([lindex $xs 0] - $h, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.2)}]
        set x2 [expr {max([lindex $xs end] + $h, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.2)}]
        if {$x_to ne ""} {
            set x1 [expr {min($x1, $x_to - 0.25)}]
            set x2 [expr {max($x2, $x_to + 0.25)}]
        }
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
}

proc gate_y {name side} {
    return [expr {[get $name y] + ($side eq "top" ? 1 : -1) * [get $name gate]}]
}

proc ring_y {name side} {
    return [expr {[get $name y] + ($side eq "top" ? 1 : -1) * [get $name ring]}]
}

proc ring_x {name side} {
    return [expr {[get $name x] + ($side eq "right" ? 1 : -1) * [get $name edge]}]
}

proc res_model {w} {
    return res_high_po_[string map {. p} [format %.2f $w]]
}

proc res {name x y w l nx} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__[res_model $w] w $w l $l nx $nx]
    place $cell $name $x $y
    set pitch [expr {$w + 0.48}]
    set body [expr {($l - 0.16) / 2.0}]
    dict set dev $name [dict create x $x y $y w $w l $l nx $nx pitch $pitch \
        pad [expr {$body + 1.08}] ring [expr {$body + 2.725}] \
        edge [expr {($nx * $pitch - 0.48) / 2.0 + 0.565}]]
}

proc unit {name k} {
    return [expr {[get $name x] + ($k - ([get $name nx] - 1) / 2.0) * [get $name pitch]}]
}

proc pad_y {name side} {
    return [expr {[get $name y] + ($side eq "top" ? 1 : -1) * [get $name pad]}]
}

# units k1..k2 in series, entering k1 at its top or bottom; returns the side where k2 ends
proc series {name k1 k2 {side top}} {
    set step [expr {$k2 >= $k1 ? 1 : -1}]
    for {set k $k1} {$k != $k2} {incr k $step} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        wire m1 0.5 [unit $name $k] [pad_y $name $side] [unit $name [expr {$k + $step}]] [pad_y $name $side]
    }
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# a dummy unit shorted over its body and tied to its guard ring
proc dummy {name k} {
    set x [unit $name $k]
    wire m1 [expr {max(0.23, [get $name w] - 0.1)}] $x [pad_y $name bottom] $x [pad_y $name top]
    wire m1 0.23 $x [pad_y $name bottom] $x [ring_y $name bottom]
    m1_to_li $x [ring_y $name bottom]
}

# ROWS AND COLUMNS (gl_postamp, gl_replica, gl_dcr)
# ring half-sizes of the generators' devices, and a resistor array's half-width
proc p_ring {w} { return [expr {$w / 2.0 + 0.83}] }
proc n_ring {w} { return [expr {$w / 2.0 + 0.785}] }
proc r_ring {l} { return [expr {($l - 0.16) / 2.0 + 2.725}] }
proc r_edge {w nx} { return [expr {($nx * ($w + 0.48) - 0.48) / 2.0 + 0.565}] }

# a p device of the top row, its ring top on y_top, gap to the previous ring
proc top {name w l nf gap} {
    global x_next y_top
    set edge [mos_edge $l $nf]
    set x [on_grid [expr {$x_next + $gap + $edge}]]
    mos $name pfet_01v8 $x [expr {$y_top - [p_ring $w]}] $w $l $nf
    set x_next [expr {$x + $edge}]
}

# an n device of a row, its ring bottom on y_row, gap to the previous ring
proc row {name model w l nf gap} {
    global x_next y_row
    set edge [mos_edge $l $nf]
    set x [on_grid [expr {$x_next + $gap + $edge}]]
    mos $name $model $x [on_grid [expr {$y_row + [n_ring $w]}]] $w $l $nf
    set x_next [expr {$x + $edge}]
}

# a resistor array, its ring bottom on y_row, left ring at x_left
proc res_row {name x_left w l nx} {
    global y_row
    res $name [on_grid [expr {$x_left + [r_edge $w $nx]}]] [on_grid [expr {$y_row + [r_ring $l]}]] $w $l $nx
    set y_row [expr {[ring_y $name top]}]
}

# an m2 bus at an absolute y through the listed columns
proc bus_at {name columns y} {
    set xs {}
    foreach j $columns {
        set x [column $name $j]
        lappend xs $x
        square via1 $x $y 0.26
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    set xs [lsort -real $xs]
    wire m2 0.4 [expr {[lindex $xs 0] - 0.1}] $y [expr {[lindex $xs end] + 0.1}] $y
}

# a column's metal led sideways at the device's middle to its ring, and tied there
proc side_tie {name j side} {
    set x [column $name $j]
    set y [get $name y]
    wire m1 0.23 $x $y [ring_x $name $side] $y
    m1_to_li [ring_x $name $side] $y
}

# a p device's ring and a column bus tied to the VDD rail at x
proc tie_vdd {x {y {}}} {
    global y_top y_vdd
    up li $x $y_top m2
    if {$y eq ""} { set y $y_top }
    wire m2 0.4 $x $y $x $y_vdd
}

# the ring spacings that the row-built blocks (gl_postamp, gl_replica, gl_dcr) share, set in the
# caller's scope
proc ring_spacings {} {
    uplevel 1 {
        set well 0.265               ;# n-well past a p device's ring
        set sub 0.785                ;# substrate ring to an n-well edge
        set apart 0.8                ;# substrate ring to substrate ring
        set abut 0.53                ;# p rings in one well
        set wells 1.8                ;# p rings in wells 1.27 apart
        set res_well 1.185           ;# res_high_po ring to an n-well
    }
}

# the block's GDS into build/layout, and its size on the log
proc write_block {name} {
    global out width height
    gds write $out/$name.gds
    puts "$name: [format %.2f $width] x [format %.2f $height] um"
}
