# ==================================================================================================
# gurmic_tia.tcl  TIA core drawn from the kit's device generators
# ==================================================================================================

cellname rename (UNNAMED) gurmic_tia

# ---- Device sizes (um; Magic's w is per finger) --------------------------------------------------

# feedback network, each side
set rf_w      0.5     ;# R_F segments xrf1..8, xrs0..3
set rf_l      29.88
set rs3_l     90.72
set rs2_l     45.36
set rs1_l     22.68
set rs0_l     11.34
set rp_l      30.8    ;# R_p, xrpa/xrpb
set cf_side   10.0    ;# C_F
set tgn_w     4.0     ;# trim switches, L = 0.5
set tgp_w     8.0
set tg_l      0.5
set invn_w    0.3     ;# inverters: short NMOS, L = 0.5 PMOS
set invn_l    0.13
set invp_w    1.0
set invp_l    0.5

# amplifier
set s1_w      10.0    ;# xm1a/xm1b: 4 fingers each, as two 2-finger halves in a cross-quad
set s1_l      0.5
set s2_w      2.0     ;# xm2a/xm2b: 4 um each, as two 2 um fingers ABBA
set s2_l      0.5
set s3_w      1.0     ;# xm3a/xm3b: 5 fingers each, interleaved
set s3_l      0.5
set mir_w     2.0     ;# every mirror finger, L = 1
set mir_l     1.0
set load_w    10.0    ;# xmpa/xmpb 8 fingers, xmpd 2 fingers, L = 1
set load_l    1.0
set hdr_w     10.0    ;# xmhdr 4 fingers, L = 0.5
set hdr_l     0.5
set cm_w      2.0     ;# xmc1/xmc2: 4 um each, as two 2 um fingers ABBA
set cm_l      1.0
set cf_w      4.0     ;# xmcf footer
set cf_l      0.13
set pd_w      1.0     ;# power-down pull-downs and xmpde
set pd_l      0.13
set rep_w     1.0     ;# xmrep
set rep_l     0.5
set caln_w    1.0     ;# calibration switches
set calp_w    2.0
set cal_l     0.5
set r1_w      2.0     ;# S1 loads
set r1_l      18.56
set r2_w      1.0     ;# S2 loads and the four replica copies
set r2_l      54.69
set rz_w      1.0     ;# nulling resistors
set rz_l      2.1
set rsense_w  0.5     ;# CMFB sense resistors, 308.7 um as six pieces
set rsense_l  51.45 
set rda_w     0.5     ;# V_CM divider: rda as two pieces, rdb as three
set rda_l     55.5
set rdb_l     135.84
set cm_side   16.0    ;# C_M: four units a side (32 x 32 um)
set cs_side   5.8     ;# CMFB sense caps
set cvcm_side 14.0

# ---- Drawing helpers -----------------------------------------------------------------------------

proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

# Wires run between via centres and reach 0.15 um past each end, the via's end cap.
proc hw {layer y x1 x2 {width 0.3}} {
    set e [expr {max(0.15, $width / 2.0)}]
    rect $layer [expr {min($x1, $x2) - $e}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2) + $e}] [expr {$y + $width / 2.0}]
}

proc vw {layer x y1 y2 {width 0.3}} {
    set e [expr {max(0.15, $width / 2.0)}]
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $e}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $e}]
}

# Cuts are painted last: painting a metal over a contact in Magic could replace it.
set cuts {}
proc cut {type x1 y1 x2 y2} {lappend ::cuts [list $type $x1 $y1 $x2 $y2]}
proc via {n x y} {
    set type [lindex {- via1 via2 via3 via4} $n]
    cut $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack from metal a to metal b at one point, with a square pad on each metal.
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc stack {x y a b} {
    for {set n $a} {$n <= $b} {incr n} {
        pad metal$n $x $y
        if {$n < $b} {via $n $x $y}
    }
}

# ---- Devices -------------------------------------------------------------------------------------

# A MOS is placed by its lower-left corner. Its record gives the strips (source and drain
# contacts, left to right) and the gate pads; flip puts the gate pads at the bottom.
proc mos {name type x y w l nf {flip 0}} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 botc 0 topc 1 guard 0
    set edge   [expr {$type eq "pmos" ? 0.46 : 0.15}]
    set below  [expr {$type eq "pmos" ? 0.31 : 0.18}]
    set height [expr {$w + $below + 0.37}]
    if {$flip} {
        select cell $name
        upsidedown
        set gate   [expr {$y + 0.15}]
        set centre [expr {$y + 0.37 + $w / 2.0}]
    } else {
        set gate   [expr {$y + $height - 0.15}]
        set centre [expr {$y + $below + $w / 2.0}]
    }
    set ::dev($name) [dict create x [expr {$x + $edge}] pitch [expr {$l + 0.38}] nf $nf \
        gate $gate centre $centre flip $flip left $x right [expr {$x + 2 * $edge + $nf * ($l + 0.38)}] \
        bottom $y top [expr {$y + $height}] w $w]
    return $name
}

# A diode's end strip joins the first gate pad in Metal1, over the channel.
proc diode {name} {
    set top [expr {[get $name centre] + [get $name w] / 2.0}]
    rect metal1 [expr {[sx $name 0] - 0.13}] [expr {$top - 0.3}] [gx $name 0] [expr {[get $name gate] + 0.08}]
}

proc get {name key} {dict get $::dev($name) $key}
proc sx {name i} {expr {[get $name x] + $i * [get $name pitch]}}
proc gx {name j} {expr {[get $name x] + ($j + 0.5) * [get $name pitch]}}

# A stub is Metal1 from a terminal (x, y0) to a via1 at level y. It reaches past the via
# only, never back beyond the terminal, where the next contact may be close.
proc stub {x y0 y} {
    set e [expr {$y > $y0 ? 0.15 : -0.15}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + $e}]
    via 1 $x $y
    return $x
}

# A strip's stub runs from its centre away from the gates; a gate's from its pad away from
# the device.
proc sd {name i y} {stub [sx $name $i] [get $name centre] $y}
proc gt {name j y} {stub [gx $name $j] [get $name gate] $y}

# An rhigh strip is placed by the centre of its lower end; ends are "top" and "bottom".
proc res {name x y w l} {
    box [expr {$x - $w / 2.0}] $y [expr {$x - $w / 2.0}] $y
    magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0 vias 0
    set ::dev($name) [dict create x $x bottom [expr {$y + 0.15}] top [expr {$y + $l + 0.71}] \
        low $y high [expr {$y + $l + 0.86}]]
    return $name
}

proc rend {name end y} {stub [get $name x] [get $name $end] $y}

# A cap_cmim is placed by its lower-left corner (the Metal5 plate's).
proc cap {name x y side} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set ::dev($name) [dict create left $x bottom $y right [expr {$x + $side + 1.2}] \
        top [expr {$y + $side + 1.2}] side $side]
    return $name
}

# ---- Substrate and well ties ---------------------------------------------------------------------

# A tie is a strip of implant with a row of contacts and Metal1 along it.
proc ptie {x1 y1 x2 y2} {tie psd psc $x1 $y1 $x2 $y2}
proc ntie {x1 y1 x2 y2} {tie nsd nsc $x1 $y1 $x2 $y2}
proc tie {implant contact x1 y1 x2 y2} {
    rect $implant $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect metal1 [expr {$x1 + 0.02}] [expr {$ym - 0.13}] [expr {$x2 - 0.02}] [expr {$ym + 0.13}]
        cut $contact [expr {$x1 + 0.07}] [expr {$ym - 0.08}] [expr {$x2 - 0.07}] [expr {$ym + 0.08}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$xm - 0.13}] [expr {$y1 + 0.02}] [expr {$xm + 0.13}] [expr {$y2 - 0.02}]
        cut $contact [expr {$xm - 0.08}] [expr {$y1 + 0.07}] [expr {$xm + 0.08}] [expr {$y2 - 0.07}]
    }
}

# ---- Nets reached by later wiring ----------------------------------------------------------------

