# Sense row layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force sense_amp.mag sense_row.mag sense_row.gds

# Tile geometry in um: pad column, diffusion and tracks
set pitch 6.0
set margin 0.105
set lanes {0.205 0.615 1.025 1.435}
set pad_x [expr {1.435 - 0.15}]
set x_diff [expr {$pad_x + 0.30 + 0.18}]
set x_end [expr {$pitch - $margin}]
set stack_gap 0.30
set well_gap 0.80
set band 3.2
set row_pitch 0.52
set dummy_width 0.5

# Nets that join a switch's drain to its capacitor's gate with a short Metal1 link of their own
set local_nets {CAP0 CAP1 CAP2 CAP3}

# Metal1 plate on weight 8's drain, toward its capacitor, in um from the strip's centre. The
# lower weights carry about 0.4 fF of link each outside their units, and without the plate the
# code steps back from 7 to 8.
set plates {CAP3 1.04}

set m2_tracks {}
for {set x [expr {$x_diff + 0.25}]} {$x + 0.10 <= $x_end + 1e-6} {set x [expr {$x + 0.41}]} {
    lappend m2_tracks $x
}
set m4_tracks {}
for {set x 0.205} {$x + 0.10 <= $x_end + 1e-6} {set x [expr {$x + 0.41}]} {
    lappend m4_tracks $x
}

# The sign line runs the whole height on the last Metal4 track
set ts_x [lindex $m4_tracks end]
set m4_tracks [lrange $m4_tracks 0 end-1]

set row_nets {SAE TH}
set power_nets {VDD VSS}

# Generic names of one half, for the X side and the Y side
array set side_X {S X O Y OUT OUTM OTHER OUTP OB OMB QA QI QB QBI SIGN TS
    IN_S INP IN_O INN OFF OFFX OFFGATE VSS QPD VDD QND VSS
    EN0 ENX_N0 EN1 ENX_N1 EN2 ENX_N2 EN3 ENX_N3 ENH ENX_NH
    CAP0 CX0 CAP1 CX1 CAP2 CX2 CAP3 CX3 CAPH CXH}
array set side_Y {S Y O X OUT OUTP OTHER OUTM OB OPB QA QBI QB QI SIGN TSB
    IN_S INN IN_O INP OFF OFFY OFFGATE VDD QPD QP QND Q
    EN0 ENY_N0 EN1 ENY_N1 EN2 ENY_N2 EN3 ENY_N3 ENH ENY_NH
    CAP0 CY0 CAP1 CY1 CAP2 CY2 CAP3 CY3 CAPH CYH}

# Pairs that change sides at the centre line, and nets that run straight across.
# Each pair's tracks stand two apart, and the one between carries the crossing.
set pairs {{S O m2} {OUT OTHER m2} {QA QB m2} {IN_S IN_O m4}}

# Rows of each pair's crossing, keyed by its first net: the first net steps onto the spare
# track at y1 and on to the other's track at y3, the second one jumps across at y2. With y2
# at -y3, both nets run the same length on the track beside the next pair, one on either
# side of the line. X and Y step farther out than OUTM and OUTP, so that X meets OUTP
# and Y meets OUTM for the same length across the tracks between the two pairs.
set h [expr {$row_pitch / 2.0}]
set cross_rows [dict create \
    S [list [expr {-7 * $h}] [expr {-5 * $h}] [expr {5 * $h}]] \
    OUT [list [expr {-3 * $h}] [expr {-$h}] $h] \
    QA [list [expr {-3 * $h}] [expr {-$h}] $h] \
    IN_S [list [expr {-3 * $h}] [expr {-$h}] $h]]
set through {TAIL TM0 TM1 TM2 TM3}
set outer_exits {QPD QND QA SIGN}

