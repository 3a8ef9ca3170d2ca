# rudel_int1 layout

# Lengths are in microns, on the 5 nm grid.

drc off
snap internal
cellname create rudel_int1
load rudel_int1

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Floor plan
# The NMOS sink array sits at the bottom with the resistor array beside it.
# Above them are the NMOS cascodes, the CMFB sense wells and the PMOS
# loads, then the PMOS mirror and the input pair, and the Cint array on top.
set x0 0.3
set y0 0.7

# NMOS sink array
# Three rows of ten 13 um fingers at L = 8. The references sit at the row
# ends, and each row keeps the two sinks' centroids within one finger pitch.
set sink_pitch 8.9
set sink_rows {
    {mb1 a b a b b a b a mb6}
    {mb2 b a b a a b a b mb2}
    {a b b a b a a b b a}
}
set sink_rail {}
set count(a) 0
set count(b) 0
set count(mb2) 0
for {set r 0} {$r < 3} {incr r} {
    set rail [expr {$y0 + $r * 14.5}]
    lappend sink_rail $rail
    set top [expr {$rail + 13.5}]
    set x [expr {$x0 + 0.535}]
    set ids {}
    foreach kind [lindex $sink_rows $r] {
        switch $kind {
            a {set id mn1a_[incr count(a)]}
            b {set id mn1b_[incr count(b)]}
            mb2 {set id mb2_[incr count(mb2)]}
            default {set id $kind}
        }
        set wf [expr {$kind eq "mb6" ? 6.5 : 13}]
        mos $id nfet_01v8 $wf 8 1 [expr {$x + 4.29}] $top top
        tie $id s $rail
        lappend ids $id
        set x [expr {$x + $sink_pitch}]
    }
    set sink_ids($r) $ids
    set sink_gate($r) [gate_bar $ids top]
}
set sink_right [expr {$x - 0.32 + 0.535}]
set zone_a_top [expr {$y0 + 3 * 14.5}]
ring p $x0 $y0 $sink_right $zone_a_top
foreach rail [lrange $sink_rail 1 end] {
    tap_h p $x0 $sink_right $rail
}

# Drain bars of the sinks
# Each row carries fn over its mn1a drains and fp over its mn1b drains.
for {set r 0} {$r < 3} {incr r} {
    set bottom [expr {[lindex $sink_rail $r] + 0.5}]
    set sink_fn($r) [expr {$bottom + 10.5}]
    set sink_fp($r) [expr {$bottom + 7.5}]
    foreach {prefix y} [list mn1a $sink_fn($r) mn1b $sink_fp($r)] {
        set sink_drains($prefix,$r) {}
        foreach id $sink_ids($r) {
            if {[string match ${prefix}_* $id]} {
                strap $id d $y
                lappend sink_drains($prefix,$r) [strip $id 0]
            }
        }
    }
}

# Take the reference drains to their tracks
set slot0 [expr {$x0 + 0.535 + 4.29}]
set track(nb1) [expr {$slot0 - 1.0}]
set track(nb2) [expr {$slot0 + 1.0}]
set track(ib1) [expr {$slot0 + 3.0}]
set y_nb1 [expr {[lindex $sink_rail 0] + 3.5}]
via1 [strip mb1 0] $y_nb1
hwire m2 [strip mb1 0] $track(nb1) $y_nb1 0.5
via2 $track(nb1) $y_nb1
set y_nb2 [expr {[lindex $sink_rail 1] + 3.5}]
strap mb2_1 d $y_nb2
strap mb2_2 d $y_nb2
hwire m2 [strip mb2_1 0] [strip mb2_2 0] $y_nb2 0.5
via2 $track(nb2) $y_nb2
set y_pcas [expr {[lindex $sink_rail 0] + 10.0}]
set track(pcas) [expr {$dev(mb6,x) - 1.0}]
via1 [strip mb6 0] $y_pcas
hwire m2 [strip mb6 0] $track(pcas) $y_pcas 0.5
via2 $track(pcas) $y_pcas

# Tie the sink gates to the ib1 track
for {set r 0} {$r < 3} {incr r} {
    stack13 $track(ib1) $sink_gate($r)
}

# NMOS cascodes and CMFB loads
# Top-aligned devices share the ncas gate line. The CMFB diodes are
# bottom-aligned so that their drains clear the output bars.
set rail_b $zone_a_top
set top_b [expr {$rail_b + 10.5}]
set bottom_b [expr {$rail_b + 0.5}]
set entries {
    {ms1 nfet_01v8 0.42 1 1} {mb5b nfet_01v8 1 3 1} {mb5a nfet_01v8 8 1 1}
    {mb2c nfet_01v8 8 1 2} {mb1c nfet_01v8 8 1 1}
}
set kinds {a b b a a b b a}
set count(nca) 0
set count(ncb) 0
set nc_ids {}
foreach kind $kinds {
    set id nc${kind}_[incr count(nc$kind)]
    lappend entries [list $id nfet_01v8 10 1 1]
    lappend nc_ids $id
}
set xb [row $entries [expr {$x0 + 0.535}] 0.4 $top_b top]
set xb [row {{mc6 nfet_01v8 5 4 1} {mc5 nfet_01v8 5 4 1} {mc7 nfet_01v8 5 4 1}} \
    [expr {$xb + 0.4}] 0.4 $bottom_b bottom]