# Each entry is a point on a net, with the metal it lies on, for the global wiring.
proc pin {net x y layer} {lappend ::pins($net) [list $x $y $layer]}

# ---- Feedback networks: R_F strings, trim switches, C_F ------------------------------------------
# Positions count from the right end of the fixed row (0) leftwards. Strips of one length sit
# 0.8 um apart, so that their rhigh implants merge; where the ends do not line up the step is
# 1.2 um, because a salicide block must clear a neighbour's head by 0.2 um. The two sides
# alternate ABBA, with R_p at the ends.

set fb_x0   40.0                          ;# strip 0
set fb_y0   6.0                           ;# lower end of the fixed segments
set fb_step {0 0.8 2.0 2.8 3.6 4.4 5.2 6.0 6.8 7.6 8.4 9.2 10.0 10.8 11.6 12.4 13.2 14.0 15.2 16.0}
proc fbx {p} {expr {$::fb_x0 - [lindex $::fb_step $p]}}

set fixed {xrfd0 xrpa xrf1a xrf1b xrf2b xrf2a xrf3a xrf3b xrf4b xrf4a xrf5a xrf5b xrf6b xrf6a \
           xrf7a xrf7b xrf8b xrf8a xrpb xrfd19}
for {set p 0} {$p < 20} {incr p} {
    if {$p in {0 1 18 19}} {
        res [lindex $fixed $p] [fbx $p] [expr {$fb_y0 + $rf_l - $rp_l}] $rf_w $rp_l
    } else {
        res [lindex $fixed $p] [fbx $p] $fb_y0 $rf_w $rf_l
    }
}

# fixed row: links above and below
set top [get xrf1a top]
set l1 [expr {$top + 0.7}]; set l2 [expr {$l1 + 0.6}]; set l3 [expr {$l2 + 0.6}]
foreach {a b level} {1 2 l1  5 6 l1  9 10 l1  13 14 l1  4 7 l2  8 11 l2  12 15 l2  3 18 l3} {
    set y [set $level]
    rend [lindex $fixed $a] top $y
    rend [lindex $fixed $b] top $y
    hw metal2 $y [fbx $a] [fbx $b]
}
pin inp [fbx 1] $l1 metal2
pin inn [fbx 3] $l3 metal2

set bottom [get xrf1a bottom]
set b1 [expr {$bottom - 0.7}]; set b2 [expr {$b1 - 0.6}]; set b3 [expr {[get xrpa bottom] - 0.7}]
foreach {a b level} {3 4 b1  7 8 b1  11 12 b1  15 16 b1  2 5 b2  6 9 b2  10 13 b2  14 17 b2} {
    set y [set $level]
    rend [lindex $fixed $a] bottom $y
    rend [lindex $fixed $b] bottom $y
    hw metal2 $y [fbx $a] [fbx $b]
}
foreach name {xrpa xrpb} net {cpa cpb} {
    set x [rend $name bottom $b3]
    hw metal2 $b3 $x $x
    pin $net $x $b3 metal2
}

# switched segments: rs3 straight above rf8, rs2..rs0 stacked in the next column out, and
# dummies stacked alike at both ends
set sw_y0 [expr {$fb_y0 + $rf_l + 0.86 + 5.3}]
set gap   [expr {($rs3_l - $rs2_l - $rs1_l - $rs0_l - 1.72) / 2.0}]
set sw_y1 [expr {$sw_y0 + $rs0_l + 0.86 + $gap}]
set sw_y2 [expr {$sw_y1 + $rs1_l + 0.86 + $gap}]
set xsw(rs3a) [fbx 17]
set xsw(rs3b) [fbx 16]
set xsw(a)    [expr {[fbx 17] - 1.2}]
set xsw(b)    [expr {[fbx 16] + 1.2}]
set xsw(da)   [expr {$xsw(a) - 0.8}]
set xsw(db)   [expr {$xsw(b) + 0.8}]
res xrs3a $xsw(rs3a) $sw_y0 $rf_w $rs3_l
res xrs3b $xsw(rs3b) $sw_y0 $rf_w $rs3_l
foreach column {a b da db} {
    set name [expr {[string length $column] == 1 ? "xrs%d$column" : "xrs%d$column"}]
    res [format $name 0] $xsw($column) $sw_y0 $rf_w $rs0_l
    res [format $name 1] $xsw($column) $sw_y1 $rf_w $rs1_l
    res [format $name 2] $xsw($column) $sw_y2 $rf_w $rs2_l
}

# f8: rf8's upper end straight into rs3's lower end; out: rs0's lower end
set z1 [expr {$top + 2.5}]; set z2 [expr {$z1 + 0.6}]; set z3 [expr {$z2 + 0.6}]; set z4 [expr {$z3 + 0.6}]
foreach side {a b} zf {z1 z2} zo {z3 z4} {
    set x $xsw(rs3$side)
    rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] [get xrs3$side bottom]
    via 1 $x [set $zf]
    pin f8$side $x [set $zf] metal2
    rend xrs0$side bottom [set $zo]
    pin out$side $xsw($side) [set $zo] metal2
}

# s1, s2: straight links up the column, each with a via to its own level
foreach side {a b} shift {-0.3 0.3} {
    foreach lower {xrs0 xrs1} upper {xrs1 xrs2} node {s1 s2} {
        set ya [get $lower$side top]
        set yb [get $upper$side bottom]
        rect metal1 [expr {$xsw($side) - 0.13}] $ya [expr {$xsw($side) + 0.13}] $yb
        set y [expr {($ya + $yb) / 2.0 + $shift}]
        via 1 $xsw($side) $y
        pin $node$side $xsw($side) $y metal2
    }
}

# s3: upper ends of rs3 and rs2
set swtop [get xrs3a top]
set t1 [expr {$swtop + 0.7}]; set t2 [expr {$t1 + 0.6}]; set t3 [expr {$t2 + 0.6}]
rend xrs3a top $t1; rend xrs2a top $t1; hw metal2 $t1 $xsw(rs3a) $xsw(a)
rend xrs3b top $t2; rend xrs2b top $t2; hw metal2 $t2 $xsw(rs3b) $xsw(b)
pin s3a $xsw(a) $t1 metal2
pin s3b $xsw(b) $t2 metal2

# dummies: every end to a vss rail (Metal3) laid over the column
proc dummy_ends {name {ytop ""} {ybottom ""}} {
    set x [get $name x]
    foreach end {top bottom} sign {1 -1} y [list $ytop $ybottom] {
        if {$y eq ""} {set y [expr {[get $name $end] + $sign * 0.6}]}
        stub $x [get $name $end] $y
        stack $x $y 2 3
    }
}
dummy_ends xrfd0
dummy_ends xrfd19
foreach column {da db} {
    dummy_ends xrs0$column "" [expr {$sw_y0 - 0.45}]
    dummy_ends xrs1$column
    dummy_ends xrs2$column [expr {$column eq "da" ? $t3 : $t1}]
}
vw metal3 [fbx 0] [expr {[get xrfd0 bottom] - 0.6}] [expr {[get xrfd0 top] + 0.6}]
vw metal3 [fbx 19] [expr {[get xrfd19 bottom] - 0.6}] $t3
vw metal3 $xsw(db) [expr {$sw_y0 - 0.45}] $t1
pin vss [fbx 0] [expr {[get xrfd0 bottom] - 0.6}] metal3
pin vss [fbx 19] $t3 metal3
pin vss $xsw(db) $t1 metal3

# ---- Trim switches and their inverters -----------------------------------------------------------
# One row a switch, bit 0 at the bottom, sides alternating. From the left: vss tie, inverter NMOS,
# an n-well with the vdd tie, inverter PMOS and switch PMOS, then the switch NMOS and the channel
# of Metal3 verticals (gate bits, then the string's nodes).

