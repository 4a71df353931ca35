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
# Every finger is the schematic unit's own W and L; nf counts the units (or the schematic's fingers).
set msw_w 15                 ;# series switch XMSWA-D
set msw_l 0.25
set msw_nf 4
set rs_w 5.73                ;# RSA and RSB, in parallel
set rs_l 4.15
set rs_units 2
set mpost_w 22.5             ;# post-amplifier XMPIA-D
set mpost_l 0.18
set mpost_nf 4
set msink_w 4                ;# XMSINKA-D
set msink_l 0.5
set msink_nf 4
set rd_w 1.41                ;# divider and R_Y unit
set rd_l 2.4
set rd_units 5
set rd_tap 2                 ;# units from VPOST to G1
set ry_units 4
set m1_w 3.5                 ;# XM1A-D
set m1_l 0.15
set m1_nf 4
set m2_w 2                   ;# XM2A-D, in their own well
set m2_l 0.15
set m2_nf 4
set md2_w 16                 ;# XMD2A-D, diodes
set md2_l 0.5
set md2_nf 4
set mcy_w 3                  ;# XMCY w=6 nf=2: w is the total, as LVS reads it
set mcy_l 1.6
set mcy_nf 2
set miy_w 10                 ;# XMIYA-D
set miy_l 0.5
set miy_nf 4
set mpg_w 4                  ;# XMPG w=16 nf=4: w is the total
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

# Drain metal, through mos's last argument: "viadrn -30" keeps the m1 of the even columns to
# their top 30%, "viasrc +30" that of the odd ones to their bottom 30%, enough for the bus.
# Only on drains at TOUT and IIN: full-length m1 there put 12 fF more on TOUT and 5 fF more
# on IIN (extracted). The li left alone adds drain resistance, which a saturated device does
# not feel; sources keep full m1, as li there would degenerate the device.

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

mos mls pfet_01v8 $x_ls $y_t $mls_w $mls_l $mls_nf {viasrc +30}
mos msk nfet_01v8 $x_ls $y_k $msk_w $msk_l $msk_nf {viasrc -40}
mos xin nfet_01v8 $x_i $y_a $mn_w $mn_l $nf_in {viadrn -30}
res rl $x_rl $y_a $unit_w $rf_l $rl_nx
res r1 $x_r1 $y_r1 $unit_w $rf_l $r1_nx
mos mp pfet_01v8 $x_p $y_p $mp_w $mp_l $mp_nf {viasrc +30}
set y_tout [expr {$y_p + [bus_dy $mp_w bottom]}]
mos mpd nfet_01v8 $x_mpd [expr {$y_tout - [bus_dy $mpd_w top]}] $mpd_w $mpd_l 1
mos mlsw pfet_01v8 $x_sw $y_t $mlsw_w $mlsw_l $mlsw_nf
set x_tout [unit r1 $k_mid]
set x_rfi [column xin [expr {$first + 6}]]    ;# a VSS column under RF5's bottom pad
need {abs($x_rfi - [unit r1 1]) < 0.78} "RFI misses RF5's pad"
need {$x_mpd < [ring_x r1 right]} "XMPD's ring has no Rf ring under it"

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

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
# The p devices hang in one row under VDD (M2 in its own well on VPOST). Below: the sink under
# the switch, the degeneration, M1 and the pull-downs under C_Y and M2, the diodes and the reference on
# the right, the divider and R_Y array along VSS. m2 runs across, m3 up and down.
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

# an m3 column through via stacks {from y ...}, on to y_end if given
proc col {x stops {y_end {}}} {
    set ys [concat [lmap {from y} $stops {set y}] $y_end]
    spine $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach {from y} $stops { up $from $x $y }
}

# a top-row ring tied at x, and an m2 stub from y to the VDD rail
proc tie_vdd {x y} {
    global y_top y_vdd
    up li $x $y_top m2
    wire m2 0.4 $x $y $x $y_vdd
}

load gl_postamp -force
box values 0 0 0 0
set well 0.265               ;# n-well past a p device's ring
set sub 0.785                ;# substrate ring to an n-well edge
set apart 0.8                ;# substrate ring to substrate ring
set abut 0.53                ;# p rings in one well
set wells 1.8                ;# p rings in wells 1.27 apart

