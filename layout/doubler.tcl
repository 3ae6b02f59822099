# Reference doubler, drawn with the kit's Magic device generators

# NMOS row above the VSS rail, PMOS row below the VDDD rail, Metal3 tracks between (um)
# Short nets that never overlap share the local track (x, the chain, pm and pn), and rb
# shares with xn. Where a PMOS and an NMOS drain of different nets meet in one column
# (pm or pn over xn), the upper net's track must lie above the lower one's.
set row(n) 2.2
set row(p) 6.4
set track(local) 5.8
set track(a) 5.2
set track(ad) 4.6
set track(ab) 3.9
set track(adb) 3.2
set track(xn) 2.6
set track(rb) 2.6
set width 40.8
set height 10.1

source [file join [file dirname [info script]] common.tcl]

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] \
        [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] \
        [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# Via1 with the Metal1 endcaps above and below
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.155}] [expr {$x + 0.13}] [expr {$y + 0.155}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via23 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generator cells, one for each size, with no vias, no guard ring and the gate
# contact on the channel side
proc fet_cell {type w l} {
    global fetcells
    set key "$type $w $l"
    if {[info exists fetcells($key)]} {
        return $fetcells($key)
    }
    if {$type eq "nmos"} {
        set pads {topc 1 botc 0}
    } else {
        set pads {topc 0 botc 1}
    }
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$pads]
    load $name
    foreach terminal {D S G} {
        findlabel $terminal
        set fetcells($key,$terminal) [lrange [box values] 0 1]
    }
    load doubler
    box values 0 0 0 0
    set fetcells($key) $name
    return $name
}

# Place a device with its gate contact at (x, y); remember where its source and
# drain contacts and its Via1 landing points are
proc place_fet {name type w l x y} {
    global fetcells fet
    set cell [fet_cell $type $w $l]
    set key "$type $w $l"
    lassign $fetcells($key,G) gx gy
    box position [fmt [expr {$x - $gx}]] [fmt [expr {$y - $gy}]]
    getcell $cell child 0 0
    identify $name

    if {$w >= 0.3} {
        set half [expr {($w - 0.14) / 2}]
    } else {
        set half 0.08
    }
    foreach terminal {D S} {
        lassign $fetcells($key,$terminal) tx ty
        set cx [expr {$x - $gx + $tx}]
        set cy [expr {$y - $gy + $ty}]
        set fet($name,$terminal) [list $cx $cy]
        # Via1 kept 0.12 um off the contact centre, away from the gate contact
        if {$type eq "nmos"} {
            set vy [expr {min($cy - 0.12, $cy - $half + 0.1)}]
        } else {
            set vy [expr {max($cy + 0.12, $cy + $half - 0.1)}]
        }
        set fet($name,$terminal,via) [list $cx $vy]
    }
    set fet($name,G) [list $x $y]
    set fet($name,type) $type
}

# Column of a PMOS over an NMOS (either may be absent), drains on the left
proc column {x pmos nmos} {
    global row
    if {$pmos ne ""} {
        lassign $pmos name w l
        place_fet $name pmos $w $l $x $row(p)
    }
    if {$nmos ne ""} {
        lassign $nmos name w l
        place_fet $name nmos $w $l $x $row(n)
    }
}

# Source or drain to its rail on Metal1
proc to_rail {name terminal} {
    global fet
    lassign $fet($name,$terminal) x y
    if {$fet($name,type) eq "nmos"} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 0.3
    } else {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 9.5
    }
}

# Source or drain up or down to a track
proc riser {name terminal net} {
    global fet track
    lassign $fet($name,$terminal,via) x y
    via12 $x $y
    vwire m2 $x $y $track($net) 0.2
    rect m2 [expr {$x - 0.1}] [expr {$track($net) - 0.15}] [expr {$x + 0.1}] [expr {$track($net) + 0.15}]
    via23 $x $track($net)
    return $x
}

# PMOS and NMOS terminals joined on Metal2, optionally tapped by a track
proc join_pn {pmos nmos terminal {net ""}} {
    global fet track
    lassign $fet($pmos,$terminal,via) x y1
    lassign $fet($nmos,$terminal,via) x2 y2
    via12 $x $y1
    via12 $x $y2
    vwire m2 $x [expr {$y1 + 0.05}] [expr {$y2 - 0.05}] 0.2
    if {$net ne ""} {
        via23 $x $track($net)
    }
    return $x
}

