set root [file normalize [file join [file dirname [info script]] ..]]
set layout_top bias
source [file join $root layout shapes.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

# single-finger MOS with its gate contact on top only, so that columns run down freely
set mos_params {nf 1 guard 0 topc 1 botc 0 doports 0}
proc mos {name type w l} {
    device_cell $name sg13g2::sg13_hv_${type}_draw [concat [list w $w l $l] $::mos_params]
    set ::size($name) [list $w $l]
}

mos nunit nmos 40 4
mos punit pmos 4 4
mos pull pmos 0.5 40
mos start nmos 1 1
mos keep nmos 0.5 20
device_cell resistor sg13g2::rppd_draw {w 1 l 50 guard 0 bar 0 vias 0 doports 0}

# the generator centres a device with its one gate contact, so the channel sits 0.095 um below the origin
proc place_mos {cell x y} { place $cell $x [expr {$y + 0.095}] }

# generator geometry: source and drain columns carry metal2 over via1, the gate pad is metal2 above
proc column {cell x side} {
    set offset [expr {[lindex $::size($cell) 1] / 2.0 + 0.19}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}
proc column_half {cell} { return [expr {[lindex $::size($cell) 0] / 2.0 - 0.03}] }
proc pad_low {cell y} { return [expr {$y + [lindex $::size($cell) 0] / 2.0 + 0.075}] }
proc pad_high {cell y} { return [expr {$y + [lindex $::size($cell) 0] / 2.0 + 0.365}] }
proc pad_half {cell} { return [expr {[lindex $::size($cell) 1] / 2.0 - 0.11}] }

# contacts and via1 cuts along a column, as Magic writes them
proc column_cuts {cell} {
    set w [lindex $::size($cell) 0]
    return [list [expr {int(floor(($w - 0.14 + 0.18) / 0.34))}] [expr {int(floor(($w - 0.16 + 0.22) / 0.41))}]]
}

# via2 from a column to the metal3 above it, between y1 and y2
proc column_via {branch x y1 y2} {
    return [cuts $branch via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2]
}

# a column carried down in metal2 to y_end
proc column_down {cell x y side y_end} {
    set xc [column $cell $x $side]
    rect metal2 [expr {$xc - 0.1}] $y_end [expr {$xc + 0.1}] [expr {$y - [column_half $cell]}]
    return $xc
}

# two via2 cuts side by side in the middle of a gate pad. A pad too short for them, as on MSTART, takes
# them one above the other, running up off the pad
proc gate_via {cell x y} {
    set low [pad_low $cell $y]
    if {[pad_half $cell] >= 0.4} {
        cuts "" via2 [expr {$x - 0.305}] [expr {$low + 0.045}] [expr {$x + 0.305}] [expr {$low + 0.245}]
    } else {
        cuts "" via2 [expr {$x - 0.2}] [expr {$low + 0.045}] [expr {$x + 0.2}] [expr {$low + 0.655}]
    }
    return [expr {$low + 0.145}]
}

# a dummy's gate pad joined to its left column
proc gate_to_column {cell x y} {
    set xc [column $cell $x left]
    rect metal2 [expr {$xc - 0.1}] [expr {$y + [column_half $cell] - 0.1}] [expr {$x - [pad_half $cell]}] [pad_high $cell $y]
}

proc stack {branch vias x1 y1 x2 y2} {
    foreach via $vias { cuts $branch $via $x1 $y1 $x2 $y2 }
}

# two columns of the pull-up chain joined outside the devices, clear of the gate pads
proc link {column outer y_low y_high} {
    foreach y [list $y_low $y_high] {
        rect metal2 $column [expr {$y - 0.22}] $outer [expr {$y + 0.22}]
    }
    rect metal2 [expr {$outer - 0.4}] [expr {$y_low - 0.22}] $outer [expr {$y_high + 0.22}]
}

# tap ring of four strips, contacts over the whole strip, metal1 on top
proc ring {diffusion contact x1 y1 x2 y2 width} {
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
        rect $contact [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

load bias

# NMOS row: D A A M1 MOUT A A D, every unit 40/4, then MSENSE beside the core
set pitch 6.0
set row {dummy M2A M2B M1 MOUT M2C M2D dummy}
set sense_x 51.0
proc slot_x {slot} { return [expr {$slot * $::pitch}] }

# metal3 bands across the row
set band(pgate) {12.0 15.0}
set band(ibias) {6.0 9.0}
set band(startup) {6.0 9.0}
set band(rtop) {-3.0 3.0}
set band(vss) {-15.0 -9.0}
proc band_via {branch name x} {
    lassign $::band($name) low high
    return [column_via $branch $x [expr {$low + 0.5}] [expr {$high - 0.5}]]
}

foreach name $row slot {0 1 2 3 4 5 6 7} {
    set x [slot_x $slot]
    place_mos nunit $x 0
    set left [column nunit $x left]
    set right [column nunit $x right]
    if {$slot < 4} { set source $left; set drain $right } else { set source $right; set drain $left }
    switch -glob $name {
        dummy {
            gate_to_column nunit $x 0
            band_via "" vss $left
            band_via "" vss $right
        }
        M2* {
            set rtop_cuts [band_via "" rtop $source]
            set m2_source $source
            band_via "" pgate $drain
        }
        M1 {
            set m1_source $source
            set vss_cuts [band_via "" vss $source]
            column_via "" $drain 17.0 19.5
            rect metal3 [expr {$drain - 0.3}] 16.9 [expr {$drain + 0.3}] 21.6
            cuts "" via2 [expr {$drain - 0.305}] 20.8 [expr {$drain + 0.305}] 21.4
        }
        MOUT {
            band_via "" ibias $drain
            set ibias_x $drain
            band_via "" vss $source
        }
    }
}

place_mos nunit $sense_x 0
band_via "" vss [column nunit $sense_x left]
band_via "" startup [column nunit $sense_x right]

# ngate strap over every gate pad from M2A to MSENSE and on to MKEEP's line
set strap {20.7 21.5}
set ngate_x 82.0
foreach x [concat [lmap slot {1 2 3 4 5 6} { slot_x $slot }] $sense_x] {
    rect metal2 [expr {$x - [pad_half nunit]}] [pad_high nunit 0] [expr {$x + [pad_half nunit]}] [lindex $strap 0]
}
rect metal2 [expr {[slot_x 1] - [pad_half nunit]}] [lindex $strap 0] [expr {$ngate_x + 0.5}] [lindex $strap 1]

# start-up NMOS: MSTART above the bands, MKEEP below the VSS band
set start_x 64.0
set start_y 17.0
set keep_x 70.0
set keep_y -17.5
place_mos start $start_x $start_y
place_mos keep $keep_x $keep_y

# PMOS mirror: D M3 M4 D in the n-well, VDD band over the row
set p_y 31.0
set p_slots {12.0 18.0 24.0 30.0}
set vdd_band {29.5 32.5}
set pstrap {33.7 34.5}
foreach name {dummy M3 M4 dummy} x $p_slots {
    place_mos punit $x $p_y
    set left [column punit $x left]
    set right [column punit $x right]
    switch $name {
        dummy {
            gate_to_column punit $x $p_y
            column_via "" $left 30.0 32.0
            column_via "" $right 30.0 32.0
        }
        M3 {
            column_via "" $left 30.0 32.0
            set m3_drain [column_down punit $x $p_y right 24.5]
            column_via "" $m3_drain 24.6 25.4
        }
        M4 {
            column_via "" $right 30.0 32.0
            set m4_drain [column_down punit $x $p_y left 24.5]
            column_via "" $m4_drain 24.6 25.4
        }
    }
}
rect metal3 7.5 [lindex $vdd_band 0] 40.1 [lindex $vdd_band 1]
foreach x {18.0 24.0} {
    rect metal2 [expr {$x - [pad_half punit]}] [pad_high punit $p_y] [expr {$x + [pad_half punit]}] [lindex $pstrap 0]
}
rect metal2 [expr {18.0 - [pad_half punit]}] [lindex $pstrap 0] [expr {24.0 + [pad_half punit]}] [lindex $pstrap 1]

# pull-up chain, MPULL1 on top, linked at alternate ends outside the columns
set pull_x 60.0
set pull_y {34.0 31.0 28.0}
foreach y $pull_y { place_mos pull $pull_x $y }
lassign $pull_y y1 y2 y3
set pull_left [column pull $pull_x left]
set pull_right [column pull $pull_x right]
link [expr {$pull_right - 0.1}] [expr {$pull_right + 1.0}] $y2 $y1
link [expr {$pull_left + 0.1}] [expr {$pull_left - 1.0}] $y3 $y2
rect metal3 [expr {$pull_left - 0.3}] 30.0 [expr {$pull_left + 0.3}] [expr {$y1 + 0.3}]
column_via "" $pull_left [expr {$y1 - 0.63}] [expr {$y1 - 0.02}]
foreach y $pull_y { gate_via pull $pull_x $y }
rect metal3 [expr {$pull_x - 0.3}] [expr {$y3 + 0.2}] [expr {$pull_x + 0.3}] [expr {$y1 + 0.75}]

# VSS line on metal4 from the pull-up gates and MSTART's source down to the VSS band
set vss_x $pull_x
rect metal4 [expr {$vss_x - 0.5}] -14.0 [expr {$vss_x + 0.5}] [expr {$y3 + 0.8}]
stack "" via3 [expr {$vss_x - 0.305}] [expr {$y3 + 0.3}] [expr {$vss_x + 0.305}] [expr {$y3 + 0.7}]
stack "" via3 [expr {$vss_x - 0.2}] -14.0 [expr {$vss_x + 0.2}] -10.0
set start_source [column start $start_x left]
column_via "" $start_source [expr {$start_y - 0.76}] [expr {$start_y - 0.15}]
stack "" via3 [expr {$start_source - 0.1}] [expr {$start_y - 0.76}] [expr {$start_source + 0.1}] [expr {$start_y - 0.15}]
rect metal4 [expr {$vss_x - 0.5}] [expr {$start_y - 0.5}] [expr {$start_source + 0.2}] [expr {$start_y - 0.05}]

# MSTART's drain down to the pgate band
set start_drain [column start $start_x right]
column_via "" $start_drain [expr {$start_y - 0.76}] [expr {$start_y - 0.15}]
rect metal3 [expr {$start_drain - 0.2}] [lindex $band(pgate) 1] [expr {$start_drain + 0.2}] [expr {$start_y - 0.1}]

# startup line on metal4 from MPULL3's drain to the startup band
set startup_x 79.0
set pull_drain [column pull $pull_x right]
column_via "" $pull_drain [expr {$y3 - 0.63}] [expr {$y3 - 0.02}]
rect metal3 $startup_x [expr {$y3 - 0.3}] [expr {$pull_drain + 0.2}] [expr {$y3 + 0.3}]
stack "" via3 [expr {$startup_x - 0.305}] [expr {$y3 - 0.2}] [expr {$startup_x + 0.305}] [expr {$y3 + 0.2}]
rect metal4 [expr {$startup_x - 0.5}] 6.5 [expr {$startup_x + 0.5}] [expr {$y3 + 0.3}]
stack "" via3 [expr {$startup_x - 0.2}] 6.5 [expr {$startup_x + 0.2}] 8.5

# MSTART's gate to the startup line
set gate_y [gate_via start $start_x $start_y]
rect metal3 [expr {$start_x - 0.3}] [expr {$gate_y - 0.3}] [expr {$startup_x + 0.5}] [expr {$gate_y + 0.3}]
stack "" via3 [expr {$startup_x - 0.305}] [expr {$gate_y - 0.2}] [expr {$startup_x + 0.305}] [expr {$gate_y + 0.2}]

# MKEEP: source up to the VSS band, gate up to the startup band, drain to the ngate line
set keep_source [column keep $keep_x left]
column_via "" $keep_source [expr {$keep_y - 0.63}] [expr {$keep_y - 0.02}]
rect metal3 [expr {$keep_source - 0.3}] [expr {$keep_y - 0.3}] [expr {$keep_source + 0.3}] [lindex $band(vss) 0]
set gate_y [gate_via keep $keep_x $keep_y]
stack "" via3 [expr {$keep_x - 0.305}] [expr {$gate_y - 0.1}] [expr {$keep_x + 0.305}] [expr {$gate_y + 0.1}]
rect metal4 [expr {$keep_x - 0.5}] [expr {$gate_y - 0.3}] [expr {$keep_x + 0.5}] 8.5
stack "" via3 [expr {$keep_x - 0.2}] 6.5 [expr {$keep_x + 0.2}] 8.5
set keep_drain [column keep $keep_x right]
column_via "" $keep_drain [expr {$keep_y - 0.63}] [expr {$keep_y - 0.02}]
rect metal3 [expr {$keep_drain - 0.3}] [expr {$keep_y - 0.3}] [expr {$ngate_x + 0.5}] [expr {$keep_y + 0.3}]
stack "" via3 [expr {$ngate_x - 0.305}] [expr {$keep_y - 0.2}] [expr {$ngate_x + 0.305}] [expr {$keep_y + 0.2}]
rect metal4 [expr {$ngate_x - 0.5}] [expr {$keep_y - 0.3}] [expr {$ngate_x + 0.5}] [lindex $strap 1]
stack "" {via2 via3} [expr {$ngate_x - 0.305}] 20.8 [expr {$ngate_x + 0.305}] 21.4

# mirror lines on metal4: pgate from M3's drain to its gate strap and the pgate band, ngate from M4's drain
rect metal4 [expr {$m3_drain - 0.5}] 12.5 [expr {$m3_drain + 0.5}] [lindex $pstrap 1]
stack "" via3 [expr {$m3_drain - 0.1}] 24.6 [expr {$m3_drain + 0.1}] 25.4
stack "" via3 [expr {$m3_drain - 0.2}] 12.5 [expr {$m3_drain + 0.2}] 14.5
stack "" {via2 via3} [expr {$m3_drain - 0.305}] 33.8 [expr {$m3_drain + 0.305}] 34.4
rect metal4 [expr {$m4_drain - 0.5}] 20.7 [expr {$m4_drain + 0.5}] 25.5
stack "" via3 [expr {$m4_drain - 0.1}] 24.6 [expr {$m4_drain + 0.1}] 25.4
stack "" {via2 via3} [expr {$m4_drain - 0.305}] 20.8 [expr {$m4_drain + 0.305}] 21.4

# NMOS bands
foreach name {pgate rtop} {
    lassign $band($name) low high
    set left [expr {[slot_x 1] - 2.5}]
    set right [expr {$name eq "pgate" ? $start_drain + 0.2 : [slot_x 6] + 2.5}]
    if {$name eq "rtop"} { set left -11.0 }
    rect metal3 $left $low $right $high
}
lassign $band(ibias) low high
rect metal3 [expr {$ibias_x - 0.5}] $low [expr {$ibias_x + 1.5}] $high
lassign $band(startup) low high
rect metal3 [expr {$sense_x + 1.5}] $low [expr {$startup_x + 0.5}] $high
lassign $band(vss) low high
rect metal3 -5.5 $low [expr {$keep_source + 0.3}] $high

# R1 with a dummy at each side, left of the row
set r_x -10.0
set r_pitch 3.0
set r_head 25.28
foreach x [list [expr {$r_x - $r_pitch}] $r_x [expr {$r_x + $r_pitch}]] {
    place resistor $x 0
    rect metal1 [expr {$x - 1.0}] [expr {$r_head - 0.13}] [expr {$x + 1.0}] [expr {$r_head + 1.7}]
    rect metal1 [expr {$x - 1.0}] [expr {-$r_head - 1.7}] [expr {$x + 1.0}] [expr {-$r_head + 0.13}]
}
foreach x [list [expr {$r_x - $r_pitch}] [expr {$r_x + $r_pitch}]] {
    rect metal1 [expr {$x - 0.48}] -$r_head [expr {$x + 0.48}] $r_head
}
rect metal1 [expr {$r_x - $r_pitch - 1.0}] [expr {-$r_head - 2.7}] -3.5 [expr {-$r_head - 1.2}]
set foot_x -4.5
set foot_cuts [cuts "" via1 -5.3 [expr {-$r_head - 2.5}] -3.7 [expr {-$r_head - 1.4}]]
cuts "" via2 -5.3 [expr {-$r_head - 2.5}] -3.7 [expr {-$r_head - 1.4}]
rect metal3 -5.5 [expr {-$r_head - 2.7}] -3.5 [lindex $band(vss) 1]
set head_cuts [cuts "" via1 [expr {$r_x - 0.8}] [expr {$r_head + 0.3}] [expr {$r_x + 0.8}] [expr {$r_head + 1.5}]]
cuts "" via2 [expr {$r_x - 0.8}] [expr {$r_head + 0.3}] [expr {$r_x + 0.8}] [expr {$r_head + 1.5}]
rect metal3 [expr {$r_x - 1.0}] [lindex $band(rtop) 0] [expr {$r_x + 1.0}] [expr {$r_head + 1.7}]

# substrate ring around the NMOS, tied to the VSS line at its left side
set ptap {-4.5 -21.6 83.1 23.1}
ring hvpsd hvpsc {*}$ptap 0.6
stack "" {via1 via2} -4.4 -14.5 -4.0 -9.5

# a tap strip down every gap of the row and between its last dummy and MSENSE, joined to the ring at both ends.
# The units are 40 um wide, so the ring alone leaves their middles 21.75 um from a tie, and LU.b allows 20 um.
# A strip in every gap, 0.36 um from the diffusion on each side, gives every unit the same neighbours. A
# strip's contacts start 0.3 um inside the ring's inner edge, clear of the ring's own contacts
lassign $ptap - strip_low - strip_high
foreach x [concat [lmap slot {0 1 2 3 4 5 6} { expr {[slot_x $slot] + $pitch / 2.0} }] [expr {([slot_x 7] + $sense_x) / 2.0}]] {
    rect hvpsd [expr {$x - 0.3}] $strip_low [expr {$x + 0.3}] $strip_high
    rect metal1 [expr {$x - 0.3}] $strip_low [expr {$x + 0.3}] $strip_high
    rect hvpsc [expr {$x - 0.2}] [expr {$strip_low + 0.9}] [expr {$x + 0.2}] [expr {$strip_high - 0.9}]
}

# n-well with its tap ring around the PMOS, tied to the VDD band at its left side
rect nwell 7.0 25.5 84.0 37.5
ring hvnsd hvnsc 7.62 26.12 83.38 36.88 0.6
stack "" {via1 via2} 7.72 30.0 8.12 32.0

# ports and inner nets
label_net VDD metal3 8.5 30.5 9.5 31.5 1
label_net VSS metal3 -5.0 -12.5 -4.0 -11.5 1
label_net IBIAS metal3 [expr {$ibias_x + 0.3}] 7.0 [expr {$ibias_x + 1.3}] 8.0 1
label_net rtop metal3 -10.5 -0.5 -9.5 0.5
label_net pgate metal3 30.0 13.0 31.0 14.0
label_net ngate metal2 10.0 20.9 11.0 21.3
label_net startup metal3 60.0 7.0 61.0 8.0

# wire table of R1's own connections, which add to R1: through M2D, the farthest unit, to R1 and from R1
# to M1's source. A column is counted whole from its far end, and the four units as one, so the sum is an upper bound
lassign [column_cuts nunit] column_contacts column_vias
set column_length [expr {[column_half nunit] - 2.5}]
record resistor cont 0 0 $column_contacts
record resistor via1 0 0 $column_vias
record resistor metal2 $column_length 0.2 0
record resistor via2 0 0 $rtop_cuts
record resistor metal3 [expr {$m2_source - $r_x}] [expr {[lindex $band(rtop) 1] - [lindex $band(rtop) 0]}] 0
record resistor metal3 [expr {$r_head + 0.9}] 2.0 0
record resistor via2 0 0 $head_cuts
record resistor via1 0 0 $head_cuts
record resistor metal1 0.9 2.0 0
record resistor cont 0 0 3
record resistor cont 0 0 3
record resistor metal1 [expr {$foot_x - $r_x}] 1.5 0
record resistor via1 0 0 $foot_cuts
record resistor via2 0 0 $foot_cuts
record resistor metal3 [expr {$r_head + 1.95 + [lindex $band(vss) 0] + 3.0}] 2.0 0
record resistor metal3 [expr {$m1_source - $foot_x}] [expr {[lindex $band(vss) 1] - [lindex $band(vss) 0]}] 0
record resistor via2 0 0 $vss_cuts
record resistor metal2 [expr {[column_half nunit] - [lindex $band(vss) 1] + 0.5}] 0.2 0
record resistor via1 0 0 $column_vias
record resistor cont 0 0 $column_contacts

gds write [file join $outdir bias.gds]
write_wires [file join $outdir bias_wires.csv] {resistor}
quit -noprompt
