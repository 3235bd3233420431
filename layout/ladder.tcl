set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir

# unit row: slot 0 at the LSB end, slot 17 at the centre of the row
set pitch 10.0
set unit_l 384.8
set unit_w 5.0
set half [expr {$unit_l / 2.0}]

set slots {}
foreach k {0 1} { lappend slots [list $k dummy dummy] }
for {set k 9} {$k >= 0} {incr k -1} { lappend slots [list [expr {11 - $k}] leg$k a] }
lappend slots {12 term a}
for {set k 0} {$k <= 8} {incr k} { lappend slots [list [expr {13 + $k}] arm$k a] }
lappend slots {22 term b}
for {set k 0} {$k <= 9} {incr k} { lappend slots [list [expr {23 + $k}] leg$k b] }
foreach k {33 34} { lappend slots [list $k dummy dummy] }

foreach entry $slots {
    lassign $entry slot branch end
    set slot_of($branch,$end) $slot
    set length($slot) $unit_l
}

# node k lands on its track at the slot of leg k's first unit
for {set k 0} {$k <= 9} {incr k} { set landing($k) $slot_of(leg$k,a) }

# vertical plan
set pad_top 195.5
set track_y0 -205.0
set track_pitch 5.8
set track_w 5.0
set strap_y0 199.0
set strap_pitch 5.6
set y_upper -272.3
set y_lower [expr {$y_upper - 16.4}]
set bar_h 5.0
set y_top_bar [expr {$y_upper + 7.8}]
set y_mid_bar [expr {$y_upper - 8.0}]
set y_bot_bar [expr {$y_lower - 8.2}]
set vref_bottom [expr {$y_upper + 5.4}]
set vref_top [expr {$vref_bottom + 29.5}]
set vss_top [expr {$y_lower - 5.5}]
set vss_bottom [expr {$vss_top - 29.5}]
set bus_right 352.0

proc x_of {slot} { return [expr {$slot * $::pitch}] }
proc lane_l {slot} { set x [x_of $slot]; return [list [expr {$x - 4.6}] [expr {$x - 0.4}]] }
proc lane_r {slot} { set x [x_of $slot]; return [list [expr {$x + 0.2}] [expr {$x + 4.4}]] }
proc track_y {k} { return [expr {$::track_y0 - $k * $::track_pitch}] }

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# wire table
set rows {}
proc record {branch layer length width cuts} {
    if {$branch eq ""} return
    lappend ::rows [list $branch $layer [format %.3f $length] [format %.3f $width] $cuts]
}

# straight piece from (x1,y1) to (x2,y2), width w across the current
proc wire {branch layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
        record $branch $layer [expr {abs($y2 - $y1)}] $w 0
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
        record $branch $layer [expr {abs($x2 - $x1)}] $w 0
    }
}

# cut count of Magic's squares-grid output for one side of an array
proc cuts_along {span size space large} {
    if {$large} { set space [expr {$space + 0.07}] }
    return [expr {int(floor(($span - 0.01 + $space) / ($size + $space) + 1e-6))}]
}

array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}

# cut array over a region, with both metals grown around it
proc cuts {branch via x1 y1 x2 y2} {
    lassign $::via_metals($via) lower upper
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $via $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set large [expr {$dx >= 1.42 && $dy >= 1.42}]
    set n [expr {[cuts_along $dx 0.19 0.22 $large] * [cuts_along $dy 0.19 0.22 $large]}]
    record $branch $via 0 0 $n
    return $n
}

proc label_net {name layer x1 y1 x2 y2 {port 0}} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# device cells from the kit's generators
proc device_cell {name draw params} {
    load $name
    box values 0 0 0 0
    set defaults [[string map {_draw _defaults} $draw]]
    $draw [dict merge $defaults $params]
    load ladder
}

