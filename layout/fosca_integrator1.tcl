set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set own [file join $out fosca_integrator1]
file mkdir $own
foreach old [glob -nocomplain -directory $own *.mag] {
    file delete $old
}
file delete -force [file join $out fosca_integrator1.mag] [file join $out fosca_integrator1.gds]
addpath $out
cd $own

units microns
drc off
snap internal

# drawing helpers, all in um
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {level x y} {
    set x [grid $x]
    set y [grid $y]
    switch $level {
        1 { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
        2 { square m2 $x $y 0.185; square m3 $x $y 0.185; square via2 $x $y 0.14 }
        3 { square m3 $x $y 0.19; square m4 $x $y 0.19; square via3 $x $y 0.16 }
        4 { square m4 $x $y 0.59; square m5 $x $y 0.8; square via4 $x $y 0.59 }
    }
}

proc label_on {name layer x1 y1 x2 y2 {index 0}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# kit devices, generated once each and renamed with the block's prefix
proc device {name gen args} {
    load fosca_integrator1_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::$gen scratch {*}$args
    select cell scratch
    set def [instance list celldef scratch]
    delete
    cellname rename $def fosca_integrator1_$name
    return fosca_integrator1_$name
}

proc place {def x y {name ""}} {
    box values $x $y $x $y
    getcell $def child 0 0 parent $x $y
    if {$name ne ""} {
        identify $name
    }
    select clear
}

set sw_n [device sw_n sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 m 1 guard 1 viagb 100 viagt 100]
set sw_p [device sw_p sky130_fd_pr__pfet_01v8_lvt w 7 l 0.35 nf 2 m 1 guard 1 viagb 100 viagt 100]
set gate_n [device gate_n sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 m 1 guard 1 viagb 100 viagt 0]
set gate_p [device gate_p sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 m 1 guard 1 viagb 0 viagt 100]
set unit [device mim_unit sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 nx 1 ny 1 bconnect 0]

# row cells share one height, with m1 rails
set row_height 10.54
set rail 0.38

proc rails {width} {
    rect m1 0 0 $width $::rail
    rect m1 0 [expr {$::row_height - $::rail}] $width $::row_height
    label_on vdd m1 0 [expr {$::row_height - $::rail}] $width $::row_height 1
    label_on vss m1 0 0 $width $::rail 2
}

# transmission gate: pins a, on, onb and b leave through the top edge on m2
set sw_width 6.8
set sw_pins {on 1.2 a 2.54 onb 4.3 b 6.2}
set sw_ports {a 3 b 4 on 5 onb 6}
load fosca_sc_switch -silent
set xn 1.2
set yn 3.1
set xp 4.3
set yp 5.94
place $sw_n $xn $yn xn
place $sw_p $xp $yp xp
rails $sw_width
set ya 4.4
set yb 2.8
foreach x [list [expr {$xn - 0.22}] [expr {$xp - 0.64}] [expr {$xp + 0.64}]] {
    via 1 $x $ya
}
hwire m2 [expr {$xn - 0.38}] [expr {$xp + 0.8}] $ya 0.32
foreach x [list [expr {$xn + 0.22}] $xp] {
    via 1 $x $yb
}
hwire m2 [expr {$xn + 0.06}] 6.36 $yb 0.32
rect m1 [expr {$xp - 0.475}] [expr {$yp + 3.705}] [expr {$xp + 0.475}] [expr {$yp + 3.935}]
via 1 $xn [expr {$yn + 2.335}]
via 1 $xp [expr {$yp + 3.88}]

# unused lower gate contacts, widened to the m1 minimum area
rect m1 [expr {$xp - 0.475}] [expr {$yp - 3.935}] [expr {$xp + 0.475}] [expr {$yp - 3.705}]
rect m1 [expr {$xn - 0.3}] [expr {$yn - 2.39}] [expr {$xn + 0.3}] [expr {$yn - 2.16}]
set starts [list on [expr {$yn + 2.335}] a $ya onb [expr {$yp + 3.88}] b $yb]
foreach {pin x} $sw_pins {
    vwire m2 $x [dict get $starts $pin] $row_height 0.3
    label_on $pin m2 [expr {$x - 0.15}] [expr {$row_height - 0.3}] [expr {$x + 0.15}] $row_height \
        [dict get $sw_ports $pin]
}

# dac select: nand2 of a and b into outb, inverter into out
set sel_width 8.2
set sel_pins {a 0.6 outb 1.82 b 4.75 out 6.62}
set sel_ports {a 3 b 4 out 5 outb 6}
load fosca_dac_select -silent
set c1 1.6
set c2 4.0
set c3 6.4
set yn 2.1
set yp 7.395
foreach {name x} [list a $c1 b $c2 i $c3] {
    place $gate_n $x $yn n$name
    place $gate_p $x $yp p$name
    rect m1 [expr {$x - 0.145}] [expr {$yn + 1.16}] [expr {$x + 0.145}] [expr {$yp - 2.205}]
    rect m1 [expr {$x - 0.3}] [expr {$yn - 1.39}] [expr {$x + 0.3}] [expr {$yn - 1.16}]
    rect m1 [expr {$x - 0.3}] [expr {$yp + 2.205}] [expr {$x + 0.3}] [expr {$yp + 2.435}]
}
rect nwell [expr {$c1 - 1.055}] [expr {$yp - 3.095}] [expr {$c3 + 1.055}] [expr {$yp + 3.095}]
rails $sel_width

# series node
rect m1 [expr {$c1 + 0.105}] [expr {$yn - 0.115}] [expr {$c2 - 0.105}] [expr {$yn + 0.115}]

# supplies from the strips
foreach x [list [expr {$c2 + 0.22}] [expr {$c3 - 0.22}]] {
    via 1 $x [expr {$yn - 0.5}]
    via 1 $x 0.24
    vwire m2 $x 0.24 [expr {$yn - 0.5}] 0.26
}
foreach x [list [expr {$c1 - 0.22}] [expr {$c2 + 0.22}] [expr {$c3 - 0.22}]] {
    via 1 $x [expr {$yp + 0.5}]
    via 1 $x [expr {$row_height - 0.24}]
    vwire m2 $x [expr {$yp + 0.5}] [expr {$row_height - 0.24}] 0.26
}

# nand output
set y_outb 3.75
via 1 [expr {$c1 - 0.22}] $yn
via 1 [expr {$c1 + 0.22}] $yp
via 1 [expr {$c2 - 0.22}] $yp
vwire m2 [expr {$c1 - 0.22}] $yn $y_outb 0.26
vwire m2 [expr {$c1 + 0.22}] $y_outb $row_height 0.26
vwire m2 [expr {$c2 - 0.22}] $y_outb $yp 0.26
hwire m2 [expr {$c1 - 0.37}] [expr {$c3 - 0.29}] $y_outb 0.32
rect m1 [expr {$c3 - 0.61}] [expr {$y_outb - 0.16}] $c3 [expr {$y_outb + 0.16}]
via 1 [expr {$c3 - 0.45}] $y_outb

# inputs and inverter output
set y_a 4.15
set y_b 4.55
rect m1 0.44 [expr {$y_a - 0.16}] $c1 [expr {$y_a + 0.16}]
via 1 0.6 $y_a
vwire m2 0.6 $y_a $row_height 0.26
rect m1 $c2 [expr {$y_b - 0.16}] 4.91 [expr {$y_b + 0.16}]
via 1 4.75 $y_b
vwire m2 4.75 $y_b $row_height 0.26
via 1 [expr {$c3 + 0.22}] $yn
via 1 [expr {$c3 + 0.22}] $yp
vwire m2 [expr {$c3 + 0.22}] $yn $row_height 0.26
foreach {pin x} $sel_pins {
    label_on $pin m2 [expr {$x - 0.13}] [expr {$row_height - 0.3}] [expr {$x + 0.13}] $row_height \
        [dict get $sel_ports $pin]
}

# top cell
load fosca_integrator1 -silent
box values 0 0 0 0

# stubs into the bus: net, x, start y, and m2 from below or m4 from above
set stubs {}
proc stub {net x y side} {
    lappend ::stubs [list $net [grid $x] [grid $y] $side]
}

# leaf cells drawn by their own scripts, with ports renamed to the nets here
set leaves {
    fosca_bias_branch {}
    fosca_ota_cmfb {outp outn outn outp pre p1r preb p1rb xfer p2 xferb p2b}
    fosca_ota_amp {inp sump inn sumn outp outn outn outp}
}
set instances {fosca_bias_branch xbias fosca_ota_cmfb xcmfb fosca_ota_amp xamp}
set leaf_pins {}
foreach {cell rename} $leaves {
    if {![file exists [file join $out $cell.mag]]} {
        continue
    }
    load $cell -silent
    box values 0 0 0 0
    select top cell
    set bbox [box values]
    set pins {}
    for {set i 1} {$i <= [port last]} {incr i} {
        set name [port $i name]
        findlabel $name
        set rect [box values]
        select area labels
        set layer [setlabel layer]
        select clear
        set net $name
        if {[dict exists $rename $name]} {
            set net [dict get $rename $name]
        }
        lappend pins [list $name $net $layer {*}$rect]
    }
    dict set leaf_pins $cell [list $bbox $pins]
}
load fosca_integrator1 -silent
box values 0 0 0 0

# row: dac selects, the fourteen switches, then bias branch, cmfb and amplifier
set switches {
    xsip inp botp p1d p1db
    xsin inn botn p1d p1db
    xsrpp refp botp selp selpb
    xsrnp refn botp seln selnb
    xsrnn refn botn selp selpb
    xsrpn refp botn seln selnb
    xscp topp vcm p1 p1b
    xscn topn vcm p1 p1b
    xstp topp sump p2 p2b
    xstn topn sumn p2 p2b
    xrop outp vcm rst rstb
    xron outn vcm rst rstb
    xrsp sump vcm rst rstb
    xrsn sumn vcm rst rstb
}
set selects {
    xselp p2d y selp selpb
    xseln p2d yb seln selnb
}
set x 3.0
set row_start $x
foreach {name a b sel selb} $selects {
    place fosca_dac_select $x 0 $name
    foreach {pin px} $sel_pins net [list $a $selb $b $sel] {
        stub $net [expr {$x + $px}] $row_height below
    }
    stub vdd [expr {$x + 3.0}] [expr {$row_height - 0.19}] below
    via 1 [expr {$x + 3.0}] [expr {$row_height - 0.19}]
    via 1 [expr {$x + 3.0}] 0.19
    set x [expr {$x + $sel_width}]
}
foreach {name a b on onb} $switches {
    place fosca_sc_switch $x 0 $name
    foreach {pin px} $sw_pins net [list $on $a $onb $b] {
        stub $net [expr {$x + $px}] $row_height below
    }
    stub vdd [expr {$x + 3.42}] [expr {$row_height - 0.19}] below
    via 1 [expr {$x + 3.42}] [expr {$row_height - 0.19}]
    via 1 [expr {$x + 3.42}] 0.19
    set x [expr {$x + $sw_width}]
}

# m2 vss strap under the row, broken where a leaf cell brings its own rail
set strap_from 1.0

# leaf pins leave sideways, the highest nearest the cell, then turn up to the bus; the
# summing nodes, outputs and bias lines get wider gaps with a vss shield in the middle,
# because their jogs run beside their neighbours all the way up to the bus, and a few
# femtofarads from en or enb kick a gate line by tens of millivolts at every switch-on
set jog 0.7
set quiet 1.4
set sensitive {sump sumn outp outn vbn vbp vcasn vcasp vrep cmfb iref}
proc jog_offsets {pins} {
    set offsets {}
    set offset 0.0
    set previous ""
    foreach pin [lsort -real -decreasing -index 4 $pins] {
        set net [lindex $pin 1]
        set offset [expr {$offset + $::jog}]
        set shield ""
        if {$net in $::sensitive || $previous in $::sensitive} {
            set offset [expr {$offset + $::quiet}]
            if {$previous ne ""} {
                set shield [expr {$offset - ($::jog + $::quiet) / 2.0}]
            }
        }
        lappend offsets [list $pin $offset $shield]
        set previous $net
    }
    return $offsets
}
proc span {offsets} {
    return [expr {[llength $offsets] ? [lindex $offsets end 1] : 0.0}]
}
set row_top $row_height
foreach {cell rename} $leaves {
    set x [expr {$x + 2.0}]
    if {![dict exists $leaf_pins $cell]} {
        puts "$cell is not drawn yet: its place is marked and left empty"
        rect comment $x 0 [expr {$x + 40.0}] $row_height
        label_on place_for_$cell comment $x 0 [expr {$x + 40.0}] $row_height
        set x [expr {$x + 40.0}]
        continue
    }
    lassign [dict get $leaf_pins $cell] bbox pins
    lassign $bbox bx1 by1 bx2 by2
    set left {}
    set right {}
    set top {}
    foreach pin $pins {
        lassign $pin name net layer x1 y1 x2 y2
        if {$name eq "vdd" || $name eq "vss"} {
            continue
        }
        if {$x1 <= $bx1 + 0.01} {
            lappend left $pin
        } elseif {$x2 >= $bx2 - 0.01} {
            lappend right $pin
        } elseif {$y2 >= $by2 - 0.01} {
            lappend top $pin
        } else {
            error "$cell: pin $name is not on the left, right or top edge"
        }
    }
    set left [jog_offsets $left]
    set right [jog_offsets $right]
    set dx [expr {$x + [span $left] + 1.0 - $bx1}]
    set dy [expr {-$by1}]
    place $cell $dx $dy [dict get $instances $cell]
    rect m2 $strap_from 0 [expr {$bx1 + $dx}] 0.6
    set strap_from [expr {$bx2 + $dx}]
    set row_top [expr {max($row_top, $by2 + $dy)}]
    foreach side {left right} sign {-1 1} edge [list [expr {$bx1 + $dx}] [expr {$bx2 + $dx}]] {
        foreach item [set $side] {
            lassign $item pin offset shield
            lassign $pin name net layer x1 y1 x2 y2
            set jx [expr {$edge + $sign * $offset}]
            set py [expr {($y1 + $y2) / 2.0 + $dy}]

            # the shield starts above this pin's stub, which passes under it
            if {$shield ne ""} {
                stub vss [expr {$edge + $sign * $shield}] [expr {$py + 0.5}] below
            }
            set inner [expr {$sign < 0 ? $x2 + $dx : $x1 + $dx}]
            switch $layer {
                metal2 {
                    hwire m2 $inner [expr {$jx + $sign * 0.15}] $py 0.2
                }
                metal1 {
                    hwire m1 $inner [expr {$jx + $sign * 0.16}] $py 0.23
                    via 1 $jx $py
                }
                default {
                    error "$cell: pin $name is on $layer"
                }
            }
            stub $net $jx [expr {$py - 0.1}] below
        }
    }
    foreach pin $top {
        lassign $pin name net layer x1 y1 x2 y2
        set px [expr {($x1 + $x2) / 2.0 + $dx}]
        switch $layer {
            metal2 { }
            metal1 { via 1 $px [expr {$y2 + $dy - 0.16}] }
            default { error "$cell: pin $name is on $layer" }
        }
        stub $net $px [expr {$y2 + $dy}] below
    }

    # supplies: the top rail rises to the bus, the bottom rail joins the m2 strap; both
    # rails are taken to span the cell
    foreach pin $pins {
        lassign $pin name net layer x1 y1 x2 y2
        if {$name ne "vdd" && $name ne "vss"} {
            continue
        }
        set taken {}
        foreach other $top {
            lappend taken [expr {([lindex $other 3] + [lindex $other 5]) / 2.0}]
        }
        if {$y2 >= $by2 - 0.01} {
            foreach f {0.1 0.5 0.9} {
                set sx [expr {$bx1 + $f * ($bx2 - $bx1)}]
                foreach t $taken {
                    if {abs($t - $sx) < 1.0} {
                        set sx [expr {$t + 1.0}]
                    }
                }
                set sy [expr {($y1 + $y2) / 2.0 + $dy}]
                if {$layer eq "metal1"} {
                    via 1 [expr {$sx + $dx}] $sy
                } elseif {$layer ne "metal2"} {
                    error "$cell: rail $name is on $layer"
                }
                stub $name [expr {$sx + $dx}] $sy below
            }
        } elseif {$y1 <= $by1 + 0.01} {
            if {$name ne "vss"} {
                error "$cell: the bottom rail is $name, the row expects vss"
            }
            if {$layer ne "metal2"} {
                error "$cell: rail $name is on $layer, the strap is on metal2"
            }
        } else {
            error "$cell: rail $name is not at the top or bottom edge"
        }
    }
    set x [expr {$bx2 + $dx + [span $right] + 1.0}]
}
set row_end [expr {$x + 1.0}]
rect m2 $strap_from 0 $row_end 0.6

# mim array: 5 x 4 units in common centroid inside a ring of dummies, all 18.89 x 17.43 apart
set pattern {
    {ci_p ci_n ci_p ci_n ci_p}
    {ci_n cs_p ci_p cs_n ci_n}
    {ci_n cs_n ci_p cs_p ci_n}
    {ci_p ci_n ci_p ci_n ci_p}
}
set plates {cs_p {topp botp} cs_n {topn botn} ci_p {sump outp} ci_n {sumn outn}}
set half_x 6.445
set half_y 5.715
set pitch_x 18.89
set pitch_y 17.43
set bus_pitch 1.0

# the bias lines lie between vdd and vss, away from the unit enables and the clocks, and
# vcm parts the summing nodes; these three shields run the whole width of the bus
set bus_nets {
    en enb vdd iref vbn vbp vcasn vcasp vrep vss
    pd full p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb y yb selp selpb seln selnb
    refn refp cmfb outp inp botp topp sump vcm sumn topn botn inn outn
}
set shields {vdd vss vcm}
set bus_y0 [expr {$row_top + 2.0}]
set track {}
set k 0
foreach net $bus_nets {
    dict set track $net [expr {$bus_y0 + $k * $bus_pitch}]
    incr k
}
set bus_top [expr {$bus_y0 + ($k - 1) * $bus_pitch}]
set array_x [expr {$row_start + 16.0}]
set array_y [expr {$bus_top + 2.5 + $half_y}]
proc centre {i j} {
    return [list [expr {$::array_x + $i * $::pitch_x}] [expr {$::array_y + $j * $::pitch_y}]]
}

# via4 cannot sit on a cap contact, so each top plate steps out on m4 to a via4 at its left
proc plate_via {cx cy} {
    rect m4 [expr {$cx - 6.84}] [expr {$cy - 0.59}] [expr {$cx - 6.0}] [expr {$cy + 0.59}]
    via 4 [expr {$cx - 6.84}] $cy
}

# units and dummies
set column_nets {}
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        lassign [centre $i $j] cx cy
        if {$i == 0 || $i == 6 || $j == 0 || $j == 5} {
            place $unit $cx $cy dummy_${i}_$j
            plate_via $cx $cy
            continue
        }
        set kind [lindex $pattern [expr {4 - $j}] [expr {$i - 1}]]
        place $unit $cx $cy ${kind}_${i}_$j
        plate_via $cx $cy
        dict lappend column_nets $i [lindex [dict get $plates $kind] 0]
    }
}

