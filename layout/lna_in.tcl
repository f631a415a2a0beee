# lna_in: input device M1 under the cascode M2 (T1 between them off the cell),
# gate feed R1, cascode gate R2 and C1

# devices (unit finger width in um, fingers a copy, copies)
set m1_w 1.875
set m1_nf 5
set m1_count 20
set m2_w 1.875
set m2_nf 4
set m2_count 15
set r1_w 0.5
set r1_l 10
set r2_w 2
set r2_l 1
set c1_side 18

set gap 0.6
set bus 3.0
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
# closer than M1.b allows. The generator's D diffusions are 0, 2, ... from
# the left, so with drains "inner" its S diffusions take the drain straps
# instead, which keeps the drain off the copy's outer ends for an even nf.
proc mos_row {prefix count w nf x y {drains outer}} {
    global gap bus strap
    if {$drains eq "inner"} {
        set source_parity 0
        set no_via viadrn
    } else {
        set source_parity 1
        set no_via viasrc
    }
    set row [dict create]
    set left $x
    for {set i 0} {$i < $count} {incr i} {
        set b [place sg13_lv_nmos ${prefix}_$i $x $y w $w l 0.13 nf $nf botc 0 $no_via 0]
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
            if {$k % 2 == $source_parity} {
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

load lna_in -force
select top cell

# M1 row, then M2 above it on its own source bus (CAS), with OUT on the
# inner diffusions of each copy to keep the tank node's junctions shared
set x0 8
set m1 [mos_row m1 $m1_count $m1_w $m1_nf $x0 6]
set cas_bottom [expr {[lindex [dict get $m1 gate] 1] + 0.6}]
set m2 [mos_row m2 $m2_count $m2_w $m2_nf $x0 [expr {$cas_bottom + $bus + 0.4 - 0.02}] inner]

# SRC and CAS buses doubled on metal2 for the 5 mA that each carries to its end
foreach row [list $m1 $m2] {
    lassign [dict get $row bus] b1 b2
    stack [expr {[dict get $row left] + 0.2}] [expr {$b1 + 0.2}] [expr {[dict get $row right] - 0.2}] [expr {$b2 - 0.2}] 1 1
}

# R1 up the left side, its lower head on the end of M1's gate strap
lassign [dict get $m1 gate] g1 g2
set r1 [place rppd xr1 4 [expr {$g1 - 0.3}] w $r1_w l $r1_l bar 0 guard 0]
lassign [pin xr1 R2] r1x r1y
lassign [pin xr1 R1] vbx vby
rect metal2 [expr {$r1x - 0.3}] $g1 $x0 $g2
rect metal2 [expr {$r1x - 0.3}] $g1 [expr {$r1x + 0.3}] [expr {$r1y + 0.1}]
set vb_top [expr {$vby + 1.5}]
rect metal2 [expr {$r1x - 0.3}] [expr {$vby - 0.1}] [expr {$r1x + 0.3}] $vb_top

# R2 right of M2 above the end of the cascode gate strap, VDD on top
lassign [dict get $m2 gate] cg1 cg2
set r2 [place rppd xr2 [expr {[dict get $m2 right] + 2}] [expr {$cg2 + 0.5}] w $r2_w l $r2_l bar 0 guard 0]
lassign [pin xr2 R2] r2x r2y
lassign [pin xr2 R1] vddx vddy
rect metal2 [dict get $m2 right] $cg1 [expr {$r2x + 0.3}] $cg2
rect metal2 [expr {$r2x - 0.3}] $cg1 [expr {$r2x + 0.3}] [expr {$r2y + 0.1}]
set vdd_top [expr {$vddy + 1.5}]
rect metal2 [expr {$r2x - 0.3}] [expr {$vddy - 0.1}] [expr {$r2x + 0.3}] $vdd_top

# C1 right of R2 above M1. The generator joins its plates down each column
# only, so both plates are joined across the middle too.
set c1 [place cap_cmim xc1 [expr {[lindex $r2 2] + 8}] [expr {$g2 + 1.5}] w $c1_side l $c1_side nx 2 ny 2]
lassign $c1 cx1 cy1 cx2 cy2
lassign [pin xc1 C1_0] ux0 uy0
lassign [pin xc1 C1_1] ux1
set cmid [expr {($ux0 + $ux1) / 2.0}]
rect metal5 [expr {$cmid - 1.5}] [expr {$uy0 - 0.5}] [expr {$cmid + 1.5}] [expr {$uy0 + 0.5}]
rect metal6 [expr {$cmid - 1.5}] [expr {$uy0 - 1.0}] [expr {$cmid + 1.5}] [expr {$uy0 + 1.0}]

# CG: C1's top plate out of its left side to a stack down to metal2 at
# the end of the cascode gate strap
set sx [expr {$cx1 - 5}]
rect metal6 [expr {$sx - 0.5}] [expr {$uy0 - 1.5}] [expr {$cx1 + 2}] [expr {$uy0 + 1.5}]
rect metal5 [expr {$sx - 0.5}] [expr {$uy0 - 1.5}] [expr {$sx + 2.5}] [expr {$uy0 + 1.5}]
rect via5 $sx [expr {$uy0 - 1}] [expr {$sx + 2}] [expr {$uy0 + 1}]
stack $sx [expr {$uy0 - 1}] [expr {$sx + 2}] [expr {$uy0 + 1}] 2 4
rect metal2 [expr {$r2x - 0.3}] $cg1 [expr {$sx + 2}] $cg2
rect metal2 $sx [expr {min($cg1, $uy0 - 1)}] [expr {$sx + 2}] [expr {max($cg2, $uy0 + 1)}]

# substrate ring around M1, M2 and the passives, VSS
set ring_x1 0.5
set ring_y1 0.5
set ring_x2 [expr {max($cx2, [dict get $m1 right]) + 5}]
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

# C1's bottom plate out of its right side to the ring
rect metal5 [expr {$cx2 - 0.7}] [expr {$uy0 - 5}] [expr {$ring_x2 - 0.25}] [expr {$uy0 + 5}]
stack [expr {$ring_x2 - 1.2}] [expr {$uy0 - 5}] [expr {$ring_x2 - 0.3}] [expr {$uy0 + 5}]

# ports in the schematic's order
lassign [dict get $m1 bus] s1 s2
lassign [dict get $m1 drain] dn1 dn2
lassign [dict get $m2 bus] cs1 cs2
lassign [dict get $m2 drain] o1 o2
set m1_right [dict get $m1 right]
set m2_right [dict get $m2 right]
set ports [list \
    VDD metal2 [list [expr {$r2x - 0.3}] [expr {$vdd_top - 1}] [expr {$r2x + 0.3}] $vdd_top] \
    VSS metal1 [list 1 1 2 1.5] \
    RFIN metal2 [list [expr {$x0 - 1}] $g1 $x0 $g2] \
    SRC metal2 [list [expr {$m1_right - 1.2}] [expr {$s1 + 0.3}] [expr {$m1_right - 0.2}] [expr {$s2 - 0.3}]] \
    DRN1 metal4 [list [expr {$m1_right - 1}] $dn1 $m1_right $dn2] \
    CAS metal2 [list [expr {$m2_right - 1.2}] [expr {$cs1 + 0.3}] [expr {$m2_right - 0.2}] [expr {$cs2 - 0.3}]] \
    OUT metal4 [list [expr {$m2_right - 1}] $o1 $m2_right $o2] \
    VB1 metal2 [list [expr {$r1x - 0.3}] [expr {$vb_top - 1}] [expr {$r1x + 0.3}] $vb_top]]
set index 0
foreach {name layer area} $ports {
    box {*}$area
    label $name c $layer
    port make [incr index]
}

select top cell
writeall force
gds write lna_in.gds
quit -noprompt