set zone_b_right [expr {$xb + 0.535}]
set zone_b_top [expr {$rail_b + 11.5}]
tap_v p $x0 $rail_b $zone_b_top
tap_v p $zone_b_right $rail_b $zone_b_top
tap_h p $x0 $zone_b_right $zone_b_top

# Gates of the cascode row
set ncas_gate [gate_bar [concat {mb5b mb5a mb2c mb1c} $nc_ids] top]
set ms1_gate [gate_bar ms1 top]
gate_bar {mc5 mc7} top
gate_bar mc6 top
diode mb5a
diode mc5
diode mc6
foreach id {mb5b mc5 mc6 mc7} {
    tie $id s $rail_b
}

# Bias cascode connections
set y_pb [expr {$bottom_b + 2.5}]
set y_ncas [expr {$bottom_b + 4.5}]
set y_nx [expr {$top_b - 0.5}]
set y_nb2b [expr {$bottom_b + 6.0}]
set y_nb1b [expr {$bottom_b + 7.5}]
set y_ib1 [expr {$bottom_b + 8.5}]
vwire m1 [strip ms1 0] [expr {$y_pb - 0.2}] [expr {$dev(ms1,yb) + 0.2}] 0.23
vwire m1 [strip ms1 1] [expr {$y_ncas - 0.2}] [expr {$dev(ms1,yb) + 0.2}] 0.23
via1 [strip ms1 0] $y_pb
via1 [strip ms1 1] $y_ncas
via1 [strip mb5a 0] $y_ncas
hwire m2 [strip ms1 1] [strip mb5a 0] $y_ncas 0.5
via1 [strip mb5b 0] $y_nx
via1 [strip mb5a 1] $y_nx
hwire m2 [strip mb5b 0] [strip mb5a 1] $y_nx 0.5
strap mb2c d $y_pb
strap mb2c s $y_nb2b
hwire m2 $track(nb2) [strip mb2c 1] $y_nb2b 0.5
via2 $track(nb2) $y_nb2b
vwire m3 $track(nb2) $y_nb2 $y_nb2b 0.5
via1 [strip mb1c 1] $y_nb1b
hwire m2 $track(nb1) [strip mb1c 1] $y_nb1b 0.5
via2 $track(nb1) $y_nb1b
vwire m3 $track(nb1) $y_nb1 $y_nb1b 0.5
via1 [strip mb1c 0] $y_ib1
hwire m2 $track(ib1) [strip mb1c 0] $y_ib1 0.5
via2 $track(ib1) $y_ib1
via1 [gate_x ms1 0] $ms1_gate
hwire m2 [gate_x ms1 0] $track(ib1) $ms1_gate 0.5
via2 $track(ib1) $ms1_gate
vwire m3 $track(ib1) $sink_gate(0) $ms1_gate 0.5

# Cascode output, source and CMFB bars
set y_on [expr {$bottom_b + 8.5}]
set y_op [expr {$bottom_b + 6.5}]
set y_fn [expr {$bottom_b + 4.0}]
set y_fp [expr {$bottom_b + 1.5}]
set y_cy [expr {$bottom_b + 1.2}]
set y_cx [expr {$bottom_b + 2.4}]
set y_cmc [expr {$bottom_b + 4.0}]
foreach id $nc_ids {
    if {[string match nca* $id]} {
        strap $id d $y_on
        strap $id s $y_fn
    } else {
        strap $id d $y_op
        strap $id s $y_fp
    }
}
set nc_first [lindex $nc_ids 0]
set nc_last [lindex $nc_ids end]
hwire m2 [expr {[strip $nc_first 1] - 0.3}] [expr {[strip $nc_last 1] + 0.3}] $y_fn 0.5
hwire m2 [expr {[strip ncb_1 1] - 0.3}] [expr {[strip ncb_4 1] + 0.3}] $y_fp 0.5
set track(fn_cascode) [expr {$dev(nca_2,x) + 0.4}]
set track(fp_cascode) [expr {$dev(nca_3,x) + 0.4}]
via2 $track(fn_cascode) $y_fn
via2 $track(fp_cascode) $y_fp
vwire m3 $track(fn_cascode) $sink_fn(0) $y_fn 0.5
vwire m3 $track(fp_cascode) $sink_fp(0) $y_fp 0.5
for {set r 0} {$r < 3} {incr r} {
    via2 $track(fn_cascode) $sink_fn($r)
    via2 $track(fp_cascode) $sink_fp($r)
}
strap mc6 d $y_cy
strap mc5 d $y_cx
via1 [strip mc7 0] $y_cmc

# CMFB sense pairs
# Each pair sits in its own well, tied to its common source (ct1, ct2).
set well_bottom [expr {$rail_b + 0.8}]
set well_top_edge [expr {$well_bottom + 10.5}]
set well_ring_top [expr {$well_top_edge + 1.05}]
set ct1_left [expr {$zone_b_right + 0.85}]
set xw [row {{mc1 pfet_01v8_lvt 10 1 3} {mc2 pfet_01v8_lvt 10 1 3}} \
    [expr {$ct1_left + 0.535}] 0.6 $well_top_edge top]
