# cdac: split capacitor array of cap_cmim units, common centroid, dummy ring, VCM shields

# Trim: units connected per side. netlist/cdac.spice must carry the same counts.
array set trim {CDum 11 CFD 14 Cfb 21}

set out [expr {[info exists env(CDAC_OUT)] ? $env(CDAC_OUT) : "build/layout"}]
file mkdir $out

# Grid (um)
set pitch_x 3.6
set pitch_y 9.84
set columns 50
set middle 25
set feedback_half 12

# The p half lies above the centre line and the n half is its mirror image below, so each
# net sees exactly what its partner on the other side sees. Rows of a half, from the centre
# line outwards: the feedback row sits in the middle with a fine row and two left rows on
# either side, so CC5, CC4, Cfb and the fine groups of a half share one centroid. Left-node
# and feedback rows exit left, fine-node rows exit right.
set half_rows {left left fine fbin fine left left ring}
set levels [llength $half_rows]
set centre_level 3

proc level_y {level} { return [expr {$::pitch_y / 2 + $level * $::pitch_y}] }
proc x_of {col} { return [expr {$col * $::pitch_x}] }

# Net of one side: kinds without a side (vcm) stay as they are
proc net_of {kind side} {
    if {$kind eq "vcm"} { return vcm }
    if {[regexp {^b(\d)$} $kind -> bit]} { return b$side$bit }
    return ${kind}_$side
}

# Left rows: CDum at both ends, CC5 and CC4 as AAB mirrored about the middle column
set half {}
for {set i 0} {$i < 6} {incr i} { lappend half CC5 CC5 CC4 }
set left_pattern [concat CDum2 CDum1 $half [lreverse $half] CDum1 CDum2]

# Fine rows: CFD at both ends, the rest point-symmetric between the two fine rows of a half.
# X is CF0 in the inner fine row and the third CC0 unit in the outer one.
set fine_core {CC3 CC2 CC3 CF3 CC3 CC1 CC3 CC2 CF2 CC3 CF3 CC3 CC2 CC0 X CF1 CC3 CC2 CF3 CC3 CC1 CC3 CF2 CC2 CC3 CF3 CC3 CC1 CC2 CC3}
set fine_ends {CFD5 CFD4 CFD3 CFD2 CFD1}

proc fine_pattern {inner} {
    set core [expr {$inner ? $::fine_core : [lreverse $::fine_core]}]
    set core [lmap group $core {expr {$group eq "X" ? ($inner ? "CF0" : "CC0") : $group}}]
    return [concat $::fine_ends $core [lreverse $::fine_ends]]
}

set bit {CC5 9 CC4 8 CC3 7 CC2 6 CC1 5 CC0 4 CF3 3 CF2 2 CF1 1 CF0 0}

# Unit table of one half
# unit(level,col) = {group top bottom} in kinds; top "vcm" marks a unit with both plates on vcm
set candidates {}
for {set level 0} {$level < $levels} {incr level} {
    set kind [lindex $half_rows $level]
    for {set col 0} {$col < $columns} {incr col} { set unit($level,$col) {dummy vcm vcm} }
    switch $kind {
        left - fine {
            set pattern [expr {$kind eq "left" ? $left_pattern : [fine_pattern [expr {$level < $centre_level}]]}]
            set col 5
            foreach group $pattern {
                if {[regexp {^(CDum|CFD)(\d)$} $group -> group depth]} {
                    lappend candidates [list $group $depth $level $col]
                } else {
                    set unit($level,$col) [list $group $kind b[dict get $bit $group]]
                }
                incr col
            }
        }
        fbin {
            for {set col 0} {$col < $columns} {incr col} {
                set depth [expr {$col < $middle ? $middle - 1 - $col : $col - $middle}]
                if {$depth < $feedback_half} { lappend candidates [list Cfb $depth $level $col] }
            }
        }
    }
}

