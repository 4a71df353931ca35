# gl_buffer drawn from the kit's device generators: the follower's fingers interleaved with the
# tail's, the tail resistor as its four units. make draw runs it and writes build/layout/gl_buffer.gds.

# SIZES: gl_buffer
# every finger has its schematic's W and L; the counts add up to the schematic's nf
set sf_w 5                   ;# follower XMSF, lvt, w=40 nf=8: four pairs, OUT between VDD columns
set sf_l 0.3
set sf_nf 2
set tail_w 2                 ;# tail XMTAIL, w=128 nf=64: 8 + 16 + 8 NB units a row, two rows
set tail_l 0.5
set tail_groups {8 16 8}
set rt_w 5.73                ;# XRTAIL1..4, in parallel
set rt_l 2.5
set rt_units 4
set pd_w 1                   ;# XMPDOUT
set pd_l 0.15

source [file join [file dirname [info script]] lib.tcl]

# GL_BUFFER
# Two rows, each T8 F T16 F T8 (T: tail fingers, F: a follower pair), their guard rings shared.
# Along each row one m2 line carries OUT (the follower's middle column and the tail's drains)
# and one TAILS, so each follower pair feeds the tail fingers beside it. The follower is drawn
# with gate contacts on one side only: its VDD columns reach past the ring on the other side to
# a strap, which the upper row, drawn upside down, shares. The tail resistor lies along VSS,
# with XMPDOUT at its right. m3 runs up and down. The tail's drain metal reaches only as far as
# OUT's vias, as in gl_tia: full-length drain metal beside the source metal put about 22 fF
# between OUT and TAILS.
load gl_buffer -force
box values 0 0 0 0
set apart 0.8                ;# substrate ring to substrate ring
set x0 0.6                   ;# left ring line, where one m1 strap ties every ring to VSS

# a follower pair with its gates on the bottom (gates bottom) or top side; y is the
# diffusion's centre, which the generator draws 0.155 off the cell's
proc follower {name x y gates cov} {
    global sf_w sf_l sf_nf
    set flip [expr {$gates eq "bottom" ? 1 : -1}]
    lappend cov [expr {$gates eq "bottom" ? "topc" : "botc"}] 0
    mos $name nfet_01v8_lvt $x [expr {$y - 0.155 * $flip}] $sf_w $sf_l $sf_nf $cov
    dict set ::dev $name y $y
    dict set ::dev $name ring [expr {$sf_w / 2.0 + 0.785}]
    dict set ::dev $name gate [expr {$sf_w / 2.0 + 0.275}]
}

# ROWS
# Row 1 has every gate contact at the bottom, row 2 at the top; the offsets below are for row 1
# and flip for row 2. OUT runs at y, TAILS 1.0 under it, NB 2.35 under it, on the far side of
# TAILS from OUT, VPOST about 3.2 under it; the VDD strap sits on the follower's ring. NB is short
# and its port on top, near row 2: NB's line filter sets the wake, and each fF on NB added
# about 0.2 ns to it at ff.
set r_ring [expr {($rt_l - 0.16) / 2.0 + 2.725}]
set y_res [on_grid [expr {1.3 + $r_ring}]]
set y_nb_dy 2.35
set y_vpost_dy [expr {max($sf_w / 2.0 + 0.72, 3.1)}]      ;# the via's pad clear of the gate bar
set y_strap_dy [expr {$sf_w / 2.0 + 0.475}]
set reach [expr {max($sf_w / 2.0 + 0.785, 2.285)}]       ;# ring furthest from OUT, below row 1
set y_1 [on_grid [expr {$y_res + $r_ring + $apart + $reach}]]
set y_2 [on_grid [expr {$y_1 + max(2 * $y_strap_dy, 4.4)}]]
set y_vdd [expr {$y_2 + max($reach + 0.785, $y_vpost_dy + 0.74)}]   ;# clear of the ring and of the VPOST line
set height [expr {$y_vdd + 0.4}]

