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
set s2_w      1.0     ;# xm2a/xm2b: 4 um each in four 1 um fingers, common centroid
set s2_l      0.5
set s3_w      1.0     ;# xm3a/xm3b: 5 fingers each, interleaved
set s3_l      0.5
set mir_w     2.0     ;# every mirror finger, L = 1
set mir_l     1.0
set load_w    10.0    ;# xmpa/xmpb 8 fingers, xmpd 2 fingers, L = 1
set load_l    1.0
set hdr_w     10.0    ;# xmhdr 4 fingers, L = 0.5
set hdr_l     0.5
set cm_w      1.0     ;# xmc1/xmc2: 4 um each in four 1 um fingers, common centroid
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

# ---- Placement -----------------------------------------------------------------------------------
# Lower-left corner of each block, unless its comment names another reference point.

#   block      x        y
set placement {
    strings    40.0     6.0     ;# right end of the fixed R_F row, lower end of its segments
    trim       3.6      41.09   ;# switch rows, bit 0 of side a lowest
    cf_a       30.5     47.0
    cf_b       30.5     61.5
    mirrors    44.0     1.0     ;# left end of the rows, centre of the lowest tie
    quad       46.0     32.97
    pairs      46.0     63.5
    cmfb       77.0     42.0
    res        46.8     71.0    ;# centre line of the first strip, lower end of the row
    loads      46.0     131.55
    control    98.0     2.0     ;# NMOS column, lowest row
    cvcm       115.0    40.0
    cs_a       115.0    81.5
    cs_b       115.0    100.9
    cm_b       129.0    58.0
    cm_a       129.0    96.0
    ports      -        2.0     ;# lower end of the bit and bias inputs
}
foreach line [split $placement \n] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {[llength $line] == 3} {lassign $line block px py; set origin($block) [list $px $py]}
}
proc at {block axis} {lindex $::origin($block) [expr {$axis eq "x" ? 0 : 1}]}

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

# A line of one metal through points at one height; a single point becomes a pad, since a
# line's end caps alone are under the minimum area.
proc line {layer y xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$hi - $lo < 0.2} {pad $layer $lo $y} else {hw $layer $y $lo $hi}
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

proc get {name key} {dict get $::dev($name) $key}
proc sx {name i} {expr {[get $name x] + $i * [get $name pitch]}}
proc gx {name j} {expr {[get $name x] + ($j + 0.5) * [get $name pitch]}}

# An end strip joins the gate pad beside it in Metal1, over the channel: a diode at the left
# end, a dummy at either.
proc diode {name {end left}} {
    set top [expr {[get $name centre] + [get $name w] / 2.0}]
    set nf  [get $name nf]
    if {$end eq "left"} {
        set x1 [expr {[sx $name 0] - 0.13}]; set x2 [gx $name 0]
    } else {
        set x1 [gx $name [expr {$nf - 1}]]; set x2 [expr {[sx $name $nf] + 0.13}]
    }
    rect metal1 $x1 [expr {$top - 0.3}] $x2 [expr {[get $name gate] + 0.08}]
}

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

proc pring {x1 y1 x2 y2} {
    ptie $x1 $y1 $x2 [expr {$y1 + 0.36}]
    ptie $x1 [expr {$y2 - 0.36}] $x2 $y2
    ptie $x1 $y1 [expr {$x1 + 0.36}] $y2
    ptie [expr {$x2 - 0.36}] $y1 $x2 $y2
}

# ---- Tracks --------------------------------------------------------------------------------------
# Every wire between blocks is a Metal3 vertical or a Metal4 track. Within a row each vertical
# turns onto each Metal4 track; a vertical spans its pins and turns, a Metal4 track its turns
# and its Metal4 pins (capacitor tabs). A label names an entry that blocks reach by name, and
# @name puts a vertical on that device's centre line. The pairs in "matched" get verticals of
# equal span, so that each side of a pair has the same neighbours over the same length.

set fb_step {0 0.8 1.6 2.8 3.6 4.4 5.2 6.0 6.8 7.6 8.4 9.2 10.0 10.8 11.6 12.4 13.2 14.0 14.8 15.6}
proc fbx {p} {expr {[at strings x] - [lindex $::fb_step $p]}}
proc tgx {dx} {expr {[at trim x] + $dx}}

# switched segments: rs3 above rf8 of its side, rs2..rs0 stacked beside it, dummies outside
set sw_columns {da {18 -2.0} a {18 -1.2} rs3a {18 0.0} rs3b {17 0.0} b {17 1.2} db {17 2.0}}
proc swx {column} {
    lassign [dict get $::sw_columns $column] p dx
    expr {[fbx $p] + $dx}
}
proc chx {k} {expr {[swx da] - 0.6 * $k}}        ;# trim channel, leftwards from the da rail

