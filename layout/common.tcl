# Drawing primitives shared by the core's layout scripts, all in um

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}