foreach row {1 2} gates {bottom top} {
    set y [set y_$row]
    set s [expr {$row == 1 ? 1 : -1}]
    set x_next $x0
    set cells {}
    set cov {}               ;# the ring shared with the left neighbour is contacted by it alone
    foreach group [list [lindex $tail_groups 0] f [lindex $tail_groups 1] f [lindex $tail_groups 2]] {
        set name [format "c%d_%d" $row [llength $cells]]
        if {$group eq "f"} {
            set x [on_grid [expr {$x_next + [mos_edge $sf_l $sf_nf]}]]
            set shared [expr {$row == 2 && $y_2 - $y_1 == 2 * $y_strap_dy}]
            follower $name $x $y $gates [concat $cov [expr {$shared ? {gbc 0} : {}}]]
        } else {
            set x [on_grid [expr {$x_next + [mos_edge $tail_l $group]}]]
            set drains [list viasrc [expr {$row == 1 ? -30 : 30}] [expr {$row == 1 ? "topc" : "botc"}] 0]
            mos $name nfet_01v8 $x [expr {$y - 0.655 * $s}] $tail_w $tail_l $group [concat $cov $drains]
            dict set dev $name y [expr {$y - 0.5 * $s}]    ;# the diffusion's centre
        }
        set cov {glc 0}
        set x_next [expr {$x + [get $name edge]}]
        lappend cells $name
    }
    set row_cells($row) $cells
    set x_end $x_next
}
set width [on_grid [expr {$x_end + $x0}]]
set sf_cells [lmap name [concat $row_cells(1) $row_cells(2)] {
    if {[get $name nf] != $sf_nf || [get $name l] != $sf_l} continue
    set name
}]
set tail_cells [lmap name [concat $row_cells(1) $row_cells(2)] {
    if {[lsearch $sf_cells $name] >= 0} continue
    set name
}]

# TAIL RESISTOR AND XMPDOUT
set rt_edge [expr {($rt_units * ($rt_w + 0.48) - 0.48) / 2.0 + 0.565}]
res rt [expr {$x0 + $rt_edge}] $y_res $rt_w $rt_l $rt_units
mos mpd nfet_01v8 [on_grid [expr {[ring_x rt right] + $apart + [mos_edge $pd_l 1]}]] \
    [expr {1.3 + $pd_w / 2.0 + 0.785}] $pd_w $pd_l 1
need {[ring_x mpd right] <= $width - $x0} "XMPDOUT sticks out of the rows' width"

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

# ROW WIRING
set x_vpost 6.5              ;# m3 columns, clear of each other and of the follower's VDD
set x_out [get c1_2 x]
set x_nb [get c1_0 x]
foreach row {1 2} {
    set y [set y_$row]
    set s [expr {$row == 1 ? 1 : -1}]
    set y_tails [expr {$y - 1.0 * $s}]
    set y_nb [expr {$y - $y_nb_dy * $s}]
    set y_vp [expr {$y - $y_vpost_dy * $s}]
    set names $row_cells($row)
    set first [lindex $names 0]
    set last [lindex $names end]
    foreach name $names {
        set x [get $name x]
        set nf [get $name nf]
        if {[lsearch $sf_cells $name] >= 0} {
            # follower: OUT in the middle, VDD columns to the strap, gates to the VPOST line
            vias $name 1 $y
            set y_strap [expr {$y + $y_strap_dy * $s}]
            foreach j {0 2} {
                set xc [column $name $j]
                wire m1 0.23 $xc [expr {$y + ($sf_w / 2.0 - 0.1) * $s}] $xc $y_strap
            }
            rect m1 [expr {[column $name 0] - 0.115}] [expr {$y_strap - 0.15}] \
                [expr {[column $name 2] + 0.115}] [expr {$y_strap + 0.15}]
            up m1 $x $y_strap
            set y_g [expr {$y - ($sf_w / 2.0 + 0.275) * $s}]
            rect m1 [expr {[finger $name 0] - 0.145}] [expr {$y_g - 0.13}] \
                [expr {[finger $name 1] + 0.145}] [expr {$y_g + 0.13}]   ;# over the pads off the grid too
            wire m1 0.26 $x $y_g $x $y_vp
            m1_to_m2 $x $y_vp
        } else {
            # tail: drains on OUT, sources on TAILS, gates to the NB line
            vias $name [range 1 $nf 2] $y
            vias $name [range 0 $nf 2] $y_tails
            set side [expr {$row == 1 ? "bottom" : "top"}]
            gate $name 0 [expr {$nf - 1}] $side
            wire m1 0.26 $x [gate_y $name $side] $x $y_nb
            m1_to_m2 $x $y_nb
        }
    }
    set x_a [expr {[column $first 0] - 0.2}]
    set x_b [expr {[column $last [get $last nf]] + 0.2}]
    wire m2 0.5 $x_a $y_tails $x_b $y_tails
    wire m2 0.4 [get $first x] $y_nb [get $last x] $y_nb
    wire m2 0.4 $x_vpost $y_vp [get [lindex $names 3] x] $y_vp
    wire m2 0.5 [expr {[column $first 1] - 0.2}] $y $x_b $y
    up m2 $x_nb $y_nb
    up m2 $x_vpost $y_vp
    up m2 $x_out $y
    set y_nbl($row) $y_nb
    set y_vpl($row) $y_vp
    set y_tl($row) $y_tails
}