# Stack list of one half, from the centre line outward. A stack is
# {kind width islands regions gates}: regions name the source and drain nets
# ("-" for a shared diffusion with no contact), gates are {net length}.
# Dummies tie gate, source and drain to one net.
proc half {side} {
    set list {}

    # input pair and tail, interdigitated with the other half, dummies at both ends
    lappend list {n 1.5 1 {TAIL TAIL O TAIL S TAIL TAIL VSS}
        {{TAIL 0.75} {IN_O 0.75} {IN_O 0.75} {IN_S 0.75} {IN_S 0.75} {TAIL 0.75} {SAE 0.13}}}

    # cross-coupled NMOS, interdigitated with the other half
    lappend list {n 1.0 1 {O O OTHER O O} {{O 0.5} {OUT 0.5} {OUT 0.5} {O 0.5}}}
    lappend list {n 1.0 1 {S S OUT S S} {{S 0.5} {OTHER 0.5} {OTHER 0.5} {S 0.5}}}

    # fixed load and the buffer's pull-down
    lappend list {n 3.0 1 {VSS VSS VSS} {{S 1.0} {S 1.0}}}
    lappend list {n 0.4 1 {VSS OB} {{OUT 0.13}}}
    lappend list {tie p}

    # cross-coupled PMOS, resets, buffer, latch half and Q driver slot
    lappend list {well n}
    lappend list {tie n}
    lappend list {p 1.0 1 {VDD OUT} {{OTHER 0.26}}}
    lappend list {p 0.5 1 {S VDD OUT} {{SAE 0.13} {SAE 0.13}}}
    lappend list {p 1.0 1 {VDD OB} {{OUT 0.13}}}
    lappend list {p 1.2 1 {VDD - QB} {{OB 0.13} {QA 0.13}}}
    lappend list {p 3.0 1 {VDD QPD} {{OB 0.13}}}
    lappend list {tie n}
    lappend list {well p}
    lappend list {tie p}
    lappend list {n 0.6 1 {VSS QB} {{OB 0.13}}}
    lappend list {n 0.3 1 {QB VSS} {{QA 0.13}}}
    lappend list {n 1.0 1 {VSS QND} {{OB 0.13}}}

    # trim decoders
    lappend list {n 0.3 1 {EN0 - VSS - EN1} {{SIGN 0.13} {TM0 0.13} {TM1 0.13} {SIGN 0.13}}}
    lappend list {n 0.3 1 {EN2 - VSS - EN3} {{SIGN 0.13} {TM2 0.13} {TM3 0.13} {SIGN 0.13}}}
    lappend list {n 0.3 1 {ENH - VSS} {{SIGN 0.13} {TH 0.13}}}

    # A shorted dummy on S in the Y half, on VSS in the X half: it stands for the wire of the
    # built-in offset's node, which the switch that is on in the X half hangs on X
    set net [expr {$side eq "Y" ? "S" : "VSS"}]
    lappend list [list n $::dummy_width 1 [list $net $net] [list [list $net 0.13]]]
    lappend list {tie p}
    lappend list {well n}
    lappend list {tie n}
    lappend list {p 0.3 1 {VDD EN0 VDD EN1 VDD EN2 VDD EN3 VDD ENH VDD}
        {{SIGN 0.13} {TM0 0.13} {TM1 0.13} {SIGN 0.13} {SIGN 0.13} {TM2 0.13} {TM3 0.13} {SIGN 0.13} {SIGN 0.13} {TH 0.13}}}

    # the half-step switch, then each trim switch with its drain at a well's edge and its
    # capacitor just across it, one diffusion for each unit
    lappend list {p 0.15 1 {CAPH S} {{ENH 0.13}}}
    lappend list {p 0.15 1 {S CAP0} {{EN0 0.13}}}
    lappend list {well p}
    lappend list {n 0.15 1 {VSS VSS} {{CAP0 0.13}}}
    lappend list {tie p}
    lappend list {n 0.15 2 {VSS VSS} {{CAP1 0.13}}}
    lappend list {well n}
    lappend list {p 0.15 2 {CAP1 S} {{EN1 0.13}}}
    lappend list {tie n}
    lappend list {p 0.15 4 {S CAP2} {{EN2 0.13}}}
    lappend list {well p}
    lappend list {n 0.15 4 {VSS VSS} {{CAP2 0.13}}}
    lappend list {tie p}
    lappend list {n 0.15 8 {VSS VSS} {{CAP3 0.13}}}
    lappend list {well n}
    lappend list {p 0.15 8 {CAP3 S} {{EN3 0.13}}}
    lappend list {tie n}

    # the built-in offset, its capacitor across the well's edge from its switch
    lappend list {p 0.15 1 {S OFF} {{OFFGATE 0.13}}}
    lappend list {well p}
    lappend list {n 0.15 1 {VSS VSS} {{OFF 0.13}}}
    lappend list {tie p}
    return $list
}

# Beyond the Y end: the Q driver and the sign inverter
set y_end {
    {well n} {tie n}
    {p 3.0 1 {QP Q} {{QBI 0.13}}}
    {p 0.3 1 {VDD TSB} {{TS 0.13}}}
    {tie n} {well p} {tie p}
    {n 1.0 1 {VSS Q} {{QBI 0.13}}}
    {n 0.3 1 {VSS TSB} {{TS 0.13}}}
    {tie p}
}