#   route          Metal3 x                                         Metal4 y
set tracks [subst {
    inp            {[fbx 1]}                                        {58.8}
    inn            {[fbx 2]}                                        {60.9}
    cpa            {rp:[fbx 1] sw:106.8}                            {1.2}
    cpb            {rp:[fbx 2] sw:107.4}                            {2.4}

    g0             {[tgx 10.6]}                                     {}
    g1             {[tgx 11.2]}                                     {}
    g2             {[tgx 11.8]}                                     {}
    g3             {[tgx 12.4]}                                     {}
    fbp            {[chx 1]}                                        {67.1}
    s1b            {[chx 2]}                                        {}
    s2b            {[chx 3]}                                        {}
    s3b            {[chx 4]}                                        {}
    f8b            {[chx 5]}                                        {}
    f8a            {[chx 6]}                                        {}
    s3a            {[chx 7]}                                        {}
    s2a            {[chx 8]}                                        {}
    s1a            {[chx 9]}                                        {}
    fbn            {[chx 10]}                                       {52.6}

    vss.rails      {mirror:41.0 right:[fbx 0] left:[fbx 19] da:[swx da]} {5.0}
    vss.bottom     {mirror:41.0 control:109.8}                      {0.0 3.6}
    vss.cvcm       {control:109.8}                                  {cvcm:39.0}
    vss.trim       {trim:[tgx 0.18] shield:[chx 11] da:[swx da] db:[swx db]} {136.0}
    vdd.top        {trim:[tgx 2.98] loads:45.0 control:110.4}       {146.0}
    vdd.cmfb       {cmfb:84.6 control:110.4}                        {40.6}
    vddr           {s2load:@xr2b s1load:75.0 divider:85.0 control:109.2} {128.6}

    t1             {42.2}                                           {}
    t3             {41.6}                                           {}
    t2             {mirror:93.6 pair:60.8}                          {31.0}
    tc             {94.2}                                           {}
    tcs            {94.8}                                           {}
    ib_s3          {90.0}                                           {}
    ib_s2          {90.6}                                           {}
    ib_cm          {91.2}                                           {}
    ib_s1          {91.8}                                           {}
    ib_ref         {92.4}                                           {}
    enb            {93.0}                                           {}
    nr             {95.4}                                           {}
    ns             {96.0}                                           {}

    l1n            {60.2}                                           {}
    l1p            {61.4}                                           {}
    x2p            {55.4}                                           {}
    x2n            {56.0}                                           {}
    outn           {43.4}                                           {104.4}
    outp           {44.0}                                           {85.0}
    za             {@xrza}                                          {100.4}
    zb             {@xrzb}                                          {89.0}
    scm            {83.2}                                           {low:80.9 high:108.5}
    vcmfb          {loads:61.7 cmfb:84.0 control:108.6}             {94.7}
    vcm            {cmfb:85.2 control:108.0}                        {47.6}
    vcm.divider    {divider:@xrdb1 control:108.0}                   {119.0}

    en             {105.0}                                          {}
    cal            {105.6}                                          {}
    calb           {106.2}                                          {}
}]
set matched {{inp inn} {cpa cpb} {fbn fbp} {s1a s1b} {s2a s2b} {s3a s3b} {f8a f8b}}

proc track_value {entry} {
    set value [lindex [split $entry :] end]
    if {[string index $value 0] eq "@"} {return [get [string range $value 1 end] x]}
    return $value
}
proc track_find {net label axis} {
    foreach {name xs ys} $::tracks {
        if {[lindex [split $name .] 0] ne $net} continue
        foreach entry [expr {$axis eq "x" ? $xs : $ys}] {
            set parts [split $entry :]
            if {$label eq "" || ([llength $parts] == 2 && [lindex $parts 0] eq $label)} {
                return [track_value $entry]
            }
        }
    }
    error "no track for $net $label"
}
proc x3 {net {label ""}} {track_find $net $label x}
proc y4 {net {label ""}} {track_find $net $label y}

# Points where blocks land on a net's vertical (with their own via2) or on its Metal4 track.
proc pin {net x y} {lappend ::pins($net) [list $x $y]}
proc pin4 {net x y} {lappend ::pins4($net) [list $x $y]}

# A Metal2 line from x to the net's vertical, with the via2 there.
proc reach {net x y {label ""}} {
    set xv [x3 $net $label]
    line metal2 $y [list $x $xv]
    via 2 $xv $y
    pin $net $xv $y
}

# ---- Feedback networks: R_F strings ---------------------------------------------------------------
# Positions count from the right end of the fixed row (0) leftwards: a dummy, R_p a and R_p b,
# the two strings ABBA, a dummy. Strips of one length sit 0.8 um apart, so that their rhigh
# implants merge; where the ends do not line up the step is 1.2 um, because a salicide block
# must clear a neighbour's head by 0.2 um. R_p a and R_p b each reach their string's first
# segment over two positions, one link level apart.

set fb_y0 [at strings y]
set fixed {xrfd0 xrpa xrpb xrf1a xrf1b xrf2b xrf2a xrf3a xrf3b xrf4b xrf4a xrf5a xrf5b xrf6b xrf6a \
           xrf7a xrf7b xrf8b xrf8a xrfd19}
for {set p 0} {$p < 20} {incr p} {
    if {$p <= 2} {
        res [lindex $fixed $p] [fbx $p] [expr {$fb_y0 + $rf_l - $rp_l}] $rf_w $rp_l
    } else {
        res [lindex $fixed $p] [fbx $p] $fb_y0 $rf_w $rf_l
    }
}

# links above and below
set top [get xrf1a top]
set l1 [expr {$top + 0.7}]; set l2 [expr {$l1 + 0.6}]
foreach {a b level} {1 3 l1  6 7 l1  10 11 l1  14 15 l1  2 4 l2  5 8 l2  9 12 l2  13 16 l2} {
    set y [set $level]
    rend [lindex $fixed $a] top $y
    rend [lindex $fixed $b] top $y
    hw metal2 $y [fbx $a] [fbx $b]
}
foreach net {inp inn} y [list $l1 $l2] {
    via 2 [x3 $net] $y
    pin $net [x3 $net] $y
}

set bottom [get xrf1a bottom]
set b1 [expr {$bottom - 0.7}]; set b2 [expr {$b1 - 0.6}]; set b3 [expr {[get xrpa bottom] - 0.7}]
foreach {a b level} {4 5 b1  8 9 b1  12 13 b1  16 17 b1  3 6 b2  7 10 b2  11 14 b2  15 18 b2} {
    set y [set $level]
    rend [lindex $fixed $a] bottom $y
    rend [lindex $fixed $b] bottom $y
    hw metal2 $y [fbx $a] [fbx $b]
}
foreach name {xrpa xrpb} net {cpa cpb} {
    set x [rend $name bottom $b3]
    pad metal2 $x $b3
    via 2 $x $b3
    pin $net $x $b3
}

# switched segments: rs3 straight above rf8, rs2..rs0 stacked in the next column out, and
# dummies stacked alike at both ends
set sw_y0 [expr {$fb_y0 + $rf_l + 0.86 + 5.3}]
set gap   [expr {($rs3_l - $rs2_l - $rs1_l - $rs0_l - 1.72) / 2.0}]
set sw_y1 [expr {$sw_y0 + $rs0_l + 0.86 + $gap}]
set sw_y2 [expr {$sw_y1 + $rs1_l + 0.86 + $gap}]
foreach column [dict keys $sw_columns] {set xsw($column) [swx $column]}
res xrs3a $xsw(rs3a) $sw_y0 $rf_w $rs3_l
res xrs3b $xsw(rs3b) $sw_y0 $rf_w $rs3_l
foreach column {a b da db} {
    res xrs0$column $xsw($column) $sw_y0 $rf_w $rs0_l
    res xrs1$column $xsw($column) $sw_y1 $rf_w $rs1_l
    res xrs2$column $xsw($column) $sw_y2 $rf_w $rs2_l
}