# dummies: bottom plates joined in m3, top plates in m5, both tied to vss
for {set i 0} {$i < 7} {incr i} {
    foreach j {0 5} {
        lassign [centre $i $j] cx cy
        if {$i < 6} {
            rect m3 [expr {$cx + $half_x}] [expr {$cy - 2.0}] [expr {$cx + $pitch_x - $half_x}] [expr {$cy + 2.0}]
        }
    }
}
for {set j 0} {$j < 5} {incr j} {
    foreach i {0 6} {
        lassign [centre $i $j] cx cy
        rect m3 [expr {$cx - 2.0}] [expr {$cy + $half_y}] [expr {$cx + 2.0}] [expr {$cy + $pitch_y - $half_y}]
    }
}
lassign [centre 0 0] x0 y0
lassign [centre 6 5] x6 y5
hwire m5 [expr {$x0 - 7.64}] [expr {$x6 - 6.04}] $y0 1.6
hwire m5 [expr {$x0 - 7.64}] [expr {$x6 - 6.04}] $y5 1.6
vwire m5 [expr {$x0 - 6.84}] $y0 $y5 1.6
vwire m5 [expr {$x6 - 6.84}] $y0 $y5 1.6
set x [expr {$x6 - $pitch_x / 2.0}]
via 3 $x $y0
via 4 $x $y0
vwire m4 $x [dict get $track vss] $y0 0.6
stub vss $x $y0 above

