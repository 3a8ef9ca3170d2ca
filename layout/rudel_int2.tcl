# rudel_int2 layout

# Lengths are in microns, on the 5 nm grid.

drc off
snap internal
cellname create rudel_int2
load rudel_int2

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Place a generated cell with its origin at x, y
# orient is empty, or v for a cell turned upside down.
proc place {cell id x y {orient ""}} {
    setbox $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $id
}

# Contact the li end of a serpentine unit up to a metal1 pad
# The generator draws a serpentine's ends in li alone.
proc snake_pad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.9}] [expr {$x + 0.085}] [expr {$y + 0.9}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.95}] [expr {$x + 0.145}] [expr {$y + 0.95}]
}

# Join two pads of neighbouring units in metal1
proc bridge {xa xb y} {
    rect m1 [expr {$xa - 0.145}] [expr {$y - 0.5}] [expr {$xb + 0.145}] [expr {$y + 0.5}]
}

# Drop a via1 on a pad and run metal2 from it to a track on metal3
proc stub {x ypad ytrack} {
    via1 $x $ypad
    vwire m2 $x $ypad $ytrack 0.3
    via2 $x $ytrack
}

# Floor plan
# The long resistor arrays fill the lower band with their bottom pads on one
# line: the resonator, then DAC2's arrays A, C and B. The transistors take
# the band above, with the bias and CMFB resistors on their left and both C2
# units and the R2 array on their right.
set x0 0.3
set y0 0.7
set pad_low [expr {$y0 + 4.9}]
set y_snm [expr {$y0 + 2.1}]
set y_spm [expr {$y0 + 1.3}]
set y_vcm_bus [expr {$y0 + 0.5}]

# Resonator array
# 108 fingers at 0.83 um: a two-finger dummy, R19 R30 R36 R25 (21 fingers
# each), R24 R35 (10 each) and another dummy, n and p units alternating in
# pairs. A serpentine of 21 fingers of 64.38 um extracts at 1355.78 um.
set finger 64.38
set fpitch 0.83
set res0 [expr {$x0 + 0.74}]
set res_yc [expr {$pad_low + 33.79}]
set res_pad_high [expr {$res_yc + 33.79}]
proc fx {f} {
    return [grid [expr {$::res0 + $f * $::fpitch}]]
}
set snake(21) [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l $finger nx 21 snake 1 guard 0]
set snake(10) [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l $finger nx 10 snake 1 guard 0]
set snake(2) [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l $finger nx 2 snake 1 guard 0]
# The generator centres a cell on its outline, so a unit with both ends at
# the bottom sits 1.34 um higher than one with an end at each side.
set first 0
foreach {id nf orient} {rdummy_1 2 "" r19 21 v r30 21 v r36 21 "" r25 21 v r24 10 "" \
        r35 10 "" rdummy_2 2 ""} {
    set yc [expr {$nf % 2 ? $res_yc : $res_yc - 1.34}]
    place $snake($nf) $id [grid [expr {$res0 + ($first + ($nf - 1) / 2.0) * $fpitch}]] \
        $yc $orient
    incr first $nf
}
set res_ring_right [expr {[fx 107] + 0.74}]
set res_ring_low [expr {$res_yc - 35.47}]
set res_ring_high [expr {$res_yc + 35.47}]
ring p $x0 $res_ring_low $res_ring_right $res_ring_high

# Contact every serpentine end
foreach f {0 1 22 43 44 85 86 95 96 105 106 107} {
    snake_pad [fx $f] $pad_low
}
foreach f {2 23 64 65} {
    snake_pad [fx $f] $res_pad_high
}

# Tie the dummies to the ring
foreach f {0 1 106 107} {
    rect m1 [expr {[fx $f] - 0.145}] $res_ring_low [expr {[fx $f] + 0.145}] $pad_low
}

# Join the neighbouring ends: spm, snm and vcm
bridge [fx 43] [fx 44] $pad_low
bridge [fx 85] [fx 86] $pad_low
bridge [fx 95] [fx 96] $pad_low

# Junctions under the array
stub [fx 22] $pad_low $y_snm
stub [expr {([fx 85] + [fx 86]) / 2.0}] $pad_low $y_snm
hwire m3 [expr {[fx 22] - 0.25}] [expr {([fx 85] + [fx 86]) / 2.0 + 0.25}] $y_snm 0.4
stub [expr {([fx 43] + [fx 44]) / 2.0}] $pad_low $y_spm
stub [fx 105] $pad_low $y_spm
hwire m3 [expr {([fx 43] + [fx 44]) / 2.0 - 0.25}] [expr {[fx 105] + 0.25}] $y_spm 0.4
set x_res_vcm [expr {([fx 95] + [fx 96]) / 2.0}]
stub $x_res_vcm $pad_low $y_vcm_bus

# DAC2 arrays
# Each is one generated row with a shorted dummy at each end: A holds the
# shunts R45 and R46, C the xhigh arms R9 R14 R15 R10 and B the shunts R11
# and R16.
proc array_cell {model l nx} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        l $l nx $nx guard 1 viagl 100 viagr 100]
}
proc ring_half {nx pitch w} {
    return [expr {($nx - 1) / 2.0 * $pitch + $w / 2.0 + 0.565}]
}
set arrays {
    A res_high_po_1p41 72.6 4 1.89 1.41 1.5
    C res_xhigh_po_1p41 33.8 6 1.89 1.41 2.5
    B res_high_po_1p41 76.9 4 1.89 1.41 3.0
}
set x_edge [expr {$res_ring_right + 0.2}]
foreach {name model l nx pitch w gap} $arrays {
    set half [ring_half $nx $pitch $w]
    set xc [grid [expr {$x_edge + $gap + $half + 0.115}]]
    set yc [grid [expr {$pad_low + $l / 2.0 + 0.9975}]]
    place [array_cell $model $l $nx] array_$name $xc $yc
    set arr($name,x) $xc
    set arr($name,pitch) $pitch
    set arr($name,nx) $nx
    set arr($name,high) [grid [expr {$yc + $l / 2.0 + 0.9975}]]
    set arr($name,ring_top) [expr {$yc + $l / 2.0 + 2.645}]
    set arr($name,left) [expr {$xc - $half - 0.115}]
    set arr($name,right) [expr {$xc + $half + 0.115}]
    set x_edge $arr($name,right)
}
proc ux {name k} {
    global arr
    return [grid [expr {$arr($name,x) + ($k - ($arr($name,nx) - 1) / 2.0) * $arr($name,pitch)}]]
}