# f8: rf8's upper end straight into rs3's lower end; fb: rs0's lower end
set z1 [expr {$top + 2.5}]; set z2 [expr {$z1 + 0.6}]; set z3 [expr {$z2 + 0.6}]; set z4 [expr {$z3 + 0.6}]
foreach side {a b} out {fbn fbp} zf {z1 z2} zo {z3 z4} {
    set x $xsw(rs3$side)
    rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] [get xrs3$side bottom]
    via 1 $x [set $zf]
    reach f8$side $x [set $zf]
    reach $out [rend xrs0$side bottom [set $zo]] [set $zo]
}

# s1, s2: straight links up the column, each with a via to its own level
foreach side {a b} shift {-0.3 0.3} {
    foreach lower {xrs0 xrs1} upper {xrs1 xrs2} node {s1 s2} {
        set ya [get $lower$side top]
        set yb [get $upper$side bottom]
        rect metal1 [expr {$xsw($side) - 0.13}] $ya [expr {$xsw($side) + 0.13}] $yb
        set y [expr {($ya + $yb) / 2.0 + $shift}]
        via 1 $xsw($side) $y
        reach $node$side $xsw($side) $y
    }
}

# s3: upper ends of rs3 and rs2
set swtop [get xrs3a top]
set t1 [expr {$swtop + 0.7}]; set t2 [expr {$t1 + 0.6}]; set t3 [expr {$t2 + 0.6}]
foreach side {a b} y [list $t1 $t2] {
    rend xrs3$side top $y
    rend xrs2$side top $y
    hw metal2 $y $xsw(rs3$side) $xsw($side)
    reach s3$side $xsw($side) $y
}

# Dummies: every end to a vss rail over the column. The taps of s3 cross the left column at
# t1 and t2, so its dummies' upper ends stop at t3.
proc dummy_ends {name {ytop ""} {ybottom ""}} {
    set x [get $name x]
    foreach end {top bottom} sign {1 -1} y [list $ytop $ybottom] {
        if {$y eq ""} {set y [expr {[get $name $end] + $sign * 0.6}]}
        stub $x [get $name $end] $y
        stack $x $y 2 3
        pin vss $x $y
    }
}
dummy_ends xrfd0
dummy_ends xrfd19
foreach column {da db} top_end [list $t3 $t1] {
    dummy_ends xrs0$column "" [expr {$sw_y0 - 0.45}]
    dummy_ends xrs1$column
    dummy_ends xrs2$column $top_end
}

# The channel between the trim rows and the strings is bounded by the left dummies' rail and
# a shield, both down to the lowest tap.
pin vss [x3 vss shield] $z1
pin vss [x3 vss da] $z1

# ---- Feedback networks: trim switches and their inverters ----------------------------------------
# One row a switch, bit 0 at the bottom, sides alternating. From the left: vss tie, inverter NMOS,
# an n-well with the vdd tie, inverter PMOS and switch PMOS, then the switch NMOS and the channel
# of Metal3 verticals: gate bits, the shield, then the string nodes, side a mirrored about the
# middle onto side b.

set tg_y0 [at trim y]
set tg_pitch 12.0
set tg_nodes {0 {s1 out} 1 {s2 s1} 2 {s3 s2} 3 {f8 s3}}
proc node {name side} {
    if {$name eq "out"} {return [expr {$side eq "a" ? "fbn" : "fbp"}]}
    return $name$side
}

for {set r 0} {$r < 8} {incr r} {
    set i    [expr {$r / 2}]
    set side [expr {$r % 2 ? "b" : "a"}]
    set yb   [expr {$tg_y0 + $r * $tg_pitch}]
    set p1   [expr {$yb + 0.4}]
    set p2   [expr {$yb + 1.0}]
    set yd   [expr {$yb + 1.5}]
    lassign [dict get $tg_nodes $i] na nb
    set na [node $na $side]
    set nb [node $nb $side]

    mos xmig${i}_n$side nmos [tgx 1.0] $yd $invn_w $invn_l 1
    mos xmig${i}_p$side pmos [tgx 3.6] $yd $invp_w $invp_l 1
    mos xtp$i$side      pmos [tgx 6.1] $yd $tgp_w $tg_l 1
    mos xtn$i$side      nmos [tgx 8.7] $yd $tgn_w $tg_l 1

    # switch: node A on the lower level, node B on the upper
    sd xtp$i$side 0 $p1; sd xtn$i$side 0 $p1; reach $na [sx xtp$i$side 0] $p1
    sd xtp$i$side 1 $p2; sd xtn$i$side 1 $p2; reach $nb [sx xtp$i$side 1] $p2

    # inverter: output on the lower level to its own vertical, supplies on the upper
    sd xmig${i}_n$side 1 $p1; sd xmig${i}_p$side 1 $p1
    hw metal2 $p1 [sx xmig${i}_n$side 1] [tgx 5.8]
    via 2 [tgx 5.8] $p1
    sd xmig${i}_n$side 0 $p2; reach vss [sx xmig${i}_n$side 0] $p2 trim
    sd xmig${i}_p$side 0 $p2; reach vdd [sx xmig${i}_p$side 0] $p2 trim

    # gates
    set gi [expr {$yb + 3.8}]
    set gn [expr {$yd + $tgn_w + 0.55 + 0.55}]
    set gp [expr {$yd + $tgp_w + 0.68 + 0.55}]
    gt xmig${i}_n$side 0 $gi; gt xmig${i}_p$side 0 $gi
    reach g$i [gx xmig${i}_n$side 0] $gi
    gt xtn$i$side 0 $gn; reach g$i [gx xtn$i$side 0] $gn
    gt xtp$i$side 0 $gp; hw metal2 $gp [tgx 5.8] [gx xtp$i$side 0]; via 2 [tgx 5.8] $gp
    vw metal3 [tgx 5.8] $p1 $gp

    # tie stacks on the supply verticals
    stack [x3 vss trim] [expr {$yb + 6.0}] 1 3
    stack [x3 vdd trim] [expr {$yb + 6.0}] 1 3
}
set tg_y1 [expr {$tg_y0 + 8 * $tg_pitch}]
ptie [tgx 0.0] $tg_y0 [tgx 0.36] [expr {$tg_y1 - 0.6}]
ntie [tgx 2.8] $tg_y0 [tgx 3.16] [expr {$tg_y1 - 0.6}]
rect nwell [tgx 2.3] [expr {$tg_y0 - 0.3}] [tgx 8.1] [expr {$tg_y1 - 0.3}]
foreach i {0 1 2 3} {pin g$i [x3 g$i] [at ports y]}

