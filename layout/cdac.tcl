# cdac: split capacitor array of cap_cmim units, common centroid, dummy ring, VCM shields

# Trim: units connected per side. netlist/cdac.spice must carry the same counts.
array set trim {CDum 6 CFD 12 Cfb 21}

set out [expr {[info exists env(CDAC_OUT)] ? $env(CDAC_OUT) : "build/layout"}]
file mkdir $out

# Grid (um)
set pitch_x 3.6
set pitch_y 9.84
set centre_y 12.0
set columns 50
set middle 25
set feedback_half 12

# Rows from the centre outwards, mirrored below the centre. Left-node rows exit left and
# fine-node rows exit right. Each centre row holds Cfb of one side in each half.
set outer_rows {fine_p fine_n left_p left_p left_n left_n ring}
set levels [llength $outer_rows]

set rows {}
for {set level $levels} {$level >= 1} {incr level -1} {
    lappend rows [list [lindex $outer_rows [expr {$level - 1}]] [expr {-$centre_y - $level * $pitch_y}]]
}
lappend rows [list centre [expr {-$centre_y}]] [list centre $centre_y]
for {set level 1} {$level <= $levels} {incr level} {
    lappend rows [list [lindex $outer_rows [expr {$level - 1}]] [expr {$centre_y + $level * $pitch_y}]]
}
set row_count [llength $rows]

proc kind {net} { return [lindex [split $net _] 0] }
proc x_of {col} { return [expr {$col * $::pitch_x}] }

# Left rows: CDum at both ends, CC5 and CC4 as AAB mirrored about the centre line
set half {}
for {set i 0} {$i < 6} {incr i} { lappend half CC5 CC5 CC4 }
set left_pattern [concat CDum2 CDum1 $half [lreverse $half] CDum1 CDum2]

# Fine rows: CFD at both ends, the rest point-symmetric between the rows above and below
# the centre. X is CF0 above the centre and the third CC0 unit below it.
set fine_core {CC3 CC2 CC3 CF3 CC3 CC1 CC3 CC2 CF2 CC3 CF3 CC3 CC2 CC0 X CF1 CC3 CC2 CF3 CC3 CC1 CC3 CF2 CC2 CC3 CF3 CC3 CC1 CC2 CC3}
set fine_ends {CFD5 CFD4 CFD3 CFD2 CFD1}

proc fine_pattern {above} {
    set core [expr {$above ? $::fine_core : [lreverse $::fine_core]}]
    set core [lmap group $core {expr {$group eq "X" ? ($above ? "CF0" : "CC0") : $group}}]
    return [concat $::fine_ends $core [lreverse $::fine_ends]]
}

set bit {CC5 9 CC4 8 CC3 7 CC2 6 CC1 5 CC0 4 CF3 3 CF2 2 CF1 1 CF0 0}

# Unit table
# unit(row,col) = {group side top bottom}; top "vcm" marks a unit with both plates on vcm
set candidates {}
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] net y
    set above [expr {$y > 0}]
    for {set col 0} {$col < $columns} {incr col} { set unit($row,$col) {dummy - vcm vcm} }
    switch [kind $net] {
        left - fine {
            set side [string index $net end]
            set pattern [expr {[kind $net] eq "left" ? $left_pattern : [fine_pattern $above]}]
            set col 5
            foreach group $pattern {
                if {[regexp {^(CDum|CFD)(\d)$} $group -> group depth]} {
                    set unit($row,$col) [list $group $side vcm vcm]
                    lappend candidates [list $group $side $depth $row $col]
                } else {
                    set unit($row,$col) [list $group $side $net b$side[dict get $bit $group]]
                }
                incr col
            }
        }
        centre {
            for {set col 1} {$col < $columns - 1} {incr col} {
                set side [expr {($col < $middle) == $above ? "p" : "n"}]
                # a dummy pair at the middle keeps each side's fbin strap away from the other side's fbout
                set depth [expr {$col < $middle ? $middle - 1 - $col : $col - $middle}]
                if {$depth < 1 || $depth > $feedback_half} continue
                set unit($row,$col) [list Cfb $side vcm vcm]
                lappend candidates [list Cfb $side $depth $row $col]
            }
        }
    }
}

# Trimmed groups switch on from the inside out, each step a point-symmetric pair of ends
proc trim_key {candidate} {
    lassign $candidate group side depth row col
    set y [lindex $::rows $row 1]
    set class [expr {($y > 0) == ($col < $::middle) ? 0 : 1}]
    return [list $depth [expr {round(abs($y))}] $class [expr {$y > 0 ? 0 : 1}]]
}

