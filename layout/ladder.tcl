set root [file normalize [file join [file dirname [info script]] ..]]
set layout_top ladder
source [file join $root layout shapes.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

# unit row: slot 0 at the left end, slot 17 at the centre of the row
set pitch 10.0
set unit_l 384.8
set unit_w 5.0
set half [expr {$unit_l / 2.0}]

# D dummy, T termination, L<k> leg k, A<k> arm k. Every leg's pair is centred on slot 17, the MSB legs
# stand beside the centre, the termination beside the dummies, and the arms alternate about the centre.
# A leg's first unit (end a, left) carries its node and the second (end b, right) stands over its switch pair.
set order {D D T L0 L1 A1 L2 L3 A3 L4 L5 A5 L6 L7 A7 L8 L9 A8 L9 L8 A6 L7 L6 A4 L5 L4 A2 L3 L2 A0 L1 L0 T D D}

set slots {}
set slot 0
foreach name $order {
    switch -glob $name {
        D { set branch dummy }
        T { set branch term }
        L* { set branch leg[string range $name 1 end] }
        A* { set branch arm[string range $name 1 end] }
    }
    if {$branch eq "dummy"} {
        set end dummy
    } elseif {[info exists slot_of($branch,a)]} {
        set end b
    } else {
        set end a
    }
    if {$end ne "dummy"} { set slot_of($branch,$end) $slot }
    lappend slots [list $slot $branch $end]
    set length($slot) $unit_l
    incr slot
}
set last_slot [expr {$slot - 1}]

# node k lands at the first unit of leg k
for {set k 0} {$k <= 9} {incr k} { set landing($k) $slot_of(leg$k,a) }
set landing(term) $slot_of(term,a)

# vertical plan above the switch row
set pad_top 195.5
set plate_w 9.2
set track_y0 -205.0
set track_pitch 6.0
set track_w 5.0
set strap_y0 199.0
set strap_pitch 5.6
set strap_w 4.0
set bar_h 5.0
set tie_rail {196.5 197.3}

proc x_of {slot} { return [expr {$slot * $::pitch}] }
proc lane_l {slot} { set x [x_of $slot]; return [list [expr {$x - 4.6}] [expr {$x - 0.4}]] }
proc lane_r {slot} { set x [x_of $slot]; return [list [expr {$x + 0.2}] [expr {$x + 4.4}]] }
proc centre {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }
proc track_y {track} { return [expr {$::track_y0 - $track * $::track_pitch}] }

# squares of metal2 to metal5 in a branch so far, which share one sheet resistance in every style
proc squares {branch} {
    set total 0.0
    foreach row $::rows {
        lassign $row b layer length width cuts
        if {$b eq $branch && $layer in {metal2 metal3 metal4 metal5} && $width > 0} {
            set total [expr {$total + $length / $width}]
        }
    }
    return $total
}

# rppd units: every unit shares one geometry; 'bar 0' keeps single contacts (CntB.h1)
proc unit_cell {l} {
    set name [string map {. p} unit_$l]
    if {[lsearch [cellname list allcells] $name] < 0} {
        device_cell $name sg13g2::rppd_draw [list w $::unit_w l $l guard 0 bar 0 vias 0 doports 0]
    }
    return $name
}

set switch_params {l 0.45 guard 0 viagate 0 conn_gates 1 topc 1 botc 0 doports 0}
device_cell refswitch sg13g2::sg13_hv_nmos_draw [concat {w 9.6 nf 9} $switch_params]
device_cell gndswitch sg13g2::sg13_hv_nmos_draw [concat {w 10 nf 6} $switch_params]

# generator geometry, relative to each switch cell's origin
set finger_pitch 0.83
set contact_rows(refswitch) 28
set contact_rows(gndswitch) 29
set via_rows(refswitch) 23
set via_rows(gndswitch) 24
set fingers(refswitch) 9
set fingers(gndswitch) 6
set column_top(refswitch) 4.675
set column_bottom(refswitch) -4.865
set column_top(gndswitch) 4.875
set column_bottom(gndswitch) -5.065
set gate_strap(refswitch) {4.845 5.005 3.735}
set gate_strap(gndswitch) {5.045 5.205 2.49}

load ladder

# node tracks
# node k meets at its junction, the lane where arm k's unit lands (node 9: where leg 9 lands). The leg's
# run and the run of the branch that feeds the node (arm k-1, or the termination at node 0) share one
# track when they reach the junction from either side, and otherwise take a track each, the leg's above,
# joined by a metal4 step at the junction that belongs to the feeding branch
set tracks 0
for {set k 0} {$k <= 9} {incr k} {
    if {$k < 9} { set junction($k) $slot_of(arm$k,a) } else { set junction($k) $landing(9) }
    if {$k == 0} {
        set feeder($k) term
        set feed_slot($k) $landing(term)
    } else {
        set feeder($k) arm[expr {$k - 1}]
        set feed_slot($k) $slot_of(arm[expr {$k - 1}],a)
    }
    set node_top($k) $tracks
    if {($landing($k) - $junction($k)) * ($feed_slot($k) - $junction($k)) <= 0} {
        set node_low($k) $tracks
        incr tracks 1
    } else {
        set node_low($k) [expr {$tracks + 1}]
        incr tracks 2
    }
}
set track_bottom [expr {[track_y [expr {$tracks - 1}]] - $track_w / 2.0}]

# switch row, VREF taps 1 um below the last track
set y_upper [expr {$track_bottom - 10.5}]
set y_lower [expr {$y_upper - 16.4}]
set y_top_bar [expr {$y_upper + 7.8}]
set y_mid_bar [expr {$y_upper - 8.0}]
set y_bot_bar [expr {$y_lower - 8.2}]
set tie_y [expr {$y_upper + 11.0}]
set tie_low [expr {$y_lower - 12.0}]

# buses of two 29.5 um strips with a 1 um slit (Slt.c): VREF on metal5 over the tracks from the reference
# taps up, VSS on metal4 from the ground taps down over the drivers
set strip 29.5
set slit_w 1.0
set bus_w [expr {2 * $strip}]
set vref_bottom [expr {$y_top_bar - 1.5}]
set vref_top [expr {$vref_bottom + 2 * $strip + $slit_w}]
set vss_top [expr {$y_lower - 5.5}]
set vss_bottom [expr {$vss_top - 2 * $strip - $slit_w}]

# trim sections, filled in once every other piece is recorded
set trims {}

# one unit with its head pads and its plate, the same contacts, cuts and plate on every unit
proc unit_at {slot branch} {
    set x [x_of $slot]
    set l $::length($slot)
    set cell [unit_cell $l]
    set shift [expr {($l - $::unit_l) / 2.0}]
    place $cell $x $shift
    set top_head [expr {$::half + 2.0 * $shift + 0.2}]

    # bottom head: contacts, via1 to metal2, via2 down to the lane
    record $branch cont 0 0 14
    wire $branch metal1 $x -192.68 $x -194.1 4.96
    rect metal1 [expr {$x - 2.48}] -195.5 [expr {$x + 2.48}] -192.6
    cuts $branch via1 [expr {$x - 2.3}] -195.3 [expr {$x + 2.3}] -192.9
    rect metal2 [expr {$x - 4.6}] -200.0 [expr {$x + 2.48}] -192.8
    wire $branch metal2 [expr {$x - 0.9}] -194.1 [expr {$x - 0.9}] -197.8 7.08
    cuts $branch via2 [expr {$x - 4.4}] -199.8 [expr {$x - 0.6}] -195.8
    rect metal3 [expr {$x - 4.6}] -200.0 [expr {$x - 0.4}] -195.6

    # top head, with a metal1 bridge where a unit is drawn short
    if {$top_head < 192.6} {
        rect metal1 [expr {$x - 2.48}] $top_head [expr {$x + 2.48}] 192.8
    }
    record $branch cont 0 0 14
    wire $branch metal1 $x 192.68 $x 194.1 4.96
    rect metal1 [expr {$x - 2.48}] 192.6 [expr {$x + 2.48}] $::pad_top
    cuts $branch via1 [expr {$x - 2.3}] 192.9 [expr {$x + 2.3}] 195.3
    cuts $branch via2 [expr {$x - 2.3}] 192.9 [expr {$x + 2.3}] 195.3

    # plate over the whole unit, tied to the top head
    set h [expr {$::plate_w / 2.0}]
    rect metal3 [expr {$x - $h}] -195.2 [expr {$x + $h}] $::pad_top
}

# gate strap of a switch cell, carried out to a metal1 lane at the column's edge
proc gate_to_lane {cell x y side} {
    lassign $::gate_strap($cell) bottom top reach
    if {$side eq "left"} {
        rect metal1 [expr {$x - 4.45}] [expr {$y + $bottom}] [expr {$x - $reach}] [expr {$y + $top}]
    } else {
        rect metal1 [expr {$x + $reach}] [expr {$y + $bottom}] [expr {$x + 4.45}] [expr {$y + $top}]
    }
}

# a switch cell with its drain and source columns combed up and down to two bars
proc switch_at {cell x y up_parity up_to down_to} {
    place $cell $x $y
    set n [expr {$::fingers($cell) + 1}]
    set first [expr {-($n - 1) * $::finger_pitch / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + $first + $i * $::finger_pitch}]
        if {$i % 2 == $up_parity} {
            rect metal2 [expr {$cx - 0.1}] [expr {$y + $::column_top($cell) - 0.2}] [expr {$cx + 0.1}] $up_to
        } else {
            rect metal2 [expr {$cx - 0.1}] $down_to [expr {$cx + 0.1}] [expr {$y + $::column_bottom($cell) + 0.2}]
        }
    }
}

