# rudel_comparator layout

# Lengths are in microns, on the 5 nm grid.

drc off
snap internal
cellname create rudel_comparator
load rudel_comparator

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Floor plan
# Every stage is a column, its NMOS in the bottom row and its PMOS in the row
# above, with the gates facing each other across a short channel. The outp
# half (set chain, q and dout) lies right of the axis and the outn half
# (reset chain, qb and doutb) is its mirror image on the left. The
# cross-coupled pair, its reset switches and the tail switch sit on the
# axis, and the input pair sits in its own well above the PMOS row.
# The StrongARM is very sensitive to unequal loads: 0.1 fF more on outn than
# on outp gives 16 mV of offset at ff_hot. Every net of the core therefore
# has a mirror image, clock lines included.
set xc 23.0
set y_vss 0.5
set yN 4.4
set yP [expr {$yN + 4.15}]
set y_vdd [expr {$yP + 4.6}]
set half_width 22.5

# Straps on the drains sit at one height in each row, inside the narrowest device.
set y_nstrap [expr {$yN - 0.21}]
set y_pstrap [expr {$yP + 0.21}]

# Channel levels
# level 1: stacks for NMOS gates fed from the tracks below, set and reset on
#          metal3, and the pull-downs' risers to q and qb
# level 2: outn on metal3, the local hops on metal2
# level 3: outp on metal3, the q_up_n hops on metal2
# level 4: stacks for PMOS gates fed from the tracks above
set level(1) [expr {$yN + 0.9}]
set level(2) [expr {$level(1) + 0.8}]
set level(3) [expr {$level(2) + 0.7}]
set level(4) [expr {$level(3) + 0.8}]

# Tracks across the axis on metal3
# The clocks run the whole width over the NMOS row, q and qb over the PMOS
# row, with metal4 risers to the stubs and drains. q and qb see the same
# neighbours, with a grounded track at each edge of their group.
set pitch 0.7
set shields [list [expr {$yN - 0.35}]]
set track(ck_reset) [expr {$yN - 0.35 - $pitch}]
set track(clk) [expr {$track(ck_reset) - $pitch}]
lappend shields [expr {$yP + $pitch}]
set track(q) [expr {$yP + 2 * $pitch}]
set track(ck_tail) [expr {$track(q) + $pitch}]
set track(qb) [expr {$track(ck_tail) + $pitch}]
lappend shields [expr {$track(qb) + $pitch}]

# Column devices
# An NMOS is top-aligned with its gate contact above, a PMOS bottom-aligned
# with its gate contact below.
proc nmos_at {id model wf l nf x} {
    mos $id $model $wf $l $nf $x $::yN top 1 0
}

proc pmos_at {id model wf l nf x} {
    mos $id $model $wf $l $nf $x $::yP bottom 0 1
}

# Tie every strip but one to a rail
proc tie_except {id keep yrail} {
    global dev
    for {set i 0} {$i <= $dev($id,nf)} {incr i} {
        if {$i == $keep} continue
        set x [strip $id $i]
        if {$yrail < $dev($id,yb)} {
            vwire m1 $x $yrail [expr {$dev($id,yb) + 0.2}] 0.23
        } else {
            vwire m1 $x [expr {$dev($id,yt) - 0.2}] $yrail 0.23
        }
    }
}

# Join an NMOS drain strip and a PMOS drain strip on metal2
# The vertical runs at x_vertical, with a jog at each strap.
proc drain_join {nid ni pid pi x_vertical} {
    set xn [strip $nid $ni]
    set xp [strip $pid $pi]
    via1 $xn $::y_nstrap
    via1 $xp $::y_pstrap
    vwire m2 $x_vertical $::y_nstrap $::y_pstrap 0.2
    foreach {x y} [list $xn $::y_nstrap $xp $::y_pstrap] {
        hwire m2 [expr {min($x, $x_vertical) - 0.1}] [expr {max($x, $x_vertical) + 0.1}] $y 0.26
    }
    return $x_vertical
}