foreach group {CDum CFD Cfb} {
    foreach side {p n} {
        set found [lmap one $candidates {expr {[lindex $one 0] eq $group && [lindex $one 1] eq $side ? $one : [continue]}}]
        set found [lsort -command {apply {{a b} {
            set ka [trim_key $a]; set kb [trim_key $b]
            foreach x $ka y $kb { if {$x != $y} { return [expr {$x < $y ? -1 : 1}] } }
            return 0
        }}} $found]
        if {$trim($group) > [llength $found]} { error "$group trim $trim($group) exceeds [llength $found] units" }
        foreach one [lrange $found 0 [expr {$trim($group) - 1}]] {
            lassign $one group side depth row col
            lassign [lindex $rows $row] net y
            if {$group eq "Cfb"} {
                set unit($row,$col) [list Cfb $side fbin_$side fbout_$side]
            } else {
                set unit($row,$col) [list $group $side $net vcm]
            }
        }
    }
}

# Unit cell from the kit's generator
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim {*}[sg13g2::cap_cmim_defaults]]
load cdac

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Unit geometry around its centre
set pad 0.82
set strap_end 1.14
set skirt 2.9
set via4_y 2.0
set stub_end 2.86
set tracks {-2.665 -1.435 -1.025 -0.615 -0.205 0.205 0.615 1.025 1.435 2.665}

# Shields sit in each channel between rows of different node kinds
set shield_half 0.82
for {set row 0} {$row < $row_count - 1} {incr row} {
    set below [kind [lindex $rows $row 0]]
    set above [kind [lindex $rows [expr {$row + 1}] 0]]
    set shielded($row) [expr {$below ne $above && "ring" ni [list $below $above]}]
}
set shielded(-1) 0
set shielded([expr {$row_count - 1}]) 0

# Bottom-plate tracks per row, and the nets that need a bus
for {set row 0} {$row < $row_count} {incr row} {
    set nets {}
    for {set col 0} {$col < $columns} {incr col} { lappend nets [lindex $unit($row,$col) 3] }
    set nets [lsearch -all -inline -not [lsort -unique $nets] vcm]
    set nets [linsert $nets [expr {[llength $nets] / 2}] vcm]
    set centre [expr {[kind [lindex $rows $row 0]] eq "centre"}]
    set slots [expr {$centre && [lindex $rows $row 1] < 0 ? [lreverse $tracks] : $tracks}]
    if {$centre} {
        # vcm next to the centre channel, and one slot for fbout shared by both halves
        set nets {vcm fbout}
    }
    set count [llength $nets]
    if {$count > [llength $tracks]} { error "row $row needs $count tracks" }
    # Spread the tracks out so that no track runs next to the vcm track at minimum space
    set spread [expr {$count > 1 ? double([llength $tracks] - 1) / ($count - 1) : 0}]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $nets $i]
        set track($row,$net) [lindex $slots [expr {round($i * $spread)}]]
        if {$net eq "fbout"} {
            set track($row,fbout_p) $track($row,$net)
            set track($row,fbout_n) $track($row,$net)
        } else {
            lappend wires($net) [list [expr {[lindex $rows $row 1] + $track($row,$net)}] end]
        }
    }
}