# Gate line on Metal1 through the pads, with a jog to a Via1/Via2 stack at xs
proc gate {names net xs} {
    global fet track
    set ys {}
    foreach name $names {
        lassign $fet($name,G) x y
        lappend ys $y
    }
    lappend ys $track($net)
    rect m1 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
    hwire m1 $track($net) $x $xs
    via12 $xs $track($net)
    rect m2 [expr {$xs - 0.15}] [expr {$track($net) - 0.25}] [expr {$xs + 0.15}] [expr {$track($net) + 0.25}]
    via23 $xs $track($net)
    return $xs
}

# Gate to a rail: Metal1 jog to xs at y, then Metal2 to the rail
proc gate_tie {name y xs} {
    global fet
    lassign $fet($name,G) x yg
    rect m1 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] $y
    hwire m1 $y $x $xs
    via12 $xs $y
    if {$fet($name,type) eq "nmos"} {
        set rail 9.5
    } else {
        set rail 0.3
    }
    vwire m2 $xs $y $rail
    via12 $xs $rail
}

# Series NMOS joined on Metal1 between their contacts
proc bridge {upper lower} {
    global fet
    lassign $fet($upper,S) x1 y
    lassign $fet($lower,D) x2 y2
    hwire m1 $y $x1 $x2
}

