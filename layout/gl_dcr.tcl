# gl_dcr drawn from the kit's device generators: the light loop's transconductor with its input
# pair interleaved between dummies, its Miller capacitor, the mode latch, the VLS filter, and
# the light source at the right-hand edge beside the IIN pin. make draw runs it and writes
# build/layout/gl_dcr.gds.

# SIZES: gl_dcr
# every finger has its schematic unit's W and L
set ds_w 4                   ;# light source XMDSA..D
set ds_l 0.5
set ds_nf 4
set dsw_w 8                  ;# its switch XMDSW
set dsw_l 0.25
set pair_w 5                 ;# input pair: XMAA, XMAB (TOUT side's reference, GB) and XMBA..F (GA)
set pair_l 0.5
set pair_nf 8                ;# plus a dummy finger each end
set mir_w 4                  ;# XMDB, XMOB; XMXB
set mir_l 0.5
set s2_w 2                   ;# XMS2
set s2_l 0.5
set l2_w 1                   ;# XML2A, XML2B
set l2_l 1.2
set ts_w 0.42                ;# slow tail XMTS1..6, in series
set ts_l 13
set ts_n 6
set tf_w 10                  ;# fast tail XMTFA and its diode XMPFD
set tf_l 1.2
set rb_w 3                   ;# detector reference XMRB
set swf_w 8                  ;# XMSWF
set swf_l 0.15
set pfn_w 1                  ;# XMPFN
set pfn_l 2
set ns_w 4                   ;# XMNS
set ns_l 0.15
set rr_w 0.35                ;# RIA, RIB and RZ units, 18.9 kOhm
set rr_l 18
set rvf_l 8.55               ;# XRVF
set cm_w 10                  ;# Miller capacitor XCMA..H, in a well at VDC
set cm_l 4
set cm_nf 4                  ;# two rows of four
set cv_w 20                  ;# VLSF filter XCVNA/B and XCVPA/B
set cv_l 5
set cv_nf 2
set ip_w 0.42                ;# XMIP1, XMIP2
set ip_l 8
set cins_w 4                 ;# XCINS
set cins_l 6
set bo_w 4                   ;# XMBON, lvt
set bo_l 0.5
set bop_l 4                  ;# XMBOP
set lg_w 1                   ;# latch p devices XMFP, XMGP
set sw_w 0.42                ;# latch n devices, XMIN, XMTFC and the clamps
set sw_l 0.15

source [file join [file dirname [info script]] lib.tcl]

# GL_DCR
load gl_dcr -force
box values 0 0 0 0
ring_spacings

# PLACEMENT
# Left column: the VLSF filter's halves, VSS below and VDD above, XRVF beside them. Then the
# input and Miller-zero resistors in one array under the input pair, the first-stage mirror and
# the small n devices along VSS, the p devices in one row under VDD, the Miller capacitor in its
# well at VDC, the slow tail and XMIP in a well of their own, the latch's n devices over them
# under its p devices. The light source stands at the right-hand edge beside IIN, XCINS under it.
set x_cv [on_grid [expr {0.6 + $well + [mos_edge $cv_l $cv_nf]}]]
mos cvn nfet_01v8 $x_cv [on_grid [expr {1.3 + [n_ring $cv_w]}]] $cv_w $cv_l $cv_nf
res rvf [on_grid [expr {[ring_x cvn right] + $apart + [r_edge $rr_w 1]}]] \
    [on_grid [expr {1.3 + [r_ring $rvf_l]}]] $rr_w $rvf_l 1

# n row
set y_row 1.3
set x_next [ring_x rvf right]
row mns nfet_01v8 $ns_w $ns_l 1 $apart
row mir nfet_01v8 $mir_w $mir_l 2 $apart
row mxb nfet_01v8 $mir_w $mir_l 1 $apart
row ms2 nfet_01v8 $s2_w $s2_l 1 $apart
row mclo nfet_01v8 $sw_w $sw_l 1 $apart
row mtfc nfet_01v8 $sw_w $sw_l 1 $apart
row mpfn nfet_01v8 $pfn_w $pfn_l 1 $apart
set x_nend $x_next

# resistor array over the n row's left end: RIA2 RIA1 RIB1 RIB2 RZA RZB between dummies
set y_row [expr {[ring_y mir top] + $apart}]
res_row rr [ring_x mns left] $rr_w $rr_l 8

# p row under VDD
set y_top [on_grid [expr {max([ring_y cvn top] + $sub + $well + 2 * [p_ring $cv_w], \
    [ring_y rr top] + $res_well + $well + 2 * [p_ring $tf_w])}]]
