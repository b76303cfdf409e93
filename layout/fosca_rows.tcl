# drawing helpers, all in um
source [file join $root layout fosca_draw.tcl]

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Generated devices are read back from their .mag files, so that the stubs
# land on the contacts whatever sizes the generator is given.
proc shape {def} {
    set scale 0.005
    set section ""
    set sd {}
    set gate {}
    set ring {}
    set well {}
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        set r [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        switch -- $section {
            ndiffc - pdiffc { lappend sd $r }
            polycont { lappend gate $r }
            psubdiff - nsubdiff - psubdiffcont - nsubdiffcont { lappend ring $r }
            nwell { lappend well $r }
        }
    }
    close $file
    return [list sd [lsort -real -index 0 $sd] gate [lindex $gate 0] ring [bounds $ring] well [bounds $well]]
}

proc bounds {rects} {
    if {[llength $rects] == 0} { return {} }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

set kinds {
    n sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}

# One finger with its own guard ring. The gate contact faces the rail, so
# that the source and drain stubs run straight into the channel.
proc generate {kind w l direction} {
    global kinds generated
    set key $kind,$w,$l,$direction
    if {[info exists generated($key)]} { return $generated($key) }
    if {$direction eq "down"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    box values 0 0 0 0
    magic::gencell sky130::[dict get $kinds $kind] scratch w $w l $l nf 1 m 1 {*}$contacts viagl 100 viagr 100
    select cell scratch
    set def [instance list celldef scratch]
    delete
    writeall force $def
    set generated($key) [list $def [shape $def]]
    return $generated($key)
}

# units of every instance
foreach {inst kind w l m d g s} $devices {
    set count [expr {[dict exists $fingers $inst] ? [dict get $fingers $inst] : 1}]
    set unit($inst) [list $kind [expr {$w / double($count)}] $l $d $g $s]
    set units_left($inst) [expr {$m * $count}]
}
foreach {inst like} $dummies {
    lassign $unit($like) kind w l
    set unit($inst) [list $kind $w $l vss vss vss]
    set units_left($inst) 2
}

# placement along the rows
set gap 0.4
set placed {}
foreach {row direction order} $rows {
    set x 0
    set height($row) 0
    set dir($row) $direction
    foreach inst $order {
        lassign $unit($inst) kind w l d g s
        lassign [generate $kind $w $l $direction] def info
        lassign [dict get $info ring] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set x [expr {$cx + $x2 + $gap}]
        set height($row) [expr {max($height($row), $y2 - $y1)}]
        set name [string map {. _} $inst]_$units_left($inst)
        incr units_left($inst) -1
        lappend placed [list $row $name $def $info $d $g $s $cx]
    }
    set length($row) $x
}
foreach inst [array names units_left] {
    if {$units_left($inst) != 0} { error "$inst has $units_left($inst) units not placed" }
}
set row_names [lmap {row direction order} $rows { set row }]

# stubs into each row's channel
array set stubs {}
proc stub {row net x} {
    global stubs
    lappend stubs($row,$net) $x
}
foreach device $placed {
    lassign $device row name def info d g s cx
    set k 0
    foreach r [dict get $info sd] {
        lassign $r a b c e
        stub $row [expr {$k % 2 == 0 ? $s : $d}] [expr {$cx + ($a + $c) / 2.0}]
        incr k
    }
    lassign [dict get $info gate] a b c e
    stub $row $g [expr {$cx + ($a + $c) / 2.0}]
}

# capacitors right of the rows, top plate dropped through an island 1.25 um
# clear of the bottom plate (capm.2b_a)
set plate_gap 1.25
set right 0
foreach row $row_names { set right [expr {max($right, $length($row))}] }
set x [expr {$right + 1.0}]
foreach {inst side top bottom} $capacitors {
    set half [expr {$side / 2.0}]
    set cap_island($inst) [expr {$x + 0.19}]
    set cap_x($inst) [expr {$x + 0.38 + $plate_gap + 0.93 + $half}]
    set cap_via($inst) [expr {$cap_x($inst) + $half - 0.73 + 0.55}]
    set row [dict get $cap_channel $inst]
    stub $row $top $cap_island($inst)
    stub $row $bottom $cap_via($inst)
    set x [expr {$cap_x($inst) + $half + 0.93 + $plate_gap}]
}
set right [expr {$x + 0.5}]

# spines: metal3 verticals left of the rows for supplies and nets of several channels, the
# gate lines between the vss and vdd spines, and a vss shield between later groups
proc class_of {net} {
    set k 0
    foreach group $::groups {
        if {$net in $group} { return $k }
        incr k
    }
    return $k
}
set rest [llength $groups]
foreach key [lsort [array names stubs]] {
    lassign [split $key ,] row net
    lappend rows_of($net) $row
}
for {set k 0} {$k <= $rest} {incr k} { set spine_group($k) {} }
foreach net [lsort [array names rows_of]] {
    if {$net ni {vdd vss} && [llength $rows_of($net)] > 1} { lappend spine_group([class_of $net]) $net }
}
set spines [concat $spine_group($rest) vss $spine_group(0) vdd]
set parted 0
for {set k 1} {$k < $rest} {incr k} {
    if {![llength $spine_group($k)]} { continue }
    if {$parted} { lappend spines vss:$k }
    lappend spines {*}$spine_group($k)
    set parted 1
}
set spine_x0 1.0
foreach net $spines {
    set spine_x($net) [expr {$spine_x0 + 0.8 * [lsearch $spines $net]}]
}
set row_x0 [expr {$spine_x0 + 0.8 * [llength $spines] + 0.6}]
foreach key [array names stubs] {
    set stubs($key) [lmap x $stubs($key) { expr {$x + $row_x0} }]
    lassign [split $key ,] row net
    if {$net in $spines} { lappend stubs($key) $spine_x($net) }
}
foreach name [array names cap_x] {
    foreach array {cap_x cap_island cap_via} { set ${array}($name) [expr {[set ${array}($name)] + $row_x0}] }
}
set right [expr {$right + $row_x0}]
foreach net $ports {
    if {$net in {vdd vss}} { continue }
    set pin_row($net) [lindex $rows_of($net) 0]
    lappend stubs($pin_row($net),$net) 0
}

# tracks, left edge first within each group
set pitch 0.55
proc pack {spans first} {
    global track
    set ends {}
    foreach span [lsort -real -index 2 $spans] {
        lassign $span row net lo hi
        set slot -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.8 < $lo} { set slot $t; break }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends $hi } else { lset ends $slot $hi }
        set track($row,$net) [list [expr {$first + $slot}] $lo $hi]
    }
    return [llength $ends]
}
foreach row $row_names {
    set own_supply($row) [expr {[string index $row 0] eq "n" ? "vss" : "vdd"}]
    for {set k 0} {$k <= $rest} {incr k} { set members($k) {} }
    set reach 0
    foreach key [array names stubs $row,*] {
        set net [lindex [split $key ,] 1]
        set lo [tcl::mathfunc::min {*}$stubs($key)]
        set hi [tcl::mathfunc::max {*}$stubs($key)]
        set reach [expr {max($reach, $hi)}]
        lappend members([class_of $net]) [list $row $net $lo $hi]
    }
    set own $own_supply($row)
    set others [lsearch -all -inline -not -index 1 $members($rest) $own]
    set filled {}
    for {set k 0} {$k < $rest} {incr k} {
        if {[llength $members($k)]} { lappend filled $k }
    }
    if {[llength $others]} { lappend filled $rest }
    set shields($row) {}
    set slot 0
    if {[llength $filled] < 2} {
        set tracks($row) [pack [concat {*}[lmap k [array names members] { set members($k) }]] 0]
        set outer($row) [lindex $filled 0]
        continue
    }

    # the supply track itself is the first shield and spans the channel
    set members($rest) $others
    set track($row,$own) [list -1 $spine_x($own) $reach]
    foreach class $filled {
        if {$slot > 0} {
            lappend shields($row) $slot
            incr slot
        }
        incr slot [pack $members($class) $slot]
    }
    lset track($row,$own) 0 [lindex $shields($row) 0]
    set shields($row) [lrange $shields($row) 1 end]
    set shield_reach($row) $reach
    set tracks($row) $slot
    set outer($row) [lindex $filled end]
}

