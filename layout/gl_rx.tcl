# gl_rx, the receiver as one macro: the drawn blocks in two rows, the wiring leaf gl_wires over
# them (layout/gl_wires.tcl), the macro's pins and its LEF abstract. make draw runs it after the
# blocks' own scripts; it writes build/layout/gl_wires.gds, gl_rx.gds and gl_rx.lef.

# FLOORPLAN
# Bottom row along the signal path, so that gl_dcr's light source stands beside gl_tia's level-shift
# source on IIN and TOUT and VPOST are short straps over the row; the bias and the replica above.
# Both rows keep their blocks upright, VSS below and VDD above: a mirrored top row would face
# the replica's NB, VLSO and RT to the macro's top instead of its PD, PDB, PB, PG and VLS, and
# share no rail with the row below it either way.
set bottom {gl_dcr gl_tia gl_postamp gl_buffer}
set top {gl_bias gl_replica}
set gap 1.5                  ;# between blocks in a row: their n-wells keep 0.3 inside an edge, 1.27 apart
set pitch 1.0                ;# m3 and m4 straps 0.4 wide, 0.6 apart
set rail 2.0                 ;# the VSS and VDD risers at the macro's sides

source [file join [file dirname [info script]] lib.tcl]
units microns                ;# boxes read back in um; no generator is called here

# BLOCKS
# Each block is read from the GDS that its own script wrote, and its generator subcells are renamed
# after it as soon as it is read: blocks drawn in separate Magic sessions name their generator cells
# alike, with different contents, and a later read would take an earlier block's cell.
proc rename_tree {prefix cell} {
    foreach child [cellname list children $cell] {
        if {[string match ${prefix}_* $child]} continue
        rename_tree $prefix $child
        cellname rename $child ${prefix}_$child
    }
}

# size and ports of a block as drawn: blk(B,w), blk(B,h), blk(B,ports), blk(B,P) = {x1 y1 x2 y2}
proc read_block {name} {
    global blk out
    gds read $out/$name.gds
    rename_tree $name $name
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    need {abs($x1) < 1e-6 && abs($y1) < 1e-6} "$name has its origin off its lower-left corner"
    set blk($name,w) $x2
    set blk($name,h) $y2
    set blk($name,ports) {}
    for {set i 1} {$i <= [port last]} {incr i} {
        if {[catch {port $i name} port]} continue
        findlabel $port
        set blk($name,$port) [box values]
        lappend blk($name,ports) $port
    }
}

foreach name [concat $bottom $top] {
    read_block $name
}

# NETS
# The straps as cells/gl_rx.spice wires the blocks: each net with its blocks' ports. A port on a
# block's top or bottom edge faces a channel: B under the bottom row, M between the rows, T over
# the top row; each net has one m4 track in each channel it faces, and an m3 riser at the nearer
# side of the macro joins its tracks.
set nets {
    IIN   {gl_tia IIN gl_tia RFI gl_dcr IIN}
    NB    {gl_bias NB gl_tia NB gl_postamp NB gl_replica NB gl_dcr NB gl_buffer NB}
    PB    {gl_bias PB gl_tia PB gl_replica PB gl_dcr PB}
    PD    {gl_bias PD gl_tia PD gl_postamp PD gl_replica PD gl_dcr PD gl_buffer PD}
    PDB   {gl_bias PDB gl_tia PDB gl_postamp PDB gl_replica PDB gl_dcr PDB gl_buffer PDB}
    PG    {gl_postamp PG gl_replica PG}
    VLS   {gl_replica VLSO gl_replica VLS gl_dcr VLSO}
    VLSF  {gl_dcr VLSF gl_tia VLS}
    RT    {gl_replica RT gl_dcr RT}
    VTUNE {gl_postamp VTUNE}
    OUT   {gl_buffer OUT}
}
# the signal path: m4 straps over the bottom row from the first port to each other, no track
set direct {
    TOUT  {gl_tia TOUT gl_postamp TOUT gl_dcr TOUT}
    VPOST {gl_postamp VPOST gl_buffer VPOST}
}
# the macro's pins: at the edge that the port faces, or at the nearer side on the net's track
set pins {IIN {gl_tia IIN} OUT {gl_buffer OUT} PD {gl_bias PD} VTUNE {gl_postamp VTUNE}}
# Track order in each channel and riser order at the sides, nearest the blocks first; a net that
# is not there is skipped. A bar is two empty tracks: the bias lines (NB, PB, PG) stand 2.6 um
# from PD, PDB and VLS, which step at a wake and would kick them (at 0.6 um, 9 fF from PD to NB
# lengthened the wake at ff by several ns).
set order {
    B {IIN VTUNE OUT | NB | VLS PD PDB}
    M {OUT VLSF RT | PB NB PG | VLS PD PDB}
    T {RT | NB PB PG | VLS PD PDB}
}
set riser_order {PB PG | VLSF RT OUT IIN VTUNE | VLS PD PDB}
# NB rises in a wider gap left of gl_tia, between its ports under the row and over it, not at a
# side: 60 um less of it each way, and every fF on NB lengthens the wake (at ff by 2.6 ns for 17 fF)
set gap_risers {NB gl_tia}
set gap_wide 3.0

# PLAN
# the channel that a port faces, from its own box in its block
proc facing {name port} {
    global blk bottom
    lassign $blk($name,$port) x1 y1 x2 y2
    set row [expr {$name in $bottom ? "bottom" : "top"}]
    if {$y1 < 0.01} { return [expr {$row eq "bottom" ? "B" : "M"}] }
    if {$y2 > $blk($name,h) - 0.01} { return [expr {$row eq "bottom" ? "M" : "T"}] }
    error "gl_rx.tcl: $name's port $port is on neither its top nor its bottom edge"
}