set y_vdd [expr {$y_top + 1.065}]
set height [expr {$y_vdd + 0.4}]
mos cvp pfet_01v8 $x_cv [expr {$y_top - [p_ring $cv_w]}] $cv_w $cv_l $cv_nf
set x_next [expr {[ring_x rr right] - [mos_edge $pair_l [expr {$pair_nf + 2}]] * 2 + 1.6}]   ;# over the array
top pair $pair_w $pair_l [expr {$pair_nf + 2}] 0
top mtfa $tf_w $tf_l 1 $abut
top mrb $rb_w $tf_l 1 $abut
top mclx $sw_w $sw_l 1 $abut
top mpfd $tf_w $tf_l 1 $abut
top mswf $swf_w $swf_l 1 $abut
top mcld $sw_w $sw_l 1 $abut
top ml2 $l2_w $l2_l 2 $abut
top mfp $lg_w $sw_l 2 $abut
top mgp $lg_w $sw_l 3 $abut
top mbop $sw_w $bop_l 1 $abut
set x_pend $x_next

# Miller capacitor: two rows of four in a well at VDC, right of the array
set x_cm [on_grid [expr {[ring_x rr right] + $res_well + $well + [mos_edge $cm_l $cm_nf]}]]
set y_cm1 [on_grid [expr {[ring_y mir top] + $sub + $well + [p_ring $cm_w]}]]
mos cm1 pfet_01v8 $x_cm $y_cm1 $cm_w $cm_l $cm_nf
mos cm2 pfet_01v8 $x_cm [expr {$y_cm1 + 2 * [p_ring $cm_w] + $abut}] $cm_w $cm_l $cm_nf

# slow tail, six single fingers in series, and XMIP1/XMIP2, in one well right of the capacitor
set x_ts [on_grid [expr {[ring_x cm1 right] + $wells + [mos_edge $ts_l 1]}]]
set y_ts [on_grid [expr {[ring_y mir top] + $sub + $well + [p_ring $ts_w]}]]
for {set i 0} {$i < $ts_n} {incr i} {
    mos ts$i pfet_01v8 $x_ts [expr {$y_ts + $i * (2 * [p_ring $ts_w] + $abut)}] $ts_w $ts_l 1
}
set x_ip [on_grid [expr {[ring_x ts0 left] + [mos_edge $ip_l 1]}]]
set y_ip [expr {[ring_y ts[expr {$ts_n - 1}] top] + $abut + [p_ring $ip_w]}]
mos mip1 pfet_01v8 $x_ip $y_ip $ip_w $ip_l 1
mos mip2 pfet_01v8 $x_ip [expr {$y_ip + 2 * [p_ring $ip_w] + $abut}] $ip_w $ip_l 1

# the latch's n devices under its p devices, above the tail's well
set y_row [on_grid [expr {[ring_y mip2 top] + $well + $sub}]]
set gap 1.2                  ;# the latch's rows: a via and an m3 track in each gap
set x_next [expr {[ring_x ts0 left] - $gap}]
row mbon nfet_01v8_lvt $bo_w $bo_l 1 $gap
row min nfet_01v8 $sw_w $sw_l 2 $gap
row mfn nfet_01v8 $sw_w $sw_l 2 $gap
row mgn nfet_01v8 $sw_w $sw_l 2 $gap
row mgn3 nfet_01v8 $sw_w $sw_l 1 $gap
need {[ring_y mbon top] + $sub + $well <= [ring_y mfp bottom]} "the latch's n row reaches the p row's well"

# light source at the right-hand edge: the four units under their switch, in one well
set x_ds [on_grid [expr {max($x_nend, $x_pend, [ring_x ts0 right]) + $wells + [mos_edge $ds_l $ds_nf]}]]
set y_ds [on_grid [expr {[ring_y mir top] + $sub + $well + [p_ring $ds_w] + 4.0}]]
mos ds pfet_01v8 $x_ds $y_ds $ds_w $ds_l $ds_nf
mos dsw pfet_01v8 $x_ds [expr {[ring_y ds top] + $abut + [p_ring $dsw_w]}] $dsw_w $dsw_l 1
set width [on_grid [expr {[ring_x ds right] + $well + 0.6}]]
# XCINS in the corner under the light source
mos cins nfet_01v8 [expr {[ring_x ds right] - [mos_edge $cins_l 1]}] [on_grid [expr {1.3 + [n_ring $cins_w]}]] \
    $cins_w $cins_l 1
need {[ring_y cins top] + $sub <= [ring_y ts0 bottom] - $well} "XCINS reaches the tail's well"

