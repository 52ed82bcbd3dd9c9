# ============================================================================
# core.tcl  as_core layout, drawn by Magic in batch
# ============================================================================
# Each device cell is placed by the lower-left corner of its FIXED_BBOX, so the
# devices of a row abut and share their guard rings.

drc off
load as_core
snap internal

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# ---- vias ------------------------------------------------------------------
proc via1 {x y} {
    square metal1 $x $y 0.19
    square metal2 $x $y 0.19
    square m2contact $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.22
    square m3contact $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.22
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# ---- channel tracks, metal3 -------------------------------------------------
array set track {
    0,VSS 13.0  0,HOLD_S 14.0  0,HOLD_I 15.0  0,VDDA 16.0
    0,INSP 17.0  0,INIP 18.0  0,ININ 19.0  0,INSN 20.0
    1,VSS 37.5  1,VDDA 38.5  1,VBN_SW 39.5  1,CM_GATE 40.5  1,OUTP 41.5
    1,OUTN 42.5  1,REPLICA 43.5  1,NLOW 44.5  1,CMP 45.5  1,PHIGH 46.5
    1,HOLD_S 47.5  1,HOLD_I 48.5
    2,VDDA 74.5  2,VBP_SW 75.5  2,TAIL1 76.5  2,TAILM 77.5  2,TAIL2 78.5
    2,TAILC 79.5  2,MID_N 80.5  2,MID_P 81.5  2,MID2_P 82.5  2,MID2_N 83.5
    2,OUTP 84.5  2,OUTN 85.5  2,CM_SENSE 86.5  2,VSS 87.5
}
array set reach {}
set stubs {}
set drops {}

proc reach {ch net x} {
    global reach
    lappend reach($ch,$net) $x
}

# a metal2 stub from a via1 at (x, y) to the net's track in channel ch
proc stub {ch net x y} {
    global stubs track
    via1 $x $y
    lappend stubs [list $x $y $track($ch,$net) $net]
    reach $ch $net $x
}

# a metal4 drop from (x, y) to the net's track, w wide
proc drop {ch net x y w} {
    global drops track
    lappend drops [list $x $y $track($ch,$net) $net $w]
    reach $ch $net $x
}

# ---- devices ------------------------------------------------------------------
array set dev {}

proc mos {name type w l x y} {
    global dev
    set fy [expr {[string match nfet* $type] ? $w/2.0+0.785 : $w/2.0+0.83}]
    set fx [expr {$l/2.0+0.715}]
    box values [um [expr {$x-$fx}]] [um [expr {$y-$fy}]] [um [expr {$x-$fx}]] [um [expr {$y-$fy}]]
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    set dev($name) [list $type $w $l $x $y]
}

# a row of abutted devices of one size
proc row {type w l x0 y names} {
    set pitch [expr {$l+1.43}]
    set i 0
    foreach n $names {
        mos $n $type $w $l [expr {$x0 + $pitch/2.0 + $i*$pitch}] $y
        incr i
    }
}

proc gate_offset {type} { expr {[string match nfet* $type] ? 0.275 : 0.32} }

# terminal L (left diffusion), R (right diffusion) or G (gate), up or down
proc pin {name which dir ch net} {
    global dev
    lassign $dev($name) type w l x y
    set sign [expr {$dir eq "u" ? 1 : -1}]
    switch $which {
        L { set px [expr {$x - $l/2.0 - 0.145}]; set py [expr {$y + $sign*($w/2.0 - 0.19)}] }
        R { set px [expr {$x + $l/2.0 + 0.145}]; set py [expr {$y + $sign*($w/2.0 - 0.19)}] }
        G { set px $x; set py [expr {$y + $sign*($w/2.0 + [gate_offset $type])}] }
    }
    stub $ch $net $px $py
}

# a dummy: both diffusions and the top gate contact shorted on metal1
proc dummy {name dir ch net} {
    global dev
    lassign $dev($name) type w l x y
    set top [expr {$y + $w/2.0 + [gate_offset $type] + 0.115}]
    rect metal1 [expr {$x-$l/2.0-0.26}] [expr {$y-$w/2.0}] [expr {$x+$l/2.0+0.26}] $top
    set sign [expr {$dir eq "u" ? 1 : -1}]
    stub $ch $net $x [expr {$y + $sign*($w/2.0 - 0.19)}]
}

# right diffusion of one device to the left diffusion of the next
proc jump {a b} {
    global dev
    lassign $dev($a) ta wa la xa ya
    lassign $dev($b) tb wb lb xb yb
    rect metal1 [expr {$xa+$la/2.0+0.03}] [expr {$ya-0.15}] [expr {$xb-$lb/2.0-0.03}] [expr {$ya+0.15}]
}

# top gate contacts of a run of equal devices joined on metal1
proc gate_line {names} {
    global dev
    lassign $dev([lindex $names 0]) type w l x0 y
    lassign $dev([lindex $names end]) type w l x1 y
    set yc [expr {$y + $w/2.0 + [gate_offset $type]}]
    rect metal1 [expr {$x0-$l/2.0+0.02}] [expr {$yc-0.115}] [expr {$x1+$l/2.0-0.02}] [expr {$yc+0.115}]
}

# guard ring contact on the shared left ring of a group
proc ring_tap {x y dir ch net} {
    rect locali [expr {$x-0.085}] [expr {$y-0.3}] [expr {$x+0.085}] [expr {$y+0.3}]
    square metal1 $x $y 0.19
    square mcon $x $y 0.085
    stub $ch $net $x $y
}

proc resistor {name type l x ybot} {
    global dev
    set w [expr {$type eq "res_high_po_0p35" ? 0.35 : 0.69}]
    set y [expr {$ybot + $l/2.0 + 2.645}]
    set fx [expr {$w/2.0+0.565}]
    box values [um [expr {$x-$fx}]] [um $ybot] [um [expr {$x-$fx}]] [um $ybot]
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    set dev($name) [list $type $w $l $x $y]
}

proc res_pad {name end} {
    global dev
    lassign $dev($name) type w l x y
    set sign [expr {$end eq "top" ? 1 : -1}]
    return [list $x [expr {$y + $sign*($l/2.0 + 1.0)}]]
}

# series segments, joined alternately at the top and the bottom, both ends at the bottom
proc chain {names ch net_a net_b} {
    set n [llength $names]
    for {set i 0} {$i < $n-1} {incr i} {
        set end [expr {$i % 2 == 0 ? "top" : "bottom"}]
        lassign [res_pad [lindex $names $i] $end] xa ya
        lassign [res_pad [lindex $names [expr {$i+1}]] $end] xb yb
        rect metal1 [expr {$xa-0.1}] [expr {$ya-0.2}] [expr {$xb+0.1}] [expr {$ya+0.2}]
    }
    lassign [res_pad [lindex $names 0] bottom] x y
    stub $ch $net_a $x $y
    lassign [res_pad [lindex $names end] bottom] x y
    stub $ch $net_b $x $y
}

proc mim {name s x y} {
    global dev
    box values [um [expr {$x-$s/2.0-0.93}]] [um [expr {$y-$s/2.0-0.2}]] [um [expr {$x-$s/2.0-0.93}]] [um [expr {$y-$s/2.0-0.2}]]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $s
    dict set p l $s
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set dev($name) [list mim $s $s $x $y]
}

# top plate (metal4 over the capacitor) or bottom plate (metal4 strip at its right)
proc plate {name which dir ch net} {
    global dev
    lassign $dev($name) type s l x y
    set sign [expr {$dir eq "u" ? 1 : -1}]
    if {$which eq "top"} {
        drop $ch $net [expr {$x-0.73}] [expr {$y + $sign*($s/2.0-0.5)}] 1.0
    } else {
        drop $ch $net [expr {$x+$s/2.0+0.67}] [expr {$y + $sign*($s/2.0)}] 0.48
    }
}

# ============================================================================
# Hold capacitors, a common-centroid array of two rows
# ============================================================================
# Units of the lower row reach the tracks through the gaps of the upper row:
# up into the gap between the rows, right, then up beside the upper unit.
set hold_s 22.35
set hold_lower -25.5
set lower {D S I I S D}
set upper {D I S S I D}
array set hold_net {D VSS S HOLD_S I HOLD_I}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {12.105 + 27.0*$k}]
    mim CHU$k $hold_s $x 0
    plate CHU$k top u 0 $hold_net([lindex $upper $k])

    mim CHL$k $hold_s $x $hold_lower
    set xt [expr {$x - 0.73}]
    set xg [expr {$x + 13.7}]
    set yg [expr {$hold_lower + 12.75}]
    rect metal4 [expr {$xt-0.5}] [expr {$hold_lower + $hold_s/2.0 - 0.5}] [expr {$xt+0.5}] [expr {$yg+0.4}]
    rect metal4 [expr {$xt-0.5}] [expr {$yg-0.4}] [expr {$xg+0.4}] [expr {$yg+0.4}]
    drop 0 $hold_net([lindex $lower $k]) $xg [expr {$yg-0.4}] 0.8
}

