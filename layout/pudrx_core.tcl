# pudrx_core: the drawn core of pudrx (circuits/pudrx_core.spice):
#   .subckt pudrx_core RF BI_P BI_N BQ_P BQ_N BBI_P BBI_N FBI_P FBI_N
#   + LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B ICORE IREF VBP VBN VKEEP PD
#   + VDDA VDDA_TI VDDA_R VSS
# make layout runs this script in Magic (batch) and writes build/layout/pudrx_core.gds.
# It draws the three blocks from their own scripts (layout/pudrx_mixer.tcl,
# pudrx_tia.tcl, pudrx_bias.tcl, each from the kit's device generators), places them
# in signal-flow order and wires them with straight metal:
#
#   LO0..3, LO0B..3B (m4) -.   BQ_P (top)      BBI_P FBI_P (top)   VBP VBN VKEEP PD VDDA_TI (top)
#                          |     |                   |                   |
#   RF (m3) ----------- [mixer] --BI_P/BI_N--> [ I TIA, halves mirrored ] ==gap== [ bias ] -- ICORE IREF
#                                |                   |                            VDDA VDDA_R VSS
#                          BQ_N (bottom)      BBI_N FBI_N (bottom)
#
# The TIA's horizontal axis of symmetry is the core's (y = 0), and the mixer's RF node
# lies on it, so BI_P and BI_N run as mirror images; the bias block's left edge (its
# replica) faces the TIA's right edge. Metal use at this level: metal3 for the straight
# runs that leave the core at its edges, metal4 for crossings and the VSS rail along the
# bottom, metal5 for the VDDA rail and the keeper's long RF line along the top.
# Coordinates in um, the TIA cell's own (its axis at y = 0).