# Trimmed groups switch on from the inside out, each step a point-symmetric pair of ends
proc trim_key {candidate} {
    lassign $candidate group depth level col
    set offset [expr {$level - $::centre_level}]
    set class [expr {($offset > 0) == ($col < $::middle) ? 0 : 1}]
    return [list $depth [expr {abs($offset)}] $class [expr {$offset > 0 ? 0 : 1}]]
}

foreach group {CDum CFD Cfb} {
    set found [lmap one $candidates {expr {[lindex $one 0] eq $group ? $one : [continue]}}]
    set found [lsort -command {apply {{a b} {
        set ka [trim_key $a]; set kb [trim_key $b]
        foreach x $ka y $kb { if {$x != $y} { return [expr {$x < $y ? -1 : 1}] } }
        return 0
    }}} $found]
    if {$trim($group) > [llength $found]} { error "$group trim $trim($group) exceeds [llength $found] units" }
    foreach one [lrange $found 0 [expr {$trim($group) - 1}]] {
        lassign $one group depth level col
        set unit($level,$col) [dict get {Cfb {Cfb fbin fbout} CDum {CDum left vcm} CFD {CFD fine vcm}} $group]
    }
}

# Unit cell from the kit's generator
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim {*}[sg13g2::cap_cmim_defaults]]
load cdac

# Drawing in the coordinates of one half: y grows away from the centre line, and the n
# half is drawn with the sign of y turned
set sign 1
proc rect {layer x0 y0 x1 y1} {
    set y0 [expr {$::sign * $y0}]
    set y1 [expr {$::sign * $y1}]
    box values ${x0}um [expr {min($y0, $y1)}]um ${x1}um [expr {max($y0, $y1)}]um
    paint $layer
}

# Unit geometry around its centre
set pad 0.82
set strap_end 1.14
set skirt 2.9
set skirt_half 1.2
set via4_y 2.0
set stub_end 2.86

# Shields sit in each channel between rows of different node kinds; the channel on the
# centre line lies between the two halves' inner left rows and needs none
set shield_half 0.82
for {set level 0} {$level < $levels - 1} {incr level} {
    set inner [lindex $half_rows $level]
    set outer [lindex $half_rows [expr {$level + 1}]]
    set shielded($level) [expr {$inner ne $outer && "ring" ni [list $inner $outer]}]
}
set shielded(-1) 0
set shielded([expr {$levels - 1}]) 0

# Bottom-plate tracks
# Each row orders its tracks from the side away from the feedback row to the side towards
# it. vcm tracks take the edges that face another row's bits and, in the fine rows, separate
# the smallest bits from their neighbours. The tracks spread over the channels to keep
# neighbours apart.
set track_order {
    left {b9 b8 vcm}
    fine {b0 vcm b1 vcm b4 vcm b2 b5 b3 b6 b7}
    fbin {vcm fbout vcm}
    ring {vcm}
}
# The left rows stay narrower, so the two halves' b9 tracks keep apart at the centre line
set track_span {left 4.0 fine 4.5 fbin 4.5 ring 0.0}
for {set level 0} {$level < $levels} {incr level} {
    set kind [lindex $half_rows $level]
    set nets [dict get $track_order $kind]
    set towards [expr {$level < $centre_level ? 1 : -1}]
    set last_col {}
    for {set col 0} {$col < $columns} {incr col} { dict set last_col [lindex $unit($level,$col) 2] $col }
    set nets [lmap net $nets {expr {[dict exists $last_col $net] ? $net : [continue]}}]
    set count [llength $nets]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $nets $i]
        set offset [expr {$count > 1 ? $towards * [dict get $track_span $kind] * (2.0 * $i / ($count - 1) - 1) : 0.0}]
        set y [expr {[level_y $level] + $offset}]
        # The first vcm track takes the vcm units, a second one only shields
        if {![info exists track($level,$net)]} {
            set track($level,$net) $offset
            set end [x_of [dict get $last_col $net]]
        } else {
            set end [x_of [expr {$columns - 1}]]
        }
        lappend wires($net) [list $y [expr {$end + 0.245}]]
    }
}

