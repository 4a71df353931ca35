# gl_bias drawn from the kit's device generators: the beta multiplier's NMOS pair and its PMOS
# mirror as common-centroid arrays of single-finger units with dummies, the resistors as unit
# arrays. make draw runs it and writes build/layout/gl_bias.gds.

# SIZES: gl_bias
# every unit has its schematic's W and L; the patterns hold the schematic's counts
set nu_w 2                   ;# NB unit: XMCN1_*, XMCN2_*, XMNBD*, XMPBS*
set nu_l 0.5
set pu_w 4                   ;# PB unit: XMCP3_*, XMCP4_*, XMNBS*, XMPBD*
set pu_l 0.5
# A: XMCN1 diode (8), B: XMCN2 (32, K = 4), D: dummy; both centroids on the array's centre
set core_rows {
    {D B B A B B B B A B B D}
    {D B B B B A A B B B B D}
    {D B B B B A A B B B B D}
    {D B B A B B B B A B B D}
}
set ref_row {D S S S N N D}  ;# S: XMPBS (3), N: XMNBD diode (2)
# A: XMCP3 diode (8), B: XMCP4 (8), C: XMNBS (2)
set mirror_rows {
    {D C A B B A A B B A D}
    {D B A A B B A A B C D}
}
set pbd_row {D E E E D}      ;# E: XMPBD diode (3)
set rc1 {1.41 18.21 4}       ;# XRCORE1..4: w, l, units
set rc2 {0.69 8.38 4}        ;# XRCORE5..8
set rnb {0.69 11.46 5}       ;# XRNB1..5 in series, NBC on a top pad, NB on a bottom pad
set rpb {0.69 6.87 2}        ;# XRPB1..2 in series, both ends on top pads
set cap_w 8                  ;# XCNB, XCPB w=16 nf=2
set cap_l 5                  ;# XCPB
set cnb_l 3.8                ;# XCNB: its own length, see the schematic
set small {
    sup  pfet_01v8 0.42 8    sdet nfet_01v8 1 0.5     sinj nfet_01v8 0.42 0.5
    sclr nfet_01v8 0.42 0.15 pbst nfet_01v8 0.42 2
    cln  nfet_01v8 0.42 0.15 clnb1 nfet_01v8 0.42 0.15 clnb2 nfet_01v8 1 0.15 invn nfet_01v8 0.5 0.15
    clp  pfet_01v8 0.42 0.15 clpb1 pfet_01v8 0.42 0.15 clpb2 pfet_01v8 1 0.15 invp pfet_01v8 1 0.15
}

source [file join [file dirname [info script]] lib.tcl]

# GL_BIAS
# Bottom, along VSS: the core resistors (1.41 and 0.69 um units), the PB and NB line resistors,
# the line capacitors stacked at the right, C_NB at the bottom with the NB port under it: NB's
# line filter sets the wake, and each fF on NB adds about 0.2 ns at ff, so NB stays short and
# XMCLNB2 sits over the NB resistor. The start-up lies over the short arrays, apart from the
# core. Above them a channel of m2 lines (PD VN PB VP PBC NBC) that every block taps through an
# m3 column or an m1 riser. Top: the NMOS array (four core rows, the NB and PB reference units
# on top) and the PMOS array (two mirror rows, the PB reference diodes on top). The other
# clamps and the power-down inverter sit between the two arrays' top rows, under PD and PDB.
load gl_bias -force
box values 0 0 0 0
set apart 0.8                ;# substrate ring to substrate ring
set sub 1.05                 ;# substrate ring to a p device's ring: 0.785, and 0.265 of well
set abut 0.53                ;# p rings in one well
set x0 0.6
array set kind {}
foreach {name model w l} $small { set size($name) [list $model $w $l] }

proc r_ring {l} { return [expr {($l - 0.16) / 2.0 + 2.725}] }
proc r_edge {w nx} { return [expr {($nx * ($w + 0.48) - 0.48) / 2.0 + 0.565}] }

# a row of single-finger units from a pattern, left ring line at x, rings shared; names PREFIX_I;
# drains gives more generator options by kind
proc units {prefix model w l x y pattern {cov {}} {drains {}}} {
    set names {}
    set edge [mos_edge $l 1]
    set extra {}
    set i 0
    foreach k $pattern {
        set name ${prefix}_$i
        set own [expr {[dict exists $drains $k] ? [dict get $drains $k] : {}}]
        mos $name $model [expr {$x + (2 * $i + 1) * $edge}] $y $w $l 1 [concat $cov $extra $own]
        set ::kind($name) $k
        lappend names $name
        set extra {glc 0}
        incr i
    }
    return $names
}