proc metal3_track {net xs} {
    global track
    set y $track($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    select area label
    port make
    select clear
}

load doubler
box values 0 0 0 0

# Delay chain, drawn right to left so that its input sits next to the true inverter
column 1.6  {XMP7 0.6 0.13}  {XMN7 0.3 0.13}
column 3.2  {XMP6 0.6 0.13}  {XMN6 0.3 0.13}
column 5.4  {XMPL5 0.3 0.6}  {XMNL5 0.15 0.6}
column 7.6  {XMPL4 0.3 0.6}  {XMNL4 0.15 0.6}
column 9.8  {XMPL3 0.3 0.6}  {XMNL3 0.15 0.6}
column 12.0 {XMPL2 0.3 0.6}  {XMNL2 0.15 0.6}
column 14.2 {XMPL1 0.3 0.6}  {XMNL1 0.15 0.6}

# sequencer clock, input buffer, true inverter and complement pass gate, their equal loads
column 16.4 {XMP10 1.2 0.13} {XMN10 0.6 0.13}
column 18.0 {XMP0 2 0.13}    {XMN0 1 0.13}
column 19.6 {XMP1 1.6 0.13}  {XMN1 0.5 0.13}
column 21.2 {XMPT 0.8 0.13}  {XMNT 0.4 0.13}
column 23.6 {XMP9 0.6 0.13}  {XMN9 0.3 0.13}
column 25.2 {XMP9d 0.6 0.13} {XMN9d 0.3 0.13}

# AOI: the REF-rise half, then the REF-fall half drawn the same with a and ab, adb
# and ad exchanged
column 26.8 {XMPa1 0.6 0.13} {XMNa1 0.8 0.13}
column 28.4 {XMPa2 0.6 0.13} {XMNa2 0.8 0.13}
column 30.0 {XMPb1 0.6 0.13} {}
column 31.6 {XMPb2 0.6 0.13} {}
column 33.2 {XMPc1 0.6 0.13} {XMNb1 0.8 0.13}
column 34.8 {XMPc2 0.6 0.13} {XMNb2 0.8 0.13}
column 36.4 {XMPd1 0.6 0.13} {}
column 38.0 {XMPd2 0.6 0.13} {}

# output buffer
column 39.6 {XMP8 2 0.13}    {XMN8 1 0.13}

# rails and substrate ties
rect m1 0 0 $width 0.6
rect m1 0 9.2 $width 9.8
rect psd 0.3 0.15 [expr {$width - 0.3}] 0.45
rect psc 0.4 0.22 [expr {$width - 0.4}] 0.38
rect nwell 0 5.95 $width $height
rect nsd 0.3 9.35 [expr {$width - 0.3}] 9.65
rect nsc 0.4 9.42 [expr {$width - 0.4}] 9.58

foreach name {XMP7 XMP6 XMPL5 XMPL4 XMPL3 XMPL2 XMPL1 XMP10 XMP0 XMP1 XMP9 XMP9d
              XMPa1 XMPa2 XMPc1 XMPc2 XMP8
              XMN7 XMN6 XMNL5 XMNL4 XMNL3 XMNL2 XMNL1 XMN10 XMN0 XMN1 XMN9 XMN9d
              XMNa2 XMNb2 XMN8} {
    to_rail $name S
}

# delay chain
metal3_track local [list [join_pn XMPL1 XMNL1 D local] [gate {XMPL2 XMNL2} local 13.1]]
metal3_track local [list [join_pn XMPL2 XMNL2 D local] [gate {XMPL3 XMNL3} local 10.9]]
metal3_track local [list [join_pn XMPL3 XMNL3 D local] [gate {XMPL4 XMNL4} local 8.7]]
metal3_track local [list [join_pn XMPL4 XMNL4 D local] [gate {XMPL5 XMNL5} local 6.5]]
metal3_track local [list [join_pn XMPL5 XMNL5 D local] [gate {XMP6 XMN6} local 4.0]]

# input buffer and the matched pair
set ref_x [lindex $fet(XMP0,G) 0]
rect m1 [expr {$ref_x - 0.1}] $row(n) [expr {$ref_x + 0.1}] $row(p)
metal3_track local [list [join_pn XMP0 XMN0 D local] [gate {XMP1 XMN1} local 18.8] [join_pn XMPT XMNT S local]]

# pass gate held on
gate_tie XMPT 5.95 20.4
gate_tie XMNT 2.65 22.0

# True and complement to their loads, the chain and the AOI. The complement through
# the pass gate is about twice as sensitive to load as the true copy, so its track
# is kept the shorter.
metal3_track a [list [gate {XMPL1 XMNL1} a 15.3] [join_pn XMP1 XMN1 D a] [gate {XMP9 XMN9} a 22.8] \
    [gate {XMPa1 XMNa1} a 26.0] [gate XMPd1 a 35.6]]
metal3_track ab [list [join_pn XMPT XMNT D ab] [gate {XMP9d XMN9d} ab 24.4] [gate XMPb1 ab 29.2] \
    [gate {XMPc1 XMNb1} ab 32.4]]
join_pn XMP9d XMN9d D
metal3_track rb [list [join_pn XMP9 XMN9 D rb] [gate {XMP10 XMN10} rb 17.2]]

# delayed true and complement back to the AOI
metal3_track ad [list [join_pn XMP6 XMN6 D ad] [gate {XMP7 XMN7} ad 2.4] [gate XMPb2 ad 30.8] \
    [gate {XMPc2 XMNb2} ad 34.0]]
metal3_track adb [list [join_pn XMP7 XMN7 D adb] [gate {XMPa2 XMNa2} adb 27.6] [gate XMPd2 adb 37.2]]

# AOI internal nodes
bridge XMNa1 XMNa2
bridge XMNb1 XMNb2
metal3_track local [list [riser XMPa1 D local] [riser XMPa2 D local] [riser XMPb1 S local] \
    [riser XMPb2 S local]]
metal3_track local [list [riser XMPc1 D local] [riser XMPc2 D local] [riser XMPd1 S local] \
    [riser XMPd2 S local]]
metal3_track xn [list [riser XMNa1 D xn] [riser XMPb1 D xn] [riser XMPb2 D xn] [riser XMNb1 D xn] \
    [riser XMPd1 D xn] [riser XMPd2 D xn] [gate {XMP8 XMN8} xn 38.8]]

# outputs
set ref2x_x [join_pn XMP8 XMN8 D]
set refbuf_x [join_pn XMP10 XMN10 D]

# ports
label_port REF m1 $ref_x 4.3
label_port REF2X m2 $ref2x_x 4.3
label_port REFBUF m2 $refbuf_x 4.3
label_port VDDD m1 0.15 9.5
label_port VSS m1 0.15 0.3

file mkdir build/layout
gds write build/layout/doubler.gds
quit -noprompt
