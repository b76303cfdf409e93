set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach name {fosca_ota_cmfb fosca_ota_tgate} {
    file delete -force $name.mag
}

units microns
drc off
snap internal

# drawing helpers, all in um
source [file join $root layout fosca_draw.tcl]

# a kit device as a subcell with its origin at (x, y)
proc device {gen name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen scratch {*}$args
    select cell scratch
    set def [instance list celldef scratch]
    delete
    box values $x $y $x $y
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
    return $def
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# vertical plan, relative to the nmos centre
set pitch 2.4
set nmos_y 3.2
set pmos_y [expr {$nmos_y + 5.9}]
set height [expr {$pmos_y + 3.2}]
set rail 0.6
proc on_track {k} { return [expr {$::nmos_y - 1.2 - 0.5 * $k}] }
proc off_track {k} { return [expr {$::pmos_y + 1.2 + 0.5 * $k}] }
proc mid_track {k} { return [expr {$::nmos_y + 1.0 + 0.5 * $k}] }

# transmission gate
load fosca_ota_tgate -silent
cellname delete (UNNAMED)
device sky130_fd_pr__nfet_01v8 xn 0 0 w 0.42 l 0.15 nf 1 m 1 topc 0 botc 1 viagl 100 viagr 100
device sky130_fd_pr__pfet_01v8_lvt xp 0 5.9 w 0.42 l 0.35 nf 1 m 1 topc 1 botc 0 viagl 100 viagr 100

# source and drain lines, a left and b right
rect m1 -0.435 0.0 -0.105 5.8
rect m1 0.105 0.0 0.435 5.8

# guard rings to the rails
foreach side {-1 1} {
    rect m1 [expr {$side * 0.675}] [expr {-$nmos_y + $rail}] [expr {$side * 0.905}] -0.7
    rect m1 [expr {$side * 0.775}] 6.6 [expr {$side * 1.005}] [expr {$height - $rail - $nmos_y}]
}
save fosca_ota_tgate

# top cell
load fosca_ota_cmfb -silent
set first 1.6

# columns: instance, a net, b net, clock
set gates {
    xprop rop vcm pre
    xpron ron vcm pre
    xprcp rcp vrep pre
    xprcn rcn vrep pre
    xrst cmfb vrep rst
    xxfcp rcp cmfb xfer
    xxfcn rcn cmfb xfer
    xxfop rop outp xfer
    xxfon ron outn xfer
}
set mid {vcm vrep cmfb outp outn rop ron rcp rcn}
set clocks {pre xfer rst}

set column 0
foreach {inst a b gate} $gates {
    set x [expr {$first + $column * $pitch}]
    box values $x $nmos_y $x $nmos_y
    getcell fosca_ota_tgate child 0 0 parent $x $nmos_y
    identify $inst

    via1 [expr {$x - 0.27}] [mid_track [lsearch $mid $a]]
    via1 [expr {$x + 0.27}] [mid_track [lsearch $mid $b]]

    set k [lsearch $clocks $gate]
    set yon [on_track $k]
    rect m1 [expr {$x - 0.145}] $yon [expr {$x + 0.145}] [expr {$nmos_y - 0.3}]
    via1 $x $yon
    set yoff [off_track $k]
    rect m1 [expr {$x - 0.155}] [expr {$pmos_y + 0.3}] [expr {$x + 0.155}] $yoff
    via1 $x $yoff
    incr column
}
set last [expr {$first + ($column - 1) * $pitch}]
rect nwell [expr {$first - 1.155}] [expr {$pmos_y - 1.13}] [expr {$last + 1.155}] [expr {$pmos_y + 1.13}]

# capacitors, bottom plate on the right, top plate led out to the left on metal4
# name, side, top net, bottom net
set caps {
    xccp 10 cmfb outp
    xccn 10 cmfb outn
    xcrp 5 rcp rop
    xcrn 5 rcn ron
}

# Any other metal3 must stay 1.2 um from a bottom plate (capm.2b_a), so the
# top plate drops to metal2 through an island of its own between the plates.
set plate_gap 1.25
set cap_y [expr {$nmos_y + 3.0}]
set edge [expr {$last + 1.155 + 0.5}]
array set track_end {}
foreach {inst side top bottom} $caps {
    set half [expr {$side / 2.0}]
    set xisland [expr {$edge + 0.19}]
    set x [expr {$edge + 0.38 + $plate_gap + 0.93 + $half}]
    device sky130_fd_pr__cap_mim_m3_1 $inst $x $cap_y w $side l $side nx 1 ny 1

    set ytop [mid_track [lsearch $mid $top]]
    rect m4 [expr {$xisland - 0.19}] [expr {$ytop - 0.19}] [expr {$x - $half}] [expr {$ytop + 0.19}]
    rect m3 [expr {$xisland - 0.19}] [expr {$ytop - 0.35}] [expr {$xisland + 0.19}] [expr {$ytop + 0.35}]
    via3 $xisland $ytop
    via2 $xisland $ytop
    set track_end($top) $xisland

    set ybottom [mid_track [lsearch $mid $bottom]]
    set xbottom [expr {$x + $half - 0.73 + 0.55}]
    via2 $xbottom $ybottom
    set track_end($bottom) $xbottom

    set edge [expr {$x + $half + 0.93 + $plate_gap}]
}
set width [expr {$edge - $plate_gap + 0.3}]

# signal tracks, ports at the left edge
foreach net $mid {
    set y [mid_track [lsearch $mid $net]]
    set xend [expr {$first + ($column - 1) * $pitch + 0.5}]
    if {[info exists track_end($net)]} { set xend [expr {$track_end($net) + 0.185}] }
    rect m2 0 [expr {$y - 0.1}] $xend [expr {$y + 0.1}]
}
foreach net $clocks {
    set k [lsearch $clocks $net]
    set y [on_track $k]
    rect m2 0 [expr {$y - 0.1}] [expr {$last + 0.5}] [expr {$y + 0.1}]
    set y [off_track $k]
    rect m2 0 [expr {$y - 0.1}] [expr {$last + 0.5}] [expr {$y + 0.1}]
}

# supply rails
foreach {y0 y1} [list 0 $rail [expr {$height - $rail}] $height] {
    rect m1 0 $y0 $width $y1
    rect m2 0 $y0 $width $y1
    rect via1 0.1 [expr {$y0 + 0.17}] [expr {$width - 0.1}] [expr {$y1 - 0.17}]
}

# ports in the order of the subcircuit
set index 1
foreach net {vdd vss outp outn cmfb vcm vrep pre preb xfer xferb rst rstb} {
    switch -- $net {
        vdd { pin vdd $index m2 0 [expr {$height - $rail}] $width $height }
        vss { pin vss $index m2 0 0 $width $rail }
        pre - xfer - rst {
            set y [on_track [lsearch $clocks $net]]
            pin $net $index m2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
        }
        preb - xferb - rstb {
            set y [off_track [lsearch $clocks [string range $net 0 end-1]]]
            pin $net $index m2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
        }
        default {
            set y [mid_track [lsearch $mid $net]]
            pin $net $index m2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
        }
    }
    incr index
}

select top cell
puts "fosca_ota_cmfb size: [format %.3f $width] x [format %.3f $height] um"
writeall force
gds write fosca_ota_cmfb.gds
quit -noprompt
