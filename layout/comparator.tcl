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
# Devices are the kit's generated cells without guard rings, one ring for each row. Diffusion
# strips and gate contacts reach their net's metal2 track on metal1, and nets that leave a row
# climb on metal3 lanes. Coordinates are Magic's internal units of 5 nm.
# A row places its devices left to right from (x, y) with gap between bounding boxes, bottoms
# aligned. Each device is {name model w l nf strip_nets pad_nets ?mirrored?}; tracks maps a net to its
# track's height above y, under the net's name or name@key where one net takes two tracks in
# a row. A strip whose track lies within its own height takes a via in place.
# A flipped row has its gate contacts on top. Returns the row's outline.
set comparator_at [dict create]
proc comparator_row {x y gap devices tracks {flip 0}} {
    global comparator_at
    set left $x
    set top $y
    foreach device $devices {
        lassign $device name model w l nf strip_nets pad_nets mirrored
        set kind [comparator_kind $model $w $l $nf]
        lassign [dict get $kind size] width height
        box $x $y $x $y
        getcell [dict get $kind cell]
        identify comparator.$name
        if {$flip} { upsidedown }
        if {$mirrored ne ""} { sideways }
        dict set comparator_at $name [list $x $y $width $height]
        if {[string match *cap_mim* $model]} {
            foreach plate [dict get $kind plates] token $strip_nets {
                lassign $plate px py
                if {$mirrored ne ""} { set px [expr {$width - $px}] }
                comparator_plate [lindex [split $token @] 0] [expr {$x + $px}] [expr {$y + $py}] [expr {$y + [dict get $tracks $token]}]
            }
        } else {
            set strips [dict get $kind strips]
            if {[llength $strips] != [llength $strip_nets]} { error "comparator: $name has [llength $strips] strips" }
            foreach strip $strips token $strip_nets {
                lassign $strip sx sy1 sy2
                if {$flip} { lassign [list [expr {$height - $sy2}] [expr {$height - $sy1}]] sy1 sy2 }
                comparator_stub [lindex [split $token @] 0] [expr {$x + $sx}] [expr {$y + $sy1}] [expr {$y + $sy2}] [expr {$y + [dict get $tracks $token]}]
            }
            set pads [dict get $kind pads]
            if {[llength $pads] != [llength $pad_nets]} { error "comparator: $name has [llength $pads] gate contacts" }
            foreach pad $pads token $pad_nets {
                lassign $pad px py
                if {$flip} { set py [expr {$height - $py}] }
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
# A floor puts the ring's lower edge there, for a row whose gates reach down past it.
proc comparator_group {type net x y gap devices tracks {flip 0} {floor ""}} {
    lassign [comparator_row $x $y $gap $devices $tracks $flip] x1 y1 x2 y2
    set bottom [expr {$floor eq "" ? $y1 - 100 : $floor + 34}]
    set ring [comparator_ring $type [expr {$x1 - 100}] $bottom [expr {$x2 + 100}] [expr {$y2 + 100}]]
    set tie [expr {$y + [dict get $tracks $net]}]
    via1 [expr {[lindex $ring 0] + 17}] $tie
    comparator_mark $net [expr {[lindex $ring 0] + 17}] $tie
    return $ring
}

# The height at which a row must start for its ring to clear floor by 400
proc comparator_above {floor tracks} {
    return [expr {$floor + 400 + 34 + 100 + 50 - [::tcl::mathfunc::min 0 {*}[dict values $tracks]]}]
}

# A metal3 lane joining tracks of one net at the heights ys. At a rail it drops to metal1
# through its own vias, and no track is drawn there.
set comparator_rails {}
proc comparator_lane {net x ys} {
    global comparator_rails
    set ys [lsort -integer $ys]
    paint_box metal3 [expr {$x - 30}] [expr {[lindex $ys 0] - 40}] [expr {$x + 30}] [expr {[lindex $ys end] + 40}]
    foreach y $ys {
        comparator_via2 $x $y
        if {$y in $comparator_rails} {
            via1 $x $y
        } else {
            comparator_mark $net $x $y
        }
    }
}

# A resistor as count bars in series from one net to another, which starts at the top of the
# first bar when top is set. Inner nodes are named after the resistor and take the tracks
# name_k@t above the bars or name_k@b below them.
proc comparator_chain {name l from to count {top 0}} {
    set nodes [list $from]
    for {set k 1} {$k < $count} {incr k} { lappend nodes ${name}_$k@[expr {($k + $top) % 2 ? "t" : "b"}] }
    lappend nodes $to
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        set ends [expr {($k + $top) % 2 ? [list $b $a] : [list $a $b]}]
        lappend devices [list $name.$k sky130_fd_pr__res_high_po 0.35 $l 1 $ends {}]
    }
    return $devices
}

# Tracks for the inner nodes of a chain
proc comparator_chain_tracks {tracks name count above below {top 0}} {
    for {set k 1} {$k < $count} {incr k} {
        set up [expr {($k + $top) % 2}]
        dict set tracks ${name}_$k@[expr {$up ? "t" : "b"}] [expr {$up ? $above : $below}]
    }
    return $tracks
}

# The x of a placed device's centre, or of a point offset from its left edge
proc comparator_center {name {offset ""}} {
    global comparator_at
    lassign [dict get $comparator_at $name] x y width height
    if {$offset eq ""} { return [expr {$x + $width / 2}] }
    return [expr {$x + $offset}]
}

# BLOCK
# Bottom band: load and gain resistors, then the second stage mirror with the switches and the
# third stage NMOS. Middle band: input pair, storage capacitors in two rows, second stage pair
# with its cascodes, the third stage PMOS and capacitor. Top band: bias mirror and the logic.
proc draw_comparator {x0 y0} {
    global comparator_tracks comparator_rails
    set comparator_tracks [dict create]
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set cap sky130_fd_pr__cap_mim_m3_1

    # RESISTORS
    # The loads end on top at the left, next to the lanes of s1a and s1b. The gain resistor's ends
    # rise to the second stage tracks.
    set yb [expr {$y0 + 1154}]
    set yA [expr {$yb + 618}]
    set tracksR [list VSSA 200 s1a 1970 s1b 2070 d2a [expr {$yA + 200 - $yb}] out2 [expr {$yA + 400 - $yb}]]
    set tracksR [comparator_chain_tracks $tracksR xrload1 5 1670 100]
    set tracksR [comparator_chain_tracks $tracksR xrload2 5 1670 100 1]
    set tracksR [comparator_chain_tracks $tracksR xrgain 20 2130 100]
    set ringR [comparator_group p VSSA [expr {$x0 + 300}] $yb 96 [list \
        {*}[comparator_chain xrload1 5.2 VSSA s1a 5] {*}[comparator_chain xrload2 5.2 s1b VSSA 5 1] \
        {*}[comparator_chain xrgain 7.5 d2a out2 20]] $tracksR]

    # SECOND STAGE MIRROR AND SWITCHES, THIRD STAGE NMOS
    # Aligned with the top of the resistors, under the second stage PMOS.
    set xAB [expr {$x0 + 5950}]
    set tracksA {d2a@g -150 g3@g -250 o3@g -350 sleep_held -550 az -650
        d2a 200 VSSA 300 out2 400 g2a 500 g2b 600 g3 700 o3 900 x1 1000}
    set ringA [comparator_group p VSSA $xAB $yA 100 [list \
        [list xmsleep1 $n 0.42 0.15 1 {d2a g2a} {sleep_held}] \
        [list xmaz1 $n 0.5 0.15 1 {g2a d2a} {az}] \
        [list xmmir $n 8 0.5 4 {VSSA d2a VSSA out2 VSSA} {d2a@g d2a@g d2a@g d2a@g}] \
        [list xmaz2 $n 0.5 0.15 1 {out2 g2b} {az}] \
        [list xmsleep2 $n 0.42 0.15 1 {g2b out2} {sleep_held}] \
        [list xmout2_off $n 0.42 0.15 1 {out2 VSSA} {sleep_held}] \
        [list xmia1 $n 0.42 0.5 1 {x1 VSSA} {o3@g}] \
        [list xmo3_off $n 0.42 0.15 1 {VSSA o3} {sleep_held}] \
        [list xmsleep3 $n 0.42 0.15 1 {o3 g3} {sleep_held}] \
        [list xmaz3 $n 0.42 0.15 1 {g3 o3} {az}] \
        [list xmcs $n 2 0.5 1 {o3 VSSA} {g3@g}]] $tracksA]
    set topb [expr {max([lindex $ringR 3], [lindex $ringA 3])}]

    # INPUT PAIR
    # The pair's gate contacts alternate bottom and top, so each input takes one track below and
    # one above, nearest below for ramp1 and nearest above for ramp2: both routes have the same
    # stub and lane lengths. The lanes of both inputs and both outputs are left of the pair, so
    # every input track crosses the same ones, and 2 um apart.
    set tracksC {ramp1@b -150 ramp2@b -250 s1a 300 tail1 500 s1b 700 ramp2@t 1150 ramp1@t 1250}
    set ym [comparator_above $topb {x -650}]
    set ringC [comparator_group n tail1 [expr {$x0 + 1300}] $ym 100 \
        [list [list xmin $p 4 0.15 4 {s1a tail1 s1b tail1 s1a} {ramp1@b ramp2@t ramp2@b ramp1@t}]] $tracksC]

    # STORAGE CAPACITORS
    # Plate tracks keep 1.34 um from the plates of other nets.
    set xK [expr {[lindex $ringC 2] + 400}]
    set tracksK1 {g2a -300 s1a@k -400 g2b -500 s1b@k -600}
    set outlineK1 [comparator_row $xK $ym 400 [list \
        [list xcstore1a $cap 4.45 4.45 1 {g2a s1a@k} {}] \
        [list xcstore2a $cap 4.45 4.45 1 {g2b s1b@k} {}]] $tracksK1]
    set tracksK2 {g2b@k -300 s1b@k2 -400 g2a@k -500 s1a@k2 -600}
    set yK2 [expr {$ym + 970 + 1000}]
    set outlineK2 [comparator_row $xK $yK2 400 [list \
        [list xcstore2b $cap 4.45 4.45 1 {g2b@k s1b@k2} {}] \
        [list xcstore1b $cap 4.45 4.45 1 {g2a@k s1a@k2} {}]] $tracksK2]

    # SECOND STAGE PAIR AND CASCODES
    set tracksB {VSSA@g -150 g2a -300 g2b -500 c2a 200 d2a 300 tail2 400 c2b 600 out2 700
        g2a@t 1100 g2b@t 1200}
    set ringB [comparator_group n tail2 $xAB $ym 100 [list \
        [list xmcas1 $p 4 0.5 4 {c2a d2a c2a d2a c2a} {VSSA@g VSSA@g VSSA@g VSSA@g}] \
        [list xmin34 $p 4 0.15 4 {c2a tail2 c2b tail2 c2a} {g2a g2b@t g2b g2a@t}] \
        [list xmcas2 $p 4 0.5 4 {c2b out2 c2b out2 c2b} {VSSA@g VSSA@g VSSA@g VSSA@g}]] $tracksB]

    # THIRD STAGE
    # The PMOS sit right of the second stage, over their NMOS, and the capacitor above them,
    # mirrored so that its bottom plate is over the cascode. g3 and o3 climb far apart: their
    # coupling is multiplied by the gain of the stage.
    set xP [expr {[lindex $ringB 2] + 534}]
    set tracksP {ibias@g -150 azs_n@g -250 o3@g -350 x1 200 o3 300 VDDA 500 g3 700}
    set ringP3 [comparator_group n VDDA $xP $ym 200 [list \
        [list xmaz3p $p 0.42 0.3 1 {g3 o3} {azs_n@g}] \
        [list xmcs_load $p 6 1 2 {VDDA o3 VDDA} {ibias@g ibias@g}] \
        [list xmia2 $p 0.65 0.25 1 {VDDA x1} {o3@g}]] $tracksP]
    set xQ [expr {[comparator_center xmcas2] - 52}]
    set yQ [expr {$ym + 2000}]
    set tracksQ {g3@c -300 out2@c -400}
    set outlineQ [comparator_row $xQ $yQ 400 [list [list xcc3 $cap 4 4 1 {g3@c out2@c} {} mirrored]] $tracksQ]
    set topm [expr {max([lindex $ringC 3], [lindex $outlineK2 3], [lindex $ringB 3], [lindex $ringP3 3], [lindex $outlineQ 3])}]

    # BIAS MIRROR
    # Drains from the left: tail1 tail2 ibias tail2 tail1
    set tracksD {ibias@g -150 VDDA 300 tail1 500 ibias 700 tail2 900}
    set yt [comparator_above $topm $tracksD]
    set ringD [comparator_group n VDDA [expr {$x0 + 300}] $yt 100 [list \
        [list xmtail $p 10 1 10 {VDDA tail1 VDDA tail2 VDDA ibias VDDA tail2 VDDA tail1 VDDA} [lrepeat 10 ibias@g]]] $tracksD]

    # LOGIC
    # One row, NMOS then PMOS mirrored about their boundary, so the output gates meet there. Gates
    # are on shared tracks below and drains on shared tracks above.
    set tracksN {sleep_held -150 az -250 azs_n@g -350 hold_az@g -450 hold@g -550 armed@g -650 x2@g -750
        x1 -850 sleep_n@g -950 VSSA 300 VDDA 400 cnor 500 hq 500 hp 500 onor 500
        sleep_n 600 hold_az 700 azs_n 800 armed 900 hold 1000 crossed 1100 x2 1200 ibias 1300}
    set yN [comparator_above $topm $tracksN]
    set ringN [comparator_group p VSSA [expr {[lindex $ringD 2] + 534}] $yN 60 [list \
        [list xmc7 $n 0.42 0.15 1 {sleep_n VSSA} {sleep_held}] \
        [list xmc5 $n 0.42 0.15 1 {VSSA hold_az} {azs_n@g}] \
        [list xmc2 $n 0.42 0.15 1 {VSSA azs_n} {sleep_held}] \
        [list xmc1 $n 0.42 0.15 1 {azs_n VSSA} {az}] \
        [list xmh6 $n 0.42 0.15 1 {VSSA armed} {hold@g}] \
        [list xmh5 $n 0.42 0.15 1 {armed VSSA} {hold_az@g}] \
        [list xmh2 $n 0.42 0.15 1 {VSSA hold} {armed@g}] \
        [list xmh1 $n 0.42 0.15 1 {hold VSSA} {x2@g}] \
        [list xmo2 $n 0.65 0.15 1 {VSSA crossed} {hold@g}] \
        [list xmo1 $n 0.65 0.15 1 {crossed VSSA} {x2@g}] \
        [list xmib1 $n 0.42 0.15 1 {x2 VSSA} {x1}]] $tracksN]
    set ringL [comparator_group n VDDA [expr {[lindex $ringN 2] + 570}] $yN 0 [list \
        [list xmib2 $p 1 0.3 1 {x2 VDDA} {x1}] \
        [list xmo4 $p 3 0.3 1 {crossed onor} {hold@g}] \
        [list xmo3 $p 2 0.15 1 {onor VDDA} {x2@g}] \
        [list xmh4 $p 0.84 0.3 1 {hold hp} {armed@g}] \
        [list xmh3 $p 0.84 0.3 1 {hp VDDA} {x2@g}] \
        [list xmh8 $p 0.84 0.3 1 {armed hq} {hold@g}] \
        [list xmh7 $p 0.84 0.3 1 {hq VDDA} {hold_az@g}] \
        [list xmc4 $p 0.84 0.3 1 {azs_n cnor} {sleep_held}] \
        [list xmc3 $p 0.84 0.3 1 {cnor VDDA} {az}] \
        [list xmc6 $p 0.65 0.3 1 {VDDA hold_az} {azs_n@g}] \
        [list xmc8 $p 0.65 0.3 1 {VDDA sleep_n} {sleep_held}] \
        [list xmbias_off $p 1 0.3 1 {VDDA ibias} {sleep_n@g}]] $tracksN]

    # RAILS
    set x1 $x0
    set right [expr {max([lindex $ringA 2], [lindex $ringP3 2], [lindex $ringL 2]) + 1000}]
    set x2 [expr {$right + 200}]
    set y5 [expr {max([lindex $ringD 3], [lindex $ringN 3], [lindex $ringL 3]) + 500}]
    paint_box metal1 $x1 $y0 $x2 [expr {$y0 + 120}]
    paint_box metal1 $x1 [expr {$y5 - 120}] $x2 $y5
    set vssa [expr {$y0 + 60}]
    set vdda [expr {$y5 - 60}]
    set port [expr {$y5 - 300}]
    set comparator_rails [list $vssa $vdda]

    # LANES
    # Switching nets from the logic reach the switches by the right edge.
    set lanes [list \
        ramp1 [expr {$x0 + 150}] [list [expr {$ym - 150}] [expr {$ym + 1250}]] \
        ramp2 [expr {$x0 + 350}] [list [expr {$ym - 250}] [expr {$ym + 1150}]] \
        s1a [expr {$x0 + 750}] [list [expr {$yb + 1970}] [expr {$ym + 300}] [expr {$ym - 400}] [expr {$yK2 - 600}]] \
        s1b [expr {$x0 + 950}] [list [expr {$yb + 2070}] [expr {$ym + 700}] [expr {$ym - 600}] [expr {$yK2 - 400}]] \
        tail1 [expr {[lindex $ringC 2] + 100}] [list [expr {$ym + 500}] [expr {$yt + 500}]] \
        VSSA [expr {$x0 + 1400}] [list $vssa [expr {$yb + 200}]] \
        tail2 [expr {$xAB - 350}] [list [expr {$ym + 400}] [expr {$yt + 900}]] \
        g2a [expr {$xAB + 100}] [list [expr {$yA + 500}] [expr {$ym - 300}] [expr {$ym + 1100}] [expr {$yK2 - 500}]] \
        g2b [expr {$xAB + 300}] [list [expr {$yA + 600}] [expr {$ym - 500}] [expr {$ym + 1200}] [expr {$yK2 - 300}]] \
        VSSA [expr {$xAB + 500}] [list $vssa [expr {$yA + 300}] [expr {$ym - 150}]] \
        d2a [comparator_center xmmir 266] [list [expr {$yA - 150}] [expr {$yA + 200}] [expr {$ym + 300}]] \
        out2 [comparator_center xmcas2] [list [expr {$yA + 400}] [expr {$ym + 700}] [expr {$yQ - 400}]] \
        g3 [comparator_center xmcs_load -100] [list [expr {$yA - 250}] [expr {$yA + 700}] [expr {$ym + 700}] [expr {$yQ - 300}]] \
        o3 [expr {$xP - 300}] [list [expr {$yA - 350}] [expr {$yA + 900}] [expr {$ym - 350}] [expr {$ym + 300}]] \
        azs_n [expr {$right - 800}] [list [expr {$ym - 250}] [expr {$yN + 500}] [expr {$yN + 1600}]] \
        ibias [comparator_center xmtail 1226] [list [expr {$yt - 150}] [expr {$yt + 700}] [expr {$yN + 1300}] $port] \
        ibias [comparator_center xmcs_load 250] [list [expr {$ym - 150}] [expr {$yN + 1300}]] \
        VDDA [expr {$x0 + 2400}] [list [expr {$yt + 300}] $vdda] \
        VDDA [comparator_center xmcs_load 500] [list [expr {$ym + 500}] [expr {$yN + 400}] $vdda] \
        azs_n [expr {$right - 800}] [list [expr {$ym - 250}] [expr {$yN - 350}]] \
        x1 [expr {$right - 600}] [list [expr {$yA + 1000}] [expr {$ym + 200}] [expr {$yN - 850}]] \
        az [expr {$right - 400}] [list [expr {$yA - 650}] [expr {$yN - 250}] $port] \
        sleep_held [expr {$right - 200}] [list [expr {$yA - 550}] [expr {$yN - 150}] $port] \
        VSSA $right [list [expr {$yA + 300}] [expr {$yN + 300}]] \
        sleep_n [comparator_center xmc7] [list [expr {$yN - 950}] [expr {$yN + 600}]] \
        hold_az [comparator_center xmc5] [list [expr {$yN - 450}] [expr {$yN + 700}]] \
        azs_n [comparator_center xmc1] [list [expr {$yN - 350}] [expr {$yN + 800}]] \
        armed [comparator_center xmh5] [list [expr {$yN - 650}] [expr {$yN + 900}]] \
        hold [comparator_center xmh1] [list [expr {$yN - 550}] [expr {$yN + 1000}]] \
        crossed [comparator_center xmo1] [list [expr {$yN + 1100}] $port] \
        x2 [comparator_center xmib1] [list [expr {$yN - 750}] [expr {$yN + 1200}]]]
    set top_ports [dict create]
    foreach {net x ys} $lanes {
        comparator_lane $net $x $ys
        if {$port in $ys} { dict set top_ports $net $x }
    }

    # s1b's track spans the pair as s1a's does, so both cross every gate.
    comparator_mark s1b [comparator_center xmin 449] [expr {$ym + 700}]

    # PORTS
    # The inputs run on their tracks to the left edge, the top ports leave their lanes on metal2.
    comparator_mark ramp1 [expr {$x1 + 32}] [expr {$ym - 150}]
    comparator_mark ramp2 [expr {$x1 + 32}] [expr {$ym - 250}]
    comparator_draw_tracks
    set result [dict create bbox [list $x1 $y0 $x2 $y5] \
        ramp1 [list [list $x1 [expr {$ym - 150}] metal2]] ramp2 [list [list $x1 [expr {$ym - 250}] metal2]]]
    foreach net {az sleep_held ibias crossed} {
        set x [dict get $top_ports $net]
        paint_box metal2 [expr {$x - 49}] [expr {$port - 40}] [expr {$x + 49}] $y5
        dict set result $net [list [list $x $y5 metal2]]
    }
    set middle [expr {($x1 + $x2) / 2}]
    dict set result VDDA [list [list $middle $vdda metal1]]
    dict set result VSSA [list [list $middle $vssa metal1]]
    return $result
}