proc place {cell x y} {
    load ladder
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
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

# one unit with its head pads; every unit carries the same contacts and cuts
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
    rect metal3 [expr {$x - 2.4}] 192.8 [expr {$x + 2.4}] $::pad_top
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

# units
foreach entry $slots {
    lassign $entry slot branch end
    if {$branch eq "dummy"} { unit_at $slot "" } else { unit_at $slot $branch }
}

# switch row
# comb columns reach 0.5 um into the bar they join
set top_in [expr {$y_top_bar - $bar_h / 2.0 + 0.5}]
set mid_in [expr {$y_mid_bar}]
set bot_in [expr {$y_bot_bar}]

# arms: two always-on copies of the ground switch, in parallel
for {set k 0} {$k <= 8} {incr k} {
    set slot $slot_of(arm$k,a)
    set x [x_of $slot]
    switch_at gndswitch $x $y_upper 0 $top_in $mid_in
    switch_at gndswitch $x $y_lower 1 $mid_in $bot_in
    bar $x $y_top_bar
    bar $x $y_mid_bar
    bar $x $y_bot_bar
    gate_to_lane gndswitch $x $y_upper left
    gate_to_lane gndswitch $x $y_lower right
}

# termination: one always-on ground switch
set x [x_of $slot_of(term,b)]
switch_at gndswitch $x $y_lower 0 $mid_in $bot_in
bar $x $y_mid_bar
bar $x $y_bot_bar
gate_to_lane gndswitch $x $y_lower right

# legs: reference switch above, ground switch below, s<k> between them
for {set k 0} {$k <= 9} {incr k} {
    set x [x_of $slot_of(leg$k,b)]
    switch_at refswitch $x $y_upper 0 $top_in $mid_in
    switch_at gndswitch $x $y_lower 0 $mid_in $bot_in
    bar $x $y_top_bar
    bar $x $y_mid_bar
    bar $x $y_bot_bar
    gate_to_lane refswitch $x $y_upper left
    gate_to_lane gndswitch $x $y_lower right
}

# arms
# junction of node k: where arm k's drop meets track k
set riser_wide [expr {2 * 4.6}]
for {set k 0} {$k <= 8} {incr k} {
    set branch arm$k
    set slot $slot_of(arm$k,a)
    set x [x_of $slot]
    lassign [lane_l $slot] la lb
    lassign [lane_r $slot] ra rb
    set yk [track_y $k]
    set yn [track_y [expr {$k + 1}]]

    # drop from node k up to the unit (unit rows were recorded with the unit)
    cuts $branch via3 [expr {$la + 0.2}] [expr {$yk - 2.3}] [expr {$lb - 0.2}] [expr {$yk + 2.3}]
    rect metal3 $la [expr {$yk - 2.5}] $lb -200.0
    record $branch metal3 [expr {-197.8 - $yk}] [expr {$lb - $la}] 0

    # riser over the unit, then down its lane to both drain bars
    rect metal3 [expr {$x - 4.6}] -195.2 [expr {$x + 4.6}] $pad_top
    record $branch metal3 [expr {194.1 + 195.2}] $riser_wide 0
    rect metal3 $ra [expr {$y_bot_bar - 1.3}] $rb -195.2
    record $branch metal3 [expr {-195.2 - $y_mid_bar}] [expr {$rb - $ra}] 0
    set n1 [cuts "" via2 [expr {$ra + 0.2}] [expr {$y_top_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_top_bar + 1.1}]]
    set n2 [cuts "" via2 [expr {$ra + 0.2}] [expr {$y_bot_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bot_bar + 1.1}]]
    record $branch via2 0 0 [expr {$n1 + $n2}]
    record $branch metal2 2.2 [expr {2 * $bar_h}] 0
    switch_rows $branch gndswitch 4 3 2
    record $branch metal2 2.2 $bar_h 0

    # source bar up to track k+1, then along it to the next junction
    cuts $branch via2 [expr {$la + 0.2}] [expr {$y_mid_bar - 2.3}] [expr {$lb - 0.2}] [expr {$y_mid_bar + 2.3}]
    rect metal3 $la [expr {$y_mid_bar - 2.5}] $lb [expr {$yn + 2.5}]
    record $branch metal3 [expr {$yn - $y_mid_bar}] [expr {$lb - $la}] 0
    cuts $branch via3 [expr {$la + 0.2}] [expr {$yn - 2.3}] [expr {$lb - 0.2}] [expr {$yn + 2.3}]
    record $branch metal4 $pitch $track_w 0

    label_net arm$k metal3 [expr {$x - 1}] 0 [expr {$x + 1}] 1
}

# tracks of nodes 0 to 9, from the leftmost landing to the junction
set junction_x {}
for {set k 0} {$k <= 9} {incr k} {
    lassign [lane_l [expr {13 + $k}]] la lb
    set jx [expr {($la + $lb) / 2.0}]
    lappend junction_x $jx
    lassign [lane_l [expr {min($landing($k), $slot_of(leg$k,a))}]] ta tb
    set left $ta
    if {$k == 0} {
        lassign [lane_l $slot_of(term,a)] ta tb
        set left [expr {min($left, $ta)}]
    }
    set right [expr {$jx + 2.1}]
    rect metal4 $left [expr {[track_y $k] - $track_w / 2.0}] $right [expr {[track_y $k] + $track_w / 2.0}]
}
foreach k {0 1 2 3 4 5 6 7 8} {
    set jx [lindex $junction_x $k]
    label_net n$k metal4 [expr {$jx - 1}] [expr {[track_y $k] - 1}] [expr {$jx + 1}] [expr {[track_y $k] + 1}]
}
set jx [lindex $junction_x 9]
label_net OUT metal4 [expr {$jx - 1}] [expr {[track_y 9] - 1}] [expr {$jx + 1}] [expr {[track_y 9] + 1}] 1

# legs
# leg k: track from the junction to its first unit, the two units joined on top,
# the second unit down to s<k>, and the ground switch to the VSS bus
proc leg_lower {branch slot_a land slot_b track switch_cell} {
    global y_mid_bar y_bot_bar bar_h track_w
    set yk [track_y $track]
    set jx [lindex $::junction_x $track]
    lassign [lane_l $land] la lb
    set ax [expr {($la + $lb) / 2.0}]
    record $branch metal4 [expr {$jx - $ax}] $track_w 0
    cuts $branch via3 [expr {$la + 0.2}] [expr {$yk - 1.1}] [expr {$lb - 0.2}] [expr {$yk + 1.1}]
    lassign [lane_l $slot_a] la lb
    rect metal3 $la [expr {$yk - 1.3}] $lb -200.0
    record $branch metal3 [expr {-197.8 - $yk}] [expr {$lb - $la}] 0

    lassign [lane_l $slot_b] la lb
    rect metal3 $la [expr {$y_mid_bar - 1.3}] $lb -200.0
    record $branch metal3 [expr {-197.8 - $y_mid_bar}] [expr {$lb - $la}] 0
    cuts $branch via2 [expr {$la + 0.2}] [expr {$y_mid_bar - 1.1}] [expr {$lb - 0.2}] [expr {$y_mid_bar + 1.1}]
    record $branch metal2 2.2 $bar_h 0
    switch_rows $branch $switch_cell 4 3 1
    record $branch metal2 2.2 $bar_h 0

    # ground tap into the VSS bus
    lassign [lane_r $slot_b] ra rb
    cuts $branch via2 [expr {$ra + 0.2}] [expr {$y_bot_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bot_bar + 1.1}]
    cuts $branch via3 [expr {$ra + 0.2}] [expr {$y_bot_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_bot_bar + 1.1}]
}

# squares of metal2 to metal5 in a branch so far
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

leg_lower term $slot_of(term,a) $slot_of(term,a) $slot_of(term,b) 0 gndswitch
for {set k 0} {$k <= 9} {incr k} {
    leg_lower leg$k $slot_of(leg$k,a) $landing($k) $slot_of(leg$k,b) $k gndswitch
}

# arms hold half the squares of a leg; each leg's top strap takes up the rest
set arm_squares 0.0
for {set k 0} {$k <= 8} {incr k} { set arm_squares [expr {max($arm_squares, [squares arm$k])}] }
set straps {term 0}
for {set k 0} {$k <= 9} {incr k} { lappend straps leg$k [expr {$k + 1}] }
foreach {branch j} $straps {
    set xa [x_of $slot_of($branch,a)]
    set xb [x_of $slot_of($branch,b)]
    set ys [expr {$strap_y0 + $j * $strap_pitch}]
    set stub [expr {$ys - 194.1}]
    set wanted [expr {2.0 * $arm_squares - [squares $branch] - 2.0 * $stub / 4.6}]
    set exact [expr {($xb - $xa) / $wanted}]
    if {$exact < 0.3 || $exact > $strap_pitch - 0.6} { error "$branch: a top strap of $exact um does not fit" }

    # widths on the 5 nm grid either side of the exact one, with lengths that give the wanted squares
    set narrow [expr {floor($exact * 200.0) / 200.0}]
    set wide [expr {$narrow + 0.005}]
    set split [snap [expr {$xa + ($wanted - ($xb - $xa) / $wide) / (1.0 / $narrow - 1.0 / $wide)}]]
    set strap_width($branch) $exact
    foreach xs [list $xa $xb] {
        rect metal3 [expr {$xs - 2.3}] $pad_top [expr {$xs + 2.3}] [expr {$ys + $wide / 2.0}]
        record $branch metal3 $stub 4.6 0
    }
    wire $branch metal3 $xa $ys $split $ys $narrow
    wire $branch metal3 $split $ys $xb $ys $wide
    label_net ${branch}_mid metal3 [expr {($xa + $xb) / 2.0 - 0.2}] [expr {$ys - 0.2}] [expr {($xa + $xb) / 2.0 + 0.2}] [expr {$ys + 0.2}]
}

# switch-node labels
label_net term_sw metal2 [expr {[x_of 22] + 1}] [expr {$y_mid_bar - 0.5}] [expr {[x_of 22] + 2}] [expr {$y_mid_bar + 0.5}]
for {set k 0} {$k <= 9} {incr k} {
    set x [x_of $slot_of(leg$k,b)]
    label_net s$k metal2 [expr {$x + 1}] [expr {$y_mid_bar - 0.5}] [expr {$x + 2}] [expr {$y_mid_bar + 0.5}]
}

# buses
# VREF above the reference switches and VSS below the ground switches, both fed at the MSB end
rect metal4 [expr {[x_of 23] - 4.6}] $vref_bottom $bus_right $vref_top
rect metal4 [expr {[x_of 13] - 4.6}] $vss_bottom $bus_right $vss_top
set vref_w [expr {$vref_top - $vref_bottom}]
set vss_w [expr {$vss_top - $vss_bottom}]
label_net VREF metal4 [expr {$bus_right - 2}] [expr {$vref_bottom + 2}] [expr {$bus_right - 1}] [expr {$vref_top - 2}] 1
label_net VSS metal4 [expr {$bus_right - 2}] [expr {$vss_bottom + 2}] [expr {$bus_right - 1}] [expr {$vss_top - 2}] 1
for {set k 9} {$k >= 0} {incr k -1} {
    set x [x_of $slot_of(leg$k,b)]
    lassign [lane_r $slot_of(leg$k,b)] ra rb
    set tap [expr {($ra + $rb) / 2.0}]
    if {$k == 9} { set from $bus_right } else { set from $previous }
    record vref$k metal4 [expr {$from - $tap}] $vref_w 0
    record vss$k metal4 [expr {$from - $tap}] $vss_w 0
    set previous $tap

    # reference tap
    cuts "" via2 [expr {$ra + 0.2}] [expr {$y_top_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_top_bar + 1.1}]
    cuts "" via3 [expr {$ra + 0.2}] [expr {$y_top_bar - 1.1}] [expr {$rb - 0.2}] [expr {$y_top_bar + 1.1}]
}
lassign [lane_r $slot_of(term,b)] ra rb
record vss_term metal4 [expr {$previous - ($ra + $rb) / 2.0}] $vss_w 0

# dummies
# both ends of every dummy go to VSS, through its lane to the VSS bus or the strip at the LSB end
set vss_strip_top [expr {$vss_bottom + 10.0}]
rect metal4 [expr {[x_of 0] - 5.0}] $vss_bottom [expr {[x_of 13] - 4.6}] $vss_strip_top
foreach slot {0 1 33 34} {
    set x [x_of $slot]
    lassign [lane_l $slot] la lb
    rect metal3 [expr {$x - 2.4}] -196.0 [expr {$x + 2.4}] $pad_top
    rect metal3 $la [expr {$vss_bottom + 1.0}] $lb -200.0
    cuts "" via3 [expr {$la + 0.2}] [expr {$vss_bottom + 1.5}] [expr {$lb - 0.2}] [expr {$vss_bottom + 8.5}]
}

# substrate ties
# tie diffusion reaches 0.1 um past its contacts (Cnt.c)
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 $y1 $x2 $y2
}