# one small device by name from SIZES, its left ring line at x; returns its right ring line
proc device {name x y {cov {}}} {
    lassign $::size($name) model w l
    set edge [mos_edge $l 1]
    mos $name $model [expr {$x + $edge}] $y $w $l 1 $cov
    return [expr {$x + 2 * $edge}]
}

# m1 bar over the gate contacts of single-finger cells, on one side, on to the last one's
# right column, where a diode's drain joins it
proc bar {names side {x_from {}}} {
    set y [gate_y [lindex $names 0] $side]
    set h [expr {[get [lindex $names 0] l] / 2.0 - 0.02}]
    set x1 [expr {[get [lindex $names 0] x] - $h}]
    if {$x_from ne ""} { set x1 [expr {min($x1, $x_from - 0.16)}] }
    rect m1 $x1 [expr {$y - 0.115}] \
        [expr {[column [lindex $names end] 1] + 0.115}] [expr {$y + 0.115}]
}

# a dummy's gate to its ring, on one side
proc tie_gate {name side} {
    set x [get $name x]
    wire m1 0.23 $x [gate_y $name $side] $x [ring_y $name $side]
    m1_to_li $x [ring_y $name $side]
}

# a diode's drain column (the right one) up or down onto its gate bar
proc diode {name side} {
    set x [column $name 1]
    set y [expr {[get $name y] + ([get $name w] / 2.0 - 0.1) * ($side eq "top" ? 1 : -1)}]
    wire m1 0.23 $x $y $x [gate_y $name $side]
}

# a source column (the left one) to the ring on its left
proc to_ring {name} {
    set y [get $name y]
    wire m1 0.23 [column $name 0] $y [ring_x $name left] $y
    m1_to_li [ring_x $name left] $y
}

# BOTTOM BAND
set y_base 1.3
lassign $rc1 rc1_w rc1_l rc1_n
lassign $rc2 rc2_w rc2_l rc2_n
lassign $rnb rnb_w rnb_l rnb_n
lassign $rpb rpb_w rpb_l rpb_n
set x [expr {$x0 - $apart}]
foreach r {r1 r2 rp rn} w [list $rc1_w $rc2_w $rpb_w $rnb_w] l [list $rc1_l $rc2_l $rpb_l $rnb_l] \
        n [list $rc1_n $rc2_n $rpb_n $rnb_n] {
    res $r [expr {$x + $apart + [r_edge $w [expr {$n + 2}]]}] [expr {$y_base + [r_ring $l]}] $w $l [expr {$n + 2}]
    set x [ring_x $r right]
}
set x_cap [expr {[ring_x rn right] + $apart + [mos_edge $cap_l 2]}]
mos cn nfet_01v8 $x_cap [expr {$y_base + $cap_w / 2.0 + 0.785}] $cap_w $cnb_l 2
mos cp pfet_01v8 $x_cap [expr {[ring_y cn top] + $sub + $cap_w / 2.0 + 0.83}] $cap_w $cap_l 2
set width [on_grid [expr {[ring_x cp right] + 0.265 + 0.3}]]
# NB's clamp over the NB resistor's last units, its drain column on the right dummy
device clnb2 [expr {[unit rn [expr {$rnb_n + 1}]] - 0.22 - 0.79}] [expr {[ring_y rn top] + $apart + 1.285}]
need {[ring_x clnb2 right] + 0.785 <= [ring_x cp left] - 0.265} "XMCLNB2 reaches C_PB's well"

# START-UP AND XMPBST
# Over the 0.69 um core array: the start-up's XMSINJ, XMSDET and XMSCLR (their drains on X meeting
# across their shared ring), then XMPBST; the start-up's pull-up over them, its drain column on
# that ring.
set y_sn [expr {max([ring_y r2 top], [ring_y rp top]) + $apart + 1.285}]
set x [ring_x r2 left]
set x [expr {[device sinj $x $y_sn] + $apart}]
set x [device sdet $x $y_sn]
set x_x $x                   ;# X, between XMSDET and XMSCLR
set x [expr {[device sclr $x $y_sn {glc 0}] + $apart}]
set y_sup [expr {$y_sn + 1.285 + $sub + 1.04}]
device sup [expr {$x_x + [half_pitch 8 1] - [mos_edge 8 1]}] $y_sup
need {[ring_x sup right] <= [ring_x rp right]} "the pull-up reaches the NB resistor"
device pbst $x $y_sn

