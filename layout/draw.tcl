# RUDEL drawing helpers

# Lengths are in microns, on the 5 nm grid.

# Geometry helpers
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Set the box in internal units (5 nm), which also keeps the log quiet
proc setbox {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200.0)}] [expr {round($y1 * 200.0)}] \
        [expr {round($x2 * 200.0)}] [expr {round($y2 * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias
# Metal painted over a via can replace it, so every via is queued and
# painted last, over its landing metal.
set vias {}

proc via1 {x y} {
    lappend ::vias [list 1 $x $y]
}

proc via2 {x y} {
    lappend ::vias [list 2 $x $y]
}

proc via3 {x y} {
    lappend ::vias [list 3 $x $y]
}

proc via4 {x y} {
    lappend ::vias [list 4 $x $y]
}

# Paint each via's landing metal, then the cuts
# A via1 lands on 0.23 um strips, so its metal1 is grown along the strip.
proc paint_vias {} {
    foreach v $::vias {
        lassign $v kind x y
        switch $kind {
            1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            }
            2 {
                rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
                square m3 $x $y 0.2
            }
            3 {
                rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
                square m4 $x $y 0.2
            }
            4 {
                square m4 $x $y 0.6
                square m5 $x $y 0.8
            }
        }
    }
    foreach v $::vias {
        lassign $v kind x y
        switch $kind {
            1 {square via1 $x $y 0.13}
            2 {square via2 $x $y 0.14}
            3 {square via3 $x $y 0.16}
            4 {square via4 $x $y 0.59}
        }
    }
}

# Stacks of vias with landing pads between them
proc stack13 {x y} {
    via1 $x $y
    square m2 $x $y 0.25
    via2 $x $y
    square m3 $x $y 0.25
}

proc stack24 {x y} {
    via2 $x $y
    square m3 $x $y 0.25
    via3 $x $y
    square m4 $x $y 0.25
}

proc stack14 {x y} {
    stack13 $x $y
    via3 $x $y
    square m4 $x $y 0.25
}

proc label_at {text layer x y} {
    setbox $x $y $x $y
    label $text c $layer
}

# Transistors
# A device is placed by the centre x of its diffusion and the y of its top or
# bottom edge. Strip i (from the left, i = 0 .. nf) is a drain when i is even.
array set dev {}
array set generated {}

proc mos {id model wf l nf x yedge align {topc 1} {botc 0}} {
    global dev generated
    if {$align eq "top"} {
        set y [expr {$yedge - $wf / 2.0}]
    } else {
        set y [expr {$yedge + $wf / 2.0}]
    }
    set key "$model $wf $l $nf $topc $botc"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $wf l $l nf $nf m 1 guard 0 topc $topc botc $botc \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
    }
    # The generator centres the cell on its outline, which the poly
    # contacts on one side only shift off the diffusion.
    set shift [expr {[string match nfet* $model] ? 0.155 : 0.18}]
    if {$topc && !$botc} {
        set origin [expr {$y + $shift}]
    } elseif {$botc && !$topc} {
        set origin [expr {$y - $shift}]
    } else {
        set origin $y
    }
    setbox $x $origin $x $origin
    getcell $generated($key) child 0 0
    identify $id
    set dev($id,x) [grid $x]
    set dev($id,y) [grid $y]
    set dev($id,wf) $wf
    set dev($id,l) $l
    set dev($id,nf) $nf
    set dev($id,pitch) [expr {$l + 0.29}]
    set dev($id,gpc) [expr {[string match nfet* $model] ? 0.275 : 0.32}]
    set dev($id,yt) [grid [expr {$y + $wf / 2.0}]]
    set dev($id,yb) [grid [expr {$y - $wf / 2.0}]]
    set dev($id,topc) $topc
    set dev($id,botc) $botc
    return $id
}

proc strip {id i} {
    global dev
    return [grid [expr {$dev($id,x) + ($i - $dev($id,nf) / 2.0) * $dev($id,pitch)}]]
}

proc strips {id role} {
    global dev
    set out {}
    for {set i 0} {$i <= $dev($id,nf)} {incr i} {
        if {($role eq "d" && $i % 2 == 0) || ($role eq "s" && $i % 2 == 1) || $role eq "all"} {
            lappend out [strip $id $i]
        }
    }
    return $out
}

proc gate_x {id k} {
    global dev
    return [grid [expr {$dev($id,x) + ($k + 0.5 - $dev($id,nf) / 2.0) * $dev($id,pitch)}]]
}

proc left_edge {id} {
    return [expr {[strip $id 0] - 0.145}]
}

proc right_edge {id} {
    global dev
    return [expr {[strip $id $dev($id,nf)] + 0.145}]
}

proc width_of {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc pad_y {id side} {
    global dev
    if {$side eq "top"} {
        return [expr {$dev($id,yt) + $dev($id,gpc)}]
    }
    return [expr {$dev($id,yb) - $dev($id,gpc)}]
}

# Join the gate contacts of devices that share a pad height with one metal1
# bar, grown outward so that a via1 can land anywhere on it
proc gate_bar {ids side {x1 1e9} {x2 -1e9}} {
    global dev
    set y [pad_y [lindex $ids 0] $side]
    foreach id $ids {
        set half [expr {($dev($id,l) - 0.04) / 2.0}]
        set x1 [expr {min($x1, [gate_x $id 0] - $half)}]
        set x2 [expr {max($x2, [gate_x $id [expr {$dev($id,nf) - 1}]] + $half)}]
    }
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.315}]
        return [expr {$y + 0.1}]
    }
    rect m1 $x1 [expr {$y + 0.115}] $x2 [expr {$y - 0.315}]
    return [expr {$y - 0.1}]
}