set root [pwd]
if {[catch {
source $root/layout/lib.tcl
source $root/layout/pudrx_mixer.tcl
source $root/layout/pudrx_tia.tcl
source $root/layout/pudrx_bias.tcl
file mkdir $root/build/layout
cd $root/build/layout

# ---------------------------------------------------------------- parameters
# Block pins, in each block cell's own coordinates (from the block scripts).
set tia_w      273.8   ;# TIA bbox x 0..273.8, y -93.7..93.7
set tia_h      93.7
set mix_hw     33.485  ;# mixer bbox +-33.485 x +-17.97 about its RF node
set mix_hh     17.97
set bias_w     132.2   ;# bias bbox 0..132.2 x 0..178.2
set bias_h     178.2
# placement
set mix_cx     -45.485 ;# mixer centre: its right edge 12 um left of the TIA
set bias_x0    [expr {$tia_w + 20.0}]   ;# 20 um gap for the bias lines
set bias_y0    -76.0   ;# the bias block's left-edge pins just above the TIA's (y 5 to 18)
# core outline
set core_l     -86.0
set core_r     [expr {$bias_x0 + $bias_w + 8.0}]
set core_t     112.0
set core_b     -104.0

# ---------------------------------------------------------------- helpers
# A via stack between two metals (2 = metal2 ... 5 = metal5) over a square of side a
# (a via4 is drawn 1.2 um square, its cut and the enclosures Magic adds; give it a >= 1.6).
proc core_stack {x y lo hi {a 1.0}} {
    set h [expr {$a / 2.0}]
    set names {2 m2 3 m3 4 m4 5 m5}
    set vias {2 via2 3 via3 4 via4}
    if {$lo == 1} { pl_rect m1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m >= 2} { pl_rect [dict get $names $m] [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    }
    for {set m [expr {$lo + 1}]} {$m <= $hi} {incr m} {
        if {$m == 2} {
            pl_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        } elseif {$m == 5} {
            pl_rect via4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
        } else {
            set v [dict get $vias [expr {$m - 1}]]
            pl_rect $v [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
        }
    }
}
# Place a cell with its bounding box's lower-left corner at (x, y).
proc core_place {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to ${x}um ${y}um
    select clear
}
# A horizontal or vertical wire of a metal, w wide, between two points on one line.
proc core_h {layer x1 x2 y w} {
    pl_rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}]
}
proc core_v {layer x y1 y2 w} {
    pl_rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}]
}

# ---------------------------------------------------------------- blocks
pudrx_mixer_draw
pudrx_tia_draw
pudrx_bias_draw

load pudrx_core -silent
core_place pudrx_tia   xtiai 0 [expr {-$tia_h}]
core_place pudrx_mixer xmix  [expr {$mix_cx - $mix_hw}] [expr {-$mix_hh}]
core_place pudrx_bias  xbias $bias_x0 $bias_y0

# ---------------------------------------------------------------- mixer to TIA
# BI_P: the mixer's metal3 pin (right edge, y 6.735..11.435) to the TIA's INP (left edge,
# y = 29.6), jogging on metal4; BI_N the mirror image.
set mx_r [expr {$mix_cx + $mix_hw}]
foreach {sy yin} {1 29.6 -1 -29.6} {
    set yb [expr {$sy * 9.085}]
    core_h m3 [expr {$mx_r - 1.0}] -7.0 $yb 4.0
    core_stack -7.5 $yb 3 4 1.0
    core_v m4 -7.5 $yb $yin 1.6
    core_stack -7.5 $yin 3 4 1.0
    core_h m3 -8.3 1.0 $yin 1.6
}
# the mixer's VNW (right edge, y = 0) climbs on metal4 at x = -10.5 to the VDDA rail (metal5)
core_h m3 [expr {$mx_r - 1.0}] -10.0 0 1.0
core_stack -10.5 0 3 4 1.0

# ---------------------------------------------------------------- LO lines
# From the mixer's metal4 pins (top: LO1B LO1 LO0 LO0B at mixer x -3 -1 1 3; bottom:
# LO3B LO3 LO2 LO2B) up (down) to a row of their own, then left to the core's edge:
# each line is about as long as its partner of the same half.
foreach {name idx dx yrow sy} {
    LO1B 15 -3 21.0 1   LO1 11 -1 22.5 1   LO0 10 1 24.0 1   LO0B 14 3 25.5 1
    LO3B 17 -3 21.0 -1  LO3 13 -1 22.5 -1  LO2 12 1 24.0 -1  LO2B 16 3 25.5 -1} {
    set x [expr {$mix_cx + $dx}]
    set y0 [expr {$sy * $mix_hh}]
    set y1 [expr {$sy * $yrow}]
    core_v m4 $x $y0 [expr {$y1 + $sy * 0.5}] 0.5
    core_h m4 $core_l [expr {$x + 0.25}] $y1 1.0
    pl_port $name $idx m4 $core_l [expr {$y1 - 0.5}] [expr {$core_l + 1.0}] [expr {$y1 + 0.5}]
}

# ---------------------------------------------------------------- RF
# The mixer's RF pin (metal3, left edge on the axis) out to the core's left edge; the
# keeper's RF line from the bias block's top pin comes along the top on metal5 and down
# the left side on metal3.
set mx_l [expr {$mix_cx - $mix_hw}]
core_h m3 $core_l [expr {$mx_l + 1.0}] 0 3.0
set x_rfk [expr {$core_l + 4.0}]
set y_rfk 106.0
set x_brf [expr {$bias_x0 + 24.82}]
set y_btop [expr {$bias_y0 + $bias_h}]
core_v m3 $x_brf [expr {$y_btop - 1.0}] $y_rfk 1.0
core_stack $x_brf $y_rfk 3 5 1.6
core_h m5 $x_rfk $x_brf $y_rfk 1.6
core_stack $x_rfk $y_rfk 3 5 1.6
core_v m3 $x_rfk $y_rfk 0 1.0

# ---------------------------------------------------------------- Q outputs, TIA outputs
# BQ_P (mixer top, x = -15.84 in the mixer) to the top edge; BQ_N to the bottom edge
set x_bq [expr {$mix_cx - 15.84}]
core_v m3 $x_bq [expr {$mix_hh - 0.5}] $core_t 1.0
pl_port BQ_P 4 m3 [expr {$x_bq - 0.5}] [expr {$core_t - 1.0}] [expr {$x_bq + 0.5}] $core_t
core_v m3 $x_bq [expr {-$mix_hh + 0.5}] $core_b 1.0
pl_port BQ_N 5 m3 [expr {$x_bq - 0.5}] $core_b [expr {$x_bq + 0.5}] [expr {$core_b + 1.0}]
# the TIA's OUTP, FBP (top edge, x 266.1 and 268.7) and OUTN, FBN (bottom) to the edges
foreach {name idx x sy} {BBI_P 6 266.1 1 FBI_P 8 268.7 1 BBI_N 7 266.1 -1 FBI_N 9 268.7 -1} {
    set y0 [expr {$sy * ($tia_h - 0.5)}]
    set y1 [expr {$sy > 0 ? $core_t : $core_b}]
    core_v m3 $x $y0 $y1 1.0
    if {$sy > 0} {
        pl_port $name $idx m3 [expr {$x - 0.5}] [expr {$y1 - 1.0}] [expr {$x + 0.5}] $y1
    } else {
        pl_port $name $idx m3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$y1 + 1.0}]
    }
}