# Metal2 hop
proc hop {x1 x2 y} {
    hwire m2 [expr {min($x1, $x2) - 0.13}] [expr {max($x1, $x2) + 0.13}] $y 0.26
}

# Metal1 stub from a gate line to x at height y
proc stub {x_gate x y} {
    hwire m1 [expr {min($x_gate, $x) - 0.13}] [expr {max($x_gate, $x) + 0.13}] $y 0.32
}

# Place one inverter column, NMOS below and PMOS above, and join it
# side is 1 right of the axis and -1 left of it. A column drives from its
# outer strip and takes its input on the inner side, unless inner is set.
proc inverter {name nspec pspec dx side {inner 0}} {
    global xc y_vss y_vdd dev
    set x [expr {$xc + $side * $dx}]
    lassign $nspec nmodel nwf nl
    lassign $pspec pmodel pwf pl
    nmos_at ${name}_n $nmodel $nwf $nl 1 $x
    pmos_at ${name}_p $pmodel $pwf $pl 1 $x
    set out [expr {($side > 0) != ($inner != 0) ? 1 : 0}]
    gate_bar ${name}_n top
    gate_bar ${name}_p bottom
    tie_except ${name}_n $out $y_vss
    tie_except ${name}_p $out $y_vdd
    vwire m1 $x [pad_y ${name}_n top] [pad_y ${name}_p bottom] 0.29
    set dev($name,gate) $x
    set dev($name,stub) [expr {$x - ($inner ? -1 : 1) * $side * 0.6}]
    return [drain_join ${name}_n $out ${name}_p $out [strip ${name}_p $out]]
}

# Join a track to a drain, running the drain's metal2 on to the track
proc track_drain {net x} {
    global track y_nstrap y_pstrap
    set y $track($net)
    if {$y < $y_nstrap} {
        vwire m2 $x $y $y_nstrap 0.2
    } else {
        vwire m2 $x $y_pstrap $y 0.2
    }
    via2 $x $y
}

# Join a track to a stub through a metal4 riser
proc track_gate {net x y_stub} {
    global track
    stack14 $x $y_stub
    vwire m4 $x $y_stub $track($net) 0.3
    via3 $x $track($net)
}

# Chain columns right of the axis and their mirror images
# Each entry: name, left name, NMOS {model wf l}, PMOS {model wf l}, offset
set columns {
    {set1 res1 {nfet_01v8 0.42 0.15} {pfet_01v8 0.84 0.15} 4.6}
    {set2 res2 {nfet_01v8 0.5 0.15} {pfet_01v8 1 0.15} 6.6}
    {set3 res3 {nfet_01v8 1 0.15} {pfet_01v8 2 0.15} 8.6}
    {keep keepb {nfet_01v8 0.42 2} {pfet_01v8 0.42 2} 13.8}
    {buf1 bufb1 {nfet_01v8 0.42 0.15} {pfet_01v8 0.84 0.15} 16.5}
    {buf2 bufb2 {nfet_01v8 2 0.15} {pfet_01v8 4 0.15} 18.7}
}
foreach entry $columns {
    lassign $entry right left nspec pspec dx
    set inner [expr {$right eq "keep"}]
    set drain($right) [inverter $right $nspec $pspec $dx 1 $inner]
    set drain($left) [inverter $left $nspec $pspec $dx -1 $inner]
}

# Clock inverters at the two ends
# ck_tail and ck_reset kick the core at different moments of a decision, so
# each clock line must be symmetric about the axis on its own. The first
# placement, ck_tail right of the core and ck_reset left of it, kicked outp
# and outn unequally and gave 13 mV of offset at ff_hot. The inverters sit
# at the ends, and clk, ck_tail and ck_reset run the whole width.
set drain(clock_tail) [inverter clock_tail {nfet_01v8 0.5 0.15} {pfet_01v8 1 0.15} 20.9 1 1]
set drain(clock_reset) [inverter clock_reset {nfet_01v8 0.5 0.15} {pfet_01v8 1 0.15} 20.9 -1 1]