proc switch_rows {branch cell upcols downcols copies} {
    record $branch via1 0 0 [expr {$copies * $upcols * $::via_rows($cell)}]
    record $branch cont 0 0 [expr {$copies * $upcols * $::contact_rows($cell)}]
    record $branch cont 0 0 [expr {$copies * $downcols * $::contact_rows($cell)}]
    record $branch via1 0 0 [expr {$copies * $downcols * $::via_rows($cell)}]
}

proc bar {x y} {
    rect metal2 [expr {$x - 4.6}] [expr {$y - $::bar_h / 2.0}] [expr {$x + 4.4}] [expr {$y + $::bar_h / 2.0}]
}

# comb columns reach 0.5 um into the bar they join
set top_in [expr {$y_top_bar - $bar_h / 2.0 + 0.5}]
set mid_in [expr {$y_mid_bar}]
set bot_in [expr {$y_bot_bar}]

# units
foreach entry $slots {
    lassign $entry slot branch end
    if {$branch eq "dummy"} { unit_at $slot "" } else { unit_at $slot $branch }
}

# straps
# the two top heads of a leg joined above the row, innermost pair lowest
set straps {}
foreach branch [concat term [lmap k {0 1 2 3 4 5 6 7 8 9} { set b leg$k }]] {
    lappend straps [list $branch [expr {$slot_of($branch,b) - $slot_of($branch,a)}]]
}
set j 0
foreach entry [lsort -integer -index 1 $straps] {
    set branch [lindex $entry 0]
    set xa [x_of $slot_of($branch,a)]
    set xb [x_of $slot_of($branch,b)]
    set ys [expr {$strap_y0 + $j * $strap_pitch}]
    foreach xs [list $xa $xb] {
        rect metal3 [expr {$xs - 2.3}] $pad_top [expr {$xs + 2.3}] [expr {$ys + $strap_w / 2.0}]
        record $branch metal3 [expr {$ys - 194.1}] 4.6 0
    }
    wire $branch metal3 $xa $ys $xb $ys $strap_w
    label_net ${branch}_mid metal3 [expr {($xa + $xb) / 2.0 - 0.2}] [expr {$ys - 0.2}] [expr {($xa + $xb) / 2.0 + 0.2}] [expr {$ys + 0.2}]
    incr j
}