set ct1_right [expr {$xw + 0.535}]
set ct2_left [expr {$ct1_right + 1.8}]
set xw [row {{mc3 pfet_01v8_lvt 10 1 3} {mc4 pfet_01v8_lvt 10 1 3}} \
    [expr {$ct2_left + 0.535}] 0.6 $well_top_edge top]
set ct2_right [expr {$xw + 0.535}]
foreach {left right} [list $ct1_left $ct1_right $ct2_left $ct2_right] {
    ring n $left $well_bottom $right $well_ring_top
    rect nwell [expr {$left - 0.265}] [expr {$well_bottom - 0.265}] \
        [expr {$right + 0.265}] [expr {$well_ring_top + 0.265}]
}
foreach id {mc1 mc2 mc3 mc4} {
    tie $id s $well_bottom
    set gate($id) [gate_bar $id top]
}
strap mc1 d $y_cx
strap mc3 d $y_cx
strap mc2 d $y_cy
strap mc4 d $y_cy
hwire m2 [expr {[strip mc5 0] - 0.3}] [expr {[strip mc3 2] + 0.3}] $y_cx 0.5
hwire m2 [expr {[strip mc6 0] - 0.3}] [expr {[strip mc4 2] + 0.3}] $y_cy 0.5

# PMOS loads, cascodes and the CMFB reference
set p3_left [expr {$ct2_right + 1.8}]
set entries {{mc9 pfet_01v8_lvt 8 0.5 1}}
set xp [row $entries [expr {$p3_left + 0.535}] 0.4 $well_top_edge top]
set xp [row {{mc8 pfet_01v8_lvt 2 1 2}} [expr {$xp + 0.4}] 0.4 [expr {$well_bottom + 0.5}] bottom]
set entries {{mb7 pfet_01v8_lvt 1 2 1}}
set count(pca) 0
set count(pcb) 0
set pc_ids {}
foreach kind {a b b a} {
    set id pc${kind}_[incr count(pc$kind)]
    lappend entries [list $id pfet_01v8_lvt 10 0.5 1]
    lappend pc_ids $id
}
set count(p1a) 0
set count(p1b) 0
set p1_ids {}
foreach kind {a b a b a b a b a b} {
    set id p1${kind}_[incr count(p1$kind)]
    lappend entries [list $id pfet_01v8_lvt 2 1 1]
    lappend p1_ids $id
}
set xp [row $entries [expr {$xp + 0.4}] 0.4 $well_top_edge top]
set p3_right [expr {$xp + 0.535}]
ring n $p3_left $well_bottom $p3_right $well_ring_top
rect nwell [expr {$p3_left - 0.265}] [expr {$well_bottom - 0.265}] \
    [expr {$p3_right + 0.265}] [expr {$well_ring_top + 0.265}]

# Gates and supply ties of the loads
set pcas_gate [gate_bar [concat {mc9 mb7} $pc_ids] top]
set cmg_gate [gate_bar $p1_ids top]
set cmc_gate [gate_bar mc8 top]
diode mb7
foreach id [concat {mb7 mc8} $p1_ids] {
    tie $id s $well_bottom
}

# Folded branch bars
set y_pa [expr {$well_top_edge - 0.5}]
set y_pbn [expr {$well_top_edge - 1.4}]
foreach id $p1_ids {
    if {[string match p1a* $id]} {strap $id d $y_pa} else {strap $id d $y_pbn}
}
foreach id $pc_ids {
    if {[string match pca* $id]} {
        strap $id s $y_pa
        strap $id d $y_on
    } else {
        strap $id s $y_pbn
        strap $id d $y_op
    }
}
hwire m2 [expr {[strip pca_1 1] - 0.3}] [expr {[strip [lindex $p1_ids end-1] 0] + 0.3}] $y_pa 0.4
hwire m2 [expr {[strip pcb_1 1] - 0.3}] [expr {[strip [lindex $p1_ids end] 0] + 0.3}] $y_pbn 0.4
hwire m2 [expr {[strip $nc_first 0] - 0.3}] [expr {[strip pca_2 0] + 0.3}] $y_on 0.5
hwire m2 [expr {[strip ncb_1 0] - 0.3}] [expr {[strip pcb_2 0] + 0.3}] $y_op 0.5

# CMFB reference branch
set y_cy8 [expr {$well_bottom + 1.5}]
vwire m1 [strip mc9 1] [expr {$y_cy8 - 0.2}] [expr {$dev(mc9,yb) + 0.2}] 0.23
via1 [strip mc9 1] $y_cy8
strap mc8 d $y_cy8
hwire m2 [strip mc9 1] [strip mc8 2] $y_cy8 0.4
set y_cmc_p [expr {$cmc_gate + 0.9}]
via1 [strip mc9 0] $y_cmc_p
via1 $dev(mc8,x) $cmc_gate
hwire m2 [strip mc9 0] $dev(mc8,x) $y_cmc_p 0.4
vwire m2 $dev(mc8,x) $cmc_gate $y_cmc_p 0.4