# a strip above the upper switches, tied through the lane of dummy 33, and one tie below each column
set tie_y [expr {$y_upper + 11.0}]
tie hvpsd hvpsc [expr {[x_of 13] - 4.6}] $tie_y [lindex [lane_l 33] 1] [expr {$tie_y + 0.8}]
lassign [lane_l 33] la lb
cuts "" via1 [expr {$la + 0.2}] $tie_y [expr {$lb - 0.2}] [expr {$tie_y + 0.8}]
cuts "" via2 [expr {$la + 0.2}] $tie_y [expr {$lb - 0.2}] [expr {$tie_y + 0.8}]
set tie_low [expr {$y_lower - 12.0}]
for {set slot 13} {$slot <= 32} {incr slot} {
    set x [x_of $slot]
    tie hvpsd hvpsc [expr {$x - 3.5}] $tie_low [expr {$x + 3.5}] [expr {$tie_low + 0.8}]
    if {$slot >= 22} {
        rect metal2 [expr {$x - 3.5}] [expr {$tie_low - 0.1}] [expr {$x + 3.5}] $y_bot_bar
        cuts "" via1 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
    } else {
        cuts "" via1 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
        cuts "" via2 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
        cuts "" via3 [expr {$x - 3.3}] [expr {$tie_low + 0.1}] [expr {$x + 3.3}] [expr {$tie_low + 0.7}]
    }
}