# Beyond the X end: the rails that tie the X half's Q driver slot
set x_end_list {{well n} {tie n} {well p} {tie p}}

# Drawing primitives; flip mirrors every shape about the centre line
set flip 0
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$::flip} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc jog {x1 x2 y} {
    set a [expr {min($x1, $x2) - 0.145}]
    set b [expr {max($x1, $x2) + 0.145}]
    if {$b - $a < 0.72} { set b [expr {$a + 0.72}] }
    rect m3 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
}

# Region lengths: end and inner diffusions, wider where a narrow finger needs a dogbone
proc lengths {width} {
    if {$width < 0.30} { return {0.37 0.44} }
    return {0.34 0.38}
}

proc stack_height {item} {
    lassign $item kind width islands regions gates
    lassign [lengths $width] end inner
    set height [expr {2 * $end + ([llength $regions] - 2) * $inner}]
    foreach gate $gates { set height [expr {$height + [lindex $gate 1]}] }
    return $height
}

# Draw one stack with its bottom at y0; regions and gates run upward.
# The diffusion starts at x_diff, the gate contacts sit on the pad column to
# its left, and each source or drain strip reaches right to its net's track.
# Records region points and gate groups for the router.
proc draw_stack {item y0} {
    global x_diff x_end pad_x
    upvar #0 points points groups groups strips strips
    lassign $item kind width islands regions gates
    lassign [lengths $width] end inner
    set dogbone [expr {$width < 0.30}]
    set wide [expr {max($width, 0.30)}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set count [llength $regions]

    # Lay out the region and gate spans
    set y $y0
    set spans {}
    set gate_spans {}
    for {set i 0} {$i < $count} {incr i} {
        set length [expr {($i == 0 || $i == $count - 1) ? $end : $inner}]
        lappend spans [list $y [expr {$y + $length}]]
        set y [expr {$y + $length}]
        if {$i < $count - 1} {
            set l [lindex $gates $i 1]
            lappend gate_spans [list $y [expr {$y + $l}]]
            set y [expr {$y + $l}]
        }
    }
    set top $y

    # Draw the diffusion islands
    set right 0
    for {set k 0} {$k < $islands} {incr k} {
        set left [expr {$x_diff + $k * ($wide + 0.21)}]
        set centre [expr {$left + $wide / 2.0}]
        set right [expr {$centre + $width / 2.0}]
        rect $diff [expr {$centre - $width / 2.0}] $y0 $right $top
        if {!$dogbone} continue
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $spans $i] ya yb
            set wa [expr {$i == 0 ? $ya : $ya + 0.07}]
            set wb [expr {$i == $count - 1 ? $yb : $yb - 0.07}]
            rect $diff $left $wa [expr {$left + $wide}] $wb
        }
    }

    # Draw the gates with their contact pads
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $gate_spans $i] ga gb
        set centre [expr {($ga + $gb) / 2.0}]
        rect poly $pad_x $ga [expr {$right + 0.18}] $gb
        rect poly $pad_x [expr {min($ga, $centre - 0.15)}] [expr {$pad_x + 0.30}] [expr {max($gb, $centre + 0.15)}]
        rect pc [expr {$pad_x + 0.07}] [expr {$centre - 0.08}] [expr {$pad_x + 0.23}] [expr {$centre + 0.08}]
        rect m1 $pad_x [expr {$centre - 0.15}] [expr {$pad_x + 0.30}] [expr {$centre + 0.15}]
        set net [lindex $gates $i 0]
        if {$net in $::local_nets} {
            lappend ::local_gates [list $net $centre]
            continue
        }
        if {$i > 0 && [lindex $gates [expr {$i - 1}] 0] eq $net} {
            lset groups end 1 [concat [lindex $groups end 1] $centre]
        } else {
            lappend groups [list $net [list $centre]]
        }
    }

    # Contact the sources and drains
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $regions $i]
        if {$net eq "-"} continue
        lassign [lindex $spans $i] ya yb
        if {$i == 0} {
            set cy [expr {$yb - ($dogbone ? 0.14 : 0.11) - 0.08}]
        } elseif {$i == $count - 1} {
            set cy [expr {$ya + ($dogbone ? 0.14 : 0.11) + 0.08}]
        } else {
            set cy [expr {($ya + $yb) / 2.0}]
        }
        for {set k 0} {$k < $islands} {incr k} {
            set left [expr {$x_diff + $k * ($wide + 0.21)}]
            rect $contact [expr {$left + 0.07}] [expr {$cy - 0.08}] [expr {$left + $wide - 0.07}] [expr {$cy + 0.08}]
        }
        set last [expr {$x_diff + ($islands - 1) * ($wide + 0.21) + $wide - 0.02}]
        if {$net in $::local_nets} {
            if {$i != 0 && $i != $count - 1} { error "the drain of $net must end its stack" }
            rect m1 $x_diff [expr {$cy - 0.11}] [expr {max($last, $x_diff + 0.41)}] [expr {$cy + 0.11}]
            lappend ::local_drains [list $net $cy [expr {$i == 0 ? -1 : 1}] [expr {max($last, $x_diff + 0.41)}]]
            continue
        }
        lappend strips [list $net $cy $last]
        lappend points [list $net $cy region]
    }
    return $top
}

