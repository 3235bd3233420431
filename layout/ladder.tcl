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
device_cell driverp sg13g2::sg13_hv_pmos_draw {w 2 l 0.4 nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 0 botc 1 doports 0}
device_cell drivern sg13g2::sg13_hv_nmos_draw {w 1 l 0.45 nf 1 guard 0 viagate 0 viasrc 100 viadrn 100 topc 1 botc 0 doports 0}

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
# each bit's break-before-make driver stands in three tiers below the VSS bus: the NOR that drives
# the reference gate, the NOR that drives the ground gate, and the two input inverters
set tier_nor_ref [expr {$vss_bottom - 4.5}]
set tier_nor_ground [expr {$tier_nor_ref - 11.4}]
set tier_inverters [expr {$tier_nor_ground - 3.4 - 15.0}]

# rails: VDD over each tier's n-tap, VSS over its p-tap; the uppermost VDD rail also serves the always-on gates
proc rail {y1 y2} {
    rect metal2 [expr {[x_of 23] - 4.6}] $y1 348.6 $y2
}
set nor_rails {}
# p-tap of each NOR tier, below its lowest NMOS
set ptap_ref [expr {$tier_nor_ref - 6.6}]
set ptap_ground [expr {$tier_nor_ground - 12.6}]
set vdd_rail [list [expr {$tier_nor_ref + 1.7}] [expr {$tier_nor_ref + 2.5}]]
set vdd_rails [list $vdd_rail [list [expr {$tier_nor_ground + 1.7}] [expr {$tier_nor_ground + 2.5}]] \
    [list [expr {$tier_inverters + 2.6}] [expr {$tier_inverters + 3.4}]]]
set vss_rails [list [list [expr {$ptap_ref - 0.4}] [expr {$ptap_ref + 0.4}]] [list [expr {$ptap_ground - 0.4}] [expr {$ptap_ground + 0.4}]] \
    [list [expr {$tier_inverters - 6.6}] [expr {$tier_inverters - 5.8}]]]
rect metal2 [expr {[x_of 13] - 4.6}] [lindex $vdd_rail 0] 345.0 [lindex $vdd_rail 1]
foreach r [lrange $vdd_rails 1 end] { rect metal2 [expr {[x_of 23] - 4.6}] [lindex $r 0] 345.0 [lindex $r 1] }
foreach r $vss_rails { rail {*}$r }

# rails join at the MSB end: VDD on one metal3 strap, VSS on another that lands on the VSS bus
set vdd_low [lindex $vdd_rails end 0]
rect metal3 343.6 $vdd_low 344.4 [lindex $vdd_rail 1]
foreach r $vdd_rails { cuts "" via2 343.7 [expr {[lindex $r 0] + 0.1}] 344.3 [expr {[lindex $r 1] - 0.1}] }
rect metal3 347.6 [lindex $vss_rails end 0] 348.4 [expr {$vss_bottom + 2.0}]
foreach r $vss_rails { cuts "" via2 347.7 [expr {[lindex $r 0] + 0.1}] 348.3 [expr {[lindex $r 1] - 0.1}] }
cuts "" via3 347.7 [expr {$vss_bottom + 0.2}] 348.3 [expr {$vss_bottom + 1.8}]
label_net VDD metal2 [expr {$bus_right - 9}] [lindex $vdd_rail 0] [expr {$bus_right - 8}] [lindex $vdd_rail 1] 1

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

device_cell norstack sg13g2::sg13_hv_pmos_draw {w 1 l 0.8 nf 2 guard 0 viagate 0 conn_gates 0 topc 0 botc 1 viasrc 0 viadrn 100 doports 0}
device_cell norslow sg13g2::sg13_hv_nmos_draw {w 1 l 1.5 nf 1 guard 0 viagate 0 topc 1 botc 0 viasrc 100 viadrn 0 doports 0}
device_cell norfast sg13g2::sg13_hv_nmos_draw {w 2 l 0.45 nf 1 guard 0 viagate 0 topc 1 botc 0 viasrc 0 viadrn 100 doports 0}
device_cell norinput sg13g2::sg13_hv_nmos_draw {w 2 l 0.45 nf 1 guard 0 viagate 0 topc 1 botc 0 viasrc 100 viadrn 0 doports 0}
device_cell norhold sg13g2::sg13_hv_nmos_draw {w 8 l 0.45 nf 1 guard 0 viagate 0 topc 1 botc 0 viasrc 0 viadrn 100 doports 0}