# the outer tracks of two rows face each other across the channel middle
foreach {lower upper} $row_names {
    if {$outer($lower) ne $outer($upper)} {
        lappend shields($lower) $tracks($lower)
        incr tracks($lower)
        if {![info exists shield_reach($lower)]} {
            set shield_reach($lower) [tcl::mathfunc::max {*}[lmap key [array names track $lower,*] {
                lindex $track($key) 2
            }]]
        }
    }
}

# vertical plan: rail, then pairs of rows facing each other across their channels
set rail 0.6
set rails [list vss 0]
set y $rail
foreach {lower upper} $row_names supply $supplies {
    set base($lower) [expr {$y + 0.9 + $height($lower)}]
    set channel($lower) [expr {$base($lower) + 0.6}]
    set channel($upper) [expr {$channel($lower) + $pitch * ($tracks($lower) + $tracks($upper) - 1)}]
    set base($upper) [expr {$channel($upper) + 0.6}]
    set y [expr {$base($upper) + $height($upper) + 0.9}]
    lappend rails $supply $y
    set y [expr {$y + $rail}]
}
set top $y
proc track_y {row slot} {
    global channel dir pitch
    if {$dir($row) eq "up"} { return [expr {$channel($row) + $pitch * $slot}] }
    return [expr {$channel($row) - $pitch * $slot}]
}
proc rail_below {y} {
    global rails
    set best 0
    foreach {net bottom} $rails { if {$bottom < $y} { set best $bottom } }
    return $best
}
proc rail_above {y} {
    global rails
    foreach {net bottom} $rails { if {$bottom > $y} { return $bottom } }
}


