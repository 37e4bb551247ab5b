# pa_array: 31 bridge cells in one row, drawn from the kit's device generators (make layout)

# CELLS=1 draws a single cell for quick checks
set cells 31
if {[info exists env(CELLS)]} { set cells $env(CELLS) }
set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} { set outdir $env(LAYOUT_DIR) }
file mkdir $outdir

units internal
snap internal
drc off

# Geometry helpers, all in micrometres

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# contact areas; Magic cuts them into legal arrays on output
proc via1 {x y {w 0.32} {h 0.32}} { r via1 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc via2 {x y {w 0.4} {h 0.4}} { r via2 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc via3 {x y {w 0.4} {h 0.4}} { r via3 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }

# via4 needs 0.12 um more of metal5 around it than Magic paints with the contact
proc via4 {x1 y1 x2 y2} {
    r metal5 [expr {$x1-0.15}] [expr {$y1-0.15}] [expr {$x2+0.15}] [expr {$y2+0.15}]
    r via4 $x1 $y1 $x2 $y2
}

# vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 {w 0.3}} { r $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hwire {layer y x1 x2 {w 0.3}} { r $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }

# Transistor placement
#
# A generated device has its fingers' source and drain stripes on metal1 and a gate contact at
# the top or bottom of each finger (alternating, as l is 0.15 um). Its guard ring is the body
# tie, with metal1 on one side. place_fet returns the centre and the half sizes of the ring.

set devcount 0

proc place_fet {type w nf cx cy {bodyside bottom}} {
    global devcount
    incr devcount
    if {$type eq "n"} { set hy [expr {$w/2.0 + 0.785}] } else { set hy [expr {$w/2.0 + 0.83}] }
    set hx [expr {$nf*0.24 + 0.57}]
    box values [u [expr {$cx-$hx}]] [u [expr {$cy-$hy}]] [u [expr {$cx-$hx}]] [u [expr {$cy-$hy}]]
    if {$bodyside eq "bottom"} { set vias {viagb 100 viagt 0} } else { set vias {viagb 0 viagt 100} }
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 m$devcount w $w l 0.15 nf $nf guard 1 \
        {*}$vias viagl 0 viagr 0
    set b [box values]
    set rcx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set rcy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    return [dict create cx $rcx cy $rcy hx $hx hy $hy w $w nf $nf]
}

# Gate: bars over the contacts at both ends of the fingers, joined by a vertical at the ring's
# side (gside left or right). Returns the x of that vertical.
proc gate_bars {d gside} {
    dict with d {}
    set first [expr {$cx - ($nf-1)*0.24}]
    set last [expr {$cx + ($nf-1)*0.24}]
    if {$gside eq "left"} {
        set gx [expr {$cx - $hx - 0.6}]
        set xa [expr {$gx - 0.15}]
        set xb [expr {$last + 0.145}]
    } else {
        set gx [expr {$cx + $hx + 0.6}]
        set xa [expr {$first - 0.145}]
        set xb [expr {$gx + 0.15}]
    }
    set top [expr {$cy + $w/2.0}]
    set bot [expr {$cy - $w/2.0}]
    r metal1 $xa [expr {$top+0.16}] $xb [expr {$top+0.435}]
    r metal1 $xa [expr {$bot-0.435}] $xb [expr {$bot-0.16}]
    vwire metal1 $gx [expr {$bot-0.435}] [expr {$top+0.435}]
    return $gx
}

# Source and drain: a metal2 bar over the even stripes and one over the odd stripes, each with a
# via1 on its stripes. Bar "even" sits above the centre, bar "odd" below; height h.
proc sd_bar {d parity x1 x2 h} {
    dict with d {}
    if {$parity eq "even"} { set yc [expr {$cy + $w/4.0}]; set j0 0 } else { set yc [expr {$cy - $w/4.0}]; set j0 1 }
    if {$h > $w/2.0 - 0.5} { set h [expr {$w/2.0 - 0.5}] }
    # a single finger has its two bars side by side, so both can sit on the centre line
    if {$nf == 1} { set yc $cy }
    if {$h < 0.32} { set h 0.32 }
    for {set j $j0} {$j <= $nf} {incr j 2} {
        via1 [expr {$cx + ($j - $nf/2.0)*0.48}] $yc 0.32 $h
    }
    r metal2 $x1 [expr {$yc-$h/2}] $x2 [expr {$yc+$h/2}]
    return $yc
}

proc stripe_x {d j} { dict with d {}; return [expr {$cx + ($j - $nf/2.0)*0.48}] }

# Driver rows
#
# One row of devices, each with its own guard ring. Every terminal leaves on a metal1 riser:
# the even stripes on the left, the gate next to them, the odd stripes on the right. Risers of
# signal nets end on metal2 tracks in the channel on the signal side of the row, risers of
# supply nets (and the body ties) on metal2 rails on the other side. dir is +1 when the
# signal channel is above the row.

proc driver_row {devices x0 cy dir tracks rails} {
    # devices: list of {type w nf gate even odd body}
    # tracks: dict net -> y ; rails: dict net -> y
    set x $x0
    foreach dev $devices {
        lassign $dev type w nf gnet enet onet bnet
        set hx [expr {$nf*0.24 + 0.57}]
        set cx [expr {$x + 1.35 + $hx}]
        if {$dir > 0} { set side bottom } else { set side top }
        set d [place_fet $type $w $nf $cx $cy $side]
        set cx [dict get $d cx]
        set gx [gate_bars $d left]
        set ex [expr {$cx - $hx - 1.2}]
        set ox [expr {$cx + $hx + 0.6}]
        set ye [sd_bar $d even [expr {$ex - 0.16}] [expr {[stripe_x $d [expr {$nf - ($nf % 2)}]] + 0.16}] 0.32]
        set yo [sd_bar $d odd [expr {[stripe_x $d 1] - 0.16}] [expr {$ox + 0.16}] 0.32]
        set hy [dict get $d hy]
        set gtop [expr {$cy + $dir*($w/2.0 + 0.435)}]
        # gate riser always goes to the signal side
        riser $gx $gtop $gnet $tracks $rails
        riser $ex $ye $enet $tracks $rails
        via1 $ex $ye
        riser $ox $yo $onet $tracks $rails
        via1 $ox $yo
        # body tie from the ring's metal1 side
        set ry [expr {$cy - $dir*$hy}]
        riser $cx $ry $bnet $tracks $rails
        set x [expr {$cx + $hx + 1.0}]
    }
    return $x
}

proc riser {x y net tracks rails} {
    if {[dict exists $tracks $net]} {
        set ty [dict get $tracks $net]
    } else {
        set ty [dict get $rails $net]
    }
    vwire metal1 $x $y $ty
    via1 $x $ty
    lappend ::reach($ty) $x
}

# draw the track or rail at y across every riser that reached it, out to x_extra if given
proc close_track {y w {x_extra ""}} {
    # a track that only its vertical reaches is a stub under that vertical
    set xs {}
    if {[info exists ::reach($y)]} { set xs $::reach($y) }
    if {$x_extra ne ""} { lappend xs $x_extra }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $w
    unset -nocomplain ::reach($y)
}

# Bridge legs
#
# Each leg is a pfet and an nfet side by side under its output slice, on either side of the
# central channel. The source and drain bars leave sideways onto metal2 spines that run to the
# supply zone between the slice and the decoupling block (dir +1: up, -1: down). The gates leave
# on the other side and reach the channel on metal2.

proc switch_leg {left right cy dir gy_left gy_right channel_left channel_right zone_y tab_y} {
    # left, right: {type w nf outer_net}; returns the x ranges of the outer spines and switch-node spines
    set spines {}
    foreach dev [list $left $right] side {left right} gy [list $gy_left $gy_right] gxc [list $channel_left $channel_right] {
        lassign $dev type w nf outer
        set hx [expr {$nf*0.24 + 0.57}]
        if {$side eq "left"} { set x0 4.0 } else { set x0 37.0 }
        set body [expr {$dir > 0 ? "top" : "bottom"}]
        set d [place_fet $type $w $nf [expr {$x0 + $hx}] $cy $body]
        set cx [dict get $d cx]
        set hy [dict get $d hy]
        set gx [gate_bars $d left]

        # even stripes to the left spine, odd stripes to the right spine
        set left_spine [list [expr {$x0 - 2.7}] [expr {$x0 - 0.7}]]
        set right_spine [list [expr {$cx + $hx + 0.6}] [expr {$cx + $hx + 2.6}]]
        set ye [sd_bar $d even [lindex $left_spine 0] [expr {[stripe_x $d [expr {$nf - ($nf % 2)}]] + 0.16}] 1.8]
        set yo [sd_bar $d odd [expr {[stripe_x $d 1] - 0.16}] [lindex $right_spine 1] 1.8]
        if {$side eq "left"} {
            set spine_outer $left_spine; set y_outer $ye
            set spine_sw $right_spine; set y_sw $yo
        } else {
            set spine_outer $right_spine; set y_outer $yo
            set spine_sw $left_spine; set y_sw $ye
        }
        r metal2 {*}[lrange $spine_outer 0 0] [expr {$y_outer - 0.9*$dir}] {*}[lrange $spine_outer 1 1] $zone_y
        r metal2 {*}[lrange $spine_sw 0 0] [expr {$y_sw - 0.9*$dir}] {*}[lrange $spine_sw 1 1] $tab_y

        # body ring to the outer spine
        set ry [expr {$cy + $dir*$hy}]
        if {$side eq "left"} {
            hwire metal1 $ry [lindex $spine_outer 0] [expr {$cx + $hx - 0.1}] 0.23
            via1 [expr {[lindex $spine_outer 0] + 1.0}] $ry 1.6 0.32
        } else {
            hwire metal1 $ry [expr {$cx - $hx + 0.1}] [lindex $spine_outer 1] 0.23
            via1 [expr {[lindex $spine_outer 1] - 1.0}] $ry 1.6 0.32
        }

        # gate out to the channel
        vwire metal1 $gx [expr {$cy - $dir*($w/2.0 + 0.3)}] $gy
        via1 $gx $gy
        hwire metal2 $gy [expr {min($gx, $gxc) - 0.16}] [expr {max($gx, $gxc) + 0.16}] 0.4
        via1 $gxc $gy
        lappend spines $spine_outer $spine_sw
    }
    return $spines
}

# Floor plan of one cell, bottom to top (y in um, x across the 60 um pitch)
#
#   OUTP bus | slice A over leg A | supply zone | decoupling block over the leg A drivers |
#   phase and enable band | decoupling block over the leg B drivers | supply zone |
#   slice B over leg B | OUTN bus
#
# The central channel (x 26.3 to 33.7) stays free of MIM, so the gate lines, the phase and
# enable taps and the driver supply vias run there.

set pitch 60.0
set slice_w 26.5
set slice_l [expr {27.7*27.7/2.0/26.5}]
set piece_w 25.0
# decoupling pieces: XCD (70.6 um square) as 8 pieces, XCDD (49.85 um square) as 4 pieces
set xcd_l [expr {70.6*70.6/8.0/25.0}]
set xcdd_l [expr {49.85*49.85/4.0/25.0}]
set row_gap 1.68
set mim_keep 1.4

set y_outp_top 12.0
set y_ca [list 14.14 [expr {14.14 + $slice_l}]]
set y_z1 [expr {[lindex $y_ca 1] + $mim_keep}]
set y_low0 [expr {$y_z1 + 2.0 + $mim_keep}]
set y_low {}
set y $y_low0
foreach l [list $xcd_l $xcd_l $xcdd_l] {
    lappend y_low [list $y [expr {$y + $l}]]
    set y [expr {$y + $l + $row_gap}]
}
set y_low_top [lindex $y_low end 1]
# enable tracks run on metal2 under the second decoupling row, below the VSS plates
set y_en0 [expr {[lindex $y_low 1 0] + 3.0}]
set en_pitch 0.6
# phase band: shield, line, shield ... shield on metal3, 2.5 um from line to shield
set y_phase0 [expr {$y_low_top + 1.8}]
set phase_names {PHA PHBB PHB PHAB}
set phase_w 2.0
set phase_pitch 8.0
set y_phase {}
for {set i 0} {$i < 4} {incr i} {
    lappend y_phase [expr {$y_phase0 + 4.5 + $i*$phase_pitch}]
}
set y_phase_top [expr {$y_phase0 + 4*$phase_pitch + 1.0}]
set y_high0 [expr {$y_phase_top + $mim_keep + 0.4}]
set y_high {}
set y $y_high0
foreach l [list $xcdd_l $xcd_l $xcd_l] {
    lappend y_high [list $y [expr {$y + $l}]]
    set y [expr {$y + $l + $row_gap}]
}
set y_high_top [lindex $y_high end 1]
set y_z2 [expr {$y_high_top + $mim_keep}]
set y_cb [list [expr {$y_z2 + 2.0 + $mim_keep}] [expr {$y_z2 + 2.0 + $mim_keep + $slice_l}]]
set y_outn [list [expr {[lindex $y_cb 1] + 2.0}] [expr {[lindex $y_cb 1] + 14.0}]]
set height [lindex $y_outn 1]

# capm x ranges; the generator draws each plate 1.66 um wider on its right, with a bottom-plate
# strip of metal4 there, so every metal4 sheet keeps clear of x = capm right + 0.86 to + 1.94
set x_slice {{0.6 27.1} {29.7 56.2}}
set x_piece {{0.6 25.6} {33.7 58.7}}
set x_island {27.7 32.3}
# channel verticals: left gate, left phase, left enable, right enable, right phase, right gate
set x_channel {26.9 27.7 28.5 31.5 32.3 33.1}

proc mim {w l x y} {
    # lower left corner of the capm at (x, y)
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c[incr ::devcount] w $w l $l bconnect 0
    set b [box values]
    set dx [expr {[u $x] - [lindex $b 0] - [u 0.2]}]
    set dy [expr {[u $y] - [lindex $b 1] - [u 0.2]}]
    if {$dx != 0 || $dy != 0} {
        select cell c$::devcount
        move [expr {$dx}]i [expr {$dy}]i
        select clear
    }
}

# Driver chains
#
# Each chain is three rows: the gated NAND nearest the phase band, then the two pre-drivers,
# then the split final stage. Rows grow away from the phase band (-dir) from the signal edge
# y_edge. A row's tracks lie on its signal side in the order given, its VDDD and VSS rails on
# the far side, and the next row starts 0.8 um past the VSS rail. Widths are per finger, as the
# generator takes them.

proc half_height {devices} {
    set hy 0.0
    foreach dev $devices {
        lassign $dev type w
        set hy [expr {max($hy, $w/2.0 + ($type eq "n" ? 0.785 : 0.83))}]
    }
    return $hy
}

proc stack_row {devices nets t0 dir x0} {
    set tracks [dict create]
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$t0 - $dir*0.7*$i}]
        incr i
    }
    set hy [half_height $devices]
    set cy [expr {$t0 - $dir*(0.7*($i - 1) + 0.55 + $hy + 0.265)}]
    set vddd [expr {$cy - $dir*($hy + 0.265 + 0.75)}]
    set rails [dict create VDDD $vddd VSS [expr {$vddd - $dir*1.0}]]
    driver_row $devices $x0 $cy $dir $tracks $rails
    return [list $tracks $rails]
}

