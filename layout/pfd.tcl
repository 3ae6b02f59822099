# Phase-frequency detector layout, drawn with the kit's Magic device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pfd.tcl
# $PYTHON_EXE layout/rppd_extblock.py build/layout/pfd.gds

# columns (um from the axis)
set pitch 1.6
set nand_column 4.0
set center_columns {-2.4 -0.8 0.8 2.4}

# rows and channel levels (um)
set ntop 0.0
set pbottom 2.35
set level(c) 0.5
set level(d) 0.95
set level(a) 1.4
set level(b) 1.85
set nbridge -2.3
set pbridge 4.65
set vss_rail {-3.25 -2.65}
set vddd_rail {5.0 5.6}
set well {2.0 5.9}
set edge 14.6
set rppd_y -4.3

source [file join [file dirname [info script]] common.tcl]

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer [expr {min($x1, $x2) - 0.145}] [expr {$y - $w / 2}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.145}] \
        [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.145}]
}

proc cut {layer x y {size 0.2}} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 onto a vertical Metal1 strip, Metal2 running sideways
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    cut via1 $x $y
}

# Via2 from a sideways Metal2 track onto a vertical Metal3 line
proc via23 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut via2 $x $y
}

# Stack of square pads from Metal1 (or Metal3) up to Metal5
proc stack {x y from} {
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set i [expr {$from - 1}]} {$i < 5} {incr i} {
        set layer [lindex $layers $i]
        set h [expr {$layer eq "m5" ? 0.31 : 0.2}]
        if {$layer eq "m1"} {
            set h 0.15
        }
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set i [expr {$from - 1}]} {$i < 4} {incr i} {
        cut [lindex $cuts $i] $x $y
    }
}

