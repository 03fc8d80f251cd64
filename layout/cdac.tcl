# cdac: both sides of the capacitor array, one common-centroid plan with a ring of grounded dummies

# LSB-node padding of each side, tuned against the extracted array
set PAD_UNITS 24
set PADF_L 4.49

# Placement, row 0 at the top. Row r, column c and row 23-r, column 15-c are point-symmetric
# mirrors. Tokens are plate nets, with BR a bridge unit, PAD a padding slot, PADF the fractional
# padding and D a grounded dummy. Every row has a single top-plate net, the N side's rows near
# the middle are column mirrors of the P side's, and unused padding slots become dummies.
set plan {
    {NR7_4  NR8_4  NR7_3  NR8_4  NR7_4  NR8_3  NR7_2  NR7_1  NR7_0  NR8_2  NR8_3  NR7_4  NR8_4  NR7_3  NR8_4  NR7_4}
    {PR7_4  PR8_4  PR7_3  PR8_4  PR7_4  PR8_3  PR7_2  PR7_1  PR7_0  PR8_2  PR8_3  PR7_4  PR8_4  PR7_3  PR8_4  PR7_4}
    {NR5_4  NR6_4  NR5_3  NR6_4  NR5_4  NR6_3  NR5_2  NR5_1  NR5_0  NR6_2  NR6_3  NR5_4  NR6_4  NR5_3  NR6_4  NR5_4}
    {PR5_4  PR6_4  PR5_3  PR6_4  PR5_4  PR6_3  PR5_2  PR5_1  PR5_0  PR6_2  PR6_3  PR5_4  PR6_4  PR5_3  PR6_4  PR5_4}
    {PR9_5  PB4    PR9_4  PB3    PR9_5  PB4    PB2    PB0    PR9_1  PR9_2  PB4    PR9_5  PB3    PR9_4  PB4    PR9_5}
    {NR9_5  NB4    NR9_4  NB3    NR9_5  NB4    NB2    NB0    NR9_1  NR9_2  NB4    NR9_5  NB3    NR9_4  NB4    NR9_5}
    {NR9_5  NB4    NR9_4  NB3    NR9_5  NB4    NR9_3  NB2    NB1    NR9_3  NB4    NR9_5  NB3    NR9_4  NB4    NR9_5}
    {PR9_5  PB4    PR9_4  PB3    PR9_5  PB4    PR9_3  PB2    PB1    PR9_3  PB4    PR9_5  PB3    PR9_4  PB4    PR9_5}
    {NB9    NB8    NB9    NB7    NB9    NB8    NB9    NB6    NB9    NB8    NB9    NB7    NB9    NB8    NB9    D}
    {NPAD   NPAD   NPAD   NPAD   NPAD   NPAD   NBR    NPAD   NBR    NPAD   NBR    NPAD   NPAD   NPAD   NPAD   NH}
    {PH     PPAD   PPAD   PPAD   PPAD   PBR    PPAD   PBR    PPAD   PBR    PPAD   PPAD   PPAD   PPAD   PPAD   PPAD}
    {D      PB9    PB8    PB9    PB7    PB9    PB8    PB9    PB6    PB9    PB8    PB9    PB7    PB9    PB8    PB9}
    {PB9    PB8    PB9    PB7    PB9    PB8    PB9    PB6    PB9    PB8    PB9    PB7    PB9    PB8    PB9    PB5}
    {PPAD   PPAD   PPAD   PPAD   PPAD   PPAD   PPADF  PPAD   PBR    PPAD   PBR    PPAD   PPAD   PPAD   PPAD   PPAD}
    {NPAD   NPAD   NPAD   NPAD   NPAD   NBR    NPAD   NBR    NPAD   NPADF  NPAD   NPAD   NPAD   NPAD   NPAD   NPAD}
    {NB5    NB9    NB8    NB9    NB7    NB9    NB8    NB9    NB6    NB9    NB8    NB9    NB7    NB9    NB8    NB9}
    {PR9_5  PB4    PR9_4  PB3    PR9_5  PB4    PR9_3  PB1    PB2    PR9_3  PB4    PR9_5  PB3    PR9_4  PB4    PR9_5}
    {NR9_5  NB4    NR9_4  NB3    NR9_5  NB4    NR9_3  NB1    NB2    NR9_3  NB4    NR9_5  NB3    NR9_4  NB4    NR9_5}
    {NR9_5  NB4    NR9_4  NB3    NR9_5  NB4    NR9_2  NR9_0  NT     NB2    NB4    NR9_5  NB3    NR9_4  NB4    NR9_5}
    {PR9_5  PB4    PR9_4  PB3    PR9_5  PB4    PR9_2  PR9_0  PT     PB2    PB4    PR9_5  PB3    PR9_4  PB4    PR9_5}
    {PR5_4  PR6_4  PR5_3  PR6_4  PR5_4  PR6_3  PR6_2  PR6_0  PR6_1  PR5_2  PR6_3  PR5_4  PR6_4  PR5_3  PR6_4  PR5_4}
    {NR5_4  NR6_4  NR5_3  NR6_4  NR5_4  NR6_3  NR6_2  NR6_0  NR6_1  NR5_2  NR6_3  NR5_4  NR6_4  NR5_3  NR6_4  NR5_4}
    {PR7_4  PR8_4  PR7_3  PR8_4  PR7_4  PR8_3  PR8_2  PR8_0  PR8_1  PR7_2  PR8_3  PR7_4  PR8_4  PR7_3  PR8_4  PR7_4}
    {NR7_4  NR8_4  NR7_3  NR8_4  NR7_4  NR8_3  NR8_2  NR8_0  NR8_1  NR7_2  NR8_3  NR7_4  NR8_4  NR7_3  NR8_4  NR7_4}
}