# Join each local drain to its capacitor's gate pad: a bridge off the drain's strip on the side
# away from the switch's gate, clear of that gate's pad, and a Metal1 line down the pad column.
# A drain listed in plates also gets its plate.
proc link {} {
    global pad_x x_diff
    foreach drain $::local_drains {
        lassign $drain net cy dir right
        if {[dict exists $::plates $net]} {
            set edge [expr {$cy + $dir * [dict get $::plates $net]}]
            rect m1 $x_diff [expr {min($cy, $edge)}] $right [expr {max($cy, $edge)}]
        }
        set gate [lsearch -inline -index 0 $::local_gates $net]
        if {$gate eq ""} { error "no capacitor gate for $net" }
        set gc [lindex $gate 1]
        if {($gc - $cy) * $dir < 0} { error "the capacitor of $net lies on its switch's side" }
        set near [expr {$cy + $dir * 0.045}]
        set far [expr {$cy + $dir * 0.245}]
        rect m1 [expr {$pad_x + 0.05}] [expr {min($near, $far)}] [expr {$x_diff + 0.2}] [expr {max($near, $far)}]
        rect m1 [expr {$pad_x + 0.05}] [expr {min($far, $gc)}] [expr {$pad_x + 0.25}] [expr {max($far, $gc)}]
    }
}

# Substrate or well tie row across the whole tile
proc draw_tie {kind y0} {
    global pitch
    upvar #0 rails rails
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set cy [expr {$y0 + 0.15}]
    rect $diff 0.30 $y0 [expr {$pitch - 0.30}] [expr {$y0 + 0.30}]
    rect $contact 0.37 [expr {$cy - 0.08}] [expr {$pitch - 0.37}] [expr {$cy + 0.08}]
    rect m1 0 [expr {$cy - 0.15}] $pitch [expr {$cy + 0.15}]
    lappend rails [list [expr {$kind eq "n" ? "VDD" : "VSS"}] $cy]
    lappend ::rail_lines [list [expr {$kind eq "n" ? "VDD" : "VSS"}] [expr {$::flip ? -$cy : $cy}]]
    return [expr {$y0 + 0.30}]
}

# Place items downward from y0, each one's first region nearest y0; returns the far edge
proc place {items y0} {
    global stack_gap well_gap pitch
    set y $y0
    set well p
    set well_start $y0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "well"} {
            if {$well eq "n"} { rect nwell 0 [expr {$y - 0.40}] $pitch $well_start }
            set y [expr {$y - $well_gap}]
            set well_start [expr {$y + 0.40}]
            set well [lindex $item 1]
            continue
        }
        set height [expr {$kind eq "tie" ? 0.30 : [stack_height $item]}]
        set bottom [expr {$y - $height}]
        if {$kind eq "tie"} {
            draw_tie [lindex $item 1] $bottom
        } else {
            lassign $item k w i regions gates
            draw_stack [list $k $w $i [lreverse $regions] [lreverse $gates]] $bottom
        }
        set y [expr {$bottom - $stack_gap}]
    }
    set edge [expr {$y + $stack_gap}]
    if {$well eq "n"} { rect nwell 0 [expr {$edge - 0.40}] $pitch $well_start }
    return $edge
}

# Interval of a net's points on one vertical track, at least 0.72 um long
proc span {lo hi} {
    set lo [expr {$lo - 0.145}]
    set hi [expr {$hi + 0.145}]
    if {$hi - $lo < 0.72} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.36}]
        set hi [expr {$mid + 0.36}]
    }
    return [list $lo $hi]
}

