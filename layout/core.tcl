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

# Grid of stub columns. The nfet row uses even columns and the pfet row odd ones, so stubs from
# the two rows never meet inside the channel.
set pitch 0.8
set track_pitch 0.9
set stubs {}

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

# Draw one transistor in a row. side is 1 below the channel and -1 above it.
proc transistor {name model w l nf left edge side nets} {
    lassign $nets gate drain source bulk
    set parity [expr {$side > 0 ? 0 : 1}]
    if {$side > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 full_metal 1 {*}$contacts
    set cell [shapes [instance list celldef $name]]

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

# Draw the env resistor on its side, ends and ring to the channel
proc resistor {name w l left edge nets} {
    lassign $nets first second body
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l wmax $w guard 1 full_metal 1
    set cell [shapes [instance list celldef $name]]
    select cell $name
    rotate 90
    lassign [lmap value [box values] {expr {$value * $::unit}}] sx1 sy1
    select clear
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

# Draw the attack capacitor array and bring both plates to the channel
proc capacitor {name w l columns rows left middle nets} {
    lassign $nets top bottom
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l nx $columns ny $rows
    set cell [shapes [instance list celldef $name]]
    lassign [dict get $cell bbox] bx1 by1
    lassign [bounds [dict get $cell metal3]] mx1 my1 mx2 my2
    set dx [expr {$left - $mx1}]
    set dy [expr {$middle - ($my1 + $my2) / 2.0}]
    place $name [expr {$dx + $bx1}] [expr {$dy + $by1}]
    lassign [bounds [shift [dict get $cell metal3] $dx $dy]] mx1 my1 mx2 my2

    # Join the bottom plates above the array
    set above [expr {$my2 + 1.5}]
    set xs {}
    foreach cut [shift [dict get $cell via3] $dx $dy] {
        set x [centre_x $cut]
        if {[lsearch -real $xs $x] < 0} {lappend xs $x}
    }
    foreach x $xs {
        paint_rect m4 [expr {$x - 0.2}] [expr {$my2 - 1.0}] [expr {$x + 0.2}] $above
    }
    set bottom_x [expr {$mx1 - 3.0}]
    paint_rect m4 $bottom_x [expr {$above - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$above + 0.2}]
    stack $bottom_x $above 3 4
    stub $bottom $bottom_x $above

    # Join the top plates below the array
    set below [expr {$my1 - 1.5}]
    set xs {}
    foreach contact [shift [dict get $cell mimcapcontact] $dx $dy] {
        set x [centre_x $contact]
        if {[lsearch -real $xs $x] < 0} {lappend xs $x}
    }
    foreach x $xs {
        paint_rect m4 [expr {$x - 0.25}] $below [expr {$x + 0.25}] [expr {$my1 + 1.0}]
    }
    set top_x [expr {$mx1 - 2.0}]
    paint_rect m4 $top_x [expr {$below - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$below + 0.2}]
    stack $top_x $below 3 4
    stub $top $top_x $below
}

# Draw a row from its table
proc row {devices edge side gap} {
    set x 0
    foreach device $devices {
        lassign $device name model w l nf nets
        if {$model eq "res_high_po"} {
            set x [resistor $name $w $l $x $edge $nets]
        } else {
            set x [transistor $name $model $w $l $nf $x $edge $side $nets]
        }
        puts "  $name"
        set x [expr {$x + $gap}]
    }
    return $x
}

# Channel tracks and the stubs that reach them
proc channel {order bottom} {
    set y $bottom
    set levels {}
    foreach net $order {
        dict set levels $net $y
        set y [expr {$y + $::track_pitch}]
    }
    set reach {}
    foreach stub $::stubs {
        lassign $stub net x y
        if {![dict exists $levels $net]} {error "net $net has no track"}
        set level [dict get $levels $net]
        paint_rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $level
        stack $x $level 3 4
        dict lappend reach $net $x
    }
    set ::reach $reach
    foreach net [dict keys $reach] {
        set xs [dict get $reach $net]
        lappend xs [expr {[lindex $xs 0] + 1.0}]
        set level [dict get $levels $net]
        paint_rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.2}]
    }
    return $levels
}

# Rows below and above the channel. Each entry is name, device, w of one finger, l, nf and the nets
# of gate, drain, source and bulk (for the resistor, its two ends and body). The schematic's W is w
# times nf. Matched groups are split into units that are placed symmetrically, with a tied-off
# dummy at each end.
set nfet_row {
    {Dcopy1  nfet_01v8 2 10 1 {vss vss vss vss}}
    {M4a     nfet_01v8 2 10 1 {inp inp vss vss}}
    {M5a     nfet_01v8 2 10 1 {inp sum vss vss}}
    {M10a    nfet_01v8 2 10 1 {inn inn vss vss}}
    {M11a    nfet_01v8 2 10 1 {inn sum vss vss}}
    {M11b    nfet_01v8 2 10 1 {inn sum vss vss}}
    {M10b    nfet_01v8 2 10 1 {inn inn vss vss}}
    {M5b     nfet_01v8 2 10 1 {inp sum vss vss}}
    {M4b     nfet_01v8 2 10 1 {inp inp vss vss}}
    {Dcopy2  nfet_01v8 2 10 1 {vss vss vss vss}}
    {M1      nfet_01v8 5 2 1 {ib_rect ib_rect vss vss}}
    {M2      nfet_01v8 5 2 1 {ib_rect pb vss vss}}
    {M6      nfet_01v8 12 0.6 1 {inp ga vss vss}}
    {M8      nfet_01v8 4 0.15 1 {ga vdd inp vss}}
    {M12     nfet_01v8 12 0.6 1 {inn gb vss vss}}
    {M14     nfet_01v8 4 0.15 1 {gb vdd inn vss}}
    {Dlog1   nfet_01v8 10 0.5 1 {vss vss vss vss}}
    {Mlog    nfet_01v8 10 0.5 6 {irect irect vss vss}}
    {Dlog2   nfet_01v8 10 0.5 1 {vss vss vss vss}}
    {Matt_in nfet_01v8 2 4 2 {ib_att ib_att vss vss}}
    {Matt_cp nfet_01v8 2 4 1 {ib_att pbias vss vss}}
    {Mn1a    nfet_01v8 1 16 1 {n1 n1 vss vss}}
    {Mn1b    nfet_01v8 1 16 1 {n1 att vss vss}}
    {Mclr_att nfet_01v8 2 0.5 1 {acq_b att vss vss}}
    {Mn2d    nfet_01v8 2 16 1 {n2 n2 vss vss}}
    {Mn2m    nfet_01v8 2 16 1 {n2 chg_p vss vss}}
    {Mrel_in nfet_01v8 2 4 10 {ib_rel ib_rel vss vss}}
    {Mrel    nfet_01v8 2 4 1 {ib_rel crel vss vss}}
    {Mclr    nfet_01v8 2 0.5 1 {acq_b crel vss vss}}
    {Minv_n  nfet_01v8 0.5 0.15 1 {acquire acq_b vss vss}}
    {Renv    res_high_po 1 90 1 {env crel vss}}
}
set pfet_row {
    {M3      pfet_01v8 10 1 1 {pb pb vdd vdd}}
    {M7      pfet_01v8 20 2 1 {pb ga vdd vdd}}
    {M13     pfet_01v8 20 2 1 {pb gb vdd vdd}}
    {Dout1   pfet_01v8 2 0.5 2 {vdd vdd vdd vdd}}
    {M16a    pfet_01v8 2 0.5 2 {sum sum vdd vdd}}
    {M17a    pfet_01v8 2 0.5 2 {sum irect vdd vdd}}
    {M18a    pfet_01v8 2 0.5 2 {sum imon vdd vdd}}
    {M18b    pfet_01v8 2 0.5 2 {sum imon vdd vdd}}
    {M17b    pfet_01v8 2 0.5 2 {sum irect vdd vdd}}
    {M16b    pfet_01v8 2 0.5 2 {sum sum vdd vdd}}
    {Dout2   pfet_01v8 2 0.5 2 {vdd vdd vdd vdd}}
    {Mpb     pfet_01v8 2 2 5 {pbias pbias vdd vdd}}
    {Mt1     pfet_01v8 2 2 30 {pbias t1s vdd vdd}}
    {Ms1     pfet_01v8 2 0.15 1 {acq_b t1 t1s vdd}}
    {Mp1a    pfet_01v8 4 1 16 {irect n1 t1 t1}}
    {Mp1b    pfet_01v8 4 1 16 {att att t1 t1}}
    {Mt2     pfet_01v8 2 2 40 {pbias t2s vdd vdd}}
    {Ms2     pfet_01v8 2 0.15 1 {acq_b t2 t2s vdd}}
    {Mp2h    pfet_01v8 4 1 16 {crel n2 t2 t2}}
    {Mp2a    pfet_01v8 4 1 16 {att chg_p t2 t2}}
    {Mp2d    pfet_01v8 1 1 1 {chg_p chg_p vdd vdd}}
    {Mchg    pfet_01v8 1 1 16 {chg_p crel vdd vdd}}
    {Minv_p  pfet_01v8 1 0.15 1 {acquire acq_b vdd vdd}}
}

# Tracks from the nfet row up, with the nets of each row nearest to it
set order {
    vss ib_rect inp inn ga gb sum ib_att ib_rel n1 n2 irect att crel env acq_b acquire
    chg_p pbias pb imon t1s t1 t2s t2 vdd
}
set channel_bottom 2.0
set channel_top [expr {$channel_bottom + ([llength $order] - 1) * $track_pitch}]

# Draw the rows
puts "drawing the nfet row"
set nfet_right [row $nfet_row 0 1 0.6]
puts "drawing the pfet row"
set pfet_right [row $pfet_row [expr {$channel_top + 2.0}] -1 1.2]

# Draw the attack capacitors beside the detector
puts "drawing the attack capacitors"
capacitor Catt 35 35 2 2 [expr {max($nfet_right, $pfet_right) + 5.0}] [expr {($channel_bottom + $channel_top) / 2.0}] {att vss}

# Draw the channel
puts "drawing [llength $stubs] stubs and [llength $order] tracks"
set levels [channel $order $channel_bottom]

# Label the ports on their tracks
foreach port {vdd vss inp inn crel env imon ib_rect ib_att ib_rel acquire} {
    set level [dict get $levels $port]
    set x [lindex [dict get $reach $port] 0]
    box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$level - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$level + 0.2}]]um
    label $port c metal4
}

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