# tracks
for {set k 0} {$k <= 9} {incr k} {
    set top [track_y $node_top($k)]
    set low [track_y $node_low($k)]
    set jx [centre [lane_l $junction($k)]]
    set ends [list $landing($k) $junction($k)]
    if {$node_low($k) == $node_top($k)} { lappend ends $feed_slot($k) }
    set left [lindex [lane_l [tcl::mathfunc::min {*}$ends]] 0]
    set right [lindex [lane_l [tcl::mathfunc::max {*}$ends]] 1]
    rect metal4 $left [expr {$top - $track_w / 2.0}] $right [expr {$top + $track_w / 2.0}]
    if {$node_low($k) != $node_top($k)} {
        set ends [list $feed_slot($k) $junction($k)]
        set left [lindex [lane_l [tcl::mathfunc::min {*}$ends]] 0]
        set right [lindex [lane_l [tcl::mathfunc::max {*}$ends]] 1]
        rect metal4 $left [expr {$low - $track_w / 2.0}] $right [expr {$low + $track_w / 2.0}]
        lassign [lane_l $junction($k)] la lb
        rect metal4 $la $low $lb $top
    }

    set run [expr {abs([centre [lane_l $landing($k)]] - $jx)}]
    if {$run > 0} { record leg$k metal4 $run $track_w 0 }
    set run [expr {abs([centre [lane_l $feed_slot($k)]] - $jx)}]
    if {$run > 0} { record $feeder($k) metal4 $run $track_w 0 }
    if {$node_low($k) != $node_top($k)} { record $feeder($k) metal4 $track_pitch 4.2 0 }

    if {$k < 9} {
        label_net n$k metal4 [expr {$jx - 1}] [expr {$top - 1}] [expr {$jx + 1}] [expr {$top + 1}]
    } else {
        label_net OUT metal4 [expr {$jx - 1}] [expr {$top - 1}] [expr {$jx + 1}] [expr {$top + 1}] 1
    }
}

# legs
# node lane from the first unit down to the node's track, the second unit down to the source bar s<k>,
# the ground switch to the VSS bus and the reference switch to the VREF bus
proc leg_lanes {branch land slot_b track} {
    global y_mid_bar y_top_bar y_bot_bar bar_h
    set y [track_y $track]
    lassign [lane_l $land] la lb
    rect metal3 $la [expr {$y - 1.3}] $lb [expr {$y + 3.0}]
    cuts $branch via3 [expr {$la + 0.2}] [expr {$y - 1.1}] [expr {$lb - 0.2}] [expr {$y + 1.1}]
    record $branch metal3 2.2 [expr {$lb - $la}] 0
    record $branch metal3 3.0 [expr {$lb - $la}] 0
    set sections [list [list [centre [list $la $lb]] -200.0 [expr {$y + 3.0}]]]

    lassign [lane_l $slot_b] la lb
    rect metal3 $la [expr {$y_mid_bar - 1.3}] $lb [expr {$y_mid_bar + 3.5}]
    record $branch metal3 2.2 [expr {$lb - $la}] 0
    record $branch metal3 3.5 [expr {$lb - $la}] 0
    set sections [linsert $sections 0 [list [centre [list $la $lb]] -200.0 [expr {$y_mid_bar + 3.5}]]]
    cuts $branch via2 [expr {$la + 0.2}] [expr {$y_mid_bar - 1.1}] [expr {$lb - 0.2}] [expr {$y_mid_bar + 1.1}]
    record $branch metal2 2.2 $bar_h 0
    lappend ::trims [list $branch $sections]
}

# a switch's own rows and bar, and its tap down to a bus through the given vias
proc switch_side {branch slot_b cell upcols downcols y_bar vias} {
    switch_rows $branch $cell $upcols $downcols 1
    record $branch metal2 2.2 $::bar_h 0
    lassign [lane_r $slot_b] ra rb
    foreach via $vias {
        cuts $branch $via [expr {$ra + 0.2}] [expr {$y_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bar + 1.1}]
    }
}

proc ground_side {branch slot_b} { switch_side $branch $slot_b gndswitch 4 3 $::y_bot_bar {via2 via3} }
proc reference_side {branch slot_b} { switch_side $branch $slot_b refswitch 5 5 $::y_top_bar {via2 via3 via4} }

leg_lanes term $landing(term) $slot_of(term,b) $node_low(0)
ground_side term $slot_of(term,b)
set x [x_of $slot_of(term,b)]
switch_at gndswitch $x $y_lower 0 $mid_in $bot_in
bar $x $y_mid_bar
bar $x $y_bot_bar
gate_to_lane gndswitch $x $y_lower right
label_net term_sw metal2 [expr {$x + 1}] [expr {$y_mid_bar - 0.5}] [expr {$x + 2}] [expr {$y_mid_bar + 0.5}]