# OUT, NB, VPOST COLUMNS
spine $x_out $y_1 [expr {$height - 0.35}]
spine $x_nb $y_nbl(1) [expr {$height - 0.35}]
spine $x_vpost $y_vpl(1) [expr {$height - 0.35}]
foreach name $sf_cells {
    spine [get $name x] [expr {$y_1 + $y_strap_dy}] $y_vdd
    up m2 [get $name x] $y_vdd
}

# TAIL RESISTOR: top pads on TAILS, bottom pads on VSS
foreach side {top bottom} {
    wire m1 0.5 [unit rt 0] [pad_y rt $side] [unit rt [expr {$rt_units - 1}]] [pad_y rt $side]
}
foreach k [range 0 [expr {$rt_units - 1}]] {
    set x [unit rt $k]
    if {$k % 2 == 0} {
        # TAILS columns from both rows onto the pads
        set x [expr {$x - 1.0}]
        spine $x [pad_y rt top] $y_tl(2)
        up m1 $x [pad_y rt top]
        up m2 $x $y_tl(1)
        up m2 $x $y_tl(2)
    }
    up m1 [unit rt $k] [pad_y rt bottom] m2
    wire m2 0.4 [unit rt $k] [pad_y rt bottom] [unit rt $k] 0.4
}

# XMPDOUT: drain on OUT, source on its ring, gate to PD
set x_pdg [expr {[get mpd x] + 0.6}]
set y_pdd [expr {[get mpd y] + 0.2}]
set y_pds [expr {[get mpd y] - 0.2}]
gate mpd 0 0 top
gate mpd 0 0 bottom $x_pdg
up m1 [column mpd 0] $y_pdd
spine [column mpd 0] $y_pdd $y_1
up m2 [column mpd 0] $y_1
wire m1 0.23 [column mpd 1] $y_pds [ring_x mpd right] $y_pds
m1_to_li [ring_x mpd right] $y_pds
up m1 $x_pdg [gate_y mpd bottom]
spine $x_pdg 0.35 [gate_y mpd bottom]

# VSS: one metal1 strap down the left ring line ties every ring to the rail
wire m1 0.3 $x0 0.4 $x0 [expr {$y_2 + $reach}]
m1_to_m2 $x0 0.4
foreach y [list $y_res [expr {$y_1 - 0.5}] [expr {$y_2 + 0.5}]] {
    m1_to_li $x0 $y
}
wire li 0.17 [ring_x rt right] [get mpd y] [ring_x mpd left] [get mpd y]

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin VPOST 3 m3 $x_vpost [expr {$height - 0.35}]
pin OUT 4 m3 $x_out [expr {$height - 0.35}]
pin PD 5 m3 $x_pdg 0.35
pin PDB 6 m3 [expr {$width - 1.0}] [expr {$height - 0.35}]    ;# no device: NB's clamp in gl_bias powers the tail down
pin NB 7 m3 $x_nb [expr {$height - 0.35}]

write_block gl_buffer
quit -noprompt