proc chain_rows {x0 phase kind prefix output y_edge dir x_phase x_en x_out x_vss x_vddd} {
    set nand ${prefix}_nand
    set stack ${prefix}_stack
    set off ${prefix}_off
    set on ${prefix}_on
    if {$kind eq "p"} {
        set rowa [list \
            [list n 2 1 $phase $stack $nand VSS] \
            [list n 4.25 1 EN VSS $stack VSS] \
            [list p 2 1 $phase VDDD $nand VDDD] \
            [list p 4 1 EN VDDD $nand VDDD]]
        set rowb [list \
            [list n 2.8 1 $nand VSS $off VSS] \
            [list p 4.25 1 $nand VDDD $off VDDD] \
            [list n 1 1 $nand VSS $on VSS] \
            [list p 1.5 1 $nand VDDD $on VDDD]]
        set rowc [list \
            [list p 4 6 $off VDDD $output VDDD] \
            [list n 2.5 4 $on VSS $output VSS]]
    } else {
        set rowa [list \
            [list n 2 1 $phase $stack $nand VSS] \
            [list n 3.5 2 EN VSS $stack VSS] \
            [list p 2 1 $phase VDDD $nand VDDD] \
            [list p 1 1 EN VDDD $nand VDDD]]
        set rowb [list \
            [list p 1 1 $nand VDDD $off VDDD] \
            [list n 1 1 $nand VSS $off VSS] \
            [list p 2.5 1 $nand VDDD $on VDDD] \
            [list n 1.25 1 $nand VSS $on VSS]]
        set rowc [list \
            [list n 2 2 $off VSS $output VSS] \
            [list p 3.2 3 $on VDDD $output VDDD]]
    }

    # the joins between rows run past the ends of the NAND and pre-driver rows
    set x_join [dict create $nand [expr {$x0 + 17.6}] $off [expr {$x0 + 18.4}] $on [expr {$x0 + 19.2}]]
    set extra [dict merge $x_join [dict create $phase $x_phase EN $x_en $output $x_out]]

    set t0 [expr {$y_edge - $dir*0.2}]
    set rows {}
    foreach devices [list $rowa $rowb $rowc] nets [list [list $phase EN $stack $nand] [list $nand $off $on] [list $off $on $output]] {
        lassign [stack_row $devices $nets $t0 $dir $x0] tracks rails
        dict for {net y} $tracks {
            if {[dict exists $extra $net]} { close_track $y 0.4 [dict get $extra $net] } else { close_track $y 0.4 }
        }
        foreach net {VSS VDDD} x [list $x_vss $x_vddd] {
            close_track [dict get $rails $net] 0.6 $x
            via2 $x [dict get $rails $net] 0.4 0.6
        }
        lappend rows $tracks $rails
        set t0 [expr {[dict get $rails VSS] - $dir*0.8}]
    }
    lassign $rows ta ra tb rb tc rc

    foreach net [list $nand $off $on] upper [list $ta $tb $tb] lower [list $tb $tc $tc] {
        set x [dict get $x_join $net]
        vwire metal1 $x [dict get $upper $net] [dict get $lower $net]
        via1 $x [dict get $upper $net]
        via1 $x [dict get $lower $net]
    }
    return [dict create tracks_a $ta tracks_c $tc rails_c $rc]
}


