# device sizes in um, from cells/vt_bitcell.spice, vt_precharge.spice and vt_colmux.spice
set lmin 0.15
set pg_w 0.42
set pd_w 0.64
set pu_w 0.42
set pu_l 0.25
set pre_w 0.64
set eq_w 0.42
set read_w 0.84
set write_w 1.5
set dlpre_w 0.84
set dleq_w 0.42

# drawing helpers, all in um on the 5 nm grid
proc u {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc mcon {x y {dir v}} {
    if {$dir eq "v"} {set mx 0.115; set my 0.145} else {set mx 0.145; set my 0.115}
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# poly contact with its pad, long side along dir
proc pcon {x y {dir h}} {
    if {$dir eq "h"} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# distance from a gate's centre to its diffusion contacts
proc cofs {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# One cell per device size, gate centred on its origin, contacts on li only.  The gate
# contacts are drawn by the caller, so that poly can run on to a bus.
proc device {kind w l {nf 1}} {
    set name [format "vt_slice_%s_%03d_%03d_%d" $kind [expr {round($w * 100)}] [expr {round($l * 100)}] $nf]
    if {[lsearch [cellname list allcells] $name] < 0} {
        global edit_cell
        load $name -silent
        set type sky130_fd_pr__${kind}fet_01v8
        set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf guard 0 \
            topc 0 botc 0 min_allc 0 viasrc 0 viadrn 0 viagate 0]]
        sky130::${type}_draw $params
        load $edit_cell -silent
    }
    return $name
}

proc begin_cell {name} {
    global edit_cell
    set edit_cell $name
    load $name -silent
}

proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

# Bitcell rows and column pitch.  Rows are spaced by the kit's rules: 0.275 and 0.32 from a
# diffusion edge keep a poly contact 0.19 from n and 0.235 from p diffusion, and 0.47 between
# the PG and PD rows keeps their gate ends 0.21 apart.
set bc_gx [expr {0.135 + $pu_l / 2.0 + 0.29}]
set bl_x [expr {$bc_gx - [cofs $lmin]}]
set pitch [expr {2 * ($bc_gx + $pu_l / 2.0 + 0.29) + 0.27}]
set bc(wl) 0.2
set bc(pg_b) [expr {$bc(wl) + 0.275}]
set bc(pg_c) [expr {$bc(pg_b) + $pg_w / 2.0}]
set bc(pg_t) [expr {$bc(pg_b) + $pg_w}]
set bc(pd_b) [expr {$bc(pg_t) + 0.47}]
set bc(pd_c) [expr {$bc(pd_b) + $pd_w / 2.0}]
set bc(pd_t) [expr {$bc(pd_b) + $pd_w}]
set bc(y1) [expr {$bc(pd_t) + 0.275}]
set bc(y2) [expr {$bc(y1) + 0.34}]
set bc(pu_b) [expr {$bc(y2) + 0.32}]
set bc(pu_c) [expr {$bc(pu_b) + $pu_w / 2.0}]
set bc(pu_t) [expr {$bc(pu_b) + $pu_w}]
set bc(h) [expr {$bc(pu_t) + 0.235}]
set bc(nwell) [expr {$bc(pd_t) + 0.34}]

# bitcell, centred on x = 0, with the PG row at the bottom and the PU row on top
proc draw_bitcell {} {
    global lmin pg_w pd_w pu_w pu_l pitch bc bc_gx bl_x
    begin_cell vt_slice_bitcell
    set gx $bc_gx
    set half [expr {$pitch / 2.0}]
    set y_wl $bc(wl)
    set pg_b $bc(pg_b)
    set pg_c $bc(pg_c)
    set pd_c $bc(pd_c)
    set pd_t $bc(pd_t)
    set y1 $bc(y1)
    set y2 $bc(y2)
    set pu_b $bc(pu_b)
    set pu_c $bc(pu_c)
    set pu_t $bc(pu_t)
    set cell_h $bc(h)
    # devices
    foreach side {-1 1} {
        place [device n $pg_w $lmin] [expr {$side * $gx}] $pg_c
        place [device n $pd_w $lmin] [expr {$side * $gx}] $pd_c
        place [device p $pu_w $pu_l] [expr {$side * $gx}] $pu_c
    }

    # word line contacts
    foreach side {-1 1} {
        set x [expr {$side * $gx}]
        rect poly [expr {$x - $lmin / 2.0}] $y_wl [expr {$x + $lmin / 2.0}] $pg_b
        pcon $x $y_wl h
        mcon $x $y_wl h
    }
    rect m1 -$half [expr {$y_wl - 0.115}] $half [expr {$y_wl + 0.115}]

    # inverter gates, PD to PU, as wide as the PU gate once clear of the PD diffusion
    foreach side {-1 1} {
        set x [expr {$side * $gx}]
        rect poly [expr {$x - $lmin / 2.0}] $pd_t [expr {$x + $lmin / 2.0}] $pu_b
        rect poly [expr {$x - $pu_l / 2.0}] [expr {$pd_t + 0.13}] [expr {$x + $pu_l / 2.0}] $pu_b
    }

    # storage nodes down the outer contacts
    set xq_pd [expr {$gx + [cofs $lmin]}]
    set xq_pu [expr {$gx + [cofs $pu_l]}]
    set xq [expr {($xq_pd + $xq_pu) / 2.0}]
    foreach side {-1 1} {
        set x1 [expr {$side * ($xq_pu + 0.085)}]
        set x2 [expr {$side * ($xq_pd - 0.085)}]
        rect li [expr {min($x1, $x2)}] [expr {$pg_b - 0.02}] [expr {max($x1, $x2)}] [expr {$pu_t + 0.02}]
    }

    # cross-couple: QB to the left gate on li, Q to the right gate on m1
    set xc [expr {$gx - 0.2}]
    rect poly [expr {-$gx - $lmin / 2.0}] [expr {$y1 - 0.165}] [expr {-$xc + 0.135}] [expr {$y1 + 0.165}]
    pcon -$xc $y1 h
    rect li [expr {-$xc - 0.165}] [expr {$y1 - 0.085}] [expr {$xq_pu + 0.085}] [expr {$y1 + 0.085}]
    rect poly [expr {$xc - 0.135}] [expr {$y2 - 0.165}] [expr {$gx + $lmin / 2.0}] [expr {$y2 + 0.165}]
    pcon $xc $y2 h
    mcon $xc $y2 h
    mcon -$xq $y2 h
    rect m1 [expr {-$xq - 0.145}] [expr {$y2 - 0.115}] [expr {$xc + 0.145}] [expr {$y2 + 0.115}]

    # supplies
    set xs_pd [expr {$gx - [cofs $lmin]}]
    set xs_pu [expr {$gx - [cofs $pu_l]}]
    foreach side {-1 1} {
        mcon [expr {$side * $xs_pd}] $pd_c
        mcon [expr {$side * $xs_pu}] $pu_c
    }
    rect m1 -$half [expr {$pd_c - 0.15}] $half [expr {$pd_c + 0.15}]
    rect m1 -$half [expr {$pu_c - 0.15}] $half $cell_h
    rect nwell -$half $bc(nwell) $half $cell_h

    # bitlines
    foreach side {-1 1} {
        set x [expr {$side * $bl_x}]
        mcon $x $pg_c
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $cell_h
        via1 $x $pg_c
    }
}

# 2 by 2 tile over four columns; columns 2 and 3 carry only their bitlines and the taps
proc draw_tile {} {
    global pitch bc bl_x
    begin_cell vt_slice_tile
    set h2 [expr {2 * $bc(h)}]
    set width [expr {4 * $pitch}]

    foreach column {0 1} {
        set x [expr {($column + 0.5) * $pitch}]
        place vt_slice_bitcell $x 0
        place vt_slice_bitcell $x $h2 v
    }

    # rails and well on through columns 2 and 3
    set x0 [expr {2 * $pitch}]
    foreach y [list $bc(wl) [expr {$h2 - $bc(wl)}]] {
        rect m1 $x0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    }
    foreach y [list $bc(pd_c) [expr {$h2 - $bc(pd_c)}]] {
        rect m1 $x0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    rect m1 $x0 [expr {$bc(pu_c) - 0.15}] $width [expr {$h2 - $bc(pu_c) + 0.15}]
    rect nwell $x0 $bc(nwell) $width [expr {$h2 - $bc(nwell)}]

    foreach column {2 3} {
        set x [expr {($column + 0.5) * $pitch}]
        foreach side {-1 1} {
            set xb [expr {$x + $side * $bl_x}]
            rect m2 [expr {$xb - 0.13}] 0 [expr {$xb + 0.13}] $h2
        }

        # taps
        foreach {type y} [list p $bc(pd_c) n $bc(h) p [expr {$h2 - $bc(pd_c)}]] {
            tap $type [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
            mcon $x $y h
        }
    }
}

# Column block rows, bottom up: data-line precharge, taps, write mux with its selects, data
# lines, read mux with its selects, equaliser and bitline precharge.  The generator draws its
# own well 0.31 past a pfet's diffusion, which sets the well edges here.
proc column_rows {} {
    global cb bc pre_w eq_w read_w write_w dlpre_w dleq_w
    set cb(ntap_b) 0.1
    set cb(ntap_t) 0.55
    set cb(dvv) [expr {$cb(ntap_t) + 0.255}]
    set cb(dp_b) [expr {max($cb(ntap_t) + 0.27, $cb(dvv) + 0.385 - $dlpre_w / 2.0)}]
    set cb(dp_c) [expr {$cb(dp_b) + $dlpre_w / 2.0}]
    set cb(dp_t) [expr {$cb(dp_b) + $dlpre_w}]
    set cb(dpre) [expr {$cb(dp_t) + 0.32}]
    set cb(de_b) [expr {$cb(dpre) + 0.32}]
    set cb(de_c) [expr {$cb(de_b) + $dleq_w / 2.0}]
    set cb(de_t) [expr {$cb(de_b) + $dleq_w}]
    set cb(nw1_t) [expr {$cb(de_t) + 0.31}]
    set cb(ptap_b) [expr {$cb(nw1_t) + 0.13}]
    set cb(ptap_t) [expr {$cb(ptap_b) + 0.45}]
    for {set k 0} {$k < 4} {incr k} {
        set cb(wsel$k) [expr {$cb(ptap_t) + 0.32 + 0.37 * $k}]
    }
    set cb(w_b) [expr {$cb(wsel3) + 0.275}]
    set cb(w_c) [expr {$cb(w_b) + $write_w / 2.0}]
    set cb(w_t) [expr {$cb(w_b) + $write_w}]
    set cb(shield0) [expr {$cb(w_c) + 0.385}]
    set cb(dlb) [expr {$cb(shield0) + 0.4}]
    set cb(dl) [expr {$cb(dlb) + 0.4}]
    set cb(shield1) [expr {$cb(dl) + 0.4}]
    set cb(nw2_b) [expr {$cb(w_t) + 0.34}]
    set cb(r_b) [expr {max($cb(shield1) + 0.385 - $read_w / 2.0, $cb(nw2_b) + 0.31)}]
    set cb(r_c) [expr {$cb(r_b) + $read_w / 2.0}]
    set cb(r_t) [expr {$cb(r_b) + $read_w}]
    for {set k 0} {$k < 4} {incr k} {
        set cb(rsel$k) [expr {$cb(r_t) + 0.32 + 0.37 * $k}]
    }
    set cb(b_b) [expr {$cb(rsel3) + 0.505}]
    set cb(b_c) [expr {$cb(b_b) + $eq_w / 2.0}]
    set cb(b_t) [expr {$cb(b_b) + $eq_w}]
    set cb(pre) [expr {$cb(b_t) + 0.32}]
    set cb(a_b) [expr {$cb(pre) + 0.32}]
    set cb(a_c) [expr {$cb(a_b) + $pre_w / 2.0}]
    set cb(a_t) [expr {$cb(a_b) + $pre_w}]
    set cb(vv) [expr {$cb(a_t) + 0.2}]
    set cb(ntap2_b) [expr {max($cb(a_t) + 0.27, $cb(vv) + 0.255)}]
    set cb(ntap2_t) [expr {$cb(ntap2_b) + 0.45}]
    set cb(nw2_t) [expr {$cb(ntap2_t) + 0.18}]
    set cb(top) [expr {max($cb(nw2_t) + 0.34 - $bc(pg_b), $cb(ntap2_t) + 0.19 - $bc(wl) + 0.085)}]
}

# gate pair of one column tied by a poly strap to a contact on its select line
proc gate_strap {x ygate yline} {
    global bc_gx lmin
    set half [expr {$lmin / 2.0}]
    foreach side {-1 1} {
        set xg [expr {$x + $side * $bc_gx}]
        rect poly [expr {$xg - $half}] [expr {min($ygate, $yline) - $half}] [expr {$xg + $half}] [expr {max($ygate, $yline) + $half}]
    }
    rect poly [expr {$x - $bc_gx - $half}] [expr {$yline - $half}] [expr {$x + $bc_gx + $half}] [expr {$yline + $half}]
    pcon $x $yline h
    mcon $x $yline h
}

proc hline {layer x1 x2 y {h 0.23}} {
    rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

proc strip_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.55}]} {
        mcon $x $y h
    }
}

proc draw_columns {} {
    global cb pitch lmin bc_gx bl_x pre_w eq_w read_w write_w dlpre_w dleq_w
    column_rows
    begin_cell vt_slice_columns
    set width [expr {4 * $pitch}]
    set xdl [expr {$bc_gx + [cofs $lmin]}]

    foreach column {0 1 2 3} {
        set x [expr {($column + 0.5) * $pitch}]

        # devices
        foreach side {-1 1} {
            set xd [expr {$x + $side * $bc_gx}]
            place [device n $write_w $lmin] $xd $cb(w_c)
            place [device p $read_w $lmin] $xd $cb(r_c)
            place [device p $pre_w $lmin] $xd $cb(a_c)
        }
        place [device p $eq_w $lmin] $x $cb(b_c)

        # gates
        gate_strap $x $cb(w_b) $cb(wsel$column)
        gate_strap $x $cb(r_t) $cb(rsel$column)
        gate_strap $x $cb(a_b) $cb(pre)
        rect poly [expr {$x - $lmin / 2.0}] $cb(b_t) [expr {$x + $lmin / 2.0}] $cb(pre)

        foreach side {-1 1} {
            # bitline contacts
            set xb [expr {$x + $side * $bl_x}]
            rect li [expr {min($xb, $x + $side * [cofs $lmin]) - 0.085}] [expr {$cb(b_c) - 0.085}] \
                [expr {max($xb, $x + $side * [cofs $lmin]) + 0.085}] [expr {$cb(b_c) + 0.085}]
            foreach y [list $cb(w_c) $cb(r_c) $cb(b_c) $cb(a_c)] {
                mcon $xb $y h
                via1 $xb $y
            }
            rect m2 [expr {$xb - 0.13}] [expr {$cb(w_c) - 0.16}] [expr {$xb + 0.13}] $cb(top)

            # data-line side of both muxes, and the precharge supply
            set xd [expr {$x + $side * $xdl}]
            rect li [expr {$xd - 0.085}] $cb(w_c) [expr {$xd + 0.085}] $cb(r_c)
            rect li [expr {$xd - 0.085}] $cb(a_c) [expr {$xd + 0.085}] [expr {$cb(vv) + 0.085}]
            mcon $xd $cb(vv) h
        }
        mcon [expr {$x - $xdl}] $cb(dl) h
        mcon [expr {$x + $xdl}] $cb(dlb) h
    }

    # selects, data lines and rails
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {($k + 0.5) * $pitch}]
        hline m1 0 [expr {$x + 0.3}] $cb(wsel$k)
        hline m1 0 [expr {$x + 0.3}] $cb(rsel$k)
    }
    hline m1 0 $width $cb(pre)
    set x0 [expr {0.5 * $pitch}]
    set x3 [expr {3.5 * $pitch}]
    hline m1 [expr {$x0 - $xdl - 0.145}] [expr {$x3 - $xdl + 0.145}] $cb(dl)
    hline m1 [expr {$x0 + $xdl - 0.145}] [expr {$x3 + $xdl + 0.145}] $cb(dlb)
    hline m1 0 $width $cb(shield0)
    hline m1 0 $width $cb(shield1)
    hline m1 0 $width $cb(vv)
    rect m1 0 $cb(ntap2_b) $width $cb(ntap2_t)
    tap n 0.1 $cb(ntap2_b) [expr {$width - 0.1}] $cb(ntap2_t)
    strip_contacts 0.1 [expr {$width - 0.1}] [expr {($cb(ntap2_b) + $cb(ntap2_t)) / 2.0}]
    rect m1 0 $cb(ptap_b) $width $cb(ptap_t)
    tap p 0.1 $cb(ptap_b) [expr {$width - 0.1}] $cb(ptap_t)
    strip_contacts 0.1 [expr {$width - 0.1}] [expr {($cb(ptap_b) + $cb(ptap_t)) / 2.0}]
    rect nwell -0.2 $cb(nw2_b) [expr {$width + 0.2}] $cb(nw2_t)

    # data-line precharge and equaliser under the middle of the block, each precharge with
    # its data-line contact under the line's descent
    set xm [expr {2 * $pitch}]
    set xs 0.3
    set xg [expr {$xs + [cofs $lmin]}]
    set xv [expr {$xg + [cofs $lmin]}]
    foreach side {-1 1} {
        set x [expr {$xm + $side * $xg}]
        place [device p $dlpre_w $lmin] $x $cb(dp_c)
        rect poly [expr {$x - $lmin / 2.0}] $cb(dp_t) [expr {$x + $lmin / 2.0}] $cb(dpre)
        set x [expr {$xm + $side * $xv}]
        rect li [expr {$x - 0.085}] [expr {$cb(dvv) - 0.085}] [expr {$x + 0.085}] $cb(dp_c)
        mcon $x $cb(dvv) h
    }
    place [device p $dleq_w $lmin] $xm $cb(de_c)
    rect poly [expr {$xm - $lmin / 2.0}] $cb(dpre) [expr {$xm + $lmin / 2.0}] $cb(de_b)
    rect poly [expr {$xm - $xg - $lmin / 2.0}] [expr {$cb(dpre) - 0.165}] \
        [expr {$xm + $xg + $lmin / 2.0}] [expr {$cb(dpre) + 0.165}]
    pcon $xm $cb(dpre) h
    mcon $xm $cb(dpre) h
    hline m1 0 $width $cb(dpre)
    hline m1 0 $width $cb(dvv)
    rect m1 0 $cb(ntap_b) $width $cb(ntap_t)
    tap n 0.1 $cb(ntap_b) [expr {$width - 0.1}] $cb(ntap_t)
    strip_contacts 0.1 [expr {$width - 0.1}] [expr {($cb(ntap_b) + $cb(ntap_t)) / 2.0}]
    rect nwell -0.2 [expr {$cb(ntap_b) - 0.18}] [expr {$width + 0.2}] $cb(nw1_t)

    # data lines down the middle, both taken from the upper line so that they match in length
    foreach {side y} [list -1 $cb(dl) 1 $cb(dlb)] {
        set x [expr {$xm + $side * $xs}]
        via1 $x $y
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$cb(dl) + 0.16}]
        mcon $x $cb(dp_c) h
        via1 $x $cb(dp_c)
        mcon [expr {$xm + $side * [cofs $lmin]}] $cb(de_c)
        via1 $x $cb(de_c)
    }
}

