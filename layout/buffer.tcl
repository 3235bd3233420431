set root [file normalize [file join [file dirname [info script]] ..]]
set layout_top buffer
source [file join $root layout shapes.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

# device cells
set mos_params {guard 0 viagate 0 viasrc 100 viadrn 100 topc 1 botc 0 conn_gates 1 doports 0}

proc mos_cell {name type w l nf} {
    device_cell $name sg13g2::sg13_hv_${type}_draw [concat [list w $w l $l nf $nf] $::mos_params]
    set ::kind($name) $type
    set ::w($name) $w
    set ::l($name) $l
    set ::nf($name) $nf
}

mos_cell pair pmos 12 0.75 1
mos_cell load pmos 6 2 1
mos_cell cascode pmos 6 0.5 1
mos_cell tail pmos 2 1 6
mos_cell mirror pmos 2 1 1
mos_cell long pmos 1 4 1
mos_cell source pmos 2 1 30
mos_cell sink nmos 6 3 1
mos_cell fold nmos 12 2 1
mos_cell sinker nmos 10 0.5 8
mos_cell gatebias nmos 10 2 1
mos_cell triode nmos 1 2.5 1

device_cell zero sg13g2::rppd_draw {w 1 l 12 guard 0 bar 0 vias 1 doports 0}
set kind(zero) rppd
set cap_side 55.0
device_cell miller sg13g2::cap_cmim_draw [list w $cap_side l $cap_side guard 0 doports 0]

# generator geometry, relative to a device's origin
# fingers at l + 0.38 um, drain and source columns in metal2 over the whole width, the gate strap in
# metal1 0.14 to 0.30 um above the active area
proc pitch_of {cell} { return [expr {$::l($cell) + 0.38}] }
proc column_x {cell i} { return [expr {($i - $::nf($cell) / 2.0) * [pitch_of $cell]}] }
proc active_top {cell} { return [expr {$::w($cell) / 2.0 - 0.095}] }
proc active_bottom {cell} { return [expr {-$::w($cell) / 2.0 - 0.095}] }
set lane_offset 0.75
set zero_head 6.24

# rows
# a unit is {cell name gate even_net even_side odd_net odd_side branch_of_net}; even columns are the
# first, third, ... The gate 'tie' shorts a dummy's gate to its first column

# sinks MN1 and MN2, six fingers each, common centroid
set units {}
lappend units {sink DN1 tie VSS down VSS down {}}
foreach letter [split ABBAABBAABBA ""] {
    if {$letter eq "A"} {
        lappend units {sink MN1 vbn1 VSS down f1 up {}}
    } else {
        lappend units {sink MN2 vbn1 VSS down f2 up {}}
    }
}
lappend units {sink DN1 tie VSS down VSS down {}}
set row(sinks) [dict create type nmos units $units up {vbn1 f1 f2} down {VSS}]

# cascodes MN3 and MN4, four 12 um fingers each
set units {}
lappend units {fold DN3 tie VSS down VSS down {}}
foreach letter [split ABBAABBA ""] {
    if {$letter eq "A"} {
        lappend units {fold MN3 vbn2 f1 down out1 up {}}
    } else {
        lappend units {fold MN4 vbn2 f2 down d2 up {}}
    }
}
lappend units {fold DN3 tie VSS down VSS down {}}
set row(cascodes) [dict create type nmos units $units up {vbn2 out1 d2} down {f1 f2 VSS}]

# output sink, NMOS bias and the nulling resistor
set units {
    {triode MNB4 vbn2 VSS down nb down {}}
    {gatebias MNB2 vbn2 nb down vbn2 up {}}
    {sink MNB1 vbn1 VSS down vbn1 up {}}
    {sink MNB3 vbn1 VSS down vbp2 up {}}
    {sinker MNO out1 VSS down OUT up {OUT output}}
    {zero RZ {} out1 down cz up {}}
}
set row(output) [dict create type nmos units $units up {out1 OUT vbn1 vbn2 vbp2 cz} down {VSS nb out1}]

# loads MPL1, MPL2 and cascodes MPC1, MPC2, each pair between dummies
set row(loads) [dict create type pmos up {d2 vbp2 VDD} down {p1 p2 out1 d2} units {
    {load DPL tie VDD up VDD up {}}
    {load MPL1 d2 VDD up p1 down {}}
    {load MPL2 d2 VDD up p2 down {}}
    {load DPL tie VDD up VDD up {}}
    {cascode DPC tie VDD up VDD up {}}
    {cascode MPC1 vbp2 p1 down out1 down {}}
    {cascode MPC2 vbp2 p2 down d2 down {}}
    {cascode DPC tie VDD up VDD up {}}
}]

# input pair MP1 and MP2, four 12 um fingers each, common centroid about the tail feed
set units {}
lappend units {pair DP tie VDD up VDD up {}}
foreach letter [split ABBAABBA ""] {
    if {$letter eq "A"} {
        lappend units {pair MP1 INP tail up f1 down {tail source_p1}}
    } else {
        lappend units {pair MP2 INN tail up f2 down {tail source_p2}}
    }
}
lappend units {pair DP tie VDD up VDD up {}}
set row(input) [dict create type pmos units $units up {tail INP INN VDD} down {f1 f2}]

# PMOS mirrors, tail and output source
set row(mirrors) [dict create type pmos up {IBIAS vbp2 VDD} down {tail vbn1 vbn2 vbp2 OUT} units {
    {mirror MPB0 IBIAS VDD up IBIAS up {}}
    {mirror MPB1 IBIAS VDD up vbn1 down {}}
    {mirror MPB2 IBIAS VDD up vbn2 down {}}
    {long MPB3 vbp2 VDD up vbp2 down {}}
    {tail MPT IBIAS VDD up tail down {}}
    {source MPO IBIAS VDD up OUT down {OUT output}}
}]

set row_order {sinks cascodes output loads input mirrors}

# vertical plan of a row, relative to its device origin line
set clearance 1.0
set strip 0.6
set track_pitch 1.2
set track_w 0.6
set column_w 0.2

# units 1.105 um apart keep every single-finger pitch on the 10 nm grid, so mirrored units stand
# exactly alike about the tail feed
set unit_space 1.105

# unit extents and column positions, units left to right from x = 0
proc unit_extent {cell} {
    if {$::kind($cell) eq "rppd"} { return {-0.7 0.7 -6.61 6.61} }
    set left [expr {[column_x $cell 0] - $::lane_offset - 0.195}]
    set right [expr {[column_x $cell $::nf($cell)] + 0.15}]
    return [list $left $right [expr {[active_bottom $cell] - 0.3}] [expr {[active_top $cell] + 0.415}]]
}

proc lay_out_row {name} {
    set spec $::row($name)
    set cursor 0.0
    set placed {}
    set bottom 0.0
    set top 0.0
    foreach unit [dict get $spec units] {
        set cell [lindex $unit 0]
        lassign [unit_extent $cell] left right low high
        set x [expr {round(($cursor - $left) * 100.0) / 100.0}]
        lappend placed [concat [list $x] $unit]
        set cursor [expr {$x + $right + $::unit_space}]
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $high)}]
    }
    dict set ::row($name) placed $placed
    dict set ::row($name) width [expr {$cursor - $::unit_space}]
    dict set ::row($name) low $bottom
    dict set ::row($name) high $top
}