for {set k 0} {$k <= 9} {incr k} {
    set slot $slot_of(leg$k,b)
    set x [x_of $slot]
    leg_lanes leg$k $landing($k) $slot $node_top($k)
    ground_side leg${k}_gnd $slot
    reference_side leg${k}_ref $slot
    switch_at refswitch $x $y_upper 0 $top_in $mid_in
    switch_at gndswitch $x $y_lower 0 $mid_in $bot_in
    bar $x $y_top_bar
    bar $x $y_mid_bar
    bar $x $y_bot_bar
    gate_to_lane refswitch $x $y_upper left
    gate_to_lane gndswitch $x $y_lower right
    label_net s$k metal2 [expr {$x + 1}] [expr {$y_mid_bar - 0.5}] [expr {$x + 2}] [expr {$y_mid_bar + 0.5}]
}

# arms
# the unit lands on its node's junction; its plate carries the top head down the right lane to both
# drain bars, and the source bar goes up the left lane to the track that feeds the next node
for {set k 0} {$k <= 8} {incr k} {
    set branch arm$k
    set slot $slot_of(arm$k,a)
    set x [x_of $slot]
    lassign [lane_l $slot] la lb
    lassign [lane_r $slot] ra rb
    set yj [track_y $node_top($k)]
    set yn [track_y $node_low([expr {$k + 1}])]

    switch_at gndswitch $x $y_upper 0 $top_in $mid_in
    switch_at gndswitch $x $y_lower 1 $mid_in $bot_in
    bar $x $y_top_bar
    bar $x $y_mid_bar
    bar $x $y_bot_bar
    gate_to_lane gndswitch $x $y_upper left
    gate_to_lane gndswitch $x $y_lower right

    cuts $branch via3 [expr {$la + 0.2}] [expr {$yj - 2.3}] [expr {$lb - 0.2}] [expr {$yj + 2.3}]
    rect metal3 $la [expr {$yj - 2.5}] $lb -200.0
    record $branch metal3 [expr {-197.8 - $yj}] [expr {$lb - $la}] 0

    record $branch metal3 [expr {194.1 + 195.2}] $plate_w 0
    rect metal3 $ra -196.0 $rb -195.2
    record $branch metal3 0.8 [expr {$rb - $ra}] 0
    rect metal3 $ra [expr {$y_bot_bar - 1.3}] $rb [expr {$y_top_bar + 3.5}]
    record $branch metal3 [expr {$y_top_bar + 3.5 - $y_mid_bar}] [expr {$rb - $ra}] 0
    lappend trims [list $branch [list [list [centre [list $ra $rb]] -196.0 [expr {$y_top_bar + 3.5}]]]]
    set n1 [cuts "" via2 [expr {$ra + 0.2}] [expr {$y_top_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_top_bar + 1.1}]]
    set n2 [cuts "" via2 [expr {$ra + 0.2}] [expr {$y_bot_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bot_bar + 1.1}]]
    record $branch via2 0 0 [expr {$n1 + $n2}]
    record $branch metal2 2.2 [expr {2 * $bar_h}] 0
    switch_rows $branch gndswitch 4 3 2
    record $branch metal2 2.2 $bar_h 0

    cuts $branch via2 [expr {$la + 0.2}] [expr {$y_mid_bar - 2.3}] [expr {$lb - 0.2}] [expr {$y_mid_bar + 2.3}]
    rect metal3 $la [expr {$y_mid_bar - 2.5}] $lb [expr {$yn + 2.5}]
    record $branch metal3 [expr {$yn - $y_mid_bar}] [expr {$lb - $la}] 0
    cuts $branch via3 [expr {$la + 0.2}] [expr {$yn - 2.3}] [expr {$lb - 0.2}] [expr {$yn + 2.3}]

    label_net arm$k metal3 [expr {$x - 1}] 0 [expr {$x + 1}] 1
}

# trims
# an arm must hold half the squares of a leg with its ground side. The arm with the most squares sets the
# target and every other branch narrows its trim lanes to reach it. Widths come from the 5 nm grid in two
# steps one grid step apart, split along the lanes so that the squares come out exact
proc trim_length {sections} {
    set total 0.0
    foreach section $sections {
        lassign $section xc top bottom
        set total [expr {$total + $top - $bottom}]
    }
    return $total
}

proc trim {branch sections wanted} {
    set total [trim_length $sections]
    set exact [expr {$total / $wanted}]
    if {$exact < 0.4 || $exact > 4.2 + 1e-9} { error "$branch: a trim lane of $exact um does not fit" }
    set narrow [expr {min(floor($exact * 200.0 + 1e-6) / 200.0, 4.195)}]
    set wide [expr {$narrow + 0.005}]
    set at_narrow [expr {($wanted - $total / $wide) / (1.0 / $narrow - 1.0 / $wide)}]
    foreach section $sections {
        lassign $section xc top bottom
        set span [expr {$top - $bottom}]
        set piece [snap [expr {min($span, max($at_narrow, 0.0))}]]
        set at_narrow [expr {$at_narrow - $piece}]
        foreach {from to w} [list $top [expr {$top - $piece}] $narrow [expr {$top - $piece}] $bottom $wide] {
            if {$from - $to < 0.004} continue
            set xa [snap [expr {$xc - $w / 2.0}]]
            rect metal3 $xa $to [expr {$xa + $w}] $from
            record $branch metal3 [expr {$from - $to}] $w 0
        }
    }
    return $exact
}

