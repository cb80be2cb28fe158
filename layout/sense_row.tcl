# Sense row layout

# Every device stands as a column of horizontal gates in one stack: the
# diffusion starts at x_diff, gate contacts sit on the pad column to its left,
# and each source or drain carries a Metal1 strip to the right edge, where the
# net's vertical Metal2 track picks it up. Gates reach their nets through short
# Metal2 lanes and Metal3 jogs; nets with no source or drain run on Metal4.
# The X half lies below the core and the Y half above it, as mirror images.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force sense_amp.mag sense_row.mag sense_row.gds

# Tile geometry in um
set pitch 6.0
set margin 0.105
set lanes {0.205 0.615 1.025 1.435}
set pad_x [expr {1.435 - 0.15}]
set x_diff [expr {$pad_x + 0.30 + 0.18}]
set x_end [expr {$pitch - $margin}]
set stack_gap 0.30
set well_gap 0.80

set m2_tracks {}
for {set x [expr {$x_diff + 0.25}]} {$x + 0.10 <= $x_end + 1e-6} {set x [expr {$x + 0.41}]} {
    lappend m2_tracks $x
}
set m4_tracks {}
for {set x 0.205} {$x + 0.10 <= $x_end + 1e-6} {set x [expr {$x + 0.41}]} {
    lappend m4_tracks $x
}

# Nets that run across the row on Metal3 lines, joined at the row's end
set row_nets {SAE TH}
set power_nets {VDD VSS}

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack list of one half, from the core outward. A stack is
# {kind width islands regions gates}: regions name the source and drain nets
# ("-" for a shared diffusion with no contact), gates are {net length}.
proc half {side} {
    if {$side eq "X"} {
        array set n {S X O Y OUT OUTM OTHER OUTP OB OMB LAT LA QA QI QB QBI TS TS EN ENX_N CAP CX OFF OFFX OFFGATE VSS}
    } else {
        array set n {S Y O X OUT OUTP OTHER OUTM OB OPB LAT LB QA QBI QB QI TS TSB EN ENY_N CAP CY OFF OFFY OFFGATE VDD}
    }
    set s $n(S); set en $n(EN); set cap $n(CAP); set ts $n(TS)
    set list {}

    # cross-coupled NMOS, common centroid with the other half
    lappend list [list n 1.0 1 {Y Y OUTP Y Y} {{Y 0.5} {OUTM 0.5} {OUTM 0.5} {Y 0.5}}]
    lappend list [list n 1.0 1 {X X OUTM X X} {{X 0.5} {OUTP 0.5} {OUTP 0.5} {X 0.5}}]
    lappend list {tie p}

    # cross-coupled PMOS, resets, output buffer and latch half
    lappend list {well n}
    lappend list {tie n}
    lappend list [list p 1.0 1 [list VDD $n(OUT)] [list [list $n(OTHER) 0.26]]]
    lappend list [list p 0.5 1 [list $s VDD $n(OUT)] {{SAE 0.13} {SAE 0.13}}]
    lappend list [list p 1.0 1 [list VDD $n(OB)] [list [list $n(OUT) 0.13]]]
    lappend list [list p 1.2 1 [list VDD - $n(QB)] [list [list $n(OB) 0.13] [list $n(QA) 0.13]]]
    if {$side eq "X"} {
        lappend list [list p 3.0 1 {VDD VDD} {{OMB 0.13}}]
        lappend list [list space p 3.0 1 {QP Q} {{QBI 0.13}}]
        lappend list [list space p 0.3 1 {VDD TSB} {{TS 0.13}}]
    } else {
        lappend list [list p 3.0 1 {VDD QP} {{OPB 0.13}}]
        lappend list [list p 3.0 1 {QP Q} {{QBI 0.13}}]
        lappend list [list p 0.3 1 {VDD TSB} {{TS 0.13}}]
    }
    lappend list {tie n}
    lappend list {well p}
    lappend list {tie p}
    lappend list [list n 0.4 1 [list VSS $n(OB)] [list [list $n(OUT) 0.13]]]
    lappend list [list n 0.6 1 [list VSS $n(QB)] [list [list $n(OB) 0.13]]]
    lappend list [list n 0.3 1 [list $n(QB) VSS] [list [list $n(QA) 0.13]]]
    if {$side eq "X"} {
        lappend list [list n 1.0 1 {VSS VSS} {{OMB 0.13}}]
        lappend list [list space n 1.0 1 {VSS Q} {{QBI 0.13}}]
        lappend list [list space n 0.3 1 {VSS TSB} {{TS 0.13}}]
    } else {
        lappend list [list n 1.0 1 {VSS Q} {{OPB 0.13}}]
        lappend list [list n 1.0 1 {VSS Q} {{QBI 0.13}}]
        lappend list [list n 0.3 1 {VSS TSB} {{TS 0.13}}]
    }

    # fixed load and trim decoders
    lappend list [list n 3.0 1 {VSS VSS VSS} [list [list $s 1.0] [list $s 1.0]]]
    lappend list [list n 0.3 1 [list ${en}0 - VSS - ${en}1] [list [list $ts 0.13] {TM0 0.13} {TM1 0.13} [list $ts 0.13]]]
    lappend list [list n 0.3 1 [list ${en}2 - VSS - ${en}3] [list [list $ts 0.13] {TM2 0.13} {TM3 0.13} [list $ts 0.13]]]
    lappend list [list n 0.3 1 [list ${en}H - VSS] [list [list $ts 0.13] {TH 0.13}]]
    lappend list {tie p}
    lappend list {well n}
    lappend list {tie n}
    lappend list [list p 0.3 1 [list VDD ${en}0 VDD ${en}1 VDD ${en}2 VDD ${en}3 VDD ${en}H VDD] \
        [list [list $ts 0.13] {TM0 0.13} {TM1 0.13} [list $ts 0.13] [list $ts 0.13] {TM2 0.13} {TM3 0.13} [list $ts 0.13] [list $ts 0.13] {TH 0.13}]]

    # trim switches, one diffusion for each unit
    foreach {bit islands} {0 1 1 2 2 4 3 4 3 4 H 1} {
        lappend list [list p 0.15 $islands [list $cap$bit $s] [list [list $en$bit 0.13]]]
    }
    lappend list [list p 0.15 1 [list $n(OFF) $s] [list [list $n(OFFGATE) 0.13]]]
    lappend list {tie n}
    lappend list {well p}
    lappend list {tie p}

    # trim capacitors
    lappend list [list n 0.15 1 {VSS VSS VSS} [list [list $n(OFF) 0.13] [list ${cap}0 0.13]]]
    lappend list [list n 0.15 2 {VSS VSS} [list [list ${cap}1 0.13]]]
    lappend list [list n 0.15 4 {VSS VSS VSS VSS} [list [list ${cap}2 0.13] [list ${cap}3 0.13] [list ${cap}3 0.13]]]
    lappend list {tie p}
    return $list
}