set PX 7.1
set PY 6.1
set ROWS [llength $plan]
set COLS [llength [lindex $plan 0]]

# Magic's internal grid is 5 nm
proc grid {value} { return [expr {round($value * 200.0)}] }

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The generator centres the whole device, so the plate sits left of the cell origin and the
# bottom plate's via3 strip to met4 is on the right. The strip is kept only where the bottom
# plate is wired on met4 (bridges, dummies), so that the top-plate comb can pass elsewhere.
proc cap_cell {name l strip} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w 4 l $l nx 1 ny 1]]
    if {!$strip} {
        set h [expr {$l / 2.0 + 0.2}]
        rect via3 2.3 -$h 3.0 $h
        erase via3
        erase metal4
        rect metal3 1.47 -$h 2.93 $h
    }
}

proc node_side {token} { return [string index $token end] }

proc is_msb {token} { return [regexp {^[PN]B[5-9]$} $token] }

proc is_half {token} { return [regexp {^[PN](H|R[5-9]_0)$} $token] }

proc cell_x {c} { global PX; return [expr {$c * $PX}] }

# extra space in the gap below row g, set once the rows' nets are known
proc cell_y {r} {
    global PY gap_extra
    set y [expr {-$r * $PY}]
    foreach {gap extra} [array get gap_extra] { if {$r > $gap} { set y [expr {$y - $extra}] } }
    return $y
}

proc tab {x side} {
    global plate_x1 plate_x2
    if {$side eq "left"} {
        return [list [expr {$x + $plate_x1 - 1.18}] [expr {$x + $plate_x1}]]
    }
    return [list [expr {$x + $plate_x2}] [expr {$x + $plate_x2 + 1.18}]]
}

proc via4_at {x1 x2 y} {
    rect via4 $x1 [expr {$y - 0.59}] $x2 [expr {$y + 0.59}]
}

# unit cells
drc off
cap_cell cdac_unit 4 0
cap_cell cdac_strip 4 1
cap_cell cdac_half 1.925 0
cap_cell cdac_padf $PADF_L 0
set plate_x1 -2.535
set plate_x2 1.075
set strip_x1 2.43
set strip_x2 2.91
set via2_x1 1.55
set via2_x2 1.83

load cdac -silent
box values 0 0 0 0

