# rudel_bias layout

# Lengths are in microns, on the 5 nm grid.

drc off
snap internal
cellname create rudel_bias
load rudel_bias

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Short the strips and bottom gate contact of a dummy
proc short_dummy_bottom {id} {
    global dev
    set y [pad_y $id bottom]
    rect m1 [expr {[left_edge $id] + 0.03}] [expr {$dev($id,yb) + 0.3}] \
        [expr {[right_edge $id] - 0.03}] [expr {$y - 0.115}]
}

# Floor plan
# The NMOS core and the start-up NMOS sit at the bottom left with the
# resistor array beside them. The well above holds the cascode row, the
# mirror row and the start-up pull-up, with the mirror nets' tracks on the
# right.
set x0 0.3
set y0 0.7

# NMOS row
# The K = 4 units sit two on each side of the unit diode M3, between
# shorted dummies. The start-up devices M19 and M18 take the left end.
set n_top [expr {$y0 + 4.5}]
set entries {
    {m19 nfet_01v8 1 1 1} {m18 nfet_01v8 1 1 1} {dn_1 nfet_01v8 4 2 1}
    {m4 nfet_01v8 4 2 1} {m5 nfet_01v8 4 2 1} {m3 nfet_01v8 4 2 1}
    {m6 nfet_01v8 4 2 1} {m7 nfet_01v8 4 2 1} {dn_2 nfet_01v8 4 2 1}
}
set xn [row $entries [expr {$x0 + 0.535}] 0.4 $n_top top]
set n_right [expr {$xn + 0.535}]
set n_ring_top [expr {$y0 + 10.38}]
ring p $x0 $y0 $n_right $n_ring_top

# Gates, diode and ties of the NMOS row
set vbn_gate [gate_bar {m4 m5 m3 m6 m7} top]
set m18_gate [gate_bar m18 top]
set kick_gate [gate_bar m19 top]
diode m3
foreach id {dn_1 dn_2} {
    tie $id s $y0
    short_dummy $id
}
foreach id {m3 m18 m19} {
    tie $id s $y0
}

# Source and drain bars of the K = 4 units
set y_ns [expr {$y0 + 1.5}]
set y_vcp_n [expr {$y0 + 3.0}]
foreach id {m4 m5 m6 m7} {
    strap $id s $y_ns
    strap $id d $y_vcp_n
}
hwire m2 [expr {[strip m4 1] - 0.3}] [expr {[strip m7 1] + 0.3}] $y_ns 0.4
hwire m2 [expr {[strip m4 0] - 0.3}] [expr {[strip m7 0] + 0.3}] $y_vcp_n 0.4

# Tracks up from the NMOS row
set track(kick) [gate_x m19 0]
set track(vss) [expr {$x0 + 2.2}]
set track(vbp) $dev(m4,x)
set track(vcp) $dev(m5,x)
set track(vbn) $dev(m3,x)
set track(ns) $dev(m6,x)

# Start-up devices
set y_kick [expr {$y0 + 4.2}]
set y_m19_drain [expr {$y0 + 3.75}]
via1 [strip m18 0] $y_kick
hwire m2 [strip m18 0] $track(kick) $y_kick 0.3
via2 $track(kick) $y_kick
stack13 $track(kick) $kick_gate
via1 [gate_x m18 0] $m18_gate
hwire m2 [gate_x m18 0] $track(vbn) $m18_gate 0.3
stack13 $track(vbn) $vbn_gate
via1 [strip m19 0] $y_m19_drain

# Resistor array
# One row of 15 units of 5.09 um: a shorted dummy, R1 (three units), R2
# (ten units) and another shorted dummy, each chain joined top and bottom
# in turn.
set res_x [grid [expr {$n_right + 0.8 + 9.1}]]
set res_y [expr {$y0 + 5.19}]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    l 5.09 nx 15 guard 1 viagl 100 viagr 100]
setbox $res_x $res_y $res_x $res_y
getcell $res_cell child 0 0
identify rarray
proc unit_x {k} {
    return [grid [expr {$::res_x + ($k - 7) * 1.17}]]
}
set res_pad_low [expr {$res_y - 3.5425}]
set res_pad_high [expr {$res_y + 3.5425}]
set res_left [expr {$res_x - 9.1}]
set res_right [expr {$res_x + 9.1}]

proc bridge {a b y} {
    rect m1 [expr {[unit_x $a] - 0.295}] [expr {$y - 0.5}] [expr {[unit_x $b] + 0.295}] [expr {$y + 0.5}]
}
bridge 1 2 $res_pad_low
bridge 2 3 $res_pad_high
for {set j 1} {$j < 10} {incr j} {
    set y [expr {$j % 2 ? $res_pad_low : $res_pad_high}]
    bridge [expr {3 + $j}] [expr {4 + $j}] $y
}