# Input pair, tail and dummies: one stack across the centre line
set core {n 1.5 1 {VSS TAIL TAIL X TAIL Y TAIL Y TAIL X TAIL TAIL VSS}
    {{SAE 0.13} {TAIL 0.75} {INP 0.75} {INP 0.75} {INN 0.75} {INN 0.75}
     {INN 0.75} {INN 0.75} {INP 0.75} {INP 0.75} {TAIL 0.75} {SAE 0.13}}}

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

# Connection points collected while drawing
set points {}
set gate_groups {}
set rails {}
set wells {}

# Draw one stack with its bottom at y0; regions and gates run upward
proc draw_stack {item y0} {
    global x_diff x_end pad_x points gate_groups
    lassign $item kind width islands regions gates
    lassign [lengths $width] end inner
    set dogbone [expr {$width < 0.30}]
    set wide [expr {max($width, 0.30)}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set count [llength $regions]

    # region and gate spans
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

    # diffusion islands
    set right 0
    for {set k 0} {$k < $islands} {incr k} {
        set left [expr {$x_diff + $k * ($wide + 0.21)}]
        set centre [expr {$left + $wide / 2.0}]
        set narrow_left [expr {$centre - $width / 2.0}]
        set narrow_right [expr {$centre + $width / 2.0}]
        set right $narrow_right
        rect $diff $narrow_left $y0 $narrow_right $top
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $spans $i] ya yb
            if {$dogbone} {
                set wa [expr {$i == 0 ? $ya : $ya + 0.07}]
                set wb [expr {$i == $count - 1 ? $yb : $yb - 0.07}]
                rect $diff $left $wa [expr {$left + $wide}] $wb
            }
        }
    }

    # gates with their contact pads
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $gate_spans $i] ga gb
        set centre [expr {($ga + $gb) / 2.0}]
        rect poly $pad_x $ga [expr {$right + 0.18}] $gb
        rect poly $pad_x [expr {min($ga, $centre - 0.15)}] [expr {$pad_x + 0.30}] [expr {max($gb, $centre + 0.15)}]
        rect pc [expr {$pad_x + 0.07}] [expr {$centre - 0.08}] [expr {$pad_x + 0.23}] [expr {$centre + 0.08}]
        rect m1 $pad_x [expr {$centre - 0.15}] [expr {$pad_x + 0.30}] [expr {$centre + 0.15}]
        set net [lindex $gates $i 0]
        if {$i > 0 && [lindex $gates [expr {$i - 1}] 0] eq $net} {
            lset gate_groups end 1 [concat [lindex $gate_groups end 1] $centre]
        } else {
            lappend gate_groups [list $net [list $centre]]
        }
    }

    # source and drain contacts with their Metal1 strips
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
        rect m1 $x_diff [expr {$cy - 0.11}] $x_end [expr {$cy + 0.11}]
        lappend points [list $net $cy region]
    }
    return $top
}

