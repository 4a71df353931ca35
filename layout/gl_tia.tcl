# gl_tia drawn from the kit's device generators: Rf as a unit array, the input device flanked
# by dummies. make draw runs it and writes build/layout/gl_tia.gds.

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
set msk_w 6                  ;# sink XMSKA..XMSKD, lvt
set msk_l 0.5
set msk_nf 4
set mpd_w 1                  ;# XMPD
set mpd_l 0.15

source [file join [file dirname [info script]] lib.tcl]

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
mos msk nfet_01v8_lvt $x_ls $y_k $msk_w $msk_l $msk_nf {viasrc -40}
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

write_block gl_tia
quit -noprompt
