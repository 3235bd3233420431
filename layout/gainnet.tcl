set root [file normalize [file join [file dirname [info script]] ..]]
set layout_top gainnet
source [file join $root layout shapes.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

# feedback row (D dummy, U upper, L lower), each resistor four units in series with one shared centroid
set pitch 10.0
set unit_l 96.2
set unit_w 5.0
set half [expr {$unit_l / 2.0}]
set order {D U L L U U L L U D}

# series order of each resistor's units, from its outer end to its FB end
set chain(upper) {1 4 5 8}
set chain(lower) {7 6 3 2}

proc x_of {slot} { return [expr {$slot * $::pitch}] }
proc lane {slot} { set x [x_of $slot]; return [list [expr {$x - 4.6}] [expr {$x - 0.4}]] }
proc centre {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }

# vertical plan
set pad_top [expr {$half + 3.1}]
set lane_top [expr {-$half - 3.2}]
set head_bottom [expr {-$half - 7.6}]
set plate_w 9.2
set rail_top [list [expr {$half + 4.1}] [expr {$half + 4.9}]]
set rail_bottom [list [expr {-$half - 4.9}] [expr {-$half - 4.1}]]
set strap_y(lower) [expr {$half + 6.6}]
set strap_y(upper) [expr {$half + 12.2}]
set strap_w 4.0
set track_w 5.0
set track_y(upper) [expr {-$half - 12.6}]
set track_y(lower) [expr {$track_y(upper) - 6.0}]
set track_y(fb) [expr {$track_y(lower) - 6.0}]

# switch, driver and bus rows
set switch_x 70.0
set switch_y -88.0
set drain_bar_y -79.5
set source_bar_y -95.0
set bar_h 5.0
set gate_y [expr {$switch_y + 3.875}]
set y_p [expr {$gate_y + 2.0}]
set y_n [expr {$gate_y - 2.0}]
set inverter_x(second) 84.0
set inverter_x(first) 88.0
set vss_bus {-104.0 -93.0}
set cap_x 24.0
set cap_y -84.0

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

# tie diffusion reaches 0.1 um past its contacts (Cnt.c)
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 $y1 $x2 $y2
}

# device cells
device_cell unit sg13g2::rppd_draw [list w $unit_w l $unit_l guard 0 bar 0 vias 0 doports 0]
device_cell rangeswitch sg13g2::sg13_hv_nmos_draw {w 7.5 nf 20 l 0.45 guard 0 viagate 0 conn_gates 1 topc 1 botc 0 doports 0}
device_cell lead sg13g2::cap_cmim_draw {w 12 l 12 guard 0 doports 0}
set driver_pmos {nf 1 l 0.45 guard 0 viagate 0 viasrc 100 viadrn 100 topc 0 botc 1 doports 0}
set driver_nmos {nf 1 l 0.45 guard 0 viagate 0 viasrc 100 viadrn 100 topc 1 botc 0 doports 0}
device_cell firstp sg13g2::sg13_hv_pmos_draw [concat {w 1} $driver_pmos]
device_cell firstn sg13g2::sg13_hv_nmos_draw [concat {w 0.5} $driver_nmos]
device_cell secondp sg13g2::sg13_hv_pmos_draw [concat {w 2} $driver_pmos]
device_cell secondn sg13g2::sg13_hv_nmos_draw [concat {w 1} $driver_nmos]

load gainnet