# padding slots, in mirrored pairs from the middle of each row out
foreach side {P N} {
    set pairs {}
    set singles {}
    for {set r 0} {$r < $ROWS} {incr r} {
        for {set c 0} {$c < $COLS} {incr c} {
            if {[lindex $plan $r $c] ne "${side}PAD"} continue
            set mirror [lindex $plan [expr {$ROWS - 1 - $r}] [expr {$COLS - 1 - $c}]]
            if {$mirror ne "${side}PAD"} {
                lappend singles [list $r $c]
            } elseif {$r < $ROWS / 2} {
                set order [expr {$side eq "P" ? $c : -$c}]
                lappend pairs [list [expr {abs($c - ($COLS - 1) / 2.0)}] $order $r $c]
            }
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]
    if {$PAD_UNITS > 2 * [llength $pairs] + [llength $singles]} {
        error "PAD_UNITS $PAD_UNITS exceeds the padding slots"
    }
    if {$PAD_UNITS % 2 && [llength $singles] == 0} {
        error "an odd PAD_UNITS needs a single padding slot"
    }
    foreach pair [lrange $pairs 0 [expr {$PAD_UNITS / 2 - 1}]] {
        lassign $pair distance order r c
        set padded($r,$c) 1
        set padded([expr {$ROWS - 1 - $r}],[expr {$COLS - 1 - $c}]) 1
    }
    if {$PAD_UNITS % 2} {
        set padded([join [lindex $singles 0] ,]) 1
    }
}

# cell, top net and bottom net of each slot
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        set token [lindex $plan $r $c]
        set side [string index $token 0]
        switch -regexp -- $token {
            {^D$} { set slot($r,$c) {cdac_strip VSS VSS} }
            {^[PN]BR$} { set slot($r,$c) [list cdac_strip LSB$side TOP$side] }
            {^[PN]PADF$} { set slot($r,$c) [list cdac_padf LSB$side VSS] }
            {^[PN]PAD$} {
                if {[info exists padded($r,$c)]} {
                    set slot($r,$c) [list cdac_unit LSB$side VSS]
                } else {
                    set slot($r,$c) {cdac_strip VSS VSS}
                }
            }
            default {
                set cell [expr {[is_half $token] ? "cdac_half" : "cdac_unit"}]
                set slot($r,$c) [list $cell [expr {[is_msb $token] ? "TOP$side" : "LSB$side"}] $token]
            }
        }
    }
}

# one top-plate net a row
for {set r 0} {$r < $ROWS} {incr r} {
    set nets {}
    for {set c 0} {$c < $COLS} {incr c} {
        set net [lindex $slot($r,$c) 1]
        if {$net ne "VSS" && $net ni $nets} { lappend nets $net }
    }
    if {[llength $nets] != 1} { error "row $r has top plates on $nets" }
    set row_net($r) [lindex $nets 0]
}

# A top-node row gets 2 um more space towards its own bridge row, which halves the top plates'
# coupling across that gap, and a whole pitch more (with a shield) towards a row of the other side.
array set gap_extra {}
for {set r 0} {$r < $ROWS - 1} {incr r} {
    set a $row_net($r)
    set b $row_net([expr {$r + 1}])
    if {[string match TOP* $a] == [string match TOP* $b]} continue
    set gap_extra($r) [expr {[string index $a end] eq [string index $b end] ? 2.0 : $PY}]
}

# met2 tracks under each row, the middle ones for half units and the fractional pad
set offsets {0 -0.48 0.48 -0.96 0.96 -1.44 1.44 -1.92 1.92}
for {set r 0} {$r < $ROWS} {incr r} {
    set inner {}
    set outer {}
    for {set c 0} {$c < $COLS} {incr c} {
        lassign $slot($r,$c) cell top bottom
        if {[string match TOP* $bottom]} continue
        if {$cell eq "cdac_half" || $cell eq "cdac_padf"} {
            if {$bottom ni $inner} { lappend inner $bottom }
        } elseif {$bottom ni $outer} {
            lappend outer $bottom
        }
    }
    set nets $inner
    foreach net [lsort $outer] { if {$net ni $nets} { lappend nets $net } }
    if {[llength $nets] > [llength $offsets]} { error "row $r needs [llength $nets] tracks" }
    if {[llength $inner] > 5} { error "row $r has too many short cells" }
    set i 0
    foreach net $nets {
        set track($r,$net) [lindex $offsets $i]
        incr i
    }
    set row_tracks($r) $nets
}