# height of each NMOS origin below its gate contact, and the bottom of its diffusion
array set nmos_drop {norslow 0.545 norfast 1.045 norinput 1.045 norhold 4.045}
array set nmos_bottom {norslow 0.595 norfast 1.095 norinput 1.095 norhold 4.095}

# input inverter row: PMOS over NMOS, gates joined in metal1, drains in metal2
proc inverter {xi y_p} {
    set y_n [expr {$y_p - 4.0}]
    place driverp $xi $y_p
    place drivern $xi $y_n
    rect metal1 [expr {$xi - 0.18}] [expr {$y_n + 0.545}] [expr {$xi + 0.18}] [expr {$y_p - 1.045}]
    rect metal2 [expr {$xi - 0.515}] [expr {$y_n - 0.565}] [expr {$xi - 0.29}] [expr {$y_p + 1.065}]
    rect metal2 [expr {$xi + 0.29}] [expr {$y_p + 1.0}] [expr {$xi + 0.49}] [expr {$y_p + 3.4}]
    rect metal2 [expr {$xi + 0.315}] [expr {$y_n - 2.6}] [expr {$xi + 0.515}] [expr {$y_n - 0.5}]
}

# two-input NOR centred on x: series PMOS pair, input A on the left finger and a slow or small NMOS,
# input B on the right finger and the other NMOS; returns the y of its gate jog and of its output bar
proc nor_gate {x y_p na nb y_tap} {
    set y_g [expr {$y_p - 3.4}]
    set y_j [expr {$y_p - 2.0}]
    set y_bar [expr {$y_g - 0.7}]
    set xa [expr {$x - 1.3}]
    set xb [expr {$x + 1.4}]
    place norstack $x $y_p
    place $na $xa [expr {$y_g - $::nmos_drop($na)}]
    place $nb $xb [expr {$y_g - $::nmos_drop($nb)}]

    # VDD end of the stack up to the n-tap; VSS ends of both NMOS down to the p-tap
    rect metal1 [expr {$x - 1.33}] [expr {$y_p + 0.4}] [expr {$x - 1.03}] [expr {$y_p + 1.9}]
    if {$na eq "norslow"} { set left [expr {$xa - 1.07}] } else { set left [expr {$xa - 0.565}] }
    set bottom_a [expr {$y_g - $::nmos_drop($na) - $::nmos_bottom($na) + 0.3}]
    set bottom_b [expr {$y_g - $::nmos_drop($nb) - $::nmos_bottom($nb) + 0.3}]
    rect metal1 $left $y_tap [expr {$left + 0.26}] $bottom_a
    rect metal1 [expr {$xb + 0.285}] $y_tap [expr {$xb + 0.545}] $bottom_b

    # input A: left finger straight down or jogged to its NMOS gate
    rect metal1 [expr {$x - 0.89}] [expr {$y_j - 0.15}] [expr {$x - 0.59}] [expr {$y_p - 0.545}]
    if {$na eq "norslow"} {
        rect metal1 [expr {$x - 0.89}] $y_g [expr {$x - 0.59}] $y_j
    } else {
        rect metal1 [expr {$x - 1.9}] [expr {$y_j - 0.15}] [expr {$x - 0.59}] [expr {$y_j + 0.15}]
        rect metal1 [expr {$xa - 0.15}] $y_g [expr {$xa + 0.15}] $y_j
    }

    # input B: right finger jogged to its NMOS gate, with room for a cut beyond it
    rect metal1 [expr {$x + 0.6}] [expr {$y_j - 0.15}] [expr {$x + 0.9}] [expr {$y_p - 0.545}]
    rect metal1 [expr {$x + 0.6}] [expr {$y_j - 0.15}] [expr {$x + 2.5}] [expr {$y_j + 0.15}]
    rect metal1 [expr {$xb - 0.15}] $y_g [expr {$xb + 0.15}] $y_j

    # output: stack drain and both NMOS drains on one metal2 bar
    rect metal2 [expr {$x + 1.08}] [expr {$y_bar - 0.2}] [expr {$x + 1.28}] [expr {$y_p + 0.565}]
    if {$na eq "norslow"} { set out_a [expr {$xa + 0.84}] } else { set out_a [expr {$xa + 0.315}] }
    rect metal2 $out_a [expr {$y_bar - 0.2}] [expr {$x + 1.28}] [expr {$y_bar + 0.2}]
    return [list $y_j $y_bar]
}