# ROWS
set y_rd [on_grid [expr {1.3 + [r_ring $rd_l]}]]
set y_rd_top [expr {$y_rd + [r_ring $rd_l]}]
set y_sink [on_grid [expr {$y_rd_top + $apart + [n_ring $msink_w]}]]
set y_rs [expr {$y_sink + ($rs_l - 0.16) / 2.0 + 1.08}]   ;# S pad level with the sink's middle, between its buses
set y_top [on_grid [expr {$y_rd_top + $sub + $well + 2 * [p_ring $mpost_w]}]]
set y_vdd [expr {$y_top + 1.065}]
set height [expr {$y_vdd + 0.4}]

# TOP ROW: TOUT enters at the left edge, straight onto the post-amplifier's gates
set x_next [expr {0.6 + $well}]
top mpi $mpost_w $mpost_l $mpost_nf 0
top msw $msw_w $msw_l $msw_nf $abut
top mcy $mcy_w $mcy_l $mcy_nf $abut
top m2 $m2_w $m2_l $m2_nf $wells
top miy $miy_w $miy_l $miy_nf $wells
top mpg $mpg_w $mpg_l $mpg_nf $abut
top mclp $switch_w $switch_l 1 $abut

# LOWER DEVICES
mos msink nfet_01v8 [on_grid [expr {[ring_x mpi right] + $well + $sub + [mos_edge $msink_l $msink_nf]}]] \
    $y_sink $msink_w $msink_l $msink_nf
res rs [on_grid [expr {[ring_x msink right] + $apart + [r_edge $rs_w $rs_units]}]] $y_rs $rs_w $rs_l $rs_units
# Y runs in one m3 column from R_Y's first unit up through M1 to C_Y, M2 and the mirror's drains
set rd_nx [expr {$rd_units + $ry_units + 3}]
set k_ry [expr {$rd_units + 2}]
set k_off [expr {($k_ry - ($rd_nx - 1) / 2.0) * ($rd_w + 0.48)}]
set x_y [on_grid [expr {max([ring_x m2 left] + 0.36, 0.6 + $well + [r_edge $rd_w $rd_nx] + $k_off)}]]
res rd [expr {$x_y - $k_off}] $y_rd $rd_w $rd_l $rd_nx
set x_m1 [expr {$x_y - 0.4}]
mos m1 nfet_01v8 $x_m1 [on_grid [expr {[ring_y rs top] + $apart + [n_ring $m1_w]}]] $m1_w $m1_l $m1_nf
set y_ybus [expr {[get m1 y] + [bus_dy $m1_w bottom]}]
set x_vss_q [unit rd $rd_units]     ;# VSS column of the pull-downs, through RD5's end
mos mpdy nfet_01v8 [expr {$x_vss_q + [half_pitch $switch_l 1]}] [expr {$y_ybus - [bus_dy $switch_w top]}] \
    $switch_w $switch_l 1
mos mpdv nfet_01v8 [get mpdy x] [expr {[get mpdy y] + 2 * [n_ring $switch_w] + $apart}] $switch_w $switch_l 1
mos md2 nfet_01v8 [on_grid [expr {max([ring_x miy right] + $well + $sub, [ring_x rd right] + $apart) + \
    [mos_edge $md2_l $md2_nf]}]] [expr {[ring_y mpg bottom] - $well - $sub - [n_ring $md2_w]}] $md2_w $md2_l $md2_nf
mos mref nfet_01v8 [expr {[ring_x rd right] + $apart + [mos_edge $mref_l 1]}] [expr {1.3 + [n_ring $mref_w]}] \
    $mref_w $mref_l 1
mos mtune nfet_01v8_lvt [expr {[ring_x mref right] + $apart + [mos_edge $mtune_l 1]}] \
    [expr {1.3 + [n_ring $mtune_w]}] $mtune_w $mtune_l 1
set x_pdb [expr {[get mclp x] + 0.38}]
set x_rt [on_grid [expr {max($x_pdb + 0.7, max([ring_x mtune right], [ring_x md2 right]) + $apart + \
    $rt_w / 2.0 + 0.565)}]]
res rt $x_rt [expr {1.3 + [r_ring $rt_l]}] $rt_w $rt_l 1
mos mtsw nfet_01v8 [expr {$x_rt + [half_pitch $switch_l 1]}] \
    [expr {[ring_y rt top] + $apart + [n_ring $switch_w]}] $switch_w $switch_l 1
set width [on_grid [expr {[ring_x mtsw right] + 0.6}]]
set x_pg [expr {([ring_x mref right] + [ring_x mtune left]) / 2.0}]