# devices, stubs and ring ties
foreach device $placed {
    lassign $device row name def info d g s cx
    set cx [expr {$cx + $row_x0}]
    lassign [dict get $info ring] x1 y1 x2 y2
    set up [expr {$dir($row) eq "up"}]
    if {$up} { set cy [expr {$base($row) - $y2}] } else { set cy [expr {$base($row) - $y1}] }
    box values $cx $cy $cx $cy
    getcell $def child 0 0 parent $cx $cy
    identify $name
    select clear

    foreach edge [list $x1 [expr {$x2 - 0.17}]] {
        set left [expr {$cx + $edge - 0.03}]
        if {$up} {
            rect m1 $left [expr {[rail_below $cy] + $rail}] [expr {$left + 0.23}] $cy
        } else {
            rect m1 $left $cy [expr {$left + 0.23}] [rail_above $cy]
        }
    }
    if {[dict get $info well] ne {}} {
        lassign [dict get $info well] a b c e
        lappend wells($row) [list [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $e}]]
    }

    set k 0
    foreach r [dict get $info sd] {
        lassign $r a b c e
        set net [expr {$k % 2 == 0 ? $s : $d}]
        set sx [expr {$cx + ($a + $c) / 2.0}]
        set ty [track_y $row [lindex $track($row,$net) 0]]
        if {$up} { set sy [expr {$cy + $e - 0.1}] } else { set sy [expr {$cy + $b + 0.1}] }
        rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $ty
        via1 $sx $ty
        incr k
    }

    lassign [dict get $info gate] a b c e
    set gx [expr {$cx + ($a + $c) / 2.0}]
    if {$up} {
        set gy [expr {$cy + $b - 0.2}]
        rect m1 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] [expr {$cy + $e}]
    } else {
        set gy [expr {$cy + $e + 0.2}]
        rect m1 [expr {$gx - 0.16}] [expr {$cy + $b}] [expr {$gx + 0.16}] $gy
    }
    via1 $gx $gy
    via2 $gx $gy
    set ty [track_y $row [lindex $track($row,$g) 0]]
    rect m3 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $ty
    via2 $gx $ty
}