# One cell, drawn into the current cell with its lower left corner at (0, 0)

proc draw_unit {} {
    global probes slice_w slice_l piece_w xcd_l xcdd_l row_gap mim_keep y_ca y_z1 y_low0 y_low y_low_top
    global y_en0 y_phase0 y_phase y_phase_top y_high0 y_high y_high_top y_z2 y_cb y_outn height
    global x_slice x_piece x_island x_channel
    lassign $x_channel xg_l xph_l xen_l xen_r xph_r xg_r

    # output slices, two pieces per leg
    foreach xs $x_slice {
        mim $slice_w $slice_l [lindex $xs 0] [lindex $y_ca 0]
        mim $slice_w $slice_l [lindex $xs 0] [lindex $y_cb 0]
    }
    # the two pieces of a slice share one bottom plate
    foreach yc [list $y_ca $y_cb] {
        r metal3 28.6 [expr {[lindex $yc 0] - 0.2}] 29.7 [expr {[lindex $yc 1] + 0.2}]
    }
    # top plates to the buses
    foreach xs $x_slice {
        lassign $xs xa xb
        r metal4 [expr {$xa+0.195}] 11.0 [expr {$xb-0.195}] [expr {[lindex $y_ca 0]+0.6}]
        r metal4 [expr {$xa+0.195}] [expr {[lindex $y_cb 1]-0.6}] [expr {$xb-0.195}] [expr {[lindex $y_outn 0]+1.0}]
    }

    # decoupling pieces: XCD, XCD, XCDD below the phase band, mirrored above it
    set kinds_low {xcd xcd xcdd}
    set kinds_high {xcdd xcd xcd}
    foreach rows [list $y_low $y_high] kinds [list $kinds_low $kinds_high] {
        foreach row $rows kind $kinds {
            set l [expr {$kind eq "xcd" ? $xcd_l : $xcdd_l}]
            foreach xp $x_piece { mim $piece_w $l [lindex $xp 0] [lindex $row 0] }
            # top plates up or down to their band
            foreach xp $x_piece {
                lassign $xp xa xb
                r metal4 [expr {$xa+0.195}] [expr {[lindex $row 0]+0.4}] [expr {$xb-0.195}] [expr {[lindex $row 1]-0.4}]
            }
        }
    }

    # VSS on metal3: the decoupling plates, joined down each column and through the supply zones
    foreach span [list [list [expr {$y_low0-0.2}] [expr {$y_low_top+0.2}]] [list [expr {$y_high0-0.2}] [expr {$y_high_top+0.2}]]] {
        lassign $span ya yb
        r metal3 0.4 $ya 27.26 $yb
        r metal3 33.0 $ya 60.9 $yb
    }
    r metal3 0.4 $y_high_top 27.26 [expr {$y_z2 + 2.0}]
    set ylow_plate [expr {$y_low0 - 0.2}]
    r metal3 4.2 $y_z1 60.4 $ylow_plate
    # the left column of the lower block starts above the VDD pad
    r metal3 4.2 $y_z1 27.26 $ylow_plate

    # VDD on metal4: a band beside the outer XCD row of each block, a bridge between the two XCD rows
    set y_band_low [list [expr {$y_low0 - 1.4}] [expr {$y_low0 - 0.6}]]
    set y_band_high [list [expr {$y_high_top + 0.6}] [expr {$y_high_top + 1.4}]]
    r metal4 0.0 {*}[lrange $y_band_low 0 0] 60.0 {*}[lrange $y_band_low 1 1]
    r metal4 0.0 {*}[lrange $y_band_high 0 0] 60.0 {*}[lrange $y_band_high 1 1]
    foreach pair [list [list [lindex $y_low 0] [lindex $y_low 1]] [list [lindex $y_high 1] [lindex $y_high 2]]] {
        set gm [expr {([lindex $pair 0 1] + [lindex $pair 1 0]) / 2.0}]
        r metal4 0.0 [expr {$gm - 0.28}] 60.0 [expr {$gm + 0.28}]
        foreach xp $x_piece {
            lassign $xp xa xb
            r metal4 [expr {$xa+0.195}] [expr {[lindex $pair 0 1]-0.6}] [expr {$xb-0.195}] [expr {[lindex $pair 1 0]+0.6}]
        }
    }
    foreach xp $x_piece {
        lassign $xp xa xb
        r metal4 [expr {$xa+0.195}] [lindex $y_band_low 0] [expr {$xb-0.195}] [expr {$y_low0+0.6}]
        r metal4 [expr {$xa+0.195}] [expr {$y_high_top-0.6}] [expr {$xb-0.195}] [lindex $y_band_high 1]
    }

    # VDDD on metal4: a band between each XCDD row and the phase band
    set y_dband_low [list [expr {$y_low_top + 0.6}] [expr {$y_low_top + 1.3}]]
    set y_dband_high [list [expr {$y_high0 - 1.3}] [expr {$y_high0 - 0.6}]]
    foreach band [list $y_dband_low $y_dband_high] row [list [lindex $y_low 2] [lindex $y_high 0]] {
        r metal4 0.0 [lindex $band 0] 60.0 [lindex $band 1]
        foreach xp $x_piece {
            lassign $xp xa xb
            r metal4 [expr {$xa+0.195}] [expr {min([lindex $band 0], [lindex $row 0]+0.6)}] [expr {$xb-0.195}] [expr {max([lindex $band 1], [lindex $row 1]-0.6)}]
        }
    }

    # leg A under slice A, leg B under slice B
    set cy_a [expr {([lindex $y_ca 0] + [lindex $y_ca 1]) / 2.0}]
    set cy_b [expr {([lindex $y_cb 0] + [lindex $y_cb 1]) / 2.0}]
    set gya [list [expr {$cy_a - 4.1}] [expr {$cy_a - 4.7}]]
    set gyb [list [expr {$cy_b + 4.1}] [expr {$cy_b + 4.7}]]
    set zone_a [expr {$y_z1 + 1.0}]
    set zone_b [expr {$y_z2 + 1.0}]
    set tab_a [expr {[lindex $y_ca 1] + 0.85}]
    set tab_b [expr {[lindex $y_cb 0] - 0.85}]
    set sa [switch_leg {p 5 32 VDD} {n 4 16 VSS} $cy_a 1 {*}$gya $xg_l $xg_r $zone_a $tab_a]
    set sb [switch_leg {n 4 16 VSS} {p 5 32 VDD} $cy_b -1 {*}$gyb $xg_l $xg_r $zone_b $tab_b]

    # supply zone A: VDD pad at the left spine, VSS sheet at the right spine, slice tabs
    lassign $sa vdd_a sw1_a vss_a sw2_a
    set xv [expr {([lindex $vdd_a 0] + [lindex $vdd_a 1]) / 2.0}]
    r metal3 [expr {$xv - 1.3}] $y_z1 [expr {$xv + 1.3}] [expr {$y_z1 + 2.0}]
    via2 $xv $zone_a 1.6 1.6
    via3 $xv $zone_a 1.6 1.6
    r metal4 0.0 $y_z1 [expr {$xv + 1.3}] [lindex $y_band_low 1]
    set xs [expr {([lindex $vss_a 0] + [lindex $vss_a 1]) / 2.0}]
    via2 $xs $zone_a 1.6 1.6
    foreach sw [list $sw1_a $sw2_a] {
        r metal3 [lindex $sw 0] [lindex $y_ca 1] [lindex $sw 1] [expr {[lindex $y_ca 1] + 1.0}]
        via2 [expr {([lindex $sw 0] + [lindex $sw 1]) / 2.0}] [expr {[lindex $y_ca 1] + 0.6}] 1.6 0.4
    }
    lappend probes [list swa metal3 [expr {([lindex $sw1_a 0] + [lindex $sw1_a 1]) / 2.0}] [expr {[lindex $y_ca 1] + 0.6}]]

    # supply zone B
    lassign $sb vss_b sw1_b vdd_b sw2_b
    set xv [expr {([lindex $vdd_b 0] + [lindex $vdd_b 1]) / 2.0}]
    r metal3 [expr {$xv - 1.3}] $y_z2 [expr {$xv + 1.3}] [expr {$y_z2 + 2.0}]
    via2 $xv $zone_b 1.6 1.6
    via3 $xv $zone_b 1.6 1.6
    r metal3 0.4 [expr {$y_high_top + 0.2}] [expr {$xv - 1.8}] [expr {$y_z2 + 2.0}]
    r metal4 [expr {$xv - 1.3}] [lindex $y_band_high 0] 60.0 [expr {$y_z2 + 2.0}]
    set xs [expr {([lindex $vss_b 0] + [lindex $vss_b 1]) / 2.0}]
    via2 $xs $zone_b 1.6 1.6
    foreach sw [list $sw1_b $sw2_b] {
        r metal3 [lindex $sw 0] [expr {[lindex $y_cb 0] - 1.0}] [lindex $sw 1] [lindex $y_cb 0]
        via2 [expr {([lindex $sw 0] + [lindex $sw 1]) / 2.0}] [expr {[lindex $y_cb 0] - 0.6}] 1.6 0.4
    }
    lappend probes [list swb metal3 [expr {([lindex $sw1_b 0] + [lindex $sw1_b 1]) / 2.0}] [expr {[lindex $y_cb 0] - 0.6}]]

    # drivers: leg A chains under the lower block, leg B chains under the upper block
    set vss_l 26.1
    set vss_r 33.35
    set vddd_l 28.1
    set vddd_r 31.8
    set edge_low [expr {$y_phase0 - 0.3}]
    set edge_high [expr {$y_phase_top + 0.3}]
    set pa [chain_rows 0.8 PHA p pa gpa $edge_low 1 $xph_l $xen_l $xg_l $vss_l $vddd_l]
    set na [chain_rows 34.6 PHBB n na gna $edge_low 1 $xph_r $xen_r $xg_r $vss_r $vddd_r]
    set nb [chain_rows 0.8 PHAB n nb gnb $edge_high -1 $xph_l $xen_l $xg_l $vss_l $vddd_l]
    set pb [chain_rows 34.6 PHB p pb gpb $edge_high -1 $xph_r $xen_r $xg_r $vss_r $vddd_r]

    # VDDD islands in the channel
    set lo [expr {[dict get $pa rails_c VSS] - 0.6}]
    r metal3 {*}[lrange $x_island 0 0] $lo {*}[lrange $x_island 1 1] [expr {$y_low_top + 1.3}]
    via3 [expr {([lindex $x_island 0] + [lindex $x_island 1]) / 2.0}] [expr {$y_low_top + 0.95}] 4.4 0.5
    set hi [expr {[dict get $pb rails_c VSS] + 0.6}]
    r metal3 {*}[lrange $x_island 0 0] [expr {$y_high0 - 1.3}] {*}[lrange $x_island 1 1] $hi
    via3 [expr {([lindex $x_island 0] + [lindex $x_island 1]) / 2.0}] [expr {$y_high0 - 0.95}] 4.4 0.5

    # VSS across the channel below and above the driver rows, so the plates form one sheet
    r metal3 27.0 [expr {$y_low0 - 0.2}] 33.4 [expr {$lo - 0.5}]
    r metal3 27.0 [expr {$hi + 0.5}] 33.4 [expr {$y_high_top + 0.2}]

    # VSS of the two blocks joined on metal2 under the phase band, beside the plates' contacts
    r metal2 58.8 [expr {$y_low_top - 1.6}] 59.8 [expr {$y_high0 + 1.6}]
    via2 59.3 [expr {$y_low_top - 1.0}] 0.9 1.0
    via2 59.3 [expr {$y_high0 + 1.0}] 0.9 1.0

    # channel verticals
    set gl [lindex $gya 0]; set gr [lindex $gya 1]
    vwire metal1 $xg_l $gl [dict get $pa tracks_c gpa]
    via1 $xg_l [dict get $pa tracks_c gpa]
    vwire metal1 $xg_r $gr [dict get $na tracks_c gna]
    via1 $xg_r [dict get $na tracks_c gna]
    vwire metal1 $xg_l [dict get $nb tracks_c gnb] [lindex $gyb 0]
    via1 $xg_l [dict get $nb tracks_c gnb]
    vwire metal1 $xg_r [dict get $pb tracks_c gpb] [lindex $gyb 1]
    via1 $xg_r [dict get $pb tracks_c gpb]
    foreach net {gpa gna gnb gpb} x [list $xg_l $xg_r $xg_l $xg_r] chain [list $pa $na $nb $pb] {
        lappend probes [list $net metal1 $x [dict get $chain tracks_c $net]]
    }

    vwire metal1 $xen_l [expr {$y_en0 - 0.2}] [dict get $nb tracks_a EN]
    via1 $xen_l [dict get $pa tracks_a EN]
    via1 $xen_l [dict get $nb tracks_a EN]
    vwire metal1 $xen_r [expr {$y_en0 - 0.2}] [dict get $pb tracks_a EN]
    via1 $xen_r [dict get $na tracks_a EN]
    via1 $xen_r [dict get $pb tracks_a EN]

    foreach x [list $xph_l $xph_r $xph_r $xph_l] chain [list $pa $na $pb $nb] net {PHA PHBB PHB PHAB} line {0 1 2 3} from {-1 -1 1 1} {
        set yt [dict get $chain tracks_a $net]
        set yl [lindex $y_phase $line]
        vwire metal1 $x $yt $yl
        via1 $x $yt
        phase_tap $x $yl $from
    }

    # VDDD across the phase band on metal4, joining the two driver supplies, with a link over
    # the channel
    vddd_cover 0.0 60.0
    r metal4 28.0 [expr {$y_low_top + 0.6}] 32.0 [expr {$y_high0 - 0.6}]

    # VDD on metal5 over each decoupling block, down onto every XCD top plate. The strip
    # between them, over the phase band, is VDDD, drawn with the array.
    r metal5 0.0 [expr {$y_low0 - 1.3}] 60.0 [expr {$y_low_top - 1.2}]
    r metal5 0.0 [expr {$y_high0 + 1.2}] 60.0 [expr {$y_high_top + 1.3}]
    foreach row [list [lindex $y_low 0] [lindex $y_low 1] [lindex $y_high 1] [lindex $y_high 2]] {
        foreach xp $x_piece {
            lassign $xp xa xb
            via4 [expr {$xa + 2.0}] [expr {[lindex $row 0] + 2.0}] [expr {$xb - 2.0}] [expr {[lindex $row 1] - 2.0}]
        }
    }
}