# Substrate or well tie row across the whole tile
proc draw_tie {kind y0} {
    global pitch rails
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set net [expr {$kind eq "n" ? "VDD" : "VSS"}]
    set cy [expr {$y0 + 0.15}]
    rect $diff 0.30 $y0 [expr {$pitch - 0.30}] [expr {$y0 + 0.30}]
    rect $contact 0.37 [expr {$cy - 0.08}] [expr {$pitch - 0.37}] [expr {$cy + 0.08}]
    rect m1 0 [expr {$cy - 0.15}] $pitch [expr {$cy + 0.15}]
    lappend rails [list $net $cy]
    return [expr {$y0 + 0.30}]
}

# Place a list of items from y0 in direction dir (1 up, -1 down)
proc place {items y0 dir} {
    global stack_gap well_gap wells
    set y $y0
    set well p
    set well_start $y0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "well"} {
            set new [lindex $item 1]
            if {$well eq "n"} { lappend wells [list $well_start [expr {$y + $dir * 0.40}]] }
            set y [expr {$y + $dir * $well_gap}]
            if {$new eq "n"} { set well_start [expr {$y - $dir * 0.40}] }
            set well $new
            continue
        }
        if {$kind eq "tie"} {
            set height 0.30
        } elseif {$kind eq "space"} {
            set height [stack_height [lrange $item 1 end]]
        } else {
            set height [stack_height $item]
        }
        set bottom [expr {$dir > 0 ? $y : $y - $height}]
        if {$kind eq "tie"} {
            draw_tie [lindex $item 1] $bottom
        } elseif {$kind ne "space"} {
            if {$dir < 0} {
                lassign $item k w i regions gates
                set item [list $k $w $i [lreverse $regions] [lreverse $gates]]
            }
            draw_stack $item $bottom
        }
        set y [expr {$y + $dir * ($height + $stack_gap)}]
    }
    if {$well eq "n"} { lappend wells [list $well_start [expr {$y + $dir * 0.40}]] }
    return [expr {$y - $dir * $stack_gap}]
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

# Give each interval the first track that is free over it
proc assign {intervals tracks what} {
    set free {}
    foreach track $tracks { lappend free -1e9 }
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval key lo hi
        set chosen -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            if {[lindex $free $t] + 0.21 <= $lo + 1e-6} { set chosen $t; break }
        }
        if {$chosen < 0} { error "no free $what track for $key at [format %.2f $lo] um" }
        lset free $chosen $hi
        lappend result [list $key [lindex $tracks $chosen] $lo $hi]
    }
    return $result
}