# Tie R1's far end and both dummies to the guard ring
# The ring has metal1 on its sides only, so R1 reaches it below the pads.
set y_res_vss [expr {$res_y - 4.85}]
rect m1 [expr {[unit_x 3] - 0.295}] [expr {$y_res_vss - 0.1}] [expr {[unit_x 3] + 0.295}] $res_pad_low
hwire m1 $res_left [unit_x 3] $y_res_vss 0.2
foreach y [list $res_pad_low $res_pad_high] {
    rect m1 $res_left [expr {$y - 0.5}] [expr {[unit_x 0] + 0.295}] [expr {$y + 0.5}]
    rect m1 [expr {[unit_x 14] - 0.295}] [expr {$y - 0.5}] $res_right [expr {$y + 0.5}]
}

# Join the NMOS ring to the guard ring
foreach y [list $y0 $n_ring_top] {
    rect m1 $n_right [expr {$y - 0.2}] $res_left [expr {$y + 0.2}]
}

# Channel above the NMOS row
# ns, vbp and vcp run over the array's top pads to their units.
set y_ch_ns [expr {$y0 + 8.0}]
set y_ch_vbp [expr {$y0 + 8.6}]
set y_ch_vcp [expr {$y0 + 9.2}]
via2 $track(ns) $y_ns
via2 $track(ns) $y_ch_ns
vwire m3 $track(ns) $y_ns $y_ch_ns 0.4
hwire m2 $track(ns) [unit_x 1] $y_ch_ns 0.3
via1 [unit_x 1] $y_ch_ns
vwire m2 [strip m19 0] $y_m19_drain $y_ch_vbp 0.3
hwire m2 [strip m19 0] [unit_x 4] $y_ch_vbp 0.3
via1 [unit_x 4] $y_ch_vbp
via2 $track(vbp) $y_ch_vbp
via2 $track(vcp) $y_vcp_n
via2 $track(vcp) $y_ch_vcp
hwire m2 $track(vcp) [unit_x 13] $y_ch_vcp 0.3
via1 [unit_x 13] $y_ch_vcp

# Well
set w_bottom [expr {$n_ring_top + 1.0}]

# Cascode row
# Two fingers a device, mirrored about the row centre, so that every
# device has its centroid there. Shorted dummies end the row.
set order {2 9 11 13 21 21 13 11 9 2}
set cascode_ids {}
set entries {{dq_1 pfet_01v8_lvt 8 1 1}}
foreach k $order {
    set id m${k}_[incr count(m$k)]
    lappend cascode_ids $id
    lappend entries [list $id pfet_01v8_lvt 8 1 1]
}
lappend entries {dq_2 pfet_01v8_lvt 8 1 1}
set cascode_top [expr {$w_bottom + 8.5}]
set xc [row $entries [expr {$x0 + 0.535}] 0.4 $cascode_top top]
set vcp_gate [gate_bar $cascode_ids top]
foreach id {dq_1 dq_2} {
    tie $id s $w_bottom
    short_dummy $id
}

# Mirror row
# The same order as the cascodes, gates at the bottom, sources up to a rail.
set mirror_ids {}
set entries {{dp_1 pfet_01v8_lvt 8 2 1}}
foreach k {1 8 10 12 20 20 12 10 8 1} {
    set id m${k}_[incr count(m$k)]
    lappend mirror_ids $id
    lappend entries [list $id pfet_01v8_lvt 8 2 1]
}
lappend entries {dp_2 pfet_01v8_lvt 8 2 1}
set mirror_bottom [expr {$cascode_top + 1.8}]
set xm [row $entries [expr {$x0 + 0.535}] 0.4 $mirror_bottom bottom 0 1]
set mirror_right [expr {$xm + 0.535}]
set vbp_gate [gate_bar $mirror_ids bottom]
set rail [expr {$mirror_bottom + 8.5}]
foreach id [concat dp_1 $mirror_ids dp_2] {
    tie $id s $rail
}
foreach id {dp_1 dp_2} {
    short_dummy_bottom $id
}

# Cell width
set x_right [expr {max($res_right, $mirror_right + 6.0)}]

# Mirror drains to cascode sources
# Each mirror node runs on its own bar over each row, and the bars meet on
# a track right of the mirror row.
set mirror_pairs {{1 2} {8 9} {10 11} {12 13} {20 21}}
for {set i 0} {$i < 5} {incr i} {
    lassign [lindex $mirror_pairs $i] source cascode
    set x_track [expr {$mirror_right + 0.8 + 0.8 * $i}]
    set y_top [expr {$mirror_bottom + 1.0 + 1.2 * $i}]
    set y_low [expr {$w_bottom + 1.1 + 0.75 * $i}]
    set xs {}
    foreach id [list m${source}_1 m${source}_2] {
        strap $id d $y_top
        lappend xs [strip $id 0]
    }
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$x_track + 0.3}] $y_top 0.3
    set xs {}
    foreach id [list m${cascode}_1 m${cascode}_2] {
        strap $id s $y_low
        lappend xs [strip $id 1]
    }
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$x_track + 0.3}] $y_low 0.3
    via2 $x_track $y_top
    via2 $x_track $y_low
    vwire m3 $x_track $y_low $y_top 0.4
}