foreach name $row_order { lay_out_row $name }

# the input pair is centred on the tail device, so the tail feed stands at the middle of the pair
proc unit_x {name unit_name} {
    foreach entry [dict get $::row($name) placed] {
        if {[lindex $entry 2] eq $unit_name} { return [lindex $entry 0] }
    }
    error "no unit $unit_name in row $name"
}
set placed [dict get $row(input) placed]
set pair_centre [expr {([lindex $placed 0 0] + [lindex $placed end 0]) / 2.0}]
set tail_x [unit_x mirrors MPT]
set shift [expr {round(($tail_x - $pair_centre) * 200.0) / 200.0}]
foreach name $row_order {
    set offset($name) 0.0
}
set offset(input) $shift
if {$shift < 0} {
    foreach name $row_order { set offset($name) [expr {$offset($name) - $shift}] }
}
set riser_x [expr {$tail_x + $offset(mirrors)}]

# row heights: ring, then tracks outward
proc ring_inner {name side} {
    set spec $::row($name)
    if {$side eq "up"} { return [expr {[dict get $spec high] + $::clearance}] }
    return [expr {[dict get $spec low] - $::clearance}]
}
proc track_rel {name side k} {
    if {$side eq "up"} {
        return [expr {[ring_inner $name up] + $::strip + 1.2 + $k * $::track_pitch}]
    }
    return [expr {[ring_inner $name down] - $::strip - 1.2 - $k * $::track_pitch}]
}