proc draw_tile {} {
    global core lanes pad_x x_end pitch m2_tracks m4_tracks points gate_groups rails wells row_nets power_nets

    # stacks: core, then the X half downward and the Y half upward
    set core_height [stack_height $core]
    set core_bottom [expr {-$core_height / 2.0}]
    draw_stack $core $core_bottom
    set bottom [place [half X] [expr {$core_bottom - 0.30}] -1]
    set top [place [half Y] [expr {-$core_bottom + 0.30}] 1]
    foreach well $wells {
        lassign $well a b
        rect nwell 0 [expr {min($a, $b)}] $pitch [expr {max($a, $b)}]
    }

    # gate lanes: each group gets a Metal2 lane, then a Metal3 jog at its first gate
    set lane_spans {}
    set index 0
    foreach group $gate_groups {
        lassign $group net ys
        set ys [lsort -real $ys]
        lappend lane_spans [concat $index [span [lindex $ys 0] [lindex $ys end]]]
        incr index
    }
    set jogs {}
    foreach entry [assign $lane_spans [lreverse $lanes] lane] {
        lassign $entry index x lo hi
        lassign [lindex $gate_groups $index] net ys
        rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
        foreach y $ys {
            via via1 $x $y
            if {abs($x - ($pad_x + 0.15)) > 1e-6} {
                rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] $pad_x [expr {$y + 0.11}]
            }
        }
        set y [lindex [lsort -real $ys] 0]
        lappend ::lane_of [list $net m2 $x $lo $hi]
        if {$net in $row_nets} {
            via via2 $x $y
            rect m3 0 [expr {$y - 0.1}] $pitch [expr {$y + 0.1}]
            lappend ::row_lines [list $net $y]
        } else {
            lappend jogs [list $net $x $y]
            lappend points [list $net $y gate]
        }
    }

    # collect every net's points; power points go to their nearest rail
    array set region_nets {}
    foreach point $points {
        lassign $point net y how
        if {$how eq "region"} { set region_nets($net) 1 }
    }
    array set keys {}
    foreach point $points {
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
            lappend keys($key) $best
        }
        lappend keys($key) $y
    }

    # tracks: Metal2 for nets with sources or drains, Metal4 for gate-only nets
    set m2_spans {}
    set m4_spans {}
    foreach key [array names keys] {
        set ys [lsort -real -unique $keys($key)]
        if {[llength $ys] < 2} continue
        set net [lindex $key 0]
        set interval [concat [list $key] [span [lindex $ys 0] [lindex $ys end]]]
        if {[info exists region_nets($net)]} {
            lappend m2_spans $interval
        } else {
            lappend m4_spans $interval
        }
    }
    set ::track_of {}
    foreach {layer spans tracks} [list m2 $m2_spans $m2_tracks m4 $m4_spans $m4_tracks] {
        foreach entry [assign $spans $tracks $layer] {
            lassign $entry key x lo hi
            rect $layer [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
            set ys [lsort -real -unique $keys($key)]
            lappend ::track_of [list [lindex $key 0] $layer $x $lo $hi]
            foreach point $points {
                lassign $point net y how
                if {$how ne "region" || $y < $lo || $y > $hi} continue
                if {[lindex $key 0] ne $net} continue
                if {[llength $key] > 1 && [lsearch -real $ys $y] < 0} continue
                via via1 $x $y
            }
            foreach rail $rails {
                lassign $rail rail_net rail_y
                if {[llength $key] > 1 && $rail_net eq [lindex $key 0] && abs($rail_y - [lindex $key 1]) < 1e-6} {
                    via via1 $x $rail_y
                }
            }
            foreach jog $jogs {
                lassign $jog net lane_x y
                if {$net ne [lindex $key 0] || $y < $lo || $y > $hi} continue
                if {[llength $key] > 1 && [lsearch -real $ys $y] < 0} continue
                set x1 [expr {min($lane_x, $x) - 0.145}]
                set x2 [expr {max($lane_x, $x) + 0.145}]
                if {$x2 - $x1 < 0.72} { set x2 [expr {$x1 + 0.72}] }
                rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
                via via2 $lane_x $y
                via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y
            }
        }
    }
    return [list $bottom $top]
}

# Tile
set row_lines {}
set lane_of {}
load sense_amp -force
box 0 0 0 0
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
proc strap {net layer x lines line_layer via_layer reach} {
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
strap VSS m1 -0.6 $rails m1 via1 0.1
strap VDD m1 -1.2 $rails m1 via1 0.1
strap SAE m3 [expr {$width + 0.6}] $row_lines m3 via2 [expr {$width - 0.1}]
strap TH m3 [expr {$width + 1.2}] $row_lines m3 via2 [expr {$width - 0.1}]

# Port labels of every tile on its own metal
proc find_metal {net} {
    foreach entry [concat $::track_of $::lane_of] {
        lassign $entry name layer x lo hi
        if {$name eq $net} { return [list $layer $x [expr {($lo + $hi) / 2.0}]] }
    }
    error "no metal for port $net"
}
for {set k 0} {$k < $tiles} {incr k} {
    set names [list INP INP$k INN INN$k Q Q$k TS TRIM[expr {5 * $k + 4}]]
    for {set bit 0} {$bit < 4} {incr bit} { lappend names TM$bit TRIM[expr {5 * $k + $bit}] }
    foreach {net name} $names {
        lassign [find_metal $net] layer x y
        port_label $name $layer [expr {$x + $k * $pitch}] $y
    }
}

save sense_row
gds write sense_row.gds
puts "row: [format %.2f $width] um by [format %.2f [expr {[lindex $extent 1] - [lindex $extent 0]}]] um"
