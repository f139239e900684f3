namespace eval vt_sense {
    # sizes from cells/vt_sa.spice and cells/vt_detector.spice, with the finger split
    variable pair_w 6.0
    variable pair_l 0.5
    variable pair_fingers 4
    variable tail_w 3.0
    variable tail_l 0.15
    variable tail_fingers 2
    variable latch_n_w 10.0
    variable latch_n_l 0.2
    variable latch_n_fingers 4
    variable latch_p_w 3.0
    variable latch_p_l 0.25
    variable latch_p_fingers 4
    variable out_pre_w 1.26
    variable side_pre_w 1.0
    variable pre_l 0.15
    variable rbl_pre_w 0.64
    variable trip_n_w 1.0
    variable trip_p_w 16.0
    variable trip_p_fingers 4
    variable trip_l 0.15

    variable scratch vt_sense_device
}

# painting in um

proc vt_sense::um {value} {
    return [format %.3fum $value]
}

proc vt_sense::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vt_sense::hbar {layer x1 x2 y height} {
    set half [expr {$height / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vt_sense::vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc vt_sense::square {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# contacts and vias

proc vt_sense::mcon {x y} {
    square m1 $x $y 0.34 0.26
    square mcon $x $y 0.17
}

# via1 onto a gate contact, which has no room for m1 along y
proc vt_sense::pad_via {x y} {
    via1 $x $y h h
}

# each metal takes its 0.085 end enclosure along x (h) or y (v)
proc vt_sense::via1 {x y {m2_along h} {m1_along v}} {
    if {$m1_along eq "v"} {
        square m1 $x $y 0.26 0.32
    } else {
        square m1 $x $y 0.32 0.26
    }
    if {$m2_along eq "h"} {
        square m2 $x $y 0.32 0.26
    } else {
        square m2 $x $y 0.26 0.32
    }
    square via1 $x $y 0.26
}

proc vt_sense::via2 {x y} {
    square m2 $x $y 0.37 0.28
    square m3 $x $y 0.33
    square via2 $x $y 0.28
}

proc vt_sense::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# m1 of a source or drain strip, carried out of the diffusion
proc vt_sense::strip {x y1 y2} {
    vbar m1 $x $y1 $y2 0.23
}

proc vt_sense::track {x1 x2 y} {
    hbar m2 $x1 $x2 $y 0.26
}

# as wide as a via2's m3, so that close vias leave no notch
proc vt_sense::riser {x y1 y2} {
    vbar m3 $x $y1 $y2 0.33
}

# Two nets that swap sides on the axis.  The first runs in from the left on y_from, crosses on
# an m3 riser on the axis and leaves to the right on y_to.  The second is its mirror image, but
# passes under that riser on y_mid between two risers of its own, so that both nets carry the
# same lengths of m2 and m3.
proc vt_sense::crossing {xc reach span y_from y_mid y_to} {
    set jog 0.65
    track [expr {$xc - $reach}] $xc $y_from
    via2 $xc $y_from
    riser $xc $y_from $y_to
    via2 $xc $y_to
    track $xc [expr {$xc + $span}] $y_to

    track [expr {$xc + $jog}] [expr {$xc + $reach}] $y_from
    foreach {x y1 y2} [list [expr {$xc + $jog}] $y_from $y_mid [expr {$xc - $jog}] $y_mid $y_to] {
        via2 $x $y1
        riser $x $y1 $y2
        via2 $x $y2
    }
    track [expr {$xc - $jog}] [expr {$xc + $jog}] $y_mid
    track [expr {$xc - $span}] [expr {$xc - $jog}] $y_to
}

# device geometry

proc vt_sense::pitch {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    # the generator rounds the finger outline up to the 5 nm grid
    set outline [expr {ceil(($half + 0.29) * 200.0 - 1e-6) / 200.0}]
    return [expr {2.0 * $outline - 0.29}]
}

proc vt_sense::strips {x l nf} {
    set dx [pitch $l $nf]
    set list {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend list [expr {$x + ($j - $nf / 2.0) * $dx}]
    }
    return $list
}

proc vt_sense::gates {x l nf} {
    set dx [pitch $l $nf]
    set list {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend list [expr {$x + ($i + 0.5 - $nf / 2.0) * $dx}]
    }
    return $list
}

# poly, li and one contact over the pads of gates on one net
proc vt_sense::gate_bar {xs l y {contact_x ""}} {
    set contact_w [expr {$l - 0.16}]
    if {$contact_w < 0.17} {set contact_w 0.17}
    set half [expr {$contact_w / 2.0 + 0.08}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    hbar poly $x1 $x2 $y 0.33
    hbar li $x1 $x2 $y 0.17
    if {$contact_x eq ""} {set contact_x [expr {($x1 + $x2) / 2.0}]}
    mcon $contact_x $y
}

# draw a generator device centred at (x, y) and flatten it into vt_sense
proc vt_sense::device {kind x y params} {
    variable scratch
    cellname create $scratch
    load $scratch
    set values [dict merge [sky130::${kind}_defaults] \
            {guard 0 viagate 0 min_allc 0} $params]
    sky130::${kind}_draw $values

    # the generator centres the outline with its pads, so place by the diffusion
    select top cell
    select clear
    select area ndiff,ndc,nfet,pdiff,pdc,pfet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set dx [expr {($x1 + $x2) / 2}]
    set dy [expr {($y1 + $y2) / 2}]

    load vt_sense
    box values 0 0 0 0
    set use [getcell $scratch child $dx $dy parent [um $x] [um $y]]
    flatten -doinplace $use
    cellname delete $scratch
}

proc vt_sense::nfet {x y w l nf pads} {
    device sky130_fd_pr__nfet_01v8 $x $y [pad_params $w $l $nf $pads]
}

proc vt_sense::pfet {x y w l nf pads} {
    device sky130_fd_pr__pfet_01v8 $x $y [pad_params $w $l $nf $pads]
}

proc vt_sense::pad_params {w l nf pads} {
    set top [expr {$pads eq "top"}]
    return [list w $w l $l nf $nf topc $top botc [expr {!$top}]]
}

proc vt_sense::pad_y {y w pads kind} {
    set reach [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    if {$pads eq "top"} {
        return [expr {$y + $w / 2.0 + $reach}]
    }
    return [expr {$y - $w / 2.0 - $reach}]
}

# taps along a rail, stopping short of its ends to stay inside the well
proc vt_sense::tap_rail {tap contact x1 x2 y} {
    hbar m1 $x1 $x2 $y 0.48
    set x1 [expr {$x1 + 0.2}]
    set x2 [expr {$x2 - 0.2}]
    hbar $tap $x1 $x2 $y 0.17
    hbar li [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
    hbar $contact [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hbar mcon [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
}

proc vt_sense::pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc draw_vt_sense {} {
    # placement reads and sets coordinates in internal units
    set saved_snap [snap]
    snap internal
    vt_sense::draw
    snap $saved_snap
}

proc vt_sense::draw {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    if {[lsearch [cellname list allcells] vt_sense] >= 0} {
        cellname delete vt_sense
    }
    cellname create vt_sense
    load vt_sense

    # floorplan
    set xc 4.8
    set width [expr {$xc + 7.6}]
    set pair_wf [expr {$pair_w / $pair_fingers}]
    set tail_wf [expr {$tail_w / $tail_fingers}]
    set latch_n_wf [expr {$latch_n_w / $latch_n_fingers}]
    set latch_p_wf [expr {$latch_p_w / $latch_p_fingers}]
    set trip_p_wf [expr {$trip_p_w / $trip_p_fingers}]

    set y_vdd 0.35
    set y_pre_land 0.95
    set pre_top [expr {$y_pre_land + 0.3 + $out_pre_w}]
    set y_sae_pre [expr {$pre_top + 0.32}]
    set y_vvdd_pre [expr {$pre_top - 0.29}]
    set y_side_pre [expr {$pre_top - 0.71}]
    set y_p_bottom [expr {$y_sae_pre + 0.6}]
    set y_latch_p [expr {$y_p_bottom + 0.32 + $latch_p_wf / 2.0}]
    set y_p_top [expr {$y_latch_p + 0.32 + $latch_p_wf / 2.0}]
    set y_well [expr {$y_p_top + 0.4}]
    set y_outb_join [expr {$y_p_top + 0.45}]
    set y_out_join [expr {$y_outb_join + 0.45}]
    set y_n_bottom [expr {$y_out_join + 0.45}]
    set y_latch_n [expr {$y_n_bottom + 0.275 + $latch_n_wf / 2.0}]
    set y_sidep_n [expr {$y_latch_n + 0.4}]
    set y_siden_n [expr {$y_latch_n - 0.4}]
    set y_n_top [expr {$y_latch_n + 0.275 + $latch_n_wf / 2.0}]
    set y_vss [expr {$y_n_top + 0.65}]
    set y_tail [expr {$y_vss + 1.6}]
    set y_sae [expr {$y_tail - 0.275 - $tail_wf / 2.0}]
    set y_link [expr {$y_tail + $tail_wf / 2.0 + 0.3}]
    set y_in_run [expr {$y_link + 0.75}]
    set y_in_jog [expr {$y_in_run + 0.5}]
    set y_in_end [expr {$y_in_jog + 0.5}]
    set y_lower_pad [expr {$y_in_end + 0.55}]
    set y_lower [expr {$y_lower_pad + 0.275 + $pair_wf / 2.0}]
    set y_side_lo [expr {$y_lower + $pair_wf / 2.0 + 0.45}]
    set y_side_jog [expr {$y_side_lo + 0.5}]
    set y_side_hi [expr {$y_side_jog + 0.5}]
    set y_upper [expr {$y_side_hi + 0.45 + $pair_wf / 2.0}]
    set y_upper_pad [expr {$y_upper + $pair_wf / 2.0 + 0.275}]
    set y_top [expr {$y_upper_pad + 0.45}]

    set x_side 3.0
    set x_in 3.7
    set x_out 1.49
    set x_shield 4.4

    # input pair, cross quad: upper row dummy A A B B dummy, lower row dummy B B A A dummy
    set pair_nf [expr {$pair_fingers + 2}]
    nfet $xc $y_upper $pair_wf $pair_l $pair_nf top
    nfet $xc $y_lower $pair_wf $pair_l $pair_nf bottom
    set sx [strips $xc $pair_l $pair_nf]
    set gx [gates $xc $pair_l $pair_nf]
    set upper_bottom [expr {$y_upper - $pair_wf / 2.0}]
    set lower_top [expr {$y_lower + $pair_wf / 2.0}]

    # Tail bars run across the middle of each row, and only the outer columns join the rows, so
    # that nothing but the drains passes the drain crossing.
    foreach y [list $y_lower $y_upper] {
        foreach j {0 1 3 5 6} {
            via1 [lindex $sx $j] $y
        }
        track [lindex $sx 0] [lindex $sx 6] $y
    }
    foreach j {0 6} {
        strip [lindex $sx $j] $lower_top $upper_bottom
    }

    # dummy gates tied to the tail
    foreach {y_pad y_edge} [list $y_upper_pad [expr {$y_upper + $pair_wf / 2.0}] \
            $y_lower_pad [expr {$y_lower - $pair_wf / 2.0}]] {
        foreach {j i} {0 0 6 5} {
            set x_strip [lindex $sx $j]
            set x_gate [lindex $gx $i]
            gate_bar [list $x_gate] $pair_l $y_pad
            strip $x_strip $y_edge $y_pad
            hbar m1 [expr {min($x_strip - 0.115, $x_gate - 0.17)}] \
                    [expr {max($x_strip + 0.115, $x_gate + 0.17)}] $y_pad 0.26
        }
    }

    # pair gates
    set x_a [lindex $sx 2]
    set x_b [lindex $sx 4]
    gate_bar [lrange $gx 1 2] $pair_l $y_upper_pad $x_a
    gate_bar [lrange $gx 3 4] $pair_l $y_upper_pad $x_b
    gate_bar [lrange $gx 1 2] $pair_l $y_lower_pad $x_a
    gate_bar [lrange $gx 3 4] $pair_l $y_lower_pad $x_b
    set span [expr {$x_b - $xc}]

    # INP and INN out to their own side and back in under the lower row
    foreach x [list $x_a $x_b] side {-1 1} {
        set x_riser [expr {$xc + $side * $x_in}]
        pad_via $x $y_upper_pad
        vbar m2 $x $y_upper_pad $y_top 0.26
        track $x $x_riser $y_upper_pad
        via2 $x_riser $y_upper_pad
        riser $x_riser $y_in_run $y_upper_pad
        via2 $x_riser $y_in_run
    }
    crossing $xc $x_in $span $y_in_run $y_in_jog $y_in_end
    foreach x [list $x_a $x_b] {
        via1 $x $y_in_end
        strip $x [expr {$y_in_end - 0.16}] $y_lower_pad
    }

    # pair drains, crossing between the rows
    foreach x [list $x_a $x_b] {
        strip $x [expr {$y_side_hi - 0.16}] $upper_bottom
        via1 $x $y_side_hi
        strip $x $lower_top [expr {$y_side_lo + 0.16}]
        via1 $x $y_side_lo
    }
    crossing $xc $x_side $span $y_side_hi $y_side_jog $y_side_lo

    # Tail, its drain taken out to the second columns of the lower row so that the input
    # crossing has no tail wire under it.
    nfet $xc $y_tail $tail_wf $tail_l $tail_fingers bottom
    set tx [strips $xc $tail_l $tail_fingers]
    set tail_top [expr {$y_tail + $tail_wf / 2.0}]
    strip $xc $tail_top [expr {$y_link + 0.13}]
    hbar m1 [expr {[lindex $sx 1] - 0.085}] [expr {[lindex $sx 5] + 0.085}] $y_link 0.26
    foreach j {1 5} {
        vbar m1 [lindex $sx $j] [expr {$y_link - 0.13}] [expr {$y_lower - $pair_wf / 2.0}] 0.17
    }
    foreach x [list [lindex $tx 0] [lindex $tx 2]] {
        strip $x $y_vss [expr {$y_tail - $tail_wf / 2.0}]
    }
    gate_bar [gates $xc $tail_l $tail_fingers] $tail_l $y_sae

    # SAE: from the bottom edge up the axis to the precharge row and the tail gate
    pad_via $xc $y_sae
    via2 $xc $y_sae
    riser $xc 0.15 $y_sae
    via2 $xc $y_sae_pre

    # substrate rail
    tap_rail psd psc 0 $width $y_vss

    # Each latch row mirrors onto itself with OUT and OUTB exchanged.  The outer devices take
    # their gates from the top track and the inner ones from the bottom track.
    set island_pitch 1.55
    set latch_rows [list \
        nfet $island_pitch $latch_n_l $latch_n_wf $y_latch_n $y_n_top $y_n_bottom {XNLB XNL XNLB XNL} \
        pfet [expr {2 * [pitch $latch_p_l 2]}] $latch_p_l $latch_p_wf $y_latch_p $y_p_top $y_p_bottom {XPLB XPL XPLB XPL}]
    foreach {kind unit_pitch l wf y y_upper_track y_lower_track devices} $latch_rows {
        set units {}
        foreach k {-1.5 -0.5 0.5 1.5} device $devices {
            set x [expr {$xc + $k * $unit_pitch}]
            lappend units $x
            set pads [expr {abs($k) > 1 ? "top" : "bottom"}]
            $kind $x $y $wf $l 2 $pads
            if {$pads eq "top"} {
                set y_gate $y_upper_track
                set y_drain $y_lower_track
                strip $x [expr {$y_drain - 0.16}] [expr {$y - $wf / 2.0}]
            } else {
                set y_gate $y_lower_track
                set y_drain $y_upper_track
                strip $x [expr {$y + $wf / 2.0}] [expr {$y_drain + 0.16}]
            }
            gate_bar [gates $x $l 2] $l $y_gate
            pad_via $x $y_gate
            via1 $x $y_drain
            if {$kind eq "nfet"} {
                set y_source [expr {$device eq "XNLB" ? $y_sidep_n : $y_siden_n}]
                set sx_unit [strips $x $l 2]
                via1 [lindex $sx_unit 0] $y_source
                via1 [lindex $sx_unit 2] $y_source
            }
        }
        # OUT takes the left half of the top track and the right half of the bottom one.  The
        # halves nearly meet on the axis to screen the joins, which lie at different heights, from
        # the SIDEP and SIDEN tracks.
        foreach y_track [list $y_upper_track $y_lower_track] {
            track [lindex $units 0] [expr {$xc - 0.07}] $y_track
            track [expr {$xc + 0.07}] [lindex $units 3] $y_track
        }
    }

    # SIDEP and SIDEN across the whole nmos row, each ending under the other's riser
    track [expr {$xc - $x_side}] [expr {$xc + $x_side}] $y_sidep_n
    track [expr {$xc - $x_side}] [expr {$xc + $x_side}] $y_siden_n

    # latch pmos sources onto the VVDD track
    set sx_latch_p [strips $xc $latch_p_l [expr {2 * $latch_p_fingers}]]
    for {set j 0} {$j < [llength $sx_latch_p]} {incr j 2} {
        via1 [lindex $sx_latch_p $j] $y_latch_p
    }

    # OUT and OUTB risers to the bottom tracks, inner risers between the top tracks, and a join
    # across the axis for each
    set x_outb [expr {$xc - $x_out}]
    set x_outp [expr {$xc + $x_out}]
    set x_spine [expr {$island_pitch / 2.0}]
    foreach x [list $x_outb $x_outp] y_join [list $y_outb_join $y_out_join] {
        riser $x 0.15 $y_n_bottom
        foreach y [list $y_p_bottom $y_join $y_n_bottom] {via2 $x $y}
    }
    foreach x [list [expr {$xc - $x_spine}] [expr {$xc + $x_spine}]] y_join [list $y_out_join $y_outb_join] {
        riser $x $y_p_top $y_n_top
        foreach y [list $y_p_top $y_join $y_n_top] {via2 $x $y}
    }
    track [expr {$xc - $x_spine}] $x_outp $y_out_join
    track $x_outb [expr {$xc + $x_spine}] $y_outb_join

    # precharges: XPRB, XPSB and XPS, XPR, tops aligned
    set x_prb [expr {$xc - 1.27}]
    set x_pr [expr {$xc + 1.27}]
    pfet $x_prb [expr {$pre_top - $out_pre_w / 2.0}] $out_pre_w $pre_l 1 top
    pfet $x_pr [expr {$pre_top - $out_pre_w / 2.0}] $out_pre_w $pre_l 1 top
    pfet $xc [expr {$pre_top - $side_pre_w / 2.0}] $side_pre_w $pre_l 2 top
    gate_bar [list $x_prb] $pre_l $y_sae_pre
    gate_bar [list $x_pr] $pre_l $y_sae_pre
    gate_bar [gates $xc $pre_l 2] $pre_l $y_sae_pre
    foreach x [list $x_prb $xc $x_pr] {pad_via $x $y_sae_pre}
    track $x_prb $x_pr $y_sae_pre
    set sx_pre [strips $xc $pre_l 2]
    via1 [lindex $sx_pre 0] $y_side_pre
    via1 [lindex $sx_pre 2] $y_side_pre
    track [expr {$xc - $x_side}] [lindex $sx_pre 0] $y_side_pre
    track [lindex $sx_pre 2] [expr {$xc + $x_side}] $y_side_pre
    set pre_bottom [expr {$pre_top - $out_pre_w}]
    foreach x [list $x_outb $x_outp] {
        strip $x [expr {$y_pre_land - 0.16}] $pre_bottom
        stack $x $y_pre_land
    }

    # SIDEP and SIDEN down the sides
    foreach x [list [expr {$xc - $x_side}] [expr {$xc + $x_side}]] y_latch [list $y_sidep_n $y_siden_n] {
        riser $x $y_side_pre $y_side_hi
        foreach y [list $y_side_hi $y_latch $y_side_pre] {via2 $x $y}
    }

    # Detector.  The trip pmos fills the well band under its gate bar, and the trip nmos sits
    # just above the well on the same bar, so RBL reaches every gate through one contact.
    set xd [expr {$xc + 4.885}]
    set x_rbl [expr {$xc + 6.95}]
    set x_pre [expr {$x_rbl - [pitch $pre_l 1] / 2.0}]
    set y_gate [expr {$y_well + 0.34 - 0.275}]
    set y_trip_p [expr {$y_gate - 0.32 - $trip_p_wf / 2.0}]
    set y_trip_n [expr {$y_gate + 0.275 + $trip_n_w / 2.0}]
    set y_rbl_pre [expr {$y_gate - 0.32 - $rbl_pre_w / 2.0}]
    set trip_gates [gates $xd $trip_l $trip_p_fingers]
    set x_trip_n [lindex $trip_gates 1]
    pfet $xd $y_trip_p $trip_p_wf $trip_l $trip_p_fingers top
    nfet $x_trip_n $y_trip_n $trip_n_w $trip_l 1 bottom
    pfet $x_pre $y_rbl_pre $rbl_pre_w $pre_l 1 bottom
    set sx_trip_p [strips $xd $trip_l $trip_p_fingers]
    set sx_trip_n [strips $x_trip_n $trip_l 1]
    set sx_pre_rbl [strips $x_pre $pre_l 1]
    set x_gate_contact [lindex $trip_gates end]

    # The generator draws well around the pmos pads too, and that well would come within 0.34 of
    # the trip nmos, so it is erased above y_well.
    box values [um [expr {[lindex $sx_trip_p 0] - 0.5}]] [um $y_well] [um $width] [um $y_trip_n]
    erase nwell
    gate_bar $trip_gates $trip_l $y_gate $x_gate_contact

    # RBL from the top edge to the gate bar and the precharge drain
    riser $x_rbl $y_gate $y_top
    pad_via $x_gate_contact $y_gate
    track $x_gate_contact $x_rbl $y_gate
    strip $x_rbl [expr {$y_rbl_pre + $rbl_pre_w / 2.0}] [expr {$y_gate + 0.16}]
    stack $x_rbl $y_gate

    # DET on a wide strap from the pmos drains to the right edge, the nmos drain down across the bar
    set y_det [expr {$y_vvdd_pre + 1.08}]
    set det_w 0.56
    for {set j 1} {$j < $trip_p_fingers} {incr j 2} {
        via1 [lindex $sx_trip_p $j] $y_det
    }
    hbar m2 [expr {[lindex $sx_trip_p 1] - 0.16}] $width $y_det $det_w
    vbar m1 [expr {([lindex $sx_trip_p 1] + [lindex $sx_trip_n 0]) / 2.0}] \
            [expr {$y_gate - 0.6}] [expr {$y_gate + 0.6}] 0.25
    strip [lindex $sx_trip_n 1] [expr {$y_trip_n + $trip_n_w / 2.0}] $y_vss

    # PRE_B to the right edge
    set y_pre_b [pad_y $y_rbl_pre $rbl_pre_w bottom pfet]
    gate_bar [list $x_pre] $pre_l $y_pre_b
    pad_via $x_pre $y_pre_b
    track $x_pre $width $y_pre_b

    # VVDD tracks over the pmos rows, joined at the left edge
    via1 [lindex [strips $x_prb $pre_l 1] 1] $y_vvdd_pre
    via1 [lindex [strips $x_pr $pre_l 1] 0] $y_vvdd_pre
    via1 $xc $y_vvdd_pre
    for {set j 0} {$j <= $trip_p_fingers} {incr j 2} {
        via1 [lindex $sx_trip_p $j] $y_vvdd_pre
    }
    track 0 [expr {[lindex $sx_trip_p end] + 0.16}] $y_vvdd_pre
    via1 [lindex $sx_trip_p 0] $y_latch_p
    track 0 [lindex $sx_trip_p 0] $y_latch_p
    vbar m2 0.33 $y_vvdd_pre $y_latch_p 0.26

    # precharge source onto the outer trip source
    hbar m1 [lindex $sx_trip_p end] [lindex $sx_pre_rbl 0] $y_rbl_pre 0.26

    # grounded m3 on both sides, so the two halves see the same neighbours
    foreach x [list [expr {$xc - $x_shield}] [expr {$xc + $x_shield}]] {
        riser $x [expr {$y_pre_land - 0.2}] [expr {$y_upper_pad + 0.2}]
        stack $x $y_vss
    }

    # well, well taps
    rect nwell 0 0 $width $y_well
    tap_rail nsd nsc 0 $width $y_vdd

    # ports, in the order of the schematic
    via2 $x_rbl [expr {$y_top - 0.2}]
    vbar m2 $x_rbl [expr {$y_top - 0.34}] $y_top 0.28
    foreach x [list $x_outb $xc $x_outp] {
        via2 $x 0.3
        vbar m2 $x 0 0.44 0.28
    }
    pin DL m2 [expr {$x_a - 0.13}] [expr {$y_top - 0.26}] [expr {$x_a + 0.13}] $y_top
    pin DLB m2 [expr {$x_b - 0.13}] [expr {$y_top - 0.26}] [expr {$x_b + 0.13}] $y_top
    foreach name {SAE OUT OUTB} x [list $xc $x_outp $x_outb] {
        pin $name m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.26
    }
    pin RBL m2 [expr {$x_rbl - 0.14}] [expr {$y_top - 0.26}] [expr {$x_rbl + 0.14}] $y_top
    pin PRE_B m2 [expr {$width - 0.26}] [expr {$y_pre_b - 0.13}] $width [expr {$y_pre_b + 0.13}]
    pin DET m2 [expr {$width - 0.26}] [expr {$y_det - $det_w / 2.0}] $width [expr {$y_det + $det_w / 2.0}]
    pin VVDD m2 0 [expr {$y_vvdd_pre - 0.13}] 0.26 [expr {$y_vvdd_pre + 0.13}]
    pin VDD m1 0 [expr {$y_vdd - 0.24}] 0.26 [expr {$y_vdd + 0.24}]
    pin VSS m1 0 [expr {$y_vss - 0.24}] 0.26 [expr {$y_vss + 0.24}]

    select top cell
}