# one well over each pmos row
foreach row [array names wells] {
    lassign [bounds $wells($row)] a b c e
    rect nwell $a $b $c $e
}

# capacitors
foreach {inst side topnet bottomnet} $capacitors {
    set row [dict get $cap_channel $inst]
    set half [expr {$side / 2.0}]
    set ybottom [track_y $row [lindex $track($row,$bottomnet) 0]]
    set ytop [track_y $row [lindex $track($row,$topnet) 0]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $side l $side nx 1 ny 1 wmin 1 lmin 1
    select cell scratch
    set def [instance list celldef scratch]
    delete
    box values $cap_x($inst) $ybottom $cap_x($inst) $ybottom
    getcell $def child 0 0 parent $cap_x($inst) $ybottom
    identify $inst
    select clear

    set xi $cap_island($inst)
    rect m4 [expr {$xi - 0.19}] [expr {$ybottom - 0.19}] [expr {$cap_x($inst) - $half}] [expr {$ybottom + 0.19}]
    rect m4 [expr {$xi - 0.19}] $ybottom [expr {$xi + 0.19}] $ytop
    rect m3 [expr {$xi - 0.19}] [expr {$ytop - 0.35}] [expr {$xi + 0.19}] [expr {$ytop + 0.35}]
    via3 $xi $ytop
    via2 $xi $ytop
    via2 $cap_via($inst) $ybottom
}

# tracks
foreach key [array names track] {
    lassign [split $key ,] row net
    lassign $track($key) slot lo hi
    set y [track_y $row $slot]
    rect m2 [expr {max(0, $lo - 0.185)}] [expr {$y - 0.185}] [expr {$hi + 0.185}] [expr {$y + 0.185}]
}

# extra supply tracks that part the groups
foreach row $row_names {
    set net $own_supply($row)
    foreach slot $shields($row) {
        set y [track_y $row $slot]
        rect m2 [expr {$spine_x($net) - 0.185}] [expr {$y - 0.185}] [expr {$shield_reach($row) + 0.185}] [expr {$y + 0.185}]
        via2 $spine_x($net) $y
    }
}

# spines, tied to every rail of a supply
foreach net $spines {
    set sx $spine_x($net)
    if {[string match vss:* $net]} {
        foreach {supply bottom} $rails {
            if {$supply eq "vss"} { via2 $sx [expr {$bottom + $rail / 2.0}] }
        }
        rect m3 [expr {$sx - 0.185}] 0 [expr {$sx + 0.185}] $top
        continue
    }
    set ys {}
    foreach row $row_names {
        if {[info exists track($row,$net)]} {
            set y [track_y $row [lindex $track($row,$net) 0]]
            via2 $sx $y
            lappend ys $y
        }
    }
    foreach {supply bottom} $rails {
        if {$supply eq $net} {
            set y [expr {$bottom + $rail / 2.0}]
            via2 $sx $y
            lappend ys $y
        }
    }
    rect m3 [expr {$sx - 0.185}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.185}] [tcl::mathfunc::max {*}$ys]
}

# supply rails
foreach {supply bottom} $rails {
    set y1 [expr {$bottom + $rail}]
    rect m1 0 $bottom $right $y1
    rect m2 0 $bottom $right $y1
    rect via1 0.1 [expr {$bottom + 0.17}] [expr {$right - 0.1}] [expr {$y1 - 0.17}]
}

# ports in the order of the subcircuit
set index 1
foreach net $ports {
    switch -- $net {
        vdd { pin vdd $index m2 0 [expr {$top - $rail}] $right $top }
        vss { pin vss $index m2 0 0 $right $rail }
        default {
            set y [track_y $pin_row($net) [lindex $track($pin_row($net),$net) 0]]
            pin $net $index m2 0 [expr {$y - 0.185}] 0.4 [expr {$y + 0.185}]
        }
    }
    incr index
}

puts "$cell size: [format %.3f $right] x [format %.3f $top] um"
writeall force
gds write $cell.gds
quit -noprompt