set y 0.0
set previous ""
foreach name $row_order {
    set spec $row($name)
    set lowest [track_rel $name down [expr {[llength [dict get $spec down]] - 1}]]
    if {$previous eq ""} {
        set y [expr {-$lowest}]
    } else {
        set highest [track_rel $previous up [expr {[llength [dict get $row($previous) up]] - 1}]]
        set y [expr {$row_y($previous) + $highest + $track_pitch - $lowest}]
    }
    set row_y($name) $y
    set previous $name
}

proc track_y {name side net} {
    set k [lsearch -exact [dict get $::row($name) $side] $net]
    if {$k < 0} { error "row $name has no $side track for $net" }
    return [expr {$::row_y($name) + [track_rel $name $side $k]}]
}

# spines: one metal4 column for each net that joins tracks of several rows or sides, or is a port
set ports {VDD VSS INP INN OUT IBIAS}
foreach name $row_order {
    foreach side {up down} {
        foreach net [dict get $row($name) $side] { lappend uses($net) [list $name $side] }
    }
}
set spine_order {VSS VDD IBIAS vbn1 vbn2 vbp2 f1 f2 d2 INP INN out1 cz OUT}
set right_edge 0.0
foreach name $row_order {
    set right_edge [expr {max($right_edge, $offset($name) + [dict get $row($name) width])}]
}
set x [expr {$right_edge + $clearance + $strip + 0.62 + 2.0}]
foreach net $spine_order {
    if {$net in {VDD VSS}} { set spine_w($net) 2.0 } else { set spine_w($net) 1.0 }
    set x [expr {$x + $spine_w($net) / 2.0}]
    set spine_x($net) $x
    set x [expr {$x + $spine_w($net) / 2.0 + 0.6}]
}
set spines_right $x
foreach net [array names uses] {
    if {$net ni $spine_order && ($net in $ports || [llength $uses($net)] > 1) && $net ne "tail"} {
        error "net $net needs a spine"
    }
}

# via1 and contact rows of one generator column, for the wire table
proc via_count {cell} {
    return [list [expr {int(floor(($::w($cell) - 0.14 + 0.22) / 0.41))}] [expr {int(floor(($::w($cell) - 0.14 + 0.18) / 0.34))}]]
}

load buffer

# devices, columns and gate lanes
# every column runs straight to its net's track on its own side, and every gate lane goes up to the
# gate's track; tracks are metal3, so a column crosses the tracks of other nets without touching them
set span_min {}
set span_max {}
proc extend_span {key x} {
    if {![dict exists $::span_min $key] || $x < [dict get $::span_min $key]} { dict set ::span_min $key $x }
    if {![dict exists $::span_max $key] || $x > [dict get $::span_max $key]} { dict set ::span_max $key $x }
}

# two via2 cuts in line with the column, so their metal3 stands 0.1 um out of each side of the track.
# The 1.2 um track pitch leaves room for it
set drop_cut_span 0.61
set drop_cuts [cuts_along $drop_cut_span 0.19 0.22 0]

proc column_to_track {name side net x y_from branch width} {
    set yt [track_y $name $side $net]
    wire $branch metal2 $x $y_from $x $yt $width
    set h [expr {$::drop_cut_span / 2.0}]
    cuts $branch via2 [expr {$x - 0.1}] [expr {$yt - $h}] [expr {$x + 0.1}] [expr {$yt + $h}]
    extend_span [list $name $side $net] $x
    return $yt
}

# the columns of a judged branch in one row are alike and in parallel, so the wire table takes one column
# as wide as all of them together
set judged {}
proc judged_column {branch name pieces} {
    set key [list $branch $name]
    if {[dict exists $::judged $key]} {
        lassign [dict get $::judged $key] count first
        if {$first ne $pieces} { error "columns of $branch in row $name differ: $first and $pieces" }
        dict set ::judged $key [list [incr count] $first]
    } else {
        dict set ::judged $key [list 1 $pieces]
    }
}