# Cascode drains
# vbn and vbp meet their tracks, and the outputs run to the right edge.
set drain_nets {{2 vbn} {9 vbp} {11 ib1} {13 ib2} {21 ib3}}
for {set i 0} {$i < 5} {incr i} {
    lassign [lindex $drain_nets $i] k net
    set y [expr {$w_bottom + 4.85 + 0.75 * $i}]
    set y_drain($net) $y
    set xs {}
    foreach id [list m${k}_1 m${k}_2] {
        strap $id d $y
        lappend xs [strip $id 0]
    }
    if {[info exists track($net)]} {
        lappend xs $track($net)
        via2 $track($net) $y
    }
    set x_end [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[string match ib* $net]} {
        set x_end [expr {$x_right - 0.6}]
    }
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $x_end $y 0.3
}

# Bias tracks through the well
vwire m3 $track(vbn) $vbn_gate $y_drain(vbn) 0.4
vwire m3 $track(vcp) $y_vcp_n $vcp_gate 0.4
stack13 $track(vcp) $vcp_gate
vwire m3 $track(vbp) $y_ch_vbp $vbp_gate 0.4
stack13 $track(vbp) $vbp_gate

# Start-up pull-up
# Each row is one two-finger cell whose three strips are three nets, so its
# fingers are two devices in series: vdd, k1, k2 in the lower row and kick,
# k3, k2 in the upper. Their gates meet on one bar between the rows.
set pull_low [expr {$rail + 0.9}]
mos pu_a pfet_01v8 0.42 15 2 [expr {$x0 + 0.535 + [width_of 15 2] / 2.0}] $pull_low bottom 1 0
set pull_high [expr {$pull_low + 0.42 + 1.3}]
mos pu_b pfet_01v8 0.42 15 2 [expr {$x0 + 0.535 + [width_of 15 2] / 2.0}] $pull_high bottom 0 1
rect m1 [expr {[gate_x pu_a 0] - 7.48}] [expr {[pad_y pu_a top] - 0.115}] \
    [expr {[gate_x pu_a 1] + 7.48}] [expr {[pad_y pu_b bottom] + 0.115}]
set y_pull_gate [expr {([pad_y pu_a top] + [pad_y pu_b bottom]) / 2.0}]
vwire m1 [strip pu_a 0] $rail [expr {$pull_low + 0.2}] 0.23
set y_low_strip [expr {$pull_low + 0.21}]
set y_high_strip [expr {$pull_high + 0.21}]
via1 [strip pu_a 2] $y_low_strip
via1 [strip pu_b 2] $y_high_strip
vwire m2 [strip pu_a 2] $y_low_strip $y_high_strip 0.3
via1 [strip pu_b 0] $y_high_strip
hwire m2 [strip pu_b 0] $track(kick) $y_high_strip 0.3
via2 $track(kick) $y_high_strip
vwire m3 $track(kick) $y_kick $y_high_strip 0.4
stack13 $track(vss) $y_pull_gate
stack13 $track(vss) $y0
vwire m3 $track(vss) $y0 $y_pull_gate 0.4

# Well ring, rail and n-well
set w_top [expr {$pull_high + 0.42 + 0.9}]
ring n $x0 $w_bottom $x_right $w_top
tap_h n $x0 $x_right $rail
rect nwell [expr {$x0 - 0.265}] [expr {$w_bottom - 0.265}] \
    [expr {$x_right + 0.265}] [expr {$w_top + 0.265}]

# Ports
label_at vss m1 $x0 [expr {$y0 + 5.0}]
label_at vdd m1 $x0 [expr {$rail - 2.0}]
foreach net {ib1 ib2 ib3} {
    label_at $net m2 [expr {$x_right - 0.8}] $y_drain($net)
}

# Inner nets
label_at vbp m3 $track(vbp) [expr {$y_ch_vbp + 1.0}]
label_at vcp m3 $track(vcp) [expr {$y_ch_vcp + 0.6}]
label_at vbn m3 $track(vbn) [expr {$vbn_gate + 1.0}]
label_at ns m3 $track(ns) [expr {$y_ns + 1.0}]
label_at kick m3 $track(kick) [expr {$y_kick + 2.0}]

# Paint the queued vias
paint_vias

# Write the cell
select top cell
gds write rudel_bias.gds
quit -noprompt