# label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

proc vstrap {x y1 y2 {w 0.3}} {
    rect m2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Supply straps between the port edge and the columns.  VVDD sits left of VDD because a via on
# a thin VVDD rail would crowd the wide VDD rail beside it.  PRE_B has its strap on the far side
# only, so that no switching strap sits at the end of one data line.
set strap(vss) 0.45
set strap(vvdd) 1.05
set strap(vdd) 1.65
set col_x 2.7

# columns and tile from height y0 up; returns the top edge
proc draw_slice_columns {y0} {
    global cb bc pitch strap col_x bl_x
    place vt_slice_columns $col_x $y0
    set yt [expr {$y0 + $cb(top)}]
    place vt_slice_tile $col_x $yt
    set h2 [expr {2 * $bc(h)}]
    set top [expr {$yt + $h2}]

    # supply rails onto the straps
    foreach {net y h} [list \
        vss [expr {$y0 + ($cb(ptap_b) + $cb(ptap_t)) / 2.0}] 0.45 \
        vss [expr {$y0 + $cb(shield0)}] 0.23 \
        vss [expr {$y0 + $cb(shield1)}] 0.23 \
        vss [expr {$yt + $bc(pd_c)}] 0.3 \
        vss [expr {$yt + $h2 - $bc(pd_c)}] 0.3 \
        vdd [expr {$y0 + ($cb(ntap_b) + $cb(ntap_t)) / 2.0}] 0.45 \
        vdd [expr {$y0 + ($cb(ntap2_b) + $cb(ntap2_t)) / 2.0}] 0.45 \
        vdd [expr {$yt + $bc(h)}] 0.3 \
        vvdd [expr {$y0 + $cb(dvv)}] 0.23 \
        vvdd [expr {$y0 + $cb(vv)}] 0.23] {
        hline m1 [expr {$strap($net) - 0.16}] $col_x $y $h
        via1 $strap($net) $y
    }

    # selects and word lines out to the port edge
    for {set k 0} {$k < 4} {incr k} {
        foreach {name y} [list RSEL_B$k [expr {$y0 + $cb(rsel$k)}] WSEL$k [expr {$y0 + $cb(wsel$k)}]] {
            hline m1 0 $col_x $y
            pin $name m1 0 [expr {$y - 0.115}] 0.2 [expr {$y + 0.115}]
        }
    }
    set y [expr {$y0 + $cb(pre)}]
    hline m1 0 $col_x $y
    pin PRE_B m1 0 [expr {$y - 0.115}] 0.2 [expr {$y + 0.115}]
    foreach {name y} [list WL0 [expr {$yt + $bc(wl)}] WL1 [expr {$yt + $h2 - $bc(wl)}]] {
        hline m1 0 $col_x $y
        pin $name m1 0 [expr {$y - 0.115}] 0.2 [expr {$y + 0.115}]
    }

    # bitlines leave at the top edge
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$col_x + ($k + 0.5) * $pitch}]
        pin BL$k m2 [expr {$x - $bl_x - 0.13}] [expr {$top - 0.2}] [expr {$x - $bl_x + 0.13}] $top
        pin BLB$k m2 [expr {$x + $bl_x - 0.13}] [expr {$top - 0.2}] [expr {$x + $bl_x + 0.13}] $top
    }
    return $top
}