# CMFB output to the reference and the sense gates
set x_cmc_b [expr {[strip mc7 0] + 1.4}]
hwire m2 [strip mc7 0] $x_cmc_b $y_cmc 0.4
stack24 $x_cmc_b $y_cmc
stack24 $dev(mc8,x) $y_cmc_p
hwire m4 $x_cmc_b $dev(mc8,x) $y_cmc 0.5
vwire m4 $dev(mc8,x) $y_cmc $y_cmc_p 0.5
foreach {id y} [list mc1 $y_op mc3 $y_on] {
    via2 $dev($id,x) $y
    vwire m3 $dev($id,x) $y $gate($id) 0.5
    stack13 $dev($id,x) $gate($id)
}

# Bring pcas up from the sink array
set pcas_x $dev(pca_2,x)
vwire m3 $track(pcas) $y_pcas $pcas_gate 0.5
hwire m3 $pcas_x $track(pcas) $pcas_gate 0.5
stack13 $pcas_x $pcas_gate

# PMOS mirror
# Every finger is 4 um at L = 2 under one pb gate line per row, with a
# shorted dummy at each row end. mp0 is the tail and mb3 its reference.
set mirror_bottom [expr {$well_ring_top + 1.85}]
set mirror_rows {
    {{dm_1 1} {mp0_1 7} {mb3_1 2} {mp0_2 7} {mc0a 2} {dm_2 1}}
    {{dm_3 1} {mp0_3 7} {mb4 1} {mp0_4 7} {mc0b 2} {dm_4 1}}
    {{dm_5 1} {mp0_5 7} {mb3_2 2} {mp0_6 7} {dm_6 1}}
}
set mirror_right 0
for {set r 0} {$r < 3} {incr r} {
    set rail [expr {$mirror_bottom + 5.6 * $r}]
    set mirror_rail($r) $rail
    set top [expr {$rail + 4.5}]
    set mirror_top($r) $top
    set entries {}
    foreach entry [lindex $mirror_rows $r] {
        lassign $entry id nf
        lappend entries [list $id pfet_01v8_lvt 4 2 $nf]
    }
    set xm [row $entries [expr {$x0 + 0.535}] 0.4 $top top]
    set mirror_right [expr {max($mirror_right, $xm + 0.535)}]
    set active {}
    foreach entry [lindex $mirror_rows $r] {
        set id [lindex $entry 0]
        tie $id s $rail
        if {[string match dm_* $id]} {
            short_dummy $id
        } else {
            lappend active $id
        }
    }
    set mirror_gate($r) [gate_bar $active top]
}
set mirror_ring_top [expr {$mirror_bottom + 16.8}]
ring n $x0 $mirror_bottom $mirror_right $mirror_ring_top
tap_h n $x0 $mirror_right $mirror_rail(1)
tap_h n $x0 $mirror_right $mirror_rail(2)
rect nwell [expr {$x0 - 0.265}] [expr {$mirror_bottom - 0.265}] \
    [expr {$mirror_right + 0.265}] [expr {$mirror_ring_top + 0.265}]

# Mirror drains
# The tail bar runs over each row, and the lower bar is cut into the
# reference, ncas and CMFB segments.
set track(tail) [expr {$mirror_right + 0.55}]
set track(pb) [expr {$dev(mb3_1,x) + 0.7}]
set track(ncas) [strip mb4 0]
set track(ct1) [expr {$mirror_right - 3.4}]
set track(ct2) [expr {$mirror_right - 2.5}]
for {set r 0} {$r < 3} {incr r} {
    set y_tail($r) [expr {$mirror_top($r) - 1.0}]
    set y_low($r) [expr {$mirror_top($r) - 3.0}]
    set first [expr {2 * $r + 1}]
    set second [expr {2 * $r + 2}]
    strap mp0_$first d $y_tail($r)
    strap mp0_$second d $y_tail($r)
    hwire m2 [expr {[strip mp0_$first 0] - 0.3}] $track(tail) $y_tail($r) 0.5
    via2 $track(tail) $y_tail($r)
    stack13 $track(pb) $mirror_gate($r)
}
foreach {id r} {mb3_1 0 mb3_2 2} {
    strap $id d $y_low($r)
    hwire m2 [expr {[strip $id 0] - 0.3}] [expr {max([strip $id 2], $track(pb)) + 0.3}] $y_low($r) 0.5
    via2 $track(pb) $y_low($r)
}
stack13 $track(ncas) $y_low(1)
strap mc0a d $y_low(0)
hwire m2 [expr {[strip mc0a 0] - 0.3}] [expr {$track(ct1) + 0.3}] $y_low(0) 0.5
via2 $track(ct1) $y_low(0)
strap mc0b d $y_low(1)
hwire m2 [expr {[strip mc0b 0] - 0.3}] [expr {$track(ct2) + 0.3}] $y_low(1) 0.5
via2 $track(ct2) $y_low(1)

# Bias tracks down to the cascode row
vwire m3 $track(pb) $y_pb $mirror_gate(2) 0.5
via2 $track(pb) $y_pb
hwire m2 [strip ms1 0] [expr {$track(pb) + 0.3}] $y_pb 0.5
vwire m3 $track(ncas) $ncas_gate $y_low(1) 0.5
stack13 $track(ncas) $ncas_gate

