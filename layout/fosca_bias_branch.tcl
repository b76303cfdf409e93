set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
set cell fosca_bias_branch
file delete -force $cell.mag

# sizes of spice/fosca_bias_branch.spice: instance, kind, w, l, m, drain, gate, source
set devices {
    xref   n 2 2 1  iref iref vss
    xbpn   n 2 2 2  vbp iref vss
    xbps   p 5 1 2  bp1 vbp vdd
    xbpw   p 2 0.15 2  bp2 vss bp1
    xbpc   p 4.8 1 2  vbp vcasp bp2
    xbns   p 5 1 1  bn1 vbp vdd
    xbnw   p 2 0.15 1  bn2 vss bn1
    xbnc   p 4.8 1 1  vbn vcasp bn2
    xbnd   n 1 0.5 1  vbn vbn vss
    xcpn   n 2 2 1  vcasp iref vss
    xcpt   p 0.55 1.2 1  cp1 vcasp cp0
    xcpx   p 1 0.15 1  cp0 pd vdd
    xcpd   p 4.8 1 1  vcasp vcasp cp1
    xcns   p 5 1 1  cn1 vbp vdd
    xcnc   p 4.8 1 1  vcasn vcasp cn1
    xcnd   n 1 1 1  vcasn vcasn cn2
    xcnt   n 0.42 4.5 1  cn2 vcasn cn3
    xcnx   n 1 0.15 1  cn3 pdb vss
    xrps   p 5 1 2  rp1 vbp vdd
    xrpw   p 2 0.15 2  rp2 vss rp1
    xrpc   p 4.8 1 2  vrep vcasp rp2
    xrnc   n 1 1 2  vrep vcasn rk1
    xrnw   n 1 0.15 2  rk1 vdd rk2
    xrnk   n 4 1 2  rk2 vrep vss
    xwm    p 5 1 1  wd vbp vdd
    xwr    n 1 2 1  wd iref vss
    xwc    p 1 0.15 1  wd pdb vdd
    xws    n 1 0.15 1  vbp wb wk
    xwk    n 2 0.5 4  wk iref vss
    xvm    n 4 1 1  vd vrep vss
    xvr    p 5 2 1  vd vbp vdd
    xvc    n 1 0.15 1  vd pd vss
    xvs    p 1 0.15 1  vrep vdb vk
    xvk    p 5 1 6  vk vbp vdd
    xpdir  n 1 0.15 1  iref pd vss
    xpdbn  n 1 0.15 1  vbn pd vss
    xpdcn  p 1 0.15 1  vcasn pdb vdd
    xpdrp  n 1 0.15 1  vrep pd vss
    xpdbp  p 1 0.15 1  vbp pdb vdd
    xpdcp  n 1 0.15 1  vcasp pd vss
    xwi.n  n 1 0.3 1  wb wd vss
    xwi.p  p 2 0.3 1  wb wd vdd
    xvi.n  n 1 0.3 1  vdb vd vss
    xvi.p  p 2 0.3 1  vdb vd vdd
    xipd.n n 1 0.3 1  pdb pd vss
    xipd.p p 2 0.3 1  pdb pd vdd
    xifl.n n 1 0.3 1  fullb full vss
    xifl.p p 2 0.3 1  fullb full vdd
    xnen.na n 1 0.3 1  en fullb vss
    xnen.nb n 1 0.3 1  en pd vss
    xnen.pa p 4 0.3 1  xnen.x fullb vdd
    xnen.pb p 4 0.3 1  en pd xnen.x
    xien.n n 1 0.3 1  enb en vss
    xien.p p 2 0.3 1  enb en vdd
}
set capacitors {}
set fingers {}
set dummies {}

set ports {vdd vss iref pd full vbn vbp vcasn vcasp vrep en enb}

# Channel tracks are laid in groups: the gate lines next to the row, then each further
# group, then the enables with every other net. A track of the row's supply lies between
# two groups, because a few femtofarads from en or enb kick a gate line by tens of
# millivolts at every switch-on.
set groups {{vbn vbp vcasn vcasp vrep iref}}

units microns
drc off
snap internal
load $cell -silent
cellname delete (UNNAMED)

proc repeat {name count} { return [lrepeat $count $name] }

# unit order along the rows
set rows [list \
    n1 up [concat xpdir xref [repeat xbpn 2] xcpn xpdcp xpdbn xbnd xwr [repeat xwk 4]] \
    n2 down [concat xcnd xcnt xcnx [repeat xrnc 2] [repeat xrnw 2] [repeat xrnk 2] xpdrp xvm xvc] \
    n3 up [concat xws xwi.n xvi.n xipd.n xifl.n xnen.na xnen.nb xien.n] \
    p1 down [concat [repeat xbps 2] [repeat xbpw 2] [repeat xbpc 2] xbns xbnw xbnc xcns xcnc] \
    p2 up [concat [repeat xrps 2] [repeat xrpw 2] [repeat xrpc 2] xcpd xcpt xcpx xpdbp xpdcn xwm xwc] \
    p3 down [concat xvr [repeat xvk 6] xvs xwi.p xvi.p xipd.p xifl.p xnen.pa xnen.pb xien.p] \
]
set cap_channel {}

# rail above each pair of rows
set supplies {vss vdd vdd}

# rows, channels, rails and pins
source [file join $root layout fosca_rows.tcl]