# CHANNEL
# Each block lists its taps on the lines (x, net) in taps; the lines are drawn last.
set lines {PD VN PB VP PBC NBC}   ;# VN and VP each between quiet lines
set taps {}
set y_ch0 [expr {max([ring_y cp top], [ring_y r1 top]) - 0.4}]
foreach net $lines {
    set y_line($net) [expr {$y_ch0 + 0.6 * [lsearch $lines $net]}]
}
set y_ch1 $y_line([lindex $lines end])

# TOP BAND: NMOS array
set y_n1 [expr {$y_ch1 + 0.2 + 0.14 + 0.8}]       ;# core row 1's VSS line clear of the channel
set x_n $x0
foreach k {1 2 3 4} {
    set y_n($k) [expr {$y_n1 + ($k - 1) * 2 * ($nu_w / 2.0 + 0.785)}]
    set row_n($k) [units n$k nfet_01v8 $nu_w $nu_l $x_n $y_n($k) [lindex $core_rows [expr {$k - 1}]] \
        [expr {$k > 1 ? {gbc 0} : {}}] {B {viasrc 30}}]
}
set y_n5 [expr {$y_n(4) + 2 * ($nu_w / 2.0 + 0.785)}]
set y_n(5) $y_n5
set row_n5 [units n5 nfet_01v8 $nu_w $nu_l $x_n $y_n5 $ref_row {gbc 0}]
set x_n_end [expr {$x_n + [llength [lindex $core_rows 0]] * 2 * [mos_edge $nu_l 1]}]

# the NMOS clamps and the inverter's NMOS beside the reference units; XMCLN's drain over a
# diode's drain column, so that its VN column lands on the core rows' gate bars cleanly
set x [expr {[column [lindex $row_n(1) 8] 1] + 0.22 - 3 * [mos_edge 0.15 1]}]
need {$x >= [ring_x [lindex $row_n5 end] right] + $apart} "the NMOS clamps reach the reference units"
set cov {}
foreach name {clnb1 cln invn} {
    set x [device $name $x $y_n5 $cov]
    set cov {glc 0}
}
need {$x <= $x_n_end} "the NMOS clamps stick out of the NMOS array"

# TOP BAND: PMOS array
set x_p [expr {$x_n_end + $sub}]
# row A's NBC line clear of the channel, its well clear of C_PB's
set y_pa [expr {max($y_ch1 + 0.2 + 0.14 + 1.4, [ring_y cp top] + 2 * 0.265 + 1.275 + $pu_w / 2.0 + 0.83)}]
set y_pb [expr {$y_pa + 2 * ($pu_w / 2.0 + 0.83)}]
set y_p0 [expr {$y_pb + 2 * ($pu_w / 2.0 + 0.83)}]
set row_pa [units pa pfet_01v8 $pu_w $pu_l $x_p $y_pa [lindex $mirror_rows 0] {} {B {viasrc 30}}]
set row_pb [units pb pfet_01v8 $pu_w $pu_l $x_p $y_pb [lindex $mirror_rows 1] {gbc 0} {B {viasrc 30}}]
set x_p_end [expr {$x_p + [llength [lindex $mirror_rows 0]] * 2 * [mos_edge $pu_l 1]}]
# the PMOS clamps and the inverter's PMOS on the left of the top row, the PB diodes on the right
set x $x_p
set cov {}
foreach name {invp clp clpb1 clpb2} {
    set x [device $name $x $y_p0 $cov]
    set cov {glc 0}
}
set i_e [expr {int(ceil(($x + $abut - $x_p) / (2 * [mos_edge $pu_l 1]) - 1e-6))}]
set row_p0 [units p0 pfet_01v8 $pu_w $pu_l [expr {$x_p + $i_e * 2 * [mos_edge $pu_l 1]}] $y_p0 $pbd_row {gbc 0}]
need {[ring_x [lindex $row_p0 end] right] <= $x_p_end} "the PB diodes stick out of the PMOS array"

