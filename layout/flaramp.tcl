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

proc pin {name layer x y} {
    rect $layer [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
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
    set height [max [+ [* 2 $gate] 0.3] [+ [max $w 0.3] [* 2 $well]]]
    set left [absolute_x $x]
    set bottom [absolute_y [- $y [/ $height 2.0]]]
    set options [dict create conn_gates [> $nf 1] viagate 0]
    if {$w < 0.3} {dict set options polycov 50}
    if {$l < 0.5} {
        set cover [int [* 100 [/ [- $w 0.37] [- $w 0.15]]]]
        dict set options viasrc $cover
        dict set options viadrn $cover
    }
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}[dict merge $options $args]
    select cell $name
    lassign [box values] llx lly urx ury
    if {abs($urx - $llx - $width) > 0.003 || abs($ury - $lly - $height) > 0.003} {
        error "$name: drawn [- $urx $llx] x [- $ury $lly] um, expected $width x $height um"
    }
    set ::device($name) [dict create left $llx bottom $lly right $urx top $ury \
        first [+ $llx $well 0.15] pitch $pitch gate $gate nf $nf \
        centre [snap [/ [+ $lly $ury] 2.0]]]
    for {set i 0} {$i < $nf} {incr i} {
        foreach side {top bottom} {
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

# FA_BIAS

# Beta multiplier, start-up and bias distribution of cells/fa_bias.spice, drawn from its
# lower-left corner at x y. The PB units are drawn as two 5 um fingers that share their
# VDD strips with the next unit; MN1 and MN2 keep the 10 um fingers of the K = 8 ratio.
# Rs is five straight bars joined in metal 1: the match merges them into the schematic's bent
# resistor. The extracted netlist lacks the four bends, 1.7% of the length, and adds eight
# heads; at tt the extracted block draws 0.6% more supply current than the schematic.
# Returns the points where the block's nets can be reached: net {layer x y}.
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
    set well_top 31.8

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
    mos XMP7B sg13_lv_pmos 33.5 $row_p 1 0.5 1        ;# w=1u l=0.5u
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
    set ms2_vss [strip XMS2D 1]
    strip_via XMS2D 1 $row_s
    wire m3 $ms2_vss $row_s $ms2_vss $vss_high
    via $ms2_vss $vss_high 1 3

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
    wire m4 $nb_x $nb_y $nb_x $drain_y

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
    wire m4 $s_x $chain_y $s_x $drain_y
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

    set ports [dict create \
        VDD [list m1 18.0 $vdd_tap] \
        VSS [list m1 30.0 $vss_low] \
        PB [list m4 $pb_x [+ $pb_y 1.0]] \
        NB [list m3 [strip XMN5 0] $nb_y] \
        NC [list m3 [gate_x XMN6B 0] $nc_y] \
        PC [list m3 [gate_x XMS2B 0] $pc_low]]
    origin 0 0
    dict for {net place} $ports {
        lassign $place layer px py
        dict set ports $net [list $layer [+ $px $x] [+ $py $y]]
    }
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
# Returns net {layer x y} for source, a_gate, a_drain, b_drain and b_gate, with the block's
# width and height.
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

# CELL WRITING

proc start_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    box 0um 0um 0um 0um
}

proc label_ports {ports order} {
    origin 0 0
    foreach net $order {
        lassign [dict get $ports $net] layer x y
        pin $net $layer $x $y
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
        set bias [draw_bias 0 0]
        label_ports $bias {VDD VSS}
        write_cell flaramp
    } message]} {
        puts stderr "flaramp.tcl: $message"
        exit 1
    }
    quit -noprompt
}
