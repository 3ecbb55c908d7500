# The comparator drawn as one block of typed rows. Coordinates are Magic's internal units of 5 nm.
# Every device is a kit generator cell without its own guard ring, and each row sits in one ring.
# Diffusion strips rise on metal1 and gate contacts drop on metal1 to metal2 tracks typed per
# row; nets that leave a row climb on metal3 risers at typed x.

# DEVICE CELLS
proc comparator_read {file} {
    set handle [open $file]
    set layer ""
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $found
}

proc comparator_within {rect others} {
    lassign $rect x1 y1 x2 y2
    foreach other $others {
        lassign $other a1 b1 a2 b2
        if {$x1 >= $a1 && $x2 <= $a2 && $y1 >= $b1 && $y2 <= $b2} { return 1 }
    }
    return 0
}

proc comparator_layers {found names} {
    set all {}
    foreach name $names { if {[dict exists $found $name]} { lappend all {*}[dict get $found $name] } }
    return $all
}

# Generated once per kind, then placed by copy. Terminals are in the cell's own frame with the
# lower-left corner of its bounding box at the origin:
#   strips {x y1 y2} of diffusion contacts and resistor heads on metal1, left to right
#   pads {x y} of gate contacts on metal1, left to right
#   plates {x y} of MIM top plate then bottom plate on metal4, at the plate's lower edge
set comparator_kinds [dict create]
proc comparator_kind {model w l nf} {
    global comparator_kinds
    set key [list $model $w $l $nf]
    if {[dict exists $comparator_kinds $key]} { return [dict get $comparator_kinds $key] }
    box -200000 -200000 -200000 -200000
    set name comparator_[dict size $comparator_kinds]
    switch -glob $model {
        *fet* { magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 0 botc 1 }
        *res_high_po* { magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0 }
        *cap_mim* { magic::gencell sky130::$model $name w $w l $l }
    }
    select cell $name
    set cell [instance list celldef $name]
    delete
    writeall force $cell
    set found [comparator_read $cell.mag]
    set all {}
    dict for {layer list} $found { lappend all {*}$list }
    set x0 [::tcl::mathfunc::min {*}[lmap r $all { lindex $r 0 }]]
    set y0 [::tcl::mathfunc::min {*}[lmap r $all { lindex $r 1 }]]
    set x1 [::tcl::mathfunc::max {*}[lmap r $all { lindex $r 2 }]]
    set y1 [::tcl::mathfunc::max {*}[lmap r $all { lindex $r 3 }]]
    set strips {}
    set pads {}
    set plates {}
    foreach r [comparator_layers $found viali] {
        lassign $r a b c d
        set x [expr {($a + $c) / 2 - $x0}]
        if {[comparator_within $r [comparator_layers $found {ndiffc pdiffc xpolycontact}]]} {
            lappend strips [list $x [expr {$b - $y0}] [expr {$d - $y0}]]
        } elseif {[comparator_within $r [comparator_layers $found polycont]]} {
            lappend pads [list $x [expr {($b + $d) / 2 - $y0}]]
        }
    }
    if {[string match *cap_mim* $model]} {
        set top [lindex [dict get $found mimcapcontact] 0]
        set bottom [lindex [dict get $found via3] 0]
        foreach r [list $top $bottom] {
            lassign $r a b c d
            lappend plates [list [expr {($a + $c) / 2 - $x0}] [expr {$b - $y0}]]
        }
    }
    set result [dict create cell $cell size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] \
        strips [lsort -integer -index 0 [lsort -integer -index 1 $strips]] pads [lsort -integer -index 0 $pads] plates $plates]
    dict set comparator_kinds $key $result
    return $result
}

# WIRING
# Metal2 tracks are collected as {net y} -> x list and drawn last, one span each.
set comparator_tracks [dict create]

proc comparator_mark {net x y} {
    global comparator_tracks
    dict lappend comparator_tracks [list $net $y] $x
}