# a vt_sense port as {x1 y1 x2 y2 layer}, in the cell's own coordinates
proc sense_pin {name} {
    load vt_sense -silent
    if {[catch {findlabel $name}]} {
        error "vt_sense has no port $name"
    }
    set rect [lmap v [box values] {magic::i2u $v}]
    select area label
    lassign [lindex [what -list] 1 0] found layer
    select clear
    if {$found ne $name} {
        error "port $name of vt_sense not found on metal"
    }
    return [concat $rect $layer]
}

proc sense_bbox {} {
    load vt_sense -silent
    select top cell
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bbox
}

# the edge of vt_sense that a port lies on
proc sense_edge {rect bbox} {
    lassign $rect x1 y1 x2 y2
    lassign $bbox sx1 sy1 sx2 sy2
    foreach {edge at} [list top [expr {abs($y2 - $sy2) < 0.001}] bottom [expr {abs($y1 - $sy1) < 0.001}] \
        left [expr {abs($x1 - $sx1) < 0.001}] right [expr {abs($x2 - $sx2) < 0.001}]] {
        if {$at} {return $edge}
    }
    return inside
}

# Take a port on the sense's left or right edge out to m1 and run it to x_end.  A port on m2
# drops to m1 outside the cell, clear of the sense's own wiring.
proc side_exit {rect side x_end} {
    lassign $rect x1 y1 x2 y2 layer
    set y [expr {($y1 + $y2) / 2.0}]
    if {$side eq "left"} {set dir -1; set xo $x1} else {set dir 1; set xo $x2}
    if {$layer eq "metal2"} {
        rect m2 [expr {min($xo, $xo + $dir * 0.3)}] $y1 [expr {max($xo, $xo + $dir * 0.3)}] $y2
        via1 [expr {$xo + $dir * 0.17}] $y
        set xo [expr {$xo + $dir * 0.01}]
    }
    rect m1 [expr {min($xo, $x_end)}] [expr {$y - 0.13}] [expr {max($xo, $x_end)}] [expr {$y + 0.13}]
    return $y
}