# Run the strips of one role down or up to a rail in metal1
proc tie {id role yrail} {
    global dev
    foreach x [strips $id $role] {
        if {$yrail < $dev($id,yb)} {
            vwire m1 $x $yrail [expr {$dev($id,yb) + 0.2}] 0.23
        } else {
            vwire m1 $x [expr {$dev($id,yt) - 0.2}] $yrail 0.23
        }
    }
}

# Drop a via1 on every strip of one role at height y
proc strap {id role y} {
    foreach x [strips $id $role] {
        via1 $x $y
    }
}

# Join the drain of a single-finger device to its gate over the top edge
proc diode {id} {
    global dev
    set y [pad_y $id top]
    rect m1 [expr {[strip $id 0] - 0.115}] [expr {$dev($id,yt) - 0.3}] \
        [gate_x $id 0] [expr {$y + 0.115}]
}

# Short every strip and top gate contact of a dummy together
proc short_dummy {id} {
    global dev
    set y [pad_y $id top]
    rect m1 [expr {[left_edge $id] + 0.03}] [expr {$dev($id,yt) - 0.3}] \
        [expr {[right_edge $id] - 0.03}] [expr {$y + 0.115}]
}

# Substrate and well taps
# A tap strip is 0.17 um of diffusion under local interconnect with contacts,
# covered by a 0.4 um metal1 rail. Its ends are given on its centre line.
proc tap_h {kind x1 x2 y} {
    if {$kind eq "n"} {lassign {nsd nsc} diff cont} else {lassign {psd psc} diff cont}
    rect $diff [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $cont [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

proc tap_v {kind x y1 y2} {
    if {$kind eq "n"} {lassign {nsd nsc} diff cont} else {lassign {psd psc} diff cont}
    rect $diff [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.35}] [expr {$x + 0.085}] [expr {$y2 - 0.35}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.35}] [expr {$x + 0.085}] [expr {$y2 - 0.35}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

proc ring {kind x1 y1 x2 y2} {
    tap_h $kind $x1 $x2 $y1
    tap_h $kind $x1 $x2 $y2
    tap_v $kind $x1 $y1 $y2
    tap_v $kind $x2 $y1 $y2
}

# Place single-finger or multi-finger devices left to right
# Each entry is {id model wf l nf}. Returns the x of the last right edge.
proc row {entries x0 gap yedge align {topc 1} {botc 0}} {
    set x $x0
    foreach entry $entries {
        lassign $entry id model wf l nf
        set w [width_of $l $nf]
        mos $id $model $wf $l $nf [expr {$x + $w / 2.0}] $yedge $align $topc $botc
        set x [expr {$x + $w + $gap}]
    }
    return [expr {$x - $gap}]
}
