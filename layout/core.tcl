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

# FLOORPLAN
# Rows from the bottom. Every terminal of a row rises to the channel of tracks above it: drains,
# sources and wells on metal1, gates and resistor ends on metal3, MIM plates on metal4. Nets that
# reach more than one row meet on metal1 spines right of the rows.
# DUMMY is a source unit with every terminal on VDDA.
set rows {
    {ARRAY Xresetsw/XM1 Xsources/XMRD Xsources/XMRU Xsources/XR1 Xcomparator/xmin1a
     Xcomparator/xmin2a Xcomparator/xmin2b Xcomparator/xmin1b Xsources/XR2 Xsources/XP*
     Xresetsw/XM2_* Xsources/Xreset/*}
    {DUMMY Xsources/XU1 Xsources/XU5 Xsources/XU6 Xsources/XU2 Xsources/XU3 Xsources/XU7
     Xsources/XU8 Xsources/XU4 DUMMY Xsources/XD1 Xsources/XMDD Xsources/XMDU Xsources/XTN
     Xsources/XTP Xsources/Xon1/* Xsources/Xon1_b/* Xsources/XD2 Xsources/XW1 Xsources/XW2
     Xsources/Xon1_twin/* Xsources/Xreset_twin/* Xsources/Xgate_ramp2/* Xsources/Xgate_dump2/*}
    {Xcomparator/xmtail1 Xcomparator/xrload1 Xcomparator/xrload2 Xcomparator/xmbias
     Xcomparator/xmbias_off Xcomparator/xmh*}
    {Xcomparator/xcstore1a Xcomparator/xcstore2a Xcomparator/xcstore2b Xcomparator/xcstore1b
     Xcomparator/xmtail2 Xcomparator/xmin3 Xcomparator/xmin4 Xcomparator/xmaz1 Xcomparator/xmsleep1
     Xcomparator/xmaz2 Xcomparator/xmsleep2 Xcomparator/xmcas1 Xcomparator/xmcas2 Xcomparator/xmmir1
     Xcomparator/xmmir2 Xcomparator/xrgain Xcomparator/xmout2_off Xcomparator/xcc3 Xcomparator/xmaz3
     Xcomparator/xmaz3p Xcomparator/xmsleep3 Xcomparator/xmcs Xcomparator/xmcs_load
     Xcomparator/xmo3_off Xcomparator/xmia*}
    {Xcomparator/xmib* Xcomparator/xmo* Xcomparator/*}
    {Xsources/Xstart_latch/*}
    {Xsources/Xstop_latch/*}
    {Xsources/*}
}

# The lowest tracks of a channel. ramp1 runs next to the devices with VSSA above it, away from the
# reset and steering tracks: 1.75 fF from ramp_reset to ramp1 stepped ramp1 down 17 mV as the reset
# opened, where ramp2 with eight times the capacitance saw 1 mV.
set first_tracks {ramp1 VSSA ramp2}

# The comparator's high-impedance nodes take the next tracks, with VDDA and an empty pitch between
# them and the switching nets, and their spines keep quiet_spacing (6 um) from other spines.
# Latch-output spines 1.9 um from s1a and s1b put 6 fF on each, and the start and stop edges
# kicked the first stage 70 mV apart.
set quiet_nets {Xcomparator/s1a Xcomparator/s1b Xcomparator/tail1 Xcomparator/g2a Xcomparator/g2b
    Xcomparator/c2a Xcomparator/c2b Xcomparator/d2a Xcomparator/out2 Xcomparator/tail2
    Xcomparator/g3 ibias}
set quiet_spacing 1200

# Resistors longer than this are drawn as segments in series.
set segment_um 50
set gap 300
set track_pitch 100

# DEVICE CELLS
# One generated cell for each kind of device. Its terminals are read back from the written cell.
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
            dict set found bbox [list $x1 $y1 $x2 $y2]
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

# Terminals as {role x y layer}: the point where a stub starts, in the cell's own coordinates.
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
            lassign [bounds $ring] x1 y1 x2 y2
            lappend result [list b [expr {($x1 + $x2) / 2}] $y2 metal1]
        }
        res {
            set ends [lsort -integer -index 1 [lmap r $viali { if {[inside $r [layers $found xpolycontact]]} { set r } else continue }]]
            lassign [lindex $ends 0] x1 y1 x2 y2
            lappend result [list b [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] metal3 [list $x1 $y1 $x2 $y2]]
            lassign [lindex $ends 1] x1 y1 x2 y2
            lappend result [list a [expr {($x1 + $x2) / 2}] $y2 metal1]
            set ring [lmap r $viali { if {[inside $r [layers $found psubdiffcont]] && [lindex $r 0] < 0} { set r } else continue }]
            lassign [bounds $ring] x1 y1 x2 y2
            lappend result [list body [expr {($x1 + $x2) / 2}] $y2 metal1]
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

# Generated once per kind, placed by copy. Returns {cell terminals bbox}.
set kinds [dict create]
proc kind {model w l} {
    global kinds
    set key [list $model $w $l]
    if {[dict exists $kinds $key]} { return [dict get $kinds $key] }
    box -100000 -100000 -100000 -100000
    set name T[dict size $kinds]
    switch -glob $model {
        *fet* {
            set nf [fingers $w]
            set finger [expr {double($w) / $nf}]
            magic::gencell sky130::$model $name w $finger l $l nf $nf guard 1 topc 0 botc 1 viagl 100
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
    set outline [box values]
    lassign $outline ox oy
    delete
    writeall force $cell
    set found [rects $cell.mag]
    lassign [dict get $found bbox] fx fy
    # place at (x, y) puts the cell's fixed box corner there; outline is then offset by (ox+100000, oy+100000)
    set result [list $cell [terminals $type $found] \
        [list [expr {$ox + 100000}] [expr {$oy + 100000}] [expr {[lindex $outline 2] + 100000}] [expr {[lindex $outline 3] + 100000}]] \
        [list $fx $fy]]
    dict set kinds $key $result
    return $result
}

proc place {cell x y name} {
    box $x $y $x $y
    getcell $cell
    identify $name
}

# CAPACITOR ARRAY
# 5 x 5 units on one metal3 plane at VSSA. C1 is the centre unit and C2 the eight around it; the
# outer ring is dummies with both plates on VSSA. The plates' straps run in the gaps between the
# rows of units, ramp2 out to the left and ramp1 out to the right.
set pitch_x 2304
set pitch_y 2000
set ballast_width 3550
proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc draw_array {x0 y0} {
    global pitch_x pitch_y ballast_width
    lassign [kind sky130_fd_pr__cap_mim_m3_1 8.66 8.66] cell terms outline fixed
    set top [expr {$y0 + 4 * $pitch_y + 1812}]
    set right [expr {$x0 + 4 * $pitch_x + 2104}]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set px [expr {$x0 + $j * $pitch_x}]
            set py [expr {$y0 + $i * $pitch_y}]
            place $cell $px $py C_${i}_$j
            set ox($i,$j) [expr {$px + 1052 - 146}]
            set oy($i,$j) [expr {$py + 906}]
            if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
                paint_box metal4 [expr {$px + 1052 + 600}] [expr {$py + 706}] [expr {$px + 1052 + 1000}] [expr {$py + 1106}]
            }
        }
    }
    paint_box metal3 $x0 $y0 $right $top

    # ramp2
    set left [expr {$x0 - 400}]
    foreach {i j dir} {1 1 up 1 2 up 1 3 up 2 1 down 2 3 down 3 1 up 3 2 up 3 3 up} {
        set x $ox($i,$j)
        if {$dir eq "up"} {
            paint_box metal4 [expr {$x - 40}] [expr {$oy($i,$j) + 800}] [expr {$x + 40}] [expr {$oy($i,$j) + 1030}]
        } else {
            paint_box metal4 [expr {$x - 40}] [expr {$oy($i,$j) - 1030}] [expr {$x + 40}] [expr {$oy($i,$j) - 800}]
        }
    }
    foreach gap {1 3} {
        set y [expr {$oy($gap,0) + 1000}]
        paint_box metal4 $left [expr {$y - 30}] [expr {$ox($gap,3) + 40}] [expr {$y + 30}]
    }
    paint_box metal4 $left [expr {$oy(1,0) + 970}] [expr {$left + 60}] $top

    # Ballast: ramp2's vertical widened over a VSSA plate of metal3, so ramp2's wiring carries eight
    # times ramp1's (set from the extracted core's capacitance on the two nets).
    paint_box metal4 [expr {$left - $ballast_width}] $y0 [expr {$left + 60}] $top
    paint_box metal3 [expr {$left - $ballast_width - 100}] $y0 $x0 $top

    # ramp1
    set x $ox(2,2)
    paint_box metal4 [expr {$x - 40}] [expr {$oy(2,2) + 800}] [expr {$x + 40}] [expr {$oy(2,2) + 1030}]
    set y [expr {$oy(2,2) + 1000}]
    paint_box metal4 [expr {$x - 40}] [expr {$y - 30}] [expr {$right + 400}] [expr {$y + 30}]
    paint_box metal4 [expr {$right + 340}] [expr {$y - 30}] [expr {$right + 400}] $top

    # VSSA from the strip of the top middle dummy
    set strip [expr {$ox(4,2) + 146 + 1000}]
    paint_box metal4 [expr {$strip - 40}] [expr {$oy(4,2) + 800}] [expr {$strip + 40}] $top

    return [list [list [expr {$left - $ballast_width - 100}] $y0 [expr {$right + 400}] $top] \
        [list [list ramp2 [expr {$left + 30}] $top metal4] [list ramp1 [expr {$right + 370}] $top metal4] [list VSSA $strip $top metal4]]]
}

# PLACEMENT
# placement.txt lists each piece's outline in um, for finding a device in the drawing.
set placement [open $work/placement.txt w]
set placed [dict create]
set row_y 0
set row_right 0
set channels {}
foreach row $rows {
    set items {}
    foreach entry $row {
        if {$entry in {ARRAY DUMMY}} {
            lappend items $entry
            if {$entry eq "ARRAY"} {
                foreach name [dict keys $devices] {
                    if {[string match Xcaparray/* $name]} { dict set placed $name 1 }
                }
            }
            continue
        }
        set hits 0
        foreach name [dict keys $devices] {
            if {[string match $entry $name] && ![dict exists $placed $name]} {
                lappend items $name
                dict set placed $name 1
                incr hits
            }
        }
        if {$hits == 0} { error "floorplan entry $entry matches no device left" }
    }

    # pieces of the row, then its height, then placement with every top on one line
    set pieces {}
    set dummies 0
    foreach item $items {
        if {$item eq "ARRAY"} {
            lappend pieces ARRAY
        } elseif {$item eq "DUMMY"} {
            lappend pieces [list sky130_fd_pr__pfet_01v8 6 3 {VDDA VDDA VDDA VDDA} DUMMY[incr dummies]]
        } else {
            lassign [dict get $devices $item] model w l nets
            if {[string match *res* $model] && $l > $segment_um} {
                set count [expr {int(ceil($l / $segment_um))}]
                while {abs($l * 100.0 / $count - round($l * 100.0 / $count)) > 1e-6} { incr count }
                set piece [expr {double($l) / $count}]
                lassign $nets a b body
                set previous $a
                for {set k 0} {$k < $count} {incr k} {
                    set next [expr {$k == $count - 1 ? $b : "$item/segment$k"}]
                    if {$k % 2 == 0} { set ends [list $next $previous $body] } else { set ends [list $previous $next $body] }
                    lappend pieces [list $model 0.35 $piece $ends $item/$k]
                    set previous $next
                }
            } elseif {[string match *fet* $model] && $w > 6 && $l < 0.5} {
                # Short devices are drawn as single fingers side by side: with more fingers the
                # generator puts every other gate contact on top, in the way of the stubs.
                set count [fingers $w]
                for {set k 0} {$k < $count} {incr k} {
                    lappend pieces [list $model [expr {double($w) / $count}] $l $nets $item/$k]
                }
            } else {
                lappend pieces [list $model $w $l $nets $item]
            }
        }
    }
    set height 0
    foreach piece $pieces {
        if {$piece eq "ARRAY"} {
            set height [expr {max($height, 4 * $pitch_y + 1812)}]
        } else {
            lassign [kind {*}[lrange $piece 0 2]] cell terms outline
            set height [expr {max($height, [lindex $outline 3] - [lindex $outline 1])}]
        }
    }
    set top [expr {$row_y + $height}]

    set x 0
    set row_terms {}
    set blocked {}
    foreach piece $pieces {
        if {$piece eq "ARRAY"} {
            lassign [draw_array [expr {$x + 500 + $ballast_width}] $row_y] outline terms
            lappend blocked [list [lindex $outline 0] [lindex $outline 2]]
            set x [expr {[lindex $outline 2] + $gap}]
            lappend row_terms {*}$terms
            continue
        }
        lassign $piece model w l nets name
        lassign [kind $model $w $l] cell terms outline fixed
        lassign $outline ox1 oy1 ox2 oy2
        set px [expr {$x - $ox1}]
        set py [expr {$top - $oy2}]
        place $cell $px $py [string map {/ .} $name]
        puts $placement "$name $model $w $l [expr {($px + $ox1) / 200.0}] [expr {($py + $oy1) / 200.0}] [expr {($px + $ox2) / 200.0}] [expr {($py + $oy2) / 200.0}]"
        if {[string match *cap* $model]} { lappend blocked [list [expr {$px + $ox1}] [expr {$px + $ox2}]] }
        set x [expr {$px + $ox2 + $gap}]
        lassign $fixed fx fy
        switch -glob $model {
            *fet* { set roles [dict create d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]] }
            *res* { set roles [dict create a [lindex $nets 0] b [lindex $nets 1] body [lindex $nets 2]] }
            *cap* { set roles [dict create top [lindex $nets 0] bottom [lindex $nets 1]] }
        }
        foreach term $terms {
            lassign $term role tx ty layer pad
            set gx [expr {$px + $tx - $fx}]
            set gy [expr {$py + $ty - $fy}]
            if {$pad ne ""} {
                lassign $pad x1 y1 x2 y2
                paint_box metal1 [expr {$px + $x1 - $fx - 6}] [expr {$py + $y1 - $fy - 6}] [expr {$px + $x2 - $fx + 6}] [expr {$py + $y2 - $fy + 6}]
            }
            lappend row_terms [list [dict get $roles $role] $gx $gy $layer]
        }
    }
    set row_right [expr {max($row_right, $x)}]

    # channel above the row, one track a net
    set base [expr {$top + 300}]
    set row_nets [lmap term [lsort -integer -index 1 $row_terms] { lindex $term 0 }]
    set nets [lmap net $first_tracks { if {$net in $row_nets} { set net } else continue }]
    foreach net $row_nets {
        if {$net in $quiet_nets && $net ni $nets} { lappend nets $net }
    }
    lappend nets VDDA ""
    foreach net $row_nets {
        if {$net ni $nets} { lappend nets $net }
    }
    set tracks [dict create]
    set i 0
    foreach net $nets {
        if {$net ne "" && ($net ne "VDDA" || $net in $row_nets)} {
            dict set tracks $net [expr {$base + 50 + $i * $track_pitch}]
        }
        incr i
    }
    lappend channels [list $tracks $row_terms $row_y $top $blocked]
    set row_y [expr {$base + [llength $nets] * $track_pitch + 400}]
}

# A via from a vertical metal1 to a horizontal metal2, each reaching 0.085 um past the cut along itself.
proc via1 {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# STUBS
# Each terminal rises straight to its net's track.
foreach channel $channels {
    lassign $channel tracks row_terms
    foreach term $row_terms {
        lassign $term net x y layer
        set ty [dict get $tracks $net]
        switch $layer {
            metal1 {
                paint_box metal1 [expr {$x - 23}] [expr {$y - 10}] [expr {$x + 23}] [expr {$ty + 26}]
                via1 $x $ty
            }
            metal3 {
                paint_box metal1 [expr {$x - 35}] [expr {$y - 26}] [expr {$x + 35}] [expr {$y + 26}]
                paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
                paint_box via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
                paint_box metal3 [expr {$x - 30}] [expr {$y - 40}] [expr {$x + 30}] [expr {$ty + 40}]
                paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
            }
            metal4 {
                paint_box metal4 [expr {$x - 40}] [expr {$y - 10}] [expr {$x + 40}] [expr {$ty + 50}]
                paint_box metal3 [expr {$x - 50}] [expr {$ty - 50}] [expr {$x + 50}] [expr {$ty + 50}]
                paint_box via3 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
                paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
            }
        }
    }
}

# TRACKS AND SPINES
# A net on more than one row gets a metal4 spine near the middle of its terminals, clear of MIM
# plates, of the stubs where it lands and of other spines.
set ports [dict get $cells core ports]
set rows_of [dict create]
set xs_of [dict create]
foreach channel $channels {
    lassign $channel tracks row_terms
    dict for {net y} $tracks { dict lappend rows_of $net $y }
    foreach term $row_terms { dict lappend xs_of [lindex $term 0] [lindex $term 1] }
}

proc clear_of {x intervals margin} {
    foreach interval $intervals {
        lassign $interval x1 x2
        if {$x > $x1 - $margin && $x < $x2 + $margin} { return 0 }
    }
    return 1
}

set spines [dict create]
set spine_list {}
dict for {net ys} $rows_of {
    if {[llength $ys] < 2 && $net ni $ports} continue
    set y1 [::tcl::mathfunc::min {*}$ys]
    set y2 [expr {[::tcl::mathfunc::max {*}$ys] + ($net in $ports ? 300 : 0)}]
    set xs [dict get $xs_of $net]
    set target [expr {round(([::tcl::mathfunc::min {*}$xs] + [::tcl::mathfunc::max {*}$xs]) / 2.0)}]
    set keep {}
    set stubs {}
    foreach channel $channels {
        lassign $channel tracks row_terms band_y1 band_y2 blocked
        set channel_y2 [expr {[::tcl::mathfunc::max {*}[dict values $tracks]] + 100}]
        if {$channel_y2 < $y1 || $band_y1 > $y2} continue
        if {$band_y2 > $y1 && $band_y1 < $y2} { lappend keep {*}$blocked }
        foreach term $row_terms {
            lassign $term other x y layer
            if {$layer eq "metal4"} { lappend keep [list $x $x] }
            if {[dict exists $tracks $net]} { lappend stubs [list $x $x] }
        }
    }
    foreach spine $spine_list {
        lassign $spine x sy1 sy2 other
        if {$sy2 > $y1 - 200 && $sy1 < $y2 + 200} {
            set wide [expr {($net in $quiet_nets) != ($other in $quiet_nets) ? $quiet_spacing : 0}]
            lappend keep [list [expr {$x - $wide}] [expr {$x + $wide}]]
        }
    }
    set found ""
    for {set step 0} {$step < 4000} {incr step} {
        set x [expr {$target + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 20}]
        if {$x < 0} continue
        if {[clear_of $x $keep 260] && [clear_of $x $stubs 160]} {
            set found $x
            break
        }
    }
    if {$found eq ""} { error "no room for the spine of $net" }
    dict set spines $net $found
    lappend spine_list [list $found $y1 $y2 $net]
    paint_box metal4 [expr {$found - 30}] [expr {$y1 - 50}] [expr {$found + 30}] [expr {$y2 + 50}]
}

foreach channel $channels {
    lassign $channel tracks row_terms
    dict for {net y} $tracks {
        set xs [lmap term $row_terms { if {[lindex $term 0] eq $net} { lindex $term 1 } else continue }]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            lappend xs $sx
            paint_box metal3 [expr {$sx - 50}] [expr {$y - 50}] [expr {$sx + 50}] [expr {$y + 50}]
            paint_box metal4 [expr {$sx - 50}] [expr {$y - 50}] [expr {$sx + 50}] [expr {$y + 50}]
            paint_box via2 [expr {$sx - 40}] [expr {$y - 40}] [expr {$sx + 40}] [expr {$y + 40}]
            paint_box via3 [expr {$sx - 40}] [expr {$y - 40}] [expr {$sx + 40}] [expr {$y + 40}]
        }
        paint_box metal2 [expr {[::tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 20}] [expr {[::tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 20}]
    }
}

# PORTS
set index 0
foreach net $ports {
    set x [dict get $spines $net]
    set y [expr {[::tcl::mathfunc::max {*}[dict get $rows_of $net]] + 250}]
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $net c metal4
    port make [incr index]
}

# The ramps are labelled too, for the benches that probe them.
foreach channel $channels {
    lassign $channel tracks row_terms
    foreach net {ramp1 ramp2} {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            set xs [lmap term $row_terms { if {[lindex $term 0] eq $net} { lindex $term 1 } else continue }]
            set x [expr {[::tcl::mathfunc::max {*}$xs] + 20}]
            box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
            label $net c metal2
        }
    }
}

# OUTPUT
close $placement
set left [dict keys $devices]
foreach name [dict keys $placed] { set left [lsearch -all -inline -not -exact $left $name] }
if {$left ne {}} { error "not placed: $left" }
select top cell
puts "core: [llength [dict keys $placed]] devices, [llength $channels] rows, [dict size $spines] spines, box [box values]"
cd $work
save core
gds write core.gds
quit -noprompt