# One generator device with its gate in the column centre, NMOS active under the
# channel and PMOS active over it. The gate contacts are drawn here, beside the poly that
# crosses the channel, so drains can meet straight across on Metal1.
proc place_fet {name type w x} {
    global ntop pbottom
    if {$type eq "n"} {
        box values [fmt [expr {$x - 0.405}]] [fmt [expr {$ntop - $w - 0.18}]] \
            [fmt [expr {$x - 0.405}]] [fmt [expr {$ntop - $w - 0.18}]]
        set device sg13g2::sg13_lv_nmos
    } else {
        box values [fmt [expr {$x - 0.715}]] [fmt [expr {$pbottom - 0.31}]] \
            [fmt [expr {$x - 0.715}]] [fmt [expr {$pbottom - 0.31}]]
        set device sg13g2::sg13_lv_pmos
    }
    magic::gencell $device $name w $w l 0.13 nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

# Metal1 on a source or drain strip, stretched to y1..y2
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Poly across the channel and the gate contact beside it, on side +1 or -1;
# returns the x of the contact's via
proc gate {x side level} {
    global ntop pbottom
    rect poly [expr {$x - 0.065}] [expr {$ntop + 0.1}] [expr {$x + 0.065}] [expr {$pbottom - 0.1}]
    set contact [expr {$x + $side * 0.22}]
    rect poly [expr {$contact - 0.17}] [expr {$level - 0.15}] [expr {$contact + 0.17}] [expr {$level + 0.15}]
    rect m1 [expr {$x + $side * 0.07}] [expr {$level - 0.13}] [expr {$x + $side * 0.43}] [expr {$level + 0.13}]
    cut pc $contact $level 0.16
    return [expr {$x + $side * 0.25}]
}

# Via1 on a gate contact pad, Metal2 running sideways
proc via12_pad {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    cut via1 $x $y
}

# Horizontal Metal1 link in the channel
proc link {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Strip ends that reach the rails and bridges
proc to_vss {x w} {
    global ntop vss_rail
    strip $x [lindex $vss_rail 1] [expr {$ntop - $w + 0.1}]
}

proc to_vddd {x w} {
    global pbottom vddd_rail
    strip $x [expr {$pbottom + $w - 0.1}] [lindex $vddd_rail 0]
}

proc n_bridge {x1 x2 w1 w2} {
    global ntop nbridge
    strip $x1 [expr {$nbridge - 0.13}] [expr {$ntop - $w1 + 0.1}]
    strip $x2 [expr {$nbridge - 0.13}] [expr {$ntop - $w2 + 0.1}]
    link $nbridge $x1 $x2
}

proc p_bridge {x1 x2 w1 w2} {
    global pbottom pbridge
    strip $x1 [expr {$pbottom + $w1 - 0.1}] [expr {$pbridge + 0.13}]
    strip $x2 [expr {$pbottom + $w2 - 0.1}] [expr {$pbridge + 0.13}]
    link $pbridge $x1 $x2
}

# Drains that meet across the channel
proc join_drains {x} {
    global ntop pbottom
    strip $x [expr {$ntop - 0.1}] [expr {$pbottom + 0.1}]
}

proc label_port {name layer x y} {
    box values [fmt [expr {$x - 0.05}]] [fmt [expr {$y - 0.05}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

drc off
file mkdir build/layout
cellname create pfd
load pfd

# Flip-flop and output stage of one half, side +1 (down, right) or -1 (up, left).
# Positions are measured outward from the axis, so the up half and its wiring are the down
# half mirrored and UP and DN see the same loads.
proc draw_half {side prefix clock out} {
    global nand_column pitch level ntop pbottom well
    set s $side
    for {set k 0} {$k <= 6} {incr k} {
        set x($k) [expr {$s * ($nand_column + $k * $pitch)}]
        set in($k) [expr {$x($k) - $s * 0.255}]
        set ou($k) [expr {$x($k) + $s * 0.255}]
    }

    # flip-flop: precharge, evaluate, inverter
    place_fet ${prefix}1 p 1 $x(1)
    place_fet ${prefix}3 n 1 $x(1)
    place_fet ${prefix}2 p 1 $x(2)
    place_fet ${prefix}6 n 1 $x(2)
    place_fet ${prefix}4 p 2 $x(3)
    place_fet ${prefix}5 n 1 $x(3)
    place_fet ${prefix}7 p 1 $x(4)
    place_fet ${prefix}8 n 1 $x(4)

    # output stage
    place_fet ${prefix}9 p 1 $x(5)
    place_fet ${prefix}10 n 0.5 $x(5)
    place_fet ${prefix}11 p 2 $x(6)
    place_fet ${prefix}12 n 1 $x(6)

    # supplies
    to_vddd $in(1) 1
    to_vss $in(1) 1
    to_vss $in(2) 1
    to_vddd $in(3) 2
    foreach k {4 5 6} w {1 0.5 1} wp {1 1 2} {
        to_vss $in($k) $w
        to_vddd $in($k) $wp
    }

    # precharge node and evaluate node
    p_bridge $ou(1) $in(2) 1 1
    n_bridge $ou(2) $in(3) 1 1

    # x: N drain of column 1 and P drain of column 2 on to the gate of column 3
    strip $ou(1) [expr {$ntop - 0.1}] [expr {$level(c) + 0.13}]
    strip $ou(2) [expr {$level(c) - 0.13}] [expr {$pbottom + 0.1}]
    link $level(c) $ou(1) $ou(2)

    # gates and the inverter chain y, q, o to the output
    set reset_via [gate $x(1) [expr {-$s}] $level(a)]
    set clock_via [gate $x(2) [expr {-$s}] $level(d)]
    for {set k 3} {$k <= 6} {incr k} {
        set j [expr {$k - 1}]
        gate $x($k) [expr {-$s}] $level(c)
        link $level(c) $ou($j) [expr {$x($k) - $s * 0.07}]
        join_drains $ou($k)
    }

    # reset from the centre track
    via12_pad $reset_via $level(a)

    # clock input on Metal3 up to the top edge
    set clock_m3 [expr {$clock_via - $s * 0.585}]
    via12_pad $clock_via $level(d)
    hwire m2 $level(d) $clock_via $clock_m3
    via23 $clock_m3 $level(d)
    vwire m3 $clock_m3 $level(d) [expr {[lindex $well 1] - 0.3}]
    label_port $clock m3 $clock_m3 [expr {[lindex $well 1] - 0.3}]

    # q on to the NAND gate of column 0
    via12 $ou(4) $level(b)

    # output
    label_port $out m1 $ou(6) $level(a)
}

# reset NAND: xr1/xr3 on the up side, xr2/xr4 on the down side
set xu0 [expr {-$nand_column}]
set xd0 $nand_column
place_fet xr1 p 0.5 $xu0
place_fet xr3 n 2 $xu0
place_fet xr2 p 0.5 $xd0
place_fet xr4 n 2 $xd0

draw_half -1 xu REF2X UP
draw_half 1 xd DIV DN

# NAND outputs and supplies
to_vddd [expr {$xu0 - 0.255}] 0.5
to_vddd [expr {$xd0 + 0.255}] 0.5
to_vss [expr {$xd0 + 0.255}] 2

# both_n joins the up side's drains in the channel and meets the down side's PMOS on Metal2
join_drains [expr {$xu0 + 0.255}]
strip [expr {$xd0 - 0.255}] [expr {$level(c) - 0.13}] [expr {$pbottom + 0.1}]
via12 [expr {$xu0 + 0.255}] $level(c)
via12 [expr {$xd0 - 0.255}] $level(c)
hwire m2 $level(c) [expr {$xu0 + 0.255}] [expr {$xd0 - 0.255}]

# r1 under the channel on Metal2
via12 [expr {$xu0 - 0.255}] -1.0
via12 [expr {$xd0 - 0.255}] -1.0
hwire m2 -1.0 [expr {$xu0 - 0.255}] [expr {$xd0 - 0.255}]

# NAND gates, q of each half on the outer side
foreach x0 [list $xu0 $xd0] q [list [expr {-$nand_column - 6.655}] [expr {$nand_column + 6.655}]] side {-1 1} {
    set v [gate $x0 $side $level(b)]
    via12_pad $v $level(b)
    hwire m2 $level(b) $v $q
}

# NAND3 and OPEN inverter in the centre
lassign $center_columns c1 c2 c3 c4
place_fet xr9 p 2 $c1
place_fet xr12 n 1.5 $c1
place_fet xr10 p 1 $c2
place_fet xr13 n 1.5 $c2
place_fet xr11 p 1 $c3
place_fet xr14 n 1.5 $c3
place_fet xo1 p 0.5 $c4
place_fet xo2 n 0.3 $c4

to_vddd [expr {$c1 + 0.255}] 2
to_vddd [expr {$c2 - 0.255}] 1
to_vddd [expr {$c3 + 0.255}] 1
to_vddd [expr {$c4 + 0.255}] 0.5
to_vss [expr {$c3 + 0.255}] 1.5
to_vss [expr {$c4 + 0.255}] 0.3
n_bridge [expr {$c1 + 0.255}] [expr {$c2 - 0.255}] 1.5 1.5
n_bridge [expr {$c2 + 0.255}] [expr {$c3 - 0.255}] 1.5 1.5

# rst: drains of the NAND3 on the centre track out to both flip-flops
join_drains [expr {$c1 - 0.255}]
strip [expr {$c2 + 0.255}] [expr {$level(a) - 0.13}] [expr {$pbottom + 0.1}]
strip [expr {$c3 - 0.255}] [expr {$level(a) - 0.13}] [expr {$pbottom + 0.1}]
foreach x [list [expr {$c1 - 0.255}] [expr {$c2 + 0.255}] [expr {$c3 - 0.255}]] {
    via12 $x $level(a)
}
hwire m2 $level(a) [expr {-$nand_column - $pitch + 0.25}] [expr {$nand_column + $pitch - 0.25}]

# open_n: inverter drains on to the NAND3's third gate
join_drains [expr {$c4 - 0.255}]
gate $c3 1 $level(d)
link $level(d) [expr {$c3 + 0.07}] [expr {$c4 - 0.255}]

# both_dly, EN and OPEN gates, each through a Metal2 stub on to Metal3
set v [gate $c1 1 $level(b)]
via12_pad $v $level(b)
set both_dly_m3 [expr {$v + 0.44}]
hwire m2 $level(b) $v $both_dly_m3
via23 $both_dly_m3 $level(b)

set v [gate $c2 -1 $level(b)]
via12_pad $v $level(b)
set en_m3 [expr {$v + 0.44}]
hwire m2 $level(b) $v $en_m3
via23 $en_m3 $level(b)
vwire m3 $en_m3 $level(b) [expr {[lindex $well 1] - 0.3}]
label_port EN m3 $en_m3 [expr {[lindex $well 1] - 0.3}]

set v [gate $c4 1 $level(b)]
via12_pad $v $level(b)
set open_m3 [expr {$v + 0.585}]
hwire m2 $level(b) $v $open_m3
via23 $open_m3 $level(b)
vwire m3 $open_m3 $level(b) [expr {[lindex $well 1] - 0.3}]
label_port OPEN m3 $open_m3 [expr {[lindex $well 1] - 0.3}]

# reset delay resistor under the VSS rail, rotated to lie along the row
box values 0 $rppd_y 0 $rppd_y
magic::gencell sg13g2::rppd xrr w 0.5 l 15 bar 0 guard 0 vias 0 doports 0
select cell xrr
rotate 90
set bounds [box values]
set rlength [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
move to [fmt [expr {-$rlength / 2}]] [fmt [expr {$rppd_y - 0.25}]]
select clear
set rend [expr {$rlength / 2 - 0.15}]
foreach x [list [expr {-$rend}] $rend] {
    rect m1 [expr {$x - 0.15}] [expr {$rppd_y - 0.23}] [expr {$x + 0.15}] [expr {$rppd_y + 0.23}]
    via12 $x $rppd_y
}

# both_n down to the resistor's right end, both_dly from its left end, which is the
# nearer one to its gate
set both_n_m3 2.9
via23 $both_n_m3 $level(c)
vwire m3 $both_n_m3 $level(c) $rppd_y
via23 $both_n_m3 $rppd_y
hwire m2 $rppd_y $both_n_m3 $rend
vwire m3 $both_dly_m3 $level(b) $rppd_y
via23 $both_dly_m3 $rppd_y
hwire m2 $rppd_y [expr {-$rend}] $both_dly_m3

# delay cap: bottom plate on VSS, top plate on both_dly through an island of Metal5
set plate_x [expr {$both_dly_m3 + 0.31 + 0.25}]
set plate_y [lindex $vss_rail 0]
box values [fmt $plate_x] [fmt [expr {$plate_y - 0.05}]] [fmt $plate_x] [fmt [expr {$plate_y - 0.05}]]
magic::gencell sg13g2::cap_cmim xrc w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0 doports 0
set cap_y [expr {$plate_y - 0.05 + 1.175}]
stack $both_dly_m3 $cap_y 3
cut via5 $both_dly_m3 $cap_y 0.62
rect m6 [expr {$both_dly_m3 - 0.63}] [expr {$cap_y - 0.82}] [expr {$plate_x + 1.175}] [expr {$cap_y + 0.82}]
stack [expr {$plate_x + 1.95}] [expr {[lindex $vss_rail 0] + 0.3}] 1

# rails and substrate ties
lassign $vss_rail y1 y2
rect m1 -$edge $y1 $edge $y2
rect psd [expr {-$edge + 0.4}] [expr {$y1 + 0.15}] [expr {$edge - 0.4}] [expr {$y2 - 0.15}]
rect psc [expr {-$edge + 0.5}] [expr {$y1 + 0.22}] [expr {$edge - 0.5}] [expr {$y2 - 0.22}]
lassign $vddd_rail y1 y2
rect m1 -$edge $y1 $edge $y2
rect nsd [expr {-$edge + 0.4}] [expr {$y1 + 0.15}] [expr {$edge - 0.4}] [expr {$y2 - 0.15}]
rect nsc [expr {-$edge + 0.5}] [expr {$y1 + 0.22}] [expr {$edge - 0.5}] [expr {$y2 - 0.22}]
rect nwell -$edge [lindex $well 0] $edge [lindex $well 1]

label_port VSS m1 0 [expr {[lindex $vss_rail 0] + 0.3}]
label_port VDDD m1 0 [expr {[lindex $vddd_rail 0] + 0.3}]

select top cell
gds write build/layout/pfd.gds
quit -noprompt