set arm_squares 0.0
foreach entry $trims {
    lassign $entry branch sections
    set full [expr {[squares $branch] + [trim_length $sections] / 4.2}]
    if {[string match arm* $branch]} {
        set arm_squares [expr {max($arm_squares, $full)}]
    } else {
        if {$branch ne "term"} { set full [expr {$full + [squares ${branch}_gnd]}] }
        set arm_squares [expr {max($arm_squares, $full / 2.0)}]
    }
}
foreach entry $trims {
    lassign $entry branch sections
    if {[string match arm* $branch]} {
        set wanted [expr {$arm_squares - [squares $branch]}]
    } else {
        set wanted [expr {2.0 * $arm_squares - [squares $branch]}]
        if {$branch ne "term"} { set wanted [expr {$wanted - [squares ${branch}_gnd]}] }
    }
    set trim_width($branch) [trim $branch $sections $wanted]
}

# buses
# both fed at the MSB end. The part of the VSS bus beyond the feed serves ties and dummies and carries no current
set feed_x [expr {[x_of $slot_of(leg9,b)] - 3.6}]
set taps {}
for {set k 9} {$k >= 0} {incr k -1} { lappend taps [centre [lane_r $slot_of(leg$k,b)]] }
set term_tap [centre [lane_r $slot_of(term,b)]]

proc slotted_bus {layer x1 x2 bottom bridges} {
    set low_top [expr {$bottom + $::strip}]
    set top [expr {$low_top + $::slit_w + $::strip}]
    rect $layer $x1 $bottom $x2 $top
    set edges [list $x1]
    foreach xb [lsort -real $bridges] { lappend edges [expr {$xb - 2.1}] [expr {$xb + 2.1}] }
    lappend edges $x2
    foreach {from to} $edges {
        if {$to - $from > 2.0} { unpaint $layer [expr {$from + 1.0}] $low_top [expr {$to - 1.0}] [expr {$low_top + $::slit_w}] }
    }
}

set vref_right [expr {[lindex $taps end] + 3.1}]
slotted_bus metal5 [expr {$feed_x - 1.0}] $vref_right $vref_bottom $taps
set vss_left [expr {[x_of 0] - 5.3}]
set vss_right [expr {[x_of $last_slot] + 5.3}]
slotted_bus metal4 $vss_left $vss_right $vss_bottom [concat $taps $term_tap $feed_x]
label_net VREF metal5 $feed_x [expr {$vref_bottom + 2}] [expr {$feed_x + 1}] [expr {$vref_bottom + $strip - 2}] 1
label_net VSS metal4 $feed_x [expr {$vss_top - $strip + 2}] [expr {$feed_x + 1}] [expr {$vss_top - 2}] 1

set from $feed_x
foreach k {9 8 7 6 5 4 3 2 1 0} tap $taps {
    record vref$k metal5 [expr {$tap - $from}] $bus_w 0
    record vss$k metal4 [expr {$tap - $from}] $bus_w 0
    set from $tap
}
record vss_term metal4 [expr {$term_tap - $from}] $bus_w 0

# dummies
# both ends and the plate of every dummy go down their lanes to the VSS bus
foreach entry $slots {
    lassign $entry slot branch end
    if {$branch ne "dummy"} continue
    foreach lane [list [lane_l $slot] [lane_r $slot]] top {-200.0 -195.2} {
        lassign $lane la lb
        rect metal3 $la [expr {$vss_top - 5.0}] $lb $top
        cuts "" via3 [expr {$la + 0.2}] [expr {$vss_top - 4.5}] [expr {$lb - 0.2}] [expr {$vss_top - 0.5}]
    }
}

# dummy switches
# one column beyond each end of the switch row, all terminals on VSS. The free columns between the arms
# stay empty, since every dummy finger is one more device in each extracted simulation
set used {}
foreach branch [concat term [lmap k {0 1 2 3 4 5 6 7 8 9} { set b leg$k }]] { lappend used $slot_of($branch,b) }
for {set k 0} {$k <= 8} {incr k} { lappend used $slot_of(arm$k,a) }
set first_column [expr {[tcl::mathfunc::min {*}$used] - 1}]
set last_column [expr {[tcl::mathfunc::max {*}$used] + 1}]
set dummy_columns [list $first_column $last_column]

foreach slot $dummy_columns {
    set x [x_of $slot]
    switch_at gndswitch $x $y_upper 0 $top_in $mid_in
    switch_at gndswitch $x $y_lower 1 $mid_in $bot_in
    bar $x $y_top_bar
    bar $x $y_mid_bar
    bar $x $y_bot_bar
    gate_to_lane gndswitch $x $y_upper left
    gate_to_lane gndswitch $x $y_lower right
    lassign [lane_r $slot] ra rb
    rect metal3 $ra [expr {$y_bot_bar - 1.3}] $rb [expr {$tie_y + 0.9}]
    foreach y [list $y_top_bar $y_mid_bar $y_bot_bar] {
        cuts "" via2 [expr {$ra + 0.2}] [expr {$y - 1.1}] [expr {$rb - 0.2}] [expr {$y + 1.1}]
    }
    cuts "" via3 [expr {$ra + 0.2}] [expr {$y_bot_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bot_bar + 1.1}]
    cuts "" via1 [expr {$ra + 0.2}] $tie_y [expr {$rb - 0.2}] [expr {$tie_y + 0.8}]
    cuts "" via2 [expr {$ra + 0.2}] $tie_y [expr {$rb - 0.2}] [expr {$tie_y + 0.8}]
}

# substrate ties
# tie diffusion reaches 0.1 um past its contacts (Cnt.c)
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 $y1 $x2 $y2
}