need {[ring_y rs bottom] >= $y_rd_top + $apart} "the degeneration sits on the array"
need {[ring_y msw bottom] - $well >= [ring_y msink top] + $sub} "the sink reaches the switch's well"
need {[ring_y miy bottom] - $well >= [ring_y rs top] + $sub} "the degeneration reaches the mirror's well"
need {[ring_x mpdy right] + $apart <= [ring_x m1 left] && [ring_y mpdy bottom] >= [ring_y rs top] + $apart} \
    "the pull-downs touch M1 or the degeneration"
need {max([ring_y mpdv top], [ring_y m1 top]) + $sub <= [ring_y mcy bottom] - $well} \
    "the pull-downs or M1 reach C_Y's well"
need {$x_y < [column m2 1] - 0.45} "Y and D2 columns too close"
need {[ring_y md2 bottom] >= [ring_y mtune top] + $apart} "the diodes sit on the trim device"
need {[ring_x mtsw left] >= [ring_x md2 right] + $apart && [ring_y mtsw top] + $sub <= [ring_y mclp bottom] - $well} \
    "the trim switch touches the diodes or the clamp's well"
need {$x_pg > [column mpg 1] && $x_pg < [column mpg 3]} "PG misses the reference diode's drains"
need {abs($x_pg - [column md2 3]) >= 0.7 && abs($x_pg - [column md2 0] - 0.3) >= 0.7} \
    "PG too close to the diodes' columns"
need {$rd_tap % 2 == 0} "the divider tap must sit on the array's top pads"

# one n-well a VDD device, joined where neighbours abut; M2's own well is the generator's
foreach name {mpi msw mcy miy mpg mclp} {
    rect nwell [expr {[ring_x $name left] - $well}] [expr {[ring_y $name bottom] - $well}] \
        [expr {[ring_x $name right] + $well}] [expr {$y_top + $well}]
}

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

# BUSES AND GATE BARS
set y_s [bus mpi [range 0 $mpost_nf 2] bottom]
set y_vp [bus mpi [range 1 $mpost_nf 2] top]
set y_sw [bus msw [range 1 $msw_nf 2] bottom]
set y_mswv [bus msw [range 0 $msw_nf 2] top]
set y_sinkd [bus msink [range 1 $msink_nf 2] top]
set y_sinks [bus msink [range 0 $msink_nf 2] bottom]
bus m1 [range 1 $m1_nf 2] bottom
set y_m1s [bus m1 [range 0 $m1_nf 2] top]
set y_m2d [bus m2 [range 1 $m2_nf 2] bottom]
set y_m2s [bus m2 [range 0 $m2_nf 2] top]
set y_mcyv [bus mcy [range 0 $mcy_nf] top]
set y_miyd [bus miy [range 1 $miy_nf 2] top]
set y_miys [bus miy [range 0 $miy_nf 2] bottom]
set y_mpgs [bus mpg [range 0 $mpg_nf 2] bottom]
set y_pgb [bus mpg [range 1 $mpg_nf 2] top]
bus mclp 0 bottom
set y_clpv [bus mclp 1 top]
set y_md2d [bus md2 [range 1 $md2_nf 2] top]
set y_md2s [bus md2 [range 0 $md2_nf 2] bottom]
foreach name {mpdy mpdv} { bus $name 0 bottom; bus $name 1 top }
set y_pgr [bus mref 1 top]
set y_refs [bus mref 0 bottom]
set y_pgt [bus mtune 0 top]
set y_t [bus mtune 1 bottom]
set y_tb [bus mtsw 0 bottom]
set y_tsws [bus mtsw 1 top]
set x_tout [expr {[ring_x mpi left] + 0.33}]
set x_g1 [expr {$x_m1 - 1.0}]      ;# M1's VSS column between G1 and Y
set x_pdq [expr {[column mpdv 1] + 0.49}]
gate mpi 0 [expr {$mpost_nf - 1}] {top bottom} $x_tout
gate msw 0 [expr {$msw_nf - 1}]
gate msink 0 [expr {$msink_nf - 1}] bottom
gate m1 0 [expr {$m1_nf - 1}] {top bottom} $x_g1
gate mcy 0 [expr {$mcy_nf - 1}] {top bottom} $x_y
gate m2 0 [expr {$m2_nf - 1}] {top bottom} $x_y
foreach name {miy mpg md2} { gate $name 0 [expr {[get $name nf] - 1}] top }
rect m1 [finger miy 0] [expr {[gate_y miy top] - 0.115}] [finger mpg [expr {$mpg_nf - 1}]] \
    [expr {[gate_y miy top] + 0.115}]