# ---- Capacitor terminals -------------------------------------------------------------------------

# Top plate: a TopMetal1 tab from the plate's centre line out past the Metal5 plate (dx < 0
# leftwards) to a TopVia1 on an island of Metal5, with a via4 to Metal4 beyond it.
proc top_tab {name net y dx} {
    set edge [expr {$dx < 0 ? [get $name left] : [get $name right]}]
    set inner [expr {$dx < 0 ? [get $name left] + 1.0 : [get $name right] - 1.0}]
    set xv5 [expr {$edge + $dx}]
    set xv4 [expr {$xv5 + ($dx < 0 ? -0.8 : 0.8)}]
    rect metal6 $inner [expr {$y - 0.82}] [expr {$xv5 - 0.63 * ($dx < 0 ? 1 : -1)}] [expr {$y + 0.82}]
    rect metal5 [expr {min($xv5, $xv4) - 0.31}] [expr {$y - 0.31}] [expr {max($xv5, $xv4) + 0.31}] [expr {$y + 0.31}]
    cut via5 [expr {$xv5 - 0.31}] [expr {$y - 0.31}] [expr {$xv5 + 0.31}] [expr {$y + 0.31}]
    via 4 $xv4 $y
    pad metal4 $xv4 $y
    pin4 $net $xv4 $y
}

# Bottom plate: a Metal5 tab from the plate's lower (or upper) edge to a via4 at y.
proc bottom_tab {name net x y} {
    set y0 [expr {$y < [get $name bottom] ? [get $name bottom] : [get $name top]}]
    rect metal5 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$y + ($y < $y0 ? -0.4 : 0.4)}]
    via 4 $x $y
    pad metal4 $x $y
    pin4 $net $x $y
}

# Bottom plate sideways: Metal5 from the plate's left edge out to a via4.
proc side_tab {name net y} {
    set x [expr {[get $name left] - 0.8}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [get $name left] [expr {$y + 0.4}]
    via 4 $x $y
    pad metal4 $x $y
    pin4 $net $x $y
}

# ---- C_F: above the fixed R_F row, over the inputs -----------------------------------------------
# The bottom-plate tabs face each other across the gap, so that inp and inn rise equally far.

cap xcfa [at cf_a x] [at cf_a y] $cf_side
cap xcfb [at cf_b x] [at cf_b y] $cf_side
bottom_tab xcfa inp [x3 inp] [y4 inp]
bottom_tab xcfb inn [x3 inn] [y4 inn]
top_tab xcfa fbn [y4 fbn] -1.6
top_tab xcfb fbp [y4 fbp] -1.6

# ---- Amplifier: current mirrors ------------------------------------------------------------------
# Four rows of L = 1 um mirrors, sources shared with their neighbours. Each diode sits at the
# end of its copies, with its power-down pull-down beside it, drains joined in Metal1. Below
# each row: vss (nearest), the tail drain, then a second drain net; above: two gate levels and
# enb. Tail drains t1 and t3 leave to the left, everything else to the right.

set my0 [at mirrors y]
set mpitch 7.4
proc my {r dy} {expr {$::my0 + $r * $::mpitch + $dy}}
proc mirx {dx} {expr {[at mirrors x] + $dx}}

# rows: {name x nf strip nets, left to right}, x from the rows' left end
set mirrors {
    0 {xpd3 0.0 pd {vss ib_s3}  xm3ta 1.4 19 {ib_s3 vss t3 vss}  xpd2 28.6 pd {vss ib_s2}  xm2t 29.8 9 {ib_s2 vss t2 vss}}
    1 {xm3tb 1.4 19 {vss t3}  xpdc 28.6 pd {vss ib_cm}  xmdc 29.8 1 {ib_cm vss}  xmct 32.1 9 {tc tcs}}
    2 {xpd1 0.0 pd {vss ib_s1}  xm1ta 1.4 18 {ib_s1 vss t1 vss}  xpdr 27.2 pd {vss ib_ref}  xmdr 28.4 2 {ib_ref vss nr}  xmrs2 32.1 3 {ns vss}}
    3 {xm1tb 1.4 18 {vss t1}}
}
# gate nets and the level each row's devices use (the left device the upper one)
set mgate {xm3ta {ib_s3 6.1} xm2t {ib_s2 5.5} xm3tb {ib_s3 6.1} xmdc {ib_cm 5.5} xmct {ib_cm 5.5}
           xm1ta {ib_s1 6.1} xmdr {ib_ref 5.5} xmrs2 {ib_ref 5.5} xm1tb {ib_s1 6.1}}
set mlevel {vss 2.0 t3 1.4 t1 1.4 t2 1.4 tc 1.4 nr 1.4 tcs 0.8 ns 0.8}
set mtie_end 44.9                          ;# right end of the row ties, from the rows' left end

# The strip pattern repeats its last two entries: {ib vss t vss} is a diode, then copies.
proc strip_net {pattern i} {
    if {$i < [llength $pattern]} {return [lindex $pattern $i]}
    set n [llength $pattern]
    return [lindex $pattern [expr {$n - 2 + ($i - $n) % 2}]]
}

foreach {r row} $mirrors {
    set yd [my $r 2.4]
    set spans {}
    foreach {name dx nf pattern} $row {
        if {$nf eq "pd"} {
            mos $name nmos [mirx $dx] $yd $pd_w $pd_l 1
        } else {
            mos $name nmos [mirx $dx] $yd $mir_w $mir_l $nf
        }
    }
    foreach {name dx nf pattern} $row {
        if {$nf eq "pd"} {
            # pull-down: source to vss, drain bridged to the diode strip beside it, gate to enb
            sd $name 0 [my $r 2.0]
            dict lappend spans vss [sx $name 0]
            set yb [get $name centre]
            rect metal1 [sx $name 1] [expr {$yb - 0.13}] [expr {[sx $name 1] + 0.8}] [expr {$yb + 0.13}]
            gt $name 0 [my $r 6.7]
            dict lappend spans enb:6.7 [gx $name 0]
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
        lassign [split $key :] net level
        if {$level eq ""} {set level [dict get $mlevel $net]}
        set xv [expr {$net eq "vss" ? [x3 vss mirror] : [x3 $net]}]
        set y [my $r $level]
        line metal2 $y [concat $xs $xv]
        via 2 $xv $y
        pin $net $xv $y
    }
    # substrate tie under the row, to the vss vertical
    ptie [expr {[x3 vss mirror] - 0.25}] [my $r -0.18] [mirx $mtie_end] [my $r 0.18]
    stack [x3 vss mirror] [my $r 0] 1 3
    pin vss [x3 vss mirror] [my $r 0]
}
ptie [expr {[x3 vss mirror] - 0.25}] [my 4 -0.18] [mirx $mtie_end] [my 4 0.18]
stack [x3 vss mirror] [my 4 0] 1 3
pin vss [x3 vss mirror] [my 4 0]
foreach net {ib_s3 ib_s2 ib_cm ib_s1 ib_ref} {pin $net [x3 $net] [at ports y]}

# Strips and gates of one device to their levels; levels maps a net (g:net for gates) to a
# height, and net/tag draws a second line of that net at a level of its own. A "-" gate is a
# dummy's, tied by its own jumper.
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
        if {$net ne "-"} {
            gt $name $j [dict get $levels g:$net]
            dict lappend spans g:$net [gx $name $j]
        }
        incr j
    }
    return $spans
}

