proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.185
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.19
    square m4 $x $y 0.19
    square via3 $x $y 0.16
}