# bottom plates, one metal3 plane on VSS
rect metal3 0 [expr {$hold_lower - $hold_s/2.0 - 0.2}] [expr {12.105*2 + 27.0*5}] [expr {$hold_s/2.0 + 0.2}]
plate CHU0 bottom u 0 VSS
plate CHU5 bottom u 0 VSS

# ============================================================================
# Row N, NMOS
# ============================================================================
set yn 29.0

# followers, ABBA between dummies
row nfet_01v8 12 2 2.0 $yn {FD0 XPDS_XMFP XPDI_XMFP XPDI_XMFN XPDS_XMFN FD1}
ring_tap 2.0 $yn d 0 VSS
foreach d {FD0 FD1} { dummy $d d 0 VSS }
foreach {name s in} {XPDS_XMFP S INSP XPDI_XMFP I INIP XPDI_XMFN I ININ XPDS_XMFN S INSN} {
    pin $name L d 0 VDDA
    pin $name G d 0 $in
    pin $name R d 0 HOLD_$s
}

# bleed stacks side by side, drawn alike
set bleeds {BD0}
foreach s {S I} { for {set i 1} {$i <= 8} {incr i} { lappend bleeds XPD${s}_XMB$i } }
lappend bleeds BD1
row nfet_01v8 2 1 25.58 $yn $bleeds
ring_tap 25.58 $yn d 0 VSS
foreach d {BD0 BD1} { dummy $d d 0 VSS }
foreach s {S I} {
    for {set i 1} {$i < 8} {incr i} { jump XPD${s}_XMB$i XPD${s}_XMB[expr {$i+1}] }
    pin XPD${s}_XMB1 L d 0 HOLD_$s
    pin XPD${s}_XMB8 R d 0 VSS
    pin XPD${s}_XMB1 G u 1 VBN_SW
}
gate_line [lrange $bleeds 1 16]