# gates and drivers
# each bit's driver is one tier below the VSS bus, PMOS over NMOS: the reference inverter (M3, M4)
# on the side of the left lane, the input inverter (M1, M2) and the ground inverter (M5, M6)
set driver_pmos {nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 0 botc 1 doports 0}
set driver_nmos {nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 1 botc 0 doports 0}
device_cell inputp sg13g2::sg13_hv_pmos_draw [concat {w 2 l 0.4} $driver_pmos]
device_cell inputn sg13g2::sg13_hv_nmos_draw [concat {w 1 l 0.45} $driver_nmos]
device_cell refp sg13g2::sg13_hv_pmos_draw [concat {w 1 l 1.6} $driver_pmos]
device_cell refn sg13g2::sg13_hv_nmos_draw [concat {w 1 l 1.5} $driver_nmos]
device_cell groundp sg13g2::sg13_hv_pmos_draw [concat {w 1 l 4} $driver_pmos]
device_cell groundn sg13g2::sg13_hv_nmos_draw [concat {w 8 l 0.45} $driver_nmos]

# PMOS and short NMOS origins, and the p-tap below the tall NMOS
set y_p [expr {$vss_bottom - 5.6}]
set y_n [expr {$y_p - 4.0}]
set y_ptap [expr {$y_n - 8.655}]