set tg_x0 [expr {[fbx 19] - 19.0}]
set tg_y0 [expr {$z4 + 0.2}]
set tg_pitch 12.0
proc tgx {dx} {expr {$::tg_x0 + $dx}}
for {set i 0} {$i < 4} {incr i} {set xg(g$i) [tgx [expr {10.6 + 0.6 * $i}]]}
foreach net {outa outb s1a s1b s2a s2b s3a s3b f8a f8b} k {0 1 2 3 4 5 6 7 8 9} {
    set xg($net) [tgx [expr {13.0 + 0.6 * $k}]]
}
set tg_nodes {0 {s1 out} 1 {s2 s1} 2 {s3 s2} 3 {f8 s3}}

for {set r 0} {$r < 8} {incr r} {
    set i    [expr {$r / 2}]
    set side [expr {$r % 2 ? "b" : "a"}]
    set yb   [expr {$tg_y0 + $r * $tg_pitch}]
    set p1   [expr {$yb + 0.4}]
    set p2   [expr {$yb + 1.0}]
    set yd   [expr {$yb + 1.5}]
    lassign [dict get $tg_nodes $i] na nb
    set gb   g${i}b$side

    mos xmig${i}_n$side nmos [tgx 1.0] $yd $invn_w $invn_l 1
    mos xmig${i}_p$side pmos [tgx 3.6] $yd $invp_w $invp_l 1
    mos xtp$i$side      pmos [tgx 6.1] $yd $tgp_w $tg_l 1
    mos xtn$i$side      nmos [tgx 8.7] $yd $tgn_w $tg_l 1

    # switch: node A on the lower level, node B on the upper
    sd xtp$i$side 0 $p1; sd xtn$i$side 0 $p1; hw metal2 $p1 [sx xtp$i$side 0] $xg($na$side)
    sd xtp$i$side 1 $p2; sd xtn$i$side 1 $p2; hw metal2 $p2 [sx xtp$i$side 1] $xg($nb$side)
    via 2 $xg($na$side) $p1
    via 2 $xg($nb$side) $p2
    pin $na$side $xg($na$side) $p1 metal3
    pin $nb$side $xg($nb$side) $p2 metal3

    # inverter: output on the lower level to its own vertical, supplies on the upper
    sd xmig${i}_n$side 1 $p1; sd xmig${i}_p$side 1 $p1
    hw metal2 $p1 [sx xmig${i}_n$side 1] [tgx 5.8]
    via 2 [tgx 5.8] $p1
    sd xmig${i}_n$side 0 $p2; hw metal2 $p2 [tgx 0.18] [sx xmig${i}_n$side 0]; via 2 [tgx 0.18] $p2
    sd xmig${i}_p$side 0 $p2; hw metal2 $p2 [tgx 2.98] [sx xmig${i}_p$side 0]; via 2 [tgx 2.98] $p2

    # gates
    set gi [expr {$yb + 3.8}]
    set gn [expr {$yd + $tgn_w + 0.55 + 0.55}]
    set gp [expr {$yd + $tgp_w + 0.68 + 0.55}]
    gt xmig${i}_n$side 0 $gi; gt xmig${i}_p$side 0 $gi
    hw metal2 $gi [gx xmig${i}_n$side 0] $xg(g$i); via 2 $xg(g$i) $gi
    gt xtn$i$side 0 $gn; hw metal2 $gn [gx xtn$i$side 0] $xg(g$i); via 2 $xg(g$i) $gn
    gt xtp$i$side 0 $gp; hw metal2 $gp [tgx 5.8] [gx xtp$i$side 0]; via 2 [tgx 5.8] $gp
    vw metal3 [tgx 5.8] $p1 $gp
    pin g$i $xg(g$i) $gi metal3
    pin g$i $xg(g$i) $gn metal3

    # tie stacks to the supply verticals
    stack [tgx 0.18] [expr {$yb + 6.0}] 1 3
    stack [tgx 2.98] [expr {$yb + 6.0}] 1 3
}
set tg_y1 [expr {$tg_y0 + 8 * $tg_pitch}]
ptie [tgx 0.0] $tg_y0 [tgx 0.36] [expr {$tg_y1 - 0.6}]
ntie [tgx 2.8] $tg_y0 [tgx 3.16] [expr {$tg_y1 - 0.6}]
rect nwell [tgx 2.3] [expr {$tg_y0 - 0.3}] [tgx 8.1] [expr {$tg_y1 - 0.3}]
vw metal3 [tgx 0.18] [expr {$tg_y0 + 1.0}] [expr {$tg_y1 - 1.0}]
vw metal3 [tgx 2.98] [expr {$tg_y0 + 1.0}] [expr {$tg_y1 - 1.0}]
pin vss [tgx 0.18] [expr {$tg_y0 + 1.0}] metal3
pin vdd [tgx 2.98] [expr {$tg_y0 + 1.0}] metal3