# Give each interval the first track that is free over it; fixed gives some keys their track
proc assign {intervals tracks what {fixed {}} {reserved {}}} {
    set busy {}
    foreach track $tracks { lappend busy {} }
    foreach entry $reserved {
        lassign $entry x lo hi
        set t [lsearch -real $tracks $x]
        if {$t >= 0} { lset busy $t [concat [lindex $busy $t] [list [list $lo $hi]]] }
    }
    set result {}
    set pinned {}
    set loose {}
    foreach interval $intervals {
        if {[dict exists $fixed [lindex $interval 0]]} { lappend pinned $interval } else { lappend loose $interval }
    }
    foreach interval [concat $pinned [lsort -real -index 1 $loose]] {
        lassign $interval key lo hi
        set choices [expr {[dict exists $fixed $key] ? [list [lsearch -real $tracks [dict get $fixed $key]]] : [lsearch -all $tracks *]}]
        set chosen -1
        foreach t $choices {
            if {$t < 0} continue
            set clear 1
            foreach used [lindex $busy $t] {
                lassign $used a b
                if {$lo < $b + 0.21 && $a < $hi + 0.21} { set clear 0; break }
            }
            if {$clear} { set chosen $t; break }
        }
        if {$chosen < 0} { error "no free $what track for $key at [format %.2f $lo] um" }
        lset busy $chosen [concat [lindex $busy $chosen] [list [list $lo $hi]]]
        lappend result [list $key [lindex $tracks $chosen] $lo $hi]
    }
    return $result
}

# Route the points, groups and rails gathered by place. Points at exits
# stretch tracks to the section's edges; fixed pins keys to tracks.
# Returns {net layer x lo hi} for every track and lane.
proc route {exits fixed {late {}} {reserved {}}} {
    global lanes pad_x pitch m2_tracks m4_tracks row_nets power_nets
    upvar #0 points points groups groups rails rails
    set drawn {}

    # Give each gate group a Metal2 lane, then a Metal3 jog at its first gate
    set lane_spans {}
    set index 0
    foreach group $groups {
        set ys [lsort -real [lindex $group 1]]
        lappend lane_spans [concat $index [span [lindex $ys 0] [lindex $ys end]]]
        incr index
    }
    set jogs {}
    set gate_points {}
    foreach entry [assign $lane_spans [lreverse $lanes] lane] {
        lassign $entry index x lo hi
        lassign [lindex $groups $index] net ys
        rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
        lappend drawn [list $net m2 $x $lo $hi]
        foreach y $ys {
            via via1 $x $y
            if {abs($x - ($pad_x + 0.15)) > 1e-6} {
                rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] $pad_x [expr {$y + 0.11}]
            }
        }
        set y [lindex [lsort -real $ys] 0]
        if {$net in $row_nets} {
            via via2 $x $y
            rect m3 0 [expr {$y - 0.1}] $pitch [expr {$y + 0.1}]
            lappend ::row_lines [list $net [expr {$::flip ? -$y : $y}]]
        } else {
            lappend jogs [list $net $x $y]
            lappend gate_points [list $net $y gate]
        }
    }

    # Gather every net's points; power points go to their nearest rail
    set all [concat $points $gate_points $exits $late]
    array set region_nets {}
    foreach point $all {
        lassign $point net y how
        if {$how in {region edge2} || [string match rail:* $how]} { set region_nets($net) 1 }
    }
    array set keys {}
    foreach point $all {
        lassign $point net y how
        set key $net
        if {$net in $power_nets} {
            set best {}
            foreach rail $rails {
                lassign $rail rail_net rail_y
                if {$rail_net ne $net} continue
                if {$best eq "" || abs($rail_y - $y) < abs($best - $y)} { set best $rail_y }
            }
            set key [list $net $best]
            lappend keys($key) [list $best rail]
        }
        lappend keys($key) [list $y $how]
    }

    # Draw the tracks: Metal2 for nets with sources or drains, Metal4 for gate-only nets
    set m2_spans {}
    set m4_spans {}
    foreach key [array names keys] {
        set ys [lsort -real -unique [lmap point $keys($key) {lindex $point 0}]]
        if {[llength $ys] < 2} continue
        set interval [concat [list $key] [span [lindex $ys 0] [lindex $ys end]]]
        if {[info exists region_nets([lindex $key 0])]} {
            lappend m2_spans $interval
        } else {
            lappend m4_spans $interval
        }
    }
    foreach {layer spans tracks} [list m2 $m2_spans $m2_tracks m4 $m4_spans $m4_tracks] {
        foreach entry [assign $spans $tracks $layer $fixed [expr {$layer eq "m2" ? $reserved : {}}]] {
            lassign $entry key x lo hi
            set net [lindex $key 0]
            rect $layer [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
            lappend drawn [list $net $layer $x $lo $hi]
            foreach point $keys($key) {
                lassign $point y how
                if {$how eq "region" || $how eq "rail" || $how eq "rail:$::offgate_net"} { via via1 $x $y }
            }
            foreach j $jogs {
                lassign $j jog_net lane_x y
                if {$jog_net ne $net || [lsearch -real -index 0 $keys($key) $y] < 0} continue
                jog $lane_x $x $y
                via via2 $lane_x $y
                via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y
            }
        }
    }

    # Metal1 strips of the sources and drains, each as far as its own track
    foreach strip $::strips {
        lassign $strip net y right
        foreach track $drawn {
            lassign $track name layer x lo hi
            if {$name eq $net && $layer eq "m2" && $lo <= $y && $y <= $hi} { set right [expr {max($right, $x + 0.15)}] }
        }
        set right [expr {max($right, $::x_diff + 0.41)}]
        rect m1 $::x_diff [expr {$y - 0.11}] $right [expr {$y + 0.11}]
    }
    return $drawn
}