# a strip beside every unit along its whole length, joined by a metal1 rail above the row that meets
# the top heads of the dummies
lassign $tie_rail rail_low rail_high
for {set slot -1} {$slot <= $last_slot} {incr slot} {
    set x [expr {[x_of $slot] + $pitch / 2.0}]
    tie psd psc [expr {$x - 0.2}] -192.0 [expr {$x + 0.2}] 192.0
    rect metal1 [expr {$x - 0.2}] 191.0 [expr {$x + 0.2}] $rail_high
}
rect metal1 [expr {[x_of 0] - 5.3}] $rail_low [expr {[x_of $last_slot] + 5.3}] $rail_high
foreach entry $slots {
    lassign $entry slot branch end
    if {$branch eq "dummy"} {
        rect metal1 [expr {[x_of $slot] - 2.48}] $pad_top [expr {[x_of $slot] + 2.48}] $rail_low
    }
}

# a strip above the upper switches, tied at the dummy columns, and one tie below each column
set column_left [expr {[x_of $first_column] - 4.6}]
set column_right [expr {[x_of $last_column] + 4.4}]
tie hvpsd hvpsc $column_left $tie_y $column_right [expr {$tie_y + 0.8}]
set ground_bars [concat $dummy_columns $slot_of(term,b) [lmap k {0 1 2 3 4 5 6 7 8 9} { set s $slot_of(leg$k,b) }]]
foreach slot [lsort -integer [concat $used $dummy_columns]] {
    set x [x_of $slot]
    tie hvpsd hvpsc [expr {$x - 3.5}] $tie_low [expr {$x + 3.5}] [expr {$tie_low + 0.8}]
    if {$slot in $ground_bars} {
        rect metal2 [expr {$x - 3.5}] [expr {$tie_low - 0.1}] [expr {$x + 3.5}] $y_bot_bar
        cuts "" via1 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
    } else {
        cuts "" via1 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
        cuts "" via2 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
        cuts "" via3 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
    }
}

# arm bypass capacitors
# three cmim strips under the left end of the tracks bridge n6 to n7, n7 to n8 and n8 to OUT, so that the lower
# bits' steps reach OUT as early as those of bits 6 to 9. Strip A holds n6 on metal5 and n7 on
# TopMetal1, strip B n8 and n7, strip C n8 and OUT; B and C share their metal5 plate, A and B their TopMetal1
# plate. Nodes join at the right end: n6 and n8 by via4 onto the metal5 plates, n7 and OUT by islands over the
# lane that feeds n6, each node's track grown left to reach them
set bypass_w 100.0
set bypass_h 10.95
set bypass_gap 2.6
device_cell bypass sg13g2::cap_cmim_draw [list w $bypass_w l $bypass_h guard 0 doports 0]
lassign [lane_l $feed_slot(6)] island_left island_right
set bypass_right [expr {$island_left - 8.0}]
set bypass_x [expr {$bypass_right - $bypass_w / 2.0}]
set bypass_top [expr {[track_y $node_top(6)] + 1.5}]
for {set strip 0} {$strip < 3} {incr strip} {
    set strip_y($strip) [expr {$bypass_top - $bypass_h / 2.0 - $strip * ($bypass_h + $bypass_gap)}]
    place bypass $bypass_x $strip_y($strip)
}
set plate_left [expr {$bypass_x - $bypass_w / 2.0}]
rect metal5 [expr {$plate_left - 0.6}] [expr {$strip_y(2) - $bypass_h / 2.0 - 0.6}] \
    [expr {$bypass_right + 0.6}] [expr {$strip_y(1) + $bypass_h / 2.0 + 0.6}]
rect metal6 [expr {$plate_left + 0.2}] [expr {$strip_y(1) - $bypass_h / 2.0 + 0.2}] \
    [expr {$bypass_right - 0.2}] [expr {$strip_y(0) + $bypass_h / 2.0 - 0.2}]

foreach node {6 8} {
    set y [track_y $node_low($node)]
    rect metal4 [expr {$bypass_right - 0.5}] [expr {$y - $track_w / 2.0}] [lindex [lane_l $feed_slot($node)] 0] [expr {$y + $track_w / 2.0}]
    cuts "" via4 [expr {$bypass_right - 0.3}] [expr {$y - 1.5}] [expr {$bypass_right + 3.1}] [expr {$y + 1.5}]
    rect metal5 [expr {$bypass_right - 1.0}] [expr {$y - 1.7}] [expr {$bypass_right + 3.2}] [expr {$y + 1.7}]
}

foreach node {7 9} {
    set y [track_y $node_top($node)]
    rect metal4 [expr {$island_left - 0.5}] [expr {$y - $track_w / 2.0}] [lindex [lane_l $landing($node)] 0] [expr {$y + $track_w / 2.0}]
    cuts "" via4 [expr {$island_left + 0.2}] [expr {$y - 1.4}] [expr {$island_right - 0.2}] [expr {$y + 1.4}]
    rect metal5 [expr {$bypass_right + 4.8}] [expr {$y - 1.6}] $island_right [expr {$y + 1.6}]
    top_cuts "" [expr {$bypass_right + 5.3}] [expr {$y - 1.1}] [expr {$island_left - 0.5}] [expr {$y + 1.1}]
    rect metal6 [expr {$bypass_right - 2.0}] [expr {$y - 1.6}] [expr {$island_left - 0.1}] [expr {$y + 1.6}]
}