# common-mode sinks
row nfet_01v8 2 4 72.32 $yn {XMS2P XMS2N}
ring_tap 72.32 $yn d 0 VSS
foreach {name out} {XMS2P OUTP XMS2N OUTN} {
    pin $name L d 0 VSS
    pin $name G u 1 CM_GATE
    pin $name R u 1 $out
}

# diode, replica and Schmitt NMOS
mos XMCD nfet_01v8 1 4 88.895 $yn
row nfet_01v8 1 1 91.61 $yn {XMRN1 XMRN2 XMN1 XMN2}
ring_tap 86.18 $yn d 0 VSS
rect metal1 [expr {88.895+1.5}] [expr {$yn+0.3}] [expr {88.895+2.26}] [expr {$yn+0.89}]
pin XMCD L d 0 VSS
pin XMCD R u 1 CM_GATE
jump XMRN1 XMRN2
pin XMRN1 L d 0 VSS
pin XMRN1 G u 1 REPLICA
pin XMRN2 G u 1 REPLICA
pin XMRN2 R u 1 REPLICA
jump XMN1 XMN2
pin XMN1 L d 0 VSS
pin XMN1 G u 1 OUTN
pin XMN1 R u 1 NLOW
pin XMN2 G u 1 OUTN
pin XMN2 R u 1 CMP