set y_vdd [expr {max([ring_y [lindex $row_n5 0] top], [ring_y [lindex $row_p0 0] top] + 0.265) + 0.085 + 0.5 + 0.4}]
set height [expr {$y_vdd + 0.4}]
set width [on_grid [expr {max($width, $x_p_end + 0.265 + 0.3)}]]

# one n-well over the whole PMOS array, clamps and inverter included
rect nwell [expr {$x_p - 0.265}] [expr {[ring_y [lindex $row_pa 0] bottom] - 0.265}] \
    [expr {$x_p_end + 0.265}] [expr {[ring_y [lindex $row_p0 0] top] + 0.265}]
need {[ring_y [lindex $row_pa 0] bottom] - 0.265 >= [ring_y cp top] + 0.265 + 1.27} \
    "the PMOS array's well is too close to C_PB's"

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

# NMOS ARRAY
# Core rows: SRC over the diffusion's top half, VP in the middle, away from the VN gate bar on top
# (where each diode's drain joins it), VSS under it; XMCN2's drain metal covers only the middle
# third, as in gl_tia. The reference row: PBC low, VSS in the middle, XMPBS's gates (VN) and
# XMNBD's (NBC) on top; XMPBS's bar takes VN from the core row under it, between two units.
proc lines {names ys} {
    foreach y $ys {
        wire m2 0.4 [expr {[ring_x [lindex $names 0] left] - 0.2}] $y [expr {[ring_x [lindex $names end] right] + 0.2}] $y
    }
}
foreach k {1 2 3 4} {
    set y $y_n($k)
    set names $row_n($k)
    lines $names [list [expr {$y + 0.6}] $y [expr {$y - 0.6}]]
    foreach name $names {
        switch $kind($name) {
            A { vias $name 0 [expr {$y - 0.6}]; diode $name top }
            B { vias $name 0 [expr {$y + 0.6}]; vias $name 1 $y }
            D { vias $name {0 1} [expr {$y - 0.6}]; tie_gate $name top }
        }
    }
    bar [lrange $names 1 end-1] top
    up li [ring_x [lindex $names 0] left] [expr {$y - 0.6}] m2
}
set y $y_n5
lines $row_n5 [list $y [expr {$y - 0.6}]]
foreach name $row_n5 {
    switch $kind($name) {
        S { vias $name 0 $y; vias $name 1 [expr {$y - 0.6}] }
        N { vias $name 0 $y; diode $name top }
        D { vias $name {0 1} $y; tie_gate $name top }
    }
}
set pbs [lmap name $row_n5 {expr {$kind($name) eq "S" ? $name : [continue]}}]
set nbd [lmap name $row_n5 {expr {$kind($name) eq "N" ? $name : [continue]}}]
bar $pbs top
bar $nbd top
up li [ring_x [lindex $row_n5 0] left] $y m2
set x_jog [expr {[get [lindex $pbs 0] x] + [mos_edge $nu_l 1]}]
wire m1 0.26 $x_jog [gate_y [lindex $row_n(4) 1] top] $x_jog [gate_y [lindex $pbs 0] top]

# m3 columns of the NMOS array; VP and VN on the side of the PMOS array, VN down XMCLN's column
set xu [lmap name $row_n(1) {get $name x}]
set x_pbc_n [lindex $xu 0]
set x_vp_n [expr {[lindex $xu end] - 0.6}]
set x_vss_n [lindex $xu 3]
set x_nbc_n [expr {[get [lindex $nbd 0] x] + [mos_edge $nu_l 1]}]   ;# between the diodes' drains
set x_src [lindex $xu 5]
set stops {}
foreach k {1 2 3 4} { lappend stops m2 $y_n($k) }
col $x_vp_n [concat $stops m2 $y_line(VP)]
col $x_pbc_n [list m2 [expr {$y_n5 - 0.6}] m2 $y_line(PBC)]
lappend taps $x_vp_n VP $x_pbc_n PBC
col $x_nbc_n [list m1 [gate_y [lindex $nbd 0] top] m2 $y_line(NBC)]
lappend taps $x_nbc_n NBC