# Bottom-plate buses on Metal4 left of the array, the large bits nearest
set array_left [expr {[x_of 0] - 1.6}]
set array_right [expr {[x_of [expr {$columns - 1}]] + 1.6}]
set bus_nets {vcm b9 b8 fbout b7 b6 b5 b3 b4 b2 b1 b0}
set bus_pitch 1.0
set bus_x [expr {$array_left - 3.0}]
foreach net $bus_nets {
    set bus_x_of($net) $bus_x
    set bus_x [expr {$bus_x - $bus_pitch}]
}

# Top-plate buses on TopMetal1, beyond the bottom-plate buses; the straps reach them on TopMetal2
set top_x(fbin) [expr {$bus_x - 6.0}]
set top_x(left) [expr {$bus_x - 14.0}]
set top_x(fine) [expr {$array_right + 8.0}]

proc via6 {x y} { rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}] }
proc exit_line {kind x y} {
    set end $::top_x($kind)
    rect m7 [expr {min($x, $end) - 1.0}] [expr {$y - 1.0}] [expr {max($x, $end) + 1.0}] [expr {$y + 1.0}]
    via6 $end $y
    lappend ::top_rows($kind) $y
}

foreach side {p n} {
    set sign [expr {$side eq "p" ? 1 : -1}]
    array unset top_rows

    # Units, stubs, skirts and bottom-plate drops
    for {set level 0} {$level < $levels} {incr level} {
        set y [level_y $level]
        set outwards [expr {$shielded($level) || !$shielded([expr {$level - 1}])}]
        set stub_dir [expr {$outwards ? 1 : -1}]
        set stub_reach [expr {$shielded([expr {$outwards ? $level : $level - 1}]) ? $pitch_y / 2 - $shield_half : $stub_end}]
        for {set col 0} {$col < $columns} {incr col} {
            lassign $unit($level,$col) group top bottom
            set x [x_of $col]
            box values ${x}um [expr {$sign * $y}]um ${x}um [expr {$sign * $y}]um
            getcell $unit_cell child 0 0

            # The skirt is narrower than the plate, so neighbouring bottom plates face each
            # other across 0.4 um only along the plate itself.
            rect m5 [expr {$x - $skirt_half}] [expr {$y - $skirt}] [expr {$x + $skirt_half}] [expr {$y + $skirt}]
            # Neighbouring units with both plates on vcm share their Metal5, which shields the
            # tracks below from the top-plate exits running over the dummies.
            if {$top eq "vcm" && $col + 1 < $columns && [lindex $unit($level,[expr {$col + 1}]) 1] eq "vcm"} {
                rect m5 [expr {$x + $skirt_half}] [expr {$y - $skirt}] [expr {$x + $pitch_x - $skirt_half}] [expr {$y + $skirt}]
            }

            if {$top eq "vcm"} {
                # Top plate to its own bottom plate: TopVia1 clear of the MIM contact
                set tip [expr {$y + $stub_dir * $stub_reach}]
                rect m6 [expr {$x - $pad}] [expr {min($y, $tip)}] [expr {$x + $pad}] [expr {max($y, $tip)}]
                set via [expr {$y + $stub_dir * 2.23}]
                rect via5 [expr {$x - 0.31}] [expr {$via - 0.31}] [expr {$x + 0.31}] [expr {$via + 0.31}]
            }

            set drop [expr {$y - $stub_dir * $via4_y}]
            set level_at [expr {$y + $track($level,$bottom)}]
            # a drop that lands beside its via keeps Metal4's minimum area
            set reach [expr {max(0.145, 0.38 - abs($drop - $level_at) / 2)}]
            rect m4 [expr {$x - 0.1}] [expr {min($drop, $level_at) - $reach}] [expr {$x + 0.1}] [expr {max($drop, $level_at) + $reach}]
            rect via4 [expr {$x - 0.1}] [expr {$drop - 0.1}] [expr {$x + 0.1}] [expr {$drop + 0.1}]
            rect via3 [expr {$x - 0.1}] [expr {$level_at - 0.1}] [expr {$x + 0.1}] [expr {$level_at + 0.1}]
        }
    }

    # Shields
    for {set level 0} {$level < $levels - 1} {incr level} {
        if {!$shielded($level)} continue
        set y [expr {[level_y $level] + $pitch_y / 2}]
        rect m6 $array_left [expr {$y - $shield_half}] $array_right [expr {$y + $shield_half}]
    }

    # Tracks, each from its bus to its last unit, and the buses
    foreach kind $bus_nets {
        set x $bus_x_of($kind)
        set ys {}
        foreach wire $wires($kind) {
            lassign $wire y end
            lappend ys $y
            rect m3 [expr {$x - 0.245}] [expr {$y - 0.1}] $end [expr {$y + 0.1}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        # vcm runs on across the centre line into the other half
        set low [expr {$kind eq "vcm" ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        set bus_at([net_of $kind $side]) [list $x [expr {$sign * ($low + 0.1)}] m4]
    }

    # Metal5 at vcm over the bus region keeps the top-plate exits above from seeing the tracks
    set shield_high [expr {[level_y [expr {$levels - 1}]] + 3.0}]
    rect m5 [expr {$bus_x + 0.2}] 0.0 [expr {$array_left - 0.6}] $shield_high
    set x $bus_x_of(vcm)
    set high [expr {[level_y [expr {$levels - 1}]] + 0.3}]
    rect m4 [expr {$x - 0.15}] $high [expr {$x + 0.15}] [expr {$high + 1.0}]
    rect via4 [expr {$x - 0.1}] [expr {$high + 0.5}] [expr {$x + 0.1}] [expr {$high + 0.7}]

    # Top-plate straps and exits
    for {set level 0} {$level < $levels} {incr level} {
        set y [level_y $level]
        set segments {}
        set start -1
        for {set col 0} {$col <= $columns} {incr col} {
            set top [expr {$col < $columns ? [lindex $unit($level,$col) 1] : "vcm"}]
            if {$start >= 0 && $top ne $current} {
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
            set x [x_of [expr {$top eq "fine" ? $last : $first}]]
            via6 $x $y
            exit_line $top $x $y
        }
    }

    foreach kind [array names top_rows] {
        set low [expr {[tcl::mathfunc::min {*}$top_rows($kind)] - 3.0}]
        set high [expr {[tcl::mathfunc::max {*}$top_rows($kind)] + 1.0}]
        set x $top_x($kind)
        rect m6 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
        set bus_at(${kind}_$side) [list $x [expr {$sign * ($low + 0.5)}] m6]
    }

    # Substrate tie for vss beyond the ring
    set tie_x $top_x(left)
    set tie_y [expr {[level_y [expr {$levels - 1}]] + 6.0}]
    rect ptap [expr {$tie_x - 0.5}] [expr {$tie_y - 0.5}] [expr {$tie_x + 0.5}] [expr {$tie_y + 0.5}]
    rect ptapc [expr {$tie_x - 0.25}] [expr {$tie_y - 0.25}] [expr {$tie_x + 0.25}] [expr {$tie_y + 0.25}]
    rect m1 [expr {$tie_x - 0.4}] [expr {$tie_y - 1.0}] [expr {$tie_x + 0.4}] [expr {$tie_y + 0.4}]
    if {$side eq "p"} { set bus_at(vss) [list $tie_x $tie_y m1] }
}
set sign 1

# Ports, in the schematic's order
set ports {left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n}
foreach side {p n} { for {set b 9} {$b >= 0} {incr b -1} { lappend ports b$side$b } }
lappend ports vcm vss
set number 1
foreach port $ports {
    lassign $bus_at($port) x y layer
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