# n-wells: the VDD row joined, the tail and XMIP, the light source; the capacitor's is its own
foreach name {cvp pair mtfa mrb mclx mpfd mswf mcld ml2 mfp mgp mbop} {
    rect nwell [expr {[ring_x $name left] - $well}] [expr {[ring_y $name bottom] - $well}] \
        [expr {[ring_x $name right] + $well}] [expr {[ring_y $name top] + $well}]
}
rect nwell [expr {[ring_x ts0 left] - $well}] [expr {[ring_y ts0 bottom] - $well}] \
    [expr {[ring_x ts0 right] + $well}] [expr {[ring_y mip2 top] + $well}]
rect nwell [expr {[ring_x ds left] - $well}] [expr {[ring_y ds bottom] - $well}] \
    [expr {[ring_x ds right] + $well}] [expr {[ring_y dsw top] + $well}]
rect nwell [expr {[ring_x cm1 left] - $well}] [expr {[ring_y cm1 bottom] - $well}] \
    [expr {[ring_x cm1 right] + $well}] [expr {[ring_y cm2 top] + $well}]

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

# VLSF FILTER: XRVF from VLSO to the two halves' gates
bus cvn [range 0 $cv_nf] bottom
gate cvn 0 [expr {$cv_nf - 1}] top
set y_cvp [bus cvp [range 0 $cv_nf] top]
gate cvp 0 [expr {$cv_nf - 1}] bottom
set x_cvv [column cvn 0]
wire m2 0.4 $x_cvv [expr {[get cvn y] + [bus_dy $cv_w bottom]}] $x_cvv 0.4
up li $x_cvv [ring_y cvn bottom] m2
tie_vdd [column cvp 0] $y_cvp
set x_vlsf [expr {[ring_x cvn right] - 1.0}]
col $x_vlsf [list m2 [pad_y rvf top] m1 [gate_y cvn top] m1 [gate_y cvp bottom]] [expr {$height - 0.35}]
up m1 [unit rvf 0] [pad_y rvf top] m2
wire m2 0.4 $x_vlsf [pad_y rvf top] [unit rvf 0] [pad_y rvf top]
set x_vlso [unit rvf 0]
col $x_vlso [list m1 [pad_y rvf bottom]] 0.35
up li [get rvf x] [ring_y rvf bottom] m2
wire m2 0.4 [get rvf x] [ring_y rvf bottom] [get rvf x] 0.4

# INPUT FILTERS AND THE MILLER ZERO: RIA1 from TOUT to RIA2 at GA, RIB1 from RT to RIB2 at GB,
# RZA from VO to RZB at VOZ; each pair joined at the bottom, its ends on the top pads
dummy rr 0
dummy rr 7
series rr 2 1
series rr 3 4
series rr 5 6
wire li 0.3 [get mir x] [ring_y mir top] [get mir x] [ring_y rr bottom]
set y_rrt [pad_y rr top]
foreach k {1 2 3 4 5} { up m1 [unit rr $k] $y_rrt }
up m1 [unit rr 6] $y_rrt m2

# INPUT PAIR: XMBA..F (GA) on fingers 1-3 and 6-8, XMAA/XMAB (GB) on 4 and 5 between them,
# a dummy finger each end; DB on the drain columns of B, VO on the middle one, PS between
set nf_pair [expr {$pair_nf + 2}]
set y_ps [bus pair {2 4 6 8} bottom]
set y_db [bus pair {0 1 3 7 9 10} top]
set y_vo [get pair y]
bus_at pair 5 $y_vo
gate pair 1 3 top
gate pair 6 8 top
gate pair 4 5 bottom
foreach i [list 0 [expr {$nf_pair - 1}]] {
    set x [finger pair $i]
    wire m1 0.23 $x [gate_y pair bottom] $x [ring_y pair bottom]
    m1_to_li $x [ring_y pair bottom]
}
set x_ga [unit rr 1]
set x_gb [unit rr 4]
set x_vo [unit rr 5]
set x_db [unit rr 6]
foreach i {2 7} { up m1 [finger pair $i] [gate_y pair top] m2 }
wire m2 0.4 $x_ga [gate_y pair top] [finger pair 7] [gate_y pair top]
col $x_ga [list m1 $y_rrt m2 [gate_y pair top]]
col $x_gb [list m1 $y_rrt m1 [gate_y pair bottom]]
set x_tout [unit rr 2]
set x_rt [unit rr 3]
spine $x_tout $y_rrt [expr {$height - 0.35}]
spine $x_rt $y_rrt [expr {$height - 0.35}]