# PMOS ARRAY
# Mirror rows: VDD high, VN in the middle, away from the VP gate bar on top (where each diode's
# drain joins it), NBC low; XMCP4's drain metal covers only the middle third. The bars reach left
# to XMCLP's column, which takes VP down. The top row: VDD in the middle, the PB diodes' gate bar
# (PBC) on top.
set x_vp_p [column clp 0]
foreach y [list $y_pa $y_pb] names [list $row_pa $row_pb] {
    lines $names [list [expr {$y + 1.2}] $y [expr {$y - 1.2}]]
    foreach name $names {
        switch $kind($name) {
            A { vias $name 0 [expr {$y + 1.2}]; diode $name top }
            B { vias $name 0 [expr {$y + 1.2}]; vias $name 1 $y }
            C { vias $name 0 [expr {$y + 1.2}]; vias $name 1 [expr {$y - 1.2}] }
            D { vias $name {0 1} [expr {$y + 1.2}]; tie_gate $name top }
        }
    }
    bar [lrange $names 1 end-1] top $x_vp_p
    up li [ring_x [lindex $names end] right] [expr {$y + 1.2}] m2
}
set y $y_p0
lines $row_p0 [list $y]
foreach name $row_p0 {
    switch $kind($name) {
        E { vias $name 0 $y; diode $name top }
        D { vias $name {0 1} $y; tie_gate $name top }
    }
}
set pbd [lrange $row_p0 1 end-1]
bar $pbd top
up li [ring_x [lindex $row_p0 end] right] $y m2

set xp [lmap name $row_pa {get $name x}]
set x_vdd_p [lindex $xp 5]
set x_pbc_p [expr {[get [lindex $pbd 1] x] + [mos_edge $pu_l 1]}]
set x_vn_p [lindex $xp 3]
set x_nbc_p [lindex $xp 9]
col $x_vdd_p [list m2 [expr {$y_pa + 1.2}] m2 [expr {$y_pb + 1.2}] m2 $y_p0 m2 $y_vdd]
col $x_pbc_p [list m1 [gate_y [lindex $pbd 1] top] m2 $y_line(PBC)]
col $x_vn_p [list m2 $y_pa m2 $y_pb m2 $y_line(VN)]
col $x_nbc_p [list m2 [expr {$y_pa - 1.2}] m2 [expr {$y_pb - 1.2}] m2 $y_line(NBC)]
lappend taps $x_pbc_p PBC $x_vn_p VN $x_nbc_p NBC

# CLAMPS AND INVERTER
# Drains on the left column, each down its own m3 column to its channel line (PB also up to its
# port); sources to the ring on the right; gates up to the PD line, or the PDB line for the PMOS
# clamps. PDB joins the two drains of the inverter.
set y_pdb [expr {$y_n5 + 1.0}]
set y_pd [expr {$y_n5 + 1.6}]
foreach name {clnb1 cln invn invp clp clpb1 clpb2} {
    gate $name 0 0 {top bottom}
    set x [column $name 1]
    wire m1 0.23 $x [get $name y] [ring_x $name right] [get $name y]
    m1_to_li [ring_x $name right] [get $name y]
    set y_to [expr {[string match clp* $name] ? $y_pdb : $y_pd}]
    wire m1 0.26 [get $name x] [gate_y $name top] [get $name x] $y_to
    m1_to_m2 [get $name x] $y_to
}
col [column clnb1 0] [list m1 [get clnb1 y] m2 $y_line(NBC)]
set x_vn_n [column cln 0]
set stops {}
foreach k {1 2 3 4} { lappend stops m1 [gate_y [lindex $row_n($k) 1] top] }
col $x_vn_n [concat [list m1 [get cln y]] $stops m2 $y_line(VN)]
col $x_vp_p [list m1 [get clp y] m1 [gate_y [lindex $row_pb 1] top] m1 [gate_y [lindex $row_pa 1] top] m2 $y_line(VP)]
col [column clpb1 0] [list m1 [get clpb1 y] m2 $y_line(PBC)]
col [column clpb2 0] [list m1 [get clpb2 y] m2 $y_line(PB)] [expr {$height - 0.35}]
foreach name {invn invp} {
    vias $name 0 [get $name y]
    wire m2 0.4 [column $name 0] [get $name y] [column $name 0] $y_pdb
}
wire m2 0.4 [column clnb1 0] $y_pd [get clpb2 x] $y_pd
wire m2 0.4 [column invn 0] $y_pdb [get clpb2 x] $y_pdb
set x_pd [expr {[ring_x invn right] + 0.6}]
col $x_pd [list m2 $y_pd m2 $y_line(PD)] [expr {$height - 0.35}]
set x_pdb [expr {($x_pd + [column invp 0]) / 2.0}]
col $x_pdb [list m2 $y_pdb] [expr {$height - 0.35}]
wire li 0.17 [get clnb1 x] [ring_y [lindex $row_n(4) 0] top] [get clnb1 x] [ring_y clnb1 bottom]
col [ring_x clpb2 right] [list li [ring_y clpb2 top] m2 $y_vdd]
lappend taps [column clnb1 0] NBC $x_vn_n VN $x_vp_p VP [column clpb1 0] PBC [column clpb2 0] PB $x_pd PD