# Each net's line spans its terminals and reaches out to its vertical, if reach names one.
proc lines {spans levels reach} {
    dict for {key xs} $spans {
        set y [dict get $levels $key]
        set net [lindex [split [string map {g: {}} $key] /] 0]
        if {[dict exists $reach $net]} {
            set xv [dict get $reach $net]
            lappend xs $xv
            via 2 $xv $y
            pin $net $xv $y
        }
        line metal2 $y $xs
    }
}
proc merge {a b} {
    dict for {key xs} $b {dict lappend a $key {*}$xs}
    return $a
}

# A pair drawn D AA BB BB AA D. A's outer halves take the lowest and the highest gate level and
# meet on A's vertical, B takes the middle one. B's line is stretched to the length of A's two
# lines together, so both gate nets carry the same Metal1 and Metal2; that holds only while
# both verticals lie between A's halves.
proc centroid_pair {name strips a b levels reach} {
    foreach net [list $a $b] {
        set x [dict get $reach $net]
        if {$x < [gx $name 2] || $x > [gx $name 7]} {error "vertical of $net lies outside $name's middle"}
    }
    set spans [wire_mos $name $strips [list - $a/low $a/low $b $b $b $b $a/high $a/high -] $levels]
    dict lappend spans g:$b [expr {[gx $name 1] - 0.15}] [expr {[gx $name 8] + 0.15}]
    lines $spans $levels $reach
}

# ---- Amplifier: S1 cross-quad --------------------------------------------------------------------
# Two rows of six fingers, dummy at each end (all terminals on t1): A A B B below, B B A A
# above, the upper row flipped so that both rows' gates meet in the middle next to the inputs.

set q_x  [at quad x]
set q_y1 [at quad y]
set q_y2 [expr {$q_y1 + $s1_w + 0.55 + 3.8}]
mos xm1q1 nmos $q_x $q_y1 $s1_w $s1_l 6
mos xm1q2 nmos $q_x $q_y2 $s1_w $s1_l 6 1
set q_top [get xm1q2 top]
set reach [dict create t1 [x3 t1] l1n [x3 l1n] l1p [x3 l1p] inp [x3 inp] inn [x3 inn]]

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
set q_ring [list [expr {$q_x - 1.4}] [my 4 -0.18] [expr {$q_x + 6.76}] [expr {$q_top + 2.55}]]
pring {*}$q_ring
lassign $q_ring x1 y1
ptie [expr {[x3 vss mirror] - 0.25}] $y1 [expr {$x1 + 0.1}] [expr {$y1 + 0.36}]
stack [x3 vss mirror] [expr {$y1 + 0.18}] 1 3
pin vss [x3 vss mirror] [expr {$y1 + 0.18}]

# ---- Amplifier: S3 and S2 pairs ------------------------------------------------------------------
# S3 interleaved A BB AA BB AA B in one diffusion. S2 is D AA BB BB AA D in 1 um fingers, each
# pair of fingers around a drain strip of its own, so both devices have two inner drains and one
# centroid. The dummies sit on the tail t2 with their gates jumpered to it, because a dummy
# beside a drain would have to be shorted drain to gate to drop out of LVS, and Magic then gives
# that net's whole Metal1 area to the dummy as junction. Drains below, gates above.

set p_x [at pairs x]
set p_y [at pairs y]
mos xm3 nmos $p_x $p_y $s3_w $s3_l 10
mos xm2 nmos [expr {$p_x + 10.2}] $p_y $s2_w $s2_l 10
diode xm2 left; diode xm2 right
set gtop [expr {$p_y + $s2_w + 0.55}]
set levels [dict create t3 [expr {$p_y - 0.55}] outn [expr {$p_y - 1.15}] outp [expr {$p_y - 1.75}] \
    t2 [expr {$p_y - 0.55}] x2p [expr {$p_y - 1.15}] x2n [expr {$p_y - 1.75}] \
    g:x2p [expr {$gtop + 0.55}] g:x2n [expr {$gtop + 1.15}] \
    g:l1n/low [expr {$gtop + 0.55}] g:l1p [expr {$gtop + 1.15}] g:l1n/high [expr {$gtop + 1.75}]]
lines [wire_mos xm3 {outn t3 outp t3 outn t3 outp t3 outn t3 outp} {x2p x2n x2n x2p x2p x2n x2n x2p x2p x2n} $levels] \
    $levels [dict create t3 [x3 t3] outn [x3 outn] outp [x3 outp] x2p [x3 x2p] x2n [x3 x2n]]