# gates and drivers
# each bit's driver is one tier below its switch pair, PMOS over NMOS: the reference inverter (M3, M4)
# on the side of the left lane, the input inverter (M1, M2) and the ground inverter (M5, M6)
set driver_pmos {nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 0 botc 1 doports 0}
set driver_nmos {nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 1 botc 0 doports 0}
device_cell inputp sg13g2::sg13_hv_pmos_draw [concat {w 2 l 0.4} $driver_pmos]
device_cell inputn sg13g2::sg13_hv_nmos_draw [concat {w 1 l 0.45} $driver_nmos]
device_cell refp sg13g2::sg13_hv_pmos_draw [concat {w 0.3 l 1.6} $driver_pmos]
device_cell refn sg13g2::sg13_hv_nmos_draw [concat {w 1 l 1.5} $driver_nmos]
device_cell groundp sg13g2::sg13_hv_pmos_draw [concat {w 0.5 l 4} $driver_pmos]
device_cell groundn sg13g2::sg13_hv_nmos_draw [concat {w 1 l 0.45} $driver_nmos]

# PMOS and short NMOS origins, and the p-tap below the tall NMOS, all under the VSS bus
set y_p [expr {$y_lower - 40.6}]
set y_n [expr {$y_p - 4.0}]
set y_ptap [expr {$y_n - 8.655}]

set driver_slots [lmap k {0 1 2 3 4 5 6 7 8 9} { set s $slot_of(leg$k,b) }]
set driver_left [tcl::mathfunc::min {*}$driver_slots]
set driver_right [tcl::mathfunc::max {*}$driver_slots]
set gate_slots [concat [lmap k {0 1 2 3 4 5 6 7 8} { set s $slot_of(arm$k,a) }] $slot_of(term,b)]

# rails: VDD over the n-tap, also serving the always-on gates, and VSS over the p-tap
set vdd_rail [list [expr {$y_p + 2.6}] [expr {$y_p + 3.4}]]
rect metal2 [expr {[x_of [tcl::mathfunc::min {*}$gate_slots]] - 4.6}] [lindex $vdd_rail 0] \
    [expr {[x_of [tcl::mathfunc::max {*}$gate_slots]] + 4.6}] [lindex $vdd_rail 1]
rect metal2 [expr {[x_of [expr {$driver_left - 1}]] - 0.5}] [expr {$y_ptap - 0.4}] \
    [expr {[x_of [expr {$driver_right + 1}]] + 0.5}] [expr {$y_ptap + 0.4}]
rect nwell [expr {[x_of $driver_left] - 5.0}] [expr {$y_p - 1.6}] [expr {[x_of $driver_right] + 5.0}] [expr {$y_p + 4.3}]
label_net VDD metal2 [expr {$feed_x + 1}] [lindex $vdd_rail 0] [expr {$feed_x + 2}] [lindex $vdd_rail 1] 1

# VSS rail up into the VSS bus beyond both ends of the driver row
foreach slot [list [expr {$driver_left - 1}] [expr {$driver_right + 1}]] {
    set x [x_of $slot]
    cuts "" via2 [expr {$x - 0.4}] [expr {$y_ptap - 0.3}] [expr {$x + 0.4}] [expr {$y_ptap + 0.3}]
    cuts "" via3 [expr {$x - 0.4}] [expr {$y_ptap - 0.3}] [expr {$x + 0.4}] [expr {$y_ptap + 0.3}]
}

# metal1 lane from a gate strap down to y_end; left lanes serve the upper switch, right lanes the lower
proc gate_lane {x side y_strap y_end} {
    if {$side eq "left"} { set xa [expr {$x - 4.45}] } else { set xa [expr {$x + 4.15}] }
    rect metal1 $xa $y_end [expr {$xa + 0.3}] $y_strap
    return [expr {$xa + 0.15}]
}

# always-on gates to the VDD rail
proc gate_to_vdd {x side y_strap} {
    lassign $::vdd_rail ya yb
    set xc [gate_lane $x $side $y_strap [expr {$ya - 0.1}]]
    cuts "" via1 [expr {$xc - 0.2}] [expr {$ya + 0.095}] [expr {$xc + 0.2}] [expr {$yb - 0.095}]
}
for {set k 0} {$k <= 8} {incr k} {
    set x [x_of $slot_of(arm$k,a)]
    gate_to_vdd $x left [expr {$y_upper + 5.205}]
    gate_to_vdd $x right [expr {$y_lower + 5.205}]
}
gate_to_vdd [x_of $slot_of(term,b)] right [expr {$y_lower + 5.205}]

# dummy gates to their own bottom bar
foreach slot $dummy_columns {
    set x [x_of $slot]
    foreach side {left right} y_strap [list [expr {$y_upper + 5.205}] [expr {$y_lower + 5.205}]] {
        set xc [gate_lane $x $side $y_strap [expr {$y_bot_bar - 0.5}]]
        cuts "" via1 [expr {$xc - 0.2}] [expr {$y_bot_bar - 0.4}] [expr {$xc + 0.2}] [expr {$y_bot_bar + 0.21}]
    }
}