# SRC AND VSS COLUMNS OF THE NMOS ARRAY
set stops {}
foreach k {1 2 3 4} { lappend stops m2 [expr {$y_n($k) + 0.6}] }
col $x_src [concat $stops m2 [pad_y r1 top] m2 [pad_y r2 top]]
set stops {}
foreach k {1 2 3 4} { lappend stops m2 [expr {$y_n($k) - 0.6}] }
lappend stops m2 $y_n5
col $x_vss_n [concat $stops m1 [pad_y r1 bottom]]

# CORE RESISTORS: top pads on SRC, bottom pads on VSS
foreach r {r1 r2} n [list $rc1_n $rc2_n] {
    dummy $r 0
    dummy $r [expr {$n + 1}]
    wire m1 0.5 [unit $r 1] [pad_y $r top] [unit $r $n] [pad_y $r top]
    wire m1 0.5 [unit $r 0] [pad_y $r bottom] [unit $r [expr {$n + 1}]] [pad_y $r bottom]
    foreach k [range 1 $n] { m1_to_m2 [unit $r $k] [pad_y $r top] }
    foreach k [range 0 [expr {$n + 1}]] {
        up m1 [unit $r $k] [pad_y $r bottom] m2
        wire m2 0.4 [unit $r $k] [pad_y $r bottom] [unit $r $k] 0.4
    }
}
wire m2 0.4 [unit r1 1] [pad_y r1 top] $x_src [pad_y r1 top]
wire m2 0.4 $x_src [pad_y r2 top] [unit r2 $rc2_n] [pad_y r2 top]

# LINE RESISTORS
# RPB's two units end on top pads, on PBC and PB; RNB runs from NBC on its last unit's top pad
# to NB on its first unit's bottom pad, which an m2 link takes to C_NB's gates.
foreach r {rn rp} {
    dummy $r 0
    dummy $r [expr {[get $r nx] - 1}]
    set x [expr {[ring_x $r left] + 0.3}]
    up li $x [ring_y $r bottom] m2
    wire m2 0.4 $x [ring_y $r bottom] $x 0.4
}
series rp 1 $rpb_n top
col [unit rp 1] [list m1 [pad_y rp top] m2 $y_line(PBC)]
col [unit rp $rpb_n] [list m1 [pad_y rp top] m2 $y_line(PB)]
series rn $rnb_n 1 top
set x_nbc_r [expr {[unit rn $rnb_n] + 0.35}]   ;# clear of XMCLPB1's PBC column
col $x_nbc_r [list m1 [pad_y rn top] m2 $y_line(NBC)]
lappend taps [unit rp 1] PBC [unit rp $rpb_n] PB $x_nbc_r NBC

# LINE CAPACITORS AND NB
# C_NB's gates and NB's port under it; C_PB's gates up to PB's line. Their sources and drains
# on a bus on the top half, clear of NB's link.
foreach name {cn cp} {
    set y_bus($name) [bus $name {0 1 2} top]
    wire m2 0.4 [ring_x $name left] $y_bus($name) [column $name 0] $y_bus($name)
    up li [ring_x $name left] $y_bus($name) m2
    gate $name 0 1 {top bottom}
}
set x_nb [expr {[finger cn 0] - $cnb_l / 2.0 + 0.5}]   ;# on the gate bar's left end
set y_nbl [pad_y rn bottom]
up m1 [unit rn 1] $y_nbl m2
wire m2 0.4 [unit rn 1] $y_nbl $x_nb $y_nbl
wire m2 0.4 $x_nb $y_nbl $x_nb [gate_y cn bottom]
m1_to_m2 $x_nb [gate_y cn bottom]
col $x_nb [list m2 [gate_y cn bottom]] 0.35
wire m2 0.4 [column cn 2] $y_bus(cn) [column cn 2] 0.4
set x_pbr [expr {[finger cp 1] - 1.0}]
wire m1 0.26 $x_pbr [gate_y cp top] $x_pbr $y_line(PB)
m1_to_m2 $x_pbr $y_line(PB)
set x_vdd_cp [expr {$x_p_end - 0.3}]
col $x_vdd_cp [list m2 $y_bus(cp) m2 [expr {$y_pa + 1.2}]]
wire m2 0.4 [column cp 2] $y_bus(cp) $x_vdd_cp $y_bus(cp)
lappend taps $x_pbr PB