# CMFB tail currents into the sense wells
vwire m3 $track(ct1) $well_ring_top $y_low(0) 0.5
stack13 $track(ct1) $well_ring_top
set ct2_land [expr {$ct2_left + 0.5}]
set y_ct2 [expr {$mirror_bottom - 0.7}]
vwire m3 $track(ct2) $y_ct2 $y_low(1) 0.5
via3 $track(ct2) $y_ct2
hwire m4 $track(ct2) $ct2_land $y_ct2 0.5
vwire m4 $ct2_land $well_ring_top $y_ct2 0.5
stack14 $ct2_land $well_ring_top

# Input pair
# Each device is four groups of 15 fingers in two rows (A B B A over
# B A A B), so both centroids sit at the array centre. Shorted dummies end
# each row, an n tap ring ties the well to tail and a p tap ring guards it.
set pair_left [expr {$mirror_right + 1.8}]
set pair_bottom [expr {$well_ring_top + 1.85}]
set pair_rows {{dm a b b a dm} {dm b a a b dm}}
set count(m1) 0
set count(m2) 0
set count(pdm) 0
for {set r 0} {$r < 2} {incr r} {
    set bottom [expr {$pair_bottom + 1.1 + 11.6 * $r}]
    set pair_yb($r) $bottom
    set x [expr {$pair_left + 0.535}]
    set ids {}
    foreach kind [lindex $pair_rows $r] {
        switch $kind {
            a {set id m1_[incr count(m1)]; set nf 15; set tc 1; set bc 0}
            b {set id m2_[incr count(m2)]; set nf 15; set tc 0; set bc 1}
            dm {set id pdm_[incr count(pdm)]; set nf 2; set tc 1; set bc 0}
        }
        set w [width_of 0.5 $nf]
        mos $id pfet_01v8_lvt 10 0.5 $nf [expr {$x + $w / 2.0}] $bottom bottom $tc $bc
        set x [expr {$x + $w + 0.4}]
        lappend ids $id
    }
    set pair_ids($r) $ids
}
set pair_right [expr {$x - 0.4 + 0.535}]
set pair_top [expr {$pair_yb(1) + 11.1}]
ring n $pair_left $pair_bottom $pair_right $pair_top
rect nwell [expr {$pair_left - 0.265}] [expr {$pair_bottom - 0.265}] \
    [expr {$pair_right + 0.265}] [expr {$pair_top + 0.265}]
set guard_left [expr {$pair_left - 0.75}]
set guard_bottom [expr {$pair_bottom - 0.75}]
set guard_right [expr {$pair_right + 0.75}]
set guard_top [expr {$pair_top + 0.75}]
ring p $guard_left $guard_bottom $guard_right $guard_top

# Pair gates
# iin runs above each row and idum below it, over the whole group span.
for {set r 0} {$r < 2} {incr r} {
    set groups [lrange $pair_ids($r) 1 end-1]
    set a_ids {}
    set b_ids {}
    foreach id $groups {
        if {[string match m1_* $id]} {lappend a_ids $id} else {lappend b_ids $id}
    }
    set span_left [expr {[gate_x [lindex $groups 0] 0] - 0.23}]
    set span_right [expr {[gate_x [lindex $groups end] 14] + 0.23}]
    set iin_gate($r) [gate_bar $a_ids top $span_left $span_right]
    set idum_gate($r) [gate_bar $b_ids bottom $span_left $span_right]
    set pair_gate_x($r) [expr {$span_right - 0.5 - 1.0 * $r}]
    short_dummy [lindex $pair_ids($r) 0]
    short_dummy [lindex $pair_ids($r) end]
}

# Pair drains and sources
set track(fn_pair) [expr {$ct2_right + 0.6}]
set track(fp_pair) [expr {$ct2_right + 1.3}]
for {set r 0} {$r < 2} {incr r} {
    set yb $pair_yb($r)
    set pair_fn($r) [expr {$yb + 8.0}]
    set pair_fp($r) [expr {$yb + 5.0}]
    set pair_tail($r) [expr {$yb + 2.0}]
    foreach id $pair_ids($r) {
        if {[string match m1_* $id]} {
            strap $id d $pair_fn($r)
            strap $id s $pair_tail($r)
        } elseif {[string match m2_* $id]} {
            strap $id d $pair_fp($r)
            strap $id s $pair_tail($r)
        } else {
            strap $id all $pair_tail($r)
        }
    }
    set groups [lrange $pair_ids($r) 1 end-1]
    set left [expr {[strip [lindex $groups 0] 0] - 0.3}]
    set right [expr {[strip [lindex $groups end] 15] + 0.3}]
    hwire m2 $left $right $pair_fn($r) 0.6
    hwire m2 $left $right $pair_fp($r) 0.6
    hwire m2 $track(tail) [expr {[strip [lindex $pair_ids($r) end] 2] + 0.3}] $pair_tail($r) 0.6
    via2 $track(tail) $pair_tail($r)
    via1 $pair_left $pair_tail($r)
    via2 $track(fn_pair) $pair_fn($r)
    via2 $track(fp_pair) $pair_fp($r)
}

# Run each sink drain bar from its first drain or track to its last
for {set r 0} {$r < 3} {incr r} {
    foreach {prefix y tracks} [list \
            mn1a $sink_fn($r) [list $track(fn_cascode) $track(fn_pair)] \
            mn1b $sink_fp($r) [list $track(fp_cascode) $track(fp_pair)]] {
        set xs [concat $sink_drains($prefix,$r) $tracks]
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.5
    }
}