# the whole slice: vt_sense at the bottom, the columns above it, the tile on top
proc draw_slice {} {
    global cb bc pitch strap col_x
    set names {DL DLB SAE OUT OUTB RBL PRE_B DET VVDD VDD VSS}
    foreach name $names {
        set sp($name) [sense_pin $name]
    }
    set bbox [sense_bbox]
    foreach name $names {
        set edge($name) [sense_edge $sp($name) $bbox]
    }
    foreach {name allowed} {DL top DLB top RBL top PRE_B right VVDD left VDD left VSS left \
        SAE {left right bottom} OUT {left right bottom} OUTB {left right bottom} DET {left right bottom}} {
        if {$edge($name) ni $allowed} {
            error "vt_sense port $name is on its $edge($name) edge; the slice routes it from: $allowed"
        }
    }
    lassign $bbox sx1 sy1 sx2 sy2
    begin_cell vt_slice

    # Sense under the middle of the columns, its inputs centred on the data-line descents.  The
    # columns move right when the sense would otherwise reach the supply straps.
    set x_dl [expr {([lindex $sp(DL) 0] + [lindex $sp(DL) 2]) / 2.0}]
    set x_dlb [expr {([lindex $sp(DLB) 0] + [lindex $sp(DLB) 2]) / 2.0}]
    set x_in [expr {($x_dl + $x_dlb) / 2.0 - $sx1}]
    set col_x [expr {max($col_x, $strap(vdd) + 0.6 + $x_in - 2 * $pitch)}]
    set xm [expr {$col_x + 2 * $pitch}]
    set xs [expr {$xm - $x_in - $sx1}]
    set ys [expr {-$sy1}]
    place vt_sense $xs $ys
    foreach name $names {
        lassign $sp($name) x1 y1 x2 y2 layer
        set sp($name) [list [expr {$x1 + $xs}] [expr {$y1 + $ys}] [expr {$x2 + $xs}] [expr {$y2 + $ys}] $layer]
    }
    set left [expr {$sx1 + $xs}]
    set right [expr {$sx2 + $xs}]
    set stop [expr {$sy2 + $ys}]
    set y0 [expr {$stop + 0.5}]
    set top [draw_slice_columns $y0]
    set x_pre [expr {$right + 0.6}]
    set x_edge [expr {$x_pre + 0.45}]

    # data lines: a mirrored jog out to the sense inputs
    set y_jog [expr {$stop + 0.25}]
    foreach name {DL DLB} side {-1 1} {
        lassign $sp($name) x1 y1 x2 y2
        set xp [expr {($x1 + $x2) / 2.0}]
        set xd [expr {$xm + $side * 0.3}]
        rect m2 [expr {min($xp, $xd) - 0.13}] [expr {$y_jog - 0.13}] [expr {max($xp, $xd) + 0.13}] [expr {$y_jog + 0.13}]
        rect m2 [expr {$xd - 0.13}] [expr {$y_jog - 0.13}] [expr {$xd + 0.13}] $y0
        rect m2 [expr {$xp - 0.13}] $y1 [expr {$xp + 0.13}] [expr {$y_jog + 0.13}]
        pin $name m2 [expr {$xd - 0.13}] [expr {$y_jog - 0.13}] [expr {$xd + 0.13}] [expr {$y_jog + 0.13}]
    }

    # RBL straight up the right side to the top edge
    lassign $sp(RBL) x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $top
    pin RBL m2 $x1 [expr {$top - 0.2}] $x2 $top

    # PRE_B up a strap on the right to both precharge lines
    set y [side_exit $sp(PRE_B) right $x_pre]
    via1 $x_pre $y
    vstrap $x_pre [expr {$y - 0.16}] [expr {$y0 + $cb(pre) + 0.16}]
    foreach y [list [expr {$y0 + $cb(dpre)}] [expr {$y0 + $cb(pre)}]] {
        hline m1 [expr {$col_x + 4 * $pitch}] [expr {$x_pre + 0.16}] $y
        via1 $x_pre $y
    }

    # sense outputs and controls: labelled where they meet the bottom edge, else run out on m1
    foreach name {SAE OUT OUTB DET} {
        lassign $sp($name) x1 y1 x2 y2 layer
        switch $edge($name) {
            bottom {
                rect [string map {metal m} $layer] $x1 $y1 $x2 $y2
                pin $name $layer $x1 $y1 $x2 $y2
            }
            left {
                set y [side_exit $sp($name) left 0]
                pin $name m1 0 [expr {$y - 0.13}] 0.2 [expr {$y + 0.13}]
            }
            right {
                set y [side_exit $sp($name) right $x_edge]
                pin $name m1 [expr {$x_edge - 0.2}] [expr {$y - 0.13}] $x_edge [expr {$y + 0.13}]
            }
        }
    }

    # supplies of the sense onto the straps
    foreach {name net} {VDD vdd VSS vss VVDD vvdd} {
        set y [side_exit $sp($name) left [expr {$strap($net) - 0.16}]]
        via1 $strap($net) $y
        set bottom($net) [expr {$y - 0.16}]
    }
    set h2 [expr {2 * $bc(h)}]
    set yt [expr {$y0 + $cb(top)}]
    vstrap $strap(vss) $bottom(vss) [expr {$yt + $h2 - $bc(pd_c) + 0.16}]
    vstrap $strap(vdd) $bottom(vdd) [expr {$yt + $bc(h) + 0.16}]
    vstrap $strap(vvdd) $bottom(vvdd) [expr {$y0 + $cb(vv) + 0.16}]
    foreach {name net} {VDD vdd VSS vss VVDD vvdd} {
        set x $strap($net)
        pin $name m2 [expr {$x - 0.15}] $bottom($net) [expr {$x + 0.15}] [expr {$bottom($net) + 0.3}]
    }
}

# main
if {[catch {
    file mkdir build/layout
    draw_bitcell
    draw_tile
    draw_columns
    source layout/vt_sense.tcl
    draw_vt_sense
    draw_slice
    load vt_slice
    gds write build/layout/vt_slice.gds
} message]} {
    puts stderr "vt_slice: $message"
    exit 1
}
quit -noprompt