# Tie each array's end dummies to its ring
# The ring has metal1 on its sides only.
foreach name {A C B} {
    set last [expr {$arr($name,nx) - 1}]
    foreach y [list $pad_low $arr($name,high)] {
        rect m1 $arr($name,left) [expr {$y - 0.5}] [expr {[ux $name 0] + 0.1}] [expr {$y + 0.5}]
        rect m1 [expr {[ux $name $last] - 0.1}] [expr {$y - 0.5}] $arr($name,right) [expr {$y + 0.5}]
    }
}

# Transistor core
# Four NMOS rows of long fingers sit at the bottom: the sinks with their bias
# units, then the CMFB sinks with their loads. The input pair takes its own
# guarded well right of the upper two, with the NMOS cascodes over it. The
# PMOS cascodes and the four CMFB sense wells sit above the NMOS rows and the
# PMOS sources above those, in one well. The output loads C3 and C4 stand
# right of the PMOS rows.
set xcore [expr {$x0 + 10.5}]
set yT [expr {$res_ring_high + 4.6}]
set nrow_pitch 9.6
for {set r 0} {$r < 5} {incr r} {
    set nrail($r) [expr {$yT + $r * $nrow_pitch}]
}

# Long NMOS rows
# Every finger is 8 um wide at L = 8 um. M10 and M12 are units of two fingers
# around one drain, crossed over the lower rows (a b over b a) between single
# fingers of the bias units M1 and M3. M11 and M13 cross the same way over the
# upper rows in single fingers, between single fingers of the CMFB loads M28
# and M29. Each row ends in shorted dummies.
proc long {id nf} {
    return [list $id nfet_01v8 8 8 $nf]
}
set nrows [list \
    [list [long dn_1 1] [long m1_1 1] [long m10_1 2] [long m12_1 2] [long m3_1 1] [long dn_2 1]] \
    [list [long dn_3 1] [long m1_2 1] [long m12_2 2] [long m10_2 2] [long m3_2 1] [long dn_4 1]] \
    [list [long dn_5 1] [long m28_1 1] [long m11_1 1] [long m13_1 1] [long m29_1 1] [long dn_6 1]] \
    [list [long dn_7 1] [long m28_2 1] [long m13_2 1] [long m11_2 1] [long m29_2 1] [long dn_8 1]]]
for {set r 0} {$r < 4} {incr r} {
    set xn [row [lindex $nrows $r] [expr {$xcore + 0.535}] 0.5 [expr {$nrail($r) + 8.5}] top]
    set n_right($r) [expr {$xn + 0.535}]
}

# Ring and rails of the long rows
# The upper rows are shorter; the pair's guard and the cascodes' row fill the
# notch beside them.
ring p $xcore $nrail(0) $n_right(0) $nrail(2)
tap_h p $xcore $n_right(0) $nrail(1)
tap_h p $xcore $n_right(2) $nrail(3)
tap_v p $xcore $nrail(2) $nrail(4)
tap_v p $n_right(2) $nrail(2) $nrail(4)

# Gates, dummies and source ties of the long rows
# The two-finger units have their sources outside, on the even strips.
set g_vbn(0) [gate_bar {m1_1 m10_1 m12_1 m3_1} top]
set g_vbn(1) [gate_bar {m1_2 m12_2 m10_2 m3_2} top]
foreach {r load sinks other} {2 m28_1 {m11_1 m13_1} m29_1 3 m28_2 {m13_2 m11_2} m29_2} {
    gate_bar $load top
    set g_cmg($r) [gate_bar $sinks top]
    gate_bar $other top
    diode $load
    diode $other
}
for {set r 0} {$r < 4} {incr r} {
    foreach entry [lindex $nrows $r] {
        lassign $entry id model wf l nf
        tie $id [expr {$nf == 2 ? "d" : "s"}] $nrail($r)
        if {[string match dn_* $id]} {
            short_dummy $id
        }
    }
}

# Input pair
# Each side is four units of two fingers around one drain, in two rows, A B B
# A over B A A B, so both centroids sit at the array centre. Shorted dummies
# end each row, an n tap ring ties the well to tail and a p tap ring guards
# it. The guard stands on the lower rows' top rail. vgp runs above each row
# and vgn below it.
set track(fn) [grid [expr {$n_right(2) + 0.7}]]
set track(fp) [grid [expr {$n_right(2) + 1.4}]]
set guard_left [expr {$track(fp) + 0.95}]
set pair_left [expr {$guard_left + 0.75}]
set pair_bottom [expr {$nrail(2) + 0.75}]
set pair_rows {{dm a b b a dm} {dm b a a b dm}}
set count(m8) 0
set count(m9) 0
set count(pdm) 0
for {set r 0} {$r < 2} {incr r} {
    set bottom [expr {$pair_bottom + 1.1 + 5.6 * $r}]
    set pair_yb($r) $bottom
    set x [expr {$pair_left + 0.535}]
    set ids {}
    foreach kind [lindex $pair_rows $r] {
        switch $kind {
            a {set id m8_[incr count(m8)]; set nf 2; set tc 1; set bc 0}
            b {set id m9_[incr count(m9)]; set nf 2; set tc 0; set bc 1}
            dm {set id pdm_[incr count(pdm)]; set nf 1; set tc 1; set bc 0}
        }
        set w [width_of 1 $nf]
        mos $id pfet_01v8_lvt 4 1 $nf [expr {$x + $w / 2.0}] $bottom bottom $tc $bc
        set x [expr {$x + $w + 0.4}]
        lappend ids $id
    }
    set pair_ids($r) $ids
}
set pair_right [expr {$x - 0.4 + 0.535}]
set pair_top [expr {$pair_yb(1) + 5.1}]
ring n $pair_left $pair_bottom $pair_right $pair_top
rect nwell [expr {$pair_left - 0.265}] [expr {$pair_bottom - 0.265}] \
    [expr {$pair_right + 0.265}] [expr {$pair_top + 0.265}]
set guard_bottom [expr {$pair_bottom - 0.75}]
set guard_right [expr {$pair_right + 0.75}]
set guard_top [expr {$pair_top + 0.75}]
ring p $guard_left $guard_bottom $guard_right $guard_top

