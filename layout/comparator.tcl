# comparator layout from the kit's device generators, written to build/layout/comparator.gds

drc off
snap internal
set top comparator

# Geometry helpers, all in um
proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y {height 0.26}} {
    rect m1 [expr {$x - 0.13}] [expr {$y - $height / 2.0 - 0.06}] [expr {$x + 0.13}] [expr {$y + $height / 2.0 + 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $height / 2.0}] [expr {$x + 0.13}] [expr {$y + $height / 2.0}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m1 up to m3 at one point, with m2 enough around both cuts
proc stack {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

# Tap strip under an m1 rail: kind n (in an n-well) or p (substrate)
proc tapstrip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.5
}

# Device cells, each drawn at its own origin
# The generator centres a cell's bounding box, so a device with its gate contact on one side sits off
# the origin: we measure where its gates fell and place by the middle of the gates.
proc device {name kind params {gate ""}} {
    global centre
    load $name
    set generator sky130::sky130_fd_pr__${kind}
    ${generator}_draw [dict merge [${generator}_defaults] $params]
    set centre($name) {0 0}
    if {$gate ne ""} {
        select top cell
        select area $gate
        lassign [select bbox] x1 y1 x2 y2
        set scale [cif scale out]
        set centre($name) [list [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}]]
        select clear
    }
}

proc place {name x y {orientation 0}} {
    global top centre
    lassign $centre($name) dx dy
    set dx [expr {$orientation eq "h" ? -$dx : $dx}]
    load $top
    box 0 0 0 0
    getcell $name $orientation child 0 0 parent [fmt [expr {$x - $dx}]]um [fmt [expr {$y - $dy}]]um
}

# Finger pitch and pad offsets of the generator's MOS layout
set pitch(short) 0.48
set pitch(long) 0.79
set pad_gap(pfet) 0.32
set pad_gap(nfet) 0.275

# The latch is mirrored about x = 19, net for net, so that no clock edge or switching wire
# couples more into one side than the other. A few hundred aF of imbalance on DP or DN gives an
# offset larger than the 1.2 mV decision. Every net stays on its own side in the channels, and
# the nets that cross (DP, DN, OUTP, OUTN, CLKB) cross over the VDD rail.
set axis 19.0
set crossing {DP DN OUTP OUTN}
set mirror_pairs {DP DN XP XN OUTN OUTP ON1 OP1 OUTP_L OUTN_R DP_L DN_R DN_L DP_R}

# Single devices: name x w left right gate
# PMOS rows have their gate contact below, NMOS above, so every stub runs away from its row.
set prow {
    MB1P  1.5  1   CK1  VDD  CLK
    MB2P  3.0  2   CK2  VDD  CK1
    MB3P  4.5  4   CLKB VDD  CK2
    MON2  9.5  1.5 OUTN ON1  OUTP
    MON1 11.0  1.5 ON1  VDD  DP
    MCPP 12.6  2   DP   XP   DN
    MLT  19.0  8   LT   VDD  CLKB
    MCPN 25.4  2   XN   DN   DP
    MOP1 27.0  1.5 VDD  OP1  DN
    MOP2 28.5  1.5 OP1  OUTP OUTN
}
set nrow {
    MB1N  1.5  0.5 CK1  VSS  CLK
    MB2N  3.0  1   CK2  VSS  CK1
    MB3N  4.5  2   CLKB VSS  CK2
    MON4  9.5  0.5 OUTN VSS  OUTP
    MON3 11.0  0.5 OUTN VSS  DP
    MCNP 12.6  1   VSS  DP   DN
    MRDP 15.0  0.5 DP   VSS  CLKB
    MRXP 17.8  0.5 XP   VSS  CLKB
    MRXN 20.2  0.5 VSS  XN   CLKB
    MRDN 23.0  0.5 VSS  DN   CLKB
    MCNN 25.4  1   DN   VSS  DP
    MOP3 27.0  0.5 VSS  OUTP DN
    MOP4 28.5  0.5 VSS  OUTP OUTN
}

# Latch input pair and preamplifier tail
set latch_p 16.0
set latch_n 22.0
set tail_x 33.5

# Risers on m3: net x, the channels they join, and whether they go over the VDD rail
set risers {
    CK1  2.25  {top gate bottom} 0
    CK2  3.75  {top gate bottom} 0
    CLKB 0.6   {top bottom}      1
    OUTP 7.9   {gate}            1
    OUTN 8.7   {top bottom}      1
    DP   10.2  {top gate bottom} 1
    DN   11.8  {gate}            1
    XP   15.04 {top bottom}      0
    CLKB 19.0  {gate}            1
    XN   22.96 {top bottom}      0
    DP   26.2  {gate}            1
    DN   27.8  {top gate bottom} 1
    OUTP 29.3  {top bottom}      1
    OUTN 30.1  {gate}            1
}

# A crossing net has a gate-channel piece on each side
proc piece {channel net x} {
    global crossing axis
    if {$channel eq "gate" && $net in $crossing} {
        return ${net}_[expr {$x < $axis ? "L" : "R"}]
    }
    return $net
}

# Preamplifier verticals on m3, left and right of the quad
set well_right 37.7
set xl(PS) 38.7
set xl(AP) 39.5
set xl(AN) 40.3
set quad_x0 43.1
set quad_pitch 3.4
set xr(AN) 55.9
set xr(AP) 56.7
set xr(INP) 57.5
set xr(INN) 58.3

# Channel terminals: the x of every stub and riser that lands on a track
set term(top) {}
set term(gate) {}
set term(bottom) {}
foreach {name x w left right gate} $prow {
    lappend term(top) $left [expr {$x - 0.22}] $right [expr {$x + 0.22}]
    lappend term(gate) [piece gate $gate $x] $x
}
foreach {name x w left right gate} $nrow {
    lappend term(bottom) $left [expr {$x - 0.22}] $right [expr {$x + 0.22}]
    lappend term(gate) [piece gate $gate $x] $x
}
for {set k 0} {$k <= 8} {incr k} {
    set net [expr {$k % 2 ? "PS" : "VDD"}]
    lappend term(top) $net [expr {$tail_x + ($k - 4) * $pitch(long)}]
}
lappend term(top) PS $xl(PS)
lappend term(gate) IB $tail_x IB [expr {$tail_x + 2.0}]
lappend term(gate) CLK 0.4
set lt_p [expr {$latch_p + 0.48}]
set lt_n [expr {$latch_n - 0.48}]
lappend term(top) LT $lt_p LT $lt_n
foreach {net x channels over} $risers {
    foreach channel $channels {
        lappend term($channel) [piece $channel $net $x] $x
    }
}

# Track assignment, packed from the left. A mirrored pair takes one track where its two spans are
# apart, else two neighbouring tracks with the tracks on either side kept empty over them.
proc allocate {terms} {
    global mirror_pairs
    set spans [dict create]
    foreach {net x} $terms {
        if {$net in {VDD VSS}} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set partner [dict create]
    foreach {first second} $mirror_pairs {
        if {[dict exists $spans $first] && [dict exists $spans $second]} {
            dict set partner $first $second
        }
    }
    set items {}
    dict for {net span} $spans {
        if {[lsearch -exact [dict values $partner] $net] >= 0} continue
        set low [lindex $span 0]
        if {[dict exists $partner $net]} {
            set other [dict get $partner $net]
            set low [expr {min($low, [lindex [dict get $spans $other] 0])}]
            lappend items [list $low $net $other]
        } else {
            lappend items [list $low $net]
        }
    }
    set used [dict create]
    set tracks [dict create]
    foreach item [lsort -real -index 0 $items] {
        set nets [lrange $item 1 end]
        set wanted [lmap net $nets {dict get $spans $net}]
        set overlap 0
        if {[llength $nets] == 2} {
            lassign $wanted first second
            set overlap [expr {[lindex $first 0] - 0.7 < [lindex $second 1] && [lindex $second 0] - 0.7 < [lindex $first 1]}]
        }
        for {set index 0} {1} {incr index} {
            set needs {}
            if {$overlap} {
                set union [list [expr {min([lindex $first 0], [lindex $second 0])}] [expr {max([lindex $first 1], [lindex $second 1])}]]
                foreach offset {-1 0 1 2} {
                    if {$index + $offset >= 0} {lappend needs [expr {$index + $offset}] $union}
                }
            } else {
                foreach span $wanted {lappend needs $index $span}
            }
            set free 1
            foreach {track span} $needs {
                lassign $span low high
                if {![dict exists $used $track]} continue
                foreach other [dict get $used $track] {
                    lassign $other other_low other_high
                    if {$low - 0.7 < $other_high && $other_low - 0.7 < $high} {set free 0}
                }
            }
            if {$free} break
        }
        foreach {track span} $needs {dict lappend used $track $span}
        if {$overlap} {
            dict set tracks [lindex $nets 0] $index
            dict set tracks [lindex $nets 1] [expr {$index + 1}]
        } else {
            foreach net $nets {dict set tracks $net $index}
        }
    }
    set count [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]
    return [list $tracks $spans $count]
}

lassign [allocate $term(top)] track(top) span(top) count(top)
lassign [allocate $term(gate)] track(gate) span(gate) count(gate)
lassign [allocate $term(bottom)] track(bottom) span(bottom) count(bottom)

# Row heights follow from the track counts
set track_pitch 0.6
set y_vss 5.0
set y_bottom0 [expr {$y_vss + 0.75}]
set y_nmos [expr {$y_bottom0 + ($count(bottom) - 1) * $track_pitch + 0.6}]
set y_gate0 [expr {$y_nmos + 2.0 + 0.39 + 0.45}]
set y_pmos [expr {$y_gate0 + ($count(gate) - 1) * $track_pitch + 0.885}]
set y_top0 [expr {$y_pmos + 8.0 + 0.6}]
set y_vdd [expr {$y_top0 + ($count(top) - 1) * $track_pitch + 0.75}]
set y_over(OUTN) [expr {$y_vdd + 1.0}]
set y_over(DP) [expr {$y_vdd + 2.2}]
set y_over(DN) [expr {$y_vdd + 2.8}]
set y_over(OUTP) [expr {$y_vdd + 4.0}]
set y_over(CLKB) [expr {$y_vdd + 6.6}]

proc track_y {channel net {x 0}} {
    global track y_bottom0 y_gate0 y_top0 track_pitch
    set index [dict get $track($channel) [piece $channel $net $x]]
    switch $channel {
        top {return [expr {$y_top0 + $index * $track_pitch}]}
        gate {return [expr {$y_gate0 + $index * $track_pitch}]}
        bottom {return [expr {$y_bottom0 + $index * $track_pitch}]}
    }
}

# Quad rows sit on the loads; AN and AP reach the latch over the quad
set quad_y2 15.2
set quad_y1 [expr {$quad_y2 + 13.6}]
set res_x 27.025
set res_y 2.0
set y_an [expr {$quad_y1 + 8.6 + 1.0}]
set y_ap [expr {$y_an + 0.6}]

# Device cells
set cells [dict create]
proc cell_for {kind w l nf topc botc} {
    global cells
    set key [list $kind $w $l $nf $topc $botc]
    if {![dict exists $cells $key]} {
        set name comparator_[string index $kind 0]fet[dict size $cells]
        device $name ${kind}_01v8 [list w $w l $l nf $nf guard 0 topc $topc botc $botc] $kind
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

# Stubs: m1 from a device terminal to its track, or to a rail
proc stub {channel net x y} {
    global y_vdd y_vss
    if {$net eq "VDD"} {
        vwire m1 $x $y $y_vdd 0.23
        return
    }
    if {$net eq "VSS"} {
        vwire m1 $x $y $y_vss 0.23
        return
    }
    set target [track_y $channel $net $x]
    set end [expr {$target > $y ? $target + 0.18 : $target - 0.18}]
    vwire m1 $x $y $end 0.23
    via1 $x $target
}

# Latch and clock rows
foreach {name x w left right gate} $prow {
    set cell [cell_for pfet $w 0.15 1 0 1]
    place $cell $x [expr {$y_pmos + $w / 2.0}] [expr {$x > $axis ? "h" : 0}]
    stub top $left [expr {$x - 0.22}] [expr {$y_pmos + $w - 0.1}]
    stub top $right [expr {$x + 0.22}] [expr {$y_pmos + $w - 0.1}]
    stub gate $gate $x [expr {$y_pmos - $pad_gap(pfet)}]
}
foreach {name x w left right gate} $nrow {
    set cell [cell_for nfet $w 0.15 1 1 0]
    place $cell $x [expr {$y_nmos + $w / 2.0}] [expr {$x > $axis ? "h" : 0}]
    stub bottom $left [expr {$x - 0.22}] [expr {$y_nmos + 0.1}]
    stub bottom $right [expr {$x + 0.22}] [expr {$y_nmos + 0.1}]
    stub gate $gate $x [expr {$y_nmos + $w + $pad_gap(nfet)}]
}

# Preamplifier tail, eight units as fingers
set cell [cell_for pfet 4 0.5 8 0 1]
place $cell $tail_x [expr {$y_pmos + 2.0}]
for {set k 0} {$k <= 8} {incr k} {
    set net [expr {$k % 2 ? "PS" : "VDD"}]
    stub top $net [expr {$tail_x + ($k - 4) * $pitch(long)}] [expr {$y_pmos + 3.9}]
}
set y_pad [expr {$y_pmos - $pad_gap(pfet)}]
hwire m1 $y_pad [expr {$tail_x - 3.0}] [expr {$tail_x + 3.0}] 0.23
stub gate IB $tail_x $y_pad

# Latch input pair, mirrored about the clocked tail, gates taken up from the outer ends
set cell [cell_for pfet 4 0.15 8 1 1]
foreach {x side gate orientation} [list $latch_p -1 AN 0 $latch_n 1 AP h] {
    place $cell $x [expr {$y_pmos + 2.0}] $orientation
    set join [expr {$x + 2.4 * $side}]
    set y_low [expr {$y_pmos - $pad_gap(pfet)}]
    set y_high [expr {$y_pmos + 4.0 + $pad_gap(pfet)}]
    hwire m1 $y_low [expr {$join - 0.115 * $side}] [expr {$x - 1.2 * $side - 0.145 * $side}] 0.23
    hwire m1 $y_high [expr {$join - 0.115 * $side}] [expr {$x - 1.68 * $side - 0.145 * $side}] 0.23
    vwire m1 $join [expr {$y_low - 0.115}] [expr {$y_high + 0.115}] 0.23
    stack $join $y_high
    set target [expr {$gate eq "AN" ? $y_an : $y_ap}]
    via2 $join $target
    vwire m3 $join [expr {$y_high - 0.2}] [expr {$target + 0.2}] 0.34
    set y_drain [expr {$y_pmos + 1.0}]
    set y_common [expr {$y_pmos + 3.0}]
    hwire m2 $y_drain [expr {$x - 2.12}] [expr {$x + 2.12}] 0.6
    hwire m2 $y_common [expr {$x - 2.12}] [expr {$x + 2.12}] 0.6
    for {set k 0} {$k <= 8} {incr k} {
        set column [expr {$x + ($k - 4) * $pitch(short)}]
        via1 $column [expr {$k % 2 ? $y_drain : $y_common}] 0.58
    }
}
hwire m2 $y_an [expr {$latch_p - 2.6}] [expr {$xl(AN) + 0.2}] 0.34
hwire m2 $y_ap [expr {$latch_n + 2.2}] [expr {$xl(AP) + 0.2}] 0.34

# LT risers from the pair's common straps
foreach x [list $lt_p $lt_n] {
    set y_common [expr {$y_pmos + 3.0}]
    set target [track_y top LT]
    via2 $x $y_common
    via2 $x $target
    vwire m3 $x [expr {$y_common - 0.2}] [expr {$target + 0.2}] 0.34
}

# Risers between channels, with a cut on every track and strap of their net
set over_span [dict create]
foreach {net x channels over} $risers {
    set points [lmap channel $channels {track_y $channel $net $x}]
    if {$net eq "XP" || $net eq "XN"} {
        lappend points [expr {$y_pmos + 1.0}]
    }
    if {$over} {
        lappend points $y_over($net)
        dict lappend over_span $net $x
    }
    foreach y $points {
        via2 $x $y
    }
    set low [tcl::mathfunc::min {*}$points]
    set high [tcl::mathfunc::max {*}$points]
    vwire m3 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.34
    set riser_top($net) [list $x $high]
}

# Crossings over the VDD rail; the CLKB wire runs as far each side of the axis
dict lappend over_span CLKB [expr {2 * $axis - 0.6}]
dict for {net xs} $over_span {
    hwire m2 $y_over($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.34
}
if {$y_an < $y_over(CLKB) + 1.5} {
    error "AN and AP wires run too close to the CLKB crossing"
}

# Channel tracks
foreach channel {top gate bottom} {
    dict for {net index} $track($channel) {
        lassign [dict get $span($channel) $net] low high
        hwire m2 [track_y $channel $net $low] [expr {$low - 0.2}] [expr {$high + 0.2}] 0.34
    }
}

# Rails, taps and the latch well
rect nwell 0.3 [expr {$y_pmos - 0.9}] $well_right [expr {$y_vdd + 0.45}]
tapstrip n 0.6 [expr {$well_right - 0.3}] $y_vdd
tapstrip p 0.6 [expr {$well_right - 0.3}] $y_vss

# Input pair quad, common centroid: row 1 ABBA, row 2 BAAB
set quad_rows [list $quad_y1 {A B B A} 1 $quad_y2 {B A A B} -1]
set straps {-5.0 AN -3.0 AP -1.0 PS 1.0 PS 3.0 AP 5.0 AN}
set cell [cell_for pfet 12 0.18 4 1 1]
set last_column 0
foreach {yc pattern direction} $quad_rows {
    foreach side $pattern position {0 1 2 3} {
        set xc [expr {$quad_x0 + $position * $quad_pitch}]
        place $cell $xc $yc
        set drain [expr {$side eq "A" ? "AN" : "AP"}]
        set gate [expr {$side eq "A" ? "INP" : "INN"}]
        set join [expr {$xc - 1.485}]
        hwire m1 [expr {$yc + 6.32}] [expr {$join - 0.115}] [expr {$xc + 0.865}] 0.23
        hwire m1 [expr {$yc - 6.32}] [expr {$join - 0.115}] [expr {$xc + 0.385}] 0.23
        set line [expr {$yc + $direction * ($gate eq "INP" ? 7.1 : 7.7)}]
        vwire m1 $join [expr {$yc - $direction * 6.435}] [expr {$line + $direction * 0.18}] 0.23
        via1 $join $line
        foreach {offset net} $straps {
            for {set k 0} {$k <= 4} {incr k} {
                set column [expr {$xc + ($k - 2) * $pitch(short)}]
                if {($k % 2 ? "PS" : $drain) eq $net} {
                    via1 $column [expr {$yc + $offset}] 0.58
                }
            }
        }
        set last_column [expr {$xc + 0.96}]
    }
    foreach {offset net} $straps {
        set y [expr {$yc + $offset}]
        set right [expr {$net eq "PS" ? $last_column + 0.3 : $xr($net) + 0.2}]
        hwire m2 $y [expr {$xl($net) - 0.2}] $right 0.6
        via2 $xl($net) $y
        if {$net ne "PS"} {via2 $xr($net) $y}
    }
    foreach net {INP INN} {
        set y [expr {$yc + $direction * ($net eq "INP" ? 7.1 : 7.7)}]
        hwire m2 $y [expr {$quad_x0 - 1.685}] [expr {$xr($net) + 0.2}] 0.34
        via2 $xr($net) $y
    }
}

# Quad well and its taps to PS
set quad_left [expr {$quad_x0 - 2.1}]
set quad_right [expr {$last_column + 1.05}]
set tap_high [expr {$quad_y1 + 8.6}]
set tap_low [expr {$quad_y2 - 8.6}]
rect nwell $quad_left [expr {$tap_low - 0.4}] $quad_right [expr {$tap_high + 0.4}]
foreach y [list $tap_high $tap_low] {
    tapstrip n [expr {$quad_left + 0.3}] [expr {$quad_right - 0.3}] $y
    hwire m1 $y [expr {$xl(PS) - 0.2}] [expr {$quad_left + 0.3}] 0.5
    stack $xl(PS) $y
}

# Quad verticals
set ps_track [track_y top PS]
vwire m3 $xl(PS) [expr {min($tap_low, $ps_track) - 0.3}] [expr {max($tap_high, $ps_track) + 0.3}] 0.34
via2 $xl(PS) $ps_track
vwire m3 $xl(AN) [expr {$quad_y2 - 5.2}] [expr {$y_an + 0.2}] 0.34
via2 $xl(AN) $y_an
vwire m3 $xl(AP) [expr {$quad_y2 - 3.2}] [expr {$y_ap + 0.2}] 0.34
via2 $xl(AP) $y_ap
foreach net {INP INN} offset {7.1 7.7} {
    vwire m3 $xr($net) [expr {$quad_y2 - $offset - 0.2}] [expr {$quad_y1 + $offset + 0.2}] 0.34
}

# Preamplifier loads, matched and side by side, with the outputs at the quad end
# The contacts sit 1 um beyond each end of the body, and the two bars 0.83 um apart
set cell comparator_loads
set load_length 41.25
device $cell res_high_po_0p35 [list l $load_length nx 2 guard 1 viagl 100 viagr 100]
place $cell $res_x $res_y 90
set end_right [expr {$res_x + $load_length / 2.0 + 1.0}]
set end_left [expr {$res_x - $load_length / 2.0 - 1.0}]
foreach net {AN AP} y [list [expr {$res_y - 0.415}] [expr {$res_y + 0.415}]] {
    via1 $end_right $y
    hwire m2 $y [expr {$end_right - 0.2}] [expr {$xr($net) + 0.2}] 0.34
    via2 $xr($net) $y
    vwire m3 $xr($net) [expr {$y - 0.2}] [expr {$quad_y1 + ($net eq "AN" ? 5.2 : 3.2)}] 0.34
}
rect m1 [expr {$end_left - 0.3}] [expr {$res_y - 0.9}] [expr {$end_left + 0.3}] $y_vss

# Ports
pin VDD m1 1.0 [expr {$y_vdd + 0.18}]
pin VSS m1 1.0 [expr {$y_vss + 0.18}]
pin CLK m2 0.4 [track_y gate CLK]
pin IB m2 [expr {$tail_x + 2.0}] [track_y gate IB]
foreach net {OUTP OUTN} {
    lassign $riser_top($net) x y
    pin $net m3 $x [expr {$y + 0.17}]
}
pin INP m3 $xr(INP) $quad_y1
pin INN m3 $xr(INN) $quad_y1

# Write the GDS
load $top
select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