# rails: VDD over the n-tap, also serving the always-on gates, and VSS over the p-tap
set vdd_rail [list [expr {$y_p + 2.6}] [expr {$y_p + 3.4}]]
rect metal2 [expr {[x_of 13] - 4.6}] [lindex $vdd_rail 0] 345.0 [lindex $vdd_rail 1]
rect metal2 [expr {[x_of 23] - 4.6}] [expr {$y_ptap - 0.4}] 348.6 [expr {$y_ptap + 0.4}]
rect nwell [expr {[x_of 23] - 5.0}] [expr {$y_p - 1.6}] [expr {[x_of 32] + 5.0}] [expr {$y_p + 4.3}]
label_net VDD metal2 [expr {$bus_right - 9}] [lindex $vdd_rail 0] [expr {$bus_right - 8}] [lindex $vdd_rail 1] 1

# VSS rail up to the VSS bus at the MSB end
rect metal3 347.6 [expr {$y_ptap - 0.4}] 348.4 [expr {$vss_bottom + 2.0}]
cuts "" via2 347.7 [expr {$y_ptap - 0.3}] 348.3 [expr {$y_ptap + 0.3}]
cuts "" via3 347.7 [expr {$vss_bottom + 0.2}] 348.3 [expr {$vss_bottom + 1.8}]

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
    cuts "" via1 [expr {$xc - 0.2}] [expr {$ya + 0.2}] [expr {$xc + 0.2}] [expr {$yb - 0.2}]
}
for {set k 0} {$k <= 8} {incr k} {
    set x [x_of $slot_of(arm$k,a)]
    gate_to_vdd $x left [expr {$y_upper + 5.205}]
    gate_to_vdd $x right [expr {$y_lower + 5.205}]
}
gate_to_vdd [x_of $slot_of(term,b)] right [expr {$y_lower + 5.205}]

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
    place groundn $xg [expr {$y_n - 3.5}]

    # gates joined in metal1; D feeds the input and ground inverters
    rect metal1 [expr {$xr - 0.15}] [expr {$y_n + 0.545}] [expr {$xr + 0.15}] [expr {$y_p - 0.545}]
    rect metal1 [expr {$xi - 0.18}] [expr {$y_n + 0.545}] [expr {$xi + 0.18}] [expr {$y_p - 1.045}]
    rect metal1 [expr {$xg - 0.15}] [expr {$y_n + 0.545}] [expr {$xg + 0.15}] [expr {$y_p - 0.545}]
    rect metal1 $xi [expr {$y_p - 2.35}] $xg [expr {$y_p - 2.05}]
    label_net D$k metal1 [expr {$x - 0.1}] [expr {$y_p - 2.3}] [expr {$x + 0.1}] [expr {$y_p - 2.1}] 1

    # inverted: input drains down the left columns, then across to the reference gates
    rect metal2 [expr {$xi - 0.515}] [expr {$y_n + 0.3}] [expr {$xi - 0.29}] [expr {$y_p - 0.8}]
    rect metal2 $xr [expr {$y_p - 3.0}] [expr {$xi - 0.29}] [expr {$y_p - 2.6}]
    cuts "" via1 [expr {$xr - 0.2}] [expr {$y_p - 3.0}] [expr {$xr + 0.2}] [expr {$y_p - 2.6}]

    # REF_GATE: reference drains joined in metal2, the left lane lands on the PMOS drain
    rect metal2 [expr {$xr - 1.09}] [expr {$y_n + 0.3}] [expr {$xr - 0.84}] [expr {$y_p - 0.3}]
    set lane [gate_lane $x left [expr {$y_upper + 5.005}] [expr {$y_p + 0.2}]]
    label_net d${k}_t metal1 [expr {$lane - 0.1}] [expr {$y_p + 1.4}] [expr {$lane + 0.1}] [expr {$y_p + 1.6}]

    # GROUND_GATE: the right lane lands on the PMOS drain, carried to the NMOS drain in metal2
    set lane [gate_lane $x right [expr {$y_lower + 5.205}] [expr {$y_p + 0.2}]]
    label_net d${k}_b metal1 [expr {$lane - 0.1}] [expr {$y_p + 1.4}] [expr {$lane + 0.1}] [expr {$y_p + 1.6}]
    rect metal2 [expr {$xg + 2.09}] [expr {$y_n + 0.6}] [expr {$xg + 2.29}] [expr {$y_p - 0.3}]
    rect metal2 [expr {$xg + 0.315}] [expr {$y_n + 0.6}] [expr {$xg + 2.29}] [expr {$y_n + 1.0}]
    rect metal2 [expr {$xg + 0.315}] [expr {$y_n + 0.3}] [expr {$xg + 0.515}] [expr {$y_n + 1.0}]

    # sources: PMOS up to the n-tap, NMOS down to the p-tap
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
foreach k {0 1 2 3 4 5 6 7 8} { lappend order arm$k }
foreach k {9 8 7 6 5 4 3 2 1 0} { lappend order vref$k }
foreach k {9 8 7 6 5 4 3 2 1 0} { lappend order vss$k }
lappend order vss_term
set csv [open [file join $outdir ladder_wires.csv] w]
puts $csv "branch,layer,length_um,width_um,cuts"
foreach branch $order {
    foreach row $rows {
        if {[lindex $row 0] eq $branch} { puts $csv [join $row ,] }
    }
}
close $csv
quit -noprompt
