# pudrx_mixer: the 4-phase passive mixer of the pudrx core, drawn from the kit's
# device generators (circuits/pudrx_mixer.spice):
#   .subckt pudrx_mixer RF BI_P BQ_P BI_N BQ_N LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VNW VSS
# One switch (native NMOS 24 x 10 um / 0.5 um beside an lvt PMOS 10 x 5 um / 0.35 um) is
# drawn once as the cell pudrx_mixer_sw and placed four times, mirrored about the two
# axes through the RF node, so the four switches, their RF and baseband plates and their
# LO wires are alike by construction:
#     phase 1 (BQ_P) | phase 0 (BI_P)          LO lines enter at the top (phases 0, 1)
#     ---------------+-------------- RF        and the bottom (2, 3), on the vertical
#     phase 3 (BQ_N) | phase 2 (BI_N)          axis, and run out equally to each gate
# The drains (the inner, smaller diffusions) face the horizontal axis and meet on one
# metal3 RF plate; the sources meet on metal2 plates in the outer halves and leave as
# BI_P, BI_N (right edge), BQ_P (top), BQ_N (bottom). Ports on metal3/metal4 at the edges.
# Coordinates in um; the switch cell's origin is its lower-left corner.

# ---------------------------------------------------------------- parameters
set mx_nf     24      ;# NMOS fingers of 10 um (schematic: w=80 nf=8 m=3)
set mx_nw     10.0
set mx_nl     0.5
set mx_npitch 0.79    ;# the generator's finger pitch at l = 0.5 (l + 0.29)
set mx_pf     10      ;# PMOS fingers of 5 um (schematic: w=50 nf=10)
set mx_pw     5.0
set mx_pl     0.35
set mx_ppitch 0.64
set mx_gap    1.0     ;# between the two halves of the mixer at each axis
set mx_vp     0.6     ;# via pitch along a strip