# VDDD metal4 on both sides of the phase band, open above the lines: one sheet from the driver
# band over the first shield, one from the last shield on
proc vddd_cover {x1 x2} {
    global y_low_top y_phase0 y_phase_top y_high0
    r metal4 $x1 [expr {$y_low_top + 0.6}] $x2 [expr {$y_phase0 + 1.3}]
    r metal4 $x1 [expr {$y_phase_top - 1.3}] $x2 [expr {$y_high0 - 0.6}]
}

# metal1 to a metal3 phase line: via1 and via2 side by side on a metal2 pad
# from is the side the metal1 comes from (-1 below, +1 above)
proc phase_tap {x y from} {
    r metal2 [expr {$x - 0.2}] [expr {$y - 0.65}] [expr {$x + 0.2}] [expr {$y + 0.65}]
    via1 $x [expr {$y + 0.4*$from}]
    via2 $x [expr {$y - 0.35*$from}] 0.4 0.4
}

# The corridor feed carries a whole line's charge, so its tap has cut arrays the width of the
# feed rather than one cut each.
proc feed_tap {x y w from} {
    set hw [expr {max($w, 0.8) / 2.0}]
    r metal2 [expr {$x - $hw - 0.1}] [expr {$y - 1.0}] [expr {$x + $hw + 0.1}] [expr {$y + 1.0}]
    r via1 [expr {$x - $hw + 0.1}] [expr {$y + 0.25*$from}] [expr {$x + $hw - 0.1}] [expr {$y + 0.85*$from}]
    r via2 [expr {$x - $hw + 0.1}] [expr {$y - 0.25*$from}] [expr {$x + $hw - 0.1}] [expr {$y - 0.85*$from}]
}