centroid_pair xm2 {t2 t2 x2p t2 x2n t2 x2n t2 x2p t2 t2} l1n l1p $levels \
    [dict create t2 [x3 t2 pair] x2p [x3 x2p] x2n [x3 x2n] l1n [x3 l1n] l1p [x3 l1p]]
set p_ring [list [expr {$p_x - 0.8}] [expr {$p_y - 2.5}] [expr {[get xm2 right] + 0.74}] [expr {$gtop + 2.45}]]
pring {*}$p_ring
lassign $p_ring x1 y1
ptie [expr {[x3 vss mirror] - 0.25}] $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.36}]
stack [x3 vss mirror] [expr {$y1 + 0.18}] 1 3
pin vss [x3 vss mirror] [expr {$y1 + 0.18}]

# ---- Amplifier: resistors ------------------------------------------------------------------------
# Loads, replica and nulling resistors stand on one baseline above the pairs. A dummy is
# strapped end to end in Metal1 over its body and tied at its lower end to the substrate tie
# below the row.

set r_y0 [at res y]
set r_tie [expr {$r_y0 - 2.6}]
proc resx {dx} {expr {[at res x] + $dx}}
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
            pin $net $x $y
        }
        line metal2 $y $xs
    }
}

# S2 loads with the replica copies either side: D rr0 rr1 r2a r2b rr2 rr3 D
set k 0
foreach name {xr2d0 xrr0 xrr1 xr2a xr2b xrr2 xrr3 xr2d1} {
    res $name [resx [expr {1.3 * $k}]] $r_y0 $r2_w $r2_l
    incr k
}
dummy_strap xr2d0; dummy_strap xr2d1
set rb [expr {[get xr2a bottom] - 0.55}]
set rt [expr {[get xr2a top] + 0.7}]
links [list x2p $rb {xr2a bottom} x2n [expr {$rb - 0.6}] {xr2b bottom} \
    nr1 [expr {$rb - 1.2}] {xrr0 bottom xrr1 bottom} nr3 [expr {$rb - 1.2}] {xrr2 bottom xrr3 bottom} \
    vddr $rt {xrr0 top xr2a top xr2b top} nr $rt {xrr3 top} nr2 [expr {$rt + 0.6}] {xrr1 top xrr2 top}] \
    [dict create x2p [x3 x2p] x2n [x3 x2n] vddr [x3 vddr s2load] nr [x3 nr]]

# nulling resistors
res xrza [resx 11.2] $r_y0 $rz_w $rz_l
res xrzb [resx 12.5] $r_y0 $rz_w $rz_l
links [list x2p $rb {xrza bottom} x2n [expr {$rb - 0.6}] {xrzb bottom}] [dict create x2p [x3 x2p] x2n [x3 x2n]]
set zt [expr {[get xrza top] + 0.7}]
links [list za $zt {xrza top} zb [expr {$zt + 0.6}] {xrzb top}] [dict create za [x3 za] zb [x3 zb]]

# S1 loads: D r1a r1b D
set k 0
foreach name {xr1d0 xr1a xr1b xr1d1} {
    res $name [resx [expr {16.8 + 2.3 * $k}]] $r_y0 $r1_w $r1_l
    incr k
}
dummy_strap xr1d0; dummy_strap xr1d1
links [list l1n $rb {xr1a bottom} l1p [expr {$rb - 0.6}] {xr1b bottom}] [dict create l1n [x3 l1n] l1p [x3 l1p]]
set r1t [expr {[get xr1a top] + 0.7}]
links [list vddr $r1t {xr1a top xr1b top}] [dict create vddr [x3 vddr s1load]]

# CMFB sense resistors, six pieces a side, ABBA: both ends of each string at the top. The
# outputs run left at the top to the output verticals, both the same way.
set sense {xrsd0 xrsa1 xrsb1 xrsb2 xrsa2 xrsa3 xrsb3 xrsb4 xrsa4 xrsa5 xrsb5 xrsb6 xrsa6 xrsd13}
set k 0
foreach name $sense {
    res $name [resx [expr {26.2 + 0.8 * $k}]] $r_y0 $rsense_w $rsense_l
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
    a56 [expr {$sb - 0.6}] {xrsa5 bottom xrsa6 bottom}] \
    [dict create outp [x3 outp] outn [x3 outn] scm [x3 scm]]

# V_CM divider: rda in two pieces (vddr and vcm at the top), rdb in three (vcm at the top,
# ns at the bottom)
set x0 [resx [expr {26.2 + 0.8 * 13 + 1.2}]]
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
    ns [expr {$db - 0.6}] {xrdb3 bottom}] \
    [dict create vddr [x3 vddr divider] vcm [x3 vcm divider] ns [x3 ns]]

# substrate tie under the whole row, to the vss vertical
ptie [expr {[x3 vss mirror] - 0.25}] [expr {$r_tie - 0.18}] [expr {$x0 + 5.6}] [expr {$r_tie + 0.18}]
stack [x3 vss mirror] $r_tie 1 3
pin vss [x3 vss mirror] $r_tie

# ---- Amplifier: PMOS loads and header ------------------------------------------------------------
# One diffusion: dummy, then pairs of fingers around each drain in the order A B A B D B A B A
# (A = xmpa on outn, B = xmpb on outp, D = the CMFB diode xmpd), then a dummy: the loads and
# their mirror share one centroid. The header sits beside it. Drains below, gates above. The
# output lines lie between the vdd line and a second vdd line, so that each has the other
# and a supply beside it.

set pm_y [at loads y]
mos xmpl  pmos [at loads x] $pm_y $load_w $load_l 20
mos xmhdr pmos [expr {[at loads x] + 29.3}] $pm_y $hdr_w $hdr_l 4
set pm_top [get xmpl top]
set levels [dict create vdd [expr {$pm_y - 0.55}] outn [expr {$pm_y - 1.15}] outp [expr {$pm_y - 1.75}] \
    vcmfb [expr {$pm_y - 2.95}] vddr [expr {$pm_y - 1.15}] \
    g:vgl [expr {$pm_top + 0.55}] g:vcmfb [expr {$pm_top + 1.15}] g:vdd [expr {$pm_top + 1.75}] \
    g:enb [expr {$pm_top + 0.55}]]