# Join the tail and folding tracks
vwire m3 $track(tail) $y_tail(0) $pair_tail(1) 0.5
vwire m3 $track(fn_pair) $sink_fn(0) $pair_fn(1) 0.3
vwire m3 $track(fp_pair) $sink_fp(0) $pair_fp(1) 0.3
for {set r 0} {$r < 3} {incr r} {
    via2 $track(fn_pair) $sink_fn($r)
    via2 $track(fp_pair) $sink_fp($r)
}

# Integrating capacitors
# Eight 24.85 um units in two rows, iin and idum units in a checkerboard.
# Each top plate (metal4) reaches into the channel between the rows, where
# the iin and idum bars run on metal5. Each bottom plate (metal3) reaches
# into the channel above or below the array, where fbn and fbp run on
# metal4. Unrelated metal3 keeps 1.34 um from every cap (capm.11).
set cap_pitch 27.9
set cap_x0 [expr {$x0 + 14.0}]
set cap_low [expr {$pair_top + 0.75 + 15.45}]
set cap_mid [expr {$cap_low + 15.425}]
set cap_high [expr {$cap_low + 30.85}]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24.85 l 24.85]
for {set k 0} {$k < 4} {incr k} {
    set cap_x($k) [expr {$cap_x0 + $cap_pitch * $k}]
}
set cap_right [expr {$cap_x(3) + 13.355}]
set fbp_x [expr {$cap_x(3) + 14.2}]
set fbn_x $x0
set route0 [expr {$cap_right + 1.25}]
set track(iin) [expr {$route0 + 3.4}]
set track(idum) [expr {$track(iin) + 2.0}]
set y_fbn_high [expr {$cap_high + 13.625}]
set y_fbp_high [expr {$cap_high + 15.625}]
set y_fbn_low [expr {$cap_low - 13.625}]
set y_fbp_low [expr {$cap_low - 15.625}]
set y_iin_bar [expr {$cap_mid + 1.6}]
set y_idum_bar [expr {$cap_mid - 1.6}]
foreach {row yc} [list high $cap_high low $cap_low] {
    for {set k 0} {$k < 4} {incr k} {
        setbox $cap_x($k) $yc $cap_x($k) $yc
        getcell $cap_cell child 0 0
        identify cint_${row}_$k
        set on_iin [expr {($k % 2 == 0) == ($row eq "high")}]

        # Tie the bottom plate to its channel bar
        if {$row eq "high"} {
            set y_plate [expr {$yc + 12.4}]
            set y_bar [expr {$on_iin ? $y_fbn_high : $y_fbp_high}]
            set y_end [expr {$y_bar + 0.4}]
            set y_top_plate [expr {$yc - 12.0}]
        } else {
            set y_plate [expr {$yc - 12.4}]
            set y_bar [expr {$on_iin ? $y_fbn_low : $y_fbp_low}]
            set y_end [expr {$y_bar - 0.4}]
            set y_top_plate [expr {$yc + 12.0}]
        }
        vwire m3 $cap_x($k) $y_plate $y_end 2.0
        via3 $cap_x($k) $y_bar

        # Tie the top plate to its metal5 bar
        # The two units of a column reach the channel 6 um apart.
        set y_via [expr {$on_iin ? $y_iin_bar : $y_idum_bar}]
        if {$row eq "high"} {
            set x_stub [expr {$cap_x($k) - 3.0}]
            vwire m4 $x_stub [expr {$y_via - 0.6}] $y_top_plate 1.6
        } else {
            set x_stub [expr {$cap_x($k) + 3.0}]
            vwire m4 $x_stub $y_top_plate [expr {$y_via + 0.6}] 1.6
        }
        via4 $x_stub $y_via
    }
}
hwire m5 [expr {$cap_x(0) - 3.8}] [expr {$track(iin) + 1.0}] $y_iin_bar 1.6
hwire m5 [expr {$cap_x(0) - 3.8}] [expr {$route0 + 0.8}] $y_idum_bar 1.6
via4 $route0 $y_idum_bar
hwire m4 $route0 [expr {$track(idum) + 0.5}] $y_idum_bar 1.2
foreach y [list $y_fbn_high $y_fbn_low] {
    hwire m4 [expr {$fbn_x - 0.3}] [expr {$cap_x(3) + 1.0}] $y 0.6
}
foreach y [list $y_fbp_high $y_fbp_low] {
    hwire m4 [expr {$cap_x(0) - 1.0}] [expr {$fbp_x + 0.3}] $y 0.6
    via3 $fbp_x $y
}
vwire m4 $fbn_x [expr {$y_fbn_low - 0.3}] [expr {$y_fbn_high + 0.3}] 0.6
vwire m3 $fbp_x [expr {$y_fbp_low - 0.4}] [expr {$y_fbp_high + 0.4}] 0.5

# Virtual grounds down the right edge
set y_iin_turn [expr {$y_fbp_low + 1.0}]
vwire m5 $track(iin) [expr {$y_iin_turn - 0.8}] [expr {$y_iin_bar + 0.8}] 2.0
via4 $track(iin) $y_iin_turn
via3 $track(iin) $y_iin_turn
vwire m4 $track(idum) $y_iin_turn [expr {$y_idum_bar + 0.6}] 1.0
via3 $track(idum) $y_iin_turn

