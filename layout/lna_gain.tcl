# lna_gain: cascode M3 under M4, coupling C1, bias feed R1, cascode gate R2 and C2

# devices (unit finger width in um, fingers a copy, copies)
set m3_w 2
set m3_nf 2
set m3_count 28
set m4_w 2
set m4_nf 2
set m4_count 44
set r1_w 0.5
set r1_l 10
set r2_w 0.5
set r2_l 5
set c1_side 22.5
set c2_side 25

set gap 0.6
set bus 2.0
set strap 1.5

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc bbox {name} {
    select cell $name
    return [box values]
}

# Place a generated device with its lower-left corner at x y.
proc place {device name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to $x $y
    select clear
    return [bbox $name]
}

proc pin {name label} {
    select top cell
    findlabel $name/$label
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# A row of MOS copies, each drawn source, drain, source, so that the drain is
# the diffusion the two fingers share, as the kit's model assumes for an even
# finger count. The generator calls the outer diffusions drains (pin D0), so
# its drain vias are left off and the middle one takes the drain up by via2
# to a metal3 and metal4 strap over the row. The outer ones go down on metal1
# to a bus below the row, and the gates to a metal2 strap above. The bottom
# gate contacts are left off because they would short the source extensions,
# and metal1 joins the top ones because their pads sit closer than M1.b allows.
proc mos_row {prefix count w nf x y} {
    global gap bus strap
    set row [dict create]
    set left $x
    for {set i 0} {$i < $count} {incr i} {
        set b [place sg13_lv_nmos ${prefix}_$i $x $y w $w l 0.13 nf $nf botc 0 viadrn 0]
        set x [expr {[lindex $b 2] + $gap}]
    }
    set right [expr {$x - $gap}]
    lassign [pin ${prefix}_0 D0] x0 yc
    lassign [pin ${prefix}_0 S1] x1
    lassign [pin ${prefix}_0 G0] gx yg
    set pitch [expr {$x1 - $x0}]
    set stripe [expr {$w / 2.0 - 0.135}]
    set diff_bottom [expr {$yc - $w / 2.0}]
    set bus_top [expr {$diff_bottom - 0.4}]
    rect metal1 $left [expr {$bus_top - $bus}] $right $bus_top
    for {set i 0} {$i < $count} {incr i} {
        lassign [pin ${prefix}_$i D0] xs
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xs + $k * $pitch}]
            if {$k % 2} {
                rect via2 [expr {$xk - 0.1}] [expr {$yc - $stripe}] [expr {$xk + 0.1}] [expr {$yc + $stripe}]
            } else {
                rect metal1 [expr {$xk - 0.13}] [expr {$bus_top - 0.01}] [expr {$xk + 0.13}] [expr {$diff_bottom + 0.2}]
            }
        }
    }
    rect metal3 $left [expr {$yc - $stripe}] $right [expr {$yc + $stripe}]
    rect metal4 $left [expr {$yc - $stripe}] $right [expr {$yc + $stripe}]
    rect via3 [expr {$left + 0.1}] [expr {$yc - $stripe}] [expr {$right - 0.1}] [expr {$yc + $stripe}]
    rect metal1 $left [expr {$yg - 0.105}] $right [expr {$yg + 0.105}]
    rect metal2 $left [expr {$yg - 0.145}] $right [expr {$yg - 0.145 + $strap}]
    dict set row left $left
    dict set row right $right
    dict set row bus [list [expr {$bus_top - $bus}] $bus_top]
    dict set row drain [list [expr {$yc - $stripe}] [expr {$yc + $stripe}]]
    dict set row gate [list [expr {$yg - 0.145}] [expr {$yg - 0.145 + $strap}]]
    return $row
}