set spans [wire_mos xmpl {vdd vdd outn vdd outp vdd outn vdd outp vdd vcmfb vdd outp vdd outn vdd outp vdd outn vdd vdd} \
    {vdd vgl vgl vgl vgl vgl vgl vgl vgl vcmfb vcmfb vgl vgl vgl vgl vgl vgl vgl vgl vdd} $levels]
set spans [merge $spans [wire_mos xmhdr {vddr vdd vddr vdd vddr} {enb enb enb enb} $levels]]
lines $spans $levels [dict create vdd [x3 vdd loads] outn [x3 outn] outp [x3 outp] vcmfb [x3 vcmfb loads] \
    vddr [x3 vddr s1load] enb [x3 enb]]
set y [expr {$pm_y - 2.35}]
line metal2 $y [list [x3 vdd loads] {*}[dict get $spans outn] {*}[dict get $spans outp]]
via 2 [x3 vdd loads] $y
pin vdd [x3 vdd loads] $y
set vgl_label [list [gx xmpl 1] [dict get $levels g:vgl]]

# n-well and its tie along the top
set pm_tie [expr {$pm_top + 2.6}]
rect nwell [expr {[at loads x] - 0.6}] [expr {$pm_y - 0.1}] [expr {[at loads x] + 34.6}] [expr {$pm_tie + 0.6}]
ntie [expr {[at loads x] - 0.2}] [expr {$pm_tie - 0.18}] [expr {[at loads x] + 34.2}] [expr {$pm_tie + 0.18}]
rect metal1 [expr {[x3 vdd loads] - 0.2}] [expr {$pm_tie - 0.13}] [at loads x] [expr {$pm_tie + 0.13}]
stack [x3 vdd loads] $pm_tie 1 3
pin vdd [x3 vdd loads] $pm_tie

# ---- Control: enable and calibration inverters, calibration switches, CMFB footer, replica -------
# A column of rows beside the mirror verticals, NMOS left, PMOS right in one n-well. Three
# drain levels below each row and up to two gate levels above; lines run left to the mirror
# verticals (enb, tcs, nr, ns) or right to the control verticals. The substrate and well ties
# are vertical strips that the vss and vdd lines cross with a via1.

set cx_n [at control x]
set cx_p [expr {$cx_n + 3.0}]
set cy0  [at control y]
proc cv {net} {
    if {$net in {cpa cpb}} {return [x3 $net sw]}
    if {[catch {x3 $net control} x]} {return [x3 $net]}
    return $x
}

# rows: base above the column's foot, {nmos {name w l strips gate}} {pmos ...}
set control [subst {
    0.0  {xmien_n $invn_w $invn_l {enb vss} en}    {xmien_p $invp_w $invp_l {enb vdd} en}
    5.0  {xmica_n $invn_w $invn_l {calb vss} cal}  {xmica_p $invp_w $invp_l {calb vdd} cal}
    10.0 {xcna $caln_w $cal_l {cpa vcm} cal}       {xcpa $calp_w $cal_l {cpa vcm} calb}
    16.4 {xcnb $caln_w $cal_l {cpb vcm} cal}       {xcpb $calp_w $cal_l {cpb vcm} calb}
    22.8 {xmcf $cf_w $cf_l {tcs vss} en}           {xmpde $pd_w $pd_l {vcmfb vdd} en}
    30.0 {xmrep $rep_w $rep_l {vddr ns} nr}        {}
}]
# drain level of each net (0.2, 0.8 or 1.4 above the row's base), fixed so that lines that
# overlap in x never share a level
set clevel {enb 1.4 calb 1.4 cpa 1.4 cpb 1.4 tcs 1.4 ns 1.4 vcmfb 1.4 vss 0.8 vcm 0.8 vddr 0.8 vdd 0.2}
set ctie_n [expr {$cx_n + 6.2}]            ;# substrate tie strip
set ctie_p [expr {$cx_n + 5.0}]            ;# well tie strip
foreach {base nrow prow} $control {
    set yb [expr {$cy0 + $base}]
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
        line metal2 $y [concat $xs [cv $net]]
        via 2 [cv $net] $y
        pin $net [cv $net] $y
        if {$net eq "vss"} {via 1 [expr {$ctie_n + 0.18}] $y}
        if {$net eq "vdd"} {via 1 [expr {$ctie_p + 0.18}] $y}
    }
}
ptie $ctie_n $cy0 [expr {$ctie_n + 0.36}] [expr {$cy0 + 34.6}]
rect nwell [expr {$cx_n + 2.4}] [expr {$cy0 - 0.4}] [expr {$cx_n + 5.7}] [expr {$cy0 + 29.6}]
ntie $ctie_p $cy0 [expr {$ctie_p + 0.36}] [expr {$cy0 + 29.2}]

# ---- Amplifier: CMFB pair ------------------------------------------------------------------------
# D AA BB BB AA D around the shared tail tc as in S2 (A = xmc1 on vdd, B = xmc2 on vcmfb), the
# dummies on tc, under the pair's own verticals.

set c_x [at cmfb x]
set c_y [at cmfb y]
mos xmcp nmos $c_x $c_y $cm_w $cm_l 10
diode xmcp left; diode xmcp right
set c_top [get xmcp top]
set levels [dict create vdd [expr {$c_y - 0.55}] tc [expr {$c_y - 1.15}] vcmfb [expr {$c_y - 1.75}] \
    g:scm/low [expr {$c_top + 0.55}] g:vcm [expr {$c_top + 1.15}] g:scm/high [expr {$c_top + 1.75}]]
centroid_pair xmcp {tc tc vdd tc vcmfb tc vcmfb tc vdd tc tc} scm vcm $levels \
    [dict create vdd [x3 vdd cmfb] tc [x3 tc] vcmfb [x3 vcmfb cmfb] scm [x3 scm] vcm [x3 vcm cmfb]]
pring [expr {$c_x - 1.1}] [expr {$c_y - 2.8}] [expr {[get xmcp right] + 1.14}] [expr {$c_top + 2.6}]
ptie [expr {[lindex $q_ring 2] - 0.36}] [expr {$c_y - 2.8}] [expr {$c_x - 0.8}] [expr {$c_y - 2.44}]

# ---- C_M, C_s and the V_CM filter cap ------------------------------------------------------------
# C_M is four 16 um units a side in a 2 x 2 block, outp's block below outn's. Every tab of a
# block is on the unit next to the gap between them, so that the two blocks are mirror images.
# C_s and the V_CM cap stand left of them, where their own tracks end, and no track passes
# under a C_M block.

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