# The array

# Points on the switch nodes and switch gates of the unit cell, which the merged extraction
# labels so that the benches probe them under their schematic names
set probes {}
load pa_cell_unit
draw_unit

load pa_array
set feed_after [expr {$cells / 2}]
set corridor 33.0
proc cell_x {k} {
    global pitch feed_after corridor
    return [expr {$k*$pitch + ($k > $feed_after ? $corridor : 0.0)}]
}
for {set k 0} {$k < $cells} {incr k} {
    getcell pa_cell_unit child 0 0 parent [u [cell_x $k]] 0
}
set length [expr {[cell_x [expr {$cells - 1}]] + $pitch}]
set xc [expr {[cell_x $feed_after] + $pitch}]
if {$cells == 1} { set xc $pitch }
set xce [expr {$xc + $corridor}]
if {$cells == 1} { set length $xce }

# output buses, metal4 and metal5 in parallel
foreach band [list [list 0.0 $y_outp_top] $y_outn] {
    lassign $band ya yb
    r metal4 0.0 $ya $length $yb
    r metal5 0.0 $ya $length $yb
    for {set x 2.0} {$x < $length - 4.0} {set x [expr {$x + 6.0}]} {
        via4 $x [expr {$ya + 1.5}] [expr {$x + 4.0}] [expr {$yb - 1.5}]
    }
}

