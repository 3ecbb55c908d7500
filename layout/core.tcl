# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Coordinates are Magic's internal units of 5 nm.

set root [pwd]
set work $root/build/layout
file mkdir $work/cells

# NETLIST
# The core's schematics, flattened. Nets inside a block take the instance path as prefix.
# Words of a line as {positional name=value}, names in lower case.
proc split_words {words} {
    set positional {}
    set named [dict create]
    foreach word $words {
        if {[string first = $word] > 0} {
            lassign [split $word =] k v
            dict set named [string tolower $k] $v
        } else {
            lappend positional $word
        }
    }
    return [list $positional $named]
}

proc read_cells {files} {
    set cells [dict create]
    foreach file $files {
        set handle [open $file]
        set text [read $handle]
        close $handle
        set name ""
        foreach line [split $text \n] {
            regsub {\$.*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            if {$words eq {} || [string index [lindex $words 0] 0] eq "*"} continue
            set key [string tolower [lindex $words 0]]
            if {$key eq ".subckt"} {
                set name [lindex $words 1]
                lassign [split_words [lrange $words 2 end]] ports params
                dict set cells $name [dict create ports $ports params $params body {}]
            } elseif {$key eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                dict with cells $name { lappend body $words }
            }
        }
    }
    return $cells
}

proc value {text params} {
    if {[regexp {^\{(.*)\}$} $text -> expression]} {
        dict for {k v} $params { regsub -all "\\m$k\\M" $expression $v expression }
        return [expr $expression]
    }
    return $text
}

proc flatten {cell path nets params} {
    global cells devices
    set def [dict get $cells $cell]
    set map [dict create]
    foreach port [dict get $def ports] net $nets { dict set map $port $net }
    set params [dict merge [dict get $def params] $params]
    foreach words [dict get $def body] {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} { error "$path$name: only subcircuits and kit devices can be drawn" }
        lassign [split_words [lrange $words 1 end]] args kv
        set model [lindex $args end]
        set conn {}
        foreach net [lrange $args 0 end-1] {
            if {[dict exists $map $net]} { lappend conn [dict get $map $net] } else { lappend conn $path$net }
        }
        if {[dict exists $cells $model]} {
            set sub [dict create]
            dict for {k v} $kv { dict set sub $k [value $v $params] }
            flatten $model $path$name/ $conn $sub
        } else {
            set w [value [dict get $kv w] $params]
            set l [value [dict get $kv l] $params]
            dict set devices $path$name [list $model $w $l $conn]
        }
    }
}

set cells [read_cells [lmap block {sources caparray resetsw comparator core} { string cat $root/spice/$block.spice }]]
set devices [dict create]
flatten core "" [dict get $cells core ports] {}