mos XMNF nfet_01v8 0.42 8 110.26 $yn
ring_tap 105.545 $yn d 0 VSS
pin XMNF L u 1 NLOW
pin XMNF G u 1 CMP
pin XMNF R u 1 VDDA

# ============================================================================
# Row P, PMOS in one n-well
# ============================================================================
set yp 61.5

# input pairs of the three stages, ABBA between dummies
set pairs {PD0 XP1P_1 XP1N_1 XP1N_2 XP1P_2 XP1P_3 XP1N_3 XP1N_4 XP1P_4 PD1
           XPMP_1 XPMN_1 XPMN_2 XPMP_2 PD2 XP2P_1 XP2N_1 XP2N_2 XP2P_2 PD3}
row pfet_01v8_lvt 20 2 2.0 $yp $pairs
ring_tap 2.0 $yp u 2 VDDA
foreach d {PD0 PD1 PD2 PD3} { dummy $d u 2 VDDA }
foreach name $pairs {
    switch -glob $name {
        XP1P_* { pin $name L u 2 TAIL1; pin $name G d 1 HOLD_I; pin $name R u 2 MID_N }
        XP1N_* { pin $name L u 2 TAIL1; pin $name G d 1 HOLD_S; pin $name R u 2 MID_P }
        XPMP_* { pin $name L u 2 TAILM; pin $name G u 2 MID_N;  pin $name R u 2 MID2_P }
        XPMN_* { pin $name L u 2 TAILM; pin $name G u 2 MID_P;  pin $name R u 2 MID2_N }
        XP2P_* { pin $name L u 2 TAIL2; pin $name G u 2 MID2_N; pin $name R u 2 OUTP }
        XP2N_* { pin $name L u 2 TAIL2; pin $name G u 2 MID2_P; pin $name R u 2 OUTN }
    }
}

# tail sources
set tails {XPT1A XPT1B XPTMA XPTMB XPT2A XPT2B XPTC}
row pfet_01v8 4 1 73.6 $yp $tails
ring_tap 73.6 $yp u 2 VDDA
gate_line $tails
pin XPT1A G u 2 VBP_SW
foreach {name tail} {XPT1A TAIL1 XPT1B TAIL1 XPTMA TAILM XPTMB TAILM XPT2A TAIL2 XPT2B TAIL2 XPTC TAILC} {
    pin $name L u 2 VDDA
    pin $name R u 2 $tail
}

# common-mode pair
row pfet_01v8_lvt 10 2 93.61 $yp {XPCR XPCS}
ring_tap 93.61 $yp u 2 VDDA
pin XPCR L u 2 TAILC
pin XPCR G d 1 REPLICA
pin XPCR R d 1 CM_GATE
pin XPCS L u 2 TAILC
pin XPCS G u 2 CM_SENSE
pin XPCS R u 2 VSS

# replica and Schmitt PMOS
row pfet_01v8_lvt 0.5 2 103.47 $yp {XMRP2 XMRP1 XMP2 XMP1}
ring_tap 103.47 $yp u 2 VDDA
jump XMRP2 XMRP1
pin XMRP2 L d 1 REPLICA
pin XMRP2 G d 1 REPLICA
pin XMRP1 G d 1 REPLICA
pin XMRP1 R u 2 VDDA
jump XMP2 XMP1
pin XMP2 L d 1 CMP
pin XMP2 G d 1 OUTN
pin XMP2 R d 1 PHIGH
pin XMP1 G d 1 OUTN
pin XMP1 R u 2 VDDA

mos XMPF pfet_01v8_lvt 0.42 4 122.905 $yp
ring_tap 120.19 $yp u 2 VDDA
pin XMPF L d 1 PHIGH
pin XMPF G d 1 CMP
pin XMPF R d 1 VSS

rect nwell [expr {2.0-0.265}] [expr {$yp-11.095}] [expr {125.62+0.265}] [expr {$yp+11.095}]