# top plates: an m5 stub from each unit to an m4 track in the channel on its column's left
dict for {i nets} $column_nets {
    set nets [lsort -unique $nets]
    set n [llength $nets]
    lassign [centre $i 0] cx
    set channel [expr {$cx - $pitch_x / 2.0 - 0.6}]
    set tracks {}
    set slots [expr {$n == 2 ? {-1.5 1.5} : $n == 1 ? {0.0} : {-1.5 0.0 1.5}}]
    foreach net $nets slot $slots {
        dict set tracks $net [expr {$channel + $slot}]
    }
    set highest {}
    for {set j 1} {$j < 5} {incr j} {
        set kind [lindex $pattern [expr {4 - $j}] [expr {$i - 1}]]
        set net [lindex [dict get $plates $kind] 0]
        set tx [dict get $tracks $net]
        lassign [centre $i $j] cx cy
        via 4 $tx $cy
        hwire m5 $tx [expr {$cx - 6.84}] $cy 1.6
        dict set highest $net $cy
    }
    dict for {net tx} $tracks {
        vwire m4 $tx [dict get $track $net] [dict get $highest $net] 0.4
        stub $net $tx [dict get $highest $net] above
    }
}

# bottom plates: an m3 stub from each unit down to an m2 track in the channel below its
# row, and four m4 risers on the left that take them down to the bus; each net keeps its
# own slot, so that the two outputs are never neighbours
set bottom_order {outp botp botn outn}
set risers {}
foreach net $bottom_order m {0 1 2 3} {
    lassign [centre 0 0] cx
    dict set risers $net [expr {$cx - $half_x - 2.5 - $m * 1.2}]
}
set riser_top {}
for {set j 1} {$j < 5} {incr j} {
    lassign [centre 0 [expr {$j - 1}]] cx cy
    set base [expr {$cy + $half_y + 1.5}]
    set last {}
    for {set i 1} {$i < 6} {incr i} {
        set kind [lindex $pattern [expr {4 - $j}] [expr {$i - 1}]]
        set net [lindex [dict get $plates $kind] 1]
        set ty [expr {$base + [lsearch $bottom_order $net]}]
        lassign [centre $i $j] ux uy
        vwire m3 $ux $ty [expr {$uy - $half_y + 0.1}] 0.4
        via 2 $ux $ty
        dict set last $net $ux
    }
    dict for {net ux} $last {
        set ty [expr {$base + [lsearch $bottom_order $net]}]
        set rx [dict get $risers $net]
        hwire m2 $rx $ux $ty 0.5
        via 2 $rx $ty
        via 3 $rx $ty
        square m3 $rx $ty 0.25
        if {![dict exists $riser_top $net] || [dict get $riser_top $net] < $ty} {
            dict set riser_top $net $ty
        }
    }
}
dict for {net rx} $risers {
    vwire m4 $rx [dict get $track $net] [dict get $riser_top $net] 0.6
    stub $net $rx [dict get $riser_top $net] above
}

