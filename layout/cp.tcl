# Charge pump layout from the kit's device generators, written to build/layout/cp.gds by
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cp.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout/cp
cd $root/build/layout/cp
drc off
cellname rename (UNNAMED) cp
load cp

# drawing primitives, all in um

source [file join $root layout common.tcl]

proc wire_m1 {x1 y1 x2 y2} { rect m1 $x1 $y1 $x2 $y2 }

# vertical M1 over a source or drain column
proc strip {x y1 y2} { rect m1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2 }

# horizontal M1 along a row of gate contacts
proc gate_strip {y x1 x2} { rect m1 [expr {min($x1,$x2)-0.13}] [expr {$y-0.09}] [expr {max($x1,$x2)+0.13}] [expr {$y+0.09}] }

# short tracks are stretched to the Metal2 minimum area
proc track_m2 {y x1 x2} {
    set xa [expr {min($x1,$x2)-0.15}]
    set xb [expr {max($x1,$x2)+0.15}]
    set short [expr {0.74 - ($xb - $xa)}]
    if {$short > 0} {
        set xa [expr {$xa - $short/2.0}]
        set xb [expr {$xb + $short/2.0}]
    }
    rect m2 $xa [expr {$y-0.1}] $xb [expr {$y+0.1}]
}
proc column_m3 {x y1 y2} { rect m3 [expr {$x-0.1}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.15}] }
proc track_m4 {y x1 x2} { rect m4 [expr {min($x1,$x2)-0.15}] [expr {$y-0.1}] [expr {max($x1,$x2)+0.15}] [expr {$y+0.1}] }

# M3 between two M2 tracks
proc column {x y_top y_bottom} {
    column_m3 $x $y_top $y_bottom
    via23 $x $y_top
    via23 $x $y_bottom
}

# via1 on a vertical M1 column (v) or on a horizontal M1 strip (h)
proc via12 {x y {dir v}} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    if {$dir eq "v"} {
        rect m1 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
    } else {
        rect m1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
    }
    rect m2 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
}

proc via23 {x y} {
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m2 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
    rect m3 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
}