# Draw one half below the centre line with generic net names, and mirrored
# above it for the Y side, so both sides carry the same devices and wiring
proc draw_half {side} {
    global band outer_exits pairs through
    set ::flip [expr {$side eq "Y"}]
    set ::points {}
    set ::groups {}
    set ::rails {}
    set ::strips {}
    set ::local_drains {}
    set ::local_gates {}
    set edge [place [half $side] [expr {-$band}]]
    link

    # Let nets leave at the centre line or at the outer edge
    set exits {}
    foreach pair $pairs {
        foreach net [lrange $pair 0 1] { lappend exits [list $net [expr {-$band}] [expr {[lindex $pair 2] eq "m2" ? "edge2" : "exit"}]] }
    }
    foreach net $through { lappend exits [list $net [expr {-$band}] exit] }
    foreach net $outer_exits { lappend exits [list $net $edge exit] }

    # the offset switch's gate reaches both rails beside it, and only its own side's is tied
    set ::offgate_net [set ::side_${side}(OFFGATE)]
    set late {}
    foreach group $::groups {
        if {[lindex $group 0] ne "OFFGATE"} continue
        set y [lindex $group 1 0]
        foreach net {VDD VSS} {
            set best {}
            foreach rail $::rails {
                lassign $rail rail_net rail_y
                if {$rail_net eq $net && ($best eq "" || abs($rail_y - $y) < abs($best - $y))} { set best $rail_y }
            }
            lappend late [list OFFGATE $best rail:$net]
        }
    }
    set fixed {}
    # The Q driver's tracks (Q and QP in the Y half, VSS and VDD in the X half) run among the
    # trim lines, away from S; the built-in offset's node runs on S's track below S
    foreach net {S O OUT OTHER TAIL QB QA QND QPD OFF} index {0 2 3 5 6 7 9 5 3 0} { dict set fixed $net [lindex $::m2_tracks $index] }
    foreach net {IN_S IN_O TM0 TM1 TM2 TM3} index {1 3 5 6 7 8} { dict set fixed $net [lindex $::m4_tracks $index] }
    set reserved [list [guard_span]]
    set tracks [route $exits $fixed $late $reserved]
    shield $tracks
    guard $reserved
    set ::flip 0
    return [list $edge $tracks]
}

# A VSS wire on the TAIL track below TAIL, where OTHER and QB face each other across it:
# without it the output couples to the latch node of the other side, whose state is the last
# decision's. It reaches the nearest VSS rail in its span.
proc shield {tracks} {
    set x [lindex $::m2_tracks 6]
    set top {}
    set bottom {}
    foreach track $tracks {
        lassign $track net layer tx lo hi
        if {$layer ne "m2"} continue
        if {$net eq "TAIL" && abs($tx - $x) < 1e-6} { set top [expr {$lo - 0.21}] }
        if {($net eq "OTHER" && abs($tx - [lindex $::m2_tracks 5]) < 1e-6) || ($net eq "QB" && abs($tx - [lindex $::m2_tracks 7]) < 1e-6)} {
            lappend bottom $lo
        }
    }
    set bottom [tcl::mathfunc::max {*}$bottom]
    foreach track $tracks {
        lassign $track net layer tx lo hi
        if {$layer eq "m2" && abs($tx - $x) < 1e-6 && $hi < $top && $hi + 0.21 > $bottom} { set bottom [expr {$hi + 0.21}] }
    }
    set rail {}
    foreach entry $::rails {
        lassign $entry net y
        if {$net eq "VSS" && $y > $bottom + 0.145 && $y < $top - 0.145} { set rail $y }
    }
    if {$rail eq ""} { error "no VSS rail in the shield's span [format %.2f $bottom] to [format %.2f $top] um" }
    rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    via via1 $x $rail
}