proc comparator_via2 {x y} {
    paint_box metal2 [expr {$x - 49}] [expr {$y - 40}] [expr {$x + 49}] [expr {$y + 40}]
    paint_box metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# A metal1 stub from a terminal point (x, y1..y2 on metal1) to the net's track at y
proc comparator_stub {net x y1 y2 y} {
    if {$y > $y2} {
        paint_box metal1 [expr {$x - 23}] [expr {$y2 - 10}] [expr {$x + 23}] $y
    } elseif {$y < $y1} {
        paint_box metal1 [expr {$x - 23}] $y [expr {$x + 23}] [expr {$y1 + 10}]
    }
    via1 $x $y
    comparator_mark $net $x $y
}

# Metal3 from one track to another of the same net
proc comparator_riser {net x y1 y2} {
    paint_box metal3 [expr {$x - 30}] [expr {min($y1, $y2) - 40}] [expr {$x + 30}] [expr {max($y1, $y2) + 40}]
    comparator_via2 $x $y1
    comparator_via2 $x $y2
    comparator_mark $net $x $y1
    comparator_mark $net $x $y2
}

# A MIM plate down on metal4 to a track, through metal3
proc comparator_plate {net x y1 y} {
    paint_box metal4 [expr {$x - 40}] [expr {$y - 50}] [expr {$x + 40}] [expr {$y1 + 10}]
    paint_box metal4 [expr {$x - 55}] [expr {$y - 55}] [expr {$x + 55}] [expr {$y + 55}]
    paint_box metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    comparator_via2 $x $y
    comparator_mark $net $x $y
}

proc comparator_draw_tracks {} {
    global comparator_tracks
    set spans {}
    dict for {key xs} $comparator_tracks {
        lassign $key net y
        set x1 [::tcl::mathfunc::min {*}$xs]
        set x2 [::tcl::mathfunc::max {*}$xs]
        foreach span $spans {
            lassign $span other oy ox1 ox2
            if {$other ne $net && abs($oy - $y) < 100 && $x1 < $ox2 + 100 && $ox1 < $x2 + 100} {
                error "comparator: tracks of $net and $other cross at y $y"
            }
        }
        lappend spans [list $net $y $x1 $x2]
        paint_box metal2 [expr {$x1 - 32}] [expr {$y - 26}] [expr {$x2 + 32}] [expr {$y + 26}]
    }
}

# ROWS
# A row places its devices left to right from (x, y) with gap between bounding boxes, bottoms
# aligned. Each device is {name model w l nf strip_nets pad_nets}; tracks maps a net to its
# track's height above y, under the net's name or name@key where one net takes two tracks in
# a row. A strip whose track lies within its own height takes a via in place.
# Returns the row's outline.
proc comparator_row {x y gap devices tracks} {
    set left $x
    set top $y
    foreach device $devices {
        lassign $device name model w l nf strip_nets pad_nets
        set kind [comparator_kind $model $w $l $nf]
        lassign [dict get $kind size] width height
        box $x $y $x $y
        getcell [dict get $kind cell]
        identify $name
        if {[string match *cap_mim* $model]} {
            foreach plate [dict get $kind plates] token $strip_nets {
                lassign $plate px py
                comparator_plate [lindex [split $token @] 0] [expr {$x + $px}] [expr {$y + $py}] [expr {$y + [dict get $tracks $token]}]
            }
        } else {
            set strips [dict get $kind strips]
            if {[llength $strips] != [llength $strip_nets]} { error "comparator: $name has [llength $strips] strips" }
            foreach strip $strips token $strip_nets {
                lassign $strip sx sy1 sy2
                comparator_stub [lindex [split $token @] 0] [expr {$x + $sx}] [expr {$y + $sy1}] [expr {$y + $sy2}] [expr {$y + [dict get $tracks $token]}]
            }
            set pads [dict get $kind pads]
            if {[llength $pads] != [llength $pad_nets]} { error "comparator: $name has [llength $pads] gate contacts" }
            foreach pad $pads token $pad_nets {
                lassign $pad px py
                comparator_stub [lindex [split $token @] 0] [expr {$x + $px}] [expr {$y + $py - 23}] [expr {$y + $py + 23}] [expr {$y + [dict get $tracks $token]}]
            }
        }
        set x [expr {$x + $width + $gap}]
        set top [expr {max($top, $y + $height)}]
    }
    set ys [dict values $tracks]
    return [list $left [expr {min($y, $y + [::tcl::mathfunc::min {*}$ys] - 50)}] [expr {$x - $gap}] [expr {max($top, $y + [::tcl::mathfunc::max {*}$ys] + 50)}]]
}

# GUARD RINGS
# A tap ring 0.17 um wide with contacts on its straight runs, local interconnect all round and
# metal1 up both sides. Returns the ring's outer box; the side metal1 takes vias to its net.
proc comparator_ring {type x1 y1 x2 y2} {
    set a [expr {$x1 - 34}]
    set b [expr {$y1 - 34}]
    set c [expr {$x2 + 34}]
    set d [expr {$y2 + 34}]
    if {$type eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
        paint_box nwell [expr {$a - 36}] [expr {$b - 36}] [expr {$c + 36}] [expr {$d + 36}]
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    foreach {p q r s} [list $a $b $c $y1 $a $y2 $c $d $a $b $x1 $d $x2 $b $c $d] {
        paint_box $diff $p $q $r $s
        paint_box locali $p $q $r $s
    }
    paint_box $cont [expr {$a + 96}] $b [expr {$c - 96}] $y1
    paint_box $cont [expr {$a + 96}] $y2 [expr {$c - 96}] $d
    paint_box $cont $a [expr {$b + 96}] $x1 [expr {$d - 96}]
    paint_box $cont $x2 [expr {$b + 96}] $c [expr {$d - 96}]
    foreach x [list $a $x2] {
        paint_box viali $x [expr {$b + 96}] [expr {$x + 34}] [expr {$d - 96}]
        paint_box metal1 [expr {$x - 6}] [expr {$b + 84}] [expr {$x + 40}] [expr {$d - 84}]
    }
    return [list $a $b $c $d]
}

# A group is one row in one ring; the ring's side metal1 is tied to its net on that net's track.
proc comparator_group {type net x y gap devices tracks} {
    lassign [comparator_row $x $y $gap $devices $tracks] x1 y1 x2 y2
    set ring [comparator_ring $type [expr {$x1 - 100}] [expr {$y1 - 100}] [expr {$x2 + 100}] [expr {$y2 + 100}]]
    set tie [expr {$y + [dict get $tracks $net]}]
    via1 [expr {[lindex $ring 0] + 17}] $tie
    comparator_mark $net [expr {[lindex $ring 0] + 17}] $tie
    return $ring
}

# The height at which a row must start for its ring to clear floor by 400
proc comparator_above {floor tracks} {
    return [expr {$floor + 400 + 34 + 100 + 50 - [::tcl::mathfunc::min 0 {*}[dict values $tracks]]}]
}

# A metal3 lane joining tracks of one net at the heights ys
proc comparator_lane {net x ys} {
    set ys [lsort -integer $ys]
    paint_box metal3 [expr {$x - 30}] [expr {[lindex $ys 0] - 40}] [expr {$x + 30}] [expr {[lindex $ys end] + 40}]
    foreach y $ys {
        comparator_via2 $x $y
        comparator_mark $net $x $y
    }
}

# A resistor as count bars in series from one net to another. Inner nodes are named after the
# resistor and take the tracks prefix@t above the bars or prefix@b below them.
proc comparator_chain {name l from to count} {
    set nodes [list $from]
    for {set k 1} {$k < $count} {incr k} { lappend nodes ${name}_$k@[expr {$k % 2 ? "t" : "b"}] }
    lappend nodes $to
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        set ends [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
        lappend devices [list $name.$k sky130_fd_pr__res_high_po 0.35 $l 1 $ends {}]
    }
    return $devices
}

# Tracks for the inner nodes of a chain
proc comparator_chain_tracks {tracks name count top bottom} {
    for {set k 1} {$k < $count} {incr k} {
        dict set tracks ${name}_$k@[expr {$k % 2 ? "t" : "b"}] [expr {$k % 2 ? $top : $bottom}]
    }
    return $tracks
}

# BLOCK
proc draw_comparator {x0 y0} {
    global comparator_tracks
    set comparator_tracks [dict create]
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set cap sky130_fd_pr__cap_mim_m3_1

    # SECOND STAGE MIRROR, SWITCHES AND THIRD STAGE NMOS
    set tracks1 {d2a@g -150 sleep_held -250 az -350 g3@g -450
        VSSA 300 o3 400 g3 500 g2a 600 g2b 700 out2 800 d2a 900
}
    set y1 [comparator_above [expr {$y0 + 120}] $tracks1]
    set mirror [list xmmir $n 8 0.5 4 {VSSA d2a VSSA out2 VSSA} {d2a@g d2a@g d2a@g d2a@g}]
    set switches [list \
        [list xmout2_off $n 0.42 0.15 1 {out2 VSSA} {sleep_held}] \
        [list xmaz1 $n 0.5 0.15 1 {d2a g2a} {az}] \
        [list xmsleep1 $n 0.42 0.15 1 {g2a d2a} {sleep_held}] \
        [list xmaz2 $n 0.5 0.15 1 {out2 g2b} {az}] \
        [list xmsleep2 $n 0.42 0.15 1 {g2b out2} {sleep_held}] \
        [list xmo3_off $n 0.42 0.15 1 {VSSA o3} {sleep_held}] \
        [list xmaz3 $n 0.42 0.15 1 {o3 g3} {az}] \
        [list xmsleep3 $n 0.42 0.15 1 {g3 o3} {sleep_held}] \
        [list xmcs $n 2 0.5 1 {o3 VSSA} {g3@g}]]
    set ringA [comparator_group p VSSA [expr {$x0 + 300}] $y1 100 [list $mirror {*}$switches] $tracks1]

    # Gain resistor: 20 bars of 7.5 um from d2a to out2
    set xE [expr {[lindex $ringA 2] + 400 + 134}]
    set tracksE [comparator_chain_tracks $tracks1 xrgain 20 2500 -150]
    set ringE [comparator_group p VSSA $xE $y1 96 [comparator_chain xrgain 7.5 d2a out2 20] $tracksE]
    set top1 [expr {max([lindex $ringA 3], [lindex $ringE 3])}]

    # INPUT PAIR, LOAD RESISTORS, SECOND STAGE PAIR AND CASCODES, STORAGE CAPACITORS
    # The pair's gate contacts alternate bottom and top, so each input takes one track below and
    # one above, nearest below for ramp1 and nearest above for ramp2: both routes have the same
    # stub and lane lengths.
    set tracks2 {ramp1@b -150 ramp2@b -250 VSSA@g -350 g2a@b -450 g2b@b -550 s1a@c -650 s1b@c -750
        g3@c -850 out2@c -950
        VSSA 200 s1a 300 c2a 400 tail1 500 c2b 600 s1b 700 tail2 800
        ramp2@t 1150 ramp1@t 1250 g2a@t 1350 g2b@t 1450 d2a 1550 out2 1650}
    set y2 [comparator_above $top1 $tracks2]
    set xC [expr {$x0 + 700}]
    set ringC [comparator_group n tail1 $xC $y2 100 \
        [list [list xmin $p 4 0.15 4 {s1a tail1 s1b tail1 s1a} {ramp1@b ramp2@t ramp2@b ramp1@t}]] $tracks2]
    set xR [expr {[lindex $ringC 2] + 400 + 134}]
    set tracksR [comparator_chain_tracks [comparator_chain_tracks $tracks2 xrload1 4 2250 100] xrload2 4 2250 100]
    set ringR [comparator_group p VSSA $xR $y2 96 [list {*}[comparator_chain xrload1 6.5 VSSA s1a 4] \
        {*}[comparator_chain xrload2 6.5 s1b VSSA 4]] $tracksR]
    set xB [expr {[lindex $ringR 2] + 400 + 170}]
    set ringB [comparator_group n tail2 $xB $y2 100 [list \
        [list xmcas1 $p 8 0.5 2 {c2a d2a c2a} {VSSA@g VSSA@g}] \
        [list xmin34 $p 4 0.15 4 {c2a tail2 c2b tail2 c2a} {g2a@b g2b@t g2b@b g2a@t}] \
        [list xmcas2 $p 8 0.5 2 {c2b out2 c2b} {VSSA@g VSSA@g}]] $tracks2]
    set xF [expr {max([lindex $ringB 2] + 400, $x0 + 5000)}]
    set outlineF [comparator_row $xF $y2 400 [list \
        [list xcstore1a $cap 4.45 4.45 1 {g2a@b s1a@c} {}] \
        [list xcstore2a $cap 4.45 4.45 1 {g2b@b s1b@c} {}] \
        [list xcc3 $cap 4 4 1 {g3@c out2@c} {}]] $tracks2]
    set top2 [expr {max([lindex $ringC 3], [lindex $ringR 3], [lindex $ringB 3], [lindex $outlineF 3])}]

    # BIAS MIRROR AND THIRD STAGE LOAD, STORAGE CAPACITORS
    # Drains of the mirror from the left: tail1 tail2 ibias tail2 tail1
    set tracks3 {ibias@g -150 g2b@d -450 s1b@d -550 g2a@d -650 s1a@d -750
        VDDA 300 tail1 500 tail2 700 ibias 900 o3 1100}
    set y3 [comparator_above $top2 $tracks3]
    set ringD [comparator_group n VDDA [expr {$x0 + 300}] $y3 100 [list \
        [list xmtail $p 10 1 10 {VDDA tail1 VDDA tail2 VDDA ibias VDDA tail2 VDDA tail1 VDDA} [lrepeat 10 ibias@g]] \
        [list xmcs_load $p 6 1 2 {VDDA o3 VDDA} {ibias@g ibias@g}]] $tracks3]
    set outlineG [comparator_row [expr {$x0 + 5200}] $y3 400 [list \
        [list xcstore2b $cap 4.45 4.45 1 {g2b@d s1b@d} {}] \
        [list xcstore1b $cap 4.45 4.45 1 {g2a@d s1a@d} {}]] $tracks3]
    set top3 [expr {max([lindex $ringD 3], [lindex $outlineG 3])}]

    # CONTROL, OUTPUT AND ARM LOGIC
    set tracks4 {o3@g -150 x1@g -250 x2@g -350 hold@g -450 armed@g -550 hold_az@g -650 az -750
        sleep_held -850 azs_n@g -950 sleep_n@g -1050
        VDDA 200 VSSA 300 x1 400 x2 500 crossed 600 hold 700 armed 800 azs_n 900 hold_az 1000
        sleep_n 1100 onor 1200 hp 1300 hq 1400 cnor 1500 ibias 1600 g3 1700 o3 1800}
    set y4 [comparator_above $top3 $tracks4]
    set ringN [comparator_group p VSSA [expr {$x0 + 300}] $y4 100 [list \
        [list xmc7 $n 0.42 0.15 1 {sleep_n VSSA} {sleep_held}] \
        [list xmc5 $n 0.42 0.15 1 {hold_az VSSA} {azs_n@g}] \
        [list xmc2 $n 0.42 0.15 1 {VSSA azs_n} {sleep_held}] \
        [list xmc1 $n 0.42 0.15 1 {azs_n VSSA} {az}] \
        [list xmh6 $n 0.42 0.15 1 {VSSA armed} {hold@g}] \
        [list xmh5 $n 0.42 0.15 1 {armed VSSA} {hold_az@g}] \
        [list xmh2 $n 0.42 0.15 1 {VSSA hold} {armed@g}] \
        [list xmh1 $n 0.42 0.15 1 {hold VSSA} {x2@g}] \
        [list xmo2 $n 0.65 0.15 1 {VSSA crossed} {hold@g}] \
        [list xmo1 $n 0.65 0.15 1 {crossed VSSA} {x2@g}] \
        [list xmib1 $n 0.42 0.15 1 {x2 VSSA} {x1@g}] \
        [list xmia1 $n 0.42 0.5 1 {x1 VSSA} {o3@g}]] $tracks4]
    set ringP [comparator_group n VDDA [expr {[lindex $ringN 2] + 570}] $y4 100 [list \
        [list xmia2 $p 0.65 0.25 1 {x1 VDDA} {o3@g}] \
        [list xmib2 $p 1 0.3 1 {x2 VDDA} {x1@g}] \
        [list xmaz3p $p 0.42 0.3 1 {g3 o3} {azs_n@g}] \
        [list xmo3 $p 2 0.15 1 {onor VDDA} {x2@g}] \
        [list xmo4 $p 3 0.3 1 {crossed onor} {hold@g}] \
        [list xmh3 $p 0.84 0.3 1 {hp VDDA} {x2@g}] \
        [list xmh4 $p 0.84 0.3 1 {hold hp} {armed@g}] \
        [list xmh7 $p 0.84 0.3 1 {hq VDDA} {hold_az@g}] \
        [list xmh8 $p 0.84 0.3 1 {armed hq} {hold@g}] \
        [list xmc3 $p 0.84 0.3 1 {cnor VDDA} {az}] \
        [list xmc4 $p 0.84 0.3 1 {azs_n cnor} {sleep_held}] \
        [list xmc6 $p 0.65 0.3 1 {hold_az VDDA} {azs_n@g}] \
        [list xmc8 $p 0.65 0.3 1 {sleep_n VDDA} {sleep_held}] \
        [list xmbias_off $p 1 0.3 1 {ibias VDDA} {sleep_n@g}]] $tracks4]
    set top4 [lindex $ringP 3]

    # RAILS
    set x1 $x0
    set x2 [expr {max([lindex $ringE 2], [lindex $outlineF 2], [lindex $outlineG 2], [lindex $ringP 2]) + 300}]
    set y5 [expr {$top4 + 500}]
    paint_box metal1 $x1 $y0 $x2 [expr {$y0 + 120}]
    paint_box metal1 $x1 [expr {$y5 - 120}] $x2 $y5
    set vssa [expr {$y0 + 60}]
    set vdda [expr {$y5 - 60}]
    set port [expr {$y5 - 60}]

    # LANES
    # Switching nets climb on the left over the switches and the bias mirror, the storage nets
    # between the second stage and the capacitors.
    set lanes [list \
        ramp1 250 [list [expr {$y2 - 150}] [expr {$y2 + 1250}]] \
        ramp2 450 [list [expr {$y2 - 250}] [expr {$y2 + 1150}]] \
        x1 500 [list [expr {$y4 - 250}] [expr {$y4 + 400}]] \
        x2 700 [list [expr {$y4 - 350}] [expr {$y4 + 500}]] \
        hold 900 [list [expr {$y4 - 450}] [expr {$y4 + 700}]] \
        armed 1100 [list [expr {$y4 - 550}] [expr {$y4 + 800}]] \
        hold_az 1300 [list [expr {$y4 - 650}] [expr {$y4 + 1000}]] \
        azs_n 1500 [list [expr {$y4 - 950}] [expr {$y4 + 900}]] \
        tail1 1050 [list [expr {$y2 + 500}] [expr {$y3 + 500}]] \
        az 1750 [list [expr {$y1 - 350}] [expr {$y4 - 750}] $port] \
        sleep_held 1950 [list [expr {$y1 - 250}] [expr {$y4 - 850}] $port] \
        sleep_n 2150 [list [expr {$y4 - 1050}] [expr {$y4 + 1100}]] \
        ibias 2450 [list [expr {$y3 - 150}] [expr {$y3 + 900}] [expr {$y4 + 1600}] $port] \
        tail2 2650 [list [expr {$y2 + 800}] [expr {$y3 + 700}]] \
        crossed 2650 [list [expr {$y4 + 600}] $port] \
        d2a 2900 [list [expr {$y1 + 900}] [expr {$y2 + 1550}]] \
        g3 3100 [list [expr {$y1 - 450}] [expr {$y1 + 500}] [expr {$y2 - 850}] [expr {$y4 + 1700}]] \
        o3 3300 [list [expr {$y1 + 400}] [expr {$y3 + 1100}] [expr {$y4 - 150}] [expr {$y4 + 1800}]] \
        VDDA 3560 [list [expr {$y3 + 300}] [expr {$y4 + 200}] $vdda] \
        VSSA 3760 [list $vssa [expr {$y1 + 300}] [expr {$y2 + 200}] [expr {$y2 - 350}] [expr {$y4 + 300}]] \
        out2 4000 [list [expr {$y1 + 800}] [expr {$y2 + 1650}]] \
        s1b 4200 [list [expr {$y2 + 700}] [expr {$y2 - 750}] [expr {$y3 - 550}]] \
        s1a 4400 [list [expr {$y2 + 300}] [expr {$y2 - 650}] [expr {$y3 - 750}]] \
        g2a 4600 [list [expr {$y1 + 600}] [expr {$y2 - 450}] [expr {$y2 + 1350}] [expr {$y3 - 650}]] \
        g2b 4800 [list [expr {$y1 + 700}] [expr {$y2 - 550}] [expr {$y2 + 1450}] [expr {$y3 - 450}]] \
        out2 8000 [list [expr {$y1 + 800}] [expr {$y2 - 950}]]]
    foreach {net x ys} $lanes {
        comparator_lane $net [expr {$x0 + $x}] $ys
    }
    set mirror_x [expr {$x0 + 300 + 266}]
    comparator_lane d2a $mirror_x [list [expr {$y1 - 150}] [expr {$y1 + 900}]]
    foreach y [list $vssa $vdda] { via1 [expr {$x0 + ($y == $vssa ? 3760 : 3560)}] $y }

    # PORTS
    # The inputs run on their tracks to the left edge; the top ports leave their lanes on metal2.
    comparator_mark ramp1 $x1 [expr {$y2 - 150}]
    comparator_mark ramp2 $x1 [expr {$y2 - 250}]
    comparator_draw_tracks
    set ports [dict create ramp1 [list [list $x1 [expr {$y2 - 150}] metal2]] ramp2 [list [list $x1 [expr {$y2 - 250}] metal2]]]
    foreach {net x} {az 1750 sleep_held 1950 ibias 2450 crossed 2650} {
        set x [expr {$x0 + $x}]
        paint_box metal2 [expr {$x - 50}] [expr {$port - 50}] [expr {$x + 50}] $y5
        dict set ports $net [list [list $x $y5 metal2]]
    }
    set middle [expr {($x1 + $x2) / 2}]
    dict set ports VDDA [list [list $middle $vdda metal1]]
    dict set ports VSSA [list [list $middle $vssa metal1]]
    return [dict create bbox [list $x1 $y0 $x2 $y5] {*}$ports]
}