# Latch output stage
# Each pull-down sits under the pull-up of the other side, next to the
# chain that drives it: MQBDN (set into qb) under MQUP, MQDN (reset into q)
# under MQBUP. set and reset then stay local, and the long wires are on q
# and qb, which the DAC driver's gates load far more.
foreach {name other side} {q qb 1 qb q -1} {
    set x [expr {$xc + $side * 10.8}]
    nmos_at ${name}_n nfet_01v8 0.8 0.15 1 $x
    pmos_at ${name}_p pfet_01v8_lvt 3.3 0.35 1 $x
    set out [expr {$side > 0 ? 1 : 0}]
    gate_bar ${name}_n top
    gate_bar ${name}_p bottom
    tie_except ${name}_n $out $y_vss
    tie_except ${name}_p $out $y_vdd
    set x_up [strip ${name}_p $out]
    via1 $x_up $y_pstrap
    vwire m2 $x_up $level(2) $y_pstrap 0.2
    set drain($name) $x_up
    set pull_down($other) [strip ${name}_n $out]
    set dev($name,gate) $x
    set dev($name,stub) [expr {$x - $side * 0.6}]
}

# Cross-coupled pair of the StrongARM
# The PMOS sources are da and db, on the inner strips. The drains join on
# a vertical 0.8 um outside the column, clear of the gate's stacks.
foreach {name side} {cross 1 crossb -1} {
    set x [expr {$xc + $side * 1.75}]
    nmos_at ${name}_n nfet_01v8 1 0.15 1 $x
    pmos_at ${name}_p pfet_01v8_lvt 1 0.35 1 $x
    set out [expr {$side > 0 ? 1 : 0}]
    gate_bar ${name}_n top
    gate_bar ${name}_p bottom
    tie_except ${name}_n $out $y_vss
    vwire m1 $x [pad_y ${name}_n top] [pad_y ${name}_p bottom] 0.29
    set drain($name) [drain_join ${name}_n $out ${name}_p $out [expr {$x + $side * 0.8}]]
    set dev($name,gate) $x
}

# Reset switches
# The da and db switches sit on the axis under the tail switch, the outn and
# outp ones outside the pair.
foreach {id side x_off} {rst_db 1 0.55 rst_da -1 0.55 rst_outp 1 3.1 rst_outn -1 3.1} {
    nmos_at $id nfet_01v8 0.42 0.15 1 [expr {$xc + $side * $x_off}]
}
tie_except rst_db 1 $y_vss
tie_except rst_da 0 $y_vss
tie_except rst_outp 0 $y_vss
tie_except rst_outn 1 $y_vss
set rst_gate [gate_bar {rst_da rst_db} top]
foreach id {rst_outp rst_outn} {
    gate_bar $id top
}

# Tail switch, in two mirrored halves
# The schematic's 2 um device is drawn as two 1 um fingers either side of the
# axis, their drains joined on the axis.
foreach {id side} {tail_b 1 tail_a -1} {
    pmos_at $id pfet_01v8 1 0.15 1 [expr {$xc + $side * 0.55}]
}
tie_except tail_b 0 $y_vdd
tie_except tail_a 1 $y_vdd
set tail_gate [gate_bar {tail_a tail_b} bottom]
via1 [strip tail_a 1] $y_pstrap
via1 [strip tail_b 0] $y_pstrap
hop [strip tail_a 1] [strip tail_b 0] $y_pstrap

# Supply rails and the well of the PMOS row
set x_left [expr {$xc - $half_width}]
set x_right [expr {$xc + $half_width}]
tap_h p $x_left $x_right $y_vss
tap_h n $x_left $x_right $y_vdd
rect nwell [expr {$x_left - 0.4}] [expr {$yP - 0.9}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.4}]