# cells, bottom-plate vias and the met4 comb of top plates along each row
for {set r 0} {$r < $ROWS} {incr r} {
    set y [cell_y $r]
    set segments {}
    set segment {}
    for {set c 0} {$c < $COLS} {incr c} {
        set x [cell_x $c]
        lassign $slot($r,$c) cell top bottom
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y]
        if {[info exists track($r,$bottom)]} {
            set ty [expr {$y + $track($r,$bottom)}]
            rect via2 [expr {$x + $via2_x1}] [expr {$ty - 0.14}] [expr {$x + $via2_x2}] [expr {$ty + 0.14}]
            lappend track_ends($r,$bottom) [expr {$x + $via2_x1}] [expr {$x + $via2_x2}]
        }
        if {$top eq "VSS"} {
            rect metal4 [expr {$x + $plate_x2 - 0.1}] [expr {$y - 0.3}] [expr {$x + $strip_x1 + 0.1}] [expr {$y + 0.3}]
            if {[llength $segment]} { lappend segments $segment }
            set segment {}
            continue
        }
        lappend segment $c
        if {$cell eq "cdac_strip"} {
            lappend segments $segment
            set segment {}
            continue
        }
        # every unit carries the same stub, so that each sees the same comb above its bottom plate
        rect metal4 [expr {$x + $plate_x2 - 0.1}] [expr {$y - 0.59}] [expr {$x + 4.1}] [expr {$y + 0.59}]
        if {[string match TOP* $top]} {
            # Every MSB unit has a met4 finger into the gap towards its side's bridge row, where a
            # bridge's strip can meet it, so that all see the same wiring whether used or not.
            set dir [expr {$r > 0 && $row_net([expr {$r - 1}]) eq "LSB[node_side $top]" ? 1 : -1}]
            rect metal4 [expr {$x + $strip_x1}] $y [expr {$x + $strip_x2}] [expr {$y + $dir * 3.3}]
        }
        if {$c + 1 < $COLS && [lindex $slot($r,[expr {$c + 1}]) 1] eq $top} {
            rect metal4 [expr {$x + 4.0}] [expr {$y - 0.59}] [expr {$x + $PX + $plate_x1 + 0.1}] [expr {$y + 0.59}]
        } else {
            lappend segments $segment
            set segment {}
        }
    }
    if {[llength $segment]} { lappend segments $segment }
    set row_segments($r) $segments
}

# met4 and met5 wiring at the sides, mirrored about the plate axis of the array
set axis [expr {[cell_x [expr {($COLS - 1) / 2.0}]] + ($plate_x1 + $plate_x2) / 2.0}]
set ring_left [expr {[cell_x -1] - 2.93}]
set ring_right [expr {[cell_x $COLS] + 2.93}]
set top_right [list [expr {$ring_right + 0.67}] [expr {$ring_right + 1.87}]]
set lsb_right [list [expr {$ring_right + 5.67}] [expr {$ring_right + 7.27}]]
foreach name {top lsb} {
    lassign [set ${name}_right] x1 x2
    set ${name}_left [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]]
}
set vertical(TOPP) $top_left
set vertical(TOPN) $top_right
set vertical(LSBP) $lsb_left
set vertical(LSBN) $lsb_right
set vss_left [expr {[lindex $lsb_left 0] - 0.6}]
set vss_right [expr {[lindex $lsb_right 1] + 0.6}]