set tail_columns {}
foreach name $row_order {
    set y0 $row_y($name)
    foreach entry [dict get $row($name) placed] {
        lassign $entry xr cell unit_name gate even_net even_side odd_net odd_side branches
        set x [expr {$xr + $offset($name)}]
        place $cell $x $y0

        if {$kind($cell) eq "rppd"} {
            column_to_track $name $even_side $even_net $x [expr {$y0 - $zero_head}] "" 0.4
            column_to_track $name $odd_side $odd_net $x [expr {$y0 + $zero_head}] "" 0.4
            continue
        }

        set top [expr {$y0 + [active_top $cell]}]
        set bottom [expr {$y0 + [active_bottom $cell]}]
        for {set i 0} {$i <= $nf($cell)} {incr i} {
            set xc [expr {$x + [column_x $cell $i]}]
            if {$i % 2 == 0} { set net $even_net; set side $even_side } else { set net $odd_net; set side $odd_side }
            set branch ""
            if {[dict exists $branches $net]} { set branch [dict get $branches $net] }
            if {$side eq "up"} { set from [expr {$top - 0.03}] } else { set from [expr {$bottom + 0.03}] }
            if {$branch ne ""} {
                lassign [via_count $cell] vias contacts
                set drop [expr {abs([track_y $name $side $net] - $from)}]
                judged_column $branch $name [list $contacts $vias [expr {$top - $bottom - 0.06}] $drop]
            }
            column_to_track $name $side $net $xc $from "" $column_w
            if {$branch in {source_p1 source_p2}} { lappend tail_columns [list $branch $xc] }
        }

        # gate: strap carried left to a lane, or tied to the first column
        set x0 [expr {$x + [column_x $cell 0]}]
        set strap_low [expr {$top + 0.14}]
        set strap_high [expr {$top + 0.30}]
        if {$gate eq "tie"} {
            rect metal1 [expr {$x0 - 0.15}] [expr {$top - 0.1}] [expr {$x0 + 0.15}] $strap_high
            continue
        }
        set lane [expr {$x0 - $lane_offset}]
        set ys [expr {($strap_low + $strap_high) / 2.0}]
        rect metal1 [expr {$lane - 0.195}] $strap_low $x0 $strap_high

        # the via1 pair stands up the lane, since beside it the first column's metal2 is too close
        cuts "" via1 [expr {$lane - 0.1}] [expr {$ys - 0.1}] [expr {$lane + 0.1}] [expr {$ys + 0.51}]
        column_to_track $name up $gate $lane $ys "" $column_w
    }
}