# string nodes: each vertical spans its taps, and the taps on the string run across to it
foreach net {s1a s1b s2a s2b s3a s3b f8a f8b outa outb} {
    set ys {}
    foreach p $pins($net) {
        lassign $p x y layer
        lappend ys $y
        if {$layer eq "metal2"} {hw metal2 $y $x $xg($net); via 2 $xg($net) $y}
    }
    vw metal3 $xg($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
for {set i 0} {$i < 4} {incr i} {
    vw metal3 $xg(g$i) [expr {$tg_y0 + 3.8}] [expr {$tg_y1 - $tg_pitch + 6.6 + $tgn_w + 0.6}]
}

# ---- Amplifier: current mirrors ------------------------------------------------------------------
# Four rows of L = 1 um mirrors, sources shared with their neighbours. Each diode sits at the
# end of its copies, with its power-down pull-down beside it, drains joined in Metal1. Below
# each row: vss (nearest), the tail drain, then a second drain net; above: two gate levels and
# enb. Tail drains t1 and t3 leave to the left, everything else to the right.

set mx0 40.7                               ;# left verticals: vss, t3, t1
set mx(vss) 41.0; set mx(t3) 41.6; set mx(t1) 42.2
set mr0 90.0                               ;# right verticals
foreach net {ib_s3 ib_s2 ib_cm ib_s1 ib_ref enb t2 tc tcs nr ns} k {0 1 2 3 4 5 6 7 8 9 10} {
    set mx($net) [expr {$mr0 + 0.6 * $k}]
}
set my0 1.0
set mpitch 7.4
proc my {r dy} {expr {$::my0 + $r * $::mpitch + $dy}}

# rows: {name x nf strip nets, left to right}
set mirrors {
    0 {xpd3 44.0 pd {vss ib_s3}  xm3ta 45.4 19 {ib_s3 vss t3 vss}  xpd2 72.6 pd {vss ib_s2}  xm2t 73.8 9 {ib_s2 vss t2 vss}}
    1 {xm3tb 45.4 19 {vss t3}  xpdc 72.6 pd {vss ib_cm}  xmdc 73.8 1 {ib_cm vss}  xmct 76.1 9 {tc tcs}}
    2 {xpd1 44.0 pd {vss ib_s1}  xm1ta 45.4 18 {ib_s1 vss t1 vss}  xpdr 71.2 pd {vss ib_ref}  xmdr 72.4 2 {ib_ref vss nr}  xmrs2 76.1 3 {ns vss}}
    3 {xm1tb 45.4 18 {vss t1}}
}
# gate nets and the level each row's devices use (the left device the upper one)
set mgate {xm3ta {ib_s3 6.1} xm2t {ib_s2 5.5} xm3tb {ib_s3 6.1} xmdc {ib_cm 5.5} xmct {ib_cm 5.5}
           xm1ta {ib_s1 6.1} xmdr {ib_ref 5.5} xmrs2 {ib_ref 5.5} xm1tb {ib_s1 6.1}}
set mlevel {vss 2.0 t3 1.4 t1 1.4 t2 1.4 tc 1.4 nr 1.4 tcs 0.8 ns 0.8}

# The strip pattern repeats its last two entries: {ib vss t vss} is a diode, then copies.
proc strip_net {pattern i} {
    if {$i < [llength $pattern]} {return [lindex $pattern $i]}
    set n [llength $pattern]
    return [lindex $pattern [expr {$n - 2 + ($i - $n) % 2}]]
}

foreach {r row} $mirrors {
    set yd [my $r 2.4]
    set spans {}
    foreach {name x nf pattern} $row {
        if {$nf eq "pd"} {
            mos $name nmos $x $yd $pd_w $pd_l 1
        } else {
            mos $name nmos $x $yd $mir_w $mir_l $nf
        }
    }
    foreach {name x nf pattern} $row {
        if {$nf eq "pd"} {
            # pull-down: source to vss, drain bridged to the diode strip beside it, gate to enb
            sd $name 0 [my $r 2.0]
            dict lappend spans vss [sx $name 0]
            set yb [get $name centre]
            rect metal1 [sx $name 1] [expr {$yb - 0.13}] [expr {[sx $name 1] + 0.8}] [expr {$yb + 0.13}]
            gt $name 0 [my $r 6.7]
            dict lappend spans enb [gx $name 0]
            continue
        }
        lassign [dict get $mgate $name] gnet glevel
        for {set j 0} {$j < $nf} {incr j} {
            gt $name $j [my $r $glevel]
        }
        dict lappend spans $gnet:$glevel [gx $name 0] [gx $name [expr {$nf - 1}]]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [strip_net $pattern $i]
            if {$net eq $gnet} {
                diode $name
            } else {
                sd $name $i [my $r [dict get $mlevel $net]]
                dict lappend spans $net [sx $name $i]
            }
        }
    }
    # lines: vss and t1/t3 to the left verticals, the rest to the right ones
    dict for {key xs} $spans {
        lassign [split $key :] net glevel
        if {$glevel ne ""} {
            set y [my $r $glevel]
        } elseif {$net eq "enb"} {
            set y [my $r 6.7]
        } else {
            set y [my $r [dict get $mlevel $net]]
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$net in {vss t1 t3}} {set lo $mx($net)} else {set hi $mx($net)}
        hw metal2 $y $lo $hi
        via 2 $mx($net) $y
        pin $net $mx($net) $y metal3
    }
    # substrate tie under the row, to the vss vertical
    ptie [expr {$mx(vss) - 0.25}] [my $r -0.18] 88.9 [my $r 0.18]
    stack $mx(vss) [my $r 0] 1 3
    pin vss $mx(vss) [my $r 0] metal3
}
ptie [expr {$mx(vss) - 0.25}] [my 4 -0.18] 88.9 [my 4 0.18]
stack $mx(vss) [my 4 0] 1 3

# ---- Substrate ring ------------------------------------------------------------------------------
proc pring {x1 y1 x2 y2} {
    ptie $x1 $y1 $x2 [expr {$y1 + 0.36}]
    ptie $x1 [expr {$y2 - 0.36}] $x2 $y2
    ptie $x1 $y1 [expr {$x1 + 0.36}] $y2
    ptie [expr {$x2 - 0.36}] $y1 $x2 $y2
}

# Strips and gates of one device to their levels; levels maps a net (g:net for gates) to a height.
proc wire_mos {name strips gates levels} {
    set spans {}
    set i 0
    foreach net $strips {
        sd $name $i [dict get $levels $net]
        dict lappend spans $net [sx $name $i]
        incr i
    }
    set j 0
    foreach net $gates {
        gt $name $j [dict get $levels g:$net]
        dict lappend spans g:$net [gx $name $j]
        incr j
    }
    return $spans
}

# Each net's line spans its terminals and reaches out to x (a vertical), with a via2 there.
proc lines {spans levels reach} {
    dict for {key xs} $spans {
        set y [dict get $levels $key]
        set net [string map {g: {}} $key]
        set xs [concat $xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]]
        hw metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        if {[dict exists $reach $net]} {
            via 2 [dict get $reach $net] $y
            pin $net [dict get $reach $net] $y metal3
        }
    }
}

# ---- Amplifier: S1 cross-quad --------------------------------------------------------------------
# Two rows of six fingers, dummy at each end (all terminals on t1): A A B B below, B B A A
# above, the upper row flipped so that both rows' gates meet in the middle next to the inputs.

set q_x  46.0
set q_y1 [expr {[my 4 -0.18] + 2.55}]
set q_y2 [expr {$q_y1 + $s1_w + 0.55 + 3.8}]
mos xm1q1 nmos $q_x $q_y1 $s1_w $s1_l 6
mos xm1q2 nmos $q_x $q_y2 $s1_w $s1_l 6 1
set q_top [get xm1q2 top]
set mx(l1n) 60.8; set mx(l1p) 61.4; set mx(inp) 39.2; set mx(inn) 38.6
set reach [dict create t1 $mx(t1) l1n $mx(l1n) l1p $mx(l1p) inp $mx(inp) inn $mx(inn)]

# Gate levels between the rows, lowest first: dummies (t1), the lower row's inp and inn, the
# upper row's inp and inn. A lower-row stub then always ends below the upper-row stub at the
# same x.
set gmid [expr {$q_y1 + $s1_w + 0.55}]
set levels [dict create t1 [expr {$q_y1 - 0.55}] l1n [expr {$q_y1 - 1.15}] l1p [expr {$q_y1 - 1.75}] \
    g:t1 [expr {$gmid + 0.5}] g:inp [expr {$gmid + 1.1}] g:inn [expr {$gmid + 1.7}]]
lines [wire_mos xm1q1 {t1 t1 l1n t1 l1p t1 t1} {t1 inp inp inn inn t1} $levels] $levels $reach
set levels [dict create t1 [expr {$q_top + 0.55}] l1p [expr {$q_top + 1.15}] l1n [expr {$q_top + 1.75}] \
    g:t1 [expr {$gmid + 0.5}] g:inp [expr {$gmid + 2.3}] g:inn [expr {$gmid + 2.9}]]
lines [wire_mos xm1q2 {t1 t1 l1p t1 l1n t1 t1} {t1 inn inn inp inp t1} $levels] $levels $reach
# the ring's lower side is the mirrors' top tie
set q_ring [list 44.6 [my 4 -0.18] 52.76 [expr {$q_top + 2.55}]]
pring {*}$q_ring
ptie [expr {$mx(vss) - 0.25}] [lindex $q_ring 1] 44.7 [expr {[lindex $q_ring 1] + 0.36}]
stack $mx(vss) [expr {[lindex $q_ring 1] + 0.18}] 1 3
pin vss $mx(vss) [expr {[lindex $q_ring 1] + 0.18}] metal3

# ---- Amplifier: S3 and S2 pairs ------------------------------------------------------------------
# S3 interleaved A BB AA BB AA B in one diffusion, S2 ABBA, shared sources between each pair's
# halves. Drains below, gates above.

set p_y 63.5
mos xm3 nmos 46.0 $p_y $s3_w $s3_l 10
mos xm2 nmos 56.2 $p_y $s2_w $s2_l 4
set mx(outn) 43.4; set mx(outp) 44.0; set mx(x2p) 55.4; set mx(x2n) 56.0; set mx(t2s) 60.2
set gtop [expr {$p_y + $s2_w + 0.55}]
set levels [dict create t3 [expr {$p_y - 0.55}] outn [expr {$p_y - 1.15}] outp [expr {$p_y - 1.75}] \
    t2 [expr {$p_y - 0.55}] x2p [expr {$p_y - 1.15}] x2n [expr {$p_y - 1.75}] \
    g:x2p [expr {$gtop + 0.55}] g:x2n [expr {$gtop + 1.15}] g:l1n [expr {$gtop + 0.55}] g:l1p [expr {$gtop + 1.15}]]
lines [wire_mos xm3 {outn t3 outp t3 outn t3 outp t3 outn t3 outp} {x2p x2n x2n x2p x2p x2n x2n x2p x2p x2n} $levels] \
    $levels [dict create t3 $mx(t3) outn $mx(outn) outp $mx(outp) x2p $mx(x2p) x2n $mx(x2n)]
lines [wire_mos xm2 {x2p t2 x2n t2 x2p} {l1n l1p l1p l1n} $levels] \
    $levels [dict create t2 $mx(t2s) x2p $mx(x2p) x2n $mx(x2n) l1n $mx(l1n) l1p $mx(l1p)]