# met5 jumpers between comb segments, and from each row out to its vertical
for {set r 0} {$r < $ROWS} {incr r} {
    set y [cell_y $r]
    set net $row_net($r)
    set segments $row_segments($r)
    for {set i 1} {$i < [llength $segments]} {incr i} {
        lassign [tab [cell_x [lindex $segments [expr {$i - 1}] end]] left] a1 a2
        lassign [tab [cell_x [lindex $segments $i 0]] left] b1 b2
        via4_at $a1 $a2 $y
        via4_at $b1 $b2 $y
        rect metal5 [expr {$a1 - 0.12}] [expr {$y - 0.8}] [expr {$b2 + 0.12}] [expr {$y + 0.8}]
    }
    lassign $vertical($net) v1 v2
    if {[string match *P $net]} {
        lassign [tab [cell_x [lindex $segments 0 0]] left] t1 t2
        rect metal5 [expr {$v1 - 0.2}] [expr {$y - 0.8}] [expr {$t2 + 0.12}] [expr {$y + 0.8}]
    } else {
        set last [lindex $segments end end]
        if {[lindex $slot($r,$last) 0] eq "cdac_strip"} { error "row $r ends on a strip cell" }
        lassign [tab [cell_x $last] right] t1 t2
        rect metal5 [expr {$t1 - 0.12}] [expr {$y - 0.8}] [expr {$v2 + 0.2}] [expr {$y + 0.8}]
    }
    via4_at $t1 $t2 $y
    if {[string match TOP* $net]} {
        via4_at [expr {$v1 + 0.01}] [expr {$v2 - 0.01}] $y
        lappend top_rows($net) $r
    }
}

# bridges: the bottom plate's strip meets the finger of the MSB unit in the next row
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        lassign $slot($r,$c) cell top bottom
        if {![string match TOP* $bottom]} continue
        if {$r > 0 && $row_net([expr {$r - 1}]) eq $bottom} {
            set dir 1
        } elseif {$r < $ROWS - 1 && $row_net([expr {$r + 1}]) eq $bottom} {
            set dir -1
        } else {
            error "bridge at row $r column $c has no row of $bottom beside it"
        }
        set next [lindex $slot([expr {$r - $dir}],$c) 0]
        if {$next ne "cdac_unit"} { error "bridge at row $r column $c faces a $next" }
        lappend pad_rows($bottom) $r
        set x [cell_x $c]
        set y [cell_y $r]
        set span [expr {abs([cell_y [expr {$r - $dir}]] - $y)}]
        rect metal4 [expr {$x + $strip_x1}] [expr {$y + $dir * 2.0}] [expr {$x + $strip_x2}] [expr {$y + $dir * ($span - 3.2)}]
    }
}

# top-node verticals on met4, both of one length and passing under the bridge rows, LSB verticals on met5
set rows [concat $top_rows(TOPP) $pad_rows(TOPP) $top_rows(TOPN) $pad_rows(TOPN)]
foreach net {TOPP TOPN} {
    lassign $vertical($net) v1 v2
    pin $net metal4 $v1 [expr {[cell_y [tcl::mathfunc::max {*}$rows]] - 1.5}] \
        $v2 [expr {[cell_y [tcl::mathfunc::min {*}$rows]] + 1.5}]
}
foreach net {LSBP LSBN} {
    lassign $vertical($net) v1 v2
    pin $net metal5 $v1 [expr {[cell_y [expr {$ROWS - 1}]] - 0.8}] $v2 [expr {[cell_y 0] + 0.8}]
}

# grounded met4 shields in the wide gaps, one normal gap away from the top-node row
foreach {gap extra} [array get gap_extra] {
    if {$extra != $PY} continue
    set r [expr {[string match TOP* $row_net($gap)] ? $gap : $gap + 1}]
    set y [expr {[cell_y $r] + ($r == $gap ? -1 : 1) * $PY / 2.0}]
    rect metal4 [expr {[cell_x -1] - 1.2}] [expr {$y - 0.3}] [cell_x $COLS] [expr {$y + 0.3}]
}