# guard rings: n-taps in the well around each PMOS row, p-taps around each NMOS row, each joined to
# its supply track at both upper or both lower corners
proc tie {diffusion contact x1 y1 x2 y2 {end_gap 0}} {
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 [expr {$y1 + $end_gap}] $x2 [expr {$y2 - $end_gap}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

set well_box {}
foreach name $row_order {
    set spec $row($name)
    set y0 $row_y($name)
    set left [expr {$offset($name) - $clearance}]
    set right [expr {$offset($name) + [dict get $spec width] + $clearance}]
    set low [expr {$y0 + [ring_inner $name down]}]
    set high [expr {$y0 + [ring_inner $name up]}]
    set ring($name) [list [expr {$left - $strip}] [expr {$low - $strip}] [expr {$right + $strip}] [expr {$high + $strip}]]
    if {[dict get $spec type] eq "pmos"} {
        set diffusion hvnsd
        set contact hvnsc
        set net VDD
        set side up
    } else {
        set diffusion hvpsd
        set contact hvpsc
        set net VSS
        set side down
    }
    set in 0.1
    set s [expr {$strip - 0.1}]
    tie $diffusion $contact [expr {$left - $s}] [expr {$low - $s}] [expr {$right + $s}] [expr {$low - $in}]
    tie $diffusion $contact [expr {$left - $s}] [expr {$high + $in}] [expr {$right + $s}] [expr {$high + $s}]

    # the side contacts stop short of the corners, because Magic cuts a corner of a contact ring as a
    # square of its own and can leave a lone cut there
    tie $diffusion $contact [expr {$left - $s}] [expr {$low - $in}] [expr {$left - $in}] [expr {$high + $in}] 0.3
    tie $diffusion $contact [expr {$right + $in}] [expr {$low - $in}] [expr {$right + $s}] [expr {$high + $in}] 0.3

    # two via1 cuts at each joined corner, the second one along the side strip
    if {$side eq "up"} {
        set yc [expr {$high + $strip / 2.0}]
        set cut_low [expr {$yc - 0.41}]
        set cut_high [expr {$yc + 0.2}]
    } else {
        set yc [expr {$low - $strip / 2.0}]
        set cut_low [expr {$yc - 0.2}]
        set cut_high [expr {$yc + 0.41}]
    }
    foreach xc [list [expr {$left - $strip / 2.0}] [expr {$right + $strip / 2.0}]] {
        cuts "" via1 [expr {$xc - 0.2}] $cut_low [expr {$xc + 0.2}] $cut_high
        column_to_track $name $side $net $xc $yc "" 0.6
    }
    if {$diffusion eq "hvnsd"} {
        lassign $ring($name) xa ya xb yb
        if {$well_box eq ""} {
            set well_box [list $xa $ya $xb $yb]
        } else {
            lassign $well_box wa wb wc wd
            set well_box [list [expr {min($wa, $xa)}] [expr {min($wb, $ya)}] [expr {max($wc, $xb)}] [expr {max($wd, $yb)}]]
        }
    }
}
lassign $well_box wa wb wc wd
rect nwell [expr {$wa - 0.62}] [expr {$wb - 0.62}] [expr {$wc + 0.62}] [expr {$wd + 0.62}]

# tracks, each from its first drop to its spine, or across its drops where it has no spine
proc track_end {net} {
    if {[info exists ::spine_x($net)]} { return [expr {$::spine_x($net) + $::spine_w($net) / 2.0}] }
    return ""
}
set spine_low {}
set spine_high {}
proc spine_reach {net y} {
    if {![dict exists $::spine_low $net] || $y < [dict get $::spine_low $net]} { dict set ::spine_low $net $y }
    if {![dict exists $::spine_high $net] || $y > [dict get $::spine_high $net]} { dict set ::spine_high $net $y }
}

foreach key [dict keys $span_min] {
    lassign $key name side net
    set yt [track_y $name $side $net]
    set xa [expr {[dict get $span_min $key] - 0.3}]
    set xb [expr {[dict get $span_max $key] + 0.3}]
    set end [track_end $net]
    if {$end ne ""} {
        set xb $end
        set xs $spine_x($net)
        set h [expr {$spine_w($net) / 2.0 - 0.15}]
        cuts "" via3 [expr {$xs - $h}] [expr {$yt - 0.2}] [expr {$xs + $h}] [expr {$yt + 0.2}]
        spine_reach $net $yt
    }
    rect metal3 $xa [expr {$yt - $track_w / 2.0}] $xb [expr {$yt + $track_w / 2.0}]
}

# judged columns, each row's alike columns as one
dict for {key entry} $judged {
    lassign $key branch
    lassign $entry count pieces
    lassign $pieces contacts vias column drop
    record $branch cont 0 0 [expr {$count * $contacts}]
    record $branch via1 0 0 [expr {$count * $vias}]
    record $branch metal2 $column [expr {$count * $column_w}] 0
    record $branch metal2 $drop [expr {$count * $column_w}] 0
    record $branch via2 0 0 [expr {$count * $drop_cuts}]
}

# tail feed: a metal4 riser at the centre of the pair from the tail device's drain strap down to the
# pair's source strap, shared by both source paths
set tail_high [track_y mirrors down tail]
set tail_low [track_y input up tail]
foreach yt [list $tail_high $tail_low] {
    cuts "" via3 [expr {$riser_x - 0.35}] [expr {$yt - 0.2}] [expr {$riser_x + 0.35}] [expr {$yt + 0.2}]
}
rect metal4 [expr {$riser_x - 0.5}] [expr {$tail_low - 0.3}] [expr {$riser_x + 0.5}] [expr {$tail_high + 0.3}]
set via3_cuts [cuts_along 0.7 0.19 0.22 0]
foreach branch {source_p1 source_p2} {
    record $branch via3 0 0 $via3_cuts
    record $branch metal4 [expr {$tail_high - $tail_low}] 1.0 0
    record $branch via3 0 0 $via3_cuts
}
# every finger is fed along one metal3 track, so each side is taken at its farthest finger
foreach branch {source_p1 source_p2} {
    set farthest 0.0
    foreach entry $tail_columns {
        lassign $entry column_branch xc
        if {$column_branch eq $branch} { set farthest [expr {max($farthest, abs($xc - $riser_x))}] }
    }
    record $branch metal3 $farthest $track_w 0
}
label_net tail metal4 [expr {$riser_x - 0.3}] [expr {$tail_low + 0.5}] [expr {$riser_x + 0.3}] [expr {$tail_low + 1.1}]

# Miller capacitor beside the spines, bottom plate (OUT) on metal5, top plate (cz) on TopMetal1
# the generator's bottom plate reaches 0.6 um past the MIM, its top plate stops 0.2 um inside it
set bottom_half [expr {$cap_side / 2.0 + 0.6}]
set top_half [expr {$cap_side / 2.0 - 0.2}]
set cap_x [expr {$spines_right + 3.0 + $bottom_half}]
set cap_y [expr {($row_y(output) + $row_y(loads)) / 2.0}]
place miller $cap_x $cap_y

set out_y [expr {$cap_y - $cap_side / 4.0}]
rect metal5 [expr {$spine_x(OUT) - 0.5}] [expr {$out_y - 1.5}] [expr {$cap_x - $bottom_half + 1.0}] [expr {$out_y + 1.5}]
cuts "" via4 [expr {$spine_x(OUT) - 0.35}] [expr {$out_y - 1.3}] [expr {$spine_x(OUT) + 0.35}] [expr {$out_y + 1.3}]
spine_reach OUT $out_y

# TopVia1 needs 0.42 um of TopMetal1 around its cuts
set cz_y [expr {$cap_y + $cap_side / 4.0}]
set island_left [expr {$spine_x(cz) - 0.6}]
set island_right [expr {$spine_x(cz) + 2.6}]
rect metal5 $island_left [expr {$cz_y - 1.6}] $island_right [expr {$cz_y + 1.6}]
cuts "" via4 [expr {$spine_x(cz) - 0.35}] [expr {$cz_y - 1.3}] [expr {$spine_x(cz) + 0.35}] [expr {$cz_y + 1.3}]
set via5_left [expr {$island_right - 2.4}]
rect metal6 [expr {$via5_left - 0.5}] [expr {$cz_y - 1.5}] [expr {$cap_x - $top_half + 2.0}] [expr {$cz_y + 1.5}]
rect via5 $via5_left [expr {$cz_y - 1.0}] [expr {$island_right - 0.1}] [expr {$cz_y + 1.0}]
spine_reach cz $cz_y

# spines
foreach net $spine_order {
    if {![dict exists $spine_low $net]} { error "spine $net reaches no track" }
    set xs $spine_x($net)
    set h [expr {$spine_w($net) / 2.0}]
    rect metal4 [expr {$xs - $h}] [expr {[dict get $spine_low $net] - 0.3}] [expr {$xs + $h}] [expr {[dict get $spine_high $net] + 0.3}]
}

# output path, from both output devices' drains to the OUT label on its spine
foreach name {output mirrors} {
    set key [list $name [expr {$name eq "output" ? "up" : "down"}] OUT]
    set yt [track_y {*}$key]
    record output metal3 [expr {$spine_x(OUT) - [dict get $span_min $key]}] $track_w 0
    record output via3 0 0 [cuts_along 0.7 0.19 0.22 0]
    record output metal4 [expr {abs($out_y - $yt)}] 1.0 0
}

# labels, ports on the spines
foreach net $spine_order {
    set xs $spine_x($net)
    if {$net eq "OUT"} {
        set yl $out_y
    } else {
        set yl [expr {([dict get $spine_low $net] + [dict get $spine_high $net]) / 2.0}]
    }
    label_net $net metal4 [expr {$xs - 0.3}] [expr {$yl - 0.3}] [expr {$xs + 0.3}] [expr {$yl + 0.3}] [expr {$net in $ports}]
}
foreach net {p1 p2 nb} name {loads loads output} {
    set key [list $name down $net]
    set yt [track_y {*}$key]
    set xl [dict get $span_min $key]
    label_net $net metal3 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] [expr {$yt + 0.2}]
}

# write
gds write [file join $outdir buffer.gds]
write_wires [file join $outdir buffer_wires.csv] {source_p1 source_p2 output}

select top cell
puts "buffer size [box values]"
quit -noprompt
