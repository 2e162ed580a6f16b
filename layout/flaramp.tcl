namespace path {::tcl::mathop ::tcl::mathfunc}

# GRID, ORIGIN AND SHAPES

# Every coordinate given to the procedures below is in um, relative to the origin of the
# section being drawn; the geometry queries answer in the same frame.
set origin {0 0}
array set device {}

proc snap {value} {
    format %.3f [* [round [/ $value 0.005]] 0.005]
}

proc origin {x y} {
    set ::origin [list $x $y]
}

proc absolute_x {x} {snap [+ $x [lindex $::origin 0]]}
proc absolute_y {y} {snap [+ $y [lindex $::origin 1]]}
proc local_x {x} {snap [- $x [lindex $::origin 0]]}
proc local_y {y} {snap [- $y [lindex $::origin 1]]}

proc rect {layer x1 y1 x2 y2} {
    set left [absolute_x [min $x1 $x2]]
    set right [absolute_x [max $x1 $x2]]
    set bottom [absolute_y [min $y1 $y2]]
    set top [absolute_y [max $y1 $y2]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Straight wire from one centre point to another; the ends reach half a width beyond them.
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [/ $width 2.0]
    rect $layer [- [min $x1 $x2] $half] [- [min $y1 $y2] $half] \
        [+ [max $x1 $x2] $half] [+ [max $y1 $y2] $half]
}

# Via stack from metal low to metal high (1 to 6, 6 being TopMetal1) centred at x y. Cuts are
# 0.2 um contacts (TopVia1 0.62 um); pads are 0.3 um at the ends and 0.4 um inside the stack,
# to meet the minimum metal area, unless the lowest pad is given as {width height}. Around
# TopVia1 the pads are 0.82 um of metal 5 and 1.64 um of TopMetal1, its minimum width.
proc via {x y low high {pad {0.3 0.3}}} {
    for {set metal $low} {$metal < $high} {incr metal} {
        set half [expr {$metal == 5 ? 0.31 : 0.1}]
        rect via$metal [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    }
    for {set metal $low} {$metal <= $high} {incr metal} {
        if {$metal == 6} {
            lassign {1.64 1.64} width height
        } elseif {$metal == 5 && $high == 6} {
            lassign {0.82 0.82} width height
        } elseif {$metal == $low} {
            lassign $pad width height
        } elseif {$metal == $high} {
            lassign {0.3 0.3} width height
        } else {
            lassign {0.4 0.4} width height
        }
        rect m$metal [- $x [/ $width 2.0]] [- $y [/ $height 2.0]] \
            [+ $x [/ $width 2.0]] [+ $y [/ $height 2.0]]
    }
}

# A port labelled on a 0.2 um square at x y, or on the whole of a strap {x1 y1 x2 y2}, which
# then becomes the pin of the LEF abstract.
proc pin {name layer args} {
    if {[llength $args] == 4} {
        rect $layer {*}$args
    } else {
        lassign $args x y
        rect $layer [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    }
    label $name c $layer
    port make
}

# TAPS AND WELLS

# Tap strips: the contact row runs along the longer side of the box, diffusion 0.07 um and
# metal 1 0.05 um around it.
proc ptap {x1 y1 x2 y2} {
    rect psd [- $x1 0.07] [- $y1 0.07] [+ $x2 0.07] [+ $y2 0.07]
    rect psc $x1 $y1 $x2 $y2
    rect m1 [- $x1 0.05] [- $y1 0.05] [+ $x2 0.05] [+ $y2 0.05]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd [- $x1 0.07] [- $y1 0.07] [+ $x2 0.07] [+ $y2 0.07]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 [- $x1 0.05] [- $y1 0.05] [+ $x2 0.05] [+ $y2 0.05]
}

proc nwell {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# DEVICES

# MOS from the kit's generator, left edge at x and centre line at y; w is the width of one
# finger (the schematic's w divided by its ng). The drawn box is checked against the pitch
# assumed here, which the generator's rules fix (0.44 um beside a dogbone diffusion under
# 0.3 um, 0.38 um otherwise); a PMOS box includes its own n-well, 0.31 um around the
# diffusion. Strips are numbered from the left and carry metal 2 from the generator.
# Gates are contacted at both ends in metal 1 only, and joined by metal 1 bars when nf > 1:
# the generator's metal 2 gate bars lie 0.15 um from the strips' metal 2 (M2.b). With one
# finger the bars must stay off, because the generator would still draw them to the strip
# centres, where they reach the gate of a device abutted on that strip.
# - Under l = 0.5 um the strips' metal 2 stops 0.11 um short at both ends, so that gate vias
#   keep 0.21 um from it.
# - Every gate contact gets a 0.44 x 0.21 um metal 1 pad, for the minimum area and the via 1
#   enclosure (0.01 um).
# - Dogbone diffusions get half-length gate contacts, which keep 0.18 um from the strips'
#   metal 1, and metal 1 and 2 pads on each strip for the minimum area.
proc mos {name type x y w l nf args} {
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set gate [expr {$w / 2.0 + 0.22 + ($w < 0.16 ? 0.01 : 0.0)}]
    set well [expr {[string match *pmos $type] ? 0.31 : 0.0}]
    set width [expr {$nf * $pitch + 0.3 + 2 * $well}]
    set options [dict merge [dict create conn_gates [> $nf 1] viagate 0 topc 1 botc 1] $args]
    if {$w < 0.3} {dict set options polycov 50}
    if {$l < 0.5} {
        set cover [int [* 100 [/ [- $w 0.37] [- $w 0.15]]]]
        dict set options viasrc $cover
        dict set options viadrn $cover
    }

    # extent above and below the centre line; a side without gate contacts ends at the
    # n-well or the poly end cap
    set sides {}
    set bare [+ [/ [max $w 0.3] 2.0] [max $well 0.18]]
    set above [expr {[dict get $options topc] ? $gate + 0.15 : $bare}]
    set below [expr {[dict get $options botc] ? $gate + 0.15 : $bare}]
    if {[dict get $options topc]} {lappend sides top}
    if {[dict get $options botc]} {lappend sides bottom}
    if {[llength $sides] == 2} {
        set above [max $above [+ [/ [max $w 0.3] 2.0] $well]]
        set below $above
    }
    set height [+ $above $below]

    set left [absolute_x $x]
    set bottom [absolute_y [- $y $below]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$options
    select cell $name
    lassign [box values] llx lly urx ury
    if {abs($urx - $llx - $width) > 0.003 || abs($ury - $lly - $height) > 0.003} {
        error "$name: drawn [- $urx $llx] x [- $ury $lly] um, expected $width x $height um"
    }
    set ::device($name) [dict create left $llx bottom $lly right $urx top $ury \
        first [+ $llx $well 0.15] pitch $pitch gate $gate nf $nf sides $sides \
        centre [absolute_y $y]]
    for {set i 0} {$i < $nf} {incr i} {
        foreach side $sides {
            set gate_x [gate_x $name $i]
            set gate_y [gate_y $name $side]
            rect m1 [- $gate_x 0.22] [- $gate_y 0.105] [+ $gate_x 0.22] [+ $gate_y 0.105]
        }
    }
    if {$w < 0.3} {
        for {set i 0} {$i <= $nf} {incr i} {
            set strip_x [strip $name $i]
            set y [centre $name]
            rect m1 [- $strip_x 0.15] [- $y 0.17] [+ $strip_x 0.15] [+ $y 0.17]
            rect m2 [- $strip_x 0.15] [- $y 0.25] [+ $strip_x 0.15] [+ $y 0.25]
        }
    }
}

# rppd bars of width w and length l from the kit's generator, turned to run along x; the
# bars are numbered from the top, and each has a contact at its left and right ends.
proc resistor {name x y w l bars} {
    set left [absolute_x $x]
    set bottom [absolute_y $y]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l nx $bars snake 0 bar 0 guard 0 vias 0
    select cell $name
    clockwise 90
    move to ${left}um ${bottom}um
    lassign [box values] llx lly urx ury
    set ::device($name) [dict create left $llx bottom $lly right $urx top $ury \
        pitch [+ $w 0.48] width $w]
}

# MIM capacitor (cap_cmim, no guard ring) of w x l um from the kit's generator, lower-left
# corner at x y. Its box is the metal 5 bottom plate, 0.6 um around the MIM; the top plate is
# reached on TopMetal1, which covers the MIM less 0.2 um.
proc capacitor {name x y w l} {
    set left [absolute_x $x]
    set bottom [absolute_y $y]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    lassign [box values] llx lly urx ury
    if {abs($urx - $llx - $w - 1.2) > 0.003 || abs($ury - $lly - $l - 1.2) > 0.003} {
        error "$name: drawn [- $urx $llx] x [- $ury $lly] um, expected a 0.6 um plate margin"
    }
    set ::device($name) [dict create left $llx bottom $lly right $urx top $ury \
        centre [snap [/ [+ $lly $ury] 2.0]]]
}

proc field {name key} {dict get $::device($name) $key}
proc left {name} {local_x [field $name left]}
proc right {name} {local_x [field $name right]}
proc bottom {name} {local_y [field $name bottom]}
proc top {name} {local_y [field $name top]}
proc centre {name} {local_y [field $name centre]}

# x of source/drain strip i
proc strip {name i} {
    local_x [+ [field $name first] [* $i [field $name pitch]]]
}

# x of the gate of finger i, and y of the gate contact row (side top or bottom)
proc gate_x {name i} {
    local_x [+ [field $name first] [* [+ $i 0.5] [field $name pitch]]]
}

proc gate_y {name side} {
    set offset [field $name gate]
    if {$side eq "bottom"} {set offset [- $offset]}
    local_y [+ [field $name centre] $offset]
}

# centre of a resistor bar's end contact (side left or right)
proc bar_end {name i side} {
    set x [expr {$side eq "left" ? [field $name left] + 0.15 : [field $name right] - 0.15}]
    set y [- [field $name top] [/ [field $name width] 2.0] [* $i [field $name pitch]]]
    list [local_x $x] [local_y $y]
}

# Via from a strip's metal 2 up to metal high, at height y.
proc strip_via {name i y {high 3}} {
    via [strip $name $i] $y 2 $high {0.3 0.5}
}

# Gate contact up to metal high: via 1 on the contact row, then metal 2 outwards (away from
# the diffusion) to the via 2 at gate_pin, which keeps 0.21 um from the strips' metal 2
# for l of 0.5 um or more.
proc gate_pin {name side} {
    set offset [expr {$side eq "top" ? 0.3 : -0.3}]
    + [gate_y $name $side] $offset
}

proc gate_via {name i side {high 3}} {
    set x [gate_x $name $i]
    set y [gate_y $name $side]
    set pin [gate_pin $name $side]
    rect via1 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect m2 [- $x 0.15] [min [- $y 0.1] [- $pin 0.15]] [+ $x 0.15] [max [+ $y 0.1] [+ $pin 0.15]]
    via $x $pin 2 $high
}

# ROWS

# A row of fingers of one width and length, gates contacted on one side only (gate top or
# bottom) and joined by the generator's metal 1 bar. nets names every strip from the left.
# A strip on the rail net is tied in metal 1 to the tap rail on the side away from the gates
# (rail {net y}); any other strip is raised in metal 2 to the metal 3 line of its net
# (lines {net y ...}), which may run over the diffusion. The generator's metal 2 on a rail
# strip is under the minimum area, so it gets a pad.
# Returns net {x1 x2 y} for each line drawn.
proc row {name type x y w l nets args} {
    array set option {gate top lines {} rail {}}
    array set option $args
    set nf [- [llength $nets] 1]
    set contacts [expr {$option(gate) eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    mos $name $type $x $y $w $l $nf {*}$contacts
    lassign $option(rail) rail_net rail_y

    set away [expr {$option(gate) eq "top" ? -1 : 1}]
    if {$rail_net ne "" && ($rail_y - [centre $name]) * $away <= 0} {
        error "$name: the rail must lie on the side away from the gates"
    }

    set drawn {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        set strip_x [strip $name $k]
        if {$net eq $rail_net} {
            rect m1 [- $strip_x 0.15] [centre $name] [+ $strip_x 0.15] $rail_y
            rect m2 [- $strip_x 0.15] [- [centre $name] 0.25] [+ $strip_x 0.15] \
                [+ [centre $name] 0.25]
        } elseif {[dict exists $option(lines) $net]} {
            set line_y [dict get $option(lines) $net]
            wire m2 $strip_x [centre $name] $strip_x $line_y
            via $strip_x $line_y 2 3 {0.3 0.5}
            dict lappend drawn $net $strip_x
        } else {
            error "$name: strip $k on $net has neither a line nor the rail"
        }
    }
    set result {}
    dict for {net places} $drawn {
        set line_y [dict get $option(lines) $net]
        set x1 [min {*}$places]
        set x2 [max {*}$places]
        if {$x2 > $x1} {wire m3 $x1 $line_y $x2 $line_y 0.2}
        dict set result $net [list $x1 $x2 $line_y]
    }
    return $result
}

# The gate bar of a row carried on in metal 1 beyond its end strip (end left or right) to a
# via stack up to metal high; returns the stack's x.
proc row_gate {name end {high 3}} {
    set side [lindex [field $name sides] 0]
    set gate_y [gate_y $name $side]
    if {$end eq "right"} {
        set gate_x [gate_x $name [- [field $name nf] 1]]
        set via_x [+ [strip $name [field $name nf]] 0.6]
    } else {
        set gate_x [gate_x $name 0]
        set via_x [- [strip $name 0] 0.6]
    }
    wire m1 $gate_x $gate_y $via_x $gate_y 0.21
    via $via_x $gate_y 1 $high
    return $via_x
}

# TRACKS

# Metal 4 tracks shared by the sinks, fa_gm2's tail, the NMOS band and the PMOS band, as x
# from the bands' left edge. NB (sinks, tail and NMOS band) and VDD_LEFT (PMOS band) share an
# x. A and A2, PB and PB2 carry one net on either side of a jog; FL2 and FR2 bring the input
# pair's drains up to the sinks. EN and ENB rise from the power-down row of fa_bias to the
# switches on V1, V2 and OUT.
set band_x 1.0
array set track {
    NB -0.45 VDD_LEFT -0.45 R 0.15 A2 2.72 FR 4.3 OUT 6.0 ENB 7.3 V2 8.6 OUT2 10.12
    PB 12.36 FL 14.2 Y 16.55 EN 20.2 NC 21.88 X 23.2 D7 23.9 V1 27.27 D8 30.4 PC 31.91
    PB2 33.36 VDD 35.0 VSS 43.0 A 44.15 CS 45.0 FL2 46.4 SQ 49.67 FR2 62.32
}

proc track_x {net} {
    + $::band_x $::track($net)
}

proc column {net y1 y2} {
    wire m4 [track_x $net] $y1 [track_x $net] $y2
}

# A jog in metal 3 from one track to another at height y, with its vias.
proc jog {from to y} {
    wire m3 [track_x $from] $y [track_x $to] $y
    via [track_x $from] $y 3 4
    via [track_x $to] $y 3 4
}

# FA_BIAS

# Beta multiplier, start-up and bias distribution of cells/fa_bias.spice, drawn from its
# lower-left corner at x y. The PB units are drawn as two 5 um fingers that share their
# VDD strips with the next unit; MN1 and MN2 keep the 10 um fingers of the K = 8 ratio.
# Rs is five straight bars joined in metal 1: the match merges them into the schematic's bent
# resistor. The extracted netlist lacks the four bends, 1.7% of the length, and adds eight
# heads; at tt the extracted block draws 0.6% more supply current than the schematic.
# The power-down switches stand in a row of their own above the VDD rail, PMOS (gates up) on
# that rail and NMOS (gates down) under the sinks' bottom rail, each with its drain strip on
# the metal 4 column of the net that it pulls. EN runs between the two rows in metal 1.
# Returns the points where the block's nets can be reached: net {layer x y}, the bias
# voltages at the top of their metal 4 columns, VSS_HIGH on the VSS column, EN's port and
# the foot of the EN and ENB columns, and the y of the sinks' bottom rail.
proc draw_bias {x y} {
    origin $x $y
    set width 60.6

    # ROWS
    set vss_low 0.5         ;# bottom substrate tie and VSS rail
    set rs_bottom 1.6       ;# Rs, five bars along x
    set row_n 12.4          ;# MN1, MN2, MN5, MN7, MN6, MN6B
    set row_s 20.6          ;# start-up pull-down MS2A..MS2D
    set vss_high 22.3       ;# upper substrate tie
    set well_bottom 23.2
    set row_p 27.0          ;# PMOS units, MS3, MP7A, MP7B
    set vdd_tap 31.0
    set row_pd_p 32.1       ;# power-down PMOS, gates up
    set well_top 32.95
    set nb_jog 33.4         ;# NB's jog to the sinks' gate track
    set gate_pd_n 33.98     ;# gate contacts of the power-down NMOS, gates down
    set top 35.8            ;# the sinks' bottom rail

    # DEVICES
    mos XMN1 sg13_lv_nmos 1.0 $row_n 10 2 1           ;# w=10u l=2u ng=1
    mos XMN2 sg13_lv_nmos 4.7 $row_n 10 2 8           ;# w=80u l=2u ng=8
    mos XMN5 sg13_lv_nmos 26.0 $row_n 0.5 3 1         ;# w=0.5u l=3u
    mos XMN7 sg13_lv_nmos 29.38 $row_n 0.5 3 1        ;# w=0.5u l=3u, shares VSS with XMN5
    mos XMN6 sg13_lv_nmos 35.0 $row_n 1.6 2 1         ;# w=1.6u l=2u
    mos XMN6B sg13_lv_nmos 39.0 $row_n 0.15 3 1       ;# w=0.15u l=3u
    foreach name {XMS2A XMS2B XMS2C XMS2D} offset {0 1 2 3} {
        mos $name sg13_lv_nmos [+ 1.0 [* $offset 10.44]] $row_s 0.15 10 1   ;# w=0.15u l=10u
    }
    foreach name {XMS1 XMP3 XMP4 XMP5 XMP6} offset {0 1 2 3 4} {
        mos $name sg13_lv_pmos [+ 1.0 [* $offset 4.76]] $row_p 5 2 2        ;# w=10u l=2u ng=1
    }
    mos XMS3 sg13_lv_pmos 27.0 $row_p 0.5 2 1         ;# w=0.5u l=2u
    mos XMP7A sg13_lv_pmos 31.0 $row_p 0.15 0.8 1     ;# w=0.15u l=0.8u
    mos XMP7B sg13_lv_pmos 33.5 $row_p 1.5 0.5 1      ;# w=1.5u l=0.5u
    resistor XRS 1.0 $rs_bottom 0.5 58 5              ;# w=0.5u l=58u b=4

    # TIES AND WELL
    ptap 0.5 [- $vss_low 0.08] [- $width 0.5] [+ $vss_low 0.08]
    wire m1 0.5 $vss_low [- $width 0.5] $vss_low 0.6
    ptap 0.5 [- $vss_high 0.08] 44.5 [+ $vss_high 0.08]
    wire m1 0.5 $vss_high 44.5 $vss_high 0.5
    nwell 0.1 $well_bottom 37.0 $well_top
    ntap 0.5 [- $vdd_tap 0.08] 36.5 [+ $vdd_tap 0.08]
    wire m1 0.5 $vdd_tap 36.5 $vdd_tap 0.5

    # RS
    foreach {i side} {0 right 1 left 2 right 3 left} {
        lassign [bar_end XRS $i $side] x1 y1
        lassign [bar_end XRS [+ $i 1] $side] x2 y2
        wire m1 $x1 $y1 $x2 $y2 0.2
    }
    lassign [bar_end XRS 4 right] x1 y1
    wire m1 $x1 $y1 $x1 $vss_low 0.2
    lassign [bar_end XRS 0 left] rs_x rs_y

    # NS
    set ns_y [- $row_n 2.5]
    foreach i {1 3 5 7} {strip_via XMN2 $i $ns_y}
    wire m3 0.5 $ns_y [strip XMN2 7] $ns_y
    via 0.5 $ns_y 3 4
    wire m4 0.5 $ns_y 0.5 $rs_y
    via 0.5 $rs_y 1 4
    wire m1 0.5 $rs_y $rs_x $rs_y

    # PB
    set pb_y [+ $row_n 2.5]
    foreach i {0 2 4 6 8} {strip_via XMN2 $i $pb_y}
    wire m3 [strip XMN2 0] $pb_y [strip XMN2 8] $pb_y
    set pb_x [strip XMP4 1]
    set drain_y [- $row_p 1.2]
    foreach name {XMS1 XMP3 XMP4 XMP5 XMP6} {strip_via $name 1 $drain_y 4}
    via $pb_x $pb_y 3 4
    gate_via XMP4 0 bottom
    wire m3 [gate_x XMP4 0] [gate_pin XMP4 bottom] $pb_x [gate_pin XMP4 bottom]
    via $pb_x [gate_pin XMP4 bottom] 3 4
    wire m4 $pb_x $pb_y $pb_x $drain_y

    # NG
    set ng_y [gate_pin XMN2 top]
    foreach i {0 2 4 6} {gate_via XMN2 $i top}
    gate_via XMN1 0 top
    strip_via XMN1 0 [- $ng_y 1.2]
    wire m3 [strip XMN1 0] [- $ng_y 1.2] [strip XMN1 0] $ng_y
    set ms3_drain [strip XMS3 0]
    wire m3 [strip XMN1 0] $ng_y $ms3_drain $ng_y
    set ng_x [strip XMP3 1]
    via $ng_x $ng_y 3 4
    wire m4 $ng_x $ng_y $ng_x $drain_y
    strip_via XMS3 0 $row_p 4
    via $ms3_drain $ng_y 3 4
    wire m4 $ms3_drain $ng_y $ms3_drain $row_p

    # VSS
    set vss_y [- $row_n 1.5]
    strip_via XMN1 1 [- $row_n 4.0] 4
    wire m4 [strip XMN1 1] [- $row_n 4.0] [strip XMN1 1] $vss_low
    via [strip XMN1 1] $vss_low 1 4
    foreach {name i} {XMN7 0 XMN6B 1} {
        strip_via $name $i $row_n
        wire m3 [strip $name $i] $row_n [strip $name $i] $vss_y
    }
    wire m3 [strip XMN7 0] $vss_y 44.0 $vss_y
    via 44.0 $vss_y 3 4
    wire m4 44.0 $vss_low 44.0 $vss_high
    via 44.0 $vss_low 1 4
    via 44.0 $vss_high 1 4
    set ms2p_x [strip XMS2D 1]
    strip_via XMS2D 1 $row_s 4

    # NB
    set nb_y [+ $row_n 1.5]
    strip_via XMN5 0 $row_n
    wire m3 [strip XMN5 0] $row_n [strip XMN5 0] $nb_y
    foreach name {XMN5 XMN7} {
        gate_via $name 0 top
        wire m3 [gate_x $name 0] [gate_pin $name top] [gate_x $name 0] $nb_y
    }
    set nb_x [strip XMP5 1]
    wire m3 $nb_x $nb_y [gate_x XMN7 0] $nb_y
    via $nb_x $nb_y 3 4
    wire m4 $nb_x $nb_y $nb_x [+ $gate_pd_n 0.72]

    # NC
    set nc_y [+ $row_n 3.2]
    strip_via XMN6 0 $row_n
    wire m3 [strip XMN6 0] $row_n [strip XMN6 0] $nc_y
    foreach name {XMN6 XMN6B} {
        gate_via $name 0 top
        wire m3 [gate_x $name 0] [gate_pin $name top] [gate_x $name 0] $nc_y
    }
    set nc_x [strip XMP6 1]
    wire m3 $nc_x $nc_y [gate_x XMN6B 0] $nc_y
    via $nc_x $nc_y 3 4
    wire m4 $nc_x $nc_y $nc_x $drain_y

    # NX
    strip_via XMN6 1 $row_n
    strip_via XMN6B 0 $row_n
    wire m3 [strip XMN6 1] $row_n [strip XMN6B 0] $row_n

    # PC
    set pc_x [strip XMN7 1]
    set pc_low [- $row_s 1.2]
    set pc_high [- $row_p 1.5]
    strip_via XMN7 1 $row_n 4
    wire m4 $pc_x $row_n $pc_x $pc_high
    foreach name {XMS2A XMS2B XMS2C} {
        gate_via $name 0 bottom
        wire m3 [gate_x $name 0] [gate_pin $name bottom] [gate_x $name 0] $pc_low
    }
    wire m3 [gate_x XMS2A 0] $pc_low $pc_x $pc_low
    via $pc_x $pc_low 3 4
    foreach name {XMP7A XMP7B} {
        gate_via $name 0 bottom
        wire m3 [gate_x $name 0] [gate_pin $name bottom] [gate_x $name 0] $pc_high
    }
    wire m3 [gate_x XMP7A 0] $pc_high [gate_x XMP7B 0] $pc_high
    via $pc_x $pc_high 3 4
    gate_via XMP7B 0 top
    strip_via XMP7B 1 $row_p
    rect m3 [- [gate_x XMP7B 0] 0.15] [- $row_p 0.15] [+ [strip XMP7B 1] 0.15] \
        [+ [gate_pin XMP7B top] 0.15]

    # PCM
    wire m1 [strip XMP7A 1] $row_p [strip XMP7B 0] $row_p 0.16

    # MS2 CHAIN
    set chain_y [+ $row_s 1.0]
    strip_via XMS2D 0 $row_s
    gate_via XMS2D 0 top
    wire m3 [strip XMS2D 0] $row_s [strip XMS2D 0] $chain_y
    wire m3 [strip XMS2D 0] $chain_y [gate_x XMS2D 0] $chain_y
    wire m3 [gate_x XMS2D 0] $chain_y [gate_x XMS2D 0] [gate_pin XMS2D top]

    # S
    set s_x [strip XMS1 1]
    set s_y [- $row_p 2.0]
    strip_via XMS2A 0 $row_s
    wire m3 [strip XMS2A 0] $row_s [strip XMS2A 0] $chain_y
    wire m3 [strip XMS2A 0] $chain_y $s_x $chain_y
    via $s_x $chain_y 3 4
    wire m4 $s_x $chain_y $s_x $row_pd_p
    via $s_x $s_y 3 4
    gate_via XMS3 0 bottom
    wire m3 $s_x $s_y [gate_x XMS3 0] $s_y
    wire m3 [gate_x XMS3 0] $s_y [gate_x XMS3 0] [gate_pin XMS3 bottom]

    # VDD
    set vdd_y [+ $row_p 1.8]
    foreach name {XMS1 XMP3 XMP4 XMP5 XMP6} {
        strip_via $name 0 $vdd_y
        strip_via $name 2 $vdd_y
    }
    foreach {name i} {XMS3 1 XMP7A 0} {
        strip_via $name $i $row_p
        wire m3 [strip $name $i] $row_p [strip $name $i] $vdd_y
    }
    wire m3 [strip XMS1 0] $vdd_y [strip XMP7A 0] $vdd_y
    wire m3 [strip XMS1 0] $vdd_y [strip XMS1 0] $vdd_tap
    via [strip XMS1 0] $vdd_tap 1 3

    # POWER-DOWN
    # EN's complement comes from XMENIP and XMENIN, whose drains meet on the ENB column.
    set enb_x 8.3
    set en_x 21.2
    foreach {name net drain_x} [list XMENS S $s_x XMENIP ENB $enb_x XMENPB PB $pb_x \
        XMENPC PC $pc_x] {
        row $name sg13_lv_pmos [- $drain_x 0.97] $row_pd_p 1 0.13 [list VDD $net] \
            lines [list $net $row_pd_p] rail [list VDD $vdd_tap]       ;# w=1u l=0.13u
        strip_via $name 1 $row_pd_p 4
    }
    foreach {name net drain_x w} [list XMENIN ENB $enb_x 0.5 XMENNB NB $nb_x 1 \
        XMENNC NC $nc_x 1 XMENSD MS2P $ms2p_x 0.5] {
        set centre [+ $gate_pd_n [/ $w 2.0] 0.22]
        row $name sg13_lv_nmos [- $drain_x 0.66] $centre $w 0.13 [list VSS $net] \
            gate bottom lines [list $net $centre] rail [list VSS $top]   ;# l=0.13u
        strip_via $name 1 $centre 4
    }
    wire m4 $ms2p_x $row_s $ms2p_x [+ $gate_pd_n 0.47]

    # EN AND ENB
    # EN joins the PMOS gates and rises to XMENIN and XMENSD. ENB comes back from its column
    # in metal 3 to the gates of XMENNB and XMENNC.
    set en_y [gate_y XMENS top]
    set en_port_x 2.0
    wire m1 [- $en_port_x 0.15] $en_y [gate_x XMENSD 0] $en_y 0.21
    foreach name {XMENIN XMENSD} {
        wire m1 [gate_x $name 0] $en_y [gate_x $name 0] $gate_pd_n 0.21
    }
    via $en_port_x $en_y 1 3
    wire m3 0.4 $en_y $en_port_x $en_y
    via $en_x $en_y 1 4
    wire m1 [gate_x XMENNB 0] $gate_pd_n [gate_x XMENNC 0] $gate_pd_n 0.21
    set enb_y [- $top 0.5]
    set enb_down 20.0
    via $enb_down $gate_pd_n 1 3
    wire m3 $enb_down $gate_pd_n $enb_down $enb_y 0.2
    wire m3 $enb_x $enb_y $enb_down $enb_y 0.2
    via $enb_x $enb_y 3 4
    wire m4 $enb_x $row_pd_p $enb_x $enb_y

    set ports [dict create \
        VDD [list m1 5.0 $vdd_tap] \
        VSS [list m1 30.0 $vss_low] \
        VSS_HIGH [list m4 44.0 $vss_high] \
        PB [list m4 $pb_x $drain_y] \
        NB [list m4 $nb_x $nb_jog] \
        NC [list m4 $nc_x $drain_y] \
        PC [list m4 $pc_x $pc_high] \
        EN [list m3 0.4 $en_y] \
        EN_COLUMN [list m4 $en_x $en_y] \
        ENB [list m4 $enb_x $enb_y]]
    origin 0 0
    dict for {net place} $ports {
        lassign $place layer px py
        dict set ports $net [list $layer [+ $px $x] [+ $py $y]]
    }
    dict set ports top [+ $top $y]
    return $ports
}

# FA_GM1 MATCHED PAIRS

# Finger pattern of the upper row of a common-centroid pair, fingers a device (even). A row
# holds half of each device's fingers. Its drain strips are shared by two fingers of one
# device, except at the row's ends: A first, then pairs B B, A A, ..., and a last finger
# that evens the count (AB, ABBA, ABBAAB, ABBAABBA). The lower row is the upper one turned
# by 180 degrees, which puts both devices' centroids at the array's centre.
proc centroid_row {fingers} {
    if {$fingers < 2 || $fingers % 2} {error "common centroid: $fingers fingers a device"}
    set pairs [- [/ $fingers 2] 1]
    set row A
    for {set m 1} {$m <= $pairs} {incr m} {
        set device [expr {$m % 2 ? "B" : "A"}]
        lappend row $device $device
    }
    lappend row [expr {$pairs % 2 ? "A" : "B"}]
    return $row
}

# Two PMOS of width w (fingers of w / fingers each) with a common source in common centroid,
# in an n-well of their own tied to that source (the input pair MI1/MI2 on CS, or the top
# mirror M7/M8 on VDD), drawn from the lower-left corner at x y. Two rows of fingers, each
# ended by a dummy finger whose gate and strips sit on the adjacent drain, so that the match
# drops it. Inside each row, metal 3 lines carry the source and both drains. Device A's
# gates leave at the array's top and bottom; device B's gates of both rows meet on one line
# between the rows. Metal 4 columns gather the source, A's gate and A's drain on the left
# and B's drain on the right; B's gate ends on metal 3 at the right.
# Returns net {layer x y} for source, a_gate (and a_gate_low, its lower end), a_drain,
# b_drain and b_gate, with the block's width and height.
proc draw_pair {name x y w l fingers} {
    origin $x $y
    set finger_w [expr {double($w) / $fingers}]
    if {$finger_w < 2.5} {error "$name: fingers of $finger_w um leave no room for three lines"}
    set gate [+ [/ $finger_w 2.0] 0.22]
    set quarter [/ $finger_w 4.0]
    set last [+ $fingers 2]

    # PLACES
    set source_x 0.5
    set a_gate_x 1.2
    set a_drain_x 1.9
    set array_x 2.6
    set lower_tap 0.6
    set lower_pin [+ $lower_tap 0.8]
    set lower_row [+ $lower_pin 0.3 $gate]
    set middle_pin [+ $lower_row $gate 0.3]
    set upper_row [+ $middle_pin 0.3 $gate]
    set upper_pin [+ $upper_row $gate 0.3]
    set upper_tap [+ $upper_pin 0.8]

    mos ${name}_lower sg13_lv_pmos $array_x $lower_row $finger_w $l $last conn_gates 0
    mos ${name}_upper sg13_lv_pmos $array_x $upper_row $finger_w $l $last conn_gates 0
    set array_right [right ${name}_upper]
    set b_drain_x [+ $array_right 0.5]
    set b_gate_x [+ $b_drain_x 0.7]

    # ROWS
    set upper_pattern [centroid_row $fingers]
    set first_b $array_right
    foreach row [list ${name}_upper ${name}_lower] \
        pattern [list $upper_pattern [lreverse $upper_pattern]] \
        middle {-1 1} outer_side {top bottom} inner_side {bottom top} {
        set centre [centre $row]
        set line(S) [+ $centre [* $middle $quarter]]
        set line(A) $centre
        set line(B) [- $centre [* $middle $quarter]]
        set row_line($row) [array get line]

        # strips: dummies' outer strips on the adjacent drain
        for {set k 0} {$k <= $last} {incr k} {
            if {$k % 2 == 0 && $k > 0 && $k < $last} {
                set net S
            } else {
                set net [lindex $pattern [max 0 [min [- $k 1] [- $fingers 1]]]]
            }
            strip_via $row $k $line($net)
        }
        foreach net {S A B} {
            wire m3 [strip $row 0] $line($net) [strip $row $last] $line($net)
        }
        wire m3 $source_x $line(S) [strip $row 0] $line(S)
        wire m3 $a_drain_x $line(A) [strip $row 0] $line(A)
        wire m3 [strip $row $last] $line(B) $b_drain_x $line(B)
        via $source_x $line(S) 3 4
        via $a_drain_x $line(A) 3 4
        via $b_drain_x $line(B) 3 4

        # gates: A outwards, B towards the middle
        set last_a 0
        for {set i 0} {$i < $fingers} {incr i} {
            set finger [+ $i 1]
            if {[lindex $pattern $i] eq "A"} {
                gate_via $row $finger $outer_side
                set last_a [gate_x $row $finger]
            } else {
                gate_via $row $finger $inner_side
                set first_b [min $first_b [gate_x $row $finger]]
            }
        }
        set a_pin [gate_pin $row $outer_side]
        wire m3 $a_gate_x $a_pin $last_a $a_pin
        via $a_gate_x $a_pin 3 4

        # dummies: gate joined to the outer strip in metal 1, on the outer side
        set contact [gate_y $row $outer_side]
        set outward [expr {$outer_side eq "top" ? 1 : -1}]
        set inside [+ $centre [* $outward [- [/ $finger_w 2.0] 0.3]]]
        foreach finger [list 0 [+ $fingers 1]] strip [list 0 $last] {
            set strip_x [strip $row $strip]
            rect m1 [- $strip_x 0.15] $inside [+ $strip_x 0.15] [+ $contact [* $outward 0.105]]
            wire m1 $strip_x $contact [gate_x $row $finger] $contact 0.21
        }
    }
    wire m3 $first_b $middle_pin $b_gate_x $middle_pin

    # TIES AND WELL
    foreach tap [list $lower_tap $upper_tap] {
        ntap [- $source_x 0.1] [- $tap 0.08] [- $array_right 0.3] [+ $tap 0.08]
        wire m1 [- $source_x 0.1] $tap [- $array_right 0.3] $tap 0.5
        via $source_x $tap 1 4
    }
    nwell [- $source_x 0.6] [- $lower_tap 0.6] [+ $array_right 0.1] [+ $upper_tap 0.6]

    # COLUMNS
    array set lower_line $row_line(${name}_lower)
    array set upper_line $row_line(${name}_upper)
    wire m4 $source_x $lower_tap $source_x $upper_tap
    wire m4 $a_gate_x [gate_pin ${name}_lower bottom] $a_gate_x [gate_pin ${name}_upper top]
    wire m4 $a_drain_x $lower_line(A) $a_drain_x $upper_line(A)
    wire m4 $b_drain_x $lower_line(B) $b_drain_x $upper_line(B)

    set pins [dict create \
        source [list m4 $source_x $upper_tap] \
        a_gate [list m4 $a_gate_x [gate_pin ${name}_upper top]] \
        a_gate_low [list m4 $a_gate_x [gate_pin ${name}_lower bottom]] \
        a_drain [list m4 $a_drain_x $upper_line(A)] \
        b_drain [list m4 $b_drain_x $upper_line(B)] \
        b_gate [list m3 $b_gate_x $middle_pin]]
    origin 0 0
    dict for {net place} $pins {
        lassign $place layer px py
        dict set pins $net [list $layer [+ $px $x] [+ $py $y]]
    }
    dict set pins width [+ $b_gate_x 0.15]
    dict set pins height [+ $upper_tap 0.6]
    return $pins
}

# FA_GM1 SINKS

# MSL, MSR (28 fingers each) and the bleeders MBL, MBR (8 each) of cells/fa_gm1.spice, all
# 0.5/3 NB units on VSS, in four rows of 18 fingers. Each drain strip serves two fingers of
# one device; the rows interleave the devices so that every device's centroid lies at the
# array's centre. Rows face each other in pairs across one set of metal 3 drain lines, the
# upper row of a pair shifted by half a pitch so that no two drain strips share an x.
# Returns the y of the lower pair's drain lines by net, of the bottom and top rails, and the
# list of rails.
proc draw_sinks {x y} {
    origin $x $y
    set patterns {
        {D7 FL FR FL FR FL FR FL D8}
        {D8 FR FL FR FL FR FL FR D7}
        {D8 FR FL FR FL FR FL FR D7}
        {D7 FL FR FL FR FL FR FL D8}
    }
    set pitch 3.38
    set pair_height 3.44
    set lines {D7 0.85 FL 1.43 FR 2.01 D8 2.59}
    set gate_x -0.45

    set rails {}
    foreach pair {0 1} {
        set base [* $pair $pair_height]
        set pair_lines {}
        dict for {net line_y} $lines {dict set pair_lines $net [+ $base $line_y]}
        foreach half {0 1} gate {top bottom} centre {0.85 2.59} shift [list 0 [/ $pitch 2.0]] {
            set index [+ [* 2 $pair] $half]
            set nets VSS
            foreach drain [lindex $patterns $index] {lappend nets $drain VSS}
            set name SINKS_[+ $index 1]
            set rail_y [+ $base [* $half $pair_height]]
            set drawn [row $name sg13_lv_nmos $shift [+ $base $centre] 0.5 3 $nets \
                gate $gate lines $pair_lines rail [list VSS $rail_y]]
            dict for {net line} $drawn {dict lappend spans $net {*}[lrange $line 0 1]}
            set gate_y [gate_y $name $gate]
            wire m1 $gate_x $gate_y [gate_x $name 0] $gate_y 0.21
            lappend gates $gate_y
        }
        wire m1 $gate_x [lindex $gates end-1] $gate_x [lindex $gates end]
        if {$pair == 0} {
            dict lappend spans FL $::track(FL2)
            dict lappend spans FR $::track(FR2)
            via $::track(FL2) [dict get $pair_lines FL] 3 4
            via $::track(FR2) [dict get $pair_lines FR] 3 4
        }
        dict for {net places} $spans {
            set line_y [dict get $pair_lines $net]
            lappend places $::track($net)
            wire m3 [min {*}$places] $line_y [max {*}$places] $line_y 0.2
            via $::track($net) $line_y 3 4
        }
        unset spans
        via $gate_x [/ [+ [lindex $gates end-1] [lindex $gates end]] 2.0] 1 4
        lappend rails $base
    }
    lappend rails [* 2 $pair_height]
    set width [+ [right SINKS_2] 0.3]

    # TIES
    foreach rail_y $rails {
        ptap -0.8 [- $rail_y 0.08] [- $width 0.3] [+ $rail_y 0.08]
        wire m1 -0.8 $rail_y [- $width 0.3] $rail_y 0.5
    }
    wire m4 $gate_x [lindex $gates 0] $gate_x [lindex $gates end]

    set levels [dict merge $lines [dict create bottom 0 top [lindex $rails end]]]
    set levels [dict map {name level} $levels {absolute_y $level}]
    dict set levels rails [lmap rail_y $rails {absolute_y $rail_y}]
    origin 0 0
    return $levels
}

# FA_GM2 TAIL

# MTQ of cells/fa_gm2.spice, 27 NB units of 0.5/3 on SQ, in two rows that face each other
# across the SQ line like a pair of sink rows: 14 fingers below and 13 above, the upper row
# shifted by half a pitch. The rows lie between the sinks' top rail (y here) and a rail of
# their own. Returns the y of the SQ line and of the top rail.
proc draw_tail {x y} {
    origin $x $y
    set pitch 3.38
    set height 3.44
    set line_y 1.72
    set gate_x -0.45

    # ROWS
    set gates {}
    set ends {}
    foreach name {XMTQ_1 XMTQ_2} fingers {14 13} gate {top bottom} centre {0.85 2.59} \
        shift [list 0 [/ $pitch 2.0]] rail [list 0 $height] {
        set nets VSS
        for {set i 1} {$i <= $fingers} {incr i} {lappend nets [expr {$i % 2 ? "SQ" : "VSS"}]}
        set drawn [row $name sg13_lv_nmos $shift $centre 0.5 3 $nets gate $gate \
            lines [list SQ $line_y] rail [list VSS $rail]]     ;# 13.5/3 in 27 fingers
        lappend ends [lindex [dict get $drawn SQ] 1]
        set gate_y [gate_y $name $gate]
        wire m1 $gate_x $gate_y [gate_x $name 0] $gate_y 0.21
        lappend gates $gate_y
    }
    wire m1 $gate_x [lindex $gates 0] $gate_x [lindex $gates 1]
    via $gate_x [/ [+ {*}$gates] 2.0] 1 4

    # SQ
    wire m3 [max {*}$ends] $line_y $::track(SQ) $line_y 0.2
    via $::track(SQ) $line_y 3 4

    # TIES
    set width [+ [right XMTQ_1] 0.3]
    ptap -0.8 [- $height 0.08] $width [+ $height 0.08]
    wire m1 -0.8 $height $width $height 0.5

    set levels [dict create SQ [absolute_y $line_y] top [absolute_y $height]]
    origin 0 0
    return $levels
}

# NMOS BAND

# MNR (fa_out's reference sink), the switches MENOUT and MENV2, MQR and MQ on a lower row,
# gates up, and ML with M12 on an upper row, gates down, between the tail's top rail (y here)
# and a rail of its own. M12 is three more fingers of ML's row at its left end, so the two
# match and V2 stays beside its track. The switches stand under OUT's and V2's tracks, their
# gates joined on the ENB column; MQ sits beside MQR's end, on SQ and under the A track.
# Returns the y where each track is reached, and of the top rail.
proc draw_nmos_band {x y} {
    origin $x $y
    set top_rail 8.94

    # LOWER ROW
    set r_y 0.55
    row XMNR sg13_lv_nmos 0 0.975 0.75 3 {R VSS} lines [list R $r_y] rail {VSS 0}
    set out_low 2.0
    set v2_low 1.7
    row XMENOUT sg13_lv_nmos [- $::track(OUT) 0.66] 1.6 2 0.13 {VSS OUT} \
        lines [list OUT $out_low] rail {VSS 0}                  ;# w=2u l=0.13u
    row XMENV2 sg13_lv_nmos [- $::track(V2) 0.66] 1.5 1 0.13 {VSS V2} \
        lines [list V2 $v2_low] rail {VSS 0}                    ;# w=1u l=0.13u
    set mqr_nets SQ
    for {set i 0} {$i < 18} {incr i} {lappend mqr_nets VDD SQ}
    set sq_y 1.3
    set drain_y 1.9
    row XMQR sg13_lv_nmos 10.0 1.6 1 0.5 $mqr_nets lines [list SQ $sq_y VDD $drain_y] ;# 36/0.5
    row XMQ sg13_lv_nmos [- $::track(A) 1.03] 1.6 1 0.5 {SQ A SQ A} \
        lines [list A $drain_y SQ $sq_y]                        ;# 3/0.5

    # UPPER ROW
    set ml_y 6.34
    set ml_nets {V2 VSS V2}
    for {set i 0} {$i < 6} {incr i} {lappend ml_nets VSS OUT}
    lappend ml_nets VSS
    row XML sg13_lv_nmos 2.5 $ml_y 4 2 $ml_nets gate bottom \
        lines [list OUT [+ $ml_y 1.0] V2 [- $ml_y 1.0]] rail [list VSS $top_rail]

    # TIES
    ptap -0.8 [- $top_rail 0.08] 63.9 [+ $top_rail 0.08]
    wire m1 -0.8 $top_rail 63.9 $top_rail 0.5

    # NB
    row_gate XMNR left 4

    # ENB
    set enb_x $::track(ENB)
    set enb_y [gate_y XMENV2 top]
    set enb_gates {}
    foreach name {XMENOUT XMENV2} {
        set gate_y [gate_y $name top]
        wire m1 [gate_x $name 0] $gate_y $enb_x $gate_y 0.21
        lappend enb_gates $gate_y
    }
    wire m1 $enb_x [min {*}$enb_gates] $enb_x [max {*}$enb_gates] 0.21
    via $enb_x $enb_y 1 4

    # R
    set mqr_gate [row_gate XMQR left]
    wire m3 $mqr_gate [gate_y XMQR top] $mqr_gate $r_y
    wire m3 [strip XMNR 0] $r_y $mqr_gate $r_y

    # V1 AND VDD
    set v1_y 2.9
    set mq_gate [row_gate XMQ left]
    wire m3 $::track(V1) $v1_y $mq_gate $v1_y
    wire m3 $mq_gate $v1_y $mq_gate [gate_y XMQ top]
    via $::track(VDD) $drain_y 3 4

    # SQ AND A
    wire m3 [strip XMQR 36] $sq_y [strip XMQ 0] $sq_y 0.2
    wire m3 [strip XMQ 2] $sq_y $::track(SQ) $sq_y 0.2
    via $::track(SQ) $sq_y 3 4

    # V2
    set v2_y [- $ml_y 1.0]
    wire m3 [strip XML 2] $v2_y $::track(V2) $v2_y
    gate_via XML 2 bottom 4

    # OUT
    set out_y [+ $ml_y 1.0]
    wire m3 -0.6 $out_y [strip XML 4] $out_y
    foreach track {OUT OUT2} {via $::track($track) $out_y 3 4}

    foreach {net line_y} [list V1 $v1_y R $r_y A $drain_y V2 $v2_y] {
        via $::track($net) $line_y 3 4
    }
    strip_via XMENOUT 1 $out_low 4
    strip_via XMENV2 1 $v2_low 4
    set levels [dict create top $top_rail NB [gate_y XMNR top] A $drain_y V1 $v1_y R $r_y \
        V2 $v2_low OUT $out_low OUT2 $out_y ENB $enb_y SQ $sq_y]
    set levels [dict map {name level} $levels {absolute_y $level}]
    dict set levels OUT_X [absolute_x -0.6]
    origin 0 0
    return $levels
}

# PMOS BAND

# An n-well on VDD from a tap rail at y. On the left, fa_out's MP (gates up) faces MPR,
# fa_gm2's MA and MB (XMAB, one row on A, MA its first three fingers) and MPF (gates down),
# above ML; the switch MENV1 ends MP's row, under the V1 line. In the middle, M7/M8 in common
# centroid with their cascodes M7C and M8C above them; on the right, the tail MT in four
# rows. The well stops above the left rows, save a notch for MPF's 6 um finger and its tap,
# and the NMOS cascodes MCL and MCR stand in the substrate there, next to Y and V1.
# Returns the y where each track is reached, of the rail and of the well's top.
proc draw_pmos_band {x y} {
    origin $x $y
    set well_top 25.5
    set left_well_top 6.2

    # OUTPUT AND MIRROR ROWS
    set mp_nets VDD
    for {set i 0} {$i < 6} {incr i} {lappend mp_nets OUT VDD}
    row XMP sg13_lv_pmos 0 1.1 1 1 $mp_nets lines {OUT 1.1} rail {VDD 0}
    set v1_low [gate_y XMP top]
    row XMENV1 sg13_lv_pmos 17.9 1.1 1 0.13 {VDD V1} lines [list V1 $v1_low] \
        rail {VDD 0}                                                ;# w=1u l=0.13u
    set upper_rail 5.44
    set mpf_rail 9.5
    row XMPR sg13_lv_pmos 0 3.34 1 1 {R VDD} gate bottom lines {R 3.34} \
        rail [list VDD $upper_rail]
    set ab_nets {A VDD A VDD}
    for {set i 0} {$i < 3} {incr i} {lappend ab_nets V2 VDD}
    row XMAB sg13_lv_pmos [- $::track(V2) 5.74] 3.34 1 0.5 $ab_nets gate bottom \
        lines {A 3.34 V2 3.34} rail [list VDD $upper_rail]      ;# 3/0.5 and 6/0.5
    row XMPF sg13_lv_pmos 12.2 5.84 6 2 {V2 VDD} gate bottom lines {V2 3.34} \
        rail [list VDD $mpf_rail]                               ;# w=6u l=2u
    ntap -0.5 [- $upper_rail 0.08] 11.8 [+ $upper_rail 0.08]
    wire m1 -0.5 $upper_rail 11.95 $upper_rail 0.5
    ntap 12.2 [- $mpf_rail 0.08] 15.5 [+ $mpf_rail 0.08]
    wire m1 11.8 $mpf_rail 15.5 $mpf_rail 0.5
    wire m1 11.95 $upper_rail 11.95 $mpf_rail
    foreach rail_y [list 0 $upper_rail] {via $::track(VDD_LEFT) $rail_y 1 4}
    wire m4 $::track(VDD_LEFT) 0 $::track(VDD_LEFT) $upper_rail

    # NMOS CASCODES
    # MCL and MCR keep the schematic's 12 um fingers: FL and FR sit where the NC replica puts
    # them only at that finger width (narrower fingers set them 20 to 30 mV lower).
    set cascode_gate_y 10.8
    set nmos_cascode_y [+ $cascode_gate_y 6.22]
    set f_y [- $nmos_cascode_y 3.22]
    set v1_y [+ $nmos_cascode_y 0.98]
    set y_y [+ $nmos_cascode_y 3.78]
    row XMCR sg13_lv_nmos 5.5 $nmos_cascode_y 12 2 {FR V1 FR} gate bottom \
        lines [list FR $f_y V1 $v1_y]
    row XMCL sg13_lv_nmos 11.46 $nmos_cascode_y 12 2 {FL Y FL} gate bottom \
        lines [list FL $f_y Y $y_y]
    set nc_x [row_gate XMCL left]
    row_gate XMCR right
    wire m3 $nc_x $cascode_gate_y $::track(NC) $cascode_gate_y
    via $::track(NC) $cascode_gate_y 3 4
    wire m3 $::track(FR) $f_y [strip XMCR 0] $f_y
    wire m3 [strip XMCR 1] $v1_y $::track(V1) $v1_y
    wire m3 [strip XMCL 1] $y_y $::track(Y) $y_y
    foreach {net line_y} [list FR $f_y FL $f_y V1 $v1_y Y $y_y] {via $::track($net) $line_y 3 4}
    set cascode_tie [+ $nmos_cascode_y 6.78]
    ptap -0.5 [- $cascode_tie 0.08] 18.0 [+ $cascode_tie 0.08]
    wire m1 -0.5 $cascode_tie 18.0 $cascode_tie 0.5

    # TOP MIRROR AND CASCODES
    set mirror [draw_pair XM78 [+ $x 22.0] [- $y 0.6] 20 0.35 4]   ;# M7/M8, 20/0.35
    origin $x $y
    set pmos_cascode_y 17.6
    row XM7C sg13_lv_pmos 22.5 $pmos_cascode_y 6 0.5 {D7 Y D7 Y D7} gate bottom \
        lines [list D7 [- $pmos_cascode_y 1.5] Y [+ $pmos_cascode_y 1.5]]
    row XM8C sg13_lv_pmos 27.22 $pmos_cascode_y 6 0.5 {D8 V1 D8 V1 D8} gate bottom \
        lines [list D8 [- $pmos_cascode_y 1.5] V1 [+ $pmos_cascode_y 1.5]]

    # TAIL
    # MT is drawn in the 5 um fingers of fa_bias's drawn PB units: the mirror ratio holds only
    # between equal fingers, and 20 um fingers here cut the tail current by a quarter.
    set mt_nets VDD
    for {set i 0} {$i < 6} {incr i} {lappend mt_nets CS VDD}
    set mt_rails {0 12.44 24.88}
    set mt_centres {3.1 9.34 15.54 21.78}
    foreach name {XMT_1 XMT_2 XMT_3 XMT_4} centre $mt_centres \
        gate {top bottom top bottom} rail {0 12.44 12.44 24.88} {
        row $name sg13_lv_pmos 33.5 $centre 5 2 $mt_nets gate $gate \
            lines [list CS $centre] rail [list VDD $rail]   ;# 240/2 in 48 fingers
        via $::track(CS) $centre 3 4
        wire m1 [gate_x $name 0] [gate_y $name $gate] $::track(PB2) [gate_y $name $gate] 0.21
    }
    foreach {lower upper} {XMT_1 XMT_2 XMT_3 XMT_4} {
        set gate_low [gate_y $lower top]
        set gate_high [gate_y $upper bottom]
        wire m1 $::track(PB2) $gate_low $::track(PB2) $gate_high
        via $::track(PB2) [/ [+ $gate_low $gate_high] 2.0] 1 4
    }
    set mt_gate [/ [+ [gate_y XMT_3 top] [gate_y XMT_4 bottom]] 2.0]

    # TIES AND WELL
    ntap -0.5 -0.08 63.4 0.08
    wire m1 -0.5 0 63.4 0 0.5
    foreach rail_y [lrange $mt_rails 1 end] {
        ntap 33.5 [- $rail_y 0.08] 63.0 [+ $rail_y 0.08]
        wire m1 33.5 $rail_y 63.0 $rail_y 0.5
        via $::track(VDD) $rail_y 1 4
    }
    wire m4 $::track(VDD) 0 $::track(VDD) [lindex $mt_rails end]
    nwell -0.9 -0.5 63.9 $left_well_top
    nwell 11.6 $left_well_top 16.1 [+ $mpf_rail 0.6]
    nwell 21.3 -0.5 63.9 $well_top

    # R, A, V2
    set mpr_gate [row_gate XMPR left]
    set row_gate_y [gate_y XMPR bottom]
    wire m3 $mpr_gate $row_gate_y $mpr_gate 3.34
    wire m3 $mpr_gate 3.34 [strip XMPR 0] 3.34
    via $::track(R) 3.34 3 4
    set ab_gate [row_gate XMAB left 4]
    wire m3 $ab_gate $row_gate_y $ab_gate 3.34
    wire m3 $ab_gate 3.34 [strip XMAB 0] 3.34
    wire m3 [strip XMAB 8] 3.34 [strip XMPF 0] 3.34
    via $::track(V2) 3.34 3 4

    # PB
    set mpf_gate [row_gate XMPF left]
    wire m3 $mpf_gate $row_gate_y $::track(PB) $row_gate_y
    via $::track(PB) $row_gate_y 3 4

    # OUT AND V1
    foreach track {OUT OUT2} {via $::track($track) 1.1 3 4}
    set mp_gate [row_gate XMP right]
    wire m3 $mp_gate $v1_low $::track(V1) $v1_low
    via $::track(V1) $v1_low 3 4
    wire m3 $::track(V1) [+ $pmos_cascode_y 1.5] [strip XM8C 1] [+ $pmos_cascode_y 1.5]
    via $::track(V1) [+ $pmos_cascode_y 1.5] 3 4

    # EN
    # MENV1's gate leaves in metal 1 and drops below the V1 line to the EN column.
    set en_x $::track(EN)
    set en_y 1.0
    wire m1 [gate_x XMENV1 0] $v1_low $en_x $v1_low 0.21
    wire m1 $en_x $en_y $en_x $v1_low 0.21
    via $en_x $en_y 1 4

    # Y, D7, D8, PC
    lassign [dict get $mirror b_gate] layer b_gate_x b_gate_y
    set b_gate_y [local_y $b_gate_y]
    wire m3 $::track(Y) $b_gate_y [local_x $b_gate_x] $b_gate_y
    via $::track(Y) $b_gate_y 3 4
    wire m3 $::track(Y) [+ $pmos_cascode_y 1.5] [strip XM7C 1] [+ $pmos_cascode_y 1.5]
    via $::track(Y) [+ $pmos_cascode_y 1.5] 3 4
    foreach net {D7 D8} {via $::track($net) [- $pmos_cascode_y 1.5] 3 4}
    set cascode_gate [row_gate XM7C right]
    row_gate XM8C left
    set pc_y [gate_y XM7C bottom]
    wire m3 $cascode_gate $pc_y $::track(PC) $pc_y
    via $::track(PC) $pc_y 3 4

    set levels [dict create rail 0 well_top $well_top cascode_tie $cascode_tie PB $row_gate_y \
        A $row_gate_y R 3.34 V2 3.34 OUT 1.1 CS [lindex $mt_centres end] \
        D7 [- $pmos_cascode_y 1.5] D8 [- $pmos_cascode_y 1.5] V1 [+ $pmos_cascode_y 1.5] PC $pc_y \
        MT_GATE $mt_gate NC $cascode_gate_y FL $f_y FR $f_y Y $b_gate_y EN $en_y]
    set levels [dict map {name level} $levels {absolute_y $level}]
    dict set levels X [lindex [dict get $mirror a_gate_low] 2]
    origin 0 0
    return $levels
}

# ECMC RESISTOR

# Rb of cells/fa_gm1.spice: five bars joined in metal 1, drawn from the lower-left corner at
# x y. Y enters at the lowest bar's left end, straight above its track, and X leaves at the
# top bar's right end on a metal 3 line to its track and to Cb. A substrate tie runs above.
proc draw_rb {x y} {
    origin $x $y
    resistor XRB 0 0 0.5 23.5 5               ;# w=0.5u l=23.5u b=4
    foreach {i side} {3 right 2 left 1 right 0 left} {
        lassign [bar_end XRB $i $side] x1 y1
        lassign [bar_end XRB [+ $i 1] $side] x2 y2
        wire m1 $x1 $y1 $x2 $y2 0.2
    }
    lassign [bar_end XRB 4 left] y_x y_y
    via $y_x $y_y 1 4
    lassign [bar_end XRB 0 right] x_x x_y
    via $x_x $x_y 1 3
    set tie_y [+ [top XRB] 0.6]
    ptap 0 [- $tie_y 0.08] [right XRB] [+ $tie_y 0.08]
    wire m1 0 $tie_y [right XRB] $tie_y 0.5
    set result [dict create y [list [+ $x $y_x] [+ $y $y_y]] x [list [+ $x $x_x] [+ $y $x_y]] \
        tie [+ $y $tie_y]]
    origin 0 0
    return $result
}

# CELL WRITING

proc start_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    box 0um 0um 0um 0um
}

proc label_ports {ports order} {
    origin 0 0
    foreach net $order {
        pin $net {*}[dict get $ports $net]
    }
}

# The generator's cells go into the GDS; the .mag is written flat so that it stands alone.
proc write_cell {name} {
    select top cell
    gds write $name.gds
    flatten ${name}_flat
    load ${name}_flat
    cellname delete $name
    save $name
}

# TOP CELL

# A script error must stop make, which a batch Magic would not do on its own.
if {![info exists flaramp_procedures_only]} {
    if {[catch {
        start_cell flaramp

        # BLOCKS
        set bias [draw_bias 0 0]
        # the input pair takes the free corner of fa_bias, under the sinks
        set pair [draw_pair XMI 45.5 8.2 72 1 8]      ;# MI1/MI2, 72/1, 8 fingers each
        set sinks [draw_sinks $band_x [dict get $bias top]]
        set tail [draw_tail $band_x [dict get $sinks top]]
        set nmos [draw_nmos_band $band_x [dict get $tail top]]
        set pmos [draw_pmos_band $band_x [+ [dict get $nmos top] 1.6]]
        set rb [draw_rb [- [track_x Y] 0.15] [+ [dict get $pmos well_top] 0.8]]

        # BIAS NETS
        # The bias columns of fa_bias carry on up at their own x; NB jogs between the
        # power-down rows to the sinks' gate track and PB jogs above the NMOS band to MT's gate.
        foreach net {NB NC PB PC} {
            lassign [dict get $bias $net] layer x($net) top($net)
        }
        set nb_jog $top(NB)
        wire m3 [track_x NB] $nb_jog $x(NB) $nb_jog
        via [track_x NB] $nb_jog 3 4
        via $x(NB) $nb_jog 3 4
        column NB $nb_jog [dict get $nmos NB]
        column NC $top(NC) [dict get $pmos NC]
        column PC $top(PC) [dict get $pmos PC]
        column PB $top(PB) [dict get $pmos PB]
        set pb_jog [+ [dict get $nmos top] 0.38]
        jog PB PB2 $pb_jog
        column PB2 $pb_jog [dict get $pmos MT_GATE]

        # POWER-DOWN
        column EN [lindex [dict get $bias EN_COLUMN] 2] [dict get $pmos EN]
        column ENB [lindex [dict get $bias ENB] 2] [dict get $nmos ENB]

        # SIGNAL TRACKS
        set pair_top [lindex [dict get $pair source] 2]
        column CS $pair_top [dict get $pmos CS]
        column FL2 [lindex [dict get $pair a_drain] 2] [dict get $sinks FL]
        column FR2 [lindex [dict get $pair b_drain] 2] [dict get $sinks FR]
        column FL [dict get $sinks FL] [dict get $pmos FL]
        column FR [dict get $sinks FR] [dict get $pmos FR]
        column D7 [dict get $sinks D7] [dict get $pmos D7]
        column D8 [dict get $sinks D8] [dict get $pmos D8]
        column SQ [dict get $tail SQ] [dict get $nmos SQ]
        column Y [dict get $pmos Y] [lindex [dict get $rb y] 1]
        column X [dict get $pmos X] [lindex [dict get $rb x] 1]
        column OUT [dict get $nmos OUT] [dict get $pmos OUT]
        column OUT2 [dict get $nmos OUT2] [dict get $pmos OUT]
        column V2 [dict get $nmos V2] [dict get $pmos V2]
        column R [dict get $nmos R] [dict get $pmos R]
        set a_jog [+ [dict get $nmos top] 0.98]
        column A [dict get $nmos A] $a_jog
        jog A A2 $a_jog
        column A2 $a_jog [dict get $pmos A]

        # SUPPLIES
        lassign [dict get $bias VDD] layer vdd_x vdd_y
        via [track_x VDD] $vdd_y 1 4
        via [track_x VDD] [dict get $pmos rail] 1 4
        column VDD $vdd_y [dict get $pmos rail]
        lassign [dict get $bias VSS] layer vss_x vss_low
        lassign [dict get $bias VSS_HIGH] layer vss_x vss_high
        set rails [list $vss_low $vss_high {*}[dict get $sinks rails] [dict get $tail top] \
            [dict get $nmos top] [dict get $rb tie]]
        foreach rail_y $rails {via [track_x VSS] $rail_y 1 4}
        column VSS $vss_high [dict get $rb tie]

        # the tie above MCL and MCR reaches VSS through Rb's tie, which runs on to the VSS track
        set tie_y [dict get $rb tie]
        set tie_x [- [track_x VDD_LEFT] 0.1]
        set tie_end [+ [track_x VSS] 0.3]
        ptap [right XRB] [- $tie_y 0.08] $tie_end [+ $tie_y 0.08]
        wire m1 [right XRB] $tie_y $tie_end $tie_y 0.5
        ptap $tie_x [- $tie_y 0.08] [+ [track_x Y] 0.2] [+ $tie_y 0.08]
        wire m1 $tie_x $tie_y [+ [track_x Y] 0.2] $tie_y 0.5
        wire m1 $tie_x [dict get $pmos cascode_tie] $tie_x $tie_y 0.5

        # CAPACITORS
        # Cb's four plates lie over the bands and Rb, two by two; X rises to their top plates
        # in the gap between the columns, where TopMetal1 joins all four, and their bottom
        # plates (OUTC) are joined in metal 5. Cp1 lies below them, over fa_bias, its bottom
        # plate (V1) reached from the foot of the V1 track and its top plates (VDD) joined by
        # the VDD strap in TopMetal1.
        set cb_high [- [dict get $rb tie] 23.35]
        set cb_low [- $cb_high 25.6]
        set cp1_y [- $cb_low 30.2]
        capacitor XCP1A 7.2 $cp1_y 28.5 27     ;# w=28.5u l=27u
        capacitor XCP1B 37.8 $cp1_y 28.5 27    ;# w=28.5u l=27u
        capacitor XCB1 14.0 $cb_low 22.4 22.4  ;# w=22.4u l=22.4u
        capacitor XCB2 40.6 $cb_low 22.4 22.4  ;# w=22.4u l=22.4u
        capacitor XCB3 14.0 $cb_high 22.4 22.4 ;# w=22.4u l=22.4u
        capacitor XCB4 40.6 $cb_high 22.4 22.4 ;# w=22.4u l=22.4u
        rect m5 [right XCP1A] [bottom XCP1A] [left XCP1B] [top XCP1A]
        set v1_foot [- [top XCP1A] 0.3]
        via [track_x V1] $v1_foot 4 5
        column V1 $v1_foot [dict get $pmos V1]

        lassign [dict get $rb x] rb_x x_y
        set x_cap [/ [+ [right XCB1] [left XCB2]] 2.0]
        wire m3 [track_x X] $x_y $rb_x $x_y
        via [track_x X] $x_y 3 4
        via $x_cap $x_y 3 6
        rect m6 [- [right XCB1] 1.0] [- [top XCB1] 3.0] [+ [left XCB2] 1.0] [+ $x_y 0.82]
        foreach {left right} {XCB1 XCB2 XCB3 XCB4} {
            wire m5 [right $left] [+ [bottom $left] 1.0] [left $right] [+ [bottom $left] 1.0] 1.0
        }
        wire m5 [+ [left XCB1] 1.0] [top XCB1] [+ [left XCB3] 1.0] [bottom XCB3] 1.0

        # CV2's two plates stand left of Cb, over the bands' left tracks, their bottom plates
        # (VSS) between the tracks and their top plates (V2). V2 rises from the foot of its
        # metal 4 track to the top plates in TopMetal1, which joins the two; the bottom plates
        # run down the left edge in metal 5 to the VSS strap. 0.6 um of metal 5 lies between
        # them and Cb's plates, all over 10 um wide.
        set v2_foot [min [dict get $nmos V2] [dict get $pmos V2]]
        via [track_x V2] $v2_foot 4 6
        set cv2_y [+ $v2_foot 0.7]
        capacitor XCV2A 0.3 $cv2_y 11.9 18.6   ;# w=11.9u l=18.6u
        capacitor XCV2B 0.3 [top XCV2A] 11.9 18.6 ;# w=11.9u l=18.6u
        rect m6 [- [track_x V2] 0.82] [- $v2_foot 0.82] [+ [track_x V2] 0.82] \
            [+ [bottom XCV2A] 2.0]
        rect m6 [+ [left XCV2A] 0.8] [- [top XCV2A] 2.0] [- [right XCV2A] 0.8] \
            [+ [top XCV2A] 2.0]
        rect m5 0.3 0.6 1.3 [+ [bottom XCV2A] 1.0]
        via 0.85 1.2 5 6

        # PORTS
        # INN leaves the input pair's gate column below the pair, on metal 3 to the right edge
        # beside INP. VDD and VSS are TopMetal1 straps across the core: VDD joins Cp1's top
        # plates at fa_bias's VDD rail, and VSS runs along the bottom edge over the lower VSS
        # rail. OUTC leaves Cb's lower right plate on a metal 5 tab to the right edge.
        lassign [dict get $pair a_gate_low] layer inn_x inn_y
        set inn_edge [lindex [dict get $pair b_gate] 1]
        set inn_port_y [- $inn_y 2.0]
        wire m4 $inn_x $inn_y $inn_x $inn_port_y
        via $inn_x $inn_port_y 3 4
        wire m3 $inn_x $inn_port_y $inn_edge $inn_port_y

        set edge_left 0.0
        set edge_right [right XCP1B]
        set strap_half 0.82
        via $vdd_x $vdd_y 1 6
        set vss_strap 1.2
        foreach stack_x [list [strip XMN1 1] 44.0] {
            via $stack_x $vss_low 4 5
            rect m5 [- $stack_x 0.41] [- $vss_low 0.15] [+ $stack_x 0.41] $vss_strap
            via $stack_x $vss_strap 5 6
        }
        set outc_y [+ [bottom XCB2] 1.0]
        set ports [dict create \
            VDD [list m6 $edge_left [- $vdd_y $strap_half] $edge_right [+ $vdd_y $strap_half]] \
            VSS [list m6 $edge_left [- $vss_strap $strap_half] $edge_right \
                [+ $vss_strap $strap_half]] \
            INP [dict get $pair b_gate] INN [list m3 $inn_edge $inn_port_y] \
            OUT [list m3 [dict get $nmos OUT_X] [dict get $nmos OUT2]] \
            OUTC [list m5 [right XCB2] [- $outc_y 0.5] $edge_right [+ $outc_y 0.5]] \
            EN [dict get $bias EN]]
        label_ports $ports {VDD VSS INP INN OUT OUTC EN}
        write_cell flaramp
    } message]} {
        puts stderr "flaramp.tcl: $message"
        exit 1
    }
    quit -noprompt
}
