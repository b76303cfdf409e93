set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
set cell fosca_ota_amp
file delete -force $cell.mag

# sizes of spice/fosca_ota_amp.spice: instance, kind, w, l, m, drain, gate, source
set devices {
    xinp   nl 16 2.5 1  fn inp tail
    xinn   nl 16 2.5 1  fp inn tail
    xtail1 n 1 0.5 2  ta1 vbn vss
    xtsw1  n 1 0.15 1  tail vdd ta1
    xtail9 n 1 0.5 18  ta9 vbn vss
    xtsw9  n 1 0.15 9  tail en ta9
    xsrcp1 p 5 1 2  sp1 vbp vdd
    xssw1p p 2 0.15 1  fp vss sp1
    xsrcp9 p 5 1 18  sp9 vbp vdd
    xssw9p p 2 0.15 9  fp enb sp9
    xsrcn1 p 5 1 2  sn1 vbp vdd
    xssw1n p 2 0.15 1  fn vss sn1
    xsrcn9 p 5 1 18  sn9 vbp vdd
    xssw9n p 2 0.15 9  fn enb sn9
    xcasp  p 48 1 1  outp vcasp fp
    xcasn  p 48 1 1  outn vcasp fn
    xcanp  n 10 1 1  outp vcasn kp
    xcann  n 10 1 1  outn vcasn kn
    xdcp   p 10 6 1  vdd vcasp vdd
    xdcn   n 10 6 1  vss vcasn vss
    xsnkp1 n 4 1 1  kp1 cmfb vss
    xksw1p n 1 0.15 1  kp vdd kp1
    xsnkp9 n 4 1 9  kp9 cmfb vss
    xksw9p n 1 0.15 9  kp en kp9
    xsnkn1 n 4 1 1  kn1 cmfb vss
    xksw1n n 1 0.15 1  kn vdd kn1
    xsnkn9 n 4 1 9  kn9 cmfb vss
    xksw9n n 1 0.15 9  kn en kn9
    xkbn   n 1 0.5 3  enb vbn enb
    xkbp   p 5 1 9  en vbp en
    xkcm   n 4 1 4  enb cmfb enb
}
set capacitors {
    xkcp 1.63 vcasp enb
    xkcn 1.35 vcasn en
}

# wide devices are drawn as equal fingers; the input pair has one dummy finger at each end
set fingers {xinp 4 xinn 4 xcasp 8 xcasn 8 xcanp 2 xcann 2 xdcp 2 xdcn 2}
set dummies {xdum xinp}

set ports {vdd vss inp inn outp outn cmfb vbn vbp vcasn vcasp en enb}

# Channel tracks are laid in groups: the gate lines next to the row, then each further
# group, then the enables with every other net. A track of the row's supply lies between
# two groups, because a few femtofarads from en or enb kick a gate line by tens of
# millivolts at every switch-on.
set groups {{vbn vbp vcasn vcasp cmfb} {inp fn} {inn fp} outp outn}

units microns
drc off
snap internal
load $cell -silent
cellname delete (UNNAMED)

# unit order along the rows
proc repeat {name count} { return [lrepeat $count $name] }

# Nine switched units of one side against nine of the other, with the
# always-on units in the middle; the second half mirrors the first.
proc centroid {a9 b9 a1 b1} {
    set half {}
    for {set i 0} {$i < 9} {incr i} { lappend half [expr {$i % 2 ? $b9 : $a9}] }
    lappend half $a1
    set other [lmap name [lreverse $half] { string map [list $a9 $b9 $b9 $a9 $a1 $b1] $name }]
    return [concat $half $other]
}

set pair {xinp xinn xinn xinp xinp xinn xinn xinp}
set rows [list \
    n1 up [concat [repeat xdcn 2] xdum $pair xdum xcanp xcann xcann xcanp \
        xksw1p [repeat xksw9p 9] xksw1n [repeat xksw9n 9]] \
    n2 down [concat xkbn [repeat xtail9 9] [repeat xtail1 2] [repeat xtail9 9] [repeat xkbn 2] \
        xtsw1 [repeat xtsw9 9]] \
    n3 up [concat [repeat xkcm 2] [centroid xsnkp9 xsnkn9 xsnkp1 xsnkn1] [repeat xkcm 2]] \
    p1 down [concat [repeat xdcp 2] [concat {*}[lrepeat 4 {xcasp xcasn xcasn xcasp}]] \
        xssw1p [repeat xssw9p 9] xssw1n [repeat xssw9n 9]] \
    p2 up [concat [repeat xkbp 2] [centroid xsrcp9 xsrcn9 xsrcp1 xsrcn1] [repeat xkbp 2]] \
    p3 down [concat [repeat xkbp 2] [centroid xsrcn9 xsrcp9 xsrcn1 xsrcp1] [repeat xkbp 3]] \
]

# capacitor, channel that feeds it
set cap_channel {xkcp p1 xkcn n1}

# rail above each pair of rows
set supplies {vss vdd vdd}

# rows, channels, rails and pins
source [file join $root layout fosca_rows.tcl]