set p_ring [list 45.2 [expr {$p_y - 2.5}] 60.76 [expr {$gtop + 1.85}]]
pring {*}$p_ring

# ---- Amplifier: resistors ------------------------------------------------------------------------
# Loads, replica and nulling resistors stand on one baseline above the pairs. A dummy is
# strapped end to end in Metal1 over its body and tied at its lower end to the substrate tie
# below the row.

set r_y0 71.0
set r_tie [expr {$r_y0 - 2.6}]
proc dummy_strap {name} {
    set x [get $name x]
    rect metal1 [expr {$x - 0.13}] [get $name bottom] [expr {$x + 0.13}] [get $name top]
    rect metal1 [expr {$x - 0.13}] [expr {$::r_tie + 0.05}] [expr {$x + 0.13}] [get $name bottom]
}

# Chain links: each entry is {net level strip-end ...}; the line spans the ends, and reach
# carries it on to a vertical.
proc links {entries reach} {
    foreach {net y ends} $entries {
        set xs {}
        foreach {name end} $ends {lappend xs [rend $name $end $y]}
        if {[dict exists $reach $net]} {
            set x [dict get $reach $net]
            lappend xs $x
            via 2 $x $y
            pin $net $x $y metal3
        }
        hw metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# S2 loads with the replica copies either side: D rr0 rr1 r2a r2b rr2 rr3 D
set k 0
foreach name {xr2d0 xrr0 xrr1 xr2a xr2b xrr2 xrr3 xr2d1} {
    res $name [expr {46.8 + 1.3 * $k}] $r_y0 $r2_w $r2_l
    incr k
}
dummy_strap xr2d0; dummy_strap xr2d1
set rb [expr {[get xr2a bottom] - 0.55}]
set rt [expr {[get xr2a top] + 0.7}]
links [list x2p $rb {xr2a bottom} x2n [expr {$rb - 0.6}] {xr2b bottom} \
    nr1 [expr {$rb - 1.2}] {xrr0 bottom xrr1 bottom} nr3 [expr {$rb - 1.2}] {xrr2 bottom xrr3 bottom} \
    vddr $rt {xrr0 top xr2a top xr2b top} nr $rt {xrr3 top} nr2 [expr {$rt + 0.6}] {xrr1 top xrr2 top}] \
    [dict create x2p $mx(x2p) x2n $mx(x2n)]
pin vddr [get xr2b x] $rt metal2
pin nr [get xrr3 x] $rt metal2

# nulling resistors
res xrza 58.0 $r_y0 $rz_w $rz_l
res xrzb 59.3 $r_y0 $rz_w $rz_l
links [list x2p $rb {xrza bottom} x2n [expr {$rb - 0.6}] {xrzb bottom}] [dict create x2p $mx(x2p) x2n $mx(x2n)]
set zt [expr {[get xrza top] + 0.7}]
links [list za $zt {xrza top} zb [expr {$zt + 0.6}] {xrzb top}] {}
pin za [get xrza x] $zt metal2
pin zb [get xrzb x] [expr {$zt + 0.6}] metal2

# S1 loads: D r1a r1b D
set k 0
foreach name {xr1d0 xr1a xr1b xr1d1} {
    res $name [expr {63.6 + 2.3 * $k}] $r_y0 $r1_w $r1_l
    incr k
}
dummy_strap xr1d0; dummy_strap xr1d1
links [list l1n $rb {xr1a bottom} l1p [expr {$rb - 0.6}] {xr1b bottom}] [dict create l1n $mx(l1n) l1p $mx(l1p)]
set r1t [expr {[get xr1a top] + 0.7}]
links [list vddr $r1t {xr1a top xr1b top}] {}
pin vddr [get xr1b x] $r1t metal2

# CMFB sense resistors, six pieces a side, ABBA: both ends of each string at the top
set sense {xrsd0 xrsa1 xrsb1 xrsb2 xrsa2 xrsa3 xrsb3 xrsb4 xrsa4 xrsa5 xrsb5 xrsb6 xrsa6 xrsd13}
set k 0
foreach name $sense {
    res $name [expr {73.0 + 0.8 * $k}] $r_y0 $rsense_w $rsense_l
    incr k
}
dummy_strap xrsd0; dummy_strap xrsd13
set st [expr {[get xrsa1 top] + 0.7}]
set sb [expr {[get xrsa1 bottom] - 0.7}]
links [list \
    outp $st {xrsa1 top} a23 $st {xrsa2 top xrsa3 top} a45 $st {xrsa4 top xrsa5 top} scm $st {xrsb6 top xrsa6 top} \
    outn [expr {$st + 0.6}] {xrsb1 top} b23 [expr {$st + 0.6}] {xrsb2 top xrsb3 top} b45 [expr {$st + 0.6}] {xrsb4 top xrsb5 top} \
    b12 $sb {xrsb1 bottom xrsb2 bottom} b34 $sb {xrsb3 bottom xrsb4 bottom} b56 $sb {xrsb5 bottom xrsb6 bottom} \
    a12 [expr {$sb - 0.6}] {xrsa1 bottom xrsa2 bottom} a34 [expr {$sb - 0.6}] {xrsa3 bottom xrsa4 bottom} \
    a56 [expr {$sb - 0.6}] {xrsa5 bottom xrsa6 bottom}] {}
pin outp [get xrsa1 x] $st metal2
pin outn [get xrsb1 x] [expr {$st + 0.6}] metal2
pin scm [get xrsa6 x] $st metal2

# V_CM divider: rda in two pieces (vddr and vcm at the top), rdb in three (vcm at the top,
# ns at the bottom)
set x0 [expr {73.0 + 0.8 * 13 + 1.2}]
res xrdd0 $x0 $r_y0 $rda_w $rda_l
res xrda1 [expr {$x0 + 0.8}] $r_y0 $rda_w $rda_l
res xrda2 [expr {$x0 + 1.6}] $r_y0 $rda_w $rda_l
set rdb_piece [expr {$rdb_l / 3.0}]
res xrdb1 [expr {$x0 + 2.8}] $r_y0 $rda_w $rdb_piece
res xrdb2 [expr {$x0 + 3.6}] $r_y0 $rda_w $rdb_piece
res xrdb3 [expr {$x0 + 4.4}] $r_y0 $rda_w $rdb_piece
res xrdd1 [expr {$x0 + 5.2}] $r_y0 $rda_w $rdb_piece
dummy_strap xrdd0; dummy_strap xrdd1
set dt [expr {[get xrda1 top] + 0.7}]
set bt [expr {[get xrdb1 top] + 0.7}]
set db [expr {[get xrda1 bottom] - 0.7}]
links [list vddr $dt {xrda1 top} vcm [expr {$dt + 0.6}] {xrda2 top} da12 $db {xrda1 bottom xrda2 bottom} \
    vcm $bt {xrdb1 top} db23 $bt {xrdb2 top xrdb3 top} db12 $db {xrdb1 bottom xrdb2 bottom} \
    ns [expr {$db - 0.6}] {xrdb3 bottom}] {}
pin vddr [get xrda1 x] $dt metal2
pin vcm [get xrda2 x] [expr {$dt + 0.6}] metal2
pin vcm [get xrdb1 x] $bt metal2
pin ns [get xrdb3 x] [expr {$db - 0.6}] metal2

# substrate tie under the whole row
ptie 46.0 [expr {$r_tie - 0.18}] [expr {$x0 + 5.6}] [expr {$r_tie + 0.18}]

# ---- Amplifier: PMOS loads and header ------------------------------------------------------------
# One diffusion: dummy, then pairs of fingers around each drain in the order A B A B D B A B A
# (A = xmpa on outn, B = xmpb on outp, D = the CMFB diode xmpd), then a dummy: the loads and
# their mirror share one centroid. The header sits beside it. Drains below, gates above.

set pm_y 131.55
mos xmpl  pmos 46.0 $pm_y $load_w $load_l 20
mos xmhdr pmos 75.3 $pm_y $hdr_w $hdr_l 4
set pm_top [get xmpl top]
set mx(vdd) 45.0; set mx(vgl) 73.3; set mx(vcmfb) 61.7; set mx(hvddr) 75.0
set levels [dict create vdd [expr {$pm_y - 0.55}] outn [expr {$pm_y - 1.15}] outp [expr {$pm_y - 1.75}] \
    vcmfb [expr {$pm_y - 2.35}] vddr [expr {$pm_y - 1.15}] \
    g:vgl [expr {$pm_top + 0.55}] g:vcmfb [expr {$pm_top + 1.15}] g:vdd [expr {$pm_top + 1.75}] \
    g:enb [expr {$pm_top + 0.55}]]
set spans [wire_mos xmpl {vdd vdd outn vdd outp vdd outn vdd outp vdd vcmfb vdd outp vdd outn vdd outp vdd outn vdd vdd} \
    {vdd vgl vgl vgl vgl vgl vgl vgl vgl vcmfb vcmfb vgl vgl vgl vgl vgl vgl vgl vgl vdd} $levels]
foreach {key xs} [wire_mos xmhdr {vddr vdd vddr vdd vddr} {enb enb enb enb} $levels] {
    if {[dict exists $spans $key]} {dict set spans $key [concat [dict get $spans $key] $xs]} else {dict set spans $key $xs}
}
lines $spans $levels [dict create vdd $mx(vdd) outn $mx(outn) outp $mx(outp) vcmfb $mx(vcmfb) vddr $mx(hvddr)]
via 2 $mx(vcmfb) [dict get $levels g:vcmfb]
hw metal2 [dict get $levels g:vcmfb] [gx xmpl 9] $mx(vcmfb)
hw metal2 [dict get $levels g:vdd] $mx(vdd) [gx xmpl 0]
via 2 $mx(vdd) [dict get $levels g:vdd]
pin vgl [gx xmpl 1] [dict get $levels g:vgl] metal2
pin enb [gx xmhdr 0] [dict get $levels g:enb] metal2

# n-well and its tie along the top
set pm_tie [expr {$pm_top + 2.6}]
rect nwell 45.4 [expr {$pm_y - 0.1}] 80.6 [expr {$pm_tie + 0.6}]
ntie 45.8 [expr {$pm_tie - 0.18}] 80.2 [expr {$pm_tie + 0.18}]
rect metal1 [expr {$mx(vdd) - 0.2}] [expr {$pm_tie - 0.13}] 46.0 [expr {$pm_tie + 0.13}]
stack $mx(vdd) $pm_tie 1 3
vw metal3 $mx(vdd) [dict get $levels vdd] $pm_tie

# ---- Capacitor terminals -------------------------------------------------------------------------

# Top plate: a TopMetal1 tab from the plate's centre line out past the Metal5 plate (dx < 0
# leftwards) to a TopVia1 on an island of Metal5, with a via4 to Metal4 beyond it.
proc top_tab {name side y dx} {
    set edge [expr {$dx < 0 ? [get $name left] : [get $name right]}]
    set inner [expr {$dx < 0 ? [get $name left] + 1.0 : [get $name right] - 1.0}]
    set xv5 [expr {$edge + $dx}]
    set xv4 [expr {$xv5 + ($dx < 0 ? -0.8 : 0.8)}]
    rect metal6 $inner [expr {$y - 0.82}] [expr {$xv5 - 0.63 * ($dx < 0 ? 1 : -1)}] [expr {$y + 0.82}]
    rect metal5 [expr {min($xv5, $xv4) - 0.31}] [expr {$y - 0.31}] [expr {max($xv5, $xv4) + 0.31}] [expr {$y + 0.31}]
    cut via5 [expr {$xv5 - 0.31}] [expr {$y - 0.31}] [expr {$xv5 + 0.31}] [expr {$y + 0.31}]
    via 4 $xv4 $y
    pad metal4 $xv4 $y
    return $xv4
}

# Bottom plate: a Metal5 tab from the plate down (dy < 0) or up to a via4 and Metal4 pad.
proc bottom_tab {x y0 y} {
    rect metal5 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$y + ($y < $y0 ? -0.4 : 0.4)}]
    via 4 $x $y
    pad metal4 $x $y
}