# ============================================================================
# Load resistors
# ============================================================================
set rbot 89.5
set x [expr {2.0 + 0.91}]
foreach load {XR1P XR1N XRMP XRMN} {
    set segs {}
    for {set i 1} {$i <= 4} {incr i} {
        resistor $load$i res_high_po_0p69 47.25 $x $rbot
        lappend segs $load$i
        set x [expr {$x + 1.82}]
    }
    set ends($load) $segs
}
chain $ends(XR1P) 2 MID_N VSS
chain $ends(XR1N) 2 MID_P VSS
chain $ends(XRMP) 2 MID2_P VSS
chain $ends(XRMN) 2 MID2_N VSS

set x [expr {34.0 + 0.74}]
foreach load {XR2P XR2N} {
    set segs {}
    for {set i 1} {$i <= 12} {incr i} {
        resistor $load$i res_high_po_0p35 49.75 $x $rbot
        lappend segs $load$i
        set x [expr {$x + 1.48}]
    }
    set ends($load) $segs
}
chain $ends(XR2P) 2 OUTP CM_SENSE
chain $ends(XR2N) 2 OUTN CM_SENSE

# ============================================================================
# Preamplifier capacitors
# ============================================================================
set yc 157.0
set x 2.0
foreach {name s top bottom} {
    XC1   21 MID_P    MID_N
    XCM   21 MID2_P   MID2_N
    XC2P  16 OUTP     CM_SENSE
    XC2N  16 OUTN     CM_SENSE
    XCCS1 16 CM_SENSE VSS
    XCCS2 16 CM_SENSE VSS
    XCCS3 16 CM_SENSE VSS
    XCCS4 16 CM_SENSE VSS
} {
    set cx [expr {$x + $s/2.0 + 0.93}]
    mim $name $s $cx $yc
    plate $name top d 2 $top
    plate $name bottom d 2 $bottom
    set x [expr {$x + $s + 1.86 + 1.5}]
}

# ============================================================================
# Spine, metal4 between channels
# ============================================================================
set spine {VSS -1.5 VDDA -3.0 HOLD_S -4.5 HOLD_I -6.0 OUTP -7.5 OUTN -9.0}
foreach {net x} $spine {
    set ys {}
    foreach ch {0 1 2} {
        if {[info exists track($ch,$net)]} {
            reach $ch $net $x
            lappend ys $track($ch,$net)
            via3 $x $track($ch,$net)
        }
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x-0.3}] [lindex $ys 0] [expr {$x+0.3}] [lindex $ys end]
}

# ============================================================================
# Wiring
# ============================================================================
foreach s $stubs {
    lassign $s x y ty net
    rect metal2 [expr {$x-0.15}] $y [expr {$x+0.15}] $ty
    via2 $x $ty
}

foreach d $drops {
    lassign $d x y ty net w
    rect metal4 [expr {$x-$w/2.0}] $y [expr {$x+$w/2.0}] $ty
    via3 $x $ty
}

foreach key [array names reach] {
    lassign [split $key ,] ch net
    set xs [lsort -real $reach($key)]
    set ty $track($key)
    rect metal3 [expr {[lindex $xs 0]-0.3}] [expr {$ty-0.25}] [expr {[lindex $xs end]+0.3}] [expr {$ty+0.25}]
}

# stubs of different nets that would touch
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa ya ta na
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb yb tb nb
        if {$na eq $nb || abs($xa-$xb) >= 0.52} continue
        set lo [expr {max(min($ya,$ta), min($yb,$tb))}]
        set hi [expr {min(max($ya,$ta), max($yb,$tb))}]
        if {$hi > $lo - 0.6} { puts "core.tcl: stubs of $na and $nb touch near x = $xa" }
    }
}

# ============================================================================
# Ports
# ============================================================================
set index 1
foreach {net ch} {INSP 0 INSN 0 INIP 0 ININ 0 HOLD_S 0 HOLD_I 0 CMP 1 VBN_SW 1 VBP_SW 2 VDDA 0 VSS 0} {
    set xs [lsort -real $reach($ch,$net)]
    set x [lindex $xs 0]
    set ty $track($ch,$net)
    box values [um [expr {$x-0.2}]] [um [expr {$ty-0.2}]] [um [expr {$x+0.2}]] [um [expr {$ty+0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
save as_core
writeall force
quit -noprompt