# M1 to M3 with a Metal2 landing of minimum area
proc via13 {x y {dir v}} {
    via12 $x $y $dir
    via23 $x $y
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# via stack from metal lo up to metal hi (1 to 6), square pads on every metal between
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
        } else {
            rect via$level [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        }
    }
    for {set level $lo} {$level <= $hi} {incr level} {
        set half [expr {$level == 6 ? 0.9 : ($level == 5 ? 0.45 : 0.2)}]
        rect m$level [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
}

# substrate and well ties with one row of contacts
proc tie {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    rect $cont [expr {$xa+0.12}] [expr {$ya+0.12}] [expr {$xb-0.12}] [expr {$yb-0.12}]
    rect m1 [expr {$xa+0.05}] [expr {$ya+0.05}] [expr {$xb-0.05}] [expr {$yb-0.05}]
}

proc label_port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Places a kit MOSFET with its gate centre at (cx, cy). gate: top or bot, the side of the
# poly contacts. flip puts the drain on the right. The contact head reaches 0.37 um past
# the diffusion, against 0.18 um of bare poly (NMOS) or 0.31 um of well (PMOS) on the
# other side, so the cell's centre sits off the gate's by half the difference.
proc place_fet {name model w l nf cx cy gate {flip 0}} {
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bot"}]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0 guard 0
    select cell $name
    if {$flip} { sideways }
    set bb [box values]
    set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set half [expr {$model eq "sg13_lv_pmos" ? 0.03 : 0.095}]
    set shift [expr {$gate eq "top" ? $half : -$half}]
    move to [expr {$cx - $width/2.0}]um [expr {$cy - $height/2.0 + $shift}]um
    select clear
}

# x of source/drain contact k (0 at the left) of a device centred at cx
proc contact_x {cx l nf k} { expr {$cx + ($k - $nf/2.0)*($l + 0.38)} }
proc drain_x {cx l {flip 0}} { expr {$flip ? $cx + $l/2.0 + 0.19 : $cx - $l/2.0 - 0.19} }
proc source_x {cx l {flip 0}} { expr {$flip ? $cx - $l/2.0 - 0.19 : $cx + $l/2.0 + 0.19} }
proc pad_y {cy w gate} { expr {$gate eq "top" ? $cy + $w/2.0 + 0.22 : $cy - $w/2.0 - 0.22} }
proc body_top {cy w} { expr {$cy + $w/2.0 - 0.07} }
proc body_bottom {cy w} { expr {$cy - $w/2.0 + 0.07} }

# floorplan
set y_vdda 0.0
set cy_psrc -3.6
set cy_psw -8.92
set chan_p1 -10.9
set cy_pcas -18.0
set nwell_bottom -21.2
set cy_ncas -22.9
set chan_n1 -24.4
set cy_nsw -30.7
set cy_nsrc -33.9
set y_vss -36.3
set x_tie_left -15.8
set x_tie_right 9.4
set pitch_track 0.44
proc p1 {k} { expr {$::chan_p1 - $k*$::pitch_track} }
proc n1 {k} { expr {$::chan_n1 - $k*$::pitch_track} }

# slot of the IBVCO copy in the matched rows
set x_ibvco -4.8

# PMOS sources
# The bias diode and its two copies (gate IBIAS), then the matched group (gate pbias):
# the four up-source fingers around the up reference xp3, with the slot of the IBVCO
# copy at the end. Dummies close both groups.
set w_src 5; set l_src 0.5
set psrc_bias {dummy -14.4 xpin -12.8 xp1 -11.2 xp2 -9.6 dummy -8.0}
set psrc_match [list dummy -6.4 xp5 $x_ibvco xpup_a -3.2 xpup_b -1.6 xp3 0.0 xpup_c 1.6 xpup_d 3.2 dummy 4.8]
set dummy_count 0
foreach {name x} [concat $psrc_bias $psrc_match] {
    if {$name eq "dummy"} {
        incr dummy_count
        place_fet xpdum$dummy_count sg13_lv_pmos $w_src $l_src 1 $x $cy_psrc top
        # drain, gate and source on VDDA
        wire_m1 [expr {$x-0.57}] [expr {[body_top $cy_psrc $w_src]-0.4}] [expr {$x+0.57}] $y_vdda
    } elseif {$name ne "xp5"} {
        place_fet $name sg13_lv_pmos $w_src $l_src 1 $x $cy_psrc bot
        strip [source_x $x $l_src] [body_top $cy_psrc $w_src] $y_vdda
    }
}
set y_pgate [pad_y $cy_psrc $w_src bot]
gate_strip $y_pgate -13.37 -9.6
gate_strip $y_pgate $x_ibvco 3.2

# bias diode: xpin drain onto its gate strip
strip [drain_x -12.8 $l_src] [body_top $cy_psrc $w_src] $y_pgate

# drains on tracks over the row
set t_psrc {-5.5 -4.7 -3.9}
track_m2 [lindex $t_psrc 0] -11.64 -11.64
via12 -11.64 [lindex $t_psrc 0]
track_m2 [lindex $t_psrc 1] -10.04 -10.04
via12 -10.04 [lindex $t_psrc 1]
foreach x {-3.2 -1.6 1.6 3.2} { via12 [drain_x $x $l_src] [lindex $t_psrc 0] }
track_m2 [lindex $t_psrc 0] [drain_x -3.2 $l_src] [drain_x 3.2 $l_src]
via12 [drain_x 0.0 $l_src] [lindex $t_psrc 1]
track_m2 [lindex $t_psrc 1] [drain_x 0.0 $l_src] -0.3

# PMOS switches
# Gates on top, drains and sources down into the channel.
set l_sw 0.13
place_fet xp3w sg13_lv_pmos 1.5 $l_sw 1 -0.9 $cy_psw top
place_fet xpsw sg13_lv_pmos 3 $l_sw 2 2.0 $cy_psw top
# The discharge inverter's pull-up is long so that xdis turns on late when EN falls.
set w_en1 0.5; set l_en1 1
place_fet xen1 sg13_lv_pmos $w_en1 $l_en1 1 5.6 $cy_psw top

# PMOS cascodes
# Gates at the bottom on one pcasc strip, drains and sources up into the channel.
set l_cas 0.25
place_fet xp4 sg13_lv_pmos 2 1 1 -7.6 $cy_pcas bot
place_fet xp3c sg13_lv_pmos 5 $l_cas 1 -0.9 $cy_pcas bot
place_fet xpcas sg13_lv_pmos 5 $l_cas 4 2.0 $cy_pcas bot
set y_pcasc [pad_y $cy_pcas 5 bot]
gate_strip $y_pcasc -7.6 [expr {2.0 + 1.5*($l_cas+0.38)}]
wire_m1 -7.73 [pad_y $cy_pcas 2 bot] -7.47 $y_pcasc

# channel P1
# tracks, top to bottom
set k_vdda 0; set k_upsrc 1; set k_p3a 2; set k_enb 3; set k_upcasc 4; set k_p3b 5
set k_p5a 6; set k_pbias 7; set k_vctl 8; set k_ibvco 9; set k_pcasc 10

proc to_p1 {x y_from k} { strip $x $y_from [p1 $k]; via12 $x [p1 $k] }

set bot_sw15 [body_bottom $cy_psw 1.5]
set bot_sw3 [body_bottom $cy_psw 3]
set bot_en1 [body_bottom $cy_psw $w_en1]
set top_cas5 [body_top $cy_pcas 5]
set top_cas2 [body_top $cy_pcas 2]

track_m2 [p1 $k_vdda] $x_tie_left $x_tie_right
via12 $x_tie_left [p1 $k_vdda]
via12 $x_tie_right [p1 $k_vdda]
to_p1 [source_x 5.6 $l_en1] $bot_en1 $k_vdda
to_p1 [source_x -7.6 1] $top_cas2 $k_vdda

to_p1 [contact_x 2.0 $l_sw 2 1] $bot_sw3 $k_upsrc
track_m2 [p1 $k_upsrc] 2.0 2.0

to_p1 [source_x -0.9 $l_sw] $bot_sw15 $k_p3a
track_m2 [p1 $k_p3a] [source_x -0.9 $l_sw] -0.3

to_p1 [drain_x 5.6 $l_en1] $bot_en1 $k_enb
track_m2 [p1 $k_enb] [drain_x 5.6 $l_en1] 6.2

foreach k {0 2} { to_p1 [contact_x 2.0 $l_sw 2 $k] $bot_sw3 $k_upcasc }
foreach k {1 3} { to_p1 [contact_x 2.0 $l_cas 4 $k] $top_cas5 $k_upcasc }
track_m2 [p1 $k_upcasc] [contact_x 2.0 $l_cas 4 1] [contact_x 2.0 $l_cas 4 3]

to_p1 [drain_x -0.9 $l_sw] $bot_sw15 $k_p3b
to_p1 [source_x -0.9 $l_cas] $top_cas5 $k_p3b
track_m2 [p1 $k_p3b] [drain_x -0.9 $l_sw] [source_x -0.9 $l_cas]

to_p1 [drain_x -0.9 $l_cas] $top_cas5 $k_pbias
track_m2 [p1 $k_pbias] [drain_x -0.9 $l_cas] -2.4

foreach k {0 2 4} { to_p1 [contact_x 2.0 $l_cas 4 $k] $top_cas5 $k_vctl }
track_m2 [p1 $k_vctl] [contact_x 2.0 $l_cas 4 0] 4.2

to_p1 [drain_x -7.6 1] $top_cas2 $k_pcasc
track_m2 [p1 $k_pcasc] [drain_x -7.6 1] -6.2

# IBVCO copy
# xp5 sits in its slot of the matched row, xp5c in the cascode row; p5a and IBVCO run
# through the channel. Its sizes are set here only.
set ibvco_src {w 5 l 0.5}
set ibvco_casc {w 5 l 0.25}
set w5 [dict get $ibvco_src w]
set l5 [dict get $ibvco_src l]
set w5c [dict get $ibvco_casc w]
set l5c [dict get $ibvco_casc l]
set x_p5a [drain_x $x_ibvco $l5]

place_fet xp5 sg13_lv_pmos $w5 $l5 1 $x_ibvco $cy_psrc bot
strip [source_x $x_ibvco $l5] [body_top $cy_psrc $w5] $y_vdda
wire_m1 [expr {$x_ibvco-0.13}] [pad_y $cy_psrc $w5 bot] [expr {$x_ibvco+0.13}] $y_pgate
via12 $x_p5a [lindex $t_psrc 2]
track_m2 [lindex $t_psrc 2] $x_p5a $x_p5a
column $x_p5a [lindex $t_psrc 2] [p1 $k_p5a]

place_fet xp5c sg13_lv_pmos $w5c $l5c 1 $x_ibvco $cy_pcas bot
wire_m1 [expr {$x_ibvco-0.13}] [pad_y $cy_pcas $w5c bot] [expr {$x_ibvco+0.13}] $y_pcasc
to_p1 [source_x $x_ibvco $l5c] [body_top $cy_pcas $w5c] $k_p5a
track_m2 [p1 $k_p5a] $x_p5a [source_x $x_ibvco $l5c]
to_p1 [drain_x $x_ibvco $l5c] [body_top $cy_pcas $w5c] $k_ibvco
track_m2 [p1 $k_ibvco] [drain_x $x_ibvco $l5c] -14.8
label_port IBVCO m2 -14.8 [p1 $k_ibvco]

# NMOS cascodes
# Gates on top on one ncasc strip, drains and sources down into the channel.
place_fet xn2 sg13_lv_nmos 0.5 1 1 -7.6 $cy_ncas top
place_fet xn4c sg13_lv_nmos 2.5 $l_cas 1 -5.0 $cy_ncas top
place_fet xn1c sg13_lv_nmos 2.5 $l_cas 1 -3.2 $cy_ncas top
place_fet xn3c sg13_lv_nmos 2.5 $l_cas 1 -1.4 $cy_ncas top
place_fet xncas sg13_lv_nmos 2.5 $l_cas 4 2.0 $cy_ncas top
set y_ncasc [pad_y $cy_ncas 2.5 top]
gate_strip $y_ncasc -10.04 [expr {2.0 + 1.5*($l_cas+0.38)}]
wire_m1 -7.73 $y_ncasc -7.47 [pad_y $cy_ncas 0.5 top]

# NMOS switches
# Gates at the bottom, drains and sources up into the channel.
place_fet xn1w sg13_lv_nmos 0.75 $l_sw 1 -3.2 $cy_nsw bot
place_fet xn3w sg13_lv_nmos 0.75 $l_sw 1 -1.4 $cy_nsw bot
place_fet xnsw sg13_lv_nmos 1.5 $l_sw 2 2.0 $cy_nsw bot
place_fet xen0 sg13_lv_nmos 0.5 $l_sw 1 5.6 $cy_nsw bot
place_fet xdis sg13_lv_nmos 2 0.5 1 7.6 $cy_nsw bot

# channel N1
set k_vss 0; set k_nbias 1; set k_pbias_n 2; set k_pcasc_n 3; set k_ncasc 4; set k_n4a 5
set k_vctl_n 6; set k_n1b 7; set k_n3b 8; set k_dncasc 9; set k_n1a 10; set k_n3a 11
set k_dnsrc 12; set k_enb_n 13

proc to_n1 {x y_from k} { strip $x $y_from [n1 $k]; via12 $x [n1 $k] }

set bot_ncas [body_bottom $cy_ncas 2.5]
set bot_ncas05 [body_bottom $cy_ncas 0.5]
set top_nsw075 [body_top $cy_nsw 0.75]
set top_nsw15 [body_top $cy_nsw 1.5]
set top_nsw05 [body_top $cy_nsw 0.5]
set top_nsw2 [body_top $cy_nsw 2]

track_m2 [n1 $k_vss] $x_tie_left $x_tie_right
via12 $x_tie_left [n1 $k_vss]
via12 $x_tie_right [n1 $k_vss]
to_n1 [source_x -7.6 1] $bot_ncas05 $k_vss
to_n1 [source_x 5.6 $l_sw] $top_nsw05 $k_vss
to_n1 [source_x 7.6 0.5] $top_nsw2 $k_vss

to_n1 [drain_x -3.2 $l_cas] $bot_ncas $k_nbias
track_m2 [n1 $k_nbias] -11.64 [drain_x -3.2 $l_cas]

to_n1 [drain_x -1.4 $l_cas] $bot_ncas $k_pbias_n
track_m2 [n1 $k_pbias_n] -2.4 [drain_x -1.4 $l_cas]

to_n1 [drain_x -5.0 $l_cas] $bot_ncas $k_pcasc_n
track_m2 [n1 $k_pcasc_n] -6.2 [drain_x -5.0 $l_cas]

to_n1 [drain_x -7.6 1] $bot_ncas05 $k_ncasc
track_m2 [n1 $k_ncasc] -10.04 [drain_x -7.6 1]

to_n1 [source_x -5.0 $l_cas] $bot_ncas $k_n4a
track_m2 [n1 $k_n4a] [source_x -5.0 $l_cas] -0.44

foreach k {0 2 4} { to_n1 [contact_x 2.0 $l_cas 4 $k] $bot_ncas $k_vctl_n }
to_n1 [drain_x 7.6 0.5] $top_nsw2 $k_vctl_n
track_m2 [n1 $k_vctl_n] [contact_x 2.0 $l_cas 4 0] [drain_x 7.6 0.5]

to_n1 [source_x -3.2 $l_cas] $bot_ncas $k_n1b
to_n1 [drain_x -3.2 $l_sw] $top_nsw075 $k_n1b
track_m2 [n1 $k_n1b] [drain_x -3.2 $l_sw] [source_x -3.2 $l_cas]

to_n1 [source_x -1.4 $l_cas] $bot_ncas $k_n3b
to_n1 [drain_x -1.4 $l_sw] $top_nsw075 $k_n3b
track_m2 [n1 $k_n3b] [drain_x -1.4 $l_sw] [source_x -1.4 $l_cas]

foreach k {1 3} { to_n1 [contact_x 2.0 $l_cas 4 $k] $bot_ncas $k_dncasc }
foreach k {0 2} { to_n1 [contact_x 2.0 $l_sw 2 $k] $top_nsw15 $k_dncasc }
track_m2 [n1 $k_dncasc] [contact_x 2.0 $l_cas 4 1] [contact_x 2.0 $l_cas 4 3]

to_n1 [source_x -3.2 $l_sw] $top_nsw075 $k_n1a
track_m2 [n1 $k_n1a] [source_x -3.2 $l_sw] -2.04

to_n1 [source_x -1.4 $l_sw] $top_nsw075 $k_n3a
track_m2 [n1 $k_n3a] [source_x -1.4 $l_sw] 1.16

to_n1 [contact_x 2.0 $l_sw 2 1] $top_nsw15 $k_dnsrc
track_m2 [n1 $k_dnsrc] 2.0 3.0

to_n1 [drain_x 5.6 $l_sw] $top_nsw05 $k_enb_n
track_m2 [n1 $k_enb_n] [drain_x 5.6 $l_sw] 6.2

# NMOS sources
# Gate nbias on top: the four down-source fingers (A) around the two unit mirrors xn1 and
# xn3, with the pcasc bias unit xn4 between them. Sources down to the VSS rail.
set w_nsrc 2.5
set nsrc_row {dummy -6.4 xndn_a -4.8 xndn_b -3.2 xn1 -1.6 xn4 0.0 xn3 1.6 xndn_c 3.2 xndn_d 4.8 dummy 6.4}
set dummy_count 0
foreach {name x} $nsrc_row {
    if {$name eq "dummy"} {
        incr dummy_count
        place_fet xndum$dummy_count sg13_lv_nmos $w_nsrc $l_src 1 $x $cy_nsrc bot
        wire_m1 [expr {$x-0.57}] [expr {[body_bottom $cy_nsrc $w_nsrc]+0.4}] [expr {$x+0.57}] $y_vss
    } else {
        place_fet $name sg13_lv_nmos $w_nsrc $l_src 1 $x $cy_nsrc top
        strip [source_x $x $l_src] [body_bottom $cy_nsrc $w_nsrc] $y_vss
    }
}
set y_ngate [pad_y $cy_nsrc $w_nsrc top]
gate_strip $y_ngate -11.64 4.8

set t_nsrc {-34.9 -34.3 -33.7 -33.1}
foreach x {-4.8 -3.2 3.2 4.8} { via12 [drain_x $x $l_src] [lindex $t_nsrc 0] }
track_m2 [lindex $t_nsrc 0] [drain_x -4.8 $l_src] 17.2
via12 [drain_x -1.6 $l_src] [lindex $t_nsrc 1]
via12 [drain_x 0.0 $l_src] [lindex $t_nsrc 2]
via12 [drain_x 1.6 $l_src] [lindex $t_nsrc 3]

# columns between rows

column 2.0 [lindex $t_psrc 0] [p1 $k_upsrc]
column -0.3 [lindex $t_psrc 1] [p1 $k_p3a]
column 4.2 [p1 $k_vctl] [n1 $k_vctl_n]
column 6.2 [p1 $k_enb] [n1 $k_enb_n]
column 3.0 [n1 $k_dnsrc] [lindex $t_nsrc 0]
column -2.04 [n1 $k_n1a] [lindex $t_nsrc 1]
column -0.44 [n1 $k_n4a] [lindex $t_nsrc 2]
column 1.16 [n1 $k_n3a] [lindex $t_nsrc 3]
track_m2 [lindex $t_nsrc 1] [drain_x -1.6 $l_src] -2.04
track_m2 [lindex $t_nsrc 2] [drain_x 0.0 $l_src] -0.44
track_m2 [lindex $t_nsrc 3] [drain_x 1.6 $l_src] 1.16

# pbias: P source gates, xp3c, xn3c, its capacitor
column -2.4 [p1 $k_pbias] [n1 $k_pbias_n]
column_m3 -2.4 0.9 [p1 $k_pbias]
via13 -2.4 $y_pgate h

# pcasc: xp4, P cascode gates, xn4c, its capacitor
column -6.2 [p1 $k_pcasc] [n1 $k_pcasc_n]
column_m3 -6.2 0.9 [p1 $k_pcasc]
via13 -6.2 $y_pcasc h

# nbias: xp1, xn1c, N source gates, its capacitor
column -11.64 [lindex $t_psrc 0] [n1 $k_nbias]
column_m3 -11.64 [n1 $k_nbias] -37.2
via13 -11.64 $y_ngate h

# ncasc: xp2, xn2, N cascode gates, its capacitor
column -10.04 [lindex $t_psrc 1] [n1 $k_ncasc]
column_m3 -10.04 [n1 $k_ncasc] -37.2
via13 -10.04 $y_ncasc h

# xp3w gate to VSS
set y_p3w_gate [pad_y $cy_psw 1.5 top]
wire_m1 -1.03 $y_p3w_gate -0.77 -7.6
via13 -0.9 -7.75
column -0.9 -7.75 [n1 $k_vss]

# xn1w and xn3w gates to VDDA
set y_nw_gate [pad_y $cy_nsw 0.75 bot]
gate_strip $y_nw_gate -4.2 -1.4
via13 -4.2 $y_nw_gate h
column -4.2 [p1 $k_vdda] $y_nw_gate

# EN into its inverter, enb to the discharge switch
set y_en_top [pad_y $cy_psw $w_en1 top]
wire_m1 5.47 $y_en_top 5.73 -7.6
via13 5.6 -7.65
set y_en_bot [pad_y $cy_nsw 0.5 bot]
wire_m1 5.47 $y_en_bot 5.73 -31.75
via13 5.6 -31.75
column_m3 5.6 -7.65 -31.75
set y_dis_gate [pad_y $cy_nsw 2 bot]
wire_m1 7.47 $y_dis_gate 7.73 -32.4
wire_m1 6.07 -32.5 7.73 -32.3
via13 6.2 -32.4 h
column_m3 6.2 [n1 $k_enb_n] -32.4

# ties and wells
tie n -16.6 [expr {$y_vdda-0.3}] 10.2 [expr {$y_vdda+0.3}]
tie n [expr {$x_tie_left-0.3}] -20.5 [expr {$x_tie_left+0.3}] $y_vdda
tie n [expr {$x_tie_right-0.3}] -20.5 [expr {$x_tie_right+0.3}] $y_vdda
rect nwell -17.0 0.8 10.6 $nwell_bottom
tie p -26.6 [expr {$y_vss-0.3}] 14.0 [expr {$y_vss+0.3}]
tie p [expr {$x_tie_left-0.3}] $y_vss [expr {$x_tie_left+0.3}] -22.0
tie p [expr {$x_tie_right-0.3}] $y_vss [expr {$x_tie_right+0.3}] -22.0

# drivers
# UP above the axis and DN below it, drawn as mirror images: NMOS next to the shared VSS
# tie, PMOS outside in its own well. Drains on the right. The third DN stage is the pass
# gate that matches the UP chain's third inverter.
set y_upb [pad_y $cy_psw 3 top]
set y_dngate [expr {[pad_y $cy_nsw 1.5 bot] - 0.18}]
set y_ax [expr {($y_upb + $y_dngate)/2.0}]
set x_stages {-23.4 -21.6 -19.8}
set stage_sizes {{1 0.5} {2 1} {2 1}}
set x_route -17.0

foreach chain {up dn} s {1 -1} names {{xua xub xuc} {xda xdb xdc}} port {UP DN} {
    set cyn [expr {$y_ax + $s*1.6}]
    set cyp [expr {$y_ax + $s*4.6}]
    set gate_n [expr {$s > 0 ? "top" : "bot"}]
    set gate_p [expr {$s > 0 ? "bot" : "top"}]
    set y_in [expr {$y_ax + $s*2.85}]
    set y_rail [expr {$y_ax + $s*6.3}]
    set x_prev ""
    foreach x $x_stages size $stage_sizes name $names {
        set wp [lindex $size 0]
        set wn [lindex $size 1]
        place_fet ${name}0 sg13_lv_nmos $wn $l_sw 1 $x $cyn $gate_n 1
        place_fet ${name}1 sg13_lv_pmos $wp $l_sw 1 $x $cyp $gate_p 1
        set xd [drain_x $x $l_sw 1]
        set xs [source_x $x $l_sw 1]
        set y_dn [expr {$cyn + $s*max($wn/2.0 - 0.22, 0.0)}]
        set y_dp [expr {$cyp - $s*($wp/2.0 - 0.22)}]
        via12 $xd $y_dn
        via12 $xd $y_dp
        rect m2 [expr {$xd-0.1}] $y_dn [expr {$xd+0.1}] $y_dp
        set pass [expr {$name eq "xdc"}]
        if {$pass} {
            # pass gate: sources to the previous stage, gates to the rails
            set y_sn $y_dn
            set y_sp $y_dp
            via12 $xs $y_sn
            via12 $xs $y_sp
            rect m2 [expr {$xs-0.1}] $y_sn [expr {$xs+0.1}] $y_sp
            set x_in $xs
            set y_gn [pad_y $cyn $wn $gate_n]
            set y_gp [pad_y $cyp $wp $gate_p]
            wire_m1 [expr {$x-0.13}] $y_gn [expr {$x+0.13}] [expr {$y_ax-2.7}]
            wire_m1 [expr {$x-0.13}] [expr {$y_ax-2.7}] [expr {$x+0.95}] [expr {$y_ax-2.5}]
            via13 [expr {$x+0.8}] [expr {$y_ax-2.6}] h
            column_m3 [expr {$x+0.8}] [expr {$y_ax-2.6}] $y_rail
            via13 [expr {$x+0.8}] $y_rail h
            wire_m1 [expr {$x-0.13}] $y_gp [expr {$x+0.13}] [expr {$y_ax-3.0}]
            wire_m1 [expr {$x-0.13}] [expr {$y_ax-3.2}] [expr {$x+1.55}] [expr {$y_ax-3.0}]
            via13 [expr {$x+1.4}] [expr {$y_ax-3.1}] h
            column_m3 [expr {$x+1.4}] [expr {$y_ax-3.1}] $y_ax
            via13 [expr {$x+1.4}] $y_ax h
        } else {
            # inverter: gates joined, sources to the rails
            wire_m1 [expr {$x-0.13}] [pad_y $cyn $wn $gate_n] [expr {$x+0.13}] [pad_y $cyp $wp $gate_p]
            strip $xs [expr {$cyn - $s*($wn/2.0 - 0.07)}] $y_ax
            strip $xs [expr {$cyp + $s*($wp/2.0 - 0.07)}] $y_rail
            # input taken beside the gate link, clear of the drain link on M2
            set x_in [expr {$x - 0.55}]
            wire_m1 [expr {$x - 0.7}] [expr {$y_in - 0.1}] $x [expr {$y_in + 0.1}]
            via12 $x_in $y_in h
        }
        if {$x_prev eq ""} {
            track_m2 $y_in -26.6 $x_in
            label_port $port m2 -26.5 $y_in
        } else {
            track_m2 $y_in $x_prev $x_in
        }
        set x_prev $xd
    }

    # last stage out to the switch gate
    set y_out [expr {$y_ax + $s*3.82}]
    set y_target [expr {$s > 0 ? $y_upb : $y_dngate}]
    track_m2 $y_out $x_prev $x_route
    via23 $x_route $y_out
    column_m3 $x_route $y_out $y_target
    via23 $x_route $y_target
    track_m2 $y_target $x_route 2.0
    via12 2.0 $y_target h

    # wells and ties
    tie n -26.6 [expr {$y_rail-0.3}] -19.0 [expr {$y_rail+0.3}]
    rect nwell -27.0 [expr {$y_ax + $s*2.9}] -18.7 [expr {$y_ax + $s*7.0}]
}
gate_strip $y_upb [contact_x 2.0 $l_sw 2 0.5] [contact_x 2.0 $l_sw 2 1.5]
set y_xnsw_gate [pad_y $cy_nsw 1.5 bot]
gate_strip $y_xnsw_gate [contact_x 2.0 $l_sw 2 0.5] [contact_x 2.0 $l_sw 2 1.5]
wire_m1 1.85 $y_dngate 2.15 $y_xnsw_gate
tie p -26.6 [expr {$y_ax-0.3}] -18.2 [expr {$y_ax+0.3}]

# driver rails: VDDA of the UP well to the core tie, the DN well through M3, VSS to the bottom rail
wire_m1 -19.1 [expr {$y_ax+6.05}] -15.7 [expr {$y_ax+6.55}]
foreach y [list [expr {$y_ax+6.3}] [expr {$y_ax-6.3}]] { via13 -25.6 $y h }
column_m3 -25.6 [expr {$y_ax+6.3}] [expr {$y_ax-6.3}]
foreach y [list $y_ax $y_vss] { via13 -26.2 $y h }
column_m3 -26.2 $y_ax $y_vss

# bias capacitors
# pbias and pcasc above the VDDA rail, nbias and ncasc below the VSS rail, each top plate
# brought down at its gate net's column; bottom plates tabbed onto the rails.
proc place_cap {name w l cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    set bb [box values]
    set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $width/2.0}]um [expr {$cy - $height/2.0}]um
    select clear
}