# supplies and sheets across the feed corridor
r metal3 $xc $y_z1 [expr {$xce - 1.0}] [expr {$y_low_top + 0.2}]
r metal3 [expr {$xce - 1.0}] [expr {$y_low0 - 0.2}] [expr {$xce + 0.5}] [expr {$y_low_top + 0.2}]
r metal3 $xc [expr {$y_high0 - 0.2}] [expr {$xce + 0.5}] [expr {$y_z2 + 2.0}]
vddd_cover $xc $xce
r metal5 $xc [expr {$y_low0 - 1.3}] $xce [expr {$y_high_top + 1.3}]

# VDDD on metal5 over the phase band, each half joined to the metal4 below it per cell
set y_d5 [list [expr {$y_low_top + 0.4}] [expr {$y_high0 - 0.4}]]
if {$cells > 1} {
    set halves [list [list 0.0 [expr {$xc - 1.6}]] [list [expr {$xce + 1.6}] $length]]
} else {
    set halves [list [list 0.0 [expr {$xc - 1.6}]]]
}
foreach half $halves {
    r metal5 [lindex $half 0] {*}[lrange $y_d5 0 0] [lindex $half 1] {*}[lrange $y_d5 1 1]
}
for {set k 0} {$k < $cells} {incr k} {
    set x0 [cell_x $k]
    foreach xs {{2.0 25.0} {35.0 58.0}} {
        lassign $xs xa xb
        via4 [expr {$x0 + $xa}] [expr {$y_low_top + 0.8}] [expr {$x0 + $xb}] [expr {$y_low_top + 2.6}]
        via4 [expr {$x0 + $xa}] [expr {$y_high0 - 2.6}] [expr {$x0 + $xb}] [expr {$y_high0 - 0.8}]
    }
}