# Pair gates out to the virtual ground tracks
for {set r 0} {$r < 2} {incr r} {
    set x $pair_gate_x($r)
    stack13 $x $iin_gate($r)
    stack13 [expr {$x - 1.0}] $idum_gate($r)
    hwire m2 $x $track(iin) $iin_gate($r) 0.5
    hwire m2 [expr {$x - 1.0}] $track(idum) $idum_gate($r) 0.5
    via2 $track(iin) $iin_gate($r)
    via2 $track(idum) $idum_gate($r)
}

# DAC1 and dummy resistor array
# One row of 22 fingers at the unit pitch: a shorted dummy, DAC1 (four
# units), the dummy array (four serpentines of four fingers) and another
# shorted dummy, in one guard ring.
set res_x [expr {$sink_right + 1.55 + 13.28}]
set res_y [expr {$y0 + 17.495}]
proc unit_x {k} {
    return [grid [expr {$::res_x + ($k - 10.5) * 1.17}]]
}
set res_pad_low [expr {$res_y - 15.85}]
set res_pad_high [expr {$res_y + 15.85}]
set res_ring [expr {$res_x - 13.28}]

# Place the straight units
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
    l 29.7 nx 5 guard 0]
setbox [unit_x 2] $res_y [unit_x 2] $res_y
getcell $res_cell child 0 0
identify rarray
set res_end [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
    l 29.7 nx 1 guard 0]
setbox [unit_x 21] $res_y [unit_x 21] $res_y
getcell $res_end child 0 0
identify rend

# Place the dummy serpentines
# Four 29.56 um fingers extract as one unit of l = 118.81, which ngspice
# reads as four 29.7 um units within 0.01 %. The generator puts both ends at
# the bottom without mcon or metal1, and centres the cell on its outline, so
# the cell sits 0.81 um low to bring the ends onto the bottom pads.
set snake_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
    l 29.56 nx 4 snake 1 guard 0]
for {set s 0} {$s < 4} {incr s} {
    set first [expr {5 + 4 * $s}]
    set x [grid [expr {([unit_x $first] + [unit_x [expr {$first + 3}]]) / 2.0}]]
    setbox $x [expr {$res_y - 0.81}] $x [expr {$res_y - 0.81}]
    getcell $snake_cell child 0 0
    identify rsnake_$s
    foreach k [list $first [expr {$first + 3}]] {
        set x [unit_x $k]
        rect mcon [expr {$x - 0.265}] [expr {$res_pad_low - 0.98}] \
            [expr {$x + 0.265}] [expr {$res_pad_low + 0.98}]
        rect m1 [expr {$x - 0.295}] [expr {$res_pad_low - 1.05}] \
            [expr {$x + 0.295}] [expr {$res_pad_low + 1.05}]
    }
}

# Guard ring
# Metal1 runs on its sides only, as on the generator's own ring, so that the
# DAC1 bridges see the same wiring above and below.
set ring_left [expr {$res_x - 13.195}]
set ring_right [expr {$res_x + 13.195}]
set ring_bottom [expr {$res_y - 17.495}]
set ring_top [expr {$res_y + 17.495}]
tap_v p $ring_left $ring_bottom $ring_top
tap_v p $ring_right $ring_bottom $ring_top
foreach y [list $ring_bottom $ring_top] {
    foreach layer {psd li} {
        rect $layer [expr {$ring_left - 0.085}] [expr {$y - 0.085}] \
            [expr {$ring_right + 0.085}] [expr {$y + 0.085}]
    }
    rect psc [expr {$ring_left + 0.35}] [expr {$y - 0.085}] \
        [expr {$ring_right - 0.35}] [expr {$y + 0.085}]
}

# Join the units in series
proc bridge {a b y name} {
    rect m1 [expr {[unit_x $a] - 0.295}] [expr {$y - 0.5}] [expr {[unit_x $b] + 0.295}] [expr {$y + 0.5}]
    label_at $name m1 [expr {([unit_x $a] + [unit_x $b]) / 2.0}] $y
}
bridge 1 2 $res_pad_high d1
bridge 2 3 $res_pad_low d2
bridge 3 4 $res_pad_high d3
for {set j 1} {$j < 4} {incr j} {
    bridge [expr {4 + 4 * $j}] [expr {5 + 4 * $j}] $res_pad_low u$j
}
foreach y [list $res_pad_low $res_pad_high] {
    rect m1 $res_ring [expr {$y - 0.5}] [expr {[unit_x 0] + 0.295}] [expr {$y + 0.5}]
    rect m1 [expr {[unit_x 21] - 0.295}] [expr {$y - 0.5}] [expr {$res_x + 13.28}] [expr {$y + 0.5}]
}