# ---------------------------------------------------------------- TIA to bias: the gap
# TIA right-edge pins (metal3): VBP 0, PD 3.0, VKEEP -3.0, VBN -5.4, VDD 9.5, VSS -9.5;
# bias left-edge pins (metal3, bias y): VBN 81.28, PD 88.4, VKEEP 90.2, VBP 94.18, all
# placed above the TIA's pins, so that no metal3 run meets another net's via stack.
# Each net: metal3 from the TIA pin to a column of its own, metal4 along the column, metal3
# into the bias pin; the bias lines go on up the column to the core's top edge (they feed
# the Q TIA and the LO buffers outside the core).
set xg0 [expr {$tia_w - 0.5}]
set xg1 [expr {$bias_x0 + 1.0}]
foreach {name idx yt yb col} {VBN 21 -5.4 81.28 5.0  VKEEP 22 -3.0 90.2 8.0  VBP 20 0.0 94.18 11.0  PD 23 3.0 88.4 14.0} {
    set xc [expr {$tia_w + $col}]
    set ybc [expr {$bias_y0 + $yb}]
    core_h m3 $xg0 $xc $yt 0.8
    core_stack $xc $yt 3 4 0.8
    core_v m4 $xc $yt $core_t 0.8
    core_stack $xc $ybc 3 4 0.8
    core_h m3 $xc $xg1 $ybc 0.8
    pl_port $name $idx m4 [expr {$xc - 0.4}] [expr {$core_t - 1.0}] [expr {$xc + 0.4}] $core_t
}
# the TIA's supply VDD (its own port VDDA_TI) up a column to the top edge
set xc [expr {$tia_w + 17.0}]
core_h m3 $xg0 $xc 9.5 1.0
core_stack $xc 9.5 3 4 1.0
core_v m4 $xc 9.5 $core_t 2.0
pl_port VDDA_TI 25 m4 [expr {$xc - 1.0}] [expr {$core_t - 1.0}] [expr {$xc + 1.0}] $core_t
# the TIA's VSS down a column to the VSS rail
set xc [expr {$tia_w + 2.0}]
core_h m3 $xg0 $xc -9.5 1.0
core_stack $xc -9.5 3 4 1.0
core_v m4 $xc -9.5 [expr {$core_b + 2.0}] 2.0

# ---------------------------------------------------------------- bias right edge
# bias right-edge pins (bias y): VSS 12.2, IREF 36, VDDR 58.2, ICORE 78, VDD 120.2
set xb1 [expr {$bias_x0 + $bias_w}]
foreach {name idx yb} {IREF 19 36.0 ICORE 18 78.0 VDDA_R 26 58.2} {
    set y [expr {$bias_y0 + $yb}]
    core_h m3 [expr {$xb1 - 1.0}] $core_r $y 1.0
    pl_port $name $idx m3 [expr {$core_r - 1.0}] [expr {$y - 0.5}] $core_r [expr {$y + 0.5}]
}
# VDDA: the bias's VDD pin out to the edge, and up a metal4 column to the metal5 rail
set y [expr {$bias_y0 + 120.2}]
core_h m3 [expr {$xb1 - 1.0}] $core_r $y 4.0
pl_port VDDA 24 m3 [expr {$core_r - 1.0}] [expr {$y - 2.0}] $core_r [expr {$y + 2.0}]
set xv [expr {$xb1 + 4.0}]
core_stack $xv $y 3 4 2.0
core_v m4 $xv $y 110.0 2.0
core_stack $xv 110.0 4 5 2.0
# VSS: the bias's VSS pin to the edge, and down a metal4 column to the VSS rail
set y [expr {$bias_y0 + 12.2}]
core_h m3 [expr {$xb1 - 1.0}] $core_r $y 4.0
set xv [expr {$xb1 + 6.5}]
core_stack $xv $y 3 4 2.0
core_v m4 $xv $y [expr {$core_b + 2.0}] 2.0

# ---------------------------------------------------------------- supply rails
# VDDA on metal5 along the top (the mixer's n-well joins it at x = -10.5), VSS on metal4
# along the bottom (the mixer's VSS comes down its left side)
core_h m5 -12.0 [expr {$xb1 + 6.0}] 110.0 2.0
core_v m4 -10.5 0 110.0 1.0
core_stack -10.5 110.0 4 5 1.6
core_h m4 [expr {$core_l + 6.0}] [expr {$core_r - 0.5}] [expr {$core_b + 2.0}] 2.0
pl_port VSS 27 m4 [expr {$core_r - 1.5}] [expr {$core_b + 1.0}] [expr {$core_r - 0.5}] [expr {$core_b + 3.0}]
# the mixer's VSS (metal2 pin at its left edge on the axis) down its left side
set xm [expr {$mx_l - 0.5}]
core_h m2 [expr {$xm - 0.5}] [expr {$mx_l + 1.0}] 0 1.2
core_v m2 $xm 0 -27.5 1.0
core_stack $xm -27.5 2 4 1.0
core_v m4 $xm -27.5 [expr {$core_b + 2.0}] 1.0

# ---------------------------------------------------------------- ports on the wires
pl_port RF 1 m3 $core_l -1.5 [expr {$core_l + 1.0}] 1.5
pl_port BI_P 2 m3 -5.0 [expr {29.6 - 0.8}] -4.0 [expr {29.6 + 0.8}]
pl_port BI_N 3 m3 -5.0 [expr {-29.6 - 0.8}] -4.0 [expr {-29.6 + 0.8}]

gds write $root/build/layout/pudrx_core.gds
} err]} {
    puts stderr "layout/pudrx_core.tcl: $err"
    exit 1
}
quit -noprompt