# driver of bit k; REF_GATE is d<k>_t (left lane), GROUND_GATE is d<k>_b (right lane)
proc driver {k x} {
    global y_upper y_lower tier_nor_ref tier_nor_ground tier_inverters ptap_ref ptap_ground
    lassign [nor_gate $x $tier_nor_ref norslow norfast $ptap_ref] ref_jog ref_bar
    lassign [nor_gate $x $tier_nor_ground norinput norhold $ptap_ground] ground_jog ground_bar
    set first [expr {$x + 2.0}]
    set second [expr {$x - 2.0}]
    inverter $first $tier_inverters
    inverter $second $tier_inverters
    set y_p $tier_inverters

    # REF_GATE: bar out to the left lane and to a metal3 strap down to the other NOR's input B
    rect metal2 [expr {$x - 4.5}] [expr {$ref_bar - 0.2}] [expr {$x + 2.9}] [expr {$ref_bar + 0.2}]
    set lane [gate_lane $x left [expr {$y_upper + 5.005}] [expr {$ref_bar - 0.3}]]
    cuts "" via1 [expr {$lane - 0.2}] [expr {$ref_bar - 0.2}] [expr {$lane + 0.2}] [expr {$ref_bar + 0.2}]
    cuts "" via2 [expr {$x + 2.4}] [expr {$ref_bar - 0.2}] [expr {$x + 2.8}] [expr {$ref_bar + 0.2}]
    rect metal3 [expr {$x + 2.45}] [expr {$ground_jog - 0.2}] [expr {$x + 2.75}] $ref_bar
    cuts "" via1 [expr {$x + 2.0}] [expr {$ground_jog - 0.2}] [expr {$x + 2.4}] [expr {$ground_jog + 0.2}]
    cuts "" via2 [expr {$x + 2.45}] [expr {$ground_jog - 0.2}] [expr {$x + 2.75}] [expr {$ground_jog + 0.2}]

    # GROUND_GATE: bar out to the right lane and to a metal3 strap up to the first NOR's input B
    rect metal2 [expr {$x + 1.0}] [expr {$ground_bar - 0.2}] [expr {$x + 4.5}] [expr {$ground_bar + 0.2}]
    set lane [gate_lane $x right [expr {$y_lower + 5.205}] [expr {$ground_bar - 0.3}]]
    cuts "" via1 [expr {$lane - 0.2}] [expr {$ground_bar - 0.2}] [expr {$lane + 0.2}] [expr {$ground_bar + 0.2}]
    cuts "" via2 [expr {$x + 3.1}] [expr {$ground_bar - 0.2}] [expr {$x + 3.5}] [expr {$ground_bar + 0.2}]
    rect metal3 [expr {$x + 3.15}] $ground_bar [expr {$x + 3.45}] [expr {$ref_jog + 0.2}]
    cuts "" via1 [expr {$x + 2.0}] [expr {$ref_jog - 0.2}] [expr {$x + 2.4}] [expr {$ref_jog + 0.2}]
    rect metal2 [expr {$x + 2.0}] [expr {$ref_jog - 0.2}] [expr {$x + 3.5}] [expr {$ref_jog + 0.2}]
    cuts "" via2 [expr {$x + 3.1}] [expr {$ref_jog - 0.2}] [expr {$x + 3.5}] [expr {$ref_jog + 0.2}]

    # inverted: first inverter's drain to the second inverter's gate and up to input A of the reference NOR
    rect metal1 $second [expr {$y_p - 2.2}] [expr {$second + 1.05}] [expr {$y_p - 1.8}]
    cuts "" via1 [expr {$second + 0.55}] [expr {$y_p - 2.2}] [expr {$second + 0.95}] [expr {$y_p - 1.8}]
    rect metal2 [expr {$second + 0.55}] [expr {$y_p - 2.2}] [expr {$first - 0.29}] [expr {$y_p - 1.8}]
    cuts "" via2 [expr {$x - 0.94}] [expr {$y_p - 2.2}] [expr {$x - 0.54}] [expr {$y_p - 1.8}]
    rect metal3 [expr {$x - 0.89}] [expr {$y_p - 2.2}] [expr {$x - 0.59}] [expr {$ref_jog + 0.2}]
    cuts "" via1 [expr {$x - 0.94}] [expr {$ref_jog - 0.2}] [expr {$x - 0.54}] [expr {$ref_jog + 0.2}]
    cuts "" via2 [expr {$x - 0.94}] [expr {$ref_jog - 0.2}] [expr {$x - 0.54}] [expr {$ref_jog + 0.2}]

    # buffered: second inverter's drain up to input A of the ground NOR
    rect metal2 [expr {$second - 0.515}] [expr {$y_p - 3.15}] [expr {$x - 1.4}] [expr {$y_p - 2.75}]
    cuts "" via2 [expr {$x - 1.8}] [expr {$y_p - 3.15}] [expr {$x - 1.4}] [expr {$y_p - 2.75}]
    rect metal3 [expr {$x - 1.75}] [expr {$y_p - 3.15}] [expr {$x - 1.45}] [expr {$ground_jog + 0.2}]
    cuts "" via1 [expr {$x - 1.8}] [expr {$ground_jog - 0.2}] [expr {$x - 1.4}] [expr {$ground_jog + 0.2}]
    cuts "" via2 [expr {$x - 1.8}] [expr {$ground_jog - 0.2}] [expr {$x - 1.4}] [expr {$ground_jog + 0.2}]

    # wells and ties of this column
    foreach y [list $tier_nor_ref $tier_nor_ground] {
        tie hvnsd hvnsc [expr {$x - 3.5}] [expr {$y + 1.8}] [expr {$x + 3.5}] [expr {$y + 2.4}]
        cuts "" via1 [expr {$x - 3.3}] [expr {$y + 1.9}] [expr {$x + 3.3}] [expr {$y + 2.3}]
    }
    foreach y [list $ptap_ref $ptap_ground] {
        tie hvpsd hvpsc [expr {$x - 3.5}] [expr {$y - 0.3}] [expr {$x + 3.5}] [expr {$y + 0.3}]
        cuts "" via1 [expr {$x - 3.3}] [expr {$y - 0.2}] [expr {$x + 3.3}] [expr {$y + 0.2}]
    }
    tie hvnsd hvnsc [expr {$x - 3.5}] [expr {$y_p + 2.7}] [expr {$x + 3.5}] [expr {$y_p + 3.3}]
    cuts "" via1 [expr {$x - 3.3}] [expr {$y_p + 2.8}] [expr {$x + 3.3}] [expr {$y_p + 3.2}]
    tie hvpsd hvpsc [expr {$x - 3.5}] [expr {$y_p - 6.5}] [expr {$x + 3.5}] [expr {$y_p - 5.9}]
    cuts "" via1 [expr {$x - 3.3}] [expr {$y_p - 6.4}] [expr {$x + 3.3}] [expr {$y_p - 6.0}]

    label_net D$k metal1 [expr {$first - 0.1}] [expr {$y_p - 2.5}] [expr {$first + 0.1}] [expr {$y_p - 2.3}] 1
}

foreach y [list $tier_nor_ref $tier_nor_ground] {
    rect nwell [expr {[x_of 23] - 5.0}] [expr {$y - 1.3}] [expr {[x_of 32] + 5.0}] [expr {$y + 3.2}]
}
rect nwell [expr {[x_of 23] - 5.0}] [expr {$tier_inverters - 1.6}] [expr {[x_of 32] + 5.0}] [expr {$tier_inverters + 4.3}]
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