# FIRST-STAGE MIRROR: XMDB (diode) and XMOB share NS; XMXB copies it to XB; XMNS opens NS
set y_ns [bus mir 1 bottom]
bus mxb 0 bottom
bus mns 1 bottom
wire m2 0.4 [column mns 1] $y_ns [column mxb 0] $y_ns
side_tie mns 0 left
set y_mvo [expr {[get mir y] + 1.7}]
bus_at mir 2 $y_mvo
wire m2 0.4 [column mir 2] $y_mvo $x_vo $y_mvo
gate mir 0 1 top $x_db
gate mir 0 1 top [column mir 0]
gate mxb 0 0 top $x_db
gate mxb 0 0 bottom
gate mir 0 1 bottom
rect m1 [expr {[column mir 0] - 0.115}] [expr {[get mir y] + $mir_w / 2.0 - 0.05}] \
    [expr {[column mir 0] + 0.115}] [gate_y mir top]
col $x_db [list m1 [gate_y mir top] m2 $y_db]
set y_xb [bus mxb 1 top]

# VO: the mirror, RZA, the pair's middle column, XMCLO and XMS2's gate
set y_ch [expr {[ring_y mir top] + 0.4}]
wire m2 0.4 [column pair 5] $y_vo $x_vo $y_vo
col $x_vo [list m2 $y_mvo m2 $y_ch m1 $y_rrt m2 $y_vo]
set y_clo [expr {[get mclo y] + 0.01}]
bus_at mclo 0 $y_clo
side_tie mclo 1 right
gate mclo 0 0 {top bottom}
set x_s2g [expr {[ring_x ms2 left] - 0.3}]
gate ms2 0 0 bottom $x_s2g
gate ms2 0 0 top
col [column mclo 0] [list m2 $y_clo m2 $y_ch]
col $x_s2g [list m1 [gate_y ms2 bottom] m2 $y_ch]
wire m2 0.4 $x_vo $y_ch [column mclo 0] $y_ch

# VOZ: RZB to the Miller capacitor's gates
set x_voz [expr {[ring_x cm1 left] - 0.5}]
gate cm1 0 [expr {$cm_nf - 1}] top $x_voz
gate cm2 0 [expr {$cm_nf - 1}] bottom $x_voz
wire m2 0.4 [unit rr 6] $y_rrt $x_voz $y_rrt
col $x_voz [list m1 [gate_y cm1 top] m1 [gate_y cm2 bottom] m2 $y_rrt]

# VDC: the Miller capacitor (every column and its well), XMS2, XML2, XMCLD, the light source's
# gates and the pin: the capacitor's buses, one spine at its right edge, one m2 line under the
# slow tail's links to the light source
set y_vdc [bus cm1 [range 0 $cm_nf] top]
set y_vdc2 [bus cm2 [range 0 $cm_nf] bottom]
set x_vdc [ring_x cm1 right]
set y_s2d [bus ms2 0 top]
set y_s2s [bus ms2 1 bottom]
col [column ms2 0] [list m2 $y_s2d m2 $y_vdc]
set y_vdl [expr {[ring_y ts0 bottom] + 0.1}]       ;# under the tail's links, over to the light source
wire m2 0.4 [column ms2 0] $y_vdc $x_vdc $y_vdc
wire m2 0.4 $x_vdc $y_vdl [expr {[ring_x ds left] - 0.3}] $y_vdl
wire m2 0.4 [column cm2 $cm_nf] $y_vdc2 $x_vdc $y_vdc2
up li [ring_x cm1 right] $y_vdc m2
up li [ring_x cm2 right] $y_vdc2 m2
set y_l2d [bus ml2 1 top]
set y_cldd [expr {[get mcld y] + 0.01}]
bus_at mcld 0 $y_cldd
side_tie mcld 1 right
wire m2 0.4 [column ml2 1] $y_l2d [column mcld 0] $y_l2d
col $x_vdc [list m2 $y_vdl m2 $y_vdc m2 $y_vdc2 m2 $y_l2d] [expr {$height - 0.35}]

# SLOW TAIL: XMTS6 (the bottom finger) from VDD up to XMTS1 (the top one) at PS, each
# finger's free column linked to the next one's in m2; the gates joined in m1 on the left
set x_pbs [expr {[ring_x ts0 left] + 0.15}]
for {set i 0} {$i < $ts_n} {incr i} {
    set y [expr {[get ts$i y] + 0.01}]
    gate ts$i 0 0 top $x_pbs
    if {$i == 0} {
        side_tie ts0 1 right
        bus_at ts0 0 $y
    } else {
        bus_at ts$i 0 $y
        bus_at ts$i 1 $y
    }
    if {$i > 0} {
        set j [expr {($i + 1) % 2}]
        set yl [expr {[get ts[expr {$i - 1}] y] + 0.01}]
        wire m2 0.4 [column ts$i $j] $yl [column ts$i $j] $y
    }
}