cap_block xcmb [at cm_b x] [at cm_b y] $cm_side
cap_block xcma [at cm_a x] [at cm_a y] $cm_side
side_tab xcmb3 outp [y4 outp]
top_tab  xcmb3 zb [y4 zb] -1.6
side_tab xcma1 outn [y4 outn]
top_tab  xcma1 za [y4 za] -1.6

cap xcsa [at cs_a x] [at cs_a y] $cs_side
cap xcsb [at cs_b x] [at cs_b y] $cs_side
foreach name {xcsa xcsb} out {outp outn} end {low high} {
    top_tab $name $out [y4 $out] 1.6
    bottom_tab $name scm [expr {[get $name left] + ($cs_side + 1.2) / 2.0}] [y4 scm $end]
}

cap xcvcm [at cvcm x] [at cvcm y] $cvcm_side
bottom_tab xcvcm vss [expr {[get xcvcm left] + ($cvcm_side + 1.2) / 2.0}] [y4 vss cvcm]
top_tab xcvcm vcm [y4 vcm] -1.6

# ---- Wiring between blocks -----------------------------------------------------------------------

proc route {} {
    # turns of each vertical and each Metal4 track
    set rows {}
    foreach {name xs ys} $::tracks {
        set net [lindex [split $name .] 0]
        set xv [lmap e $xs {track_value $e}]
        set yv [lmap e $ys {track_value $e}]
        lappend rows [list $net $xv $yv]
        foreach x $xv {foreach y $yv {dict lappend vpoints $net,$x $y; dict lappend hpoints $net,$y $x}}
        foreach x $xv {dict lappend vpoints $net,$x}
        foreach y $yv {dict lappend hpoints $net,$y}
    }
    # pins on them
    foreach net [array names ::pins] {
        foreach p $::pins($net) {
            lassign $p x y
            set found 0
            dict for {key ys} $vpoints {
                lassign [split $key ,] n xk
                if {$n eq $net && abs($xk - $x) < 0.01} {dict lappend vpoints $key $y; set found 1; break}
            }
            if {!$found} {error "pin of $net at ($x, $y) is on none of its verticals"}
        }
    }
    foreach net [array names ::pins4] {
        foreach p $::pins4($net) {
            lassign $p x y
            set found 0
            dict for {key xs} $hpoints {
                lassign [split $key ,] n yk
                if {$n eq $net && abs($yk - $y) < 0.01} {dict lappend hpoints $key $x; set found 1; break}
            }
            if {!$found} {error "tab of $net at ($x, $y) is on none of its Metal4 tracks"}
        }
    }

    # spans, the matched pairs widened to their union
    set spans {}
    dict for {key ys} $vpoints {
        if {![llength $ys]} {error "vertical $key has no pin"}
        dict set spans $key [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    foreach pair $::matched {
        lassign $pair a b
        set ka [lmap k [lsort -real -index 1 [lmap k [dict keys $spans $a,*] {split $k ,}]] {join $k ,}]
        set kb [lmap k [lsort -real -index 1 [lmap k [dict keys $spans $b,*] {split $k ,}]] {join $k ,}]
        if {[llength $ka] != [llength $kb]} {error "matched $a and $b differ in verticals"}
        foreach ea $ka eb $kb {
            lassign [dict get $spans $ea] a1 a2
            lassign [dict get $spans $eb] b1 b2
            set union [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            dict set spans $ea $union
            dict set spans $eb $union
        }
    }

    # draw, and keep each net's drawn verticals for the ports
    dict for {key span} $spans {
        lassign [split $key ,] net x
        lassign $span y1 y2
        if {$y2 - $y1 < 0.2} {pad metal3 $x $y1} else {vw metal3 $x $y1 $y2}
        lappend ::drawn($net) [list metal3 $x $y1 $y2 [lsort -real -unique [dict get $vpoints $key]]]
    }
    dict for {key xs} $hpoints {
        lassign [split $key ,] net y
        line metal4 $y $xs
        lappend ::drawn($net) [list metal4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
            [lsort -real -unique $xs]]
    }
    foreach row $rows {
        lassign $row net xv yv
        foreach x $xv {foreach y $yv {via 3 $x $y}}
    }
    check_spacing
}

# Two nets' verticals (or Metal4 tracks) closer than 0.51 um that overlap are a short or a
# spacing error; the table is wrong.
proc check_spacing {} {
    set all {}
    foreach net [array names ::drawn] {
        foreach d $::drawn($net) {lappend all [list $net {*}$d]}
    }
    foreach a $all {
        foreach b $all {
            lassign $a na la pa a1 a2
            lassign $b nb lb pb b1 b2
            if {$na eq $nb || $la ne $lb || [string compare $na $nb] > 0} continue
            if {abs($pa - $pb) < 0.51 && $a1 - 0.36 < $b2 && $b1 - 0.36 < $a2} {
                error "$la tracks of $na and $nb collide at $pa / $pb"
            }
        }
    }
}

route

# ---- Ports, in the order of the schematic's .subckt line -----------------------------------------
# Each label sits on its net's first track, halfway between its two lowest points, clear of
# any via.

proc port_label {name} {
    set d [lindex $::drawn($name) 0]
    foreach d $::drawn($name) {
        lassign $d layer pos lo hi points
        if {$layer eq [expr {$name in {vdd vss} ? "metal4" : "metal3"}] && [llength $points] > 1} break
    }
    lassign $d layer pos lo hi points
    set mid [expr {([lindex $points 0] + [lindex $points 1]) / 2.0}]
    if {$layer eq "metal3"} {box $pos $mid $pos $mid} else {box $mid $pos $mid $pos}
    label $name c $layer
    port make
}
foreach name {vdd vss en inp inn outp outn fbp fbn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref \
              vcm vcmfb vgl} {
    if {$name eq "vgl"} {
        lassign $vgl_label x y
        box $x $y $x $y
        label vgl c metal2
        port make
    } else {
        port_label $name
    }
}

# ---- Write ---------------------------------------------------------------------------------------
foreach c $cuts {rect {*}$c}
select top cell
writeall force
gds write gurmic_tia_raw.gds
quit -noprompt
