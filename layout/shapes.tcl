proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase $layer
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

# TopVia1 array between Metal5 and TopMetal1; Magic places 0.42 um cuts 0.42 um apart, 0.1 um inside the region
proc top_cuts {branch x1 y1 x2 y2} {
    rect metal5 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect via5 $x1 $y1 $x2 $y2
    set along_x [expr {int(floor((abs($x2 - $x1) - 0.2 + 0.42) / 0.84 + 1e-6))}]
    set along_y [expr {int(floor((abs($y2 - $y1) - 0.2 + 0.42) / 0.84 + 1e-6))}]
    record $branch via5 0 0 [expr {$along_x * $along_y}]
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
    load $::layout_top
}

proc place {cell x y} {
    load $::layout_top
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# wire table, one branch after another in the given order
proc write_wires {path order} {
    set csv [open $path w]
    puts $csv "branch,layer,length_um,width_um,cuts"
    foreach branch $order {
        foreach row $::rows {
            if {[lindex $row 0] eq $branch} { puts $csv [join $row ,] }
        }
    }
    close $csv
}
