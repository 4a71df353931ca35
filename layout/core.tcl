# SIZES: gl_tia
# every finger has its schematic unit's W and L; the counts are the schematic's instances
set mn_w 5.5                 ;# input device XMNA..XMNH, one finger each
set mn_l 0.15
set mn_nf 8
set dummy_nf 1               ;# XMNDL and XMNDR, one finger each side of the input fingers
set mp_w 10                  ;# load XMLA..XMLT
set mp_l 0.5
set mp_nf 20
set unit_w 1.41              ;# res_high_po unit of Rf, the pull-down, RLS and RSK
set rf_l 3.13                ;# unit length, the same in all four
set rf_units 5
set rpd_units 5
set rls_units 2
set rsk_units 5
set mls_w 22.5               ;# level-shift source XMLSA..XMLSD, in a well of its own at LS
set mls_l 0.5
set mls_nf 4
set mlsw_w 22.5              ;# its power-down switch XMLSWA..XMLSWD
set mlsw_l 0.25
set mlsw_nf 4
set msk_w 4                  ;# sink XMSKA..XMSKD
set msk_l 0.5
set msk_nf 4
set mpd_w 1                  ;# XMPD
set mpd_l 0.15

# SIZES: gl_postamp
set msw_w 6                  ;# series switch finger width
set msw_l 0.25
set msw_nf 10
set rs_w 5.73                ;# RSA and RSB
set rs_l 4.15
set rs_units 2
set mpost_w 6                ;# post-amplifier finger width
set mpost_l 0.18
set mpost_nf 15
set msink_w 2
set msink_l 0.5
set msink_nf 8
set rd_l 2.4                 ;# divider and R_Y unit length, width unit_w
set rd_units 5
set rd_tap 2                 ;# units from VPOST to G1
set ry_units 4
set m1_w 3.5
set m1_l 0.15
set m1_nf 4
set m2_w 4
set m2_l 0.15
set m2_nf 2
set mcy_w 3
set mcy_l 1.6
set mcy_nf 2
set miy_w 4
set miy_l 0.5
set miy_nf 10
set mpg_w 4
set mpg_l 0.5
set mpg_nf 4
set mref_w 2
set mref_l 0.5
set mtune_w 4
set mtune_l 0.5
set rt_w 0.35
set rt_l 18
set switch_w 1               ;# XMTSW, XMCLP, XMPDV, XMPDY
set switch_l 0.15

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
        error "core.tcl: $message"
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