# ---- C_F: beside the fixed R_F row, over the inputs ----------------------------------------------
cap xcfa 30.5 47.0 $cf_side
cap xcfb 30.5 60.0 $cf_side
# bottom plates: inp from below, inn up through the gap under xcfa
stack $mx(inp) 46.1 3 4
bottom_tab $mx(inp) 47.0 46.1
stack $mx(inn) 59.0 3 4
bottom_tab $mx(inn) 60.0 59.0
# top plates to the string outputs in the switch channel
foreach name {xcfa xcfb} net {outa outb} {
    set y [expr {([get $name bottom] + [get $name top]) / 2.0}]
    set x [top_tab $name $cf_side $y -1.6]
    hw metal4 $y $x $xg($net)
    vw metal3 $xg($net) $tg_y0 $y
    via 3 $xg($net) $y
    pin $net $xg($net) $y metal3
}

# ---- Control: enable and calibration inverters, calibration switches, CMFB footer, replica -------
# A column of rows beside the mirror verticals, NMOS left, PMOS right in one n-well. Three
# drain levels below each row and up to two gate levels above; lines run left to the mirror
# verticals (enb, tcs, nr, ns) or right to the control verticals. The substrate and well ties
# are vertical strips that the vss and vdd lines cross with a via1.

set cx_n 98.0
set cx_p 101.0
foreach net {en cal calb cpa cpb vcm vcmfb vddr vss vdd} k {0 1 2 3 4 5 6 7 8 9} {
    set cv($net) [expr {105.0 + 0.6 * $k}]
}
foreach net {enb tcs nr ns} {set cv($net) $mx($net)}

# rows: {nmos {name w l strips gate} pmos {...}} and the row's base
set control [subst {
    2.0  {xmien_n $invn_w $invn_l {enb vss} en}    {xmien_p $invp_w $invp_l {enb vdd} en}
    7.0  {xmica_n $invn_w $invn_l {calb vss} cal}  {xmica_p $invp_w $invp_l {calb vdd} cal}
    12.0 {xcna $caln_w $cal_l {cpa vcm} cal}       {xcpa $calp_w $cal_l {cpa vcm} calb}
    18.4 {xcnb $caln_w $cal_l {cpb vcm} cal}       {xcpb $calp_w $cal_l {cpb vcm} calb}
    24.8 {xmcf $cf_w $cf_l {tcs vss} en}           {xmpde $pd_w $pd_l {vcmfb vdd} en}
    32.0 {xmrep $rep_w $rep_l {vddr ns} nr}        {}
}]
# drain level of each net (0.2, 0.8 or 1.4 above the row's base), fixed so that lines that
# overlap in x never share a level
set clevel {enb 1.4 calb 1.4 cpa 1.4 cpb 1.4 tcs 1.4 ns 1.4 vcmfb 1.4 vss 0.8 vcm 0.8 vddr 0.8 vdd 0.2}
foreach {yb nrow prow} $control {
    set yd [expr {$yb + 1.9}]
    set spans {}
    set gtop $yd
    foreach unit [list $nrow $prow] type {nmos pmos} x [list $cx_n $cx_p] {
        if {$unit eq ""} continue
        lassign $unit name w l strips gate
        mos $name $type $x $yd $w $l 1
        set gtop [expr {max($gtop, [get $name top])}]
        foreach net $strips i {0 1} {
            sd $name $i [expr {$yb + [dict get $clevel $net]}]
            dict lappend spans $net [sx $name $i]
        }
    }
    # gates: one level if both share a net, else the PMOS one higher
    set gl [expr {$gtop + 0.55}]
    foreach unit [list $nrow $prow] {
        if {$unit eq ""} continue
        lassign $unit name w l strips gate
        if {[dict exists $spans g:$gate]} {
            gt $name 0 [lindex [dict get $spans g:$gate] 0]
            dict lappend spans g:$gate [gx $name 0]
        } else {
            gt $name 0 $gl
            dict set spans g:$gate [list $gl [gx $name 0]]
            set gl [expr {$gl + 0.6}]
        }
    }
    dict for {key xs} $spans {
        if {[string match g:* $key]} {
            set net [string range $key 2 end]
            set y [lindex $xs 0]
            set xs [lrange $xs 1 end]
        } else {
            set net $key
            set y [expr {$yb + [dict get $clevel $net]}]
        }
        lappend xs $cv($net)
        hw metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        via 2 $cv($net) $y
        pin $net $cv($net) $y metal3
        if {$net eq "vss"} {via 1 104.38 $y}
        if {$net eq "vdd"} {via 1 103.18 $y}
    }
}
ptie 104.2 2.0 104.56 36.6
rect nwell 100.4 1.6 103.7 31.6
ntie 103.0 2.0 103.36 31.2