# Via stack from metal1 (or the lowest layer given) up to metal5. The
# metal of each level is painted 0.1 um round the cuts, because Magic's cut
# array can leave less than the endcap enclosure at a corner.
proc stack {x1 y1 x2 y2 {from 1} {to 4}} {
    for {set v $from} {$v <= $to} {incr v} {
        rect via$v $x1 $y1 $x2 $y2
        foreach m [list $v [expr {$v + 1}]] {
            rect metal$m [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        }
    }
}

load lna_gain -force
select top cell

# M3 row, then M4 above it on the X bus
set x0 10
set m3 [mos_row m3 $m3_count $m3_w $m3_nf $x0 4]
set x_bottom [expr {[lindex [dict get $m3 gate] 1] + 0.5}]
set m4 [mos_row m4 $m4_count $m4_w $m4_nf $x0 [expr {$x_bottom + $bus + 0.4 - 0.02}]]
set right [expr {max([dict get $m3 right], [dict get $m4 right])}]

# X: metal3 plate from M3's drain strap over its gate strap to M4's source bus
lassign [dict get $m4 bus] xb1 xb2
set x_right [dict get $m3 right]
rect metal3 $x0 [lindex [dict get $m3 drain] 0] $x_right $xb2
rect via1 [expr {$x0 + 0.2}] [expr {$xb1 + 0.3}] [expr {$x_right - 0.2}] [expr {$xb2 - 0.3}]
rect via2 [expr {$x0 + 0.2}] [expr {$xb1 + 0.3}] [expr {$x_right - 0.2}] [expr {$xb2 - 0.3}]
rect metal2 [expr {$x0 + 0.1}] [expr {$xb1 + 0.2}] [expr {$x_right - 0.1}] [expr {$xb2 - 0.2}]

# R1 left of the rows: its lower head on the end of M3's gate strap, VB on top
lassign [dict get $m3 gate] g1 g2
set r1 [place rhigh xr1 6 [expr {$g1 - 1}] w $r1_w l $r1_l bar 0 guard 0]
lassign [pin xr1 R2] r1x r1y
lassign [pin xr1 R1] vbx vby
rect metal2 3 $g1 $x0 $g2
rect metal2 [expr {$r1x - 0.3}] $g1 [expr {$r1x + 0.3}] [expr {$r1y + 0.1}]
set vb_top [expr {$vby + 1.5}]
rect metal2 [expr {$r1x - 0.3}] [expr {$vby - 0.1}] [expr {$r1x + 0.3}] $vb_top

# R2 right of M4: its lower head on the end of M4's gate strap, VDD on top
lassign [dict get $m4 gate] cg1 cg2
set r2 [place rppd xr2 [expr {$right + 2}] [expr {$cg1 - 0.5}] w $r2_w l $r2_l bar 0 guard 0]
lassign [pin xr2 R2] r2x r2y
lassign [pin xr2 R1] vddx vddy
rect metal2 [dict get $m4 right] $cg1 [expr {$r2x + 0.3}] $cg2
rect metal2 [expr {$r2x - 0.3}] $cg1 [expr {$r2x + 0.3}] [expr {$r2y + 0.1}]
set vdd_top [expr {$vddy + 1.5}]
rect metal2 [expr {$r2x - 0.3}] [expr {$vddy - 0.1}] [expr {$r2x + 0.3}] $vdd_top

# C1 and C2 above the rows. The generator joins the plates down each
# column only, so both plates are joined across the middle too.
set cap_y [expr {max($cg2, $vdd_top) + 4}]
proc join_columns {name} {
    lassign [pin $name C1_0] ux0 uy0
    lassign [pin $name C1_1] ux1
    set mid [expr {($ux0 + $ux1) / 2.0}]
    rect metal5 [expr {$mid - 1.5}] [expr {$uy0 - 0.5}] [expr {$mid + 1.5}] [expr {$uy0 + 0.5}]
    rect metal6 [expr {$mid - 1.5}] [expr {$uy0 - 1.0}] [expr {$mid + 1.5}] [expr {$uy0 + 1.0}]
    return $uy0
}
set c1 [place cap_cmim xc1 6 $cap_y w $c1_side l $c1_side nx 2 ny 2]
lassign $c1 ax1 ay1 ax2 ay2
set c1_mid [join_columns xc1]
set c2 [place cap_cmim xc2 [expr {$ax2 + 4}] $cap_y w $c2_side l $c2_side nx 2 ny 2]
lassign $c2 bx1 by1 bx2 by2
set c2_mid [join_columns xc2]

# G: C1's bottom plate out of its left side, down a stack to metal2 and
# along the left edge to M3's gate strap
rect metal5 2.8 [expr {$c1_mid - 2}] [expr {$ax1 + 0.7}] [expr {$c1_mid + 2}]
stack 2.8 [expr {$c1_mid - 2}] 4.2 [expr {$c1_mid + 2}] 2 4
rect metal2 2.8 $g1 4.2 [expr {$c1_mid + 2}]

# CG: C2's top plate out of its right side to a stack down to metal2,
# which runs down the right edge to R2
set sx [expr {$bx2 + 3}]
rect metal6 [expr {$bx2 - 2}] [expr {$c2_mid - 1.5}] [expr {$sx + 2.5}] [expr {$c2_mid + 1.5}]
rect metal5 [expr {$sx - 0.5}] [expr {$c2_mid - 1.5}] [expr {$sx + 2.5}] [expr {$c2_mid + 1.5}]
rect via5 $sx [expr {$c2_mid - 1}] [expr {$sx + 2}] [expr {$c2_mid + 1}]
stack $sx [expr {$c2_mid - 1}] [expr {$sx + 2}] [expr {$c2_mid + 1}] 2 4
set gx [expr {max($sx, $r2x + 2)}]
rect metal2 $sx [expr {$c2_mid - 1}] [expr {$gx + 2}] [expr {$c2_mid + 1}]
rect metal2 $gx $cg1 [expr {$gx + 1}] [expr {$c2_mid + 1}]
rect metal2 [expr {$r2x - 0.3}] $cg1 $gx $cg2

# substrate ring, VSS
set ring_x1 0.5
set ring_y1 0.5
set ring_x2 [expr {$gx + 3}]
set ring_y2 [expr {max($ay2, $by2) + 2}]
set width 1.5
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $width}] \
        $ring_x1 [expr {$ring_y2 - $width}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $width}] $ring_y2 \
        [expr {$ring_x2 - $width}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# M3's source bus to the ring, C2's bottom plate down to the top of it
lassign [dict get $m3 bus] sb1 sb2
rect metal1 $x0 [expr {$ring_y1 + 0.5}] [dict get $m3 right] $sb2
set vx [expr {($bx1 + $bx2) / 2.0}]
rect metal5 [expr {$vx - 5}] [expr {$by2 - 0.7}] [expr {$vx + 5}] [expr {$ring_y2 - 0.25}]
stack [expr {$vx - 5}] [expr {$ring_y2 - 1.2}] [expr {$vx + 5}] [expr {$ring_y2 - 0.3}]

# OUT: M4's drain strap out to the right on metal3
lassign [dict get $m4 drain] d1 d2
set out_x [expr {[dict get $m4 right] + 0.5}]
rect metal3 [dict get $m4 right] $d1 [expr {$out_x + 1}] $d2
rect metal4 [dict get $m4 right] $d1 [expr {$out_x + 1}] $d2

# ports; IN is C1's top plate
lassign [pin xc1 C1_0] inx iny
set ports [list \
    VDD metal2 [list [expr {$r2x - 0.3}] [expr {$vdd_top - 1}] [expr {$r2x + 0.3}] $vdd_top] \
    VSS metal1 [list 1 1 2 1.5] \
    IN metal6 [list [expr {$inx - 1}] [expr {$iny - 1}] [expr {$inx + 1}] [expr {$iny + 1}]] \
    OUT metal4 [list $out_x $d1 [expr {$out_x + 1}] $d2] \
    VB metal2 [list [expr {$r1x - 0.3}] [expr {$vb_top - 1}] [expr {$r1x + 0.3}] $vb_top]]
set index 0
foreach {name layer area} $ports {
    box {*}$area
    label $name c $layer
    port make [incr index]
}

select top cell
writeall force
gds write lna_gain.gds
quit -noprompt