# PS: the pair's sources, XMTFA's drain and the slow tail's end, on one m2 line over the capacitor
set y_psl [expr {[ring_y mtfa bottom] + 1.6}]
set x_ps [column pair 8]
set y_tfap [bus mtfa 0 bottom]
col $x_ps [list m2 $y_psl m2 $y_ps]
col [column mtfa 0] [list m2 $y_psl m2 $y_tfap]
set y_ts5 [expr {[get ts5 y] + 0.01}]
col [column ts5 1] [list m2 $y_ts5 m2 $y_psl]
wire m2 0.4 $x_ps $y_psl [column ts5 1] $y_psl

# FAST TAIL: TF on XMTFA's source, XMRB's source and XMSWF's drain, and XMTFC to VSS;
# PF on the three gates, XMPFD's drain and XMPFN's
set y_tf [expr {[get mtfa y] + [bus_dy $tf_w top]}]
bus_at mtfa 1 $y_tf
bus_at mrb 1 $y_tf
bus_at mswf 0 $y_tf
wire m2 0.4 [column mtfa 1] $y_tf [column mswf 0] $y_tf
set y_tfc [expr {[get mtfc y] + 0.01}]
bus_at mtfc 0 $y_tfc
side_tie mtfc 1 right
col [column mtfc 0] [list m2 $y_tfc m2 $y_tf]
gate mtfa 0 0 bottom [finger mpfd 0]
gate mtfa 0 0 top
gate mpfd 0 0 top
rect m1 [expr {[column mpfd 0] - 0.115}] [gate_y mpfd bottom] [expr {[column mpfd 0] + 0.115}] \
    [expr {[get mpfd y] - $tf_w / 2.0 + 0.05}]
side_tie mpfd 1 right
side_tie mswf 1 right
set x_pfr [expr {[ring_x mrb left] + 0.15}]
gate mrb 0 0 bottom $x_pfr
gate mrb 0 0 top
col $x_pfr [list m1 [gate_y mtfa bottom] m1 [gate_y mrb bottom]]
set y_pfn [bus mpfn 0 top]
side_tie mpfn 1 right
col [column mpfn 0] [list m2 $y_pfn m1 [gate_y mtfa bottom]]

# XB: XMXB, XMRB and XMCLX to XMIP1's and XMIN1's gates
set x_xb [expr {[ring_x mpfn right] + 0.7}]
wire m2 0.4 [column mxb 1] $y_xb $x_xb $y_xb
set y_xbp [expr {[get mclx y] + 0.01}]
bus_at mclx 0 $y_xbp
side_tie mclx 1 right
bus_at mrb 0 $y_xbp
wire m2 0.4 [column mrb 0] $y_xbp $x_xb $y_xbp
set y_xbi [gate_y mip1 bottom]
set x_ipl [expr {[ring_x mip1 left] - 0.3}]
gate mip1 0 0 bottom $x_ipl
gate mip1 0 0 top
up m1 $x_ipl $y_xbi m2
set x_inxb [expr {([ring_x mbon right] + [ring_x min left]) / 2.0}]
gate min 0 0 bottom $x_inxb
wire m2 0.4 $x_xb $y_xbi $x_inxb $y_xbi
col $x_xb [list m2 $y_xb m2 $y_xbi m2 $y_xbp]
col $x_inxb [list m2 $y_xbi m1 [gate_y min bottom]]