# one unit with its head pads and plate, alike on every unit
proc unit_at {slot top_branch bottom_branch} {
    global half pad_top lane_top head_bottom plate_w
    set x [x_of $slot]
    place unit $x 0

    # bottom head: contacts, via1 to metal2, via2 down to the lane
    record $bottom_branch cont 0 0 14
    wire $bottom_branch metal1 $x [expr {-$half - 0.28}] $x [expr {-$half - 1.7}] 4.96
    rect metal1 [expr {$x - 2.48}] [expr {-$half - 3.1}] [expr {$x + 2.48}] [expr {-$half - 0.2}]
    cuts $bottom_branch via1 [expr {$x - 2.3}] [expr {-$half - 2.9}] [expr {$x + 2.3}] [expr {-$half - 0.5}]
    rect metal2 [expr {$x - 4.6}] $head_bottom [expr {$x + 2.48}] [expr {-$half - 0.4}]
    wire $bottom_branch metal2 [expr {$x - 0.9}] [expr {-$half - 1.7}] [expr {$x - 0.9}] [expr {-$half - 5.4}] 7.08
    cuts $bottom_branch via2 [expr {$x - 4.4}] [expr {$head_bottom + 0.2}] [expr {$x - 0.6}] [expr {$lane_top - 0.2}]
    rect metal3 [expr {$x - 4.6}] $head_bottom [expr {$x - 0.4}] $lane_top

    # top head
    record $top_branch cont 0 0 14
    wire $top_branch metal1 $x [expr {$half + 0.28}] $x [expr {$half + 1.7}] 4.96
    rect metal1 [expr {$x - 2.48}] [expr {$half + 0.2}] [expr {$x + 2.48}] $pad_top
    cuts $top_branch via1 [expr {$x - 2.3}] [expr {$half + 0.5}] [expr {$x + 2.3}] [expr {$half + 2.9}]
    cuts $top_branch via2 [expr {$x - 2.3}] [expr {$half + 0.5}] [expr {$x + 2.3}] [expr {$half + 2.9}]

    # plate over the whole unit, tied to the top head
    set h [expr {$plate_w / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {$lane_top + 0.4}] [expr {$x + $h}] $pad_top
}

# branch of each head
foreach side {upper lower} {
    lassign $chain($side) first second third fourth
    set top($first) ${side}_links
    set top($second) ${side}_links
    set top($third) ${side}_links
    set top($fourth) ${side}_links
    set bottom($second) ${side}_links
    set bottom($third) ${side}_links
    set bottom($fourth) fb_$side
}
set bottom([lindex $chain(upper) 0]) out_upper
set bottom([lindex $chain(lower) 0]) lower_switch

# units
for {set slot 0} {$slot < [llength $order]} {incr slot} {
    if {[lindex $order $slot] eq "D"} {
        unit_at $slot "" ""
    } else {
        unit_at $slot $top($slot) $bottom($slot)
    }
}

# top straps, the lower resistor's inside
foreach side {upper lower} {
    set ys $strap_y($side)
    foreach {a b} [list [lindex $chain($side) 0] [lindex $chain($side) 1] [lindex $chain($side) 2] [lindex $chain($side) 3]] {
        set xa [x_of $a]
        set xb [x_of $b]
        foreach xs [list $xa $xb] {
            rect metal3 [expr {$xs - 2.3}] $pad_top [expr {$xs + 2.3}] [expr {$ys + $strap_w / 2.0}]
            record ${side}_links metal3 [expr {$ys - $half - 1.7}] 4.6 0
        }
        wire ${side}_links metal3 $xa $ys $xb $ys $strap_w
    }
}

# lane from a bottom head down to a metal4 track, with its cut array at the track
proc lane_to_track {branch slot y} {
    global head_bottom track_w
    lassign [lane $slot] la lb
    rect metal3 $la [expr {$y - $track_w / 2.0}] $lb $head_bottom
    record $branch metal3 [expr {$head_bottom - $y}] [expr {$lb - $la}] 0
    cuts $branch via3 [expr {$la + 0.2}] [expr {$y - $track_w / 2.0 + 0.2}] [expr {$lb - 0.2}] [expr {$y + $track_w / 2.0 - 0.2}]
}

# bottom links
# the middle heads of each resistor meet on a track of their own; the strap of the longer link is trimmed
# so that both resistors carry the same squares of metal
foreach side {upper lower} {
    set a [lindex $chain($side) 1]
    set b [lindex $chain($side) 2]
    lane_to_track ${side}_links $a $track_y($side)
    lane_to_track ${side}_links $b $track_y($side)
    set run($side) [expr {abs([centre [lane $b]] - [centre [lane $a]])}]
}
set wide_upper [expr {[squares upper_links] + $run(upper) / $track_w}]
set wide_lower [expr {[squares lower_links] + $run(lower) / $track_w}]
if {$wide_upper >= $wide_lower} {
    set link_w(upper) $track_w
    set link_w(lower) [expr {$run(lower) / ($wide_upper - [squares lower_links])}]
} else {
    set link_w(lower) $track_w
    set link_w(upper) [expr {$run(upper) / ($wide_lower - [squares upper_links])}]
}
foreach side {upper lower} {
    set w [expr {round($link_w($side) * 100.0) / 100.0}]
    set link_w($side) $w
    set y $track_y($side)
    set ends [list [lindex $chain($side) 1] [lindex $chain($side) 2]]
    set xa [centre [lane [tcl::mathfunc::min {*}$ends]]]
    set xb [centre [lane [tcl::mathfunc::max {*}$ends]]]
    wire ${side}_links metal4 $xa $y $xb $y $w
    foreach slot $ends {
        lassign [lane $slot] la lb
        rect metal4 $la [expr {$y - $track_w / 2.0}] $lb [expr {$y + $track_w / 2.0}]
    }
}

# FB track, labelled halfway between the two FB ends
set fb_upper_slot [lindex $chain(upper) 3]
set fb_lower_slot [lindex $chain(lower) 3]
set y $track_y(fb)
lane_to_track fb_upper $fb_upper_slot $y
lane_to_track fb_lower $fb_lower_slot $y
set xu [centre [lane $fb_upper_slot]]
set xl [centre [lane $fb_lower_slot]]
set fb_x [expr {($xu + $xl) / 2.0}]
rect metal4 [lindex [lane $fb_lower_slot] 0] [expr {$y - $track_w / 2.0}] [lindex [lane $fb_upper_slot] 1] [expr {$y + $track_w / 2.0}]
record fb_upper metal4 [expr {abs($xu - $fb_x)}] $track_w 0
record fb_lower metal4 [expr {abs($xl - $fb_x)}] $track_w 0
label_net FB metal4 [expr {$fb_x - 1}] [expr {$y - 1}] [expr {$fb_x + 1}] [expr {$y + 1}] 1

# outer ends, both lanes down to the same height
set out_slot [lindex $chain(upper) 0]
set drain_slot [lindex $chain(lower) 0]
lassign [lane $out_slot] la lb
rect metal3 $la [expr {$cap_y - 2.0}] $lb $head_bottom
record out_upper metal3 [expr {$head_bottom - $drain_bar_y}] [expr {$lb - $la}] 0
label_net OUT metal3 [expr {$la + 1}] [expr {$drain_bar_y - 1}] [expr {$lb - 1}] [expr {$drain_bar_y + 1}] 1

lassign [lane $drain_slot] la lb
rect metal3 $la [expr {$drain_bar_y - 1.3}] $lb $head_bottom
record lower_switch metal3 [expr {$head_bottom - $drain_bar_y}] [expr {$lb - $la}] 0
cuts lower_switch via2 [expr {$la + 0.2}] [expr {$drain_bar_y - 1.1}] [expr {$lb - 0.2}] [expr {$drain_bar_y + 1.1}]

# range switch, drains combed up and sources down
set finger_pitch 0.83
set columns 21
place rangeswitch $switch_x $switch_y
set first [expr {$switch_x - ($columns - 1) * $finger_pitch / 2.0}]
set column_top [expr {$switch_y + 3.625}]
set column_bottom [expr {$switch_y - 3.815}]
for {set i 0} {$i < $columns} {incr i} {
    set cx [expr {$first + $i * $finger_pitch}]
    if {$i % 2} {
        rect metal2 [expr {$cx - 0.1}] [expr {$column_top - 0.2}] [expr {$cx + 0.1}] $drain_bar_y
    } else {
        rect metal2 [expr {$cx - 0.1}] $source_bar_y [expr {$cx + 0.1}] [expr {$column_bottom + 0.2}]
    }
}
set bar_left [expr {$switch_x - 8.6}]
set bar_right [expr {$switch_x + 8.6}]
rect metal2 $bar_left [expr {$drain_bar_y - $bar_h / 2.0}] $bar_right [expr {$drain_bar_y + $bar_h / 2.0}]
rect metal2 $bar_left [expr {$source_bar_y - $bar_h / 2.0}] $bar_right [expr {$source_bar_y + $bar_h / 2.0}]
record lower_switch metal2 [expr {abs($switch_x - [centre [lane $drain_slot]])}] $bar_h 0
record lower_switch metal2 [expr {$drain_bar_y - $column_top}] [expr {10 * 0.2}] 0
record lower_switch via1 0 0 [expr {10 * 18}]
record lower_switch cont 0 0 [expr {10 * 22}]
label_net switch_drain metal2 [expr {$switch_x - 0.5}] [expr {$drain_bar_y + 1.5}] [expr {$switch_x + 0.5}] [expr {$drain_bar_y + 2.0}]

# source bar to the VSS bus, and a p-tap below it
cuts "" via2 [expr {$bar_left + 0.2}] [expr {$source_bar_y - 2.3}] [expr {$bar_right - 0.2}] [expr {$source_bar_y - 0.3}]
cuts "" via3 [expr {$bar_left + 0.2}] [expr {$source_bar_y - 2.3}] [expr {$bar_right - 0.2}] [expr {$source_bar_y - 0.3}]
set tap_y [expr {$source_bar_y - $bar_h / 2.0 - 1.2}]
tie hvpsd hvpsc [expr {$switch_x - 8.4}] [expr {$tap_y - 0.3}] [expr {$switch_x + 8.4}] [expr {$tap_y + 0.3}]
rect metal2 $bar_left [expr {$tap_y - 0.4}] $bar_right $source_bar_y
cuts "" via1 [expr {$switch_x - 8.2}] [expr {$tap_y - 0.2}] [expr {$switch_x + 8.2}] [expr {$tap_y + 0.2}]

# switch driver, PMOS over NMOS, drains toward the switch
proc inverter {x pcell ncell pgate ngate} {
    global y_p y_n
    place $pcell $x $y_p
    place $ncell $x $y_n
    rect metal1 [expr {$x - 0.15}] [expr {$y_n + $ngate}] [expr {$x + 0.15}] [expr {$y_p + $pgate}]
    rect metal2 [expr {$x - 0.515}] [expr {$y_n - 0.3}] [expr {$x - 0.315}] [expr {$y_p + 0.3}]

    # sources: PMOS up to the n-tap, NMOS down to the p-tap
    rect metal1 [expr {$x + 0.265}] $y_p [expr {$x + 0.565}] [expr {$y_p + 3.3}]
    rect metal1 [expr {$x + 0.265}] [expr {$y_n - 2.0}] [expr {$x + 0.565}] $y_n
}
set x1 $inverter_x(first)
set x2 $inverter_x(second)
inverter $x1 firstp firstn -0.6 0.35

# the narrow NMOS's source column grown to the metal2 area rule
rect metal2 [expr {$x1 + 0.315}] [expr {$y_n - 0.6}] [expr {$x1 + 0.515}] [expr {$y_n + 0.125}]
inverter $x2 secondp secondn -1.1 0.6

# RANGE in from the right of the first inverter
rect metal1 [expr {$x1 - 0.15}] [expr {$gate_y - 0.2}] [expr {$x1 + 1.6}] [expr {$gate_y + 0.2}]
label_net RANGE metal1 [expr {$x1 + 1.1}] [expr {$gate_y - 0.1}] [expr {$x1 + 1.5}] [expr {$gate_y + 0.1}] 1

# range_n. A via region under 0.2 um gets no cut from Magic's squares-grid output, so each via here is
# 0.2 um across and 0.61 um along its wire, which holds two cuts
rect metal1 [expr {$x2 - 0.15}] [expr {$gate_y - 0.2}] [expr {$x2 + 0.55}] [expr {$gate_y + 0.2}]
cuts "" via1 [expr {$x2 + 0.25}] [expr {$gate_y - 0.1}] [expr {$x2 + 0.86}] [expr {$gate_y + 0.1}]
rect metal2 [expr {$x2 + 0.15}] [expr {$gate_y - 0.2}] [expr {$x1 - 0.315}] [expr {$gate_y + 0.2}]
label_net range_n metal2 [expr {$x1 - 1.5}] [expr {$gate_y - 0.1}] [expr {$x1 - 1.1}] [expr {$gate_y + 0.1}]

# switch_gate
rect metal1 [expr {$switch_x + 8.0}] [expr {$gate_y - 0.08}] [expr {$x2 - 1.0}] [expr {$gate_y + 0.08}]
cuts "" via1 [expr {$x2 - 1.61}] [expr {$gate_y - 0.1}] [expr {$x2 - 1.0}] [expr {$gate_y + 0.1}]
rect metal2 [expr {$x2 - 1.3}] [expr {$gate_y - 0.15}] [expr {$x2 - 0.315}] [expr {$gate_y + 0.15}]
label_net switch_gate metal2 [expr {$x2 - 0.9}] [expr {$gate_y - 0.1}] [expr {$x2 - 0.6}] [expr {$gate_y + 0.1}]

# driver supplies
set driver_left [expr {$x2 - 1.0}]
set driver_right [expr {$x1 + 1.0}]
tie hvnsd hvnsc $driver_left [expr {$y_p + 2.7}] $driver_right [expr {$y_p + 3.3}]
cuts "" via1 [expr {$driver_left + 0.2}] [expr {$y_p + 2.8}] [expr {$driver_right - 0.2}] [expr {$y_p + 3.2}]
rect nwell [expr {$x2 - 1.9}] [expr {$y_p - 1.8}] [expr {$x1 + 1.9}] [expr {$y_p + 4.1}]
label_net VDD metal2 [expr {$x1 - 0.5}] [expr {$y_p + 2.8}] [expr {$x1 + 0.5}] [expr {$y_p + 3.2}] 1

tie hvpsd hvpsc $driver_left [expr {$y_n - 2.3}] $driver_right [expr {$y_n - 1.7}]
cuts "" via1 [expr {$driver_left + 0.2}] [expr {$y_n - 2.2}] [expr {$driver_right - 0.2}] [expr {$y_n - 1.8}]
set drop [expr {$driver_right + 0.6}]
rect metal2 [expr {$driver_left + 0.1}] [expr {$y_n - 2.3}] [expr {$drop + 1.0}] [expr {$y_n - 1.7}]
rect metal2 [expr {$drop - 1.0}] [expr {[lindex $vss_bus 1] - 2.0}] [expr {$drop + 1.0}] [expr {$y_n - 1.7}]
cuts "" via2 [expr {$drop - 0.8}] [expr {[lindex $vss_bus 1] - 1.8}] [expr {$drop + 0.8}] [expr {[lindex $vss_bus 1] - 0.3}]
cuts "" via3 [expr {$drop - 0.8}] [expr {[lindex $vss_bus 1] - 1.8}] [expr {$drop + 0.8}] [expr {[lindex $vss_bus 1] - 0.3}]

# lead capacitor, top plate to the OUT lane
place lead $cap_x $cap_y
lassign [lane $out_slot] la lb
set stack_low [expr {$cap_y - 1.6}]
set stack_high [expr {$cap_y + 1.6}]
cuts "" via3 [expr {$la + 0.2}] $stack_low [expr {$lb - 0.2}] $stack_high
cuts "" via4 [expr {$la + 0.2}] $stack_low [expr {$lb - 0.2}] $stack_high
top_cuts "" [expr {$la + 0.5}] [expr {$stack_low + 0.3}] [expr {$lb - 0.5}] [expr {$stack_high - 0.3}]
rect metal6 $la [expr {$cap_y - 2.0}] [expr {$cap_x - 5.0}] [expr {$cap_y + 2.0}]

set tab_left [expr {$cap_x - 2.5}]
set tab_right [expr {$cap_x + 2.5}]
rect metal5 $tab_left [expr {$cap_y + 6.0}] $tab_right [expr {$track_y(fb) + $track_w / 2.0 - 0.2}]
cuts "" via4 [expr {$tab_left + 0.2}] [expr {$track_y(fb) - $track_w / 2.0 + 0.3}] [expr {$tab_right - 0.2}] [expr {$track_y(fb) + $track_w / 2.0 - 0.3}]

# VSS bus, reached by the first dummy's lane
set row_left [expr {[x_of 0] - 5.3}]
set row_right [expr {[x_of [expr {[llength $order] - 1}]] + 5.3}]
lassign $vss_bus bus_low bus_high
rect metal4 $row_left $bus_low [expr {$driver_right + 2.0}] $bus_high
label_net VSS metal4 [expr {$row_left + 1}] [expr {$bus_low + 1}] [expr {$row_left + 3}] [expr {$bus_high - 1}] 1
lassign [lane 0] la lb
rect metal3 $la [expr {$bus_high - 3.0}] $lb $head_bottom
cuts "" via3 [expr {$la + 0.2}] [expr {$bus_high - 2.8}] [expr {$lb - 0.2}] [expr {$bus_high - 0.2}]

# substrate ties, joined by rails that meet the dummies' heads
set tie_half [expr {$half - 0.4}]
for {set slot -1} {$slot < [llength $order]} {incr slot} {
    set x [expr {[x_of $slot] + $pitch / 2.0}]
    tie psd psc [expr {$x - 0.2}] [expr {-$tie_half}] [expr {$x + 0.2}] $tie_half
    rect metal1 [expr {$x - 0.2}] [lindex $rail_bottom 0] [expr {$x + 0.2}] [lindex $rail_top 1]
}
foreach rail [list $rail_top $rail_bottom] {
    rect metal1 $row_left [lindex $rail 0] $row_right [lindex $rail 1]
}
for {set slot 0} {$slot < [llength $order]} {incr slot} {
    if {[lindex $order $slot] ne "D"} continue
    set x [x_of $slot]
    rect metal1 [expr {$x - 2.48}] $pad_top [expr {$x + 2.48}] [lindex $rail_top 0]
    rect metal1 [expr {$x - 2.48}] [lindex $rail_bottom 1] [expr {$x + 2.48}] [expr {-$half - 3.1}]
}

# write
gds write [file join $outdir gainnet.gds]
write_wires [file join $outdir gainnet_wires.csv] {out_upper upper_links lower_links fb_upper fb_lower lower_switch}
foreach side {upper lower} {
    puts [format "%s links: %.3f squares, bottom strap %.2f um wide" $side [squares ${side}_links] $link_w($side)]
}
quit -noprompt