# Pair gates, drains and sources
# The tail track runs over the left dummies and leaves upward; vgp and vgn
# meet their risers from the right.
set x_pair_tail [grid [expr {$pair_left + 1.3}]]
for {set r 0} {$r < 2} {incr r} {
    set groups [lrange $pair_ids($r) 1 end-1]
    set a_ids {}
    set b_ids {}
    foreach id $groups {
        if {[string match m8_* $id]} {lappend a_ids $id} else {lappend b_ids $id}
    }
    set span_left [expr {[gate_x [lindex $groups 0] 0] - 0.48}]
    set span_right [expr {[gate_x [lindex $groups end] 1] + 0.48}]
    set track(vgp_pair) [grid [expr {$span_right - 0.5}]]
    set track(vgn_pair) [grid [expr {$span_right - 2.3}]]
    set vgp_gate($r) [gate_bar $a_ids top $span_left $span_right]
    set vgn_gate($r) [gate_bar $b_ids bottom $span_left $span_right]
    short_dummy [lindex $pair_ids($r) 0]
    short_dummy [lindex $pair_ids($r) end]
    stack13 $track(vgp_pair) $vgp_gate($r)
    stack13 $track(vgn_pair) $vgn_gate($r)

    set yb $pair_yb($r)
    set pair_tail($r) [expr {$yb + 0.7}]
    set pair_fp($r) [expr {$yb + 1.9}]
    set pair_fn($r) [expr {$yb + 3.1}]
    foreach id $pair_ids($r) {
        if {[string match m8_* $id]} {
            strap $id s $pair_fn($r)
            strap $id d $pair_tail($r)
        } elseif {[string match m9_* $id]} {
            strap $id s $pair_fp($r)
            strap $id d $pair_tail($r)
        } else {
            strap $id all $pair_tail($r)
        }
    }
    set last_drain [expr {[strip [lindex $groups end] 1] + 0.3}]
    hwire m2 [expr {$track(fn) - 0.3}] $last_drain $pair_fn($r) 0.3
    hwire m2 [expr {$track(fp) - 0.3}] $last_drain $pair_fp($r) 0.3
    via2 $track(fn) $pair_fn($r)
    via2 $track(fp) $pair_fp($r)
    hwire m2 [expr {$pair_left - 0.3}] [expr {[strip [lindex $pair_ids($r) end] 1] + 0.3}] \
        $pair_tail($r) 0.3
    via1 $pair_left $pair_tail($r)
    via2 $x_pair_tail $pair_tail($r)
}
vwire m3 $track(vgp_pair) $vgp_gate(0) $vgp_gate(1) 0.4
vwire m3 $track(vgn_pair) $vgn_gate(0) $vgn_gate(1) 0.4

# Cascodes
# One row over the pair's guard, whose top side ties the dummies: M14 and M15
# alternate as a b b a between M2 and M4, with shorted dummies at the ends.
# The rail above closes the long rows too.
set nc_bottom [expr {$nrail(4) - 5.1}]
row {
    {dn_9 nfet_01v8 4 0.5 1} {m2 nfet_01v8 4 0.5 2} {m14_1 nfet_01v8 4 0.5 1}
    {m15_1 nfet_01v8 4 0.5 1} {m15_2 nfet_01v8 4 0.5 1} {m14_2 nfet_01v8 4 0.5 1}
    {m4 nfet_01v8 4 0.5 2} {dn_10 nfet_01v8 4 0.5 1}} [expr {$guard_left + 0.535}] 0.5 \
    [expr {$nc_bottom + 4.0}] top
tap_h p $xcore $guard_right $nrail(4)
tap_v p $guard_left $guard_top $nrail(4)
tap_v p $guard_right $guard_top $nrail(4)
set g_ib2 [gate_bar {m2 m14_1 m15_1 m15_2 m14_2 m4} top]
foreach id {dn_9 dn_10} {
    tie $id s $guard_top
    short_dummy $id
}

