# ronask core layout

set root [pwd]
set out $root/build/layout
set scratch $out/cells
file mkdir $out $scratch

drc off
drc style drc(full)
load core
box 0 0 0 0
set unit 0.005

# Stub columns sit on a 0.8 um grid. The row below a channel uses even columns and the row above
# it odd ones, so stubs from the two rows never meet inside the channel.
set pitch 0.8
set track_pitch 0.9
set spine_pitch 0.9
set stack_gap 2.0
set row_margin 0.8
set band_gap 1.0
set stubs {}
set generated [dict create]
set parking [dict create]

# Conversions
proc on_grid {value} {
    return [format %.3f [expr {round($value / $::unit) * $::unit}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via stack between two metal levels
proc stack {x y from to} {
    set cuts {1 via1 0.26 2 via2 0.28 3 via3 0.32}
    set pads {1 0.32 2 0.38 3 0.40 4 0.40}
    for {set level $from} {$level <= $to} {incr level} {
        square m$level $x $y [dict get $pads $level]
    }
    foreach {level cut size} $cuts {
        if {$level >= $from && $level < $to} {
            square $cut $x $y $size
        }
    }
}

# Read the generator's cell back for its contacts and ring
proc shapes {def} {
    set saved [pwd]
    cd $::scratch
    writeall force $def
    cd $saved
    set handle [open $::scratch/$def.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {lappend box [expr {$value * $::unit}]}
            dict lappend found $layer $box
            if {$layer ne "checkpaint"} {dict lappend found all $box}
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {lappend box [expr {$value * $::unit}]}
            dict set found bbox $box
        }
    }
    return $found
}

proc shift {boxes dx dy} {
    set moved {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

proc turn {boxes} {
    set turned {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend turned [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
    }
    return $turned
}

proc centre_x {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]}
proc centre_y {box} {return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        set x1 [expr {min($x1, [lindex $box 0])}]
        set y1 [expr {min($y1, [lindex $box 1])}]
        set x2 [expr {max($x2, [lindex $box 2])}]
        set y2 [expr {max($y2, [lindex $box 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a generated instance with its ring at a given corner
proc place {name dx dy} {
    if {[dict exists $::parking $name]} {
        set dx [expr {$dx - [dict get $::parking $name]}]
    }
    select cell $name
    move e [on_grid $dx]um
    move n [on_grid $dy]um
    select clear
}

# Column allocation
proc column_at {x parity} {
    set index [expr {int(ceil(($x / $::pitch - $parity) / 2.0))}]
    return [expr {(2 * $index + $parity) * $::pitch}]
}

# Record a stub from a terminal to the channel track of its net
proc stub {net x y} {
    lappend ::stubs [list $net $x $y]
}

# Generate the cells of a table entry, one instance per stack level. Each is parked apart, since
# Magic refuses to place a cell exactly on a copy of itself.
proc generate {device side} {
    lassign $device name model w l nf nets count
    if {$model eq "cap_mim_m3_1"} return
    if {$count eq ""} {set count 1}
    if {$side > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    for {set index 0} {$index < $count} {incr index} {
        set instance [expr {$index ? "${name}_$index" : $name}]
        set x [expr {4000 + 500 * [dict size $::parking]}]
        dict set ::parking $instance $x
        box ${x}um 0 ${x}um 0
        if {$model eq "res_high_po"} {
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $instance w $w l $l wmax $w guard 1 full_metal 1
        } else {
            magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf guard 1 full_metal 1 {*}$contacts
        }
        dict set ::generated $instance [shapes [instance list celldef $instance]]
    }
}

# Height of one instance's ring, and of a whole entry from the channel edge outward
proc ring_height {model cell} {
    if {$model eq "res_high_po"} {
        lassign [bounds [dict get $cell psubdiffcont]] x1 y1 x2 y2
        return [expr {$x2 - $x1}]
    }
    set tap [expr {$model eq "nfet_01v8" ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bounds [dict get $cell $tap]] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc depth {device} {
    lassign $device name model w l nf nets count
    if {$model eq "cap_mim_m3_1"} {return [expr {$nf * $l + 6.0}]}
    if {$count eq ""} {set count 1}
    set height [ring_height $model [dict get $::generated $name]]
    return [expr {$count * $height + ($count - 1) * $::stack_gap}]
}

# Draw one transistor instance in a row. side is 1 below the channel and -1 above it.
proc transistor {name model left edge side nets} {
    lassign $nets gate drain source bulk
    set parity [expr {$side > 0 ? 0 : 1}]
    set cell [dict get $::generated $name]

    # Move the ring to the row edge and the slot's left side
    set diff_contact [expr {$model eq "nfet_01v8" ? "ndiffc" : "pdiffc"}]
    set tap_contact [expr {$model eq "nfet_01v8" ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [dict get $cell bbox] bx1 by1 bx2 by2
    lassign [bounds [dict get $cell $tap_contact]] rx1 ry1 rx2 ry2
    set bulk_column [column_at [expr {$left + 0.3}] $parity]
    set dx [expr {($bulk ne $source ? $bulk_column + 0.4 : $left + 0.3) - $rx1}]
    set dy [expr {$side > 0 ? $edge - $ry2 : $edge - $ry1}]
    place $name [expr {$dx + $bx1}] [expr {$dy + $by1}]
    set sd [lsort -real -index 0 [shift [dict get $cell $diff_contact] $dx $dy]]
    set gates [lsort -real -index 0 [shift [dict get $cell polycont] $dx $dy]]
    set ring [shift [dict get $cell $tap_contact] $dx $dy]
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    lassign [bounds $sd] -> dy1 -> dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]

    # Pick the columns
    set x [expr {$bulk ne $source ? $bulk_column + 0.9 : $left + 0.3}]
    set columns {}
    foreach terminal {bulk gate source drain} {
        if {$terminal eq "bulk"} {
            if {$bulk ne $source} {dict set columns bulk $bulk_column}
            continue
        }
        set column [column_at $x $parity]
        dict set columns $terminal $column
        set x [expr {$column + 0.1}]
    }

    # Join the gates
    set gate_y1 [expr {$side > 0 ? [lindex [bounds $gates] 1] - 0.03 : [lindex [bounds $gates] 3] + 0.03}]
    set gate_y2 [expr {$gate_y1 + $side * 0.23}]
    set column [dict get $columns gate]
    lassign [bounds $gates] gx1 -> gx2
    paint_rect m1 [expr {min($gx1, $column - 0.16)}] $gate_y1 [expr {max($gx2, $column + 0.16)}] $gate_y2
    set gate_y [expr {$gate_y1 + $side * 0.16}]
    stack $column $gate_y 1 3
    stub $gate $column $gate_y

    # Strap the drains
    set column [dict get $columns drain]
    set drains {}
    set sources {}
    for {set index 0} {$index < [llength $sd]} {incr index} {
        if {$index % 2} {lappend drains [centre_x [lindex $sd $index]]} else {lappend sources [centre_x [lindex $sd $index]]}
    }
    foreach strip $drains {
        square m1 $strip $middle 0.32
        square via1 $strip $middle 0.26
    }
    set xs [concat $drains [list $column]]
    paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$middle - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$middle + 0.16}]
    stack $column $middle 2 3
    stub $drain $column $middle

    # Strap the sources beyond the far side of the ring
    set column [dict get $columns source]
    if {$side > 0} {
        set source_y [expr {$ry1 - 0.3}]
        set far [lindex [lsort -real -index 1 $ring] 0]
        set strip_from $dy1
    } else {
        set source_y [expr {$ry2 + 0.3}]
        set far [lindex [lsort -real -index 3 $ring] end]
        set strip_from $dy2
    }
    foreach strip $sources {
        paint_rect m1 [expr {$strip - 0.115}] $strip_from [expr {$strip + 0.115}] $source_y
        square m1 $strip $source_y 0.32
        square via1 $strip $source_y 0.26
        if {$bulk eq $source} {
            square mcon $strip [centre_y $far] 0.17
        }
    }
    set xs [concat $sources [list $column]]
    paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$source_y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$source_y + 0.16}]
    stack $column $source_y 2 3
    stub $source $column $source_y

    # Tie a ring that is not at the source potential
    if {$bulk ne $source} {
        set column [dict get $columns bulk]
        set near [lindex [lsort -real -index 0 $ring] 0]
        set ring_x [centre_x $near]
        square mcon $ring_x $middle 0.17
        paint_rect m1 [expr {$column - 0.16}] [expr {$middle - 0.16}] [expr {$ring_x + 0.115}] [expr {$middle + 0.16}]
        stack $column $middle 1 3
        stub $bulk $column $middle
    }

    return [expr {max($rx2 + 0.3, [tcl::mathfunc::max {*}[dict values $columns]] + 0.3)}]
}

# Draw a poly resistor on its side below the channel, ends and ring up to the channel
proc resistor {name left edge nets} {
    lassign $nets first second body
    set cell [dict get $::generated $name]
    select cell $name
    rotate 90
    lassign [lmap value [box values] {expr {$value * $::unit}}] sx1 sy1
    select clear
    dict unset ::parking $name
    lassign [bounds [turn [dict get $cell all]]] bx1 by1
    lassign [bounds [turn [dict get $cell psubdiffcont]]] rx1 ry1 rx2 ry2
    set dx [expr {$left + 0.3 - $rx1}]
    set dy [expr {$edge - $ry2}]
    place $name [expr {$dx - ($sx1 - $bx1)}] [expr {$dy - ($sy1 - $by1)}]
    set ends [lsort -real -index 0 [shift [turn [dict get $cell xpolycontact]] $dx $dy]]
    set ring [shift [turn [dict get $cell psubdiffcont]] $dx $dy]
    lassign [bounds $ring] rx1 ry1 rx2 ry2

    # Take each end up from a column inside its contact
    foreach end $ends net [list $first $second] {
        lassign $end x1 y1 x2 y2
        set column [column_at [expr {$x1 + 0.2}] 0]
        stack $column [centre_y $end] 1 3
        stub $net $column [centre_y $end]
    }

    # Tie the ring from the middle of its near side
    set near [lindex [lsort -real -index 3 $ring] end]
    set column [column_at [expr {($rx1 + $rx2) / 2.0}] 0]
    square mcon $column [centre_y $near] 0.17
    stack $column [centre_y $near] 1 3
    stub $body $column [centre_y $near]
    return [expr {$rx2 + 0.3}]
}

# Draw a MIM capacitor as a column of units and bring both plates out at its foot
proc capacitor {name w l units left bottom nets} {
    lassign $nets top plate
    set x [expr {4000 + 500 * [dict size $::parking]}]
    dict set ::parking $name $x
    box ${x}um 0 ${x}um 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l nx 1 ny $units
    set cell [shapes [instance list celldef $name]]
    lassign [dict get $cell bbox] bx1 by1
    lassign [bounds [dict get $cell metal3]] mx1 my1 mx2 my2
    set dx [expr {$left - $mx1}]
    set dy [expr {$bottom - $my1}]
    place $name [expr {$dx + $bx1}] [expr {$dy + $by1}]

    # Find the two leads that leave the array at its foot, the top plate's inside the bottom plate's
    set metal [shift [dict get $cell metal4] $dx $dy]
    set foot [lindex [bounds $metal] 1]
    set leads {}
    foreach box $metal {
        if {abs([lindex $box 1] - $foot) < 0.001} {lappend leads $box}
    }

    # A single unit has no top-plate lead at its foot, so draw one down from the middle of its plate
    if {[llength $leads] == 1} {
        lassign [bounds [shift [dict get $cell mimcapcontact] $dx $dy]] px1 py1 px2
        set middle [expr {($px1 + $px2) / 2.0}]
        lappend leads [list [expr {$middle - 0.26}] $foot [expr {$middle + 0.26}] [expr {$py1 + 0.5}]]
    }
    lassign [lsort -real -index 0 $leads] top_lead plate_lead

    # Turn each lead toward the channel on its own level, and keep the stubs 3 um clear of the bottom plate
    foreach lead [list $top_lead $plate_lead] net [list $top $plate] drop {2.5 5.0} {
        lassign $lead x1 y1 x2 y2
        set y [expr {$foot - $drop}]
        set x [column_at [expr {$left - 2.6 - $drop}] 1]
        paint_rect m4 $x1 $y $x2 $y2
        paint_rect m4 $x [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        stack $x $y 3 4
        stub $net $x $y
    }
    return [lindex [bounds [shift [dict get $cell all] $dx $dy]] 2]
}

# Draw one table entry at a slot
proc entry {device left edge side} {
    lassign $device name model w l nf nets count
    if {$count eq ""} {set count 1}
    if {$model eq "res_high_po"} {
        return [resistor $name $left $edge $nets]
    }
    if {$model eq "cap_mim_m3_1"} {
        return [capacitor $name $w $l $nf [expr {$left + 9.0}] [expr {$edge + 5.6}] $nets]
    }
    set height [ring_height $model [dict get $::generated $name]]
    set right $left
    for {set index 0} {$index < $count} {incr index} {
        set instance [expr {$index ? "${name}_$index" : $name}]
        set level [expr {$edge - $side * $index * ($height + $::stack_gap)}]
        set right [expr {max($right, [transistor $instance $model $left $level $side $nets])}]
    }
    return $right
}

# Draw a row from its table
proc row {devices edge side} {
    set x 0
    foreach device $devices {
        set x [expr {[entry $device $x $edge $side] + 1.2}]
    }
    return $x
}

# Nets that reach a band's channel
proc band_nets {devices} {
    set nets {}
    foreach device $devices {
        lassign $device name model w l nf terminals
        if {$model ne "res_high_po" && [lindex $terminals 3] eq [lindex $terminals 2]} {
            set terminals [lrange $terminals 0 2]
        }
        foreach net $terminals {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Draw a band: a row below its channel and a row above it. Returns the top of the band.
proc band {name below above base} {
    puts "drawing band $name"
    foreach device $below {generate $device 1}
    foreach device $above {generate $device -1}
    set below_depth 0
    foreach device $below {set below_depth [expr {max($below_depth, [depth $device])}]}
    set above_depth 0
    foreach device $above {set above_depth [expr {max($above_depth, [depth $device])}]}
    set nets [band_nets [concat $below $above]]

    set edge [expr {$base + $below_depth + $::row_margin}]
    set bottom [expr {$edge + 2.0}]
    set top [expr {$bottom + ([llength $nets] - 1) * $::track_pitch}]
    set ::stubs {}
    set below_right [row $below $edge 1]
    set above_right [row $above [expr {$top + 2.0}] -1]
    set right [expr {max($below_right, $above_right)}]
    dict set ::bands $name [dict create bottom $bottom stubs $::stubs right $right]
    set band_top [expr {$top + 2.0 + $above_depth + $::row_margin}]
    puts [format "band %s: rows %.1f and %.1f um long, %d tracks, %.1f to %.1f um" \
        $name $below_right $above_right [llength $nets] $base $band_top]
    return $band_top
}

# Take each stub to its track, the tracks in the order of the mean height of their stubs
proc channel {name} {
    set bottom [dict get $::bands $name bottom]
    set heights {}
    foreach stub [dict get $::bands $name stubs] {
        lassign $stub net x y
        dict lappend heights $net $y
    }
    set means {}
    foreach net [dict keys $heights] {
        set ys [dict get $heights $net]
        lappend means [list $net [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    }
    set levels {}
    set y $bottom
    foreach pair [lsort -real -index 1 $means] {
        dict set levels [lindex $pair 0] $y
        set y [expr {$y + $::track_pitch}]
    }
    set reach {}
    foreach stub [dict get $::bands $name stubs] {
        lassign $stub net x y
        set level [dict get $levels $net]
        paint_rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $level
        stack $x $level 3 4
        dict lappend reach $net $x
    }
    dict set ::bands $name levels $levels
    dict set ::bands $name reach $reach
}

# Bands from the bottom up, each a row below its channel and a row above it. Each entry is name,
# device, w of one finger, l, nf, the nets of gate, drain, source and bulk (for the resistor its
# two ends and body, for a MIM its top and bottom plates, with nf its units) and, for a stack, the
# number of instances placed outward from the channel. A MIM goes only in a row above a channel.
# The schematic's W is w times nf times the stack. Matched groups are split into units that are
# placed symmetrically, with a tied-off dummy at each end of their rows.
set bands [dict create]

# Detector: log device, attack and hold pairs, release and charge mirrors, follower
set detector_below {
    {Dlog1    nfet_01v8 10 1 1 {vss vss vss vss}}
    {Mlog_a   nfet_01v8 10 1 12 {irect irect vss vss}}
    {Mlog_b   nfet_01v8 10 1 12 {irect irect vss vss}}
    {Dlog2    nfet_01v8 10 1 1 {vss vss vss vss}}
    {Mn1a     nfet_01v8 4 16 1 {n1 n1 vss vss}}
    {Mn1b     nfet_01v8 4 16 1 {n1 att vss vss}}
    {Mclr_att nfet_01v8 2 0.5 1 {acq_b att vss vss}}
    {Mn2d     nfet_01v8 8 16 1 {n2 n2 vss vss}}
    {Mn2m     nfet_01v8 8 16 1 {n2 chg_p vss vss}}
    {Mclr     nfet_01v8 2 0.5 1 {acq_b crel vss vss}}
    {Mrel     nfet_01v8 2 4 1 {ib_rel crel vss vss}}
    {Mrel_in  nfet_01v8 2 4 10 {ib_rel ib_rel vss vss}}
    {Matt_in  nfet_01v8 2 4 2 {ib_att ib_att vss vss}}
    {Matt_cp  nfet_01v8 2 4 1 {ib_att pbias vss vss}}
    {Minv_n   nfet_01v8 0.5 0.15 1 {acquire acq_b vss vss}}
}
set detector_above {
    {Mp1a_1   pfet_01v8 4 1 8 {irect n1 t1 t1}}
    {Mp1b_1   pfet_01v8 4 1 8 {att att t1 t1}}
    {Mp1b_2   pfet_01v8 4 1 8 {att att t1 t1}}
    {Mp1a_2   pfet_01v8 4 1 8 {irect n1 t1 t1}}
    {Mp2h_1   pfet_01v8 4 1 8 {crel n2 t2 t2}}
    {Mp2a_1   pfet_01v8 4 1 8 {att chg_p t2 t2}}
    {Mp2a_2   pfet_01v8 4 1 8 {att chg_p t2 t2}}
    {Mp2h_2   pfet_01v8 4 1 8 {crel n2 t2 t2}}
    {Ms1      pfet_01v8 2 0.15 1 {acq_b t1 t1s vdd}}
    {Ms2      pfet_01v8 2 0.15 1 {acq_b t2 t2s vdd}}
    {Mp2d     pfet_01v8 1 4 1 {chg_p chg_p vdd vdd}}
    {Mchg     pfet_01v8 1 4 8 {chg_p crel vdd vdd}}
    {Minv_p   pfet_01v8 1 0.15 1 {acquire acq_b vdd vdd}}
    {Mfol     pfet_01v8 20 0.5 40 {crel vss env env}}
}

# Detector tails and the follower's current source, stacked three and four deep
set tails_below {
    {Mref     pfet_01v8 4 2 40 {pref pref vdd vdd} 3}
    {Msrc     pfet_01v8 4 2 40 {pref env vdd vdd} 3}
}
set tails_above {
    {Mpb      pfet_01v8 2 2 5 {pbias pbias vdd vdd}}
    {Mt1      pfet_01v8 2 2 40 {pbias t1s vdd vdd} 3}
    {Mt2      pfet_01v8 2 2 40 {pbias t2s vdd vdd} 4}
}

# Rectifier bias, common-mode target, clamp followers and their gate replica
set front_below {
    {M37      nfet_01v8 8 20 1 {ib_rect senc tt1 vss}}
    {M38      nfet_01v8 8 20 1 {ib_rect tt1 tt2 vss}}
    {M39      nfet_01v8 8 20 1 {ib_rect tt2 tt3 vss}}
    {M40      nfet_01v8 8 20 1 {ib_rect tt3 tt4 vss}}
    {M41      nfet_01v8 8 20 1 {ib_rect tt4 vss vss}}
    {Rref     res_high_po 1 85 1 {vss pref vss}}
    {M53      nfet_01v8 4 1 1 {nbc nbc nb1 vss}}
}
set front_above {
    {M3       pfet_01v8 10 1 1 {pb pb vdd vdd}}
    {M52      pfet_01v8 1 4 1 {pb nbc vdd vdd}}
    {M64      pfet_01v8 1 5 1 {pb gc vdd vdd}}
    {M1       nfet_01v8 5 2 1 {ib_rect ib_rect vss vss}}
    {M2       nfet_01v8 5 2 1 {ib_rect pb vss vss}}
    {M51      nfet_01v8 4 1 1 {nbc senz zn vss}}
    {M8       nfet_01v8 4 0.15 1 {gc sum inp vss}}
    {M65      nfet_01v8 4 0.15 1 {gc gc rr vss}}
    {M14      nfet_01v8 4 0.15 1 {gc sum inn vss}}
    {CGC      cap_mim_m3_1 22 22 1 {gc vss}}
}

# Output mirror units in one row, out and imon interleaved with the diode and the senc copy at the centre
proc mirror_unit {name nets} {
    return [list $name pfet_01v8 2 0.5 1 $nets]
}
set mirror_nets [dict create \
    M16 {sum sum vdd vdd} M17 {sum irect vdd vdd} M18 {sum imon vdd vdd} M61 {sum fsc vdd vdd} \
    D {vdd vdd vdd vdd}]
set mirror_order {D M16 M17 M18 M16 M16 M18 M17 M16 M61 M16 M17 M18 M16 M16 M18 M17 M16 D}
set units [dict create M16 {a b c d e f g h} M17 {a b c d} M18 {a b c d}]
set mirror_row {}
set dummies 0
foreach device $mirror_order {
    if {$device eq "D"} {
        set name Dout[incr dummies]
    } elseif {[dict exists $units $device]} {
        set letters [dict get $units $device]
        set name $device[lindex $letters 0]
        dict set units $device [lrange $letters 1 end]
    } else {
        set name $device
    }
    lappend mirror_row [mirror_unit $name [dict get $mirror_nets $device]]
}

# Diode and copy mirrors of both halves and the replica diode, common-centroid across the channel
set copy_below {
    {Dcopy1   nfet_01v8 1 10 2 {vss vss vss vss}}
    {M66a     nfet_01v8 1 10 2 {rr rr vss vss}}
    {M4a      nfet_01v8 1 10 2 {inp inp vss vss}}
    {M5a      nfet_01v8 1 10 2 {inp sum vss vss}}
    {M21a     nfet_01v8 1 20 1 {inp fpa vss vss} 4}
    {M10a     nfet_01v8 1 10 2 {inn inn vss vss}}
    {M11a     nfet_01v8 1 10 2 {inn sum vss vss}}
    {M22a     nfet_01v8 1 20 1 {inn fpb vss vss} 4}
    {Dcopy2   nfet_01v8 1 10 2 {vss vss vss vss}}
}
set copy_above {
    {Dcopy3   nfet_01v8 1 10 2 {vss vss vss vss}}
    {M22b     nfet_01v8 1 20 1 {inn fpb vss vss} 4}
    {M11b     nfet_01v8 1 10 2 {inn sum vss vss}}
    {M10b     nfet_01v8 1 10 2 {inn inn vss vss}}
    {M21b     nfet_01v8 1 20 1 {inp fpa vss vss} 4}
    {M5b      nfet_01v8 1 10 2 {inp sum vss vss}}
    {M4b      nfet_01v8 1 10 2 {inp inp vss vss}}
    {M66b     nfet_01v8 1 10 2 {rr rr vss vss}}
    {Dcopy4   nfet_01v8 1 10 2 {vss vss vss vss}}
}

# Sense flips. The C_z flip of half b is common-centroid below the channel, and the senc flip
# above it keeps its diode beside its copy.
set flip_below {
    {Dflip1   nfet_01v8 4 20 1 {vss vss vss vss}}
    {M45a     nfet_01v8 4 20 1 {fzb fzb vss vss}}
    {M46a     nfet_01v8 4 20 1 {fzb zn vss vss}}
    {M46b     nfet_01v8 4 20 1 {fzb zn vss vss}}
    {M45b     nfet_01v8 4 20 1 {fzb fzb vss vss}}
    {Dflip2   nfet_01v8 4 20 1 {vss vss vss vss}}
}
set flip_above {
    {Dflip3   nfet_01v8 2 20 1 {vss vss vss vss}}
    {M54      nfet_01v8 2 20 1 {nb1 nb1 vss vss}}
    {M62      nfet_01v8 2 20 1 {fsc fsc vss vss}}
    {M63      nfet_01v8 2 20 1 {fsc senc vss vss}}
    {Dflip4   nfet_01v8 2 20 1 {vss vss vss vss}}
}

# DC sense mirrors of both halves on four rows, each pair point-symmetric about the array's centre
proc sense_unit {name nets} {
    return [list $name pfet_01v8 4 10 2 $nets 2]
}
set sense_nets [dict create \
    M27 {fpa fpa vdd vdd} M30 {fpb fpb vdd vdd} M28 {fpa senz vdd vdd} M29 {fpa senc vdd vdd} \
    M29b {fpa senc vdd vdd} M31 {fpb senc vdd vdd} M31b {fpb senc vdd vdd} M44 {fpb fzb vdd vdd} \
    D {vdd vdd vdd vdd}]
set sense_grid {
    {M27 M30 M29  M31b M27 M30}
    {M30 M27 M28  D    M30 M27}
    {M27 M30 D    M44  M27 M30}
    {M30 M27 M29b M31  M30 M27}
}
set sense_rows {}
set units [dict create M27 {a b c d e f g h} M30 {a b c d e f g h}]
set dummies 0
foreach line $sense_grid {
    set devices [list [sense_unit Dsense[incr dummies] [dict get $sense_nets D]]]
    foreach device $line {
        if {$device eq "D"} {
            set name Dsense[incr dummies]
        } elseif {[dict exists $units $device]} {
            set letters [dict get $units $device]
            set name $device[lindex $letters 0]
            dict set units $device [lrange $letters 1 end]
        } else {
            set name $device
        }
        lappend devices [sense_unit $name [dict get $sense_nets $device]]
    }
    lappend devices [sense_unit Dsense[incr dummies] [dict get $sense_nets D]]
    lappend sense_rows $devices
}

# Draw the bands
set top 0
foreach {name below above} [list \
    detector $detector_below $detector_above \
    tails $tails_below $tails_above \
    front $front_below [concat $mirror_row $front_above] \
    copy $copy_below $copy_above \
    flip $flip_below $flip_above \
    sense_low [lindex $sense_rows 0] [lindex $sense_rows 1] \
    sense_high [lindex $sense_rows 2] [lindex $sense_rows 3]] {
    set top [expr {[band $name $below $above $top] + $band_gap}]
}

# Draw the attack capacitor beside the bands and take its plates to the detector's channel
puts "drawing the attack capacitor"
set right 0
foreach name [dict keys $bands] {set right [expr {max($right, [dict get $bands $name right])}]}
set stubs [dict get $bands detector stubs]
set cap_right [capacitor Catt 70 70 4 [expr {$right + 8.0}] 6.0 {att vss}]
dict set bands detector stubs $stubs

# Draw the channels
foreach name [dict keys $bands] {
    puts "drawing the channel of $name"
    channel $name
}

# Join a net that reaches more than one band with a spine left of the rows
set spread [dict create]
foreach name [dict keys $bands] {
    dict for {net level} [dict get $bands $name levels] {dict lappend spread $net $level}
}
set spines [dict create]
set x -1.5
foreach net [lsort [dict keys $spread]] {
    set levels [dict get $spread $net]
    if {[llength $levels] < 2} continue
    dict set spines $net $x
    paint_rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$levels] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$levels]
    foreach level $levels {stack $x $level 3 4}
    set x [expr {$x - $spine_pitch}]
}
puts "joined [dict size $spines] nets with spines"

# Draw the tracks
foreach name [dict keys $bands] {
    set reach [dict get $bands $name reach]
    dict for {net level} [dict get $bands $name levels] {
        set xs [dict get $reach $net]
        lappend xs [expr {[lindex $xs 0] + 1.0}]
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        paint_rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.2}]
    }
}

# Label the ports on their first tracks
foreach port {vdd vss inp inn crel env imon ib_rect ib_att ib_rel acquire senz senc} {
    foreach name [dict keys $bands] {
        if {[dict exists $bands $name levels $port]} break
    }
    set level [dict get $bands $name levels $port]
    set x [lindex [dict get $bands $name reach $port] 0]
    box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$level - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$level + 0.2}]]um
    label $port c metal4
}

select top cell
lassign [lmap value [box values] {expr {$value * $unit}}] x1 y1 x2 y2
puts [format "core is %.1f um by %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
select clear

# Write the views before DRC, because a full DRC run leaves the poly resistor without its RPM
# implant in a later GDS
puts "writing $out/core.gds"
cd $out
save core
gds write core.gds

puts "extracting $out/core.spice"
extract style ngspice(si)
extract no all
extract do capacitance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o core.spice
cd $root

# Run the full DRC
select top cell
puts "running Magic DRC"
drc on
drc check
drc catchup
set errors [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
    foreach place [lrange $boxes 0 2] {puts "      at [lmap value $place {expr {$value * $unit}}]"}
}
puts "Magic DRC errors: $errors"

quit -noprompt