# driver of bit k; REF_GATE is d<k>_t (left lane), GROUND_GATE is d<k>_b (right lane)
proc driver {k x} {
    global y_upper y_lower y_p y_n y_ptap
    set xr [expr {$x - 3.38}]
    set xi [expr {$x - 1.2}]
    set xg [expr {$x + 2.18}]
    place refp $xr $y_p
    place refn $xr $y_n
    place inputp $xi $y_p
    place inputn $xi $y_n
    place groundp $xg $y_p
    place groundn $xg $y_n

    # gates joined in metal1; D feeds the input and ground inverters
    rect metal1 [expr {$xr - 0.15}] [expr {$y_n + 0.545}] [expr {$xr + 0.15}] [expr {$y_p - 0.195}]
    rect metal1 [expr {$xi - 0.18}] [expr {$y_n + 0.545}] [expr {$xi + 0.18}] [expr {$y_p - 1.045}]
    rect metal1 [expr {$xg - 0.15}] [expr {$y_n + 0.545}] [expr {$xg + 0.15}] [expr {$y_p - 0.295}]
    rect metal1 $xi [expr {$y_p - 2.35}] $xg [expr {$y_p - 2.05}]
    label_net D$k metal1 [expr {$x - 0.1}] [expr {$y_p - 2.3}] [expr {$x + 0.1}] [expr {$y_p - 2.1}] 1

    # inverted: input drains down the left columns, then across to the reference gates
    rect metal2 [expr {$xi - 0.515}] [expr {$y_n + 0.3}] [expr {$xi - 0.29}] [expr {$y_p - 0.8}]
    rect metal2 $xr [expr {$y_p - 3.0}] [expr {$xi - 0.29}] [expr {$y_p - 2.6}]
    cuts "" via1 [expr {$xr - 0.2}] [expr {$y_p - 3.0}] [expr {$xr + 0.41}] [expr {$y_p - 2.6}]
    label_net xdriver${k}_inverted metal2 [expr {$xi - 1.4}] [expr {$y_p - 2.9}] [expr {$xi - 1.2}] [expr {$y_p - 2.7}]

    # REF_GATE: reference drains joined in metal2, the left lane lands on the PMOS drain
    rect metal2 [expr {$xr - 1.09}] [expr {$y_n + 0.3}] [expr {$xr - 0.84}] [expr {$y_p + 0.24}]
    set lane [gate_lane $x left [expr {$y_upper + 5.005}] [expr {$y_p + 0.2}]]
    label_net d${k}_t metal1 [expr {$lane - 0.1}] [expr {$y_p + 1.4}] [expr {$lane + 0.1}] [expr {$y_p + 1.6}]

    # GROUND_GATE: the right lane lands on the PMOS drain, carried to the NMOS drain in metal2
    set lane [gate_lane $x right [expr {$y_lower + 5.205}] [expr {$y_p + 0.2}]]
    label_net d${k}_b metal1 [expr {$lane - 0.1}] [expr {$y_p + 1.4}] [expr {$lane + 0.1}] [expr {$y_p + 1.6}]
    rect metal2 [expr {$xg + 2.09}] [expr {$y_n + 0.6}] [expr {$xg + 2.29}] [expr {$y_p + 0.315}]
    rect metal2 [expr {$xg + 0.315}] [expr {$y_n + 0.6}] [expr {$xg + 2.29}] [expr {$y_n + 1.0}]
    rect metal2 [expr {$xg + 0.315}] [expr {$y_n + 0.3}] [expr {$xg + 0.515}] [expr {$y_n + 1.0}]

    # sources: PMOS up to the n-tap, NMOS down to the p-tap; the narrow PMOS's via pads grown to the metal2 area rule
    foreach pad [list [expr {$xr + 0.99}] [expr {$xg - 2.19}]] {
        rect metal2 [expr {$pad - 0.1}] [expr {$y_p - 0.2}] [expr {$pad + 0.1}] [expr {$y_p + 0.6}]
    }
    foreach source [list [expr {$xr + 0.84}] [expr {$xi + 0.24}] [expr {$xg - 2.34}]] {
        rect metal1 $source $y_p [expr {$source + 0.3}] [expr {$y_p + 2.8}]
    }
    foreach source [list [expr {$xr + 0.79}] [expr {$xi + 0.265}] [expr {$xg - 0.565}]] {
        rect metal1 $source $y_ptap [expr {$source + 0.3}] $y_n
    }
    tie hvnsd hvnsc [expr {$x - 3.5}] [expr {$y_p + 2.7}] [expr {$x + 3.5}] [expr {$y_p + 3.3}]
    cuts "" via1 [expr {$x - 3.3}] [expr {$y_p + 2.8}] [expr {$x + 3.3}] [expr {$y_p + 3.2}]
    tie hvpsd hvpsc [expr {$x - 3.5}] [expr {$y_ptap - 0.3}] [expr {$x + 3.5}] [expr {$y_ptap + 0.3}]
    cuts "" via1 [expr {$x - 3.3}] [expr {$y_ptap - 0.2}] [expr {$x + 3.3}] [expr {$y_ptap + 0.2}]
}

for {set k 0} {$k <= 9} {incr k} {
    driver $k [x_of $slot_of(leg$k,b)]
}

# write
gds write [file join $outdir ladder.gds]

set order {term}
foreach k {0 1 2 3 4 5 6 7 8 9} { lappend order leg$k }
foreach k {0 1 2 3 4 5 6 7 8 9} { lappend order leg${k}_ref }
foreach k {0 1 2 3 4 5 6 7 8 9} { lappend order leg${k}_gnd }
foreach k {0 1 2 3 4 5 6 7 8} { lappend order arm$k }
foreach k {9 8 7 6 5 4 3 2 1 0} { lappend order vref$k }
foreach k {9 8 7 6 5 4 3 2 1 0} { lappend order vss$k }
lappend order vss_term
write_wires [file join $outdir ladder_wires.csv] $order

# placement of every unit: a leg's unit 1 carries its node, unit 2 meets its switch pair
set csv [open [file join $outdir ladder_placement.csv] w]
puts $csv "branch,unit,slot,x_um"
set count(dummy) 0
foreach entry $slots {
    lassign $entry slot branch end
    if {$branch eq "dummy"} {
        set unit [incr count(dummy)]
    } else {
        set unit [expr {$end eq "a" ? 1 : 2}]
    }
    puts $csv [format "%s,%d,%d,%.3f" $branch $unit $slot [x_of $slot]]
}
close $csv

foreach branch [lsort [array names trim_width]] {
    puts [format "trim %s %.3f um" $branch $trim_width($branch)]
}
quit -noprompt