# phase lines on metal3, all four fed at the corridor. A VDDD shield runs on each side of every
# line, so each line sees the same neighbours whatever the lines beside it do.
for {set i 0} {$i < 4} {incr i} {
    hwire metal3 [lindex $y_phase $i] 0.0 $length $phase_w
}
for {set j 0} {$j < 5} {incr j} {
    set ys [expr {$y_phase0 + 0.5 + $phase_pitch*$j}]
    hwire metal3 $ys 0.0 $length 1.0
    for {set k 0} {$k < $cells} {incr k} {
        via3 [expr {[cell_x $k] + 30.0}] $ys 1.6 0.4
    }
}

# enable tracks on metal2: EN0..EN(feed) run left of the corridor, the rest right of it
set xen_l [lindex $x_channel 2]
set xen_r [lindex $x_channel 3]
set top [expr {$height}]
for {set k 0} {$k < $cells} {incr k} {
    if {$k <= $feed_after} {
        set t $k
        set xv [expr {$xc + 1.2 + 0.6*($feed_after - $k)}]
    } else {
        set t [expr {$k - $feed_after - 1}]
        set xv [expr {$xce - 1.2 - 0.6*($cells - 1 - $k)}]
    }
    set yt [expr {$y_en0 + $t*$en_pitch}]
    set x0 [cell_x $k]
    set xa [expr {$x0 + $xen_l}]
    set xb [expr {$x0 + $xen_r}]
    hwire metal2 $yt [expr {min($xa, $xv) - 0.16}] [expr {max($xb, $xv) + 0.16}] 0.3
    via1 $xa $yt
    via1 $xb $yt
    vwire metal1 $xv $yt $top
    via1 $xv $yt
    r metal1 [expr {$xv - 0.15}] [expr {$top - 0.3}] [expr {$xv + 0.15}] $top
    box values [u [expr {$xv - 0.15}]] [u [expr {$top - 0.3}]] [u [expr {$xv + 0.15}]] [u $top]
    label EN$k FreeSans 0.2 0 0 0 c metal1
}