# THE LATCH
# VSS through the rings, joined in li along the row and taken down to the rail right of the tail
foreach {a b} {mbon min min mfn mfn mgn mgn mgn3} {
    wire li 0.3 [ring_x $a right] [get min y] [ring_x $b left] [get min y]
}
side_tie mbon 0 left
foreach name {min mfn mgn} {
    side_tie $name 0 left
    side_tie $name 2 right
}
side_tie mgn3 1 right
set x_cin [expr {[ring_x ts0 right] + 0.665}]     ;# INS down to XCINS
set x_vsl [expr {$x_cin + 0.7}]                   ;# the latch's VSS
set y_vsl [expr {[ring_y mgn3 bottom] + 0.4}]
up li [ring_x mgn3 right] $y_vsl m2
wire m2 0.4 [ring_x mgn3 right] $y_vsl $x_vsl $y_vsl
col $x_vsl [list m2 $y_vsl m2 0.4]
set y_cns [bus cins {0 1} bottom]
wire m2 0.4 [column cins 0] $y_cns [column cins 0] 0.4
up li [column cins 0] [ring_y cins bottom] m2
# INS: XMIN's middle column, XMIP2's drain, XCINS, XMFN1 and XMFP1, on an m2 line under the row
set y_ins [expr {[ring_y min bottom] - 0.5}]
set y_inm [expr {[get min y] + 0.01}]
bus_at min 1 $y_inm
wire m2 0.4 [column min 1] $y_inm [column min 1] $y_ins
set y_ip1 [expr {[get mip1 y] + 0.01}]
set y_ip2 [expr {[get mip2 y] + 0.01}]
bus_at mip1 0 $y_ip1
bus_at mip2 0 $y_ip2
bus_at mip2 1 $y_ip2
wire m2 0.4 [column mip1 0] $y_ip1 [column mip1 0] $y_ip2
side_tie mip1 1 right
wire m2 0.4 [column mip2 1] $y_ip2 [column mip2 1] $y_ins
set x_infn [expr {([ring_x min right] + [ring_x mfn left]) / 2.0}]
gate mfn 0 0 bottom $x_infn
up m1 $x_infn [gate_y mfn bottom] m2
wire m2 0.4 $x_infn [gate_y mfn bottom] $x_infn $y_ins
gate cins 0 0 top
col $x_cin [list m1 [gate_y cins top] m2 $y_ins]
set x_infp [expr {[ring_x mbon left] + 0.8}]
wire m2 0.4 $x_infp $y_ins $x_cin $y_ins
gate mfp 0 0 bottom $x_infp
col $x_infp [list m2 $y_ins m1 [gate_y mfp bottom]]
# BOFF: XMBON and XMBOP to XMIP2, XMIN2, XMGP2 and XMGN2, on an m2 line over the row
set y_boff [bus mbon 1 top]
set x_mgnl [expr {([ring_x mfn right] + [ring_x mgn left]) / 2.0}]
set x_mgnr [expr {([ring_x mgn right] + [ring_x mgn3 left]) / 2.0}]
set x_bip [expr {[ring_x mip2 right] + 0.35}]
gate min 1 1 top $x_inxb
gate mgn 1 1 top $x_mgnl
gate mip2 0 0 top $x_bip
gate mip2 0 0 bottom
foreach x [list $x_inxb $x_mgnl] {
    up m1 $x [gate_y min top] m2
    wire m2 0.4 $x [gate_y min top] $x $y_boff
}
col $x_bip [list m1 [gate_y mip2 top] m2 $y_boff]
wire m2 0.4 [column mbon 1] $y_boff $x_bip $y_boff
gate mgp 1 1 top
col [finger mgp 1] [list m1 [gate_y mgp top] m2 $y_boff]
set y_bop [expr {[get mbop y] + 0.01}]
bus_at mbop 0 $y_bop
side_tie mbop 1 right
set x_bop [expr {[column mbop 0] + 0.85}]
wire m2 0.4 [column mbop 0] $y_bop $x_bop $y_bop
col $x_bop [list m2 $y_bop m2 $y_boff]
# F: XMFN's middle column, XMFP's output, XMGP3 (XMGP's finger 0) and XMGN3
set y_f [expr {$y_boff + 0.8}]
set y_fnm [expr {[get mfn y] + 0.01}]
bus_at mfn 1 $y_fnm
col [column mfn 1] [list m2 $y_fnm m2 $y_f]
set x_mfpg [expr {([ring_x mfp right] + [ring_x mgp left]) / 2.0}]
set y_fpo [expr {[get mfp y] + [bus_dy $lg_w bottom]}]
bus mfp 2 bottom
wire m2 0.4 [column mfp 2] $y_fpo $x_mfpg $y_fpo
gate mgp 0 0 bottom $x_mfpg
col $x_mfpg [list m2 $y_fpo m1 [gate_y mgp bottom] m2 $y_f]
wire m2 0.4 $x_mfpg [gate_y mgp bottom] $x_mfpg $y_fpo
set x_g3 [expr {[ring_x mgn3 right] + 0.1}]
gate mgn3 0 0 top $x_g3
gate mgn3 0 0 bottom
col $x_g3 [list m1 [gate_y mgn3 top] m2 $y_f]
wire m2 0.4 $x_mfpg $y_f $x_g3 $y_f
# FB: XMGP's output (column 0), XMGN's middle column and XMGN3's drain, to XMFP2, XMFN2,
# XMSWF and XMTFC
set y_fb [expr {$y_psl + 0.8}]
set y_gnm [expr {[get mgn y] + 0.01}]
set y_gnl [expr {[ring_y mgn top] + 0.6}]
bus_at mgn 1 $y_gnm
bus_at mgn3 0 $y_gnm
wire m2 0.4 [column mgn3 0] $y_gnm [column mgn3 0] $y_gnl
wire m2 0.4 [column mgn 1] $y_gnl [column mgn3 0] $y_gnl
col [column mgn 1] [list m2 $y_gnm m2 $y_gnl m2 $y_fb]
gate mfn 1 1 top $x_infn
up m1 $x_infn [gate_y mfn top] m2
col $x_infn [list m2 [gate_y mfn top] m2 $y_fb]
set y_gpo [expr {[get mgp y] + [bus_dy $lg_w bottom]}]
bus mgp 0 bottom
col [column mgp 0] [list m2 $y_gpo m2 $y_fb]
side_tie mgp 3 right
side_tie mfp 0 left
gate mfp 1 1 top
col [finger mfp 1] [list m1 [gate_y mfp top] m2 $y_fb]
gate mswf 0 0 bottom
gate mswf 0 0 top
up m1 [get mswf x] [gate_y mswf bottom] m2
set x_tfcg [expr {([ring_x mtfc right] + [ring_x mpfn left]) / 2.0}]
gate mtfc 0 0 top $x_tfcg
gate mtfc 0 0 bottom
col $x_tfcg [list m1 [gate_y mtfc top] m2 $y_fb]
wire m2 0.4 $x_tfcg $y_fb [column mgn 1] $y_fb