# Take the array ends out on metal2
set y_iin_exit [expr {$res_pad_low + 5.35}]
set y_vcm_exit [expr {$res_pad_low + 4.35}]
set y_idum_exit [expr {$res_pad_low + 1.35}]
set track(vcm) [expr {$res_x + 0.9}]
via1 [unit_x 1] $res_pad_low
vwire m2 [unit_x 1] [expr {$y0 - 0.7}] $res_pad_low 0.4
via1 [unit_x 4] $res_pad_low
vwire m2 [unit_x 4] $res_pad_low $y_iin_exit 0.4
hwire m2 [unit_x 4] $track(iin) $y_iin_exit 0.5
via2 $track(iin) $y_iin_exit
via1 [unit_x 5] $res_pad_low
vwire m2 [unit_x 5] $res_pad_low $y_vcm_exit 0.4
hwire m2 [unit_x 5] $track(vcm) $y_vcm_exit 0.4
via2 $track(vcm) $y_vcm_exit
via1 [unit_x 20] $res_pad_low
vwire m2 [unit_x 20] $res_pad_low $y_idum_exit 0.4
hwire m2 [unit_x 20] $track(idum) $y_idum_exit 0.4
via2 $track(idum) $y_idum_exit
vwire m3 $track(iin) $y_iin_exit $y_iin_turn 0.5
vwire m3 $track(idum) $y_idum_exit $y_iin_turn 0.5

# Feed vcm to the sense gates
set y_vcm [expr {$well_top_edge - 1.0}]
vwire m3 $track(vcm) $y_vcm_exit $y_vcm 0.5
via3 $track(vcm) $y_vcm
hwire m4 $dev(mc2,x) $track(vcm) $y_vcm 0.5
foreach id {mc2 mc4} {
    stack14 $dev($id,x) $gate($id)
    vwire m4 $dev($id,x) $y_vcm $gate($id) 0.5
}

# Link the supply rings
set y_vdd_link [expr {$well_ring_top + 0.65}]
set x_vdd_mirror [expr {$mirror_right - 0.4}]
set x_vdd_p3 [expr {$p3_left + 0.5}]
via1 $x_vdd_p3 $well_ring_top
via1 $x_vdd_mirror $mirror_bottom
vwire m2 $x_vdd_p3 $well_ring_top $y_vdd_link 0.4
vwire m2 $x_vdd_mirror $y_vdd_link $mirror_bottom 0.4
hwire m2 $x_vdd_mirror $x_vdd_p3 $y_vdd_link 0.4
rect m1 $sink_right [expr {$res_y - 0.2}] $res_ring [expr {$res_y + 0.2}]
set x_vss_link [expr {$guard_right - 0.5}]
set y_vss_res [expr {$res_y + 14.0}]
vwire m3 $x_vss_link $y_vss_res $guard_bottom 0.5
stack13 $x_vss_link $guard_bottom
hwire m2 [expr {$res_x + 13.28}] $x_vss_link $y_vss_res 0.5
via1 [expr {$res_x + 13.28}] $y_vss_res
via2 $x_vss_link $y_vss_res

# Ports
label_at vss m1 $x0 [expr {$y0 + 7.0}]
label_at vdd m1 $x0 [expr {$mirror_bottom + 8.0}]
label_at iin m3 $track(iin) [expr {$y_iin_exit + 20.0}]
label_at idum m3 $track(idum) [expr {$y_iin_exit + 20.0}]
label_at dac m2 [unit_x 1] [expr {$y0 - 0.5}]
label_at vcm m4 [expr {$track(vcm) - 2.0}] $y_vcm
label_at op m2 [expr {$zone_b_right + 0.5}] $y_op
label_at on m2 [expr {$zone_b_right + 0.5}] $y_on
label_at fbn m4 $fbn_x [expr {($y_fbn_low + $y_fbn_high) / 2.0}]
label_at fbp m3 $fbp_x [expr {($y_fbp_low + $y_fbp_high) / 2.0}]
label_at cmc m4 [expr {$x_cmc_b + 2.0}] $y_cmc
label_at cmg m1 [gate_x p1a_1 0] $cmg_gate
label_at ib1 m3 $track(ib1) [expr {$sink_gate(1) + 2.0}]

# Inner nets
label_at tail m3 $track(tail) [expr {$y_tail(0) + 3.0}]
label_at pb m3 $track(pb) [expr {$y_low(0) + 1.0}]
label_at ncas m3 $track(ncas) [expr {$ncas_gate + 1.5}]
label_at fn m3 $track(fn_cascode) [expr {$sink_fn(2) + 2.0}]
label_at fp m3 $track(fp_cascode) [expr {$sink_fp(2) + 2.0}]
label_at nb1 m3 $track(nb1) [expr {$y_nb1 + 8.0}]
label_at nb2 m3 $track(nb2) [expr {$y_nb2 + 8.0}]
label_at nx m2 [expr {([strip mb5b 0] + [strip mb5a 1]) / 2.0}] $y_nx
label_at pcas m3 $track(pcas) [expr {$y_pcas + 6.0}]
label_at pa m2 [expr {[strip pca_1 1] + 1.0}] $y_pa
label_at pbn m2 [expr {[strip pcb_1 1] + 1.0}] $y_pbn
label_at ct1 m3 $track(ct1) [expr {$y_low(0) - 1.0}]
label_at ct2 m3 $track(ct2) [expr {$y_low(1) - 1.0}]
label_at cx m2 [expr {$zone_b_right + 0.5}] $y_cx
label_at cy m2 [expr {$zone_b_right + 0.5}] $y_cy
label_at cy8 m2 [expr {[strip mc9 1] + 0.5}] $y_cy8

# Paint the queued vias
paint_vias

# Write the cell
select top cell
gds write rudel_int1.gds
quit -noprompt