# Span of the VSS wire beside S's track, from the first trim switch to the built-in
# offset's node. The enable lines of the trim switches would run there otherwise, and their
# coupling to S (6 fF) moves the offset with the sign line, which sets how hard each one is held.
proc guard_span {} {
    set top {}
    set bottom {}
    foreach group $::groups {
        lassign $group net ys
        foreach y $ys {
            if {[string match EN? $net] && ($top eq "" || $y > $top)} { set top $y }
        }
    }
    foreach point $::points {
        lassign $point net y
        if {$net in {S OFF} && ($bottom eq "" || $y < $bottom)} { set bottom $y }
    }
    return [list [lindex $::m2_tracks 1] [expr {$bottom - 0.45}] [expr {$top + 0.45}]]
}

# Draw the VSS wire on its reserved span and tie it to every VSS rail that it crosses
proc guard {reserved} {
    foreach entry $reserved {
        lassign $entry x lo hi
        set ties 0
        foreach rail $::rails {
            lassign $rail net y
            if {$net eq "VSS" && $y > $lo + 0.145 && $y < $hi - 0.145} {
                via via1 $x $y
                incr ties
            }
        }
        if {!$ties} { error "no VSS rail in the guard's span [format %.2f $lo] to [format %.2f $hi] um" }
        rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    }
}

# Track of net that reaches y, from a list that route returned
proc track_at {tracks net y} {
    foreach track $tracks {
        lassign $track name layer x lo hi
        if {$name eq $net && $lo <= $y + 1e-6 && $y <= $hi + 1e-6} { return [list $layer $x] }
    }
    error "no track of $net reaches [format %.2f $y] um"
}

proc segment {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
}

proc crossing_via {layer x y} {
    via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y
}