foreach name {mpdy mpdv} { gate $name 0 0 {top bottom} $x_pdq }
foreach name {mclp mtsw} { gate $name 0 0 {top bottom} $x_pdb }
gate mref 0 0 top
gate mtune 0 0 bottom

# TOUT, S, SW, VPOST
wire m3 0.3 $x_tout [gate_y mpi bottom] $x_tout [gate_y mpi top]   ;# narrowest m3: TOUT is the loaded node
foreach side {top bottom} { up m1 $x_tout [gate_y mpi $side] }
wire m2 0.4 0.3 [get mpi y] $x_tout [get mpi y]
up m2 $x_tout [get mpi y]
foreach side {top bottom} {
    wire m1 0.5 [unit rs 0] [pad_y rs $side] [unit rs [expr {$rs_units - 1}]] [pad_y rs $side]
}
set x_s [expr {[column mpi $mpost_nf] - 0.15}]
set x_rsv [expr {[unit rs 0] - $rs_w / 2.0 + 0.2}]
col $x_s [list m2 $y_s m2 [pad_y rs bottom]]
wire m2 0.4 $x_s [pad_y rs bottom] $x_rsv [pad_y rs bottom]
m1_to_m2 $x_rsv [pad_y rs bottom]
wire m2 0.4 [column msw [expr {$msw_nf - 1}]] $y_sw $x_rsv $y_sw
col $x_rsv [list m1 [pad_y rs top] m2 $y_sw]
set x_vp [on_grid [expr {([ring_x mpi right] + [ring_x msink left]) / 2.0}]]   ;# off the TOUT column
col $x_vp [list m2 $y_vp m2 $y_sinkd m2 [pad_y rd top]]
wire m2 0.4 [column mpi 1] $y_vp [expr {$width - 0.3}] $y_vp
wire m2 0.4 $x_vp $y_sinkd [column msink 1] $y_sinkd
wire m2 0.4 $x_vp [pad_y rd top] [unit rd 1] [pad_y rd top]
m1_to_m2 [unit rd 1] [pad_y rd top]
wire m2 0.4 [column mpdv 1] [expr {[get mpdv y] + [bus_dy $switch_w top]}] [column mpdv 1] $y_vp

# PD, NB
set x_pd [get msw x]
set y_pdl [expr {[ring_y rs top] + 0.23}]
col $x_pd [list m1 [gate_y msw bottom] m1 [gate_y msw top] m2 $y_pdl] [expr {$height - 0.35}]
wire m2 0.4 $x_pd $y_pdl $x_pdq $y_pdl
col $x_pdq [list m2 $y_pdl m1 [gate_y mpdy bottom] m1 [gate_y mpdv bottom]]
set x_nb [expr {[column msink $msink_nf] - 0.4}]
set x_nbr [expr {[get mref x] - 0.15}]
col $x_nb [list m1 [gate_y msink bottom] m2 $y_rd] 0.35
wire m2 0.4 $x_nb $y_rd $x_nbr $y_rd
up m1 $x_nbr [gate_y mref top] m2
wire m2 0.4 $x_nbr [gate_y mref top] $x_nbr $y_rd

# DIVIDER AND R_Y: VPOST enters RD1, G1 leaves after rd_tap units, R_Y from Y to VSS
foreach k [list 0 [expr {$rd_units + 1}] [expr {$rd_nx - 1}]] { dummy rd $k }
set rd_end [series rd 1 $rd_units]
set ry_end [series rd $k_ry [expr {$k_ry + $ry_units - 1}]]
set x_tap [expr {([unit rd $rd_tap] + [unit rd [expr {$rd_tap + 1}]]) / 2.0}]
set y_g1 [expr {$y_rd_top + 0.61}]
m1_to_m2 $x_tap [pad_y rd top]
wire m2 0.4 $x_tap [pad_y rd top] $x_tap $y_g1
wire m2 0.4 $x_tap $y_g1 $x_g1 $y_g1
col $x_g1 [list m2 $y_g1 m1 [gate_y m1 bottom] m1 [gate_y m1 top]]

# Y: C_Y's and M2's gates, the mirror's drains, M1, MPDY, R_Y
wire m2 0.4 $x_y $y_miyd [column miy 1] $y_miyd
wire m2 0.4 [column mpdy 1] $y_ybus [column m1 1] $y_ybus
col $x_y [list m1 [pad_y rd top] m2 $y_ybus m1 [gate_y mcy bottom] m2 $y_miyd m1 [gate_y m2 bottom] m1 [gate_y m2 top]]