# Local chains
foreach side {1 -1} {
    if {$side > 0} {
        lassign {q keep buf1 buf2} latch keeper first second
        set names {set1 set2 set3}
    } else {
        lassign {qb keepb bufb1 bufb2} latch keeper first second
        set names {res1 res2 res3}
    }

    # Along the chain to q_up_n
    foreach {from to} [list [lindex $names 0] [lindex $names 1] [lindex $names 1] [lindex $names 2]] {
        stub $dev($to,gate) $dev($to,stub) $level(2)
        via1 $dev($to,stub) $level(2)
        hop $drain($from) $dev($to,stub) $level(2)
    }

    # q_up_n into MQUP
    set x $dev($latch,gate)
    vwire m1 $x [pad_y ${latch}_p bottom] $level(3) 0.29
    stub $x $dev($latch,stub) $level(3)
    via1 $dev($latch,stub) $level(3)
    hop $drain([lindex $names 2]) $dev($latch,stub) $level(3)

    # q through the keeper's drain into the first buffer, then the second
    foreach {from to} [list $latch $first $first $second] {
        stub $dev($to,gate) $dev($to,stub) $level(2)
        via1 $dev($to,stub) $level(2)
        hop $drain($from) $dev($to,stub) $level(2)
    }
}

# outn and outp across the axis on metal3
# outn from the left drain to the right pair gate, outp the mirror image one
# level up. Each runs on to its own chain on metal2 at the same level.
foreach {net from to first y} [list outn crossb cross res1 $level(2) outp cross crossb set1 $level(3)] {
    via2 $drain($from) $y
    stack13 $dev($to,gate) $y
    hwire m3 $drain($from) $dev($to,gate) $y 0.3
    stub $dev($first,gate) $dev($first,stub) $level(2)
    via1 $dev($first,stub) $level(2)
    hop $drain($from) $dev($first,stub) $level(2)
}

# Even out the two cross-coupled nets
# outp runs one level further from the NMOS row than outn, nearer the
# ck_tail stack and further from the ck_reset one. Left so, the extraction
# showed 2.0 mV of offset at tt and 2.9 mV at ff_hot, where this StrongARM
# moves about 0.1 mV for each 0.001 fF on one side. outp's wire carries on
# past its drain by the length that brings the offset under 0.2 mV at every
# corner.
set trim 0.44
hwire m3 $drain(cross) [expr {$drain(cross) + $trim}] $level(3) 0.3

# set into MQBDN and reset into MQDN, on metal3 over the last chain stage
foreach {from to} {set2 q res2 qb} {
    set x $dev($to,gate)
    vwire m1 $x [pad_y ${to}_n top] $level(1) 0.29
    stub $x $dev($to,stub) $level(1)
    stack13 $dev($to,stub) $level(1)
    via2 $drain($from) $level(1)
    hwire m3 $drain($from) $dev($to,stub) $level(1) 0.3
}

# q and qb into the opposite keepers, and from the pull-downs across the axis
foreach {net from to} {q q keepb qb qb keep} {
    track_drain $net $drain($from)
    stub $dev($to,gate) $dev($to,stub) $level(4)
    track_gate $net $dev($to,stub) $level(4)
    hwire m3 $drain($from) $dev($to,stub) $track($net) 0.3
    set x $pull_down($net)
    via1 $x $y_nstrap
    vwire m2 $x $y_nstrap $level(1) 0.2
    via2 $x $level(1)
    square m3 $x $level(1) 0.25
    via3 $x $level(1)
    vwire m4 $x $level(1) $track($net) 0.3
    via3 $x $track($net)
}

# ck_reset into the four reset switches
# The da and db switches and the tail switch take their clocks at their own
# gate bars on the axis, equally far from outn and outp.
track_gate ck_reset $xc $rst_gate
foreach id {rst_outp rst_outn} {
    set x [gate_x $id 0]
    vwire m1 $x [pad_y $id top] $level(1) 0.29
    track_gate ck_reset $x $level(1)
}
track_drain ck_reset $drain(clock_reset)

# ck_tail into the tail switch
track_gate ck_tail $xc $tail_gate
track_drain ck_tail $drain(clock_tail)

