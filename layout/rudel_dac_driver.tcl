# rudel_dac_driver layout

# Lengths are in microns, on the 5 nm grid.

drc off
snap internal
cellname create rudel_dac_driver
load rudel_dac_driver

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Floor plan
# The dac inverter (from q) and the dacb inverter (from qb) are mirror images
# about the axis, each an NMOS below and a PMOS above with the gates facing
# across a channel. q and qb come in from the top on metal3, and dac and dacb
# leave at the bottom on metal2, each from its outer edge. The PMOS well and
# its tap rail are on vref.
set xc 4.5
set y_vss 0.5
set yN 3.3
set yP 5.3
set y_vref [expr {$yP + 5.0 + 0.6}]
set y_in [expr {$yN + 1.0}]
set x_left 0.3
set x_right [expr {2 * $xc - 0.3}]
set y_bottom 0.0
set y_top [expr {$y_vref + 0.8}]

# Straps on the drains
set y_nstrap [expr {$yN - 1.05}]
set y_pstrap [expr {$yP + 2.5}]

# Both inverters
# side is -1 for dac (from q) and 1 for dacb (from qb). The three PMOS
# fingers drive from their outer strip and the one two strips in, the NMOS
# from its outer strip.
foreach {side input output} {-1 q dac 1 qb dacb} {
    set x [expr {$xc + $side * 2.5}]
    set n ${output}_n
    set p ${output}_p
    mos $n nfet_01v8 2.1 0.15 1 $x $yN top 1 0
    mos $p pfet_01v8_lvt 5 0.35 3 $x $yP bottom 0 1
    if {$side < 0} {
        lassign {0 1 {0 2} {1 3}} n_drain n_source p_drains p_sources
    } else {
        lassign {1 0 {3 1} {2 0}} n_drain n_source p_drains p_sources
    }

    # Sources to the rails
    vwire m1 [strip $n $n_source] $y_vss [expr {$dev($n,yb) + 0.2}] 0.23
    foreach i $p_sources {
        vwire m1 [strip $p $i] [expr {$dev($p,yt) - 0.2}] $y_vref 0.23
    }

    # Drains out to the bottom edge
    set x_out [strip $p [lindex $p_drains 0]]
    foreach i $p_drains {
        via1 [strip $p $i] $y_pstrap
    }
    set drain_xs [lmap i $p_drains {strip $p $i}]
    hwire m2 [expr {[tcl::mathfunc::min {*}$drain_xs] - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$drain_xs] + 0.13}] $y_pstrap 0.26
    via1 [strip $n $n_drain] $y_nstrap
    hwire m2 [expr {min($x_out, [strip $n $n_drain]) - 0.13}] \
        [expr {max($x_out, [strip $n $n_drain]) + 0.13}] $y_nstrap 0.26
    vwire m2 $x_out $y_bottom $y_pstrap 0.3
    set out_x($output) $x_out

    # Gates through the channel, fed from the top on metal3
    gate_bar $n top
    gate_bar $p bottom
    vwire m1 $x [pad_y $n top] [pad_y $p bottom] 0.29
    stack13 $x $y_in
    vwire m3 $x $y_in $y_top 0.3
    set in_x($input) $x
}

# Rails and the PMOS well on vref
tap_h p $x_left $x_right $y_vss
tap_h n $x_left $x_right $y_vref
rect nwell [expr {$x_left - 0.4}] [expr {$yP - 0.9}] [expr {$x_right + 0.4}] [expr {$y_vref + 0.4}]

# Ports
label_at vss m1 $xc $y_vss
label_at vref m1 $xc $y_vref
label_at q m3 $in_x(q) [expr {$y_top - 0.2}]
label_at qb m3 $in_x(qb) [expr {$y_top - 0.2}]
label_at dac m2 $out_x(dac) [expr {$y_bottom + 0.2}]
label_at dacb m2 $out_x(dacb) [expr {$y_bottom + 0.2}]

# Paint the queued vias
paint_vias

# Write the cell
select top cell
gds write rudel_dac_driver.gds
quit -noprompt