# dummy ring, both plates on VSS, tied on met4 and out to the VSS collectors on met3
set ring {}
for {set c -1} {$c <= $COLS} {incr c} {
    lappend ring [list -1 $c] [list $ROWS $c]
}
for {set r 0} {$r < $ROWS} {incr r} {
    lappend ring [list $r -1] [list $r $COLS]
}
foreach place $ring {
    lassign $place r c
    set x [cell_x $c]
    set y [cell_y $r]
    box values 0 0 0 0
    getcell cdac_strip child 0 0 parent [um $x] [um $y]
    rect metal4 [expr {$x + $plate_x2 - 0.1}] [expr {$y - 0.3}] [expr {$x + $strip_x1 + 0.1}] [expr {$y + 0.3}]
    if {($r == -1 || $r == $ROWS) && $c < $COLS} {
        rect metal4 [expr {$x + $strip_x2 - 0.1}] [expr {$y - 0.3}] [expr {$x + $PX + $plate_x1 + 0.1}] [expr {$y + 0.3}]
    }
    if {($c == -1 || $c == $COLS) && $r < $ROWS} {
        rect metal4 [expr {$x - 1.2}] [expr {$y - 1.0}] $x [expr {[cell_y [expr {$r + 1}]] + 1.0}]
    }
    # only the corners reach the collectors, away from the rows' met5 leads
    if {$c == -1 && ($r == -1 || $r == $ROWS)} {
        rect metal3 $vss_left [expr {$y - 0.5}] [expr {$x - 2.8}] [expr {$y + 0.5}]
    }
    if {$c == $COLS && ($r == -1 || $r == $ROWS)} {
        rect metal3 [expr {$x + 2.8}] [expr {$y - 0.5}] [expr {$vss_right + 0.8}] [expr {$y + 0.5}]
    }
}
set y_top [expr {[cell_y -1] + 0.5}]
set y_bottom [expr {[cell_y $ROWS] - 0.5}]
pin VSS metal3 [expr {$vss_left - 0.8}] $y_bottom $vss_left $y_top
rect metal3 $vss_right $y_bottom [expr {$vss_right + 0.8}] $y_top

# plate collectors on met3, P side on the left and N side on the right
set elements {B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 T H}
foreach k {5 6 7 8 9} {
    foreach j {0 1 2 3 4} { lappend elements R${k}_$j }
}
lappend elements R9_5
set k 0
foreach name $elements {
    set x2 [expr {$vss_left - 1.1 - $k * 0.7}]
    set collector(P$name) [list [expr {$x2 - 0.4}] $x2]
    set x1 [expr {$vss_right + 1.1 + $k * 0.7}]
    set collector(N$name) [list $x1 [expr {$x1 + 0.4}]]
    incr k
}

for {set r 0} {$r < $ROWS} {incr r} {
    set left [string match *P $row_net($r)]
    foreach net $row_tracks($r) {
        set ty [expr {[cell_y $r] + $track($r,$net)}]
        if {$net eq "VSS"} {
            set span [expr {$left ? [list [expr {$vss_left - 0.8}] $vss_left] : [list $vss_right [expr {$vss_right + 0.8}]]}]
        } else {
            set span $collector($net)
        }
        lassign $span cx1 cx2
        set xm [expr {($cx1 + $cx2) / 2.0}]
        if {$left} {
            rect metal2 $cx1 [expr {$ty - 0.14}] [expr {[tcl::mathfunc::max {*}$track_ends($r,$net)] + 0.1}] [expr {$ty + 0.14}]
        } else {
            rect metal2 [expr {[tcl::mathfunc::min {*}$track_ends($r,$net)] - 0.1}] [expr {$ty - 0.14}] $cx2 [expr {$ty + 0.14}]
        }
        rect via2 [expr {$xm - 0.14}] [expr {$ty - 0.14}] [expr {$xm + 0.14}] [expr {$ty + 0.14}]
        lappend collector_ys($net) $ty
    }
}
foreach net [lsort [array names collector]] {
    lassign $collector($net) cx1 cx2
    set ys $collector_ys($net)
    pin $net metal3 $cx1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] $cx2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}

select top cell
file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