# PD: the pin under XMCLO; an m2 line over the n row to XMGN1, XMGP1 (XMGP's finger 2) and XMDSW
set y_pdl [expr {[ring_y mir top] + 0.4}]
set x_pd [expr {([ring_x mclo right] + [ring_x mtfc left]) / 2.0}]
gate mclo 0 0 bottom $x_pd
col $x_pd [list m1 [gate_y mclo bottom] m2 $y_pdl] 0.35
set x_pdr $x_mgnr
gate mgn 0 0 bottom $x_pdr
set x_mgpb [expr {([ring_x mgp right] + [ring_x mbop left]) / 2.0}]
gate mgp 2 2 bottom $x_mgpb
set y_pdt [expr {[ring_y mfp bottom] - $well - 0.45}]
up m1 $x_mgpb [gate_y mgp bottom] m2
wire m2 0.4 $x_mgpb [gate_y mgp bottom] $x_mgpb $y_pdt
wire m2 0.4 $x_mgpb $y_pdt $x_pdr $y_pdt
set x_dswg [expr {[ring_x dsw left] - 0.45}]
gate dsw 0 0 top $x_dswg
gate dsw 0 0 bottom
set y_pdd [gate_y dsw top]
up m1 $x_dswg $y_pdd m2
wire m2 0.4 $x_pdr $y_pdd $x_dswg $y_pdd
col $x_pdr [list m2 $y_pdl m2 $y_pdd m1 [gate_y mgn bottom] m2 $y_pdt]
wire m2 0.4 $x_pd $y_pdl $x_pdr $y_pdl

# NB: XMPFN, XMBON and XMBOP, the pin over XMBOP
set y_nb [expr {$y_fb + 4.2}]
gate mpfn 0 0 top
gate mpfn 0 0 bottom
col [get mpfn x] [list m1 [gate_y mpfn top] m2 $y_nb]
set x_nbl [expr {[ring_x mbon left] - 0.3}]
gate mbon 0 0 bottom $x_nbl
gate mbon 0 0 top
col $x_nbl [list m1 [gate_y mbon bottom] m2 $y_nb]
gate mbop 0 0 {top bottom}
set x_nbp [expr {[get mbop x] + 0.8}]
col $x_nbp [list m1 [gate_y mbop top] m1 [gate_y mbop bottom] m2 $y_nb] [expr {$height - 0.35}]
wire m2 0.4 [get mpfn x] $y_nb $x_nbp $y_nb

# PDB: XMNS, XMCLX and XMCLD, the pin at the left
set y_pdb [expr {[ring_y pair bottom] - 0.6}]
set x_pdb [expr {[ring_x mns left] - 0.35}]
gate mns 0 0 top $x_pdb
gate mns 0 0 bottom
col $x_pdb [list m1 [gate_y mns top] m2 $y_pdb] [expr {$height - 0.35}]
foreach name {mclx mcld} {
    gate $name 0 0 {top bottom}
    col [get $name x] [list m1 [gate_y $name bottom] m2 $y_pdb]
}
wire m2 0.4 $x_pdb $y_pdb [get mcld x] $y_pdb