proc mos {name model x y w l nf} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf]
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
    set xs {}
    foreach j $columns {
        set x [column $name $j]
        lappend xs $x
        square via1 $x $y 0.26
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    set xs [lsort -real $xs]
    wire m2 0.4 [expr {[lindex $xs 0] - 0.1}] $y [expr {[lindex $xs end] + 0.1}] $y
    return $y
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

# GL_TIA
# Left: the level-shift source XMLS in its own well at LS, over the sink XMSK (same pitch,
# columns aligned) and beside the input device, so IIN is one m3 link and a short m2 path.
# Right, upwards: the input device beside the RSK/RLS array; the Rf array with the pull-down;
# the load with XMPD. TOUT is one m3 spine from the input drains over Rf's middle dummy to the
# load drains. XMLSW stands at the right edge, next to RLS1 (LSW) and XMPD (PD). SK and LS,
# low-impedance nodes, take the long way left between the two resistor arrays.
load gl_tia -force
box values 0 0 0 0
set nf_in [expr {$mn_nf + 2 * $dummy_nf}]
set first $dummy_nf                           ;# first input finger
set after [expr {$dummy_nf + $mn_nf}]         ;# first right-hand dummy finger
set tap 0.085                                 ;# guard-ring tap beyond its centre line
set well 0.6                                  ;# p-tap to a foreign n-well, and tap to tap
set res_well 1.185                            ;# res_high_po ring to an n-well
set rl_nx [expr {$rsk_units + $rls_units}]    ;# RSK5..RSK1 then RLS2 RLS1
set r1_nx [expr {$rf_units + $rpd_units + 2}] ;# dummy, RF5..RF1, dummy, RPD1..RPD5
set k_mid [expr {$rf_units + 1}]              ;# the dummy between RF1 and RPD1: TOUT
set rf_ring [expr {($rf_l - 0.16) / 2.0 + 2.725}]

proc res_half {nx} {
    global unit_w
    return [expr {($nx * ($unit_w + 0.48) - 0.48) / 2.0 + 0.65}]
}

proc well_half {l nf} {
    return [expr {[mos_edge $l $nf] + 0.265}]
}

# mos with the generator's via coverage: "viadrn -30" keeps the m1 of the even columns to
# their top 30%, "viasrc +30" that of the odd ones to their bottom 30%, enough for the bus.
# Only on drains at TOUT and IIN: full-length m1 there put 12 fF more on TOUT and 5 fF more
# on IIN (extracted). The li left alone adds drain resistance, which a saturated device does
# not feel; sources keep full m1, as li there would degenerate the device.
proc mos_cov {name model x y w l nf cov} {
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

# PLACEMENT
set x_ls [on_grid [expr {0.3 + [well_half $mls_l $mls_nf]}]]
set x0 [expr {$x_ls + [well_half $mls_l $mls_nf] + $well}]
set x_i [on_grid [expr {$x0 + [mos_edge $mn_l $nf_in] + $tap}]]
set x_rl [on_grid [expr {$x_i + [mos_edge $mn_l $nf_in] + $tap + $well + [res_half $rl_nx]}]]
set x_r1 [on_grid [expr {$x0 + [res_half $r1_nx]}]]
set x_sw [on_grid [expr {$x_r1 + [res_half $r1_nx] + $res_well + [well_half $mlsw_l $mlsw_nf]}]]
set x_mpd [on_grid [expr {$x_sw - [well_half $mlsw_l $mlsw_nf] - $well - [mos_edge $mpd_l 1] - $tap}]]
set x_p [on_grid [expr {$x_mpd - [mos_edge $mpd_l 1] - $tap - $well - [well_half $mp_l $mp_nf]}]]
set width [on_grid [expr {$x_sw + [well_half $mlsw_l $mlsw_nf] + 0.3}]]

set y_k [on_grid [expr {1.3 + $msk_w / 2.0 + 0.785}]]
set y_t [on_grid [expr {$y_k + $msk_w / 2.0 + 0.785 + $tap + $well + $mls_w / 2.0 + 1.095}]]
set y_a [on_grid [expr {1.3 + $rf_ring}]]
set y_sk [on_grid [expr {$y_a + $rf_ring + $tap + 0.6}]]      ;# SK and LS run left between the arrays
set y_lsb [expr {$y_sk + 0.8}]
set y_r1 [on_grid [expr {$y_lsb + 0.6 + $tap + $rf_ring}]]
set y_p [on_grid [expr {$y_r1 + $rf_ring + $tap + $res_well + $mp_w / 2.0 + 1.095}]]
set y_vdd [on_grid [expr {max($y_p + $mp_w / 2.0, $y_t + $mls_w / 2.0) + 1.095 + 0.8}]]
set height [expr {$y_vdd + 0.4}]

mos_cov mls pfet_01v8 $x_ls $y_t $mls_w $mls_l $mls_nf {viasrc +30}
mos_cov msk nfet_01v8 $x_ls $y_k $msk_w $msk_l $msk_nf {viasrc -40}
mos_cov xin nfet_01v8 $x_i $y_a $mn_w $mn_l $nf_in {viadrn -30}
res rl $x_rl $y_a $unit_w $rf_l $rl_nx
res r1 $x_r1 $y_r1 $unit_w $rf_l $r1_nx
mos_cov mp pfet_01v8 $x_p $y_p $mp_w $mp_l $mp_nf {viasrc +30}
set y_tout [expr {$y_p + [bus_dy $mp_w bottom]}]
mos mpd nfet_01v8 $x_mpd [expr {$y_tout - [bus_dy $mpd_w top]}] $mpd_w $mpd_l 1
mos mlsw pfet_01v8 $x_sw $y_t $mlsw_w $mlsw_l $mlsw_nf
set x_tout [unit r1 $k_mid]
set x_rfi [column xin [expr {$first + 6}]]    ;# a VSS column under RF5's bottom pad
need {abs($x_rfi - [unit r1 1]) < 0.78} "RFI misses RF5's pad"
need {$x_mpd < [ring_x r1 right]} "XMPD's ring has no Rf ring under it"

# SUPPLY RAILS
wire m2 0.8 0 0.4 $width 0.4
wire m2 0.8 0 $y_vdd $width $y_vdd

# INPUT DEVICE: a dummy finger each side, its gate tied to the ring
set vss_cols [concat [range 0 [expr {$first - 1}]] [range $first $after 2] [range [expr {$after + 1}] $nf_in]]
set y_src [bus xin $vss_cols bottom]
set y_drn [bus xin [range [expr {$first + 1}] [expr {$after - 1}] 2] top]
gate xin $first [expr {$after - 1}]
gate xin 0 [expr {$first - 1}]
gate xin $after [expr {$nf_in - 1}]
foreach i [concat [range 0 [expr {$first - 1}]] [range $after [expr {$nf_in - 1}]]] {
    set side [expr {$i % 2 ? "top" : "bottom"}]
    set x [finger xin $i]
    wire m1 0.23 $x [gate_y xin $side] $x [ring_y xin $side]
    m1_to_li $x [ring_y xin $side]
}
foreach j [list 0 $nf_in] {
    wire m1 0.23 [column xin $j] $y_src [column xin $j] $y_drn  ;# outer VSS columns are of the short kind
}
set x_vss [column xin $nf_in]
up li $x_vss [ring_y xin bottom] m2
wire m2 0.4 $x_vss $y_src $x_vss 0.4
wire m2 0.4 [column xin [expr {$after - 1}]] $y_drn $x_tout $y_drn

# SINK AND LEVEL-SHIFT SOURCE
set y_ks [bus msk [range 0 $msk_nf 2] bottom]
set y_iin [bus msk [range 1 $msk_nf 2] top]
gate msk 0 [expr {$msk_nf - 1}] bottom
set x_vss_k [expr {$x_ls - 1.0}]
up li $x_vss_k [ring_y msk bottom] m2
wire m2 0.4 $x_vss_k [ring_y msk bottom] $x_vss_k 0.4
set y_mlsd [bus mls [range 1 $mls_nf 2] bottom]
set y_ls [bus mls [range 0 $mls_nf 2] top]
gate mls 0 [expr {$mls_nf - 1}] top
up li [ring_x mls right] $y_ls m2                  ;# the well is LS

# IIN: drains of XMSK and XMLS, one m3 link, then m2 under the input device to its gates
set x_j [expr {$x0 - 0.3}]
set x_link [column msk 3]
spine $x_link $y_iin $y_mlsd
up m2 $x_link $y_iin
up m2 $x_link $y_mlsd
wire m2 0.4 [column msk 3] $y_iin $x_j $y_iin
wire m2 0.4 $x_j $y_iin $x_j [gate_y xin bottom]
wire m2 0.4 $x_j [gate_y xin bottom] $x_i [gate_y xin bottom]
spine $x_i 0.35 [gate_y xin top]
up m1 $x_i [gate_y xin top]
up m1 $x_i [gate_y xin bottom]

# RSK AND RLS: RSK1 top is SK, RSK5 bottom VSS; RLS1 top is LSW, RLS2 top LS
set k_sk [expr {$rsk_units - 1}]
set k_ls $rsk_units
set k_lsw [expr {$rl_nx - 1}]
series rl $k_sk 0
series rl $k_lsw $k_ls
set x [unit rl 0]
wire m1 0.23 $x [pad_y rl bottom] $x [ring_y rl bottom]
up li $x [ring_y rl bottom] m2
wire m2 0.4 $x [ring_y rl bottom] $x 0.4
wire li 0.3 $x_rl [ring_y rl top] $x_rl [ring_y r1 bottom]   ;# Rf's ring to VSS
set y_via [expr {[pad_y rl top] + 0.7}]
foreach k [list $k_sk $k_ls] y [list $y_sk $y_lsb] {
    up m1 [unit rl $k] $y_via m2
    wire m2 0.4 [unit rl $k] $y_via [unit rl $k] $y
}
set x_sk [expr {$x_j - 0.7}]
wire m2 0.4 [column msk $msk_nf] $y_ks $x_sk $y_ks
wire m2 0.4 $x_sk $y_sk [unit rl $k_sk] $y_sk
spine $x_sk $y_ks $y_sk
up m2 $x_sk $y_ks
up m2 $x_sk $y_sk
wire m2 0.4 $x_j $y_lsb [unit rl $k_ls] $y_lsb
wire m2 0.4 [column mls $mls_nf] $y_ls $x_j $y_ls
spine $x_j $y_lsb $y_ls
up m2 $x_j $y_lsb
up m2 $x_j $y_ls

# RF AND PULL-DOWN: RF1 and RPD1 meet TOUT over the middle dummy; RF5 ends at RFI
dummy r1 0
dummy r1 $k_mid
series r1 [expr {$k_mid - 1}] 1
series r1 [expr {$k_mid + 1}] [expr {$r1_nx - 1}]
set x [unit r1 [expr {$r1_nx - 1}]]
wire m1 0.23 $x [pad_y r1 bottom] $x [ring_y r1 bottom]
m1_to_li $x [ring_y r1 bottom]
foreach k [list [expr {$k_mid - 1}] [expr {$k_mid + 1}]] {
    m1_to_m2 [unit r1 $k] [pad_y r1 top]
}
wire m2 0.4 [unit r1 [expr {$k_mid - 1}]] [pad_y r1 top] [unit r1 [expr {$k_mid + 1}]] [pad_y r1 top]
up m1 $x_rfi [pad_y r1 bottom]
spine $x_rfi 0.35 [pad_y r1 bottom]

# LOAD AND XMPD
bus mp [range 1 $mp_nf 2] bottom
set y_vddp [bus mp [range 0 $mp_nf 2] top]
gate mp 0 [expr {$mp_nf - 1}] top
set x_vddp [column mp 0]
up li $x_vddp [ring_y mp top] m2
wire m2 0.4 $x_vddp $y_vddp $x_vddp $y_vdd
bus mpd 0 top
set y_pds [bus mpd 1 bottom]
wire m2 0.4 [column mp [expr {$mp_nf - 1}]] $y_tout [column mpd 0] $y_tout
wire m2 0.4 [column mpd 1] $y_pds [ring_x mpd right] $y_pds
up li [ring_x mpd right] $y_pds m2
wire li 0.3 $x_mpd [ring_y r1 top] $x_mpd [ring_y mpd bottom]

# TOUT
spine $x_tout $y_drn $y_tout
up m2 $x_tout $y_drn
up m2 $x_tout [pad_y r1 top]
up m2 $x_tout $y_tout

# LEVEL-SHIFT SWITCH: its gates and XMPD's share the PD spine on its left ring
set x_pd [ring_x mlsw left]
set y_lsw [bus mlsw [range 1 $mlsw_nf 2] bottom]
set y_vdds [bus mlsw [range 0 $mlsw_nf 2] top]
gate mlsw 0 [expr {$mlsw_nf - 1}] {top bottom} $x_pd
gate mpd 0 0 bottom $x_pd
gate mpd 0 0 top                              ;# covers the generator's small top pad (met1.6)
wire m2 0.4 [column mlsw $mlsw_nf] $y_vdds [ring_x mlsw right] $y_vdds
up li [ring_x mlsw right] $y_vdds m2
wire m2 0.4 [ring_x mlsw right] $y_vdds [ring_x mlsw right] $y_vdd
spine $x_pd [gate_y mlsw bottom] [expr {$height - 0.35}]
foreach y [list [gate_y mlsw bottom] [gate_y mlsw top] [gate_y mpd bottom]] {
    up m1 $x_pd $y
}
set x_lsw [column mlsw 3]
set y_lswl [expr {[pad_y rl top] - 0.7}]
up m1 [unit rl $k_lsw] $y_lswl m2
wire m2 0.4 [unit rl $k_lsw] $y_lswl $x_lsw $y_lswl
spine $x_lsw $y_lswl $y_lsw
up m2 $x_lsw $y_lswl
up m2 $x_lsw $y_lsw

# BIAS
set x_pb [finger mp [expr {$mp_nf / 2 + 2}]]
spine $x_pb [gate_y mp top] [expr {$height - 0.35}]
up m1 $x_pb [gate_y mp top]
spine $x_ls 0.35 [gate_y msk bottom]
up m1 $x_ls [gate_y msk bottom]
spine $x_ls [gate_y mls top] [expr {$height - 0.35}]
up m1 $x_ls [gate_y mls top]

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin IIN 3 m3 $x_i 0.35
pin RFI 4 m3 $x_rfi 0.35
pin TOUT 5 m3 $x_tout $y_tout         ;# on its spine: a wire to an edge would add to TOUT
pin PD 6 m3 $x_pd [expr {$height - 0.35}]
pin PDB 7 m3 [finger mp [expr {$mp_nf - 3}]] [expr {$height - 0.35}]
pin PB 8 m3 $x_pb [expr {$height - 0.35}]
pin NB 9 m3 $x_ls 0.35
pin VLS 10 m3 $x_ls [expr {$height - 0.35}]

gds write $out/gl_tia.gds
puts "gl_tia: [format %.2f $width] x [format %.2f $height] um"

# GL_POSTAMP
load gl_postamp -force
box values 0 0 0 0
set gap 0.8
set edge_sw [mos_edge $switch_l 1]

# COLUMNS
# gyrator: Y runs up one column through R_Y, M1, M2, C_Y and the mirror output
set rs_edge [expr {($rs_units * ($rs_w + 0.48) - 0.48) / 2.0 + 0.565}]
set x_rs [on_grid [expr {0.6 + $rs_edge}]]
set rd_nx [expr {$rd_units + $ry_units + 3}]
set rd_pitch [expr {$unit_w + 0.48}]
set rd_edge [expr {($rd_nx * $rd_pitch - 0.48) / 2.0 + 0.565}]
set k_ry [expr {$rd_units + 2}]              ;# RY1
set x_y_min [expr {$x_rs + $rs_edge + 0.085 + 1.0 + 0.265 + [mos_edge $mcy_l $mcy_nf] - 1.2}]
set x_rd [on_grid [expr {max(0.6 + $rd_edge, $x_y_min - ($k_ry - ($rd_nx - 1) / 2.0) * $rd_pitch)}]]
set x_y [expr {$x_rd + ($k_ry - ($rd_nx - 1) / 2.0) * $rd_pitch}]
set x_mcy [expr {$x_y + 1.2}]
set x_m1 [on_grid [expr {$x_y - (3 - $m1_nf / 2.0) * [get_pitch $m1_l $m1_nf]}]]
set x_mpdy [on_grid [expr {$x_m1 - [mos_edge $m1_l $m1_nf] - $gap - $edge_sw}]]
set x_mpdv [on_grid [expr {$x_mpdy - 2 * $edge_sw - $gap}]]
set x_sink [on_grid [expr {min(0.6 + [mos_edge $msink_l $msink_nf], $x_mpdv - $edge_sw - $gap - [mos_edge $msink_l $msink_nf])}]]
set x_vss_m2 [expr {$x_m1 + [mos_edge $m1_l $m1_nf] - 0.2}]

# left: VPOST rises from RD1, the degeneration sits above the post-amplifier, the switch on top
set x_vp [expr {$x_rd + (1 - ($rd_nx - 1) / 2.0) * $rd_pitch}]
set x_vdd1 $x_vp
set x_tout [expr {$x_vp + 0.8}]
set x_s [expr {$x_vp + 1.6}]
set x_pd [expr {$x_vp + 2.4}]
set x_sw [expr {$x_rs - ($rs_units - 1) / 2.0 * ($rs_w + 0.48)}]
set p_msw [get_pitch $msw_l $msw_nf]
set x_msw [on_grid [expr {$x_pd + 0.1 - ($msw_nf - 1) / 2.0 * $p_msw + $p_msw}]]
set x_mpost [on_grid [expr {0.6 + [mos_edge $mpost_l $mpost_nf] + 0.265}]]
set x_miy [on_grid [expr {max($x_msw + [mos_edge $msw_l $msw_nf] + 0.53 + [mos_edge $miy_l $miy_nf], $x_y - 1.0)}]]

# reference: PG runs up one column from MREF and MTUNE to the mirror gates
set x_mpg [on_grid [expr {max($x_miy + [mos_edge $miy_l $miy_nf] + 0.53 + [mos_edge $mpg_l $mpg_nf], \
    $x_m1 + [mos_edge $m1_l $m1_nf] + $gap + [mos_edge $mref_l 1] + 2.1)}]]
set x_pg [expr {$x_mpg - 0.5}]
set x_vdd4 [expr {$x_mpg + 1.0}]
set x_mref [expr {$x_pg - 1.6}]
set x_mtune [expr {$x_pg + 1.6}]
set x_mclp [on_grid [expr {max($x_mpg + [mos_edge $mpg_l $mpg_nf] + 0.53 + $edge_sw, $x_mtune + [mos_edge $mtune_l 1] + 0.6 + $edge_sw)}]]
set x_mtsw $x_mclp
set x_pdb [expr {$x_mtsw - 0.5}]
set x_vss_tsw [expr {$x_mtsw - 1.2}]
set x_vdd_clp [expr {$x_mclp + 0.8}]
set x_rt [on_grid [expr {$x_mclp + $edge_sw + 0.6 + $rt_w / 2.0 + 0.565}]]
set width [on_grid [expr {$x_rt + $rt_w / 2.0 + 0.565 + 0.6}]]

# ROWS
set rd_ring [expr {($rd_l - 0.16) / 2.0 + 2.725}]
set y_rd [on_grid [expr {1.3 + $rd_ring}]]
set y_nb [expr {$y_rd + $rd_ring + 0.085 + 0.45}]
set y_g1 [expr {$y_nb + 0.65}]
set y_n [on_grid [expr {$y_rd + $rd_ring + 0.085 + 1.6 + 3.8}]]
set y_d [expr {$y_n + [bus_dy $msink_w top]}]          ;# drain buses of row N
set y_pgd [expr {$y_n + [bus_dy $mtune_w top]}]
set y_t [expr {$y_n + [bus_dy $mtune_w bottom]}]
set y_tb [expr {$y_t + 1.2}]
set y_ch1 [on_grid [expr {$y_n + $mtune_w / 2.0 + 0.785 + 0.085 + 0.6}]]
set mpost_ring [expr {$mpost_w / 2.0 + 0.83}]
set y_p1 [on_grid [expr {$y_ch1 + 0.6 + $mpost_ring + 0.265}]]
set y_vpost [expr {$y_p1 + [bus_dy $mpost_w top]}]
set y_m2 [expr {$y_vpost - [bus_dy $m2_w top]}]
set rs_ring [expr {($rs_l - 0.16) / 2.0 + 2.725}]
set y_rs [on_grid [expr {$y_p1 + $mpost_ring + 0.265 + 0.7 + $rs_ring + 0.085}]]
set y_mcy [on_grid [expr {max($y_rs, $y_m2 + $m2_w / 2.0 + 0.83 + 0.265 + 1.3 + $mcy_w / 2.0 + 1.095)}]]
set msw_ring [expr {$msw_w / 2.0 + 0.83}]
set y_p3 [on_grid [expr {max($y_rs + $rs_ring + 0.085, $y_mcy + $mcy_w / 2.0 + 1.095) + 0.6 + $msw_ring + 0.265}]]
set y_mclp [expr {$y_p3 + [bus_dy $mpg_w top] - [bus_dy $switch_w top]}]
set y_vdd [on_grid [expr {$y_p3 + $msw_ring + 0.265 + 0.8}]]
set height [expr {$y_vdd + 0.4}]
set rt_ring [expr {($rt_l - 0.16) / 2.0 + 2.725}]

# DEVICES
res rd $x_rd $y_rd $unit_w $rd_l $rd_nx
mos msink nfet_01v8 $x_sink $y_n $msink_w $msink_l $msink_nf
mos mpdv nfet_01v8 $x_mpdv [expr {$y_d - [bus_dy $switch_w top]}] $switch_w $switch_l 1
mos mpdy nfet_01v8 $x_mpdy [expr {$y_d - [bus_dy $switch_w top]}] $switch_w $switch_l 1
mos m1 nfet_01v8 $x_m1 [expr {$y_d - [bus_dy $m1_w top]}] $m1_w $m1_l $m1_nf
mos mref nfet_01v8 $x_mref [expr {$y_pgd - [bus_dy $mref_w top]}] $mref_w $mref_l 1
mos mtune nfet_01v8_lvt $x_mtune $y_n $mtune_w $mtune_l 1
mos mtsw nfet_01v8 $x_mtsw [expr {$y_tb - [bus_dy $switch_w top]}] $switch_w $switch_l 1
mos mpost pfet_01v8 $x_mpost $y_p1 $mpost_w $mpost_l $mpost_nf
mos m2 pfet_01v8 $x_y $y_m2 $m2_w $m2_l $m2_nf
res rs $x_rs $y_rs $rs_w $rs_l $rs_units
mos mcy pfet_01v8 $x_mcy $y_mcy $mcy_w $mcy_l $mcy_nf
mos msw pfet_01v8 $x_msw $y_p3 $msw_w $msw_l $msw_nf
mos miy pfet_01v8 $x_miy $y_p3 $miy_w $miy_l $miy_nf
mos mpg pfet_01v8 $x_mpg $y_p3 $mpg_w $mpg_l $mpg_nf
mos mclp pfet_01v8 $x_mclp $y_mclp $switch_w $switch_l 1
res rt $x_rt [on_grid [expr {1.3 + $rt_ring}]] $rt_w $rt_l 1

need {abs($x_vp - $x_sink) < ($msink_nf / 2 - 1) * [get msink pitch]} "VPOST misses the sink's drains"
need {abs($x_vp - $x_mpost) < ($mpost_nf / 2.0 - 1) * [get mpost pitch]} "VPOST misses the post-amplifier's drains"
need {abs($x_y - $x_miy) < ($miy_nf / 2 - 1) * [get miy pitch]} "Y misses the mirror's drains"
need {abs($x_tout - $x_mpost) < ($mpost_nf - 1) / 2.0 * [get mpost pitch] - 0.2} "TOUT misses the post-amplifier's gates"
need {abs($x_s - $x_mpost) < $mpost_nf / 2.0 * [get mpost pitch]} "S misses the post-amplifier's sources"
need {abs($x_s - $x_rs) < ($rs_units - 1) / 2.0 * ($rs_w + 0.48) + $rs_w / 2.0 - 0.3} "S misses the degeneration"
need {abs($x_sw - $x_msw) < ($msw_nf / 2 - 1) * $p_msw} "SW misses the switch's drains"
need {$x_sw < $x_vp - 0.7} "SW and VDD spines too close"
need {$x_pd < [finger msw [expr {$msw_nf - 2}]] && $x_pd > [finger msw 1]} "PD misses the switch's gates"

# one well for the VDD devices of the top row
rect nwell [expr {[ring_x msw left] - 0.265}] [expr {$y_p3 - $miy_w / 2.0 - 1.095}] \
    [expr {[ring_x mclp right] + 0.265}] [expr {$y_p3 + $miy_w / 2.0 + 1.095}]

# SUPPLY RAILS
wire m2 0.8 0 0.4 $width 0.4
wire m2 0.8 0 $y_vdd $width $y_vdd

# DIVIDER AND R_Y
dummy rd 0
dummy rd [expr {$rd_units + 1}]
dummy rd [expr {$rd_nx - 1}]
series rd 1 $rd_units
series rd $k_ry [expr {$k_ry + $ry_units - 1}] bottom
foreach x [list [unit rd $rd_units] [unit rd [expr {$k_ry + $ry_units - 1}]]] {
    up m1 $x [pad_y rd bottom]
    spine $x 0.4 [pad_y rd bottom]
    up m2 $x 0.4
}

# G1 from the divider tap to M1, on m1 below row N
set x_tap [expr {([unit rd $rd_tap] + [unit rd [expr {$rd_tap + 1}]]) / 2.0}]
set tap_side [expr {$rd_tap % 2 ? "bottom" : "top"}]
set x_g1 [expr {[ring_x m1 left] + 0.5}]
wire m1 0.23 $x_tap [pad_y rd $tap_side] $x_tap $y_g1
wire m1 0.23 $x_tap $y_g1 $x_g1 $y_g1
wire m1 0.23 $x_g1 $y_g1 $x_g1 [gate_y m1 bottom]
gate m1 0 [expr {$m1_nf - 1}] {top bottom} $x_g1
spine $x_g1 [gate_y m1 bottom] [gate_y m1 top]
up m1 $x_g1 [gate_y m1 bottom]
up m1 $x_g1 [gate_y m1 top]

# SINK, PULL-DOWNS, M1
bus msink [range 0 $msink_nf 2] bottom
bus msink [range 1 $msink_nf 2] top
gate msink 0 [expr {$msink_nf - 1}]
wire m2 0.4 [column msink 1] $y_d [column mpdv 0] $y_d
set y_pds [expr {[get mpdv y] + [bus_dy $switch_w bottom]}]
foreach name {mpdv mpdy} drain {0 1} source {1 0} {
    bus $name $drain top
    bus $name $source bottom
}
gate mpdv 0 0 {top bottom} [expr {[column mpdv 0] - 0.23}]
gate mpdy 0 0
wire m2 0.4 [column mpdv 1] $y_pds [column mpdy 0] $y_pds
up li [ring_x mpdv right] $y_pds m2
up li [ring_x mpdy left] $y_pds m2
wire m1 0.23 $x_mpdv [gate_y mpdv bottom] $x_mpdy [gate_y mpdy bottom]
bus m1 [range 0 $m1_nf 2] bottom
bus m1 [range 1 $m1_nf 2] top
wire m2 0.4 [column mpdy 1] $y_d [column m1 1] $y_d

# REFERENCE AND TRIM
bus mref 0 bottom
bus mref 1 top
bus mtune 0 top
bus mtune 1 bottom
gate mref 0 0
gate mtune 0 0
wire m2 0.4 [column mref 1] $y_pgd [column mtune 0] $y_pgd
bus mtsw 0 bottom
bus mtsw 1 top
gate mtsw 0 0 {top bottom} $x_pdb
set y_tsw [expr {[get mtsw y] + [bus_dy $switch_w bottom]}]
wire m2 0.4 [ring_x mtune right] $y_tsw [column mtsw 0] $y_tsw
up li [ring_x mtune right] $y_tsw m2
up li [ring_x mtsw left] $y_tsw m2
wire m2 0.4 [column mtune 1] $y_t $x_rt $y_t
wire m2 0.4 [column mtsw 1] $y_tb $x_rt $y_tb
spine $x_rt [pad_y rt bottom] $y_t
up m1 $x_rt [pad_y rt bottom]
up m2 $x_rt $y_t
spine $x_rt $y_tb [pad_y rt top]
up m1 $x_rt [pad_y rt top]
up m2 $x_rt $y_tb

# POST-AMPLIFIER AND M2
bus mpost [range 0 $mpost_nf 2] bottom
bus mpost [range 1 $mpost_nf 2] top
gate mpost 0 [expr {$mpost_nf - 1}]
bus m2 [range 0 $m2_nf 2] top
bus m2 [range 1 $m2_nf 2] bottom
gate m2 0 [expr {$m2_nf - 1}] {top bottom} $x_y
wire m2 0.4 [column mpost $mpost_nf] $y_vpost [expr {$width - 0.3}] $y_vpost
up li [ring_x m2 right] $y_vpost m2
set y_m2s [expr {$y_m2 + [bus_dy $m2_w bottom]}]
set y_m1s [expr {[get m1 y] + [bus_dy $m1_w bottom]}]
wire m2 0.4 [column m2 1] $y_m2s $x_vss_m2 $y_m2s
wire m2 0.4 [column m1 $m1_nf] $y_m1s $x_vss_m2 $y_m1s

# DEGENERATION, C_Y
wire m1 0.5 [unit rs 0] [pad_y rs top] [unit rs [expr {$rs_units - 1}]] [pad_y rs top]
wire m1 0.5 [unit rs 0] [pad_y rs bottom] [unit rs [expr {$rs_units - 1}]] [pad_y rs bottom]
bus mcy [range 0 $mcy_nf] top
gate mcy 0 [expr {$mcy_nf - 1}]

# SWITCH, MIRROR, CLAMP
bus msw [range 0 $msw_nf 2] bottom
bus msw [range 1 $msw_nf 2] top
gate msw 0 [expr {$msw_nf - 1}]
bus miy [range 0 $miy_nf 2] bottom
bus miy [range 1 $miy_nf 2] top
bus mpg [range 0 $mpg_nf 2] bottom
bus mpg [range 1 $mpg_nf 2] top
gate miy 0 [expr {$miy_nf - 1}]
gate mpg 0 [expr {$mpg_nf - 1}]
rect m1 [finger miy 0] [expr {[gate_y miy top] - 0.115}] [finger mpg [expr {$mpg_nf - 1}]] [expr {[gate_y miy top] + 0.115}]
set y_clp [expr {$y_mclp + [bus_dy $switch_w bottom]}]
bus mclp 0 top
bus mclp 1 bottom
gate mclp 0 0 {top bottom} $x_pdb
wire m2 0.4 [column mpg [expr {$mpg_nf - 1}]] [expr {$y_p3 + [bus_dy $mpg_w top]}] [column mclp 0] [expr {$y_p3 + [bus_dy $mpg_w top]}]
wire m2 0.4 [column mclp 1] $y_clp $x_vdd_clp $y_clp
set y_miys [expr {$y_p3 + [bus_dy $miy_w bottom]}]

# SPINES
# VPOST
spine $x_vp [pad_y rd top] $y_vpost
up m1 $x_vp [pad_y rd top]
up m2 $x_vp $y_d
up m2 $x_vp $y_vpost

# S and SW
spine $x_s [expr {$y_p1 + [bus_dy $mpost_w bottom]}] [pad_y rs bottom]
up m2 $x_s [expr {$y_p1 + [bus_dy $mpost_w bottom]}]
up m1 $x_s [pad_y rs bottom]
spine $x_sw [pad_y rs top] [expr {$y_p3 + [bus_dy $msw_w top]}]
up m1 $x_sw [pad_y rs top]
up m2 $x_sw [expr {$y_p3 + [bus_dy $msw_w top]}]

# Y
spine $x_y [pad_y rd bottom] [expr {$y_p3 + [bus_dy $miy_w top]}]
up m1 $x_y [pad_y rd bottom]
up m2 $x_y $y_d
up m1 $x_y [gate_y m2 bottom]
up m1 $x_y [gate_y m2 top]
up m1 $x_y [gate_y mcy bottom]
up m2 $x_y [expr {$y_p3 + [bus_dy $miy_w top]}]

# PG
spine $x_pg $y_pgd [gate_y miy top]
up m2 $x_pg $y_pgd
up m2 $x_pg [expr {$y_p3 + [bus_dy $mpg_w top]}]
up m1 $x_pg [gate_y miy top]

# VDD
spine $x_vdd1 [ring_y mpost top] $y_vdd
up li $x_vdd1 [ring_y mpost top]
up m2 $x_vdd1 [expr {$y_p3 + [bus_dy $msw_w bottom]}]
up li $x_vdd1 [ring_y msw top]
spine $x_mcy [expr {$y_mcy + [bus_dy $mcy_w top]}] $y_vdd
up m2 $x_mcy [expr {$y_mcy + [bus_dy $mcy_w top]}]
up li $x_mcy [ring_y mcy top]
up m2 $x_mcy $y_miys
up li $x_mcy [ring_y miy top]
spine $x_vdd4 [expr {$y_p3 + [bus_dy $mpg_w bottom]}] $y_vdd
up m2 $x_vdd4 [expr {$y_p3 + [bus_dy $mpg_w bottom]}]
up li $x_vdd4 [ring_y mpg top]
spine $x_vdd_clp $y_clp $y_vdd
up m2 $x_vdd_clp $y_clp
up li $x_vdd_clp [ring_y mclp top]
foreach x [list $x_vdd1 $x_mcy $x_vdd4 $x_vdd_clp] {
    up m2 $x $y_vdd
}

# VSS
set x_vss_sink [column msink $msink_nf]
set x_vss_pd [expr {($x_mpdv + $x_mpdy) / 2.0}]
set x_vss_ref [expr {$x_mref - 0.8}]
set y_refs [expr {[get mref y] + [bus_dy $mref_w bottom]}]
wire m2 0.4 $x_vss_ref $y_refs [column mref 0] $y_refs
foreach {x y} [list $x_vss_sink [expr {$y_n + [bus_dy $msink_w bottom]}] $x_vss_pd $y_pds \
        $x_vss_m2 $y_m2s $x_vss_ref $y_refs $x_vss_tsw $y_tsw] {
    spine $x 0.4 $y
    up m2 $x $y
    up m2 $x 0.4
}
up li $x_vss_sink [ring_y msink bottom]
up li $x_vss_sink [ring_y rd bottom]
up m2 $x_vss_m2 $y_m1s
up li $x_vss_m2 [ring_y m1 bottom]
up li $x_vss_ref [ring_y mref bottom]
spine $x_rt 0.4 [ring_y rt bottom]
up li $x_rt [ring_y rt bottom]
up m2 $x_rt 0.4

# TOUT and PD, on m2 above row N
set x_pdn [expr {[column mpdv 0] - 0.23}]
wire m2 0.4 0.3 $y_ch1 $x_tout $y_ch1
spine $x_tout $y_ch1 [gate_y mpost top]
up m2 $x_tout $y_ch1
up m1 $x_tout [gate_y mpost bottom]
up m1 $x_tout [gate_y mpost top]
wire m2 0.4 $x_pd $y_ch1 $x_pdn $y_ch1
spine $x_pd $y_ch1 [expr {$height - 0.35}]
up m2 $x_pd $y_ch1
up m1 $x_pd [gate_y msw bottom]
up m1 $x_pd [gate_y msw top]
spine $x_pdn [gate_y mpdv bottom] $y_ch1
up m1 $x_pdn [gate_y mpdv bottom]
up m2 $x_pdn $y_ch1

# NB, on m2 below row N
set x_nb [expr {[column msink 0] + 1.0}]
wire m2 0.4 $x_nb $y_nb $x_mref $y_nb
spine $x_nb 0.35 [gate_y msink bottom]
up m1 $x_nb [gate_y msink bottom]
up m2 $x_nb $y_nb
spine $x_mref $y_nb [gate_y mref bottom]
up m2 $x_mref $y_nb
up m1 $x_mref [gate_y mref bottom]

# VTUNE, PDB
spine $x_mtune 0.35 [gate_y mtune bottom]
up m1 $x_mtune [gate_y mtune bottom]
spine $x_pdb 0.35 [gate_y mclp bottom]
up m1 $x_pdb [gate_y mtsw top]
up m1 $x_pdb [gate_y mclp bottom]

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin TOUT 3 m2 0.35 $y_ch1
pin VPOST 4 m2 [expr {$width - 0.35}] $y_vpost
pin PD 5 m3 $x_pd [expr {$height - 0.35}]
pin PDB 6 m3 $x_pdb 0.35
pin NB 7 m3 $x_nb 0.35
pin VTUNE 8 m3 $x_mtune 0.35

gds write $out/gl_postamp.gds
puts "gl_postamp: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