proc draw_tile {} {
    global band pairs through m2_tracks m4_tracks ts_x row_pitch y_end x_end_list stack_gap outer_exits
    set ::row_lines {}
    set ::ports {}
    lassign [draw_half X] edge tracks
    draw_half Y

    # band at the centre line: pairs cross over through a spare track, the rest run straight
    set used {}
    foreach net [concat [join [lmap pair $pairs {lrange $pair 0 1}]] $through] {
        lappend used [lindex [track_at $tracks $net [expr {-$band}]] 1]
    }
    foreach pair $pairs {
        lassign $pair a b layer
        lassign [dict get $::cross_rows $a] y1 y2 y3
        set p [lindex [track_at $tracks $a [expr {-$band}]] 1]
        set q [lindex [track_at $tracks $b [expr {-$band}]] 1]
        set r [expr {($p + $q) / 2.0}]
        if {abs(abs($p - $q) - 0.82) > 1e-6 || [lsearch -real $used $r] >= 0} {
            error "the pair $a and $b needs one free track between its own at the centre line"
        }
        segment $layer $p [expr {-$band}] $y1
        jog $p $r $y1
        crossing_via $layer $p $y1
        crossing_via $layer $r $y1
        segment $layer $r $y1 $y3
        jog $r $q $y3
        crossing_via $layer $r $y3
        crossing_via $layer $q $y3
        segment $layer $q $y3 $band
        segment $layer $q [expr {-$band}] $y2
        jog $q $p $y2
        crossing_via $layer $q $y2
        crossing_via $layer $p $y2
        segment $layer $p $y2 $band
    }
    foreach net $through {
        lassign [track_at $tracks $net [expr {-$band}]] layer x
        segment $layer $x [expr {-$band}] $band
    }

    # a substrate tie on the centre line keeps the core's N+ within reach of one
    draw_tie p -0.15

    # ports of the tile on its own metal
    foreach {net name} {IN_S INP IN_O INN TM0 TM0 TM1 TM1 TM2 TM2 TM3 TM3} {
        lassign [track_at $tracks $net [expr {-$band}]] layer x
        lappend ::ports [list $name $layer $x [expr {-$band - 0.5}]]
    }
    lappend ::ports [list TS m4 $ts_x 0]
    foreach net $outer_exits {
        set exit($net) [lindex [track_at $tracks $net $edge] 1]
    }

    # beyond the X end: the Q driver slot tied to the rails, the sign line handed to its own track
    set ::points {}
    set ::groups {}
    set ::rails {}
    set ::strips {}
    set bottom [place $x_end_list [expr {$edge - $stack_gap}]]
    foreach rail $::rails {
        lassign $rail net y
        set net [expr {$net eq "VDD" ? "QPD" : "QND"}]
        segment m2 $exit($net) $edge $y
        via via1 $exit($net) $y
    }
    set ts_y [lindex $::rails 0 1]
    segment m4 $exit(SIGN) $edge $ts_y
    jog $exit(SIGN) $ts_x $ts_y
    via via3 $exit(SIGN) $ts_y
    via via3 $ts_x $ts_y

    # beyond the Y end: Q driver and sign inverter
    set ::flip 1
    set ::points {}
    set ::groups {}
    set ::rails {}
    set ::strips {}
    set top [place $y_end [expr {$edge - $stack_gap}]]
    set tsb_y [lindex $::rails 1 1]
    set exits [list [list QP $edge edge2] [list Q $edge edge2] [list QBI $edge edge2] [list TS $edge exit] [list TSB $tsb_y edge2]]
    set fixed [dict create QP $exit(QPD) Q $exit(QND) QBI $exit(QA) TS $ts_x]
    set saved $m4_tracks
    set ::m4_tracks [concat $m4_tracks [list $ts_x]]
    set end_tracks [route $exits $fixed]
    set ::m4_tracks $saved
    lassign [track_at $end_tracks TSB $tsb_y] layer tsb_x
    segment m4 $exit(SIGN) $edge $tsb_y
    jog $tsb_x $exit(SIGN) $tsb_y
    via via2 $tsb_x $tsb_y
    via via3 $exit(SIGN) $tsb_y
    lassign [track_at $end_tracks Q $edge] layer q_x
    set ::flip 0
    lappend ::ports [list Q m2 $q_x [expr {-$edge}]]

    # the sign line from the X end to the Y end
    segment m4 $ts_x $ts_y [expr {-$edge}]
    return [list $bottom [expr {-$top}]]
}

# Tile
set rail_lines {}
load sense_amp -force
set extent [draw_tile]
puts "tile: $pitch um wide, [format %.2f [expr {[lindex $extent 1] - [lindex $extent 0]}]] um high"
save sense_amp

# Row: eight tiles at the column pitch
set tiles 8
set width [expr {$tiles * $pitch}]
load sense_row -force
for {set k 0} {$k < $tiles} {incr k} {
    box values [um [expr {$k * $pitch}]] 0um [um [expr {$k * $pitch}]] 0um
    getcell sense_amp child 0 0 parent [um [expr {$k * $pitch}]] 0um
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Straps that join the rails and row lines at the row's ends
proc strap {net x lines line_layer via_layer reach} {
    set ys {}
    foreach line $lines {
        lassign $line line_net y
        if {$line_net ne $net} continue
        lappend ys $y
        set half_width [expr {$line_layer eq "m1" ? 0.15 : 0.1}]
        rect $line_layer [expr {min($reach, $x - 0.2)}] [expr {$y - $half_width}] [expr {max($reach, $x + 0.2)}] [expr {$y + $half_width}]
        via $via_layer $x $y
    }
    set ys [lsort -real $ys]
    rect m2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    port_label $net m2 $x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
}
strap VSS -0.6 $rail_lines m1 via1 0.1
strap VDD -1.2 $rail_lines m1 via1 0.1
strap SAE [expr {$width + 0.6}] $row_lines m3 via2 [expr {$width - 0.1}]
strap TH [expr {$width + 1.2}] $row_lines m3 via2 [expr {$width - 0.1}]

# Port labels of every tile
for {set k 0} {$k < $tiles} {incr k} {
    array set names [list INP INP$k INN INN$k Q Q$k TS TRIM[expr {5 * $k + 4}]]
    for {set bit 0} {$bit < 4} {incr bit} { set names(TM$bit) TRIM[expr {5 * $k + $bit}] }
    foreach port $ports {
        lassign $port net layer x y
        port_label $names($net) $layer [expr {$x + $k * $pitch}] $y
    }
}

save sense_row
gds write sense_row.gds
puts "row: [format %.2f $width] um by [format %.2f [expr {[lindex $extent 1] - [lindex $extent 0]}]] um"