foreach ch {B M T} { set tracks($ch) {} }
foreach {net ports} $nets {
    foreach {name port} $ports {
        need {[info exists blk($name,$port)]} "$name has no port $port"
        set ch [facing $name $port]
        if {$net ni $tracks($ch)} { lappend tracks($ch) $net }
    }
}
# the nets of a list that are present, with one bar between groups that both have some
proc slots {list present} {
    set out {}
    foreach net $list {
        if {$net eq "|"} {
            if {[llength $out] && [lindex $out end] ne "|"} { lappend out | }
        } elseif {$net in $present} {
            lappend out $net
        }
    }
    return [expr {[lindex $out end] eq "|" ? [lrange $out 0 end-1] : $out}]
}
foreach {ch list} $order {
    foreach net $tracks($ch) { need {$net in $list} "no place for $net in channel $ch's order" }
    set tracks($ch) [slots $list $tracks($ch)]
}
foreach {net ports} $nets {
    set channels($net) [lsort -unique [lmap {name port} $ports { facing $name $port }]]
}

# rows: blocks left to right, bottoms aligned; x relative to the left side channel first
proc row_height {row} {
    global blk
    return [tcl::mathfunc::max {*}[lmap name $row { set blk($name,h) }]]
}
foreach row [list $bottom $top] {
    set x 0
    foreach name $row {
        if {$name in [dict values $gap_risers]} { set x [expr {$x - $gap + $gap_wide}] }
        set bx($name) $x
        set x [expr {$x + $blk($name,w) + $gap}]
    }
    set row_end($row) [expr {$x - $gap}]
}
set row_w [expr {max($row_end($bottom), $row_end($top))}]

# a net in two channels or more rises at the side nearer its ports' mean
set risers(left) {}
set risers(right) {}
foreach {net ports} $nets {
    if {[llength $channels($net)] < 2 || [dict exists $gap_risers $net]} continue
    set xs [lmap {name port} $ports { expr {$bx($name) + [lindex $blk($name,$port) 0]} }]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lappend risers([expr {$mean < $row_w / 2.0 ? "left" : "right"}]) $net
}
foreach side {left right} {
    foreach net $risers($side) { need {$net in $riser_order} "no place for $net in the riser order" }
    set risers($side) [slots $riser_order $risers($side)]
}

# slots a list takes: a bar is two empty ones
proc span {list} {
    return [expr {[llength $list] + [llength [lsearch -all $list |]]}]
}

# coordinates: the left channel holds the VSS riser and the left risers, the right one the right
# risers and the VDD riser; a channel is one pitch wider than its tracks on each side
set x_left [expr {$rail + ([span $risers(left)] + 1) * $pitch}]
foreach name [concat $bottom $top] {
    set bx($name) [expr {$bx($name) + $x_left}]
}
set x_right [expr {$x_left + $row_w}]
set width [expr {$x_right + ([span $risers(right)] + 1) * $pitch + $rail}]
set y_bottom [expr {([span $tracks(B)] + 1) * $pitch}]
set y_mid [expr {$y_bottom + [row_height $bottom]}]
set y_top [expr {$y_mid + ([span $tracks(M)] + 1) * $pitch}]
set y_cap [expr {$y_top + [row_height $top]}]
set height [expr {$y_cap + ([llength $tracks(T)] ? ([span $tracks(T)] + 1) * $pitch : 0)}]
foreach name $bottom { set by($name) $y_bottom }
foreach name $top { set by($name) $y_top }
foreach ch {B M T} edge [list $y_bottom $y_mid $y_cap] dir {-1 1 1} {
    set k 0
    foreach net $tracks($ch) {
        incr k
        if {$net eq "|"} { incr k } else { set track($ch,$net) [expr {$edge + $dir * $k * $pitch}] }
    }
}
dict for {net name} $gap_risers {
    need {$name in $bottom && "T" ni $channels($net)} "$net's riser left of $name would cross a row"
    set riser($net) [expr {$bx($name) - $gap_wide / 2.0}]
}
foreach side {left right} edge [list $x_left $x_right] dir {-1 1} {
    set k 0
    foreach net $risers($side) {
        incr k
        if {$net eq "|"} { incr k } else { set riser($net) [expr {$edge + $dir * $k * $pitch}] }
    }
}

# port centres and boxes in the macro
proc at {name port} {
    global blk bx by
    lassign $blk($name,$port) x1 y1 x2 y2
    return [list [expr {$bx($name) + ($x1 + $x2) / 2.0}] [expr {$by($name) + ($y1 + $y2) / 2.0}]]
}
proc box_at {name port} {
    global blk bx by
    lassign $blk($name,$port) x1 y1 x2 y2
    return [list [expr {$bx($name) + $x1}] [expr {$by($name) + $y1}] [expr {$bx($name) + $x2}] [expr {$by($name) + $y2}]]
}

# WIRING
source [file join [file dirname [info script]] gl_wires.tcl]

# MACRO
load gl_rx -force
box values 0 0 0 0
foreach name [concat $bottom $top] {
    place $name x_$name $bx($name) $by($name)
}
place gl_wires x_gl_wires 0 0

# PINS: VDD and VSS on the risers at the sides, the others where gl_wires.tcl ends them (pin_box)
proc macro_pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
macro_pin VDD 1 m2 [expr {$width - $rail}] [expr {$y_cap - 0.8 - $rail}] $width [expr {$y_cap - 0.8}]
macro_pin VSS 2 m2 0 $y_bottom $rail [expr {$y_bottom + $rail}]
foreach name {IIN OUT PD VTUNE} index {3 4 5 6} {
    macro_pin $name $index {*}$pin_box($name)
}

gds write $out/gl_rx.gds
lef write $out/gl_rx.lef -hide
puts "gl_rx: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