# XMCLNB2: drain down the right dummy's column to NB's link, gate up to PD's line
gate clnb2 0 0 {top bottom}
to_ring clnb2
wire li 0.17 [get clnb2 x] [ring_y clnb2 bottom] [get clnb2 x] [ring_y rn top]
col [column clnb2 1] [list m1 [get clnb2 y] m2 $y_nbl]
wire m1 0.26 [get clnb2 x] [gate_y clnb2 top] [get clnb2 x] $y_line(PD)
m1_to_m2 [get clnb2 x] $y_line(PD)
lappend taps [get clnb2 x] PD

# START-UP
# X: an m1 strap across the ring that XMSDET and XMSCLR share, an m2 column up to the pull-up's
# drain, an m2 branch to the injector's gate. Sources to their rings, rings to the arrays under.
foreach name {sinj sdet sclr} {
    gate $name 0 0 {top bottom}
    wire li 0.17 [get $name x] [ring_y $name bottom] [get $name x] [ring_y r2 top]
}
foreach name {sinj sdet} { to_ring $name }
wire m1 0.23 [column sclr 1] $y_sn [ring_x sclr right] $y_sn
m1_to_li [ring_x sclr right] $y_sn
wire m1 0.23 [column sdet 1] $y_sn [column sclr 0] $y_sn
m1_to_m2 $x_x $y_sn
vias sup 0 $y_sup
wire m2 0.4 $x_x $y_sn $x_x $y_sup
set y_xb [expr {$y_sn + 1.4}]
wire m1 0.26 [get sinj x] [gate_y sinj top] [get sinj x] $y_xb
m1_to_m2 [get sinj x] $y_xb
wire m2 0.4 [get sinj x] $y_xb $x_x $y_xb
col [column sinj 1] [list m1 $y_sn m2 $y_line(VP)]
gate sdet 0 0 top $x_vn_n                      ;# under the NMOS array's VN column
col $x_vn_n [list m1 [gate_y sdet top] m2 $y_line(VN)]
wire m1 0.26 [get sclr x] [gate_y sclr top] [get sclr x] [gate_y sup bottom]
set x_pdr [expr {[get sup x] - 3.0}]
wire m1 0.26 $x_pdr [gate_y sup top] $x_pdr $y_line(PD)
m1_to_m2 $x_pdr $y_line(PD)
wire m1 0.23 [column sup 1] $y_sup [ring_x sup right] $y_sup
m1_to_li [ring_x sup right] $y_sup
set x_vdd_s [expr {[column sup 1] - 0.15}]
col $x_vdd_s [list m1 $y_sup m2 [expr {$y_pa + 1.2}]]
lappend taps $x_pdr PD [column sinj 1] VP

# XMPBST: drain onto RPB's PBC column, gate up to VN's line
gate pbst 0 0 {top bottom}
set r [expr {[get pbst x] < [ring_x r2 right] ? "r2" : "rp"}]
wire li 0.17 [get pbst x] [ring_y pbst bottom] [get pbst x] [ring_y $r top]
to_ring pbst
wire m1 0.23 [column pbst 1] $y_sn [unit rp 1] $y_sn
up m1 [unit rp 1] $y_sn
set x_vn_s [expr {[get pbst x] - 0.5}]
col $x_vn_s [list m1 [gate_y pbst top] m2 $y_line(VN)]
lappend taps $x_vn_s VN

# CHANNEL LINES
foreach net $lines {
    set xs [lmap {x n} $taps {expr {$n eq $net ? $x : [continue]}}]
    wire m2 0.4 [tcl::mathfunc::min {*}$xs] $y_line($net) [tcl::mathfunc::max {*}$xs] $y_line($net)
}

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin PD 3 m3 $x_pd [expr {$height - 0.35}]
pin PDB 4 m3 $x_pdb [expr {$height - 0.35}]
pin NB 5 m3 $x_nb 0.35
pin PB 6 m3 [column clpb2 0] [expr {$height - 0.35}]

write_block gl_bias
quit -noprompt