# phase feeds down the corridor
set xph0 [expr {$xc + 1.2 + 0.6*$feed_after + 2.85}]
foreach net $phase_names i {0 1 2 3} {
    set xv [expr {$xph0 + 2.4*$i}]
    set yl [lindex $y_phase $i]
    # widths in proportion to length give the four feeds the same resistance
    set w [expr {1.2 * ($top - $yl) / ($top - [lindex $y_phase 3])}]
    vwire metal1 $xv $yl $top $w
    feed_tap $xv $yl $w 1
    box values [u [expr {$xv - 0.5}]] [u [expr {$top - 0.5}]] [u [expr {$xv + 0.5}]] [u $top]
    label $net FreeSans 0.3 0 0 0 c metal1
}

# supply and output labels
proc port_label {name layer x y} {
    box values [u [expr {$x - 0.5}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.5}]] [u [expr {$y + 0.2}]]
    label $name FreeSans 0.5 0 0 0 c $layer
}
port_label OUTP metal5 [expr {$xc + $corridor/2}] 6.0
port_label OUTN metal5 [expr {$xc + $corridor/2}] [expr {([lindex $y_outn 0] + [lindex $y_outn 1])/2}]
set xm [expr {[cell_x $feed_after] + 30.0}]
port_label VDD metal5 $xm [expr {$y_low0 - 0.9}]
port_label VDDD metal4 $xm [expr {$y_low_top + 0.85}]
port_label VSS metal3 $xm [expr {$y_z1 + 1.0}]

# probe points for layout/extract.tcl, in the coordinates of the unit cell
set probe_file [open $outdir/pa_cell_unit_probes.tcl w]
foreach probe $probes {
    puts $probe_file [list probe_label {*}$probe]
}
close $probe_file

cd $outdir
gds write pa_array.gds
puts "pa_array: $cells cells, [format %.1f $length] um x [format %.1f $height] um"
quit -noprompt