# clk into both clock inverters
foreach name {clock_tail clock_reset} {
    stub $dev($name,gate) $dev($name,stub) $level(1)
    track_gate clk $dev($name,stub) $level(1)
}
foreach net {clk ck_reset ck_tail} {
    hwire m3 [expr {$xc - $half_width + 0.8}] [expr {$xc + $half_width - 0.8}] $track($net) 0.3
}

# outp and outn reset switches into the pair drains
via1 [strip rst_outp 0] $y_nstrap
via1 [strip rst_outn 1] $y_nstrap
hop [strip rst_outp 0] $drain(cross) $y_nstrap
hop [strip rst_outn 1] $drain(crossb) $y_nstrap

# da and db from their reset switches into the cross-coupled PMOS sources
foreach {rst cross strip_rst strip_cross} {rst_da crossb_p 0 1 rst_db cross_p 1 0} {
    set x [strip $rst $strip_rst]
    set riser($rst) $x
    via1 $x $y_nstrap
    set xs [strip $cross $strip_cross]
    via1 $xs $y_pstrap
    hop $x $xs $y_pstrap
}

# Input pair
# Single 2 um fingers in the order dummy A B B A dummy, A being MINP, with
# shorted dummies at the ends. An n tap ring ties the well to tail and a p
# tap ring guards it. Each A drain faces a B drain and every source faces
# a source or a dummy, so that da and db see the same strips. With the A
# drains facing the dummies instead, da took 0.33 fF more from tail.
set guard_bottom [expr {$y_vdd + 1.25}]
set pair_bottom [expr {$guard_bottom + 0.75}]
set pair_yb [expr {$pair_bottom + 1.1}]
set pair_order {
    {pair_dummy_left dummy -3.325}
    {pair_a1 a -1.995}
    {pair_b1 b -0.665}
    {pair_b2 b 0.665}
    {pair_a2 a 1.995}
    {pair_dummy_right dummy 3.325}
}
foreach entry $pair_order {
    lassign $entry id kind dx
    if {$kind eq "b"} {lassign {0 1} tc bc} else {lassign {1 0} tc bc}
    mos $id pfet_01v8_lvt 2 0.35 1 [expr {$xc + $dx}] $pair_yb bottom $tc $bc
}
set pair_left [expr {$xc - 4.325}]
set pair_right [expr {$xc + 4.325}]
set pair_top [expr {$pair_yb + 2.0 + 1.1}]
ring n $pair_left $pair_bottom $pair_right $pair_top
rect nwell [expr {$pair_left - 0.265}] [expr {$pair_bottom - 0.265}] \
    [expr {$pair_right + 0.265}] [expr {$pair_top + 0.265}]
set guard_left [expr {$pair_left - 0.75}]
set guard_right [expr {$pair_right + 0.75}]
set guard_top [expr {$pair_top + 0.75}]
ring p $guard_left $guard_bottom $guard_right $guard_top
tap_h p $x_left $x_right $guard_bottom

# Shorted dummies, tied to the ring
foreach {id outer ring_x} [list pair_dummy_left 0 $pair_left pair_dummy_right 1 $pair_right] {
    short_dummy $id
    hwire m1 [strip $id $outer] $ring_x [expr {$pair_yb + 1.0}] 0.4
}

# Pair bars
# A tail bar lies below da and another above db, so that da and db each
# have tail on one side and the other on the other. da and db run the same
# length either side of the axis.
set y_tail_low [expr {$pair_yb + 0.3}]
set y_da_bar [expr {$pair_yb + 0.78}]
set y_db_bar [expr {$pair_yb + 1.24}]
set y_tail_high [expr {$pair_yb + 1.72}]
foreach {id source drain_strip bar} {pair_a1 0 1 da pair_b1 1 0 db pair_b2 0 1 db pair_a2 1 0 da} {
    via1 [strip $id $source] $y_tail_low
    via1 [strip $id $source] $y_tail_high
    set y [expr {$bar eq "da" ? $y_da_bar : $y_db_bar}]
    via1 [strip $id $drain_strip] $y
}
foreach y [list $y_tail_low $y_tail_high] {
    hwire m2 [expr {[strip pair_a1 0] - 0.13}] [expr {[strip pair_a2 1] + 0.13}] $y 0.26
}
foreach y [list $y_da_bar $y_db_bar] {
    hwire m2 [expr {[strip pair_a1 1] - 0.13}] [expr {[strip pair_a2 0] + 0.13}] $y 0.26
}