# ---- Amplifier: CMFB pair ------------------------------------------------------------------------
# xmc1 and xmc2 as two 2 um fingers each, ABBA around the shared tail tc.

set c_y 42.0
mos xmcp nmos 66.0 $c_y $cm_w $cm_l 4
set mx(scm) 83.2; set mx(cvcmfb) 84.0; set mx(cvdd) 84.6; set mx(cvcm) 85.2; set mx(tc) 94.2
set levels [dict create vdd [expr {$c_y - 0.55}] tc [expr {$c_y - 1.15}] vcmfb [expr {$c_y - 1.75}] \
    g:scm [expr {[get xmcp top] + 0.55}] g:vcm [expr {[get xmcp top] + 1.15}]]
lines [wire_mos xmcp {vdd tc vcmfb tc vdd} {scm vcm vcm scm} $levels] $levels \
    [dict create vdd $mx(cvdd) tc $mx(tc) vcmfb $mx(cvcmfb) scm $mx(scm) vcm $mx(cvcm)]
set c_levels $levels
pring 64.9 [expr {$c_y - 2.8}] 72.96 [expr {[get xmcp top] + 2.0}]
ptie 52.4 [expr {$c_y - 2.8}] 65.2 [expr {$c_y - 2.44}]

# ---- C_M, C_s and the V_CM filter cap ------------------------------------------------------------
# C_M is four 16 um units a side in a 2 x 2 block; the units' plates are bridged in Metal5
# and TopMetal1, each block has one tab of each plate on its left.

proc cap_block {prefix x y side} {
    set pitch [expr {$side + 1.2 + 1.0}]
    set mid [expr {($side + 1.2) / 2.0}]
    set n 0
    foreach j {0 1} {
        foreach i {0 1} {
            cap $prefix[incr n] [expr {$x + $i * $pitch}] [expr {$y + $j * $pitch}] $side
            set xc [expr {$x + $i * $pitch + $mid}]
            set yc [expr {$y + $j * $pitch + $mid}]
            cut via6 [expr {$xc - 0.95}] [expr {$yc - 0.95}] [expr {$xc + 0.95}] [expr {$yc + 0.95}]
        }
    }
    # bottom plates: Metal5 bridges across the gaps
    foreach j {0 1} {
        set yc [expr {$y + $j * $pitch + $mid}]
        rect metal5 [expr {$x + $side + 1.0}] [expr {$yc - 2.0}] [expr {$x + $pitch + 0.2}] [expr {$yc + 2.0}]
    }
    foreach i {0 1} {
        set xc [expr {$x + $i * $pitch + $mid}]
        rect metal5 [expr {$xc - 2.0}] [expr {$y + $side + 1.0}] [expr {$xc + 2.0}] [expr {$y + $pitch + 0.2}]
    }
    # top plates: TopMetal2 over a TopVia2 in each unit, since TopMetal1 bridges would pass
    # too close to the next unit's MIM
    set x0 [expr {$x + $mid}]; set x1 [expr {$x0 + $pitch}]
    set y0 [expr {$y + $mid}]; set y1 [expr {$y0 + $pitch}]
    rect metal7 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x1 + 1.0}] [expr {$y0 + 1.0}]
    rect metal7 [expr {$x0 - 1.0}] [expr {$y1 - 1.0}] [expr {$x1 + 1.0}] [expr {$y1 + 1.0}]
    rect metal7 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x0 + 1.0}] [expr {$y1 + 1.0}]
}