# Units, stubs, skirts and bottom-plate drops
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] net y
    set up [expr {$shielded($row) || (!$shielded([expr {$row - 1}]) && $y > 0)}]
    set stub_dir [expr {$up ? 1 : -1}]
    set stub_reach [expr {$shielded([expr {$up ? $row : $row - 1}]) ? $pitch_y / 2 - $shield_half : $stub_end}]
    for {set col 0} {$col < $columns} {incr col} {
        lassign $unit($row,$col) group side top bottom
        set x [x_of $col]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $unit_cell child 0 0

        rect m5 [expr {$x - 1.6}] [expr {$y - $skirt}] [expr {$x + 1.6}] [expr {$y + $skirt}]
        # Neighbouring units with both plates on vcm share their Metal5, which shields the
        # tracks below from the top-plate exits running over the dummies.
        if {$top eq "vcm" && $col + 1 < $columns && [lindex $unit($row,[expr {$col + 1}]) 2] eq "vcm"} {
            rect m5 [expr {$x + 1.6}] [expr {$y - $skirt}] [expr {$x + $pitch_x - 1.6}] [expr {$y + $skirt}]
        }

        if {$top eq "vcm"} {
            # Top plate to its own bottom plate: TopVia1 clear of the MIM contact
            set tip [expr {$y + $stub_dir * $stub_reach}]
            rect m6 [expr {$x - $pad}] [expr {min($y, $tip)}] [expr {$x + $pad}] [expr {max($y, $tip)}]
            set via [expr {$y + $stub_dir * 2.23}]
            rect via5 [expr {$x - 0.31}] [expr {$via - 0.31}] [expr {$x + 0.31}] [expr {$via + 0.31}]
        }

        set drop [expr {$y - $stub_dir * $via4_y}]
        set level [expr {$y + $track($row,$bottom)}]
        rect m4 [expr {$x - 0.1}] [expr {min($drop, $level) - 0.145}] [expr {$x + 0.1}] [expr {max($drop, $level) + 0.145}]
        rect via4 [expr {$x - 0.1}] [expr {$drop - 0.1}] [expr {$x + 0.1}] [expr {$drop + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    }
}

# Shields
set array_left [expr {[x_of 0] - 1.6}]
set array_right [expr {[x_of [expr {$columns - 1}]] + 1.6}]
for {set row 0} {$row < $row_count - 1} {incr row} {
    if {!$shielded($row)} continue
    set y [expr {[lindex $rows $row 1] + $pitch_y / 2}]
    rect m6 $array_left [expr {$y - $shield_half}] $array_right [expr {$y + $shield_half}]
}

# Each Cfb half takes its fbout track under its own units only, then drops on Metal4 into
# a line along the centre channel. A track under the other side's half would see that
# side's fbin strap through the gaps between the skirts.
set centre_line(fbout_p) 0.6
set centre_line(fbout_n) -0.6
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] net y
    if {[kind $net] ne "centre"} continue
    set level [expr {$y + $track($row,fbout)}]
    foreach left_half {1 0} {
        set cols {}
        for {set col 0} {$col < $columns} {incr col} {
            if {[lindex $unit($row,$col) 0] eq "Cfb" && ($col < $middle) == $left_half} { lappend cols $col }
        }
        set side [lindex $unit($row,[lindex $cols 0]) 1]
        set jog [expr {$left_half ? [x_of [expr {$middle - 1}]] - ($y > 0 ? 0.6 : 1.2) : [x_of $middle] + ($y > 0 ? 0.6 : 1.2)}]
        set ends [list [x_of [lindex $cols 0]] [x_of [lindex $cols end]] $jog]
        rect m3 [expr {[tcl::mathfunc::min {*}$ends] - 0.145}] [expr {$level - 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.145}] [expr {$level + 0.1}]
        set line $centre_line(fbout_$side)
        rect m4 [expr {$jog - 0.15}] [expr {min($level, $line) - 0.145}] [expr {$jog + 0.15}] [expr {max($level, $line) + 0.145}]
        rect via3 [expr {$jog - 0.1}] [expr {$level - 0.1}] [expr {$jog + 0.1}] [expr {$level + 0.1}]
        rect via3 [expr {$jog - 0.1}] [expr {$line - 0.1}] [expr {$jog + 0.1}] [expr {$line + 0.1}]
        lappend reach(fbout_$side) [expr {$jog + 0.145}]
    }
}
foreach net {fbout_p fbout_n} {
    lappend wires($net) [list $centre_line($net) [tcl::mathfunc::max {*}$reach($net)]]
}

# Bottom-plate buses on Metal4, left of the array
set bus_nets [lsearch -all -inline -regexp -not [lsort -dictionary [array names wires]] {^(fbout_.|vcm)$}]
lappend bus_nets fbout_n vcm fbout_p
set bus_x [expr {$array_left - 3.0}]
foreach net $bus_nets {
    set levels {}
    foreach wire $wires($net) {
        lassign $wire level end
        lappend levels $level
        set end [expr {$end eq "end" ? $array_right : $end}]
        rect m3 [expr {$bus_x - 0.245}] [expr {$level - 0.1}] $end [expr {$level + 0.1}]
        rect via3 [expr {$bus_x - 0.1}] [expr {$level - 0.1}] [expr {$bus_x + 0.1}] [expr {$level + 0.1}]
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect m4 [expr {$bus_x - 0.15}] [expr {$low - 0.3}] [expr {$bus_x + 0.15}] [expr {$high + 0.3}]
    set bus_at($net) [list $bus_x $low $high m4]
    set bus_x [expr {$bus_x - 0.8}]
}

# Metal5 at vcm over the bus region keeps the top-plate exits above from seeing the tracks
set shield_low [expr {[lindex $rows 0 1] - 3.0}]
set shield_high [expr {[lindex $rows end 1] + 3.0}]
rect m5 [expr {$bus_x + 0.2}] $shield_low [expr {$array_left - 0.6}] $shield_high
rect m5 [expr {$array_left - 0.6}] [expr {0.6 + $skirt - $centre_y}] $array_right [expr {$centre_y - $skirt - 0.6}]
rect m5 [expr {[x_of [expr {$middle - 1}]] - 1.6}] [expr {$skirt - $centre_y}] [expr {[x_of $middle] + 1.6}] [expr {$centre_y - $skirt}]
lassign $bus_at(vcm) x low high
rect m4 [expr {$x - 0.15}] $high [expr {$x + 0.15}] [expr {$high + 1.0}]
rect via4 [expr {$x - 0.1}] [expr {$high + 0.5}] [expr {$x + 0.1}] [expr {$high + 0.7}]

# Top-plate buses on TopMetal1, beyond the bottom-plate buses; the straps reach them on TopMetal2
set top_x(fbin_p) [expr {$bus_x - 6.0}]
set top_x(fbin_n) [expr {$bus_x - 14.0}]
set top_x(left_p) [expr {$bus_x - 22.0}]
set top_x(left_n) [expr {$bus_x - 30.0}]
set top_x(fine_p) [expr {$array_right + 8.0}]
set top_x(fine_n) [expr {$array_right + 16.0}]

proc via6 {x y} { rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}] }
proc exit_line {net x y} {
    set end $::top_x($net)
    rect m7 [expr {min($x, $end) - 1.0}] [expr {$y - 1.0}] [expr {max($x, $end) + 1.0}] [expr {$y + 1.0}]
    via6 $end $y
    lappend ::top_rows($net) $y
}