# Via stack helpers (metal squares with the kit's enclosures, drawn as Magic contacts).
proc mx_via1 {x y} {
    pl_rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    pl_rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    pl_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc mx_via2 {x y} {
    pl_rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pl_rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pl_rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc mx_via3 {x y} {
    pl_rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pl_rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pl_rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# A tap ring's li side strapped to metal1 through mcons (x1..x2 at height y, li 0.17 wide).
proc mx_tapstrap {x1 x2 y} {
    pl_rect m1 $x1 [expr {$y-0.145}] $x2 [expr {$y+0.145}]
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.2} {set x [expr {$x+0.5}]} {
        pl_rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
}

# ---------------------------------------------------------------- one switch
# Layout of pudrx_mixer_sw (as drawn for phase 0, upper right of the RF node):
#   NMOS at the left, PMOS at its right, gates vertical, gate contacts at the top;
#   drain plate (metal2, RF) over the lower half of both, source plate (metal2, BB)
#   over the upper half; the NMOS gate bar G and the PMOS gate bar GB in metal1 above.
# Its pins: D (metal3 plate over the drain plate), S (metal2 source plate), G and GB
# (metal4 landing pads), VSS (metal1 on the NMOS ring), VNW (metal1 on the PMOS ring).
proc pudrx_mixer_sw_draw {} {
    global mx_nf mx_nw mx_nl mx_npitch mx_pf mx_pw mx_pl mx_ppitch mx_vp
    load pudrx_mixer_sw -silent
    set nb [pl_dev nfet_03v3_nvt xmn 0 0 w $mx_nw l $mx_nl nf $mx_nf guard 1 botc 0]
    set ncx [expr {([lindex $nb 0] + [lindex $nb 2]) / 2.0}]
    set ncy [expr {([lindex $nb 1] + [lindex $nb 3]) / 2.0}]
    set px0 [expr {[lindex $nb 2] + 1.5}]
    set ph [expr {$mx_pw + 1.84}]
    set pb [pl_dev pfet_01v8_lvt xmp $px0 [expr {$ncy - $ph / 2.0}] w $mx_pw l $mx_pl nf $mx_pf guard 1 botc 0]
    set pcx [expr {([lindex $pb 0] + [lindex $pb 2]) / 2.0}]
    set pcy [expr {([lindex $pb 1] + [lindex $pb 3]) / 2.0}]
    set xr [lindex $pb 2]

    # NMOS strips: k = 0..nf at ncx + (k - nf/2) pitch, metal1 from ncy-5.095 to ncy+4.785;
    # odd k are drains (lower half vias), even k sources (upper half vias)
    set nylo [expr {$ncy - 4.8}]
    set nyhi [expr {$ncy + 4.5}]
    for {set k 0} {$k <= $mx_nf} {incr k} {
        set x [expr {$ncx + ($k - $mx_nf / 2.0) * $mx_npitch}]
        if {$k % 2} { set y0 $nylo; set y1 [expr {$ncy - 0.6}] } else { set y0 [expr {$ncy + 0.3}]; set y1 $nyhi }
        for {set y $y0} {$y <= $y1} {set y [expr {$y + $mx_vp}]} { mx_via1 $x $y }
    }
    # PMOS strips: k = 0..pf at pcx + (k - pf/2) pitch, metal1 from pcy-2.62 to pcy+2.26
    for {set k 0} {$k <= $mx_pf} {incr k} {
        set x [expr {$pcx + ($k - $mx_pf / 2.0) * $mx_ppitch}]
        if {$k % 2} { set y0 [expr {$pcy - 2.3}]; set y1 [expr {$ncy - 0.6}] } else { set y0 [expr {$ncy + 0.3}]; set y1 [expr {$pcy + 1.95}] }
        for {set y $y0} {$y <= $y1} {set y [expr {$y + $mx_vp}]} { mx_via1 $x $y }
    }
    # drain plate (metal2) and its metal3 cover, source plate (metal2)
    set x0 [expr {$ncx - $mx_nf / 2.0 * $mx_npitch - 0.3}]
    set x1 [expr {$pcx + $mx_pf / 2.0 * $mx_ppitch + 0.3}]
    pl_rect m2 $x0 [expr {$nylo - 0.3}] $x1 [expr {$ncy - 0.3}]
    pl_rect m3 $x0 [expr {$nylo - 0.3}] $x1 [expr {$ncy - 0.3}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 1.0}]} {
        for {set y [expr {$nylo}]} {$y < $ncy - 0.7} {set y [expr {$y + 1.0}]} { mx_via2 $x $y }
    }
    pl_rect m2 $x0 [expr {$ncy + 0.1}] $x1 [expr {$nyhi + 0.3}]

    # gate bars: NMOS pads at ncy + 5.005..5.235, PMOS pads at pcy + 2.525..2.755
    set gy [expr {$ncy + 5.12}]
    set gx0 [expr {$ncx - ($mx_nf / 2.0 - 0.5) * $mx_npitch - 0.23}]
    set gx1 [expr {$ncx + ($mx_nf / 2.0 - 0.5) * $mx_npitch + 0.23}]
    pl_rect m1 $gx0 [expr {$gy - 0.115}] $gx1 [expr {$gy + 0.115}]
    set pgy [expr {$pcy + 2.64}]
    set pgx0 [expr {$pcx - ($mx_pf / 2.0 - 0.5) * $mx_ppitch - 0.155}]
    set pgx1 [expr {$pcx + ($mx_pf / 2.0 - 0.5) * $mx_ppitch + 0.155}]
    pl_rect m1 $pgx0 [expr {$pgy - 0.115}] $pgx1 [expr {$pgy + 0.115}]
    # G: from the NMOS bar's left end up through metal2/metal3 to a metal4 pad above the cell
    set top [expr {[lindex $nb 3] + 1.2}]
    set gxv [expr {$gx0 - 0.6}]
    pl_rect m1 [expr {$gxv - 0.13}] [expr {$gy - 0.115}] $gx0 [expr {$gy + 0.115}]
    pl_rect m1 [expr {$gxv - 0.13}] [expr {$gy - 0.115}] [expr {$gxv + 0.13}] [expr {$gy + 0.4}]
    mx_via1 $gxv [expr {$gy + 0.4}]
    pl_rect m2 [expr {$gxv - 0.2}] [expr {$gy + 0.24}] [expr {$gxv + 0.2}] $top
    mx_via2 $gxv $top
    mx_via3 $gxv $top
    # GB: from the PMOS bar's right end, up beside the PMOS, to a metal4 pad above the cell
    pl_rect m1 $pgx1 [expr {$pgy - 0.115}] [expr {$xr + 0.5}] [expr {$pgy + 0.115}]
    mx_via1 [expr {$xr + 0.5}] $pgy
    pl_rect m2 [expr {$xr + 0.3}] [expr {$pgy - 0.16}] [expr {$xr + 0.7}] $top
    mx_via2 [expr {$xr + 0.5}] $top
    mx_via3 [expr {$xr + 0.5}] $top

    # rings: NMOS p-tap ring (VSS) and PMOS n-tap ring (VNW), strapped to metal1 on their
    # lower sides (the rings are locali from the generator)
    mx_tapstrap [expr {$ncx - 10.0}] [expr {$ncx + 10.0}] [expr {$ncy - 5.81}]
    mx_tapstrap [expr {$pcx - 3.3}] [expr {$pcx + 3.3}] [expr {$pcy - 3.155}]

    # labels for the level above (not ports of the core)
    return [list $x0 $x1 $nylo $ncy $nyhi $gxv $xr $top [lindex $nb 1] $pcx $pcy $ncx]
}

# ---------------------------------------------------------------- the mixer
proc pudrx_mixer_draw {} {
    global mx_gap
    set g [pudrx_mixer_sw_draw]
    lassign $g x0 x1 nylo ncy nyhi gxv xr top ybot pcx pcy ncx
    set w [expr {$xr + 1.0}]
    set h $top

    load pudrx_mixer -silent
    # four placements, mirrored about x = 0 and y = 0: phase 0 upper right as drawn
    set hx [expr {$mx_gap / 2.0}]
    set hy [expr {$mx_gap / 2.0 - $ybot}]
    foreach {name sx sy} {xsw0 1 1  xsw1 -1 1  xsw2 1 -1  xsw3 -1 -1} {
        box 0 0 0 0
        getcell pudrx_mixer_sw
        identify $name
        if {$sx < 0} { sideways }
        if {$sy < 0} { upsidedown }
        set bb [pl_bbox $name]
        set dx [expr {$sx > 0 ? $hx : -$hx - ([lindex $bb 2] - [lindex $bb 0])}]
        set dy [expr {$sy > 0 ? $mx_gap / 2.0 : -$mx_gap / 2.0 - ([lindex $bb 3] - [lindex $bb 1])}]
        select cell $name
        move to ${dx}um ${dy}um
        select clear
    }
    # y of the drain plates relative to the axis: the cell's origin sits hy above it
    set d0 [expr {$nylo - 0.3 + $mx_gap / 2.0 - $ybot}]
    set d1 [expr {$ncy - 0.3 + $mx_gap / 2.0 - $ybot}]
    set s0 [expr {$ncy + 0.1 + $mx_gap / 2.0 - $ybot}]
    set s1 [expr {$nyhi + 0.3 + $mx_gap / 2.0 - $ybot}]
    set xa [expr {$x0 + $hx}]
    set xb [expr {$x1 + $hx}]
    # RF: one metal3 plate across the four drain plates and the axis gaps
    pl_rect m3 [expr {-$xb}] [expr {-$d1}] $xb $d1
    # RF leaves at the left edge along the axis
    set xl [expr {-$xb - 3.0}]
    pl_port RF 1 m3 $xl -1.5 [expr {-$xb}] 1.5
    # baseband plates: BI_P (phase 0) and BI_N (2) to the right edge on metal3
    set xrr [expr {$xb + 3.0}]
    foreach {name idx sy} {BI_P 2 1 BI_N 4 -1} {
        set ya [expr {$sy * $s0}]; set yb [expr {$sy * $s1}]
        if {$ya > $yb} { lassign [list $ya $yb] yb ya }
        pl_rect m3 $xb $ya $xrr $yb
        for {set x [expr {$xa + 0.6}]} {$x < $xb - 0.4} {set x [expr {$x + 1.0}]} {
            for {set y [expr {$ya + 0.5}]} {$y < $yb - 0.4} {set y [expr {$y + 1.0}]} { mx_via2 $x $y }
        }
        pl_rect m3 $xa $ya $xb $yb
        pl_port $name $idx m3 [expr {$xrr - 1.0}] $ya $xrr $yb
    }
    # BQ_P (phase 1) to the top edge and BQ_N (3) to the bottom edge, metal3 from the plate
    # at its outer end
    set ytop [expr {$h + $mx_gap / 2.0 - $ybot + 4.0}]
    foreach {name idx sy} {BQ_P 3 1 BQ_N 5 -1} {
        set ya [expr {$sy * $s0}]; set yb [expr {$sy * $s1}]
        if {$ya > $yb} { lassign [list $ya $yb] yb ya }
        for {set x [expr {-$xb + 0.6}]} {$x < -$xa - 0.4} {set x [expr {$x + 1.0}]} {
            for {set y [expr {$ya + 0.5}]} {$y < $yb - 0.4} {set y [expr {$y + 1.0}]} { mx_via2 $x $y }
        }
        pl_rect m3 [expr {-$xb}] $ya [expr {-$xa}] $yb
        set yo [expr {$sy * $ytop}]
        set xm [expr {-($xa + $xb) / 2.0}]
        if {$sy > 0} {
            pl_rect m3 [expr {$xm - 0.5}] $ya [expr {$xm + 0.5}] $yo
            pl_port $name $idx m3 [expr {$xm - 0.5}] [expr {$yo - 1.0}] [expr {$xm + 0.5}] $yo
        } else {
            pl_rect m3 [expr {$xm - 0.5}] $yo [expr {$xm + 0.5}] $yb
            pl_port $name $idx m3 [expr {$xm - 0.5}] $yo [expr {$xm + 0.5}] [expr {$yo + 1.0}]
        }
    }
    # LO lines: metal4 from the edge on the vertical axis, then out along each half's top
    # to its G and GB pads (equal for the two phases of a half)
    set ypad [expr {$top + $mx_gap / 2.0 - $ybot}]
    set xg [expr {$gxv + $hx}]
    set xgb [expr {$xr + 0.5 + $hx}]
    foreach {sx sy nm nmb idx idxb} {1 1 LO0 LO0B 6 10  -1 1 LO1 LO1B 7 11  1 -1 LO2 LO2B 8 12  -1 -1 LO3 LO3B 9 13} {
        # NMOS gate: a metal4 trunk on the pad row; the lines reach the edge at x = +-1, +-3
        set yg [expr {$sy * $ypad}]
        set ye [expr {$sy * $ytop}]
        set xs [expr {$sx * 1.0}]
        set xsb [expr {$sx * 3.0}]
        pl_rect m4 [expr {min($xs, $sx*$xg) - 0.25}] [expr {$yg - 0.25}] [expr {max($xs, $sx*$xg) + 0.25}] [expr {$yg + 0.25}]
        pl_rect m4 [expr {$xs - 0.25}] [expr {min($yg, $ye)}] [expr {$xs + 0.25}] [expr {max($yg, $ye)}]
        # PMOS gate: a second metal4 row 1.5 um further out
        set ygb [expr {$sy * ($ypad + 1.5)}]
        pl_rect m4 [expr {min($xsb, $sx*$xgb) - 0.25}] [expr {$ygb - 0.25}] [expr {max($xsb, $sx*$xgb) + 0.25}] [expr {$ygb + 0.25}]
        pl_rect m4 [expr {$sx*$xgb - 0.25}] [expr {min($yg, $ygb)}] [expr {$sx*$xgb + 0.25}] [expr {max($yg, $ygb)}]
        pl_rect m4 [expr {$xsb - 0.25}] [expr {min($ygb, $ye)}] [expr {$xsb + 0.25}] [expr {max($ygb, $ye)}]
        if {$sy > 0} {
            pl_port $nm $idx m4 [expr {$xs - 0.25}] [expr {$ye - 1.0}] [expr {$xs + 0.25}] $ye
            pl_port $nmb $idxb m4 [expr {$xsb - 0.25}] [expr {$ye - 1.0}] [expr {$xsb + 0.25}] $ye
        } else {
            pl_port $nm $idx m4 [expr {$xs - 0.25}] $ye [expr {$xs + 0.25}] [expr {$ye + 1.0}]
            pl_port $nmb $idxb m4 [expr {$xsb - 0.25}] $ye [expr {$xsb + 0.25}] [expr {$ye + 1.0}]
        }
    }
    # VSS: each NMOS ring strap (metal1, on the ring side next to the horizontal axis)
    # drops through via1 onto one metal2 line along the axis, which leaves at the left edge
    set ys [expr {$ncy - 5.81 + $mx_gap / 2.0 - $ybot}]
    set xv0 [expr {$ncx - 9.5}]
    set xv1 [expr {$ncx + 9.5}]
    pl_rect m2 [expr {$xl}] -0.6 [expr {$xb}] 0.6
    foreach sx {1 -1} {
        foreach sy {1 -1} {
            for {set x $xv0} {$x <= $xv1} {set x [expr {$x + 2.0}]} {
                set xx [expr {$sx * ($x + $hx)}]
                mx_via1 $xx [expr {$sy * $ys}]
                pl_rect m2 [expr {$xx - 0.13}] [expr {min(0, $sy * $ys)}] [expr {$xx + 0.13}] [expr {max(0, $sy * $ys)}]
            }
        }
    }
    pl_port VSS 15 m2 $xl -0.6 [expr {$xl + 1.0}] 0.6
    # VNW: each PMOS ring strap runs out past the PMOS to a metal3 vertical beside the
    # switch; the two on each side meet across the axis, and a metal4 line along the axis
    # joins the left and right sides; VNW leaves at the right edge on metal3
    set yn [expr {$pcy - 3.155 + $mx_gap / 2.0 - $ybot}]
    set xn [expr {$xr + 1.4 + $hx}]
    foreach sx {1 -1} {
        foreach sy {1 -1} {
            set x0s [expr {$sx * ($pcx + 3.0 + $hx)}]
            set x1s [expr {$sx * $xn}]
            pl_rect m1 [expr {min($x0s, $x1s)}] [expr {$sy * $yn - 0.145}] [expr {max($x0s, $x1s)}] [expr {$sy * $yn + 0.145}]
            mx_via1 $x1s [expr {$sy * $yn}]
            mx_via2 $x1s [expr {$sy * $yn}]
        }
        if {$sx > 0} {
            pl_rect m3 [expr {$xn - 0.3}] [expr {-$yn - 0.2}] [expr {$xn + 0.3}] [expr {$yn + 0.2}]
            mx_via3 $xn 0
        } else {
            # on the left, RF leaves along the axis on metal3: this side climbs to metal4
            foreach sy {1 -1} { mx_via3 [expr {-$xn}] [expr {$sy * $yn}] }
            pl_rect m4 [expr {-$xn - 0.3}] [expr {-$yn - 0.2}] [expr {-$xn + 0.3}] [expr {$yn + 0.2}]
        }
    }
    pl_rect m4 [expr {-$xn - 0.3}] -0.3 [expr {$xn + 0.3}] 0.3
    pl_rect m3 $xn -0.5 $xrr 0.5
    pl_port VNW 14 m3 [expr {$xrr - 1.0}] -0.5 $xrr 0.5
}
