# gl_postamp drawn from the kit's device generators: the divider and R_Y as unit resistors,
# M1 and M2 compact around Y. make draw runs it and writes build/layout/gl_postamp.gds.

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
set msink_w 1                ;# XMSINKA-D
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

source [file join [file dirname [info script]] lib.tcl]

# GL_POSTAMP
# The p devices hang in one row under VDD (M2 in its own well on VPOST). Below: the sink under
# the switch, the degeneration, M1 and the pull-downs under C_Y and M2, the diodes and the reference on
# the right, the divider and R_Y array along VSS. m2 runs across, m3 up and down.
load gl_postamp -force
box values 0 0 0 0
ring_spacings

# ROWS
set y_rd [on_grid [expr {1.3 + [r_ring $rd_l]}]]
set y_rd_top [expr {$y_rd + [r_ring $rd_l]}]
set y_sink [on_grid [expr {$y_rd_top + $apart + [n_ring $msink_w]}]]
set y_rs [expr {$y_sink + [bus_dy $msink_w top] + 0.7 + ($rs_l - 0.16) / 2.0 + 1.08}]   ;# S pad over the sink's drain bus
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
gate msink 0 [expr {$msink_nf - 1}] bottom [expr {[column msink $msink_nf] + 0.65}]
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
set x_nb [expr {[column msink $msink_nf] + 0.65}]   ;# past the source bus, which the narrow sink brings near its gates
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

write_block gl_postamp
quit -noprompt