# PB: XML2 and the slow tail's gates, the pin over XML2
set y_mcld [expr {[get mcld y] + 0.01}]
gate ml2 0 1 {top bottom}
set x_pb [expr {$x_vdc + 0.7}]
gate ml2 0 1 bottom $x_pb
wire m1 0.23 $x_pbs [gate_y ts0 top] $x_pbs [gate_y ts[expr {$ts_n - 1}] top]
gate ts[expr {$ts_n - 1}] 0 0 top $x_pb
col $x_pb [list m1 [gate_y ts[expr {$ts_n - 1}] top] m1 [gate_y ml2 bottom]] [expr {$height - 0.35}]

# LIGHT SOURCE: DS from the switch to the four sources, IIN on the drains, VDC on the gates
set y_dss [bus ds {0 2 4} bottom]
set y_iin [bus ds {1 3} top]
gate ds 0 [expr {$ds_nf - 1}] {top bottom}
set x_dsg [expr {[ring_x ds left] - 0.3}]
gate ds 0 [expr {$ds_nf - 1}] bottom $x_dsg
up m1 $x_dsg [gate_y ds bottom] m2
wire m2 0.4 $x_dsg [gate_y ds bottom] $x_dsg $y_vdl
set y_dswd [expr {[ring_y dsw bottom] + 1.4}]     ;# under the tail's VDD tie
bus_at dsw 0 $y_dswd
set y_dswv [bus dsw 1 top]
col [column ds 0] [list m2 $y_dss m2 $y_dswd]
wire m2 0.4 [column ds 0] $y_dswd [column dsw 0] $y_dswd
set x_iin [get ds x]
col $x_iin [list m2 $y_iin] 0.35

# VDD: the p row's rings joined along their top; the tail's well and the light source's to the rail
set names {cvp pair mtfa mrb mclx mpfd mswf mcld ml2 mfp mgp mbop}
foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
    wire li 0.17 [ring_x $a right] $y_top [ring_x $b left] $y_top
}
foreach x [list [expr {[ring_x mtfa left] + 0.3}] [expr {[ring_x mswf right] + 0.2}] [expr {[ring_x mbop right] - 0.5}]] {
    tie_vdd $x
}
side_tie ml2 0 left
side_tie ml2 2 right
for {set i 1} {$i < $ts_n} {incr i} {
    wire li 0.3 [get ts0 x] [ring_y ts[expr {$i - 1}] top] [get ts0 x] [ring_y ts$i bottom]
}
wire li 0.3 [get ts0 x] [ring_y ts[expr {$ts_n - 1}] top] [get ts0 x] [ring_y mip1 bottom]
wire li 0.3 [get ts0 x] [ring_y mip1 top] [get ts0 x] [ring_y mip2 bottom]
wire li 0.3 [get ds x] [ring_y ds top] [get ds x] [ring_y dsw bottom]
set x_vddr [expr {[ring_x ds right] - 0.2}]
set y_tsv [expr {[ring_y ts5 bottom] + 0.33}]     ;# between the links of the tail's right column
up li [ring_x ts0 right] $y_tsv m2
wire m2 0.4 [ring_x ts0 right] $y_tsv $x_vddr $y_tsv
wire m2 0.4 [column dsw 1] $y_dswv $x_vddr $y_dswv
up li [ring_x dsw right] $y_dswv m2
col $x_vddr [list m2 $y_tsv m2 $y_dswv m2 $y_vdd]

# VSS: the n row's rings and sources to the rail
foreach name {mns mir mxb ms2 mclo mtfc mpfn} {
    up li [get $name x] [ring_y $name bottom] m2
    wire m2 0.4 [get $name x] [ring_y $name bottom] [get $name x] 0.4
}
wire m2 0.4 [column ms2 1] $y_s2s [column ms2 1] [ring_y ms2 bottom]

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin PD 3 m3 $x_pd 0.35
pin PDB 4 m3 $x_pdb [expr {$height - 0.35}]
pin NB 5 m3 $x_nbp [expr {$height - 0.35}]
pin PB 6 m3 $x_pb [expr {$height - 0.35}]
pin TOUT 7 m3 $x_tout [expr {$height - 0.35}]
pin RT 8 m3 $x_rt [expr {$height - 0.35}]
pin VLSO 9 m3 $x_vlso 0.35
pin VLSF 10 m3 $x_vlsf [expr {$height - 0.35}]
pin IIN 11 m3 $x_iin 0.35
pin VDC 12 m3 $x_vdc [expr {$height - 0.35}]

write_block gl_dcr
quit -noprompt