place_cap xcpc 18 18 -14.5 11.6
place_cap xcpg 18 18 6.0 11.6
place_cap xcng 18 18 -14.5 -47.9
place_cap xcnc 18 18 6.0 -47.9
place_cap xcdn 3.6 3.6 13.5 -33.0

stack -6.2 0.9 3 6
rect m6 -7.1 0.0 -5.3 3.8
stack -2.4 0.9 3 6
rect m6 -3.3 0.0 -1.5 3.8
stack -11.64 -37.2 3 6
rect m6 -12.54 -39.9 -10.74 -36.3
stack -10.04 -37.2 3 4
track_m4 -37.2 -10.04 -2.0
stack -2.0 -37.2 4 6
rect m6 -2.9 -39.9 -1.1 -36.3
stack 17.2 -34.9 2 6
rect m6 13.5 -35.8 18.1 -32.2

rect m5 -15.5 -0.45 -13.5 2.0
stack -14.5 0.0 1 5
rect m5 5.0 -0.45 7.0 2.0
stack 6.0 0.0 1 5
rect m5 -15.5 -38.3 -13.5 -35.85
stack -14.5 $y_vss 1 5
rect m5 5.0 -38.3 7.0 -35.85
stack 6.0 $y_vss 1 5
rect m5 12.5 -36.75 13.5 -35.1
stack 13.0 $y_vss 1 5

# ports
label_port VDDA m1 -16.0 $y_vdda
label_port VSS m1 -16.0 $y_vss
label_port IBIAS m1 -12.0 $y_pgate
label_port VCTL m3 4.2 -20.0
label_port EN m3 5.6 -20.0

select top cell
gds write $root/build/layout/cp.gds
quit -noprompt