# Risers from the rows below
# tail rises on metal2 on the axis to the lower tail bar. da and db rise on
# metal2 through the PMOS row and on metal3 over the pair, both to the db
# bar's height, so that each crosses the other's bar once.
set x_tail $xc
vwire m2 $x_tail $y_pstrap $y_tail_low 0.2
via1 $x_tail $pair_bottom
set y_switch [expr {$y_vdd + 0.6}]
foreach {rst y_bar} [list rst_da $y_da_bar rst_db $y_db_bar] {
    set x $riser($rst)
    vwire m2 $x $y_nstrap $y_switch 0.2
    via2 $x $y_switch
    vwire m3 $x $y_switch $y_db_bar 0.3
    via2 $x $y_bar
}

# Inputs out to the top edge on metal3
# inn leaves the bottom gate bar and crosses the pair, so inp runs down the
# other side the same way.
set y_top [expr {$guard_top + 0.6}]
set x_inp [expr {$xc - 2.5}]
set x_inn [expr {$xc + 2.5}]
set inp_gate [gate_bar {pair_a1 pair_a2} top [expr {$x_inp - 0.2}] -1e9]
set inn_gate [gate_bar {pair_b1 pair_b2} bottom 1e9 [expr {$x_inn + 0.2}]]
stack13 $x_inp $inp_gate
stack13 $x_inn $inn_gate
vwire m3 $x_inp $inn_gate $y_top 0.3
vwire m3 $x_inn $inn_gate $y_top 0.3

# Tie the guard rail and the grounded tracks to the bottom rail at both ends
foreach x [list [expr {$x_left + 0.2}] [expr {$x_right - 0.2}]] {
    via1 $x $y_vss
    via1 $x $guard_bottom
    vwire m2 $x $y_vss $guard_bottom 0.3
    foreach y $shields {
        via2 $x $y
    }
}
foreach y $shields {
    hwire m3 [expr {$x_left + 0.2}] [expr {$x_right - 0.2}] $y 0.3
}

# Ports
label_at vss m1 [expr {$x_left + 1.0}] $y_vss
label_at vdd m1 [expr {$x_left + 1.0}] $y_vdd
label_at clk m3 $xc $track(clk)
label_at inp m3 $x_inp [expr {$y_top - 0.2}]
label_at inn m3 $x_inn [expr {$y_top - 0.2}]
label_at q m3 [expr {$xc + 1.0}] $track(q)
label_at qb m3 [expr {$xc - 1.0}] $track(qb)
label_at dout m2 $drain(buf2) $level(3)
label_at doutb m2 $drain(bufb2) $level(3)

# Inner nets
label_at outp m3 [expr {$xc + 1.0}] $level(3)
label_at outn m3 [expr {$xc - 1.0}] $level(2)
label_at da m2 $riser(rst_da) [expr {$y_vdd - 0.5}]
label_at db m2 $riser(rst_db) [expr {$y_vdd - 0.5}]
label_at set m3 [expr {$xc + 8.0}] $level(1)
label_at reset m3 [expr {$xc - 8.0}] $level(1)
label_at q_up_n m2 [expr {($drain(set3) + $dev(q,stub)) / 2.0}] $level(3)
label_at qb_up_n m2 [expr {($drain(res3) + $dev(qb,stub)) / 2.0}] $level(3)
label_at tail m2 $x_tail [expr {$y_vdd - 0.5}]

# Paint the queued vias
paint_vias

# Write the cell
select top cell
gds write rudel_comparator.gds
quit -noprompt