# Bottom plate tab sideways: Metal5 from the plate's left edge out to a via4.
proc side_tab {name y} {
    set x [expr {[get $name left] - 0.8}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [get $name left] [expr {$y + 0.4}]
    via 4 $x $y
    pad metal4 $x $y
    return $x
}

cap_block xcmb 114.0 58.0 $cm_side
cap_block xcma 114.0 96.0 $cm_side
cap xcsa 151.0 84.5 $cs_side
cap xcsb 151.0 121.7 $cs_side
cap xcvcm 151.0 60.0 $cvcm_side

# ---- Wiring between blocks -----------------------------------------------------------------------
# Metal3 runs vertically and Metal4 horizontally, each Metal4 track at a height of its own.

proc v3 {x y1 y2} {vw metal3 $x $y1 $y2}
proc h4 {y x1 x2} {hw metal4 $y $x1 $x2}
proc drop {x y} {via 2 $x $y}                 ;# Metal2 line to Metal3
proc turn {x y} {via 3 $x $y}                 ;# Metal3 to Metal4

# A vertical through every pin of net at x, and through the extra heights given.
proc vspan {net x args} {
    set ys $args
    foreach p $::pins($net) {
        lassign $p px py
        if {abs($px - $x) < 0.01} {lappend ys $py}
    }
    v3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# inputs: the fixed row's top links up to the quad's gate lines and C_F
drop $mx(inp) $l1
vspan inp $mx(inp) $l1 46.1
hw metal2 $l3 [fbx 3] $mx(inn)
drop $mx(inn) $l3
vspan inn $mx(inn) $l3 59.0

# calibration nodes: R_p's lower ends along the bottom edge to the switches
pad metal2 [fbx 1] $b3; drop [fbx 1] $b3;  v3 [fbx 1] 0.6 $b3;  turn [fbx 1] 0.6
h4 0.6 [fbx 1] $cv(cpa);  turn $cv(cpa) 0.6;  v3 $cv(cpa) 0.6 13.4
pad metal2 [fbx 18] $b3; drop [fbx 18] $b3; v3 [fbx 18] 1.2 $b3; turn [fbx 18] 1.2
h4 1.2 [fbx 18] $cv(cpb);  turn $cv(cpb) 1.2;  v3 $cv(cpb) 1.2 19.8

# vss: mirror vertical, rings and ties, the feedback rails, the control column, C_vcm
ptie [expr {$mx(vss) - 0.25}] [lindex $p_ring 1] 45.5 [expr {[lindex $p_ring 1] + 0.36}]
stack $mx(vss) [expr {[lindex $p_ring 1] + 0.18}] 1 3
ptie [expr {$mx(vss) - 0.25}] [expr {$r_tie - 0.18}] 46.2 [expr {$r_tie + 0.18}]
stack $mx(vss) $r_tie 1 3
v3 $mx(vss) 0.0 $r_tie
turn $mx(vss) 5.0; turn [fbx 0] 5.0; turn [fbx 19] 5.0; h4 5.0 [fbx 19] $mx(vss)
turn $mx(vss) 0.0; h4 0.0 $mx(vss) $cv(vss); turn $cv(vss) 0.0; v3 $cv(vss) 0.0 59.0
turn $cv(vss) 59.0; h4 59.0 $cv(vss) 158.6
bottom_tab 158.6 [get xcvcm bottom] 59.0
v3 [fbx 19] $t3 136.0; v3 $xsw(db) $t1 136.0; turn [fbx 19] 136.0; turn $xsw(db) 136.0
turn [tgx 0.18] 136.0; h4 136.0 [tgx 0.18] $xsw(db)

# vdd: along the top edge, with the control column and the CMFB pair's drains
v3 [tgx 2.98] [expr {$tg_y1 - 1.0}] 146.0; turn [tgx 2.98] 146.0
v3 $mx(vdd) $pm_tie 146.0; turn $mx(vdd) 146.0
v3 $cv(vdd) 2.2 146.0; turn $cv(vdd) 146.0
h4 146.0 [tgx 2.98] $cv(vdd)
stack $mx(cvdd) [expr {$c_y - 0.55}] 3 4; h4 [expr {$c_y - 0.55}] $mx(cvdd) $cv(vdd); turn $cv(vdd) [expr {$c_y - 0.55}]

# tails and mirror outputs
vspan t1 $mx(t1)
vspan t3 $mx(t3)
v3 $mx(t2) 2.4 31.0; turn $mx(t2) 31.0; h4 31.0 $mx(t2s) $mx(t2); turn $mx(t2s) 31.0; vspan t2 $mx(t2s) 31.0
v3 $mx(tc) 9.8 [expr {$c_y - 1.15}]
v3 $mx(tcs) 9.2 26.2
foreach net {ib_s3 ib_s2 ib_cm ib_s1 ib_ref} {
    set ys [lmap p $pins($net) {lindex $p 1}]
    v3 $mx($net) 2.0 [tcl::mathfunc::max {*}$ys]
}

# S1, S2 and S3 nodes
vspan l1n $mx(l1n)
vspan l1p $mx(l1p)
vspan x2p $mx(x2p)
vspan x2n $mx(x2n)
vspan outn $mx(outn) 125.2
vspan outp $mx(outp) 88.0

# enable: inverter to the pull-downs and up to the header's gates
hw metal2 142.78 [gx xmhdr 0] $mx(enb)
drop $mx(enb) 142.78
v3 $mx(enb) 3.4 142.78

# replica: nr from the sink to the replica string's top and xmrep's gate; ns to the divider
set y_nr [expr {[get xrr3 top] + 0.7}]
hw metal2 $y_nr [get xrr3 x] $mx(nr); drop $mx(nr) $y_nr; v3 $mx(nr) 17.2 $y_nr
hw metal2 [expr {$db - 0.6}] [get xrdb3 x] $mx(ns); drop $mx(ns) [expr {$db - 0.6}]
v3 $mx(ns) 16.6 [expr {$db - 0.6}]

# vddr: header drain, both load groups, the divider top and xmrep
drop 52.0 $rt; v3 52.0 $rt 128.6; turn 52.0 128.6
hw metal2 $r1t [get xr1b x] $mx(hvddr); drop $mx(hvddr) $r1t; v3 $mx(hvddr) $r1t [expr {$pm_y - 1.15}]
turn $mx(hvddr) 128.6
hw metal2 $dt 85.0 [get xrda1 x]; drop 85.0 $dt; v3 85.0 $dt 128.6; turn 85.0 128.6
v3 $cv(vddr) 32.8 128.6; turn $cv(vddr) 128.6
h4 128.6 52.0 $cv(vddr)

# vcm: divider, CMFB pair, switches, filter cap
set y_vcm [expr {$dt + 0.6}]
hw metal2 $y_vcm [get xrda2 x] [get xrdb1 x]; drop [get xrdb1 x] $y_vcm
hw metal2 $bt 86.9 [get xrdb1 x]; drop [get xrdb1 x] $bt
v3 [get xrdb1 x] $bt $y_vcm; turn [get xrdb1 x] 119.0
h4 119.0 [get xrdb1 x] $cv(vcm)
v3 $cv(vcm) 12.8 119.0; turn $cv(vcm) 119.0
stack $mx(cvcm) [dict get $c_levels g:vcm] 3 4; h4 [dict get $c_levels g:vcm] $mx(cvcm) $cv(vcm)
turn $cv(vcm) [dict get $c_levels g:vcm]
set x [top_tab xcvcm $cvcm_side 67.6 1.6]
turn $cv(vcm) 67.6; h4 67.6 $cv(vcm) $x

# vcmfb: diode, pair, xmpde
v3 $mx(vcmfb) 100.0 143.38; turn $mx(vcmfb) 100.0
v3 $mx(cvcmfb) [expr {$c_y - 1.75}] 100.0; turn $mx(cvcmfb) 100.0
v3 $cv(vcmfb) 26.2 100.0; turn $cv(vcmfb) 100.0
h4 100.0 $mx(vcmfb) $cv(vcmfb)

# control verticals
v3 $cv(en) 6.13 31.8
v3 $cv(cal) 11.13 23.53
v3 $cv(calb) 8.4 24.13

# scm: pair gates, sense string ends, C_s bottoms
hw metal2 $st [get xrsa6 x] $mx(scm); drop $mx(scm) $st
v3 $mx(scm) [dict get $c_levels g:scm] $st; turn $mx(scm) 83.5
h4 83.5 $mx(scm) 154.5; turn 154.5 83.5; turn 154.5 120.7; v3 154.5 83.5 120.7
bottom_tab 154.5 [get xcsa bottom] 83.5
bottom_tab 154.5 [get xcsb bottom] 120.7

# outputs: S3 drains and loads (the verticals), sense strings, C_M bottoms, C_s tops
turn $mx(outp) 88.0
pad metal2 [get xrsa1 x] $st; drop [get xrsa1 x] $st; v3 [get xrsa1 x] 88.0 $st; turn [get xrsa1 x] 88.0
side_tab xcmb3 88.0
set x [top_tab xcsa $cs_side 88.0 1.6]
h4 88.0 $mx(outp) $x
turn $mx(outn) 125.2
hw metal2 [expr {$st + 0.6}] 73.2 [get xrsb1 x]; drop 73.2 [expr {$st + 0.6}]
v3 73.2 [expr {$st + 0.6}] 125.2; turn 73.2 125.2
side_tab xcma3 125.2
set x [top_tab xcsb $cs_side 125.2 1.6]
h4 125.2 $mx(outn) $x

# Miller nodes: nulling resistors to the C_M top plates
hw metal2 $zt 58.0 58.45; drop 58.0 $zt; v3 58.0 $zt 118.0; turn 58.0 118.0
set x [top_tab xcma3 $cm_side 118.0 -1.6]
h4 118.0 58.0 $x
hw metal2 [expr {$zt + 0.6}] 59.3 59.75; drop 59.3 [expr {$zt + 0.6}]; v3 59.3 [expr {$zt + 0.6}] 80.0; turn 59.3 80.0
set x [top_tab xcmb3 $cm_side 80.0 -1.6]
h4 80.0 59.3 $x

# trim bits down to the bottom edge
for {set i 0} {$i < 4} {incr i} {v3 $xg(g$i) 2.0 [expr {$tg_y0 + 3.8}]}

# ---- Ports, in the order of the schematic's .subckt line -----------------------------------------
set ports [list \
    vdd   60.0 146.0 metal4    vss   60.0 0.0 metal4      en    $cv(en) 20.0 metal3 \
    inp   $mx(inp) 40.0 metal3 inn   $mx(inn) 42.0 metal3 outp  $mx(outp) 100.0 metal3 \
    outn  $mx(outn) 100.0 metal3 fbp $xg(outb) 60.0 metal3 fbn $xg(outa) 48.0 metal3 \
    cal   $cv(cal) 20.0 metal3  g3 $xg(g3) 3.0 metal3     g2 $xg(g2) 3.0 metal3 \
    g1    $xg(g1) 3.0 metal3    g0 $xg(g0) 3.0 metal3     l1p $mx(l1p) 50.0 metal3 \
    l1n   $mx(l1n) 50.0 metal3  ib_s1 $mx(ib_s1) 3.0 metal3 ib_s2 $mx(ib_s2) 3.0 metal3 \
    ib_s3 $mx(ib_s3) 3.0 metal3 ib_cm $mx(ib_cm) 3.0 metal3 ib_ref $mx(ib_ref) 3.0 metal3 \
    vcm   $cv(vcm) 50.0 metal3  vcmfb $cv(vcmfb) 50.0 metal3 vgl [gx xmpl 1] [expr {$pm_top + 0.55}] metal2]
foreach {name x y layer} $ports {
    box $x $y $x $y
    label $name c $layer
    port make
}

# ---- Write ---------------------------------------------------------------------------------------
foreach c $cuts {rect {*}$c}
select top cell
writeall force
gds write gurmic_tia_raw.gds
quit -noprompt