# The comparator draws its own devices.
foreach name [dict keys $devices] {
    if {[string match Xcomparator/* $name]} { dict unset devices $name }
}
set comparator_file $root/layout/comparator.tcl
set with_comparator [expr {[file exists $comparator_file] && ![info exists ::env(CORE_WITHOUT_COMPARATOR)]}]

# DEVICE CELLS
cd $work/cells
snap internal
load core -force
cellname rename core core

proc rects {file} {
    set handle [open $file]
    set layer ""
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set found fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $found
}

proc inside {rect others} {
    lassign $rect x1 y1 x2 y2
    foreach other $others {
        lassign $other a1 b1 a2 b2
        if {$x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2} { return 1 }
    }
    return 0
}

proc layers {found names} {
    set all {}
    foreach name $names { if {[dict exists $found $name]} { lappend all {*}[dict get $found $name] } }
    return $all
}

proc bounds {list} {
    set x1 [::tcl::mathfunc::min {*}[lmap r $list { lindex $r 0 }]]
    set y1 [::tcl::mathfunc::min {*}[lmap r $list { lindex $r 1 }]]
    set x2 [::tcl::mathfunc::max {*}[lmap r $list { lindex $r 2 }]]
    set y2 [::tcl::mathfunc::max {*}[lmap r $list { lindex $r 3 }]]
    return [list $x1 $y1 $x2 $y2]
}

# Terminals as {role x y layer pad}, in the cell's own coordinates. Drain and source stubs leave
# the end of their stripe away from the gate contact, a ring from its edge on the same side.
proc terminals {kind found} {
    set viali [layers $found viali]
    set result {}
    switch $kind {
        mos {
            set stripes [lsort -integer -index 0 [lmap r $viali { if {[inside $r [layers $found {ndiffc pdiffc}]]} { set r } else continue }]]
            set i 0
            foreach r $stripes {
                lappend result [list [expr {$i % 2 ? "d" : "s"}] [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 3] metal1]
                incr i
            }
            set pads [lmap r $viali { if {[inside $r [layers $found polycont]]} { set r } else continue }]
            lassign [bounds $pads] x1 y1 x2 y2
            if {$y2 - $y1 > 100} { error "gate contacts on both sides of a device" }
            lappend result [list g [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] metal3 [list $x1 $y1 $x2 $y2]]
            set ring [lmap r $viali { if {[inside $r [layers $found {nsubdiffcont psubdiffcont}]] && [lindex $r 0] < 0} { set r } else continue }]
            if {$ring ne {}} {
                lassign [bounds $ring] x1 y1 x2 y2
                lappend result [list b [expr {($x1 + $x2) / 2}] $y2 metal1]
            }
        }
        mim {
            lassign [bounds [layers $found mimcapcontact]] x1 y1 x2 y2
            lappend result [list top [expr {($x1 + $x2) / 2}] $y2 metal4]
            lassign [bounds [layers $found via3]] x1 y1 x2 y2
            lappend result [list bottom [expr {($x1 + $x2) / 2}] $y2 metal4]
        }
    }
    return $result
}

# Fingers of 6 um at most, each a whole number of 10 nm, which the generator keeps.
proc fingers {w} {
    set w [expr {double($w)}]
    set nf [expr {int(ceil($w / 6.0 - 1e-9))}]
    while {abs($w * 100 / $nf - round($w * 100 / $nf)) > 1e-6} { incr nf }
    return $nf
}

# Generated once per kind, placed by copy. Returns {cell terminals outline reference}: the outline
# is the drawn extent and the reference the corner that getcell puts on the box, both in the
# cell's own coordinates.
set kinds [dict create]
proc kind {model w l {guard 1}} {
    global kinds
    set key [list $model $w $l $guard]
    if {[dict exists $kinds $key]} { return [dict get $kinds $key] }
    box 0 0 0 0
    set name T[dict size $kinds]
    switch -glob $model {
        *fet* {
            magic::gencell sky130::$model $name w $w l $l nf 1 guard $guard topc 0 botc 1 viagl 100
            set type mos
        }
        *res_high_po* {
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l viagl 100
            set type res
        }
        *cap_mim* {
            magic::gencell sky130::$model $name w $w l $l
            set type mim
        }
    }
    select cell $name
    set cell [instance list celldef $name]
    delete
    writeall force $cell
    set found [rects $cell.mag]
    set drawn {}
    dict for {layer list} $found {
        if {$layer ni {checkpaint fixed}} { lappend drawn {*}$list }
    }
    set outline [bounds $drawn]
    set reference [expr {[dict exists $found fixed] ? [dict get $found fixed] : $outline}]
    set result [list $cell [terminals $type $found] $outline $reference]
    dict set kinds $key $result
    return $result
}

proc place {cell x y name} {
    box $x $y $x $y
    getcell $cell
    identify $name
}

proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A via from a vertical metal1 to a horizontal metal2, each reaching 0.085 um past the cut along itself.
proc via1 {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# A contact from a ring's local interconnect up to metal1.
proc viali {x y} {
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# Places one device (or one finger of it) with its outline's lower-left corner at (x, y), upside
# down when flip is set. Returns {outline terminals}, terminals as {net x y layer pad} in the core.
set placement_log {}
proc put {model w l guard nets x y flip name} {
    global placement_log
    lassign [kind $model $w $l $guard] cell terms outline reference
    lassign $outline o1 p1 o2 p2
    lassign $reference r1 s1
    set bx [expr {$x - $o1 + $r1}]
    set by [expr {$y - $p1 + $s1}]
    place $cell $bx $by [string map {/ .} $name]
    set ox [expr {$bx - $r1}]
    set oy [expr {$by - $s1}]
    set sum 0
    if {$flip} {
        select cell [string map {/ .} $name]
        lassign [box values] b1 c1 b2 c2
        upsidedown
        set sum [expr {$c1 + $c2}]
    }
    set map [expr {$flip ? -1 : 1}]
    switch -glob $model {
        *fet* { set roles [dict create d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]] }
        *cap* { set roles [dict create top [lindex $nets 0] bottom [lindex $nets 1]] }
    }
    set result {}
    foreach term $terms {
        lassign $term role tx ty layer pad
        set gx [expr {$ox + $tx}]
        set gy [expr {$flip ? $sum - ($oy + $ty) : $oy + $ty}]
        if {$pad ne ""} {
            lassign $pad a1 a2 a3 a4
            set a2 [expr {$flip ? $sum - ($oy + $a4) : $oy + $a2}]
            set a4 [expr {$a2 + [lindex $pad 3] - [lindex $pad 1]}]
            set pad [list [expr {$ox + $a1}] $a2 [expr {$ox + $a3}] $a4]
        }
        lappend result [list [dict get $roles $role] $gx $gy $layer $pad]
    }
    set placed [list [expr {$ox + $o1}] [expr {$flip ? $sum - ($oy + $p2) : $oy + $p1}] [expr {$ox + $o2}] [expr {$flip ? $sum - ($oy + $p1) : $oy + $p2}]]
    lappend placement_log "$name $model $w $l [lmap v $placed { expr {$v / 200.0} }]"
    return [list $placed $result]
}

# ROWS AND CHANNELS
# A row is placed left to right with the edge that faces its channel on one line. In a flipped
# row the gate contacts face up and the stripes down. A channel is a typed list of metal2 tracks,
# lowest first, 0.5 um apart; every terminal rises or falls straight to its net's track.
set gap 200
set margin 120
set track_pitch 100
set channels {}

proc pieces {names} {
    global devices
    set list {}
    foreach name $names {
        if {[string match DUMMY* $name]} {
            lappend list [list sky130_fd_pr__pfet_01v8 6 3 {VDDA VDDA VDDA VDDA} $name]
            continue
        }
        lassign [dict get $devices $name] model w l nets
        set count [expr {[string match *fet* $model] && $w > 6 ? [fingers $w] : 1}]
        for {set k 0} {$k < $count} {incr k} {
            lappend list [list $model [expr {$count > 1 ? double($w) / $count : $w}] $l $nets [expr {$count > 1 ? "$name/$k" : $name}]]
        }
    }
    return $list
}

proc row_height {names guard} {
    set height 0
    foreach piece [pieces $names] {
        lassign [kind {*}[lrange $piece 0 2] $guard] cell terms outline
        set height [expr {max($height, [lindex $outline 3] - [lindex $outline 1])}]
    }
    return $height
}

# edge is the top of an upright row or the bottom of a flipped one. Returns {x2 terminals}.
proc row {names x edge flip guard {body ""}} {
    global gap
    set terms {}
    foreach piece [pieces $names] {
        lassign $piece model w l nets name
        if {$body ne "" && [lindex $nets 3] ne $body} { error "$name: body [lindex $nets 3] in a ring on $body" }
        lassign [kind $model $w $l $guard] cell cell_terms outline
        lassign $outline o1 p1 o2 p2
        set y [expr {$flip ? $edge : $edge - ($p2 - $p1)}]
        lassign [put $model $w $l $guard $nets $x $y $flip $name] placed found
        lappend terms {*}$found
        set x [expr {[lindex $placed 2] + $gap}]
    }
    return [list [expr {$x - $gap}] $terms]
}

# Track heights of a channel whose lowest track is at y.
proc tracks {nets y} {
    global track_pitch
    set result [dict create]
    set i 0
    foreach net $nets {
        if {$net ne ""} { dict set result $net [expr {$y + $i * $track_pitch}] }
        incr i
    }
    return $result
}

# Stubs from terminals to the tracks of the channels given; stripes and rings only in their own
# direction (up for an upright row).
proc stubs {terms up_tracks down_tracks up} {
    global channels
    set used [list [dict create] [dict create]]
    foreach term $terms {
        lassign $term net x y layer pad
        set dir ""
        if {$layer eq "metal1"} {
            set dir [expr {$up ? "up" : "down"}]
        } else {
            foreach candidate [expr {$up ? "down up" : "up down"}] {
                set list [expr {$candidate eq "up" ? $up_tracks : $down_tracks}]
                if {[dict exists $list $net]} { set dir $candidate; break }
            }
            if {$dir eq ""} { set dir up }
        }
        set list [expr {$dir eq "up" ? $up_tracks : $down_tracks}]
        if {![dict exists $list $net]} { error "no track for $net ($dir) at [expr {$x / 200.0}] [expr {$y / 200.0}]" }
        set ty [dict get $list $net]
        set lo [expr {min($y, $ty)}]
        set hi [expr {max($y, $ty)}]
        if {$layer eq "metal1"} {
            paint_box metal1 [expr {$x - 23}] [expr {$lo - ($dir eq "up" ? 10 : 26)}] [expr {$x + 23}] [expr {$hi + ($dir eq "up" ? 26 : 10)}]
            via1 $x $ty
        } else {
            lassign $pad x1 y1 x2 y2
            paint_box metal1 [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]
            paint_box metal1 [expr {$x - 35}] [expr {$y - 26}] [expr {$x + 35}] [expr {$y + 26}]
            paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
            paint_box via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
            paint_box metal3 [expr {$x - 30}] [expr {$lo - 40}] [expr {$x + 30}] [expr {$hi + 40}]
            paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
        }
        set k [expr {$dir eq "up" ? 0 : 1}]
        set side [lindex $used $k]
        dict lappend side $net $x
        lset used $k $side
    }
    foreach list [list $up_tracks $down_tracks] side $used {
        if {[dict size $list]} { lappend channels [list $list $side] }
    }
}

# Rings on the contact centre lines of a box: p taps, or an n-well with its n taps.
proc ring {type x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    if {$type eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
}

# A tie from a ring's edge at (x, y), returned as a terminal of the ring's net.
proc tie {x y net} {
    viali $x $y
    return [list $net $x $y metal1 ""]
}

# LOGIC GROUP
# NMOS in one p-tap ring and PMOS in one n-well beside it, tops on one line under the group's
# channel; every device takes its body from its ring. Returns the group's outline.
proc group {x0 y0 nmos pmos nets} {
    global margin track_pitch
    set height [expr {max([row_height $nmos 0], [row_height $pmos 0])}]
    set top [expr {$y0 + $margin + $height}]
    set ring_top [expr {$top + $margin}]
    lassign [row $nmos [expr {$x0 + 200}] $top 0 0 VSSA] n_right n_terms
    set n_ring [expr {$n_right + $margin}]
    set p_left [expr {$n_ring + 400}]
    lassign [row $pmos [expr {$p_left + 200}] $top 0 0 VDDA] p_right p_terms
    set right [expr {$p_right + $margin}]
    ring p $x0 $y0 $n_ring $ring_top
    ring n $p_left $y0 $right $ring_top
    set list [tracks $nets [expr {$ring_top + 200}]]
    lappend n_terms [tie [expr {$x0 + 60}] $ring_top VSSA] [tie [expr {$p_left + 60}] $ring_top VDDA]
    stubs [concat $n_terms $p_terms] $list {} 1
    return [list $x0 $y0 $right [expr {$ring_top + 200 + [llength $nets] * $track_pitch}]]
}

# Track lines, each over its terminals and the spines that reach it. A spine may name the one
# track height it reaches.
proc lines {spines} {
    global channels
    foreach channel $channels {
        lassign $channel list side
        dict for {net y} $list {
            set xs [expr {[dict exists $side $net] ? [dict get $side $net] : {}}]
            foreach spine $spines {
                lassign $spine name x only
                if {$name eq $net && ($only eq "" || $only == $y)} { lappend xs $x }
            }
            if {[llength $xs] == 0} continue
            paint_box metal2 [expr {[::tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 20}] [expr {[::tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 20}]
        }
    }
}

# A metal4 spine at x joining the net's tracks in every channel that holds it, from y1 to y2 at least.
proc spine {net x {y1 ""} {y2 ""}} {
    global channels
    set ys {}
    foreach channel $channels {
        lassign $channel list side
        if {[dict exists $list $net]} {
            set y [dict get $list $net]
            if {$y in $ys} continue
            lappend ys $y
            via2 $x $y
            via3 $x $y
        }
    }
    # pads of one spine closer than a pitch are joined, to leave no notch between them
    set sorted [lsort -integer $ys]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 200} {
            paint_box metal2 [expr {$x - 50}] $a [expr {$x + 50}] $b
            paint_box metal3 [expr {$x - 50}] $a [expr {$x + 50}] $b
        }
    }
    if {$y1 ne ""} { lappend ys $y1 }
    if {$y2 ne ""} { lappend ys $y2 }
    paint_box metal4 [expr {$x - 30}] [expr {[::tcl::mathfunc::min {*}$ys] - 50}] [expr {$x + 30}] [expr {[::tcl::mathfunc::max {*}$ys] + 50}]
    return [list $net $x]
}

# CAPACITOR ARRAY
# 5 x 5 MIM units over one metal3 plane at VSSA. C1 is the centre unit and C2 the eight around it,
# the outer ring is dummies with both plates on VSSA. Each active unit is one cell: its MIM, its
# reset switch in the strip below it, and the drain stack that rises through a hole in the plane
# to the top plate. Under the plane ramp2 runs on metal2 and ramp_reset on local interconnect.
set pitch_x 2304
set pitch_y 2400
set strip 588
set ballast_bottom 450
set ballast_top 450

proc unit {ux uy net i j} {
    global devices strip
    set mim [expr {$uy + $strip}]
    lassign [put sky130_fd_pr__cap_mim_m3_1 8.66 8.66 1 [list $net VSSA] $ux $mim 0 C_${i}_$j] placed
    if {$net eq "VSSA"} {
        paint_box metal4 [expr {$ux + 1652}] [expr {$mim + 706}] [expr {$ux + 2052}] [expr {$mim + 1106}]
        return
    }
    set name [expr {$net eq "ramp1" ? "Xresetsw/XM1" : "Xresetsw/XM2_[expr {($i - 1) * 3 + $j - ($i == 2 && $j == 3 ? 1 : 0) - ($i == 3 ? 1 : 0)}]"}]
    lassign [dict get $devices $name] model w l nets
    set x [expr {$ux + 300}]
    set y [expr {$uy + 294}]
    lassign [put $model $w $l 0 $nets [expr {$x - 287}] [expr {$uy + 61}] 0 $name] switch terms
    foreach term $terms {
        lassign $term role tx ty layer pad
        if {$layer eq "metal3"} {
            global reset_bus
            lassign $pad x1 y1 x2 y2
            set reset_bus [list [expr {$y1 - $uy}] [expr {$y2 - $uy}]]
            continue
        }
        if {$tx > $x - 50} {
            # drain up to the island and the top plate
            paint_box metal1 [expr {$tx - 23}] [expr {$ty - 10}] [expr {$tx + 23}] [expr {$y + 32}]
            via1 $tx $y
            via2 $tx $y
            via3 $tx $y
            paint_box metal4 [expr {$tx - 40}] [expr {$y - 50}] [expr {$tx + 40}] [expr {$mim + 120}]
        } else {
            # source into the plane
            paint_box metal1 [expr {$tx - 23}] [expr {$ty - 10}] [expr {$tx + 23}] [expr {$uy + 482}]
            via1 $tx [expr {$uy + 450}]
            via2 $tx [expr {$uy + 450}]
        }
    }

    # substrate tap beside the switch
    ring p [expr {$ux + 800}] [expr {$uy + 380}] [expr {$ux + 920}] [expr {$uy + 500}]
    viali [expr {$ux + 920}] [expr {$uy + 440}]
    via1 [expr {$ux + 920}] [expr {$uy + 440}]
    via2 [expr {$ux + 920}] [expr {$uy + 440}]
    return [list $x $y]
}

proc draw_array {ax ay} {
    global pitch_x pitch_y strip ballast_bottom ballast_top
    set x2 [expr {$ax + 5 * $pitch_x}]
    set y2 [expr {$ay + 5 * $pitch_y}]
    paint_box metal3 [expr {$ax - 400}] [expr {$ay - 400}] [expr {$x2 + 400}] [expr {$y2 + 400}]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set net VSSA
            if {$i > 0 && $i < 4 && $j > 0 && $j < 4} { set net [expr {$i == 2 && $j == 2 ? "ramp1" : "ramp2"}] }
            set ux [expr {$ax + $j * $pitch_x}]
            set uy [expr {$ay + $i * $pitch_y}]
            if {$net ne "VSSA"} {
                # hole in the plane for the drain's island
                set x [expr {$ux + 300}]
                set y [expr {$uy + 294}]
                box [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
                erase metal3
            }
        }
    }
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set net VSSA
            if {$i > 0 && $i < 4 && $j > 0 && $j < 4} { set net [expr {$i == 2 && $j == 2 ? "ramp1" : "ramp2"}] }
            unit [expr {$ax + $j * $pitch_x}] [expr {$ay + $i * $pitch_y}] $net $i $j
        }
    }

    # ramp_reset along the gate contacts of each active row, joined down the left column; it
    # leaves at the bottom left
    global reset_bus
    lassign $reset_bus b1 b2
    for {set i 1} {$i < 4} {incr i} {
        set uy [expr {$ay + $i * $pitch_y}]
        paint_box locali [expr {$ax + 60}] [expr {$uy + $b1}] [expr {$ax + 4 * $pitch_x}] [expr {$uy + $b2}]
    }
    set reset_x [expr {$ax - 700}]
    set reset_y [expr {$ay + 200}]
    paint_box locali [expr {$ax + 60}] [expr {$reset_y - 17}] [expr {$ax + 94}] [expr {$ay + 3 * $pitch_y + 120}]
    viali [expr {$ax + 77}] $reset_y
    paint_box metal1 [expr {$reset_x - 30}] [expr {$reset_y - 23}] [expr {$ax + 100}] [expr {$reset_y + 23}]
    via1 $reset_x $reset_y

    # ramp2 on metal2 along strips 1 and 3, the outer units of strip 2, and up the left column
    set left [expr {$ax + 300}]
    set right [expr {$ax + 4 * $pitch_x + 300}]
    foreach i {1 3} {
        set y [expr {$ay + $i * $pitch_y + 294}]
        paint_box metal2 [expr {$left - 30}] [expr {$y - 30}] [expr {$right + 30}] [expr {$y + 30}]
    }
    set y [expr {$ay + 2 * $pitch_y + 294}]
    paint_box metal2 [expr {$left - 30}] [expr {$y - 30}] [expr {$ax + $pitch_x + 300}] [expr {$y + 30}]
    paint_box metal2 [expr {$ax + 3 * $pitch_x + 300}] [expr {$y - 30}] [expr {$right + 30}] [expr {$y + 30}]
    paint_box metal2 [expr {$right - 30}] [expr {$ay + $pitch_y + 264}] [expr {$right + 30}] [expr {$ay + 3 * $pitch_y + 324}]
    paint_box metal2 [expr {$left - 30}] [expr {$ay + $pitch_y + 264}] [expr {$left + 30}] [expr {$y2 + 200}]

    # Ballast: metal2 plates on ramp2 between a metal1 plate and the plane, both on VSSA, under
    # the dummy rows. ramp2 must carry eight times ramp1's wiring and seven times the comparator's
    # input, so the plates' height is set from the ramps' slopes on the extracted core.
    set gaps [list [expr {$ax + 270}] [expr {$ax + 2 * $pitch_x + 200}] [expr {$ax + 2 * $pitch_x + 1000}] [expr {$ax + 5 * $pitch_x - 300}]]
    foreach {y1 height} [list [expr {$ay + 600}] $ballast_bottom [expr {$ay + 4 * $pitch_y + 400}] $ballast_top] {
        if {$height <= 0} continue
        set y2b [expr {$y1 + $height}]
        set spans [expr {$y1 > $ay + $pitch_y ? $gaps : [list [lindex $gaps 0] [lindex $gaps 3]]}]
        foreach {x1 x2b} $spans {
            paint_box metal2 $x1 $y1 $x2b $y2b
            paint_box metal1 $x1 [expr {$y1 - 300}] $x2b $y2b
            for {set x [expr {$x1 + 400}]} {$x < $x2b - 100} {incr x 600} {
                # none beside ramp2's column, which rises through the plates
                if {abs($x - $right) < 200} continue
                via1 $x [expr {$y1 - 150}]
                via2 $x [expr {$y1 - 150}]
            }
        }
    }
    paint_box metal2 [expr {$left - 30}] [expr {$ay + 600}] [expr {$left + 30}] [expr {$ay + $pitch_y + 264}]
    paint_box metal2 [expr {$right - 30}] [expr {$ay + 3 * $pitch_y + 264}] [expr {$right + 30}] [expr {$ay + 4 * $pitch_y + 400 + max($ballast_top, 100)}]

    # ramp1 from the centre unit's drain, up under the middle column
    set x [expr {$ax + 2 * $pitch_x + 300}]
    set y [expr {$ay + 2 * $pitch_y + 294}]
    set up [expr {$x + 300}]
    paint_box metal2 [expr {$x - 30}] [expr {$y - 30}] [expr {$up + 30}] [expr {$y + 30}]
    via1 $up $y
    paint_box metal1 [expr {$up - 30}] [expr {$y - 30}] [expr {$up + 30}] [expr {$y2 + 200}]

    # p taps around the array, tied to the plane at the corners
    ring p [expr {$ax - 300}] [expr {$ay - 300}] [expr {$x2 + 300}] [expr {$y2 + 300}]
    foreach {x y} [list [expr {$ax - 300}] [expr {$ay + 2000}] [expr {$x2 + 300}] [expr {$ay + 2000}]] {
        viali $x $y
        via1 $x $y
        via2 $x $y
    }
    return [list [list [expr {$ax - 800}] [expr {$ay - 400}] [expr {$x2 + 400}] [expr {$y2 + 400}]] $left $up $reset_x $reset_y]
}
proc members {patterns type} {
    global devices
    set list {}
    foreach pattern $patterns {
        foreach name [dict keys $devices] {
            if {[string match $pattern $name] && [string match *${type}fet* [lindex [dict get $devices $name] 0]] && $name ni $list} { lappend list $name }
        }
    }
    return $list
}

# COMPARATOR
if {$with_comparator} { source $comparator_file }

# LOGIC
# A column left of the spines: the reset NOR and its twins lowest, next to the array's reset
# corner, then the order arbiter with the output copies, the two edge latches, and the steering
# drive level with the steering row.
set logic {
    reset {Xsources/Xreset/* Xsources/Xreset_twin/*}
          {VSSA ramp_reset Xsources/reset_twin Xsources/start_q Xsources/stop_q sleep_held Xsources/Xreset/upper Xsources/Xreset_twin/upper VDDA}
    order {Xsources/Xstart_first_b/* Xsources/Xstop_first_b/* Xsources/Xstop_first/* Xsources/Xstarted_out* Xsources/Xstopped_out*}
          {VSSA Xsources/Xstart_first_b/mid Xsources/Xstop_first_b/mid Xsources/Xstop_first/mid Xsources/start_first_b Xsources/stop_first_b Xsources/too_close_b stop_first Xsources/started_out_b started Xsources/stopped_out_b stopped Xsources/start_q Xsources/stop_q VDDA}
    start {Xsources/Xstart_latch/* Xsources/Xstarted_b/* Xsources/Xawake/*}
          {VSSA Xsources/Xstart_latch/Xclk_b/mid Xsources/Xstart_latch/s2 Xsources/Xstart_latch/s1 Xsources/Xstart_latch/lower Xsources/started_b Xsources/start_q Xsources/Xstart_latch/slave_b Xsources/Xstart_latch/master_b Xsources/Xstart_latch/master Xsources/Xstart_latch/ck Xsources/Xstart_latch/ck_b start sleep_held Xsources/awake Xsources/Xstart_latch/s3 Xsources/Xstart_latch/q1 Xsources/Xstart_latch/q2 VDDA Xsources/clear_m Xsources/clear_b}
    guard {Xsources/Xstart_late/* Xsources/Xstart_delay*/* Xsources/Xclose/* Xsources/Xlate_first/* Xsources/Xstop_late/* Xsources/Xstop_delay1/*}
          {VSSA Xsources/Xstop_late/mid Xsources/stop_late_b Xsources/stop_delay1 Xsources/Xstart_late/Xclk_b/mid Xsources/Xstart_late/ck_b Xsources/Xstart_late/ck Xsources/clear_gm Xsources/clear_gb Xsources/Xstart_late/master Xsources/Xstart_late/lower Xsources/Xstart_late/master_b Xsources/Xstart_late/s1 Xsources/Xstart_late/s2 Xsources/Xstart_late/s3 Xsources/Xstart_late/slave_b Xsources/Xclose/mid Xsources/Xlate_first/mid Xsources/late_first_b Xsources/too_close_b Xsources/late_q Xsources/start_delay Xsources/start_delay1 Xsources/start_q Xsources/stop_q start stop Xsources/awake VDDA}
    chain {Xsources/Xrelease*/*}
          {VSSA clear Xsources/clear_n Xsources/clear_m Xsources/clear_b Xsources/clear_d1 Xsources/clear_d2 Xsources/clear_gm Xsources/clear_gb VDDA}
    stop {Xsources/Xstop_latch/* Xsources/Xstopped_b/*}
          {VSSA Xsources/Xstop_latch/Xclk_b/mid Xsources/Xstop_latch/s2 Xsources/Xstop_latch/s1 Xsources/Xstop_latch/lower Xsources/stopped_b Xsources/stop_q Xsources/Xstop_latch/slave_b Xsources/Xstop_latch/master_b Xsources/Xstop_latch/master Xsources/Xstop_latch/ck Xsources/Xstop_latch/ck_b stop Xsources/awake Xsources/Xstop_latch/s3 Xsources/Xstop_latch/q1 Xsources/Xstop_latch/q2 VDDA Xsources/clear_m Xsources/clear_b}
    drive {Xsources/Xon1_b/* Xsources/Xon1_twin/* Xsources/XTN Xsources/XTP Xsources/Xon1/* Xsources/XMRD Xsources/XMRU Xsources/XMDD Xsources/XMDU Xsources/XMRP Xsources/XMDP Xsources/Xgate_ramp2/* Xsources/Xgate_dump2/*}
          {VSSA Xsources/Xon1_b/mid Xsources/Xon1_twin/mid Xsources/on1_twin Xsources/stop_q Xsources/Xgate_ramp2/mid Xsources/Xgate_dump2/mid Xsources/gate_ramp1 Xsources/gate_dump1 Xsources/on1_d Xsources/on1 Xsources/on1_b Xsources/start_q Xsources/stopped_b stopped Xsources/awake Xsources/gate_ramp2 Xsources/gate_dump2 VDDA}
}
set steering {Xsources/XR2 Xsources/XD2 Xsources/XP1 Xsources/XP2 Xsources/XP3 Xsources/XP4 Xsources/XP5 Xsources/XP6 Xsources/XP7 Xsources/XP8 Xsources/XW2 Xsources/XW1 Xsources/XD1 Xsources/XR1}
set units {DUMMY1 Xsources/XU1 Xsources/XU5 Xsources/XU6 Xsources/XU2 Xsources/XU3 Xsources/XU7 Xsources/XU8 Xsources/XU4 DUMMY2}
set unit_nets {VSSA Xsources/s1 Xsources/n5 Xsources/n6 Xsources/n7 Xsources/s2 VDDA source_gate}
if {$with_comparator} { lappend unit_nets {} sleep_held ramp_reset }

# Heights of the channels right of the spines, worked out ahead so that no logic channel shares
# their height: the tracks of both sides meet in the spines' corridor.
set ay 600
set ramp_y [expr {$ay + 12800}]
set steering_y [expr {$ramp_y + 7 * $track_pitch + 250}]
set gate_y [expr {$steering_y + [row_height $steering 1] + 250}]
set unit_ring_y [expr {$gate_y + 5 * $track_pitch + 400}]
set units_top [expr {$unit_ring_y + 200 + [row_height $units 1]}]
set unit_y [expr {$units_top + 400}]
set bands [list $ramp_y [expr {$ramp_y + 7 * $track_pitch}] $gate_y [expr {$gate_y + 5 * $track_pitch}] \
    $unit_y [expr {$unit_y + ([llength $unit_nets] - 1) * $track_pitch}]]

# Each group's lower edge, typed: the reset group at the array's foot, the latches stacked over it,
# and the drive with its channel above the source units' tracks. A group's channel must not share
# a height with the bands of the channels right of the spines; the drawing stops if one does.
set group_y {reset -250 order 2150 start 4700 guard 8620 chain 12940 stop 18500 drive 22600}
set logic_right 0
foreach {name patterns nets} $logic {
    set nmos [members $patterns n]
    set pmos [members $patterns p]
    set y [dict get $group_y $name]
    set base [expr {2 * $margin + max([row_height $nmos 0], [row_height $pmos 0]) + 200}]
    set lo [expr {$y + $base - 300}]
    set hi [expr {$y + $base + [llength $nets] * $track_pitch + 300}]
    foreach {b1 b2} $bands {
        if {$lo < $b2 && $b1 < $hi} { error "group $name: its channel $lo to $hi crosses the band $b1 to $b2" }
    }
    lassign [group 0 $y $nmos $pmos $nets] x1 y1 x2 y2
    puts "group $name: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um at y $y1"
    set logic_right [expr {max($logic_right, $x2)}]
}

# RAMPS, STEERING AND SOURCE UNITS
set spine_nets {VSSA VDDA Xsources/s1 Xsources/s2 Xsources/gate_ramp1 Xsources/gate_dump1 Xsources/gate_ramp2
    Xsources/gate_dump2 Xsources/awake Xsources/start_q Xsources/stop_q Xsources/stopped_b stopped clear sleep_held Xsources/too_close_b start stop Xsources/clear_m Xsources/clear_b Xsources/clear_gm Xsources/clear_gb}
set spine_pitch 200
set ax [expr {$logic_right + 1700 + [llength $spine_nets] * $spine_pitch}]
lassign [draw_array $ax $ay] array_box ramp2_x ramp1_x reset_x reset_y
set array_right [lindex $array_box 2]

# Ramp channel under the steering row: ramp1 lowest, ramp2 over a VSSA track, the quiet steering nodes above.
set ramp_tracks [tracks {ramp1 VSSA ramp2 {} Xsources/s2 Xsources/s1 Xsources/dump2_node Xsources/dump1_node} $ramp_y]
set gap 300
lassign [row $steering [expr {$ax + 600}] $steering_y 1 1] steering_right steering_terms
set gate_tracks [tracks {VDDA Xsources/gate_ramp1 Xsources/gate_dump1 Xsources/awake Xsources/gate_ramp2 Xsources/gate_dump2} $gate_y]
stubs $steering_terms $gate_tracks $ramp_tracks 0

# Source units in common-centroid order under one p-tap ring, each in its own well.
lassign [row $units [expr {$ax + 200}] $units_top 0 1] units_right units_terms
set gap 200
ring p $ax $unit_ring_y [expr {$units_right + 200}] [expr {$units_top + 200}]
set unit_tracks [tracks $unit_nets $unit_y]
lappend units_terms [tie [expr {$ax + 60}] [expr {$units_top + 200}] VSSA]
stubs $units_terms $unit_tracks {} 1

# The comparator sits right of the array with its ramp2 input level with ramp2's middle strip.
set extra_spines {}
if {$with_comparator} {
    set cx [expr {$array_right + 1000}]
    set strip2 [expr {$ay + 2 * $pitch_y + 294}]
    # drawn once in a scratch cell to read its pin heights
    load comparator_probe -force
    set probe [draw_comparator 0 0]
    load core
    cellname delete comparator_probe
    set cy [expr {$strip2 - [lindex [dict get $probe ramp2] 0 1]}]
    set comparator [draw_comparator $cx $cy]
    puts "comparator: $comparator"
}

# SPINES
# Between the logic and the array, away from the ramps and the comparator.
set spines {}
set x [expr {$ax - 1300}]
foreach net $spine_nets {
    lappend spines [spine $net $x]
    set x [expr {$x - $spine_pitch}]
}

# ramp_reset from the array's corner up to the NOR
lappend spines [spine ramp_reset $reset_x $reset_y]
via2 $reset_x $reset_y
via3 $reset_x $reset_y

# VSSA plane of the array to its spine
set plane_y [expr {$ay + 6000}]
paint_box metal3 [expr {$ax - 1350}] [expr {$plane_y - 50}] [expr {$ax - 400}] [expr {$plane_y + 50}]
via3 [expr {$ax - 1300}] $plane_y
lappend spines [spine VSSA [expr {$ax - 1300}] $plane_y]

# ramps from the array's top edge to their tracks
# ramp2 steps onto metal3 above the plane to pass the VSSA track
set y [expr {$ay + 12600}]
paint_box metal2 [expr {$ramp2_x - 30}] [expr {$ay + 12000}] [expr {$ramp2_x + 30}] $y
via2 $ramp2_x $y
paint_box metal3 [expr {$ramp2_x - 30}] $y [expr {$ramp2_x + 30}] [dict get $ramp_tracks ramp2]
via2 $ramp2_x [dict get $ramp_tracks ramp2]
paint_box metal1 [expr {$ramp1_x - 30}] [expr {$ay + 12000}] [expr {$ramp1_x + 30}] [expr {[dict get $ramp_tracks ramp1] + 26}]
via1 $ramp1_x [dict get $ramp_tracks ramp1]
lappend spines [list ramp2 $ramp2_x [dict get $ramp_tracks ramp2]] [list ramp1 $ramp1_x [dict get $ramp_tracks ramp1]]

# COMPARATOR CONNECTIONS
set labels {}
if {$with_comparator} {
    set pin_x [lindex [dict get $comparator ramp2] 0 0]

    # ramp2 straight out of the middle strip, ramp1 down from its track on metal3
    paint_box metal2 [expr {$ax + 4 * $pitch_x + 270}] [expr {$strip2 - 30}] $pin_x [expr {$strip2 + 30}]
    set x [expr {[lindex $array_box 2] + 500}]
    set y [lindex [dict get $comparator ramp1] 0 1]
    set track [dict get $ramp_tracks ramp1]
    via2 $x $track
    paint_box metal3 [expr {$x - 30}] [expr {$y + 100}] [expr {$x + 30}] $track
    via2 $x [expr {$y + 100}]
    paint_box metal2 [expr {$x - 50}] [expr {$y - 30}] [expr {$x + 50}] [expr {$y + 100}]
    paint_box metal2 $x [expr {$y - 30}] $pin_x [expr {$y + 30}]
    lappend spines [list ramp1 $x [dict get $ramp_tracks ramp1]]

    # VSSA rail to the array's plane under the block's lower left corner
    set rail [lindex [dict get $comparator VSSA] 0 1]
    set y [expr {$cy - 200}]
    set x [expr {[lindex $array_box 2] - 170}]
    paint_box metal1 [expr {$pin_x + 100}] [expr {$y - 100}] [expr {$pin_x + 200}] $rail
    paint_box metal1 [expr {$x - 50}] [expr {$y - 100}] [expr {$pin_x + 200}] [expr {$y + 100}]
    via1 $x $y
    via2 $x $y

    # VDDA rail from the units' channel, down to a stack just above the block and on metal1 into the rail
    lassign [lindex [dict get $comparator VDDA] 0] x rail
    set edge [lindex [dict get $comparator bbox] 3]
    set track [dict get $unit_tracks VDDA]
    set y [expr {$edge + 300}]
    via2 $x $track
    via3 $x $track
    paint_box metal4 [expr {$x - 30}] $y [expr {$x + 30}] $track
    via3 $x $y
    via2 $x $y
    via1 $x $y
    paint_box metal1 [expr {$x - 30}] $rail [expr {$x + 30}] $y
    lappend spines [list VDDA $x $track]

    # az and sleep_held drop from the units' channel onto the pins
    foreach {net pin} {ramp_reset az sleep_held sleep_held} {
        lassign [lindex [dict get $comparator $pin] 0] x y
        set track [dict get $unit_tracks $net]
        via2 $x $track
        paint_box metal3 [expr {$x - 30}] [expr {$y - 110}] [expr {$x + 30}] $track
        via2 $x [expr {$y - 60}]
        lappend spines [list $net $x $track]
    }
    foreach net {ibias crossed} {
        lassign [lindex [dict get $comparator $net] 0] x y
        dict set labels $net [list $x [expr {$y - 60}]]
    }
}

lines $spines

# PORTS
set index 0
set ports [dict get $cells core ports]
foreach net $ports {
    set y ""
    foreach channel $channels {
        lassign $channel list side
        if {[dict exists $list $net]} { set y [dict get $list $net]; break }
    }
    if {[dict exists $labels $net]} {
        lassign [dict get $labels $net] x y
    } elseif {$y eq ""} {
        if {$with_comparator} { error "port $net has no track" }
        continue
    } else {
        set xs [expr {[dict exists $side $net] ? [dict get $side $net] : {}}]
        foreach spine $spines { if {[lindex $spine 0] eq $net} { lappend xs [lindex $spine 1] } }
        set x [::tcl::mathfunc::min {*}$xs]
    }
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c metal2
    port make [incr index]
}
foreach net {ramp1 ramp2} {
    set y [dict get $ramp_tracks $net]
    set x [expr {$net eq "ramp1" ? $ramp1_x : $ramp2_x}]
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c metal2
}

# OUTPUT
set handle [open $work/placement.txt w]
puts $handle [join $placement_log \n]
close $handle
select top cell
lassign [box values] x1 y1 x2 y2
puts "core: [llength $placement_log] pieces, [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um, [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}] um2"
cd $work
save core
gds write core.gds
quit -noprompt