for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] net y
    set segments {}
    set start -1
    for {set col 0} {$col <= $columns} {incr col} {
        set top [expr {$col < $columns ? [lindex $unit($row,$col) 2] : "vcm"}]
        if {$start >= 0 && ($top ne $current || ($col == $middle && [kind $net] eq "centre"))} {
            lappend segments [list $current $start [expr {$col - 1}]]
            set start -1
        }
        if {$start < 0 && $top ne "vcm"} {
            set start $col
            set current $top
        }
    }
    foreach segment $segments {
        lassign $segment top first last
        rect m6 [expr {[x_of $first] - $strap_end}] [expr {$y - $pad}] [expr {[x_of $last] + $strap_end}] [expr {$y + $pad}]
        switch [kind $top] {
            left {
                via6 [x_of $first] $y
                exit_line $top [x_of $first] $y
            }
            fine {
                via6 [x_of $last] $y
                exit_line $top [x_of $last] $y
            }
            fbin {
                if {$first < $middle} {
                    via6 [x_of $first] $y
                    exit_line $top [x_of $first] $y
                } else {
                    # Right half crosses over the left half through the centre channel
                    via6 [x_of $first] $y
                    set lane [expr {$y > 0 ? 2.0 : -2.0}]
                    set x [x_of $first]
                    rect m7 [expr {$x - 1.0}] [expr {min($y, $lane) - 1.0}] [expr {$x + 1.0}] [expr {max($y, $lane) + 1.0}]
                    exit_line $top $x $lane
                }
            }
        }
    }
}

foreach net [array names top_rows] {
    set low [expr {[tcl::mathfunc::min {*}$top_rows($net)] - 3.0}]
    set high [expr {[tcl::mathfunc::max {*}$top_rows($net)] + 1.0}]
    set x $top_x($net)
    rect m6 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    set bus_at($net) [list $x $low $high m6]
}

# Substrate tie for vss
set tie_x [expr {$top_x(left_n)}]
set tie_y [expr {[lindex $rows 0 1] - 6.0}]
rect ptap [expr {$tie_x - 0.5}] [expr {$tie_y - 0.5}] [expr {$tie_x + 0.5}] [expr {$tie_y + 0.5}]
rect ptapc [expr {$tie_x - 0.25}] [expr {$tie_y - 0.25}] [expr {$tie_x + 0.25}] [expr {$tie_y + 0.25}]
rect m1 [expr {$tie_x - 0.4}] [expr {$tie_y - 0.4}] [expr {$tie_x + 0.4}] [expr {$tie_y + 1.0}]
set bus_at(vss) [list $tie_x $tie_y $tie_y m1]

# Ports, in the schematic's order
set ports {left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n}
foreach side {p n} { for {set b 9} {$b >= 0} {incr b -1} { lappend ports b$side$b } }
lappend ports vcm vss
set number 1
foreach port $ports {
    lassign $bus_at($port) x low high layer
    set y [expr {$layer eq "m4" ? $low - 0.2 : $low + 0.5}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $number
    incr number
}

select top cell
puts "CDAC_BBOX [box values]"
drc check
drc catchup
drc count total
gds write $out/cdac.gds
quit -noprompt