# Bars over the NMOS rows, one level a net
# The long rows' bars lie low in their 8 um fingers; the cascodes' bars step
# up from their fingers' bottom edge.
proc level {r k} {
    if {$r eq "c"} {
        return [expr {$::nc_bottom + 0.3 + 0.5 * $k}]
    }
    return [expr {$::nrail($r) + 1.0 + 0.8 * $k}]
}
set nbars {
    0 0 fn {m10_1} s
    0 1 fp {m12_1} s
    0 2 nb1 {m1_1} d
    0 3 nb2 {m3_1} d
    1 0 fn {m10_2} s
    1 1 fp {m12_2} s
    1 2 nb1 {m1_2} d
    1 3 nb2 {m3_2} d
    2 0 cmc {m28_1} d
    2 1 fn {m11_1} d
    2 2 fp {m13_1} d
    2 3 cmx {m29_1} d
    3 0 cmc {m28_2} d
    3 1 fn {m11_2} d
    3 2 fp {m13_2} d
    3 3 cmx {m29_2} d
    c 0 nb1 {m2} s
    c 1 fn {m14_1 m14_2} s
    c 2 fp {m15_1 m15_2} s
    c 3 nb2 {m4} s
    c 4 vbn {m2} d
    c 5 on {m14_1 m14_2} d
    c 6 op {m15_1 m15_2} d
    c 7 vcp {m4} d
}
foreach {r k net ids role} $nbars {
    set y [level $r $k]
    set bar($r,$net) $y
    set xs {}
    foreach id $ids {
        strap $id $role $y
        lappend xs {*}[strips $id $role]
    }
    set bar_span($r,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Vertical tracks over the NMOS rows on metal3
# vbn lands on the lower rows' gate bars and cmg on the upper rows'. vcp, op,
# on, cmc and cmx go on up to the PMOS rows beside the PMOS tracks.
foreach {net k} {nb1 0 nb2 1 vcp 4 op 5 on 6 cmc 8 cmx 9 vbn 11 cmg 13} {
    set track($net) [grid [expr {$xcore + 2.9 + 1.3 * $k}]]
}

# Run each bar to its track and drop the via there
foreach {r k net ids role} $nbars {
    lassign $bar_span($r,$net) left right
    set left [expr {min($left, $track($net))}]
    set right [expr {max($right, $track($net))}]
    hwire m2 [expr {$left - 0.3}] [expr {$right + 0.3}] $bar($r,$net) 0.3
    via2 $track($net) $bar($r,$net)
}

# PMOS cascodes
# M17 and M19 alternate as a b b a beside M5, between shorted dummies, with
# their vcp gates on top. The well's ring ties vdd below them and a rail
# above them carries the sources of the row above.
set pw0 [expr {$nrail(4) + 1.5}]
set p2_top [expr {$pw0 + 8.6}]
set xp [row {
    {dp_1 pfet_01v8_lvt 8 0.5 1} {m5 pfet_01v8_lvt 8 0.5 2} {m17_1 pfet_01v8_lvt 8 0.5 1}
    {m19_1 pfet_01v8_lvt 8 0.5 1} {m19_2 pfet_01v8_lvt 8 0.5 1} {m17_2 pfet_01v8_lvt 8 0.5 1}
    {dp_2 pfet_01v8_lvt 8 0.5 1}} [expr {$xcore + 0.535}] 0.5 $p2_top top]
set p2_right [expr {$xp + 0.535}]
set g_vcp [gate_bar {m5 m17_1 m19_1 m19_2 m17_2} top]
foreach id {dp_1 dp_2} {
    tie $id s $pw0
    short_dummy $id
}
set prail [expr {$p2_top + 1.0}]

# PMOS sources
# One row under the vbp gate line: M6, the tail M7 in two parts of four
# fingers either side of the loads M16 and M18 (a b b a), then the CMFB
# sources M20, M21, M24 and M25, whose 4 um fingers hang from the same top
# edge. M7's parts have their sources outside, on the even strips.
set p1_top [expr {$prail + 8.6}]
set xp [row {
    {dp_3 pfet_01v8_lvt 8 1 1} {m6 pfet_01v8_lvt 8 1 2} {m7a pfet_01v8_lvt 8 1 4}
    {m16_1 pfet_01v8_lvt 8 1 1} {m18_1 pfet_01v8_lvt 8 1 1} {m18_2 pfet_01v8_lvt 8 1 1}
    {m16_2 pfet_01v8_lvt 8 1 1} {m7b pfet_01v8_lvt 8 1 4} {m20 pfet_01v8_lvt 4 1 2}
    {m21 pfet_01v8_lvt 4 1 2} {m24 pfet_01v8_lvt 4 1 2} {m25 pfet_01v8_lvt 4 1 2}
    {dp_4 pfet_01v8_lvt 4 1 1}} [expr {$xcore + 0.535}] 0.5 $p1_top top]
set p1_right [expr {$xp + 0.535}]
set g_vbp [gate_bar {m6 m7a m16_1 m18_1 m18_2 m16_2 m7b m20 m21 m24 m25} top]
foreach id {dp_3 dp_4} {
    tie $id s $prail
    short_dummy $id
}
foreach id {m6 m16_1 m18_1 m18_2 m16_2 m20 m21 m24 m25} {
    tie $id s $prail
}
foreach id {m7a m7b} {
    tie $id d $prail
}
set p_ring_top [expr {$p1_top + 1.0}]

# Well, ring and rail of the PMOS rows
# The cascodes' part of the well is narrower, so that the CMFB wells fit
# beside it.
tap_h n $xcore $p1_right $p_ring_top
tap_h n $xcore $p1_right $prail
tap_h n $xcore $p2_right $pw0
tap_v n $xcore $pw0 $p_ring_top
tap_v n $p2_right $pw0 $prail
tap_v n $p1_right $prail $p_ring_top
rect nwell [expr {$xcore - 0.265}] [expr {$pw0 - 0.265}] [expr {$p2_right + 0.265}] [expr {$prail + 0.265}]
rect nwell [expr {$xcore - 0.265}] [expr {$prail - 0.265}] [expr {$p1_right + 0.265}] [expr {$p_ring_top + 0.265}]

# Bars over the PMOS rows
set p2_bottom [expr {$p2_top - 8.0}]
set p1_bottom [expr {$p1_top - 8.0}]
set pbars [list \
    p2 [expr {$p2_bottom + 1.0}] pb1 {m5} s \
    p2 [expr {$p2_bottom + 2.0}] tn {m17_1 m17_2} s \
    p2 [expr {$p2_bottom + 3.0}] tp {m19_1 m19_2} s \
    p2 [expr {$p2_bottom + 4.5}] vbp {m5} d \
    p2 [expr {$p2_bottom + 5.8}] on {m17_1 m17_2} d \
    p2 [expr {$p2_bottom + 6.8}] op {m19_1 m19_2} d \
    p1 [expr {$p1_bottom + 1.0}] pb1 {m6} d \
    p1 [expr {$p1_bottom + 2.0}] tn {m16_1 m16_2} d \
    p1 [expr {$p1_bottom + 3.0}] tp {m18_1 m18_2} d \
    p1 [expr {$p1_bottom + 3.9}] tail {m7a m7b} s \
    p1 [expr {$p1_top - 3.5}] sa1 {m20} d \
    p1 [expr {$p1_top - 2.7}] sa2 {m21} d \
    p1 [expr {$p1_top - 1.9}] sb1 {m24} d \
    p1 [expr {$p1_top - 1.1}] sb2 {m25} d]
set k 0
foreach net {pb1 tn tp vbp} {
    set track($net) [grid [expr {$xcore + 2.9 + 1.3 * $k}]]
    incr k
}
foreach {r y net ids role} $pbars {
    set bar($r,$net) $y
    set xs {}
    foreach id $ids {
        strap $id $role $y
        lappend xs {*}[strips $id $role]
    }
    set bar_span($r,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach net {pb1 tn tp} {
    vwire m3 $track($net) $bar(p2,$net) $bar(p1,$net) 0.4
}

# Gate lines of the PMOS rows
vwire m3 $track(vbp) $bar(p2,vbp) $g_vbp 0.4
stack13 $track(vbp) $g_vbp

# Lines across the gap above the NMOS rows
# ib2 runs on metal2 just over the top rail, vcm on metal4 through the CMFB
# wells, tail on metal4 to the pair, and op and on rise on metal3 to their
# loads' stubs, whose vias keep 1.34 um clear of the caps (capm.11).
set y_ib2_line [expr {$nrail(4) + 0.75}]
set y_vcm_line [expr {$nrail(4) + 2.65}]
set y_tail_link [expr {$nrail(4) + 6.15}]
set y_load_stack [expr {$nrail(4) + 9.15}]

# CMFB sense wells
# M22 and M26 sense op and on, M23 and M27 take vcm. Each pair of fingers
# sits in its own well tied to its source, in the order M22 M23 M27 M26, so
# that the op and on sides are mirror images.
set well_bottom $pw0
set well_top [expr {$well_bottom + 5.6}]
set left [expr {max($p2_right + 1.8, $track(cmx) + 0.9)}]
foreach {id net} {m22 sa1 m23 sa2 m27 sb2 m26 sb1} {
    set well($id,left) $left
    mos $id pfet_01v8_lvt 4 0.5 2 [expr {$left + 1.47}] [expr {$well_bottom + 4.6}] top
    set right [expr {$left + 2.94}]
    set well($id,right) $right
    ring n $left $well_bottom $right $well_top
    rect nwell [expr {$left - 0.265}] [expr {$well_bottom - 0.265}] \
        [expr {$right + 0.265}] [expr {$well_top + 0.265}]
    tie $id s $well_bottom
    set well_gate($id) [gate_bar $id top]
    set well_net($id) $net
    set left [expr {$right + 1.8}]
}

# CMFB drains
set y_well_cmx [expr {$well_bottom + 1.7}]
set y_well_cmc [expr {$well_bottom + 3.0}]
foreach id {m22 m26} {strap $id d $y_well_cmx}
foreach id {m23 m27} {strap $id d $y_well_cmc}
hwire m2 [expr {$track(cmx) - 0.3}] [expr {[strip m26 2] + 0.3}] $y_well_cmx 0.3
hwire m2 [expr {$track(cmc) - 0.3}] [expr {[strip m27 2] + 0.3}] $y_well_cmc 0.3
via2 $track(cmx) $y_well_cmx
via2 $track(cmc) $y_well_cmc

# CMFB gates
# op and on come down from the cascodes' bars, vcm from its metal4 line
# across the wells.
foreach {id net} {m22 op m26 on m23 vcm m27 vcm} {
    set x $dev($id,x)
    stack13 $x $well_gate($id)
    if {$net eq "vcm"} {
        vwire m3 $x $well_gate($id) $y_vcm_line 0.4
        via3 $x $y_vcm_line
    } else {
        vwire m3 $x $well_gate($id) $bar(p2,$net) 0.4
        via2 $x $bar(p2,$net)
        lappend reach(p2,$net) $x
    }
}

# CMFB sources up to the PMOS bars and across to R3 and R4
foreach id {m22 m23 m27 m26} {
    set net $well_net($id)
    set x [expr {$well($id,left) + 0.6}]
    stack13 $x $well_top
    vwire m3 $x $well_top $bar(p1,$net) 0.4
    via2 $x $bar(p1,$net)
    lappend reach(p1,$net) $x
}

# Tail from M7 down to the pair
# It leaves the tail bar just right of the PMOS rows, crosses on metal4 and
# drops down the pair's tail track.
set x_tail_riser [expr {$p1_right + 1.2}]
lappend reach(p1,tail) $x_tail_riser
via2 $x_tail_riser $bar(p1,tail)
vwire m3 $x_tail_riser $y_tail_link $bar(p1,tail) 0.4
via3 $x_tail_riser $y_tail_link
hwire m4 [expr {$x_tail_riser - 0.25}] [expr {$x_pair_tail + 0.25}] $y_tail_link 0.5
via3 $x_pair_tail $y_tail_link
vwire m3 $x_pair_tail $pair_tail(0) $y_tail_link 0.4

# Output loads
# C3 on op and C4 on on, side by side right of the PMOS rows. Their bottom
# plates join across the gap into one vss plate, tied down at C4's right
# edge to the cascodes' ring. Each top plate takes a metal4 stub from a
# metal3 riser off its cascodes' bar.
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set x_c3 [grid [expr {$x_tail_riser + 0.2 + 1.44 + 7.73}]]
set x_c4 [grid [expr {$x_c3 + 15.86 + 1.6}]]
set y_load [grid [expr {$y_load_stack + 0.19 + 1.41 + 7.0}]]
place $load_cell c3 $x_c3 $y_load
place $load_cell c4 $x_c4 $y_load
rect m3 [expr {$x_c3 + 7.93}] [expr {$y_load - 7.2}] [expr {$x_c4 - 7.93}] [expr {$y_load + 7.2}]
foreach {x net} [list $x_c3 op $x_c4 on] {
    set xs [expr {$x - 2.0}]
    lassign $bar_span(c,$net) left right
    hwire m2 [expr {$right + 0.3}] [expr {$xs + 0.3}] $bar(c,$net) 0.3
    via2 $xs $bar(c,$net)
    vwire m3 $xs $bar(c,$net) $y_load_stack 0.4
    via3 $xs $y_load_stack
    vwire m4 $xs [expr {$y_load_stack - 0.3}] [expr {$y_load - 7.2 + 0.9}] 1.0
}
set x_load_vss [expr {$x_c4 + 7.1}]
via2 $x_load_vss [expr {$y_load - 6.6}]
rect m2 [expr {$guard_right - 0.15}] $nrail(4) [expr {$x_load_vss + 0.14}] [expr {$y_load - 6.4}]
via1 $guard_right $nrail(4)

# Bias and CMFB resistors
# R1 and R2 stand single in the left column, R3 and R4 in one array with end
# dummies. The array's top end sits just above the CMFB bars, as high as the
# cell allows.
proc single_cell {model l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        l $l nx 1 guard 1 viagl 100 viagr 100]
}
set x_r34 [expr {$x0 + 2.1}]
set y_r34 [grid [expr {$p1_top + 1.7 - 25.6325}]]
place [array_cell res_high_po_0p35 49.27 4] array_r34 $x_r34 $y_r34
set r34_low [grid [expr {$y_r34 - 25.6325}]]
set r34_high [grid [expr {$y_r34 + 25.6325}]]
set x_r3 [expr {$x_r34 - 0.415}]
set x_r4 [expr {$x_r34 + 0.415}]
foreach y [list $r34_low $r34_high] {
    rect m1 [expr {$x_r34 - 2.1}] [expr {$y - 0.5}] [expr {$x_r34 - 1.145}] [expr {$y + 0.5}]
    rect m1 [expr {$x_r34 + 1.145}] [expr {$y - 0.5}] [expr {$x_r34 + 2.1}] [expr {$y + 0.5}]
}
set x_r1 [expr {$x0 + 5.65}]
set x_r2 [expr {$x0 + 8.05}]
set l_r1 45
set r1_low [expr {$nrail(0) + 2.0}]
set r2_low [expr {$nrail(0) - 0.5}]
place [single_cell res_high_po_0p69 $l_r1] bias_r1 $x_r1 [expr {$r1_low + $l_r1 / 2.0 + 0.9975}]
place [single_cell res_high_po_0p69 50] bias_r2 $x_r2 [expr {$r2_low + 25.9975}]
set r1_high [grid [expr {$r1_low + $l_r1 + 1.995}]]
set r2_high [grid [expr {$r2_low + 51.995}]]

# sa1 and sb1 down to the bottom ends, sa2 and sb2 up to the top ends
foreach {net x y_end x_pad} [list sa1 [expr {$x_r3 - 0.8}] $r34_low $x_r3 \
        sb1 [expr {$x_r4 + 0.8}] $r34_low $x_r4 sa2 $x_r3 $r34_high $x_r3 \
        sb2 $x_r4 $r34_high $x_r4] {
    vwire m3 $x $y_end $bar(p1,$net) 0.4
    via2 $x $bar(p1,$net)
    lappend reach(p1,$net) $x
    via2 $x $y_end
    via1 $x_pad $y_end
    hwire m2 [expr {min($x, $x_pad) - 0.15}] [expr {max($x, $x_pad) + 0.15}] $y_end 0.3
}

# vbn and vcp from the bottom ends of R1 and R2
via1 $x_r1 $r1_low
hwire m2 [expr {$x_r1 - 0.15}] [expr {$track(vbn) + 0.3}] $r1_low 0.3
via2 $track(vbn) $r1_low
vwire m3 $track(vbn) $r1_low $bar(c,vbn) 0.4
stack13 $track(vbn) $g_vbn(0)
stack13 $track(vbn) $g_vbn(1)
via1 $x_r2 $r2_low
hwire m2 [expr {$x_r2 - 0.15}] [expr {$track(vcp) + 0.3}] $r2_low 0.3
via2 $track(vcp) $r2_low
vwire m3 $track(vcp) $r2_low $g_vcp 0.4
stack13 $track(vcp) $g_vcp

# ib2 from the cascode gates to the top of R1
set x_ib2 [expr {$x_r1 + 1.95}]
set x_nc_ib2 [gate_x m15_1 0]
stack13 $x_nc_ib2 $g_ib2
vwire m3 $x_nc_ib2 $g_ib2 $y_ib2_line 0.4
via2 $x_nc_ib2 $y_ib2_line
hwire m2 [expr {$x_ib2 - 0.15}] [expr {$x_nc_ib2 + 0.15}] $y_ib2_line 0.3
via2 $x_ib2 $y_ib2_line
vwire m3 $x_ib2 $y_ib2_line $r1_high 0.4
via2 $x_ib2 $r1_high
via1 $x_r1 $r1_high
hwire m2 [expr {$x_r1 - 0.15}] [expr {$x_ib2 + 0.15}] $r1_high 0.3

# vbp from the source gates to the top of R2
set x_vbp [expr {$x_r2 + 1.6}]
hwire m2 [expr {$x_vbp - 0.2}] $track(vbp) [expr {$g_vbp + 0.1}] 0.4
via2 $x_vbp [expr {$g_vbp + 0.1}]
vwire m3 $x_vbp [expr {$g_vbp + 0.1}] $r2_high 0.4
via2 $x_vbp $r2_high
via1 $x_r2 $r2_high
hwire m2 [expr {$x_r2 - 0.15}] [expr {$x_vbp + 0.15}] $r2_high 0.3

# NMOS tracks between their bars
foreach net {nb1 nb2} {
    vwire m3 $track($net) $bar(0,$net) $bar(c,$net) 0.4
}
vwire m3 $track(cmc) $bar(2,cmc) $y_well_cmc 0.4
vwire m3 $track(cmx) $bar(2,cmx) $y_well_cmx 0.4
stack13 $track(cmg) $g_cmg(2)
stack13 $track(cmg) $g_cmg(3)
vwire m3 $track(cmg) $g_cmg(2) $g_cmg(3) 0.4
vwire m3 $track(fn) $bar(0,fn) [expr {max($pair_fn(1), $bar(c,fn))}] 0.4
vwire m3 $track(fp) $bar(0,fp) [expr {max($pair_fp(1), $bar(c,fp))}] 0.4

# on and op down to the resonator's x2 arms
set y_on_route [expr {$res_pad_high + 3.1}]
set y_op_route [expr {$res_pad_high + 3.9}]
foreach {net f y} [list on 2 $y_on_route op 23 $y_op_route] {
    stub [fx $f] $res_pad_high $y
    hwire m3 [expr {[fx $f] - 0.2}] [expr {$track($net) + 0.2}] $y 0.4
    vwire m3 $track($net) $y $bar(p2,$net) 0.4
}

# R2 array
# R5 R7 R8 R6 and R12 R17 R18 R13 between end dummies, so that each side's
# units interleave with the other's. The summing nodes, x1 and DAC2's
# junctions tpm and tnm end at the bottom, the chains' middles at the top.
# The array stands over A's right end, clear of the summing nodes' risers on
# its left.
set x_d [grid [expr {$arr(A,left) + 7.02}]]
set d_low [grid [expr {$arr(A,ring_top) + 8.0}]]
place [array_cell res_high_po_0p35 49.27 10] array_d $x_d [grid [expr {$d_low + 25.6325}]]
set arr(D,x) $x_d
set arr(D,pitch) 0.83
set arr(D,nx) 10
set d_high [grid [expr {$d_low + 51.265}]]
foreach y [list $d_low $d_high] {
    rect m1 [expr {$x_d - 4.59}] [expr {$y - 0.5}] [expr {[ux D 0] + 0.1}] [expr {$y + 0.5}]
    rect m1 [expr {[ux D 9] - 0.1}] [expr {$y - 0.5}] [expr {$x_d + 4.59}] [expr {$y + 0.5}]
}

# Chain middles on top: r2p and tp2 on metal2, r2n and tn2 as bridges
bridge [ux D 2] [ux D 3] $d_high
bridge [ux D 6] [ux D 7] $d_high
foreach {a b} {1 4 5 8} {
    via1 [ux D $a] $d_high
    via1 [ux D $b] $d_high
    hwire m2 [expr {[ux D $a] - 0.16}] [expr {[ux D $b] + 0.16}] $d_high 0.3
}

# Summing nodes below the R2 array
# vgp's line lies above vgn's, and vgn's riser stands left of vgp's, so that
# neither crosses the other on its way up to the pair.
set y_d_vgp [expr {$d_low - 2.6}]
set y_d_vgn [expr {$d_low - 3.4}]
set y_tpm [expr {$d_low - 4.2}]
set y_tnm [expr {$d_low - 5.0}]
set x_vgn_riser [grid [expr {$x_d - 4.59 - 1.2}]]
set x_vgp_riser [grid [expr {$x_vgn_riser + 0.8}]]
stub [ux D 3] $d_low $y_d_vgn
stub [ux D 7] $d_low $y_d_vgn
stub [ux D 4] $d_low $y_d_vgp
stub [ux D 8] $d_low $y_d_vgp
vwire m3 $x_vgn_riser $y_d_vgn $vgn_gate(0) 0.4
vwire m3 $x_vgp_riser $y_d_vgp $vgp_gate(1) 0.4
hwire m3 [expr {$track(vgn_pair) - 0.2}] [expr {$x_vgn_riser + 0.2}] $vgn_gate(0) 0.4
hwire m3 [expr {$track(vgp_pair) - 0.2}] [expr {$x_vgp_riser + 0.2}] $vgp_gate(1) 0.4

# Integrating capacitors
# C1 under C2 right of the R2 array, each top plate on its summing node: C1's
# drops straight to vgp's line, C2's runs down a metal4 column between the
# array and the caps to vgn's. Unrelated metal3 keeps 1.34 um from every cap
# (capm.11).
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19.2 l 19.2]
set x_cap [grid [expr {$x_d + 4.685 + 1.8 + 10.53}]]
set y_c1 [grid [expr {$y_d_vgp + 0.2 + 1.44 + 9.6}]]
set y_c2 [grid [expr {$y_c1 + 19.6 + 1.6}]]
place $cap_cell c1 $x_cap $y_c1
place $cap_cell c2 $x_cap $y_c2
set x_c1_stub [expr {$x_cap - 2.0}]
set x_c2_column [grid [expr {$x_d + 4.685 + 0.9}]]
vwire m4 $x_c1_stub [expr {$y_d_vgp - 0.3}] [expr {$y_c1 - 9.405 + 0.5}] 1.0
via3 $x_c1_stub $y_d_vgp
vwire m4 $x_c2_column [expr {$y_d_vgn - 0.25}] [expr {$y_c2 + 0.5}] 0.5
hwire m4 [expr {$x_c2_column - 0.25}] [expr {$x_cap - 10.135 + 0.5}] $y_c2 1.0
via3 $x_c2_column $y_d_vgn
hwire m3 [expr {$x_vgn_riser - 0.2}] [expr {$x_c2_column + 0.2}] $y_d_vgn 0.4
hwire m3 [expr {$x_vgp_riser - 0.2}] [expr {$x_c1_stub + 0.2}] $y_d_vgp 0.4

# x1 ports below the R2 array
foreach {k net} {1 xp 2 xn} {
    via1 [ux D $k] $d_low
    vwire m2 [ux D $k] [expr {$y_tnm - 0.2}] $d_low 0.3
    set port_y($net) [expr {$y_tnm - 0.1}]
}

# DAC2's junctions tpm and tnm
# They leave C's bottom, rise between C and B on metal2, reach B's top and
# run on to the R2 array.
set x_tnm_riser [grid [expr {$arr(C,right) + 0.7}]]
set x_tpm_riser [grid [expr {$arr(C,right) + 1.4}]]
stub [ux C 3] $pad_low $y_snm
stub [ux C 4] $pad_low $y_spm
hwire m3 [expr {[ux C 3] - 0.2}] [expr {$x_tnm_riser + 0.2}] $y_snm 0.4
hwire m3 [expr {[ux C 4] - 0.2}] [expr {$x_tpm_riser + 0.2}] $y_spm 0.4
via2 $x_tnm_riser $y_snm
via2 $x_tpm_riser $y_spm
vwire m2 $x_tnm_riser $y_snm $y_tnm 0.3
vwire m2 $x_tpm_riser $y_spm $y_tpm 0.3
via2 $x_tnm_riser $y_tnm
via2 $x_tpm_riser $y_tpm
stub [ux B 1] $arr(B,high) $y_tpm
stub [ux B 2] $arr(B,high) $y_tnm
stub [ux D 5] $d_low $y_tpm
stub [ux D 6] $d_low $y_tnm
hwire m3 [expr {[ux D 5] - 0.2}] [expr {[ux B 1] + 0.2}] $y_tpm 0.4
hwire m3 [expr {[ux D 6] - 0.2}] [expr {[ux B 2] + 0.2}] $y_tnm 0.4

# dac and dacb ports under C
foreach {k net} {1 dac 2 dacb} {
    via1 [ux C $k] $pad_low
    vwire m2 [ux C $k] $y0 $pad_low 0.3
}

# DAC2's first nodes tp1 and tn1 from A's top to C's top
set x_tp1_riser [grid [expr {$arr(A,right) + 0.6}]]
set x_tn1_riser [grid [expr {$arr(A,right) + 1.3}]]
set y_a_tp1 [expr {$arr(A,high) + 0.8}]
via1 [ux A 2] $arr(A,high)
hwire m2 [expr {[ux A 2] - 0.16}] [expr {$x_tn1_riser + 0.15}] $arr(A,high) 0.3
via2 $x_tn1_riser $arr(A,high)
via1 [ux A 1] $arr(A,high)
vwire m2 [ux A 1] $arr(A,high) $y_a_tp1 0.3
hwire m2 [expr {[ux A 1] - 0.15}] [expr {$x_tp1_riser + 0.15}] $y_a_tp1 0.3
via2 $x_tp1_riser $y_a_tp1
set y_c_tp1 [expr {$arr(C,high) + 1.2}]
set y_c_tn1 [expr {$arr(C,high) + 2.0}]
vwire m3 $x_tp1_riser $y_c_tp1 $y_a_tp1 0.4
vwire m3 $x_tn1_riser $y_c_tn1 $arr(A,high) 0.4
bridge [ux C 2] [ux C 3] $arr(C,high)
set x_c_tn1 [expr {([ux C 2] + [ux C 3]) / 2.0}]
stub [ux C 1] $arr(C,high) $y_c_tp1
stub [ux C 4] $arr(C,high) $y_c_tp1
stub $x_c_tn1 $arr(C,high) $y_c_tn1
hwire m3 [expr {$x_tp1_riser - 0.2}] [expr {[ux C 4] + 0.2}] $y_c_tp1 0.4
hwire m3 [expr {$x_tn1_riser - 0.2}] [expr {$x_c_tn1 + 0.2}] $y_c_tn1 0.4

# vcm
# A bus under the arrays joins the resonator's shunts and the bottoms of A
# and B. A metal4 riser between the resonator and A takes it up past the
# pair to its line across the CMFB wells.
foreach {name k} {A 1 A 2 B 1 B 2} {
    stub [ux $name $k] $pad_low $y_vcm_bus
}
hwire m3 [expr {$x_res_vcm - 0.2}] [expr {[ux B 2] + 0.2}] $y_vcm_bus 0.4
set x_vcm_riser [grid [expr {($res_ring_right + $arr(A,left)) / 2.0}]]
via3 $x_vcm_riser $y_vcm_bus
vwire m4 $x_vcm_riser $y_vcm_bus $y_vcm_line 0.5
hwire m4 [expr {$dev(m23,x) - 0.25}] [expr {$x_vcm_riser + 0.25}] $y_vcm_line 0.5

# Resonator returns to iin and idum
foreach {f net} {64 res_idum 65 res_iin} {
    via1 [fx $f] $res_pad_high
    vwire m2 [fx $f] $res_pad_high [expr {$res_pad_high + 2.2}] 0.3
    set port_y($net) [expr {$res_pad_high + 2.0}]
}

# Substrate ties between the rings
set y_link [expr {$pad_low + 4.0}]
foreach {a b} [list $res_ring_right $arr(A,left) $arr(A,right) $arr(C,left) \
        $arr(C,right) $arr(B,left)] {
    hwire m1 [expr {$a - 0.1}] [expr {$b + 0.1}] $y_link 0.4
}
set x_link [expr {$xcore + 1.2}]
vwire m1 $x_link $res_ring_high $nrail(0) 0.4
hwire m1 [expr {$x_r2 + 0.9}] [expr {$xcore + 0.1}] $nrail(1) 0.4
hwire m1 [expr {$x_r1 + 0.9}] [expr {$x_r2 - 0.9}] $nrail(1) 0.4
hwire m1 [expr {$x_r34 + 1.9}] [expr {$x_r1 - 0.9}] $nrail(2) 0.4

# Run each PMOS bar to its track and to the points it must reach
foreach {r y net ids role} $pbars {
    lassign $bar_span($r,$net) left right
    set xs [list $left $right]
    if {[info exists track($net)]} {
        lappend xs $track($net)
        via2 $track($net) $y
    }
    if {[info exists reach($r,$net)]} {
        lappend xs {*}$reach($r,$net)
    }
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.3
}

# Ports
label_at vss m1 $x0 [expr {$res_yc + 10.0}]
label_at vdd m1 $xcore [expr {$prail + 4.0}]
label_at xp m2 [ux D 1] $port_y(xp)
label_at xn m2 [ux D 2] $port_y(xn)
label_at dac m2 [ux C 1] [expr {$y0 + 0.2}]
label_at dacb m2 [ux C 2] [expr {$y0 + 0.2}]
label_at vcm m4 $x_vcm_riser [expr {$y_vcm_bus + 60.0}]
label_at op m3 $track(op) [expr {$nrail(0) + 0.5}]
label_at on m3 $track(on) [expr {$nrail(0) + 0.5}]
foreach {y net} [list $y_c1 fbn $y_c2 fbp] {
    rect m3 [expr {$x_cap + 9.2}] [expr {$y - 2.0}] [expr {$x_cap + 10.4}] [expr {$y + 2.0}]
    label_at $net m3 [expr {$x_cap + 9.8}] $y
}
label_at cmc m2 [expr {$track(cmc) + 0.5}] $y_well_cmc
label_at cmg m1 [gate_x m11_1 0] $g_cmg(2)
label_at ib2 m3 $x_ib2 [expr {$y_ib2_line + 5.0}]
label_at res_iin m2 [fx 65] $port_y(res_iin)
label_at res_idum m2 [fx 64] $port_y(res_idum)

# Inner nets that benches hold, seed or probe
label_at vgp m3 $x_vgp_riser [expr {$y_d_vgp + 6.0}]
label_at vgn m3 $x_vgn_riser [expr {$y_d_vgn + 6.0}]
label_at r2p m2 [expr {([ux D 1] + [ux D 4]) / 2.0}] $d_high
label_at r2n m1 [expr {([ux D 2] + [ux D 3]) / 2.0}] $d_high
label_at tp2 m2 [expr {([ux D 5] + [ux D 8]) / 2.0}] $d_high
label_at tn2 m1 [expr {([ux D 6] + [ux D 7]) / 2.0}] $d_high
label_at tpm m3 [expr {[ux D 5] + 2.0}] $y_tpm
label_at tnm m3 [expr {[ux D 6] + 2.0}] $y_tnm
label_at tp1 m3 $x_tp1_riser [expr {$y_c_tp1 + 10.0}]
label_at tn1 m3 $x_tn1_riser [expr {$y_c_tn1 + 10.0}]
label_at snm m3 [expr {[fx 22] + 5.0}] $y_snm
label_at spm m3 [expr {[fx 105] - 5.0}] $y_spm
label_at fn m3 $track(fn) [expr {$bar(0,fn) + 1.0}]
label_at fp m3 $track(fp) [expr {$bar(0,fp) + 1.0}]
label_at tail m3 $x_pair_tail [expr {$pair_top + 2.0}]
label_at vbn m3 $track(vbn) [expr {$r1_low + 1.0}]
label_at vcp m3 $track(vcp) [expr {$r2_low + 1.5}]
label_at vbp m3 $track(vbp) [expr {$bar(p2,vbp) + 1.0}]
label_at nb1 m3 $track(nb1) [expr {$bar(0,nb1) + 1.0}]
label_at nb2 m3 $track(nb2) [expr {$bar(0,nb2) + 1.0}]
label_at pb1 m3 $track(pb1) [expr {$bar(p2,pb1) + 1.0}]
label_at tn m3 $track(tn) [expr {$bar(p2,tn) + 1.0}]
label_at tp m3 $track(tp) [expr {$bar(p2,tp) + 1.0}]
label_at cmx m3 $track(cmx) [expr {$bar(2,cmx) + 1.0}]
foreach net {sa1 sa2 sb1 sb2} {
    label_at $net m2 [expr {$xcore + 2.0}] $bar(p1,$net)
}

# Paint the queued vias
paint_vias

# Write the cell
select top cell
gds write rudel_int2.gds
quit -noprompt