# bus: one m3 track a net, fed by m2 from below and m4 from above
set ports {vdd vss inp inn refp refn vcm y yb outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full iref pd}
set reach {}
foreach s $stubs {
    lassign $s net sx sy side
    if {![dict exists $track $net]} {
        error "no bus track for $net"
    }
    set ty [dict get $track $net]
    if {$side eq "below"} {
        vwire m2 $sx $sy $ty 0.3
        via 2 $sx $ty
    } else {
        via 3 $sx $ty
    }
    dict lappend reach $net $sx
}

# vss reaches its track from the strap at the left end
vwire m2 1.5 0.3 [dict get $track vss] 0.3
via 2 1.5 [dict get $track vss]
dict lappend reach vss 1.5

set widest 0.0
dict for {net xs} $reach {
    set widest [tcl::mathfunc::max $widest {*}$xs]
}
foreach net $shields {
    dict lappend reach $net $widest
}
foreach net $bus_nets {
    set ty [dict get $track $net]
    if {![dict exists $reach $net]} {
        dict set reach $net {}
    }
    set xs [dict get $reach $net]
    set from 0.0
    set to 1.0
    if {[llength $xs]} {
        set to [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[lsearch $ports $net] < 0} {
            set from [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        }
    }
    hwire m3 $from $to $ty 0.5
    set index [expr {[lsearch $ports $net] + 1}]
    label_on $net m3 $from [expr {$ty - 0.25}] [expr {$from + 0.5}] [expr {$ty + 0.25}] $index
}
foreach net {vdd vss} {
    port $net use [expr {$net eq "vdd" ? "power" : "ground"}]
}

# stub spacing
foreach side {below above} limit {0.52 0.7} {
    set xs {}
    foreach s $stubs {
        if {[lindex $s 3] eq $side} {
            lappend xs [lindex $s 1]
        }
    }
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < $limit} {
            error "$side stubs at $a and $b are too close"
        }
    }
}

# write the cells of this script only, the leaf cells keep their own files
cellname delete fosca_integrator1_scratch
foreach cell [concat [list fosca_sc_switch fosca_dac_select fosca_integrator1] \
        [lsearch -all -inline [cellname list allcells] fosca_integrator1_*]] {
    load $cell -silent
    save $cell
}
load fosca_integrator1 -silent
gds write [file join $out fosca_integrator1.gds]
quit -noprompt
