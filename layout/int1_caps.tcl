# First integrator capacitor array, drawn with the PDK's cap_mim_m3_1 generator

set pitch_x 20.0
set pitch_y 14.0
set columns 8
set rows 16
set center_x [expr {($columns - 1) * $pitch_x / 2}]

# Sides of the active rows 1 to 14, whose p and n centroids are a seventh of
# a row apart (an odd count per side cannot share one centroid exactly)
set sides {p n n p p n n p p n n p p n}

# The generator's unit, in its own coordinates: bottom plate m3 over +-6.445 x
# +-5.715, top plate m4 from -6.05 to 4.59, contact column m4 from 5.945 to 6.425
set plate_x 6.445
set plate_y 5.715

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc flipped {column} { return [expr {$column < $::columns / 2}] }
proc mirror {column} { return [expr {[flipped $column] ? -1 : 1}] }

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A rectangle given in a unit's own x, mirrored with the unit
proc unit_rect {layer column row x1 y1 x2 y2} {
    set x [unit_x $column]
    set y [unit_y $row]
    set sign [mirror $column]
    rect $layer [expr {$x + $sign * $x1}] [expr {$y + $y1}] [expr {$x + $sign * $x2}] [expr {$y + $y2}]
}

proc draw {} {
    global pitch_x pitch_y columns rows sides plate_x plate_y center_x

    drc off
    load int1_caps
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 prototype w 11.03 l 11.03 nx 1 ny 1
    set unit [instance list celldef prototype]
    select cell prototype
    delete
    select clear

    # Unit placement
    # Units left of the middle are mirrored, so the array is symmetric and
    # every edge unit has its contact column on the outside.
    set count(dacp) 0
    set count(dacn) 0
    set count(csp) 0
    set count(csn) 0
    set count(cip) 0
    set count(cin) 0
    set count(dummy) 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set orientation [expr {[flipped $column] ? "h" : "0"}]
            getcell $unit $orientation child 0 0 parent [unit_x $column]um [unit_y $row]um
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                set name xdummy$count(dummy)
                incr count(dummy)
            } else {
                set side [lindex $sides [expr {$row - 1}]]
                if {$column == 1 || $column == $columns - 2} {
                    set role [edge_role $row $column]
                } else {
                    set role ci
                }
                set name x$role$side$count($role$side)
                set cell($column,$row) [list $role $side $count($role$side)]
                incr count($role$side)
            }
            identify $name
        }
    }

    # Dummy ring, both plates on vss
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[info exists cell($column,$row)]} continue
            unit_rect m4 $column $row 4.4 -2 6.1 2
            if {$column + 1 < $columns && ![info exists cell([expr {$column + 1}],$row)]} {
                rect m3 [expr {[unit_x $column] + $plate_x}] [expr {[unit_y $row] - 2}] \
                    [expr {[unit_x [expr {$column + 1}]] - $plate_x}] [expr {[unit_y $row] + 2}]
            }
            if {$row + 1 < $rows && ![info exists cell($column,[expr {$row + 1}])]} {
                rect m3 [expr {[unit_x $column] - 2}] [expr {[unit_y $row] + $plate_y}] \
                    [expr {[unit_x $column] + 2}] [expr {[unit_y [expr {$row + 1}]] - $plate_y}]
            }
        }
    }
    tag vss m3 -1 -1 1 1

    # Top plates, two m5 tracks in every gap between active columns
    # The tracks stay off the plates, so a p track never runs over an n top
    # plate. Each unit reaches its track by an m4 stub from the plate side.
    # Nets are mirrored about the middle, so the DAC units on both edges see
    # the same tracks beside them.
    set top_edge [expr {[unit_y [expr {$rows - 1}]] + $plate_y}]
    set bottom_edge [expr {-$plate_y}]
    set gap_nets {1 {topp topn} 2 {sump sumn} 3 {sump sumn} 4 {sumn sump} 5 {topn topp}}
    foreach {gap nets} $gap_nets {
        set middle [expr {([unit_x $gap] + [unit_x [expr {$gap + 1}]]) / 2}]
        if {[string match top* [lindex $nets 0]]} {
            set from $bottom_edge
            set to [expr {$top_edge + 11}]
        } else {
            set from [expr {$bottom_edge - 11}]
            set to $top_edge
        }
        foreach net $nets x1 [list [expr {$middle - 3.3}] [expr {$middle + 1.3}]] {
            rect m5 $x1 $from [expr {$x1 + 2}] $to
            set track_x($net,$gap) [list $x1 [expr {$x1 + 2}]]
        }
    }
    for {set column 1} {$column < $columns - 1} {incr column} {
        set gap [expr {[flipped $column] ? $column : $column - 1}]
        set x [unit_x $column]
        for {set row 1} {$row < $rows - 1} {incr row} {
            lassign $cell($column,$row) role side
            set net [expr {$column == 1 || $column == $columns - 2 ? "top$side" : "sum$side"}]
            lassign $track_x($net,$gap) x1 x2
            set y [unit_y $row]
            if {[flipped $column]} {
                rect m4 [expr {$x + 5.5}] [expr {$y - 1.2}] [expr {$x2 - 0.1}] [expr {$y + 1.2}]
            } else {
                rect m4 [expr {$x1 + 0.1}] [expr {$y - 1.2}] [expr {$x - 5.5}] [expr {$y + 1.2}]
            }
            rect via4 [expr {$x1 + 0.35}] [expr {$y - 0.8}] [expr {$x2 - 0.35}] [expr {$y + 0.8}]
        }
    }

    # Top-plate buses, m4, beyond the dummy rows
    set buses [list topp [expr {$top_edge + 3}] topn [expr {$top_edge + 8}] \
        sump [expr {$bottom_edge - 6}] sumn [expr {$bottom_edge - 11}]]
    foreach {bus y} $buses {
        set reach {}
        foreach key [array names track_x $bus,*] {
            lassign $track_x($key) left right
            lappend reach $left $right
            rect via4 [expr {$left + 0.35}] [expr {$y + 0.35}] [expr {$right - 0.35}] [expr {$y + 2.65}]
        }
        set reach [lsort -real $reach]
        tag $bus m4 [lindex $reach 0] $y [lindex $reach end] [expr {$y + 3}]
    }

    # Edge units: sampling and DAC bottom plates
    # Every strap leaves its unit on m2 under the dummy beside it and crosses
    # both sampling buses, so each DAC unit sees the same wiring. The sampling
    # buses are m3 outside the dummy ring.
    set bus_x(csbp) 4.5
    set bus_x(csbn) 8.5
    set strap_end 12.0
    foreach column [list 1 [expr {$columns - 2}]] {
        set sign [mirror $column]
        set x [unit_x $column]
        for {set row 1} {$row < $rows - 1} {incr row} {
            lassign $cell($column,$row) role side index
            set y [unit_y $row]
            unit_rect m3 $column $row 6.4 -0.5 7.7 0.5
            unit_rect via2 $column $row 6.95 -0.3 7.55 0.3
            set edge [expr {$pitch_x + $plate_x}]
            if {$role eq "dac"} {
                unit_rect m2 $column $row 6.8 -0.5 [expr {$edge + $strap_end}] 0.5
                set end [expr {$x + $sign * ($edge + $strap_end)}]
                tag db$side$index m2 [expr {$end - $sign}] [expr {$y - 0.5}] $end [expr {$y + 0.5}]
            } else {
                set bus [expr {$edge + $bus_x(csb$side)}]
                unit_rect m2 $column $row 6.8 -0.5 $bus 0.5
                unit_rect via2 $column $row [expr {$bus - 1.3}] -0.3 [expr {$bus - 0.7}] 0.3
            }
        }
    }
    foreach {bus height} [list csbp 16 csbn 20] {
        set outer [expr {[unit_x [expr {$columns - 2}]] + $pitch_x + $plate_x + $bus_x($bus)}]
        set inner [expr {2 * $center_x - $outer}]
        rect m3 [expr {$outer - 2}] [unit_y 1] $outer [expr {$top_edge + $height}]
        rect m3 $inner [unit_y 1] [expr {$inner + 2}] [expr {$top_edge + $height}]
        tag $bus m3 $inner [expr {$top_edge + $height - 2}] $outer [expr {$top_edge + $height}]
    }

    # Integrating units: bottom plates joined along each row on m3, off the
    # stubs' height, and rows joined by one m2 line per side
    set line_x(p) [expr {[unit_x 2] + $pitch_x / 2}]
    set line_x(n) [expr {2 * $center_x - $line_x(p)}]
    foreach side {p n} {
        set x $line_x($side)
        set top 0
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {[lindex $sides [expr {$row - 1}]] ne $side} continue
            set y [unit_y $row]
            for {set column 2} {$column < $columns - 3} {incr column} {
                rect m3 [expr {[unit_x $column] + $plate_x}] [expr {$y + 2.5}] \
                    [expr {[unit_x [expr {$column + 1}]] - $plate_x}] [expr {$y + 4.5}]
            }
            rect via2 [expr {$x - 0.3}] [expr {$y + 3.2}] [expr {$x + 0.3}] [expr {$y + 3.8}]
            set top [expr {$y + 4.1}]
        }
        rect m2 [expr {$x - 0.6}] [expr {$bottom_edge - 14}] [expr {$x + 0.6}] $top
        tag out$side m2 [expr {$x - 0.6}] [expr {$bottom_edge - 14}] [expr {$x + 0.6}] [expr {$bottom_edge - 13}]
    }

    select top cell
    puts "int1_caps: [box width] x [box height] internal units"
    foreach role {dac cs ci} {
        puts "int1_caps: $role $count(${role}p) + $count(${role}n)"
    }
    puts "int1_caps: $count(dummy) dummies"
    gds write $::output
}

# Edge roles: each row holds one DAC and one sampling unit of its side, and
# the DAC alternates between the two edges from row to row of that side
proc edge_role {row column} {
    set side [lindex $::sides [expr {$row - 1}]]
    set order [llength [lsearch -all [lrange $::sides 0 [expr {$row - 2}]] $side]]
    set right [expr {($order % 2 == 0) == ($side eq "p")}]
    set on_right [expr {$column == $::columns - 2}]
    return [expr {$right == $on_right ? "dac" : "cs"}]
}

set output build/gds/int1_caps.gds
if {[info exists env(INT1_CAPS_GDS)]} {
    set output $env(INT1_CAPS_GDS)
}
if {[catch draw message]} {
    puts stderr "int1_caps: $message"
    exit 1
}
quit -noprompt
