# lna_sf: source follower M7, sink M8, gate network R1 and R3, sink gate feed R2 and C1

# devices (unit finger width in um, fingers a copy, copies)
set m7_w 2.5
set m7_nf 2
set m7_count 30
set m8_w 2.5
set m8_nf 10
set m8_count 9
set r1_w 60
set r1_l 0.5
set r3_w 2
set r3_l 1.9
set r2_w 0.5
set r2_l 5
set c1_side 30
set c1_nx 2
set c1_ny 2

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

# A row of MOS copies: sources strapped to a metal1 bus below, drains by
# via2 to a metal3 and metal4 strap over the row, gates to a metal2 strap
# above. The bottom gate contacts are left off because they would short the
# source extensions, and metal1 joins the top ones because their pads sit
# closer than M1.b allows. The generator's diffusions alternate D S D ...
# from the left. A flipped row takes its drains from the S diffusions, so
# with an even finger count the drains are all inner and shared, and only
# they get the generator's via1 and metal2.
proc mos_row {prefix count w nf x y {flip 0}} {
    global gap bus strap
    set row [dict create]
    set left $x
    if {$flip} {
        set vias {viasrc 100 viadrn 0}
    } else {
        set vias {viasrc 0 viadrn 100}
    }
    for {set i 0} {$i < $count} {incr i} {
        set b [place sg13_lv_nmos ${prefix}_$i $x $y w $w l 0.13 nf $nf botc 0 {*}$vias]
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
        lassign [pin ${prefix}_$i D0] xd
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xd + $k * $pitch}]
            if {($k + $flip) % 2} {
                rect metal1 [expr {$xk - 0.13}] [expr {$bus_top - 0.01}] [expr {$xk + 0.13}] [expr {$diff_bottom + 0.2}]
            } else {
                rect via2 [expr {$xk - 0.1}] [expr {$yc - $stripe}] [expr {$xk + 0.1}] [expr {$yc + $stripe}]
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

load lna_sf -force
select top cell

# sink row with its drains (OUT) inside, then the follower row above it
set m8 [mos_row m8 $m8_count $m8_w $m8_nf 3 4 1]
set out_bottom [expr {[lindex [dict get $m8 gate] 1] + 0.5}]
set m7_y [expr {$out_bottom + $bus + 0.4 - 0.02}]
set m7 [mos_row m7 $m7_count $m7_w $m7_nf 3 $m7_y]
set right [expr {max([dict get $m7 right], [dict get $m8 right])}]

# OUT: metal3 plate from the sink's drain strap over its gate strap to the
# follower's source bus, which gets via1 and via2 along its length
lassign [dict get $m7 bus] ob1 ob2
set out_right [expr {min([dict get $m7 right], [dict get $m8 right])}]
rect metal3 3 [lindex [dict get $m8 drain] 0] $out_right $ob2
rect via1 3.2 [expr {$ob1 + 0.3}] [expr {$out_right - 0.2}] [expr {$ob2 - 0.3}]
rect via2 3.2 [expr {$ob1 + 0.3}] [expr {$out_right - 0.2}] [expr {$ob2 - 0.3}]
rect metal2 3.1 [expr {$ob1 + 0.2}] [expr {$out_right - 0.1}] [expr {$ob2 - 0.2}]

# R1 above the follower's gate strap, fed from IN along its top
lassign [dict get $m7 gate] g1 g2
set r1 [place rppd xr1 3 [expr {$g2 + 0.6}] w $r1_w l $r1_l bar 0 guard 0]
lassign [pin xr1 R2] rx ry
rect metal2 3 $g1 [expr {3 + $r1_w}] [expr {$ry + 0.1}]
lassign [pin xr1 R1] rx in_y
rect metal2 3 [expr {$in_y - 0.1}] [expr {3 + $r1_w}] [expr {$in_y + 1.0}]

# R3 right of R1, its lower end joined to R1's gate plate. Its upper end
# climbs to metal3, which runs back over R1 and drops onto the follower's
# drain strap (VDD) near the end of the row.
lassign [dict get $m7 drain] d1 d2
set r3_x [expr {[lindex $r1 2] + 2}]
set r3 [place rppd xr3 $r3_x [expr {$g2 + 0.6}] w $r3_w l $r3_l bar 0 guard 0]
lassign [pin xr3 R2] rx ry
rect metal2 [expr {3 + $r1_w - 1}] $g1 [expr {$r3_x + $r3_w}] [expr {$ry + 0.1}]
lassign [pin xr3 R1] rx vdd_y
rect metal2 $r3_x [expr {$vdd_y - 0.1}] [expr {$r3_x + $r3_w}] [expr {$vdd_y + 1.0}]
rect via2 [expr {$r3_x + 0.3}] [expr {$vdd_y + 0.3}] [expr {$r3_x + $r3_w - 0.3}] [expr {$vdd_y + 0.8}]
set drop [expr {[dict get $m7 right] - 2}]
rect metal3 $drop [expr {$vdd_y + 0.2}] [expr {$r3_x + $r3_w - 0.2}] [expr {$vdd_y + 0.9}]
rect metal3 $drop $d1 [expr {$drop + 1.5}] [expr {$vdd_y + 0.9}]

# R2 right of the rows and of R1 and R3, on the end of the sink's gate strap
lassign [dict get $m8 gate] gs1 gs2
set r2_x [expr {max($right, [lindex $r3 2]) + 2}]
set r2 [place rppd xr2 $r2_x [expr {$gs1 - 0.5}] w $r2_w l $r2_l bar 0 guard 0]
lassign [pin xr2 R2] r2x r2y
rect metal2 [dict get $m8 right] $gs1 [expr {$r2x + 0.3}] $gs2
rect metal2 [expr {$r2x - 0.3}] $gs1 [expr {$r2x + 0.3}] [expr {$r2y + 0.1}]
lassign [pin xr2 R1] vbx vb_y
set vb_top [expr {$vb_y + 2.0}]
rect metal2 [expr {$vbx - 0.3}] [expr {$vb_y - 0.1}] [expr {$vbx + 0.3}] $vb_top

# C1 above R1. The generator joins its plates down each column only, so
# both plates are joined across the middle too.
set c1 [place cap_cmim xc1 4 [expr {$in_y + 4}] w $c1_side l $c1_side nx $c1_nx ny $c1_ny]
lassign $c1 cx1 cy1 cx2 cy2
lassign [pin xc1 C1_0] ux0 uy0
lassign [pin xc1 C1_1] ux1
set cmid [expr {($ux0 + $ux1) / 2.0}]
rect metal5 [expr {$cmid - 1.5}] [expr {$uy0 - 0.5}] [expr {$cmid + 1.5}] [expr {$uy0 + 0.5}]
rect metal6 [expr {$cmid - 1.5}] [expr {$uy0 - 1.0}] [expr {$cmid + 1.5}] [expr {$uy0 + 1.0}]

# C1's top plate: TopMetal1 out of the right side to a stack down to
# metal2, which runs down the right edge to R2
set sx [expr {$cx2 + 3}]
rect metal6 [expr {$cx2 - 2}] [expr {$uy0 - 1.5}] [expr {$sx + 2.5}] [expr {$uy0 + 1.5}]
rect metal5 [expr {$sx - 0.5}] [expr {$uy0 - 1.5}] [expr {$sx + 2.5}] [expr {$uy0 + 1.5}]
rect via5 $sx [expr {$uy0 - 1}] [expr {$sx + 2}] [expr {$uy0 + 1}]
stack $sx [expr {$uy0 - 1}] [expr {$sx + 2}] [expr {$uy0 + 1}] 2 4
set gx [expr {max($sx, $vbx + 2)}]
rect metal2 $sx [expr {$uy0 - 1}] [expr {$gx + 2}] [expr {$uy0 + 1}]
rect metal2 $gx $gs1 [expr {$gx + 1}] [expr {$uy0 + 1}]
rect metal2 [expr {$r2x - 0.3}] $gs1 $gx $gs2

# substrate ring, VSS
set ring_x1 0.5
set ring_y1 0.5
set ring_x2 [expr {$gx + 3}]
set ring_y2 [expr {$cy2 + 2}]
set width 1.5
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $width}] \
        $ring_x1 [expr {$ring_y2 - $width}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $width}] $ring_y2 \
        [expr {$ring_x2 - $width}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# sink source bus to the ring, C1's bottom plate to the left side of it
lassign [dict get $m8 bus] sb1 sb2
rect metal1 [expr {$ring_x1 + 0.5}] $sb1 [dict get $m8 right] $sb2
rect metal1 [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}] [dict get $m8 right] $sb2
rect metal5 [expr {$ring_x1 + 0.25}] [expr {$uy0 - 5}] [expr {$cx1 + 0.7}] [expr {$uy0 + 5}]
stack [expr {$ring_x1 + 0.3}] [expr {$uy0 - 5}] [expr {$ring_x1 + 1.2}] [expr {$uy0 + 5}]

# VDD: the follower's drain strap out to the left on metal3
rect metal3 [expr {$ring_x1 + 0.3}] $d1 3 $d2
rect metal4 [expr {$ring_x1 + 0.3}] $d1 3 $d2

# ports
set ports [list \
    VDD metal4 [list 1 $d1 2 $d2] \
    VSS metal1 [list 1 1 2 1.5] \
    IN metal2 [list 3.2 [expr {$in_y + 0.2}] 4.2 [expr {$in_y + 0.9}]] \
    OUT metal3 [list 3.5 $ob1 4.5 $ob2] \
    VB metal2 [list [expr {$vbx - 0.3}] [expr {$vb_top - 1}] [expr {$vbx + 0.3}] $vb_top]]
set index 0
foreach {name layer area} $ports {
    box {*}$area
    label $name c $layer
    port make [incr index]
}

select top cell
writeall force
gds write lna_sf.gds
quit -noprompt