# M2's source and well on VPOST, D2 into the diodes
set x_d2 [expr {[column m2 2] - 0.235}]
set x_d2b [column md2 3]
set y_d2l [expr {$y_vp + 1.6}]     ;# D2 runs 1.2 um from VPOST
col $x_d2 [list m2 $y_m2d m2 $y_d2l]
wire m2 0.4 $x_d2 $y_d2l $x_d2b $y_d2l
col $x_d2b [list m2 $y_md2d m2 $y_d2l]
col [expr {[column m2 $m2_nf] - 0.295}] [list m2 $y_vp m2 $y_m2s li $y_top]
foreach j [range 1 $md2_nf 2] {
    rect m1 [expr {[column md2 $j] - 0.115}] [expr {[get md2 y] + $md2_w / 2.0 - 0.05}] \
        [expr {[column md2 $j] + 0.115}] [gate_y md2 top]
}

# PG, T, TB, PDB, VTUNE
wire m2 0.4 [column mpg [expr {$mpg_nf - 1}]] $y_pgb [expr {[column mclp 0] - 0.1}] $y_pgb
wire m2 0.4 [column mref 1] $y_pgr $x_pg $y_pgr
wire m2 0.4 $x_pg $y_pgt [column mtune 0] $y_pgt
col $x_pg [list m2 $y_pgr m2 $y_pgt m2 $y_pgb m1 [gate_y mpg top]] [expr {$height - 0.35}]
wire m2 0.4 [column mtune 1] $y_t $x_rt $y_t
m1_to_m2 $x_rt $y_t
col $x_rt [list m1 [pad_y rt top] m2 $y_tb]
col $x_pdb [list m1 [gate_y mtsw bottom] m1 [gate_y mclp bottom]] [expr {$height - 0.35}]
col [get mtune x] [list m1 [gate_y mtune bottom]] 0.35

# VDD
tie_vdd [column mpi $mpost_nf] $y_top
tie_vdd [column msw 0] $y_mswv
tie_vdd [column mcy 0] $y_mcyv
tie_vdd [column mclp 1] $y_clpv
foreach x [list [expr {[column miy 0] + 0.15}] [expr {[column mpg 0] + 0.15}]] y [list $y_miys $y_mpgs] {
    col $x [list m2 $y li $y_top m2 $y_vdd]
}

# VSS
col $x_vss_q [list m2 [expr {[get mpdv y] + [bus_dy $switch_w bottom]}] li [ring_y mpdv bottom] \
    m2 [expr {[get mpdy y] + [bus_dy $switch_w bottom]}] li [ring_y mpdy bottom] li [ring_y rs bottom] \
    m1 [pad_y rd $rd_end] li [ring_y rd bottom] m2 0.4]
col [unit rd [expr {$k_ry + $ry_units - 1}]] [list m1 [pad_y rd $ry_end] m2 0.4]
col [expr {[column msink 0] + 0.15}] [list m2 $y_sinks li [ring_y msink bottom] m2 0.4]
col [expr {$x_m1 - 0.3}] [list m2 $y_m1s li [ring_y m1 bottom] m2 0.4]
col [expr {[column md2 0] + 0.3}] [list m2 $y_md2s li [ring_y md2 bottom] m2 0.4]
col [expr {$x_rt + 0.7}] [list m2 $y_tsws li [ring_y mtsw bottom] li [ring_y rt bottom] m2 0.4]
wire m2 0.4 [column mtsw 1] $y_tsws [expr {$x_rt + 0.7}] $y_tsws
wire m2 0.4 [column mref 0] $y_refs [column mref 0] 0.4
up li [column mref 0] [ring_y mref bottom] m2
set x_mtv [expr {[ring_x mtune right] - 0.3}]
up li $x_mtv [ring_y mtune bottom] m2
wire m2 0.4 $x_mtv [ring_y mtune bottom] $x_mtv 0.4

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin TOUT 3 m2 0.35 [get mpi y]
pin VPOST 4 m2 [expr {$width - 0.35}] $y_vp
pin PD 5 m3 $x_pd [expr {$height - 0.35}]
pin PDB 6 m3 $x_pdb [expr {$height - 0.35}]
pin NB 7 m3 $x_nb 0.35
pin VTUNE 8 m3 [get mtune x] 0.35
pin PG 9 m3 $x_pg [expr {$height - 0.35}]

gds write $out/gl_postamp.gds
puts "gl_postamp: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
