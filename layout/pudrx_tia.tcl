# pudrx_tia: the pseudo-differential TIA of pudrx, drawn in Magic from the kit's
# device generators (subcircuit pudrx_tia and its parts, one finger of the
# generator = one finger of the schematic). Units: um; x grows to the right, y up.
#
# Floorplan (y = 0 is the axis of symmetry; 273.8 x 187.4 um):
#
#  y = +93.7  VSS ring ------------------------------------------ OUTP FBP
#      C_F: 8 x 2 MIM units of 30 x 30 across the half (bottom plate X)  | R_F
#      under it: C_BB, 3 rows | SK, 5 rows | Y G VSS | F, 2 rows  SW     |
#                             | P, 4 rows  | trunks  | N  CLG KX KY      |
#  y ~ +23    RDH (divider) SD               RCP (sense)
#  y = 0      mirror K, pair M PU | CT (VDDT decoupling) | RS + MT (rail, tail)  pins
#  y ~ -23    RDL (divider) SB               RCN
#      half N: the mirror image of half P
#  y = -93.7  VSS ring ------------------------------------------ OUTN FBN
#  INP (INN) enters on the left edge of the upper (lower) half; VBP, VBN,
#  VKEEP, PD, VDD and VSS on the right edge about the axis.
#  The divider's power-down devices are single: SD (top switch) in the upper
#  half, between RDH's top end and the VDDT riser, in its own n-well on VDD; SB
#  (bottom switch) in the mirror place in the lower half, between RDL's end and
#  CT's guard ring (VSS), its gate on a metal3 VBN line that mirrors SD's PD
#  line; PU (pull-up) in the band right of the upper pair row, on the row's VCMT
#  gate strip, fed by two metal4 lines (PD, VDD) from the right-edge pins.
#
# Matching drawn here:
# - the two halves are one procedure drawn twice, mirrored about y = 0: every
#   device, its R_F and C_F, and every wire of half N is the mirror image of half P;
# - the shared parts sit on the axis: each array of the band is two rows, one each
#   side of the axis, sharing one guard-ring side on y = 0; the divider's and the
#   sense network's two resistors are mirror images about the axis;
# - CMFB pair (M1P, M1N against M2) and mirror (KD against KP, KN): two-finger
#   units in a common-centroid order in each row, the order of the lower row with
#   the P and N devices exchanged, so each device's centroid is the array's centre;
#   a shorted dummy finger at both ends of each row;
# - follower-sink units (SK) and rail-source units (RS, with the CMFB tail MT in
#   the middle of each RS row): one-finger units in rows with a dummy at each end;
# - every row of fingers sits in the kit generator's own guard ring (p+ taps on
#   VSS for NMOS, n+ well taps for PMOS); a p+ ring on VSS runs around the block.

# ---------------------------------------------------------------- parameters
# Unit devices: w is one finger's width and l its length, as in the schematic;
# nf is the fingers a row (dummies not counted), rows the rows an array.
# C_BB: 18 of 20 x 20, 3 rows of 6 fill the left half under C_F
set pudrx_tia(cbb_w) 20;   set pudrx_tia(cbb_l) 20;   set pudrx_tia(cbb_nf) 6;  set pudrx_tia(cbb_rows) 3
# follower F: 10 units of 10 fingers 10 x 0.65 = 2 rows of 50, as wide as N plus the clamps
set pudrx_tia(f_w) 10;     set pudrx_tia(f_l) 0.65;   set pudrx_tia(f_nf) 50;   set pudrx_tia(f_rows) 2
# drain switch SW: 8 fingers 10 x 0.35, one row beside F's drains
set pudrx_tia(sw_w) 10;    set pudrx_tia(sw_l) 0.35;  set pudrx_tia(sw_nf) 8
# follower sinks SK: 50 units 4 x 4, 5 rows of 10 (and a dummy at each end)
set pudrx_tia(sk_w) 4;     set pudrx_tia(sk_l) 4;     set pudrx_tia(sk_nf) 10;  set pudrx_tia(sk_rows) 5
# inverter N: 10 units of 6 fingers 5 x 0.25 = one row of 60
set pudrx_tia(n_w) 5;      set pudrx_tia(n_l) 0.25;   set pudrx_tia(n_nf) 60
# inverter P: 10 units of 32 fingers 5 x 0.5 = 4 rows of 80, as wide as SK above them
set pudrx_tia(p_w) 5;      set pudrx_tia(p_l) 0.5;    set pudrx_tia(p_nf) 80;   set pudrx_tia(p_rows) 4
# power-down clamps: CLG 1 x 0.15, KX and KY 0.42 x 0.15
set pudrx_tia(clg_w) 1;    set pudrx_tia(kx_w) 0.42;  set pudrx_tia(clamp_l) 0.15
# R_F: one straight 1.41 x 23.9 high-resistance poly resistor
set pudrx_tia(rf_w) 1.41;  set pudrx_tia(rf_l) 23.9
# C_F: 16 MIM units of 30 x 30 as 8 x 2, the width of the block
set pudrx_tia(cf_w) 30;    set pudrx_tia(cf_nx) 8;    set pudrx_tia(cf_ny) 2
# rail source RS: 100 units 20 x 1, and the CMFB tail MT: 8 more, 2 rows of 54 about the axis
set pudrx_tia(rs_w) 20;    set pudrx_tia(rs_l) 1;     set pudrx_tia(rs_nf) 54
# VDDT decoupling CT: 10 of 20 x 20, 2 rows of 5 about the axis
set pudrx_tia(ct_w) 20;    set pudrx_tia(ct_l) 20;    set pudrx_tia(ct_nf) 5
# CMFB and divider (their sizes may still move; the CMFB section checks the
# fit): pair finger m_w x m_l in two-finger units, m_units a row (M1P and M1N
# a quarter each, M2 half); mirror finger k_w x k_l, k_units a row (KP and KN
# a quarter each, KD half); divider and sense resistors rd_*, rc_*.
set pudrx_tia(m_w) 10;     set pudrx_tia(m_l) 1;      set pudrx_tia(m_units) 16
set pudrx_tia(k_w) 8;      set pudrx_tia(k_l) 4;      set pudrx_tia(k_units) 8
set pudrx_tia(rd_w) 0.35;  set pudrx_tia(rd_l) 100
# divider switch SD (pfet_01v8, 4 fingers 10 x 0.15), turned so that its
# fingers run along x: it fits the 2.8 um between CT's ring and C_BB's n-well
set pudrx_tia(sd_w) 10;    set pudrx_tia(sd_l) 0.15;  set pudrx_tia(sd_nf) 4
set pudrx_tia(rc_w) 0.35;  set pudrx_tia(rc_l) 50
# divider bottom switch SB (nfet_01v8, 2 fingers 5 x 0.15), turned like SD, in the
# lower half; pull-up PU (nfet_01v8 0.42 x 0.15) in the band right of the upper
# pair row, at x = pu_x, its diffusion's lower edge at y = pu_y + 0.44
set pudrx_tia(sb_w) 5;     set pudrx_tia(sb_l) 0.15;  set pudrx_tia(sb_nf) 2
set pudrx_tia(pu_w) 0.42;  set pudrx_tia(pu_l) 0.15
set pudrx_tia(pu_x) 60.0;  set pudrx_tia(pu_y) 5.2

# Floorplan (um): edges, and the lower-left corners of the arrays (u is the
# distance from the axis into a half).
set pudrx_tia(right) 273.8   ;# block width
set pudrx_tia(top) 93.7      ;# half the block height
set pudrx_tia(ring) 1.2      ;# metal1 of the VSS guard ring at the edge
set pudrx_tia(km_x) 6.5      ;# CMFB pair and mirror, right of the left channel
set pudrx_tia(ct_x) 87.39    ;# VDDT decoupling
set pudrx_tia(rs_x) 191.91   ;# rail source, under the inverter P and column A
set pudrx_tia(dev_u) 25.9    ;# first row of each half, above the resistor line
set pudrx_tia(cbb_x) 4.5
set pudrx_tia(mim_x) 4.5     ;# C_F over C_BB and the follower
set pudrx_tia(mim_u) 27.05   ;# C_F centred on C_BB's three rows
set pudrx_tia(p_x) 129.6     ;# column B: inverter P, sinks SK above it
set pudrx_tia(sk_x) 141.3
set pudrx_tia(sk_u) 54.0
set pudrx_tia(a_x) 197.6     ;# column A: inverter N and clamps, follower F above them
set pudrx_tia(f_u) 35.0
set pudrx_tia(sw_gap) 2.0    ;# F (thick oxide) to SW's n-well
set pudrx_tia(rf_x) 269.3    ;# R_F upright at the right edge, beside C_F
set pudrx_tia(rf_u) 59.0

# ---------------------------------------------------------------- helpers
set pudrx_tia_s 1

proc pudrx_tia_y {u} {
    global pudrx_tia_s
    return [expr {$pudrx_tia_s * $u}]
}

# Paint a rectangle given in half coordinates (x, u = distance from the axis
# into the half being drawn).
proc pudrx_tia_r {layer x1 u1 x2 u2} {
    set y1 [pudrx_tia_y $u1]
    set y2 [pudrx_tia_y $u2]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    pl_rect $layer [pudrx_tia_g $x1] [pudrx_tia_g $y1] [pudrx_tia_g $x2] [pudrx_tia_g $y2]
}

# A coordinate on the 5 nm grid.
proc pudrx_tia_g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# A via over a rectangle, with its lower and upper metals grown by the kit's
# enclosures.
proc pudrx_tia_via {via x1 u1 x2 u2} {
    switch $via {
        mcon { set lo li; set hi m1; set el 0.0;  set eh 0.03; set ehu 0.06 }
        via1 { set lo m1; set hi m2; set el 0.06; set eh 0.06; set ehu 0.06 }
        via2 { set lo m2; set hi m3; set el 0.06; set eh 0.07; set ehu 0.07 }
        via3 { set lo m3; set hi m4; set el 0.07; set eh 0.07; set ehu 0.07 }
    }
    pudrx_tia_r $lo [expr {$x1 - $el}] [expr {$u1 - $el}] [expr {$x2 + $el}] [expr {$u2 + $el}]
    pudrx_tia_r $hi [expr {$x1 - $eh}] [expr {$u1 - $ehu}] [expr {$x2 + $eh}] [expr {$u2 + $ehu}]
    pudrx_tia_r $via $x1 $u1 $x2 $u2
}

# A stack of vias from metal a to metal b (1..4) over a rectangle.
proc pudrx_tia_stack {a b x1 u1 x2 u2} {
    for {set k $a} {$k < $b} {incr k} {
        pudrx_tia_via [lindex {- via1 via2 via3} $k] $x1 $u1 $x2 $u2
    }
}

# Size of one row of fingers of a kit MOS generator with its guard ring
# (computed as the generator draws it): {box width, box height, ring pitch
# along x, ring pitch along y, gate contact's distance from the diffusion}.
proc pudrx_tia_rowdim {model w l nf} {
    set thick [string match *nvt* $model]
    set pmos [string match pfet* $model]
    set gpc [expr {$pmos ? 0.32 : 0.275}]
    set dts [expr {$thick ? 0.38 : 0.28}]
    set dgs [expr {$thick ? 0.38 : 0.20}]
    set ds [expr {$thick ? 0.06 : 0.0}]
    set corex [expr {$nf * ($l + 0.29) + 0.29}]
    set fh [expr {$w + 2 * $gpc + 0.33}]
    set gx [expr {$corex + 2 * ($dts + 0.06) + 0.17}]
    set gy [expr {$fh + 2 * ($dgs + 0.06) + 0.17}]
    set edge [expr {0.085 + $ds + 0.18}]
    return [list [expr {$gx + 2 * $edge}] [expr {$gy + 2 * $edge}] $gx $gy $gpc]
}

# Place a kit device with its axis-side edge at u; returns {x1 u1 x2 u2}.
proc pudrx_tia_place {model name x u args} {
    global pudrx_tia_s
    set bb [pl_dev $model $name $x 0 {*}$args]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set y [expr {$pudrx_tia_s < 0 ? -($u + $h) : $u}]
    select cell $name
    move to [pudrx_tia_g $x]um [pudrx_tia_g $y]um
    select clear
    return [list $x $u [lindex $bb 2] [expr {$u + $h}]]
}

# One row of fingers of a kit MOS device in its own guard ring, strapped:
#   cols   nf+1 net names, one for each diffusion column, left to right
#   gates  nf gate nets; a finger at a row's end whose gate net is that of its
#          outer column is a dummy, its gate tied to that column
#   strips {net lo hi ...}: m2 strips over the diffusion (lo, hi from the
#          diffusion's axis-side edge), with a via to every column of that net
#   gout gin  gate nets of the outer and inner pad rows: a metal1 bar over the
#          pads of the fingers on that net, and an m2 strip along the pad row
# Returns a dict: box, cols (x of the columns), d0 d1 (diffusion, u), strips
# {net {u1 u2}}, pout pin ({u1 u2} of the pad-row m2 strips), ring.
proc pudrx_tia_row {model name x u w l nf cols gates strips gout gin args} {
    lassign [pudrx_tia_rowdim $model $w $l $nf] bw bh gx gy gpc
    if {[llength $cols] != $nf + 1 || [llength $gates] != $nf} {
        error "pudrx_tia_row $name: [llength $cols] columns and [llength $gates] gates for $nf fingers"
    }
    set box [pudrx_tia_place $model $name $x $u w $w l $l nf $nf m 1 {*}$args]
    set gotw [expr {[lindex $box 2] - [lindex $box 0]}]
    set goth [expr {[lindex $box 3] - [lindex $box 1]}]
    if {abs($gotw - $bw) > 0.006 || abs($goth - $bh) > 0.006} {
        error "pudrx_tia_row $name: box $gotw x $goth, expected $bw x $bh"
    }
    set p [expr {$l + 0.29}]
    set xc [expr {$x + $bw / 2.0}]
    set uc [expr {$u + $bh / 2.0}]
    set d0 [expr {$uc - $w / 2.0}]
    set d1 [expr {$uc + $w / 2.0}]
    set cx {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend cx [expr {$xc + ($c - $nf / 2.0) * $p}]
    }
    set xa [expr {[lindex $cx 0] - 0.2}]
    set xb [expr {[lindex $cx end] + 0.2}]
    # diffusion strips, a via on every column of the strip's net
    set sd {}
    foreach {net lo hi} $strips {
        set a [expr {$d0 + $lo}]
        set b [expr {$d0 + $hi}]
        dict set sd $net [list $a $b]
        pudrx_tia_r m2 $xa $a $xb $b
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $cols $c] eq $net} {
                set xx [lindex $cx $c]
                pudrx_tia_r m1 [expr {$xx - 0.13}] $a [expr {$xx + 0.13}] $b
                pudrx_tia_r via1 [expr {$xx - 0.13}] [expr {$a + 0.03}] [expr {$xx + 0.13}] [expr {$b - 0.03}]
            }
        }
    }
    # gate pad rows; a pad's metal1 is the contact's width plus 0.06 a side
    set ph [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set pads {}
    foreach {side row net} [list pout [expr {$d1 + $gpc}] $gout pin [expr {$d0 - $gpc}] $gin] {
        if {$net eq ""} continue
        set o [expr {$side eq "pout" ? 1 : -1}]
        set runs {}
        set start -1
        for {set k 0} {$k <= $nf} {incr k} {
            set on [expr {$k < $nf && [lindex $gates $k] eq $net}]
            if {$on && $start < 0} { set start $k }
            if {!$on && $start >= 0} { lappend runs [list $start [expr {$k - 1}]]; set start -1 }
        }
        foreach run $runs {
            lassign $run k1 k2
            set ra [expr {([lindex $cx $k1] + [lindex $cx [expr {$k1 + 1}]]) / 2.0 - $ph}]
            set rb [expr {([lindex $cx $k2] + [lindex $cx [expr {$k2 + 1}]]) / 2.0 + $ph}]
            pudrx_tia_r m1 $ra [expr {$row - $o * 0.115}] $rb [expr {$row + $o * 0.165}]
            set n [expr {max(1, int(($rb - $ra) / 2.0))}]
            for {set i 0} {$i < $n} {incr i} {
                set k [expr {$k1 + int(($k2 - $k1 + 1) * ($i + 0.5) / $n)}]
                set gc [expr {([lindex $cx $k] + [lindex $cx [expr {$k + 1}]]) / 2.0}]
                pudrx_tia_r via1 [expr {$gc - 0.13}] [expr {$row - $o * 0.095}] [expr {$gc + 0.13}] [expr {$row + $o * 0.165}]
            }
        }
        set a [expr {$row - $o * 0.125}]
        set b [expr {$row + $o * 0.195}]
        if {$a > $b} { lassign [list $b $a] a b }
        pudrx_tia_r m2 $xa $a $xb $b
        dict set pads $side [list $a $b]
    }
    # dummies at the row's ends: gate tied to the outer column, on both pad rows
    # (so that no pad is left as a small island of metal1)
    foreach {k c0 c1} [list 0 0 1 [expr {$nf - 1}] $nf [expr {$nf - 1}]] {
        if {[lindex $gates $k] ne [lindex $cols $c0]} continue
        set xo [lindex $cx $c0]
        set gc [expr {($xo + [lindex $cx $c1]) / 2.0}]
        set e [expr {$c0 == 0 ? -0.115 : 0.115}]
        pudrx_tia_r m1 [expr {$xo + $e}] [expr {$d1 - 0.3}] $gc [expr {$d1 + $gpc + 0.115}]
        pudrx_tia_r m1 [expr {$xo + $e}] [expr {$d0 + 0.3}] $gc [expr {$d0 - $gpc - 0.115}]
    }
    set ring [list [expr {$xc - $gx / 2.0}] [expr {$uc - $gy / 2.0}] [expr {$xc + $gx / 2.0}] [expr {$uc + $gy / 2.0}]]
    return [dict create box $box cols $cx d0 $d0 d1 $d1 strips $sd pads $pads ring $ring]
}

# Tie a row's guard ring (li) on side l or r to an m2 strip of the ring's net
# that crosses it over u = a..b.
proc pudrx_tia_ringtie {row side a b} {
    lassign [dict get $row ring] x1 u1 x2 u2
    set rx [expr {$side eq "l" ? $x1 : $x2}]
    pudrx_tia_r mcon [expr {$rx - 0.085}] $a [expr {$rx + 0.085}] $b
    pudrx_tia_r m1 [expr {$rx - 0.16}] [expr {$a - 0.06}] [expr {$rx + 0.16}] [expr {$b + 0.06}]
    pudrx_tia_via via1 [expr {$rx - 0.13}] $a [expr {$rx + 0.13}] $b
}

# An mcon on a guard ring's side (l r o i) at x or u = at, with a metal1 pad
# grown to reach (x or u) = to.
proc pudrx_tia_ringpad {row side at to} {
    lassign [dict get $row ring] x1 u1 x2 u2
    switch $side {
        l - r {
            set rx [expr {$side eq "l" ? $x1 : $x2}]
            pudrx_tia_r mcon [expr {$rx - 0.085}] [expr {$at - 0.2}] [expr {$rx + 0.085}] [expr {$at + 0.2}]
            pudrx_tia_r m1 [expr {min($rx - 0.115, $to)}] [expr {$at - 0.26}] [expr {max($rx + 0.115, $to)}] [expr {$at + 0.26}]
        }
        o - i {
            set ru [expr {$side eq "o" ? $u2 : $u1}]
            pudrx_tia_r mcon [expr {$at - 0.2}] [expr {$ru - 0.085}] [expr {$at + 0.2}] [expr {$ru + 0.085}]
            pudrx_tia_r m1 [expr {$at - 0.26}] [expr {min($ru - 0.115, $to)}] [expr {$at + 0.26}] [expr {max($ru + 0.115, $to)}]
        }
    }
}

# A row of identical rows sharing guard-ring sides, outward from u:
# calls pudrx_tia_row once a row; returns the list of row dicts.
proc pudrx_tia_rows {n model name x u w l nf cols gates strips gout gin args} {
    lassign [pudrx_tia_rowdim $model $w $l $nf] bw bh gx gy
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [pudrx_tia_row $model ${name}$k $x [expr {$u + $k * $gy}] $w $l $nf $cols $gates $strips $gout $gin {*}$args]
    }
    return $out
}

# A one-finger clamp (nfet_01v8, l = clamp_l) with its gate contact on the
# axis side only, so that both columns can be led outward in metal1.
# Returns a dict: box, cols {x0 x1}, d0 d1, pin (gate pad centre u).
proc pudrx_tia_clamp {name x u w} {
    global pudrx_tia pudrx_tia_s
    set l $pudrx_tia(clamp_l)
    # the generator's top contact is the outer one in half P, the inner in half N
    set tc [expr {$pudrx_tia_s > 0 ? 0 : 1}]
    set bc [expr {1 - $tc}]
    set box [pudrx_tia_place nfet_01v8 $name $x $u w $w l $l nf 1 m 1 topc $tc botc $bc]
    set bw [expr {[lindex $box 2] - [lindex $box 0]}]
    set bh [expr {[lindex $box 3] - [lindex $box 1]}]
    set xc [expr {$x + $bw / 2.0}]
    # without its outer pad the generator centres the device's core, which puts
    # the diffusion 0.155 outward of the ring's centre
    set uc [expr {$u + $bh / 2.0 + 0.155}]
    set d0 [expr {$uc - $w / 2.0}]
    set d1 [expr {$uc + $w / 2.0}]
    set p [expr {$l + 0.29}]
    return [dict create box $box cols [list [expr {$xc - $p / 2.0}] [expr {$xc + $p / 2.0}]] \
        d0 $d0 d1 $d1 pin [expr {$d0 - 0.275}]]
}

# A kit resistor laid along x (rotated), its centre at (xc, uc).
# Returns {left pad x, right pad x}.
proc pudrx_tia_res {model name xc uc w l} {
    global pudrx_tia_s
    pl_dev $model $name 0 0 w $w l $l
    select cell $name
    rotate 90
    set bb [pl_bbox $name]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set yc [pudrx_tia_y $uc]
    select cell $name
    move to [pudrx_tia_g [expr {$xc - $bw / 2.0}]]um [pudrx_tia_g [expr {$yc - $bh / 2.0}]]um
    select clear
    set e [expr {$l / 2.0 + 0.9975}]
    return [list [expr {$xc - $e}] [expr {$xc + $e}]]
}

# ---------------------------------------------------------------- geometry
# Trunks, links and pins ({x1 x2} in um).
# Left channel, metal3: the CMFB's drains, gates and the divider's and sense
# network's middles, across the axis; INP and INN go on to the C_F plate.
set pudrx_tia(x_inp)   {1.6 2.4}
set pudrx_tia(x_inn)   {2.8 3.6}
set pudrx_tia(x_vcmt)  {4.0 4.8}
set pudrx_tia(x_cms)   {5.2 6.0}
# Each half, metal1: VDDT (P's sources down to the band), the sinks' VSS and
# VBN in column B; the channel between columns B and A: Y, G and VSS.
set pudrx_tia(x_vddt)  {128.3 129.3}
set pudrx_tia(x_skvss) {130.0 131.0}
set pudrx_tia(x_vbn1)  {139.5 140.1}
set pudrx_tia(x_y)     {194.6 195.1}
set pudrx_tia(x_g)     {195.5 196.1}
set pudrx_tia(x_vss)   {196.4 197.4}
# The band, metal1 links across the axis: CMN and VSS (mirror | CT), VDDT
# (CT | RS), VBP and VDD (right of RS).
set pudrx_tia(x_cmn)   {85.6 86.2}
set pudrx_tia(x_kvss)  {86.5 87.1}
set pudrx_tia(x_vdl)   {190.8 191.6}
set pudrx_tia(x_vbpl)  {266.1 266.7}
set pudrx_tia(x_vddl)  {267.1 268.7}
# Right channel, metal2: {x1 x2 in the band, x1 x2 above it, u of the step}
set pudrx_tia(x_pd)    {269.2 269.8 258.4 259.0 23.0}
set pudrx_tia(x_vkeep) {270.2 270.8 259.4 260.0 24.0}
set pudrx_tia(x_vbn)   {271.2 271.8 260.4 261.0 25.0}
# Top and bottom pins, metal3: FB (its trunk from C_F's bar) and OUT
set pudrx_tia(x_fbp)   {268.2 269.2}
set pudrx_tia(x_outp)  {265.5 266.7}

# Extend an m2 strip {u1 u2} from x1 to x2.
proc pudrx_tia_ext {su x1 x2} {
    lassign $su a b
    pudrx_tia_r m2 $x1 $a $x2 $b
}

# A via1 at a metal1 trunk {x1 x2} on an m2 strip {u1 u2}.
proc pudrx_tia_tap1 {xs su} {
    lassign $xs x1 x2
    lassign $su a b
    pudrx_tia_via via1 [expr {$x1 + 0.06}] [expr {$a + 0.03}] [expr {$x2 - 0.06}] [expr {$b - 0.03}]
}

# A via2 at an m3 trunk {x1 x2} on an m2 strip {u1 u2}.
proc pudrx_tia_tap2 {xs su} {
    lassign $xs x1 x2
    lassign $su a b
    pudrx_tia_r via2 [expr {$x1 + 0.1}] [expr {$a + 0.06}] [expr {$x2 - 0.1}] [expr {$b - 0.06}]
}

# A via2 from an m2 pad-row strip {u1 u2} up to the C_F bottom plate at x.
proc pudrx_tia_land {x su} {
    lassign $su a b
    set m [expr {($a + $b) / 2.0}]
    pudrx_tia_via via2 [expr {$x - 0.14}] [expr {$m - 0.14}] [expr {$x + 0.14}] [expr {$m + 0.14}]
}

# Alternate two nets over n+1 columns, starting with a.
proc pudrx_tia_alt {n a b} {
    set out {}
    for {set c 0} {$c <= $n} {incr c} { lappend out [expr {$c % 2 ? $b : $a}] }
    return $out
}

proc pudrx_tia_rep {n v} { return [lrepeat $n $v] }

# ---------------------------------------------------------------- one half
# Half P for s = 1, half N for s = -1 (its mirror image about the axis).
proc pudrx_tia_half {s} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set pudrx_tia_s $s
    set h [expr {$s > 0 ? "P" : "N"}]
    set du $t(dev_u)

    # C_F's units (placed in the feedback section below) set where the gate
    # lines of C_BB and F go up to its bottom plate: between two units, clear
    # of the MIM and of the bottom plate's via3 strip.
    set pitch [expr {$t(cf_w) + 3.06}]
    set xc0 [expr {$t(mim_x) + $t(cf_w) / 2.0 + 0.2}]
    set um $t(mim_u)
    set xcl {}
    for {set i 0} {$i < $t(cf_nx)} {incr i} { lappend xcl [expr {$xc0 + $i * $pitch}] }
    set land {}
    foreach xx $xcl { lappend land [expr {$xx + $t(cf_w) / 2.0 + 2.3}] }
    set land7 [expr {[lindex $xcl end] + $t(cf_w) / 2.0 + 0.5}]
    set ugap [expr {$um + $t(cf_w) + 1.6}]

    # -- C_BB: 18 accumulation PMOS of 20 x 20 in an n-well on VSS, 3 rows of
    # 6 under the left half of C_F; gate X, source, drain and well VSS.
    set n $t(cbb_nf)
    set cbb [pudrx_tia_rows $t(cbb_rows) pfet_01v8 CBB$h $t(cbb_x) $du $t(cbb_w) $t(cbb_l) $n \
        [pudrx_tia_rep [expr {$n + 1}] S] [pudrx_tia_rep $n X] [list S 0.3 [expr {$t(cbb_w) - 0.3}]] X X]
    set k 0
    foreach r $cbb {
        set ss [dict get $r strips S]
        pudrx_tia_ext $ss 0.3 [lindex [dict get $r cols] 0]
        pudrx_tia_tap1 {0.3 0.95} $ss
        pudrx_tia_ringtie $r l [expr {[lindex $ss 0] + 0.5}] [expr {[lindex $ss 1] - 0.5}]
        # gate X up to the bottom plate (the pad rows inside the plate's span)
        foreach side {pout pin} {
            set su [dict get $r pads $side]
            if {[lindex $su 0] < $um + 0.9 || [lindex $su 1] > $um + 62.3} continue
            foreach xx [lrange $land 0 2] { pudrx_tia_land $xx $su }
        }
        # rows above the inverter P carry VSS on to the sinks' VSS trunk
        if {$k > 0} {
            set a [expr {max([lindex $ss 0], $t(sk_u) + 0.3)}]
            pudrx_tia_r m2 [lindex [dict get $r cols] end] $a [lindex $t(x_skvss) 1] [lindex $ss 1]
            pudrx_tia_tap1 $t(x_skvss) [list $a [lindex $ss 1]]
        }
        incr k
    }

    # -- follower F: 100 native thick-oxide fingers of 10 x 0.65 in 2 rows,
    # source G, drain D, gate X; in column A right of the channel.
    set n $t(f_nf)
    set fr [pudrx_tia_rows $t(f_rows) nfet_03v3_nvt F$h $t(a_x) $t(f_u) $t(f_w) $t(f_l) $n \
        [pudrx_tia_alt $n D G] [pudrx_tia_rep $n X] {D 0.3 4.6 G 5.2 9.7} X X]
    foreach r $fr {
        set gs [dict get $r strips G]
        pudrx_tia_ext $gs [lindex $t(x_g) 0] [lindex [dict get $r cols] 0]
        pudrx_tia_tap1 $t(x_g) $gs
        foreach side {pout pin} {
            foreach xx [lrange $land 5 6] { pudrx_tia_land $xx [dict get $r pads $side] }
        }
        lassign [dict get $r ring] rx1 ru1 rx2 ru2
        pudrx_tia_ringpad $r l [expr {($ru1 + $ru2) / 2.0}] [lindex $t(x_vss) 0]
    }
    set fbox [dict get [lindex $fr 0] box]

    # -- drain switch SW: PMOS 8 x (10 x 0.35) right of F row 0, its drain
    # strip in line with F's; source and well VDD, gate PD.
    set n $t(sw_nf)
    set f0 [lindex $fr 0]
    lassign [pudrx_tia_rowdim pfet_01v8 $t(sw_w) $t(sw_l) $n] sbw sbh
    set swx [expr {[lindex $fbox 2] + $t(sw_gap)}]
    set swu [expr {[dict get $f0 d0] - ($sbh / 2.0 - $t(sw_w) / 2.0)}]
    set sw [pudrx_tia_row pfet_01v8 SW$h $swx $swu $t(sw_w) $t(sw_l) $n \
        [pudrx_tia_alt $n D V] [pudrx_tia_rep $n PD] {D 0.3 4.6 V 5.2 9.7} PD PD]
    # F's drains: row 0's strip runs on over SW's, row 1's joins it by metal1
    set d0s [dict get $f0 strips D]
    set d1s [dict get [lindex $fr 1] strips D]
    pudrx_tia_ext $d0s [lindex [dict get $f0 cols] end] [lindex [dict get $sw cols] 0]
    set dl [list [expr {[lindex $fbox 2] + 0.6}] [expr {[lindex $fbox 2] + 1.4}]]
    pudrx_tia_ext $d1s [lindex [dict get [lindex $fr 1] cols] end] [lindex $dl 1]
    pudrx_tia_r m1 [lindex $dl 0] [lindex $d0s 0] [lindex $dl 1] [lindex $d1s 1]
    pudrx_tia_tap1 $dl $d0s
    pudrx_tia_tap1 $dl $d1s
    # gate PD to the PD trunk; source VDD to the VDD branch
    lassign $t(x_pd) pb1 pb2 pa1 pa2 pj
    foreach side {pout pin} {
        pudrx_tia_ext [dict get $sw pads $side] [lindex [dict get $sw cols] end] $pa2
    }
    set vs [dict get $sw strips V]
    set swr [lindex [dict get $sw box] 2]
    pudrx_tia_ext $vs [lindex [dict get $sw cols] end] [expr {$swr + 1.8}]
    pudrx_tia_ringtie $sw r [expr {[lindex $vs 0] + 0.3}] [expr {[lindex $vs 1] - 0.3}]
    # (metal1 across the right-hand metal2 trunks to the VDD link)
    pudrx_tia_r m1 [expr {$swr + 1.0}] [expr {[lindex $vs 0] + 0.3}] [lindex $t(x_vddl) 1] [expr {[lindex $vs 1] - 0.3}]
    pudrx_tia_tap1 [list [expr {$swr + 1.0}] [expr {$swr + 1.8}]] $vs

    # -- follower sinks SK: 50 NMOS units 4 x 4 on VBN in 5 rows of 10, a
    # shorted dummy at each end of a row; drain G, source VSS. Column B, above P.
    set n [expr {$t(sk_nf) + 2}]
    set cols [list S]
    for {set c 1} {$c < $n} {incr c} { lappend cols [expr {$c % 2 ? "S" : "G"}] }
    lappend cols S
    set gates [concat S [pudrx_tia_rep $t(sk_nf) VBN] S]
    set sk [pudrx_tia_rows $t(sk_rows) nfet_01v8 SK$h $t(sk_x) $t(sk_u) $t(sk_w) $t(sk_l) $n \
        $cols $gates {S 0.2 1.8 G 2.2 3.8} VBN VBN]
    foreach r $sk {
        set ss [dict get $r strips S]
        set gs [dict get $r strips G]
        pudrx_tia_ext $ss [lindex $t(x_skvss) 0] [lindex [dict get $r cols] 0]
        pudrx_tia_tap1 $t(x_skvss) $ss
        pudrx_tia_ext $gs [lindex [dict get $r cols] end] [lindex $t(x_g) 1]
        pudrx_tia_tap1 $t(x_g) $gs
        foreach side {pout pin} {
            set ps [dict get $r pads $side]
            pudrx_tia_ext $ps [lindex $t(x_vbn1) 0] [lindex [dict get $r cols] 0]
            pudrx_tia_tap1 $t(x_vbn1) $ps
        }
        pudrx_tia_ringtie $r l [lindex $ss 0] [lindex $ss 1]
    }
    set sktop [lindex [dict get [lindex $sk end] box] 3]

    # -- inverter N: 60 lvt fingers 5 x 0.25 in one row; drain Y, source VSS, gate G.
    set n $t(n_nf)
    set nr [pudrx_tia_row nfet_01v8_lvt NI$h $t(a_x) $du $t(n_w) $t(n_l) $n \
        [pudrx_tia_alt $n S Y] [pudrx_tia_rep $n G] {S 0.25 2.3 Y 2.7 4.75} G G]
    set ncol [dict get $nr cols]
    pudrx_tia_ext [dict get $nr strips S] [lindex $t(x_vss) 0] [lindex $ncol 0]
    pudrx_tia_tap1 $t(x_vss) [dict get $nr strips S]
    pudrx_tia_ext [dict get $nr strips Y] [lindex $t(x_y) 0] [lindex $ncol 0]
    pudrx_tia_tap1 $t(x_y) [dict get $nr strips Y]
    foreach side {pout pin} {
        pudrx_tia_ext [dict get $nr pads $side] [lindex $t(x_g) 0] [lindex $ncol 0]
        pudrx_tia_tap1 $t(x_g) [dict get $nr pads $side]
    }
    set ss [dict get $nr strips S]
    pudrx_tia_ringtie $nr l [expr {[lindex $ss 0] + 0.1}] [expr {[lindex $ss 1] - 0.1}]

    # -- inverter P: 320 lvt fingers 5 x 0.5 in 4 rows of 80; drain Y, source
    # VDDT, gate G, well VDD. Column B, left of the channel; same finger and
    # strip order as N, so each half's inverter is drawn alike.
    set n $t(p_nf)
    set pr [pudrx_tia_rows $t(p_rows) pfet_01v8_lvt PI$h $t(p_x) $du $t(p_w) $t(p_l) $n \
        [pudrx_tia_alt $n V Y] [pudrx_tia_rep $n G] {V 0.25 2.3 Y 2.7 4.75} G G]
    set ptop 0
    foreach r $pr {
        set c [dict get $r cols]
        pudrx_tia_ext [dict get $r strips V] [lindex $t(x_vddt) 0] [lindex $c 0]
        pudrx_tia_tap1 $t(x_vddt) [dict get $r strips V]
        pudrx_tia_ext [dict get $r strips Y] [lindex $c end] [lindex $t(x_y) 1]
        pudrx_tia_tap1 $t(x_y) [dict get $r strips Y]
        # the gate is led out from the inner pad row only: the outer pad strips
        # would meet F's source strips beside the channel
        pudrx_tia_ext [dict get $r pads pin] [lindex $c end] [lindex $t(x_g) 1]
        pudrx_tia_tap1 $t(x_g) [dict get $r pads pin]
        set ptop [lindex [dict get $r strips V] 1]
    }
    set p0 [lindex $pr 0]

    # -- power-down clamps: CLG (G to VSS), KX (X to VKEEP), KY (Y to VKEEP),
    # gates PD; right of N, each in its own guard ring, tied to N's source strip.
    # Their drains and sources rise in metal1 to N's strips, F's gate bar and
    # the VKEEP line above N; their gates drop to the PD line below.
    set cx [expr {[lindex [dict get $nr box] 2] + 0.53}]
    set cl [pudrx_tia_clamp CLG$h $cx $du $t(clg_w)]
    set kx [pudrx_tia_clamp KX$h [expr {$cx + 2.41}] $du $t(kx_w)]
    set ky [pudrx_tia_clamp KY$h [expr {$cx + 4.82}] $du $t(kx_w)]
    set vk1 [expr {[lindex [dict get $nr box] 3] + 0.4}]
    set vk2 [expr {$vk1 + 0.4}]
    set upd [expr {$du - 0.9}]
    foreach c [list $cl $kx $ky] {
        lassign [dict get $c cols] c0 c1
        set gc [expr {($c0 + $c1) / 2.0}]
        pudrx_tia_r m1 [expr {$gc - 0.145}] [expr {$upd + 0.2}] [expr {$gc + 0.145}] [expr {[dict get $c pin] + 0.115}]
    }
    # CLG: drain to G (N's outer pad strip), source to VSS (N's source strip)
    lassign [dict get $cl cols] c0 c1
    set gs [dict get $nr pads pout]
    set ss [dict get $nr strips S]
    pudrx_tia_ext $gs [lindex $ncol end] [expr {$c0 + 0.2}]
    pudrx_tia_ext $ss [lindex $ncol end] [expr {$cx + 4.82 + 0.6}]
    pudrx_tia_r m1 [expr {$c0 - 0.13}] [dict get $cl d0] [expr {$c0 + 0.13}] [expr {[lindex $gs 1] + 0.03}]
    pudrx_tia_r via1 [expr {$c0 - 0.13}] [expr {[lindex $gs 0] + 0.03}] [expr {$c0 + 0.13}] [expr {[lindex $gs 1] - 0.03}]
    pudrx_tia_r m1 [expr {$c1 - 0.13}] [dict get $cl d0] [expr {$c1 + 0.13}] [expr {[lindex $ss 1] - 0.15}]
    pudrx_tia_r via1 [expr {$c1 - 0.13}] [expr {[lindex $ss 0] + 0.8}] [expr {$c1 + 0.13}] [expr {[lindex $ss 1] - 0.25}]
    foreach {dx w} [list 0 $t(clg_w) 2.41 $t(kx_w) 4.82 $t(kx_w)] {
        pudrx_tia_ringtie [dict create ring [list [expr {$cx + $dx + 0.265}] 0 0 0]] l \
            [expr {[lindex $ss 0] + 0.1}] [expr {$du + $w + 1.79 - 0.265 - 0.2}]
    }
    # KX: drain to X (F row 0's inner pad strip), source to the VKEEP line
    lassign [dict get $kx cols] c0 c1
    set xs [dict get $f0 pads pin]
    pudrx_tia_r m1 [expr {$c0 - 0.13}] [dict get $kx d0] [expr {$c0 + 0.13}] [expr {[lindex $xs 1] - 0.08}]
    pudrx_tia_r m1 [expr {$c1 - 0.13}] [dict get $kx d0] [expr {$c1 + 0.13}] $vk2
    set vkx [expr {$c1 - 0.13}]
    # KY: drain to Y (N's drain strip), source to the VKEEP line
    lassign [dict get $ky cols] c0 c1
    set ys [dict get $nr strips Y]
    pudrx_tia_ext $ys [lindex $ncol end] [expr {$c0 + 0.2}]
    pudrx_tia_r m1 [expr {$c0 - 0.13}] [dict get $ky d0] [expr {$c0 + 0.13}] [expr {[lindex $ys 0] + 1.3}]
    pudrx_tia_r via1 [expr {$c0 - 0.13}] [expr {[lindex $ys 0] + 0.3}] [expr {$c0 + 0.13}] [expr {[lindex $ys 0] + 1.24}]
    pudrx_tia_r m1 [expr {$c1 - 0.13}] [dict get $ky d0] [expr {$c1 + 0.13}] $vk2
    # the VKEEP and PD lines (metal1) out to their trunks
    lassign $t(x_vkeep) kb1 kb2 ka1 ka2 kj
    pudrx_tia_r m1 $vkx $vk1 $ka2 $vk2
    pudrx_tia_tap1 [list $ka1 $ka2] [list $vk1 $vk2]
    set g0 [lindex [dict get $cl cols] 0]
    pudrx_tia_r m1 [expr {$g0 - 0.2}] $upd $pa2 [expr {$upd + 0.4}]
    pudrx_tia_tap1 [list $pa1 $pa2] [list $upd [expr {$upd + 0.4}]]

    # -- feedback resistor R_F (1.41 x 23.9 high-resistance poly), upright at
    # the right edge beside C_F: its axis-side end on FB, its outer end on X.
    set rfc [expr {$t(rf_x) + 1.535}]
    pudrx_tia_place res_high_po_1p41 RF$h $t(rf_x) $t(rf_u) w $t(rf_w) l $t(rf_l)
    set ucr [expr {$t(rf_u) + 14.86}]
    set e [expr {$t(rf_l) / 2.0 + 0.9975}]
    set ufb [expr {$ucr - $e}]
    set ux [expr {$ucr + $e}]
    lassign $t(x_fbp) fb1 fb2
    pudrx_tia_via via1 [expr {$rfc - 0.4}] [expr {$ufb - 0.7}] [expr {$rfc + 0.4}] [expr {$ufb + 0.7}]
    pudrx_tia_r m2 $fb1 [expr {$ufb - 0.76}] [expr {$rfc + 0.46}] [expr {$ufb + 0.76}]
    pudrx_tia_r via2 [expr {$fb1 + 0.15}] [expr {$ufb - 0.6}] [expr {$fb2 - 0.15}] [expr {$ufb + 0.6}]
    pudrx_tia_r m1 [expr {$land7 - 0.2}] [expr {$ux - 0.6}] [expr {$rfc + 0.655}] [expr {$ux + 0.6}]
    pudrx_tia_via via1 [expr {$land7 - 0.14}] [expr {$ux - 0.35}] [expr {$land7 + 0.14}] [expr {$ux + 0.35}]
    pudrx_tia_via via2 [expr {$land7 - 0.14}] [expr {$ux - 0.35}] [expr {$land7 + 0.14}] [expr {$ux + 0.35}]
    pudrx_tia_r mcon [expr {$rfc + 1.185}] [expr {$ucr - 1.0}] [expr {$rfc + 1.355}] [expr {$ucr + 1.0}]
    pudrx_tia_r m1 [expr {$rfc + 1.155}] [expr {$ucr - 1.06}] $t(right) [expr {$ucr + 1.06}]
    # FB trunk (metal3) from the top-plate bar out to the FB pin
    pudrx_tia_r m3 $fb1 [expr {$ugap - 0.45}] $fb2 $t(top)
    pudrx_tia_r via3 [expr {$fb1 + 0.34}] [expr {$ugap - 0.16}] [expr {$fb2 - 0.34}] [expr {$ugap + 0.16}]

    # -- C_F: 8 x 2 MIM units of 30 x 30 over C_BB and the follower (bottom
    # plate X on metal3, top plate FB on metal4); the bottom plates are joined
    # into one metal3 sheet, the top plates by the generator's strips and one
    # metal4 bar in the gap between the two rows, which reaches R_F and the FB pin.
    set cf [pudrx_tia_place cap_mim_m3_1 CF$h $t(mim_x) $um \
        w $t(cf_w) l $t(cf_w) nx $t(cf_nx) ny $t(cf_ny) bconnect 0 tconnect 1]
    set xe [expr {[lindex $xcl end] + $t(cf_w) / 2.0 + 1.66}]
    if {abs([lindex $cf 2] - $xe) > 0.01 || abs([lindex $cf 3] - $um - 2 * $t(cf_w) - 3.2) > 0.01} {
        error "pudrx_tia: C_F array drawn at $cf, not as the via landings assume"
    }
    for {set i 0} {$i < $t(cf_nx) - 1} {incr i} {
        set xx [expr {[lindex $xcl $i] + $t(cf_w) / 2.0}]
        pudrx_tia_r m3 [expr {$xx + 1.66}] [expr {$um + 0.6}] [expr {$xx + 2.86}] [expr {$um + 2 * $t(cf_w) + 2.6}]
    }
    pudrx_tia_r m3 $t(mim_x) [expr {$ugap - 0.6}] $xe [expr {$ugap + 0.6}]
    pudrx_tia_r m4 [expr {$xc0 - 0.5}] [expr {$ugap - 0.3}] [lindex $t(x_fbp) 1] [expr {$ugap + 0.3}]

    # -- wires of the half, by layer
    # metal1 trunks of the channel between columns B and A: Y, G, VSS
    lassign $t(x_y) y1 y2
    lassign $t(x_g) g1 g2
    lassign $t(x_vss) v1 v2
    pudrx_tia_r m1 $y1 22.9 $y2 [expr {$t(top) - 2.0}]
    pudrx_tia_r m1 $g1 [expr {[lindex [dict get $p0 pads pin] 0]}] $g2 [expr {$sktop - 0.3}]
    pudrx_tia_r m1 $v1 [lindex [dict get $nr strips S] 0] $v2 $t(top)
    # VDDT trunk (P's sources) down to the band, and the VBN and sink-VSS trunks
    lassign $t(x_vddt) d1 d2
    pudrx_tia_r m1 $d1 22.45 $d2 $ptop
    pudrx_tia_stack 1 3 [expr {$d1 + 0.1}] 22.6 [expr {$d2 - 0.1}] 23.2
    lassign $t(x_vbn1) b1 b2
    set uv [expr {$sktop + 3.6}]
    pudrx_tia_r m1 $b1 $t(sk_u) $b2 [expr {$uv + 0.6}]
    pudrx_tia_tap1 $t(x_vbn1) [list $uv [expr {$uv + 0.6}]]
    lassign $t(x_skvss) q1 q2
    pudrx_tia_r m1 $q1 $t(sk_u) $q2 [expr {$sktop - 0.3}]
    # metal2: the VBN line, the right-hand trunks PD VKEEP VBN (jog above the
    # band), the Y line to the OUTP pin
    lassign $t(x_vbn) nb1 nb2 na1 na2 nj
    pudrx_tia_r m2 $b1 $uv $na2 [expr {$uv + 0.6}]
    foreach {tr top} [list x_pd [lindex [dict get $sw pads pout] 1] x_vkeep $vk2 x_vbn [expr {$uv + 0.6}]] {
        lassign $t($tr) xb1 xb2 xa1 xa2 uj
        pudrx_tia_r m2 $xb1 0 $xb2 [expr {$uj + 0.6}]
        pudrx_tia_r m2 $xa1 $uj $xb2 [expr {$uj + 0.6}]
        pudrx_tia_r m2 $xa1 $uj $xa2 $top
    }
    lassign $t(x_outp) o1 o2
    set uy [expr {$t(top) - 2.4}]
    pudrx_tia_via via1 [expr {$y1 + 0.05}] $uy [expr {$y2 - 0.05}] [expr {$uy + 0.4}]
    pudrx_tia_r m2 $y1 [expr {$uy - 0.06}] $o2 [expr {$uy + 0.46}]
    pudrx_tia_r via2 [expr {$o1 + 0.2}] $uy [expr {$o2 - 0.2}] [expr {$uy + 0.4}]
    pudrx_tia_r m3 $o1 [expr {$uy - 0.4}] $o2 $t(top)
    # metal3: the input stub from the left edge to the C_F bottom plate (INP/INN pin)
    pudrx_tia_r m3 0 29.0 [expr {$xc0 - 15.1}] 30.2
    # (the trunk runs at least 1.34 um from C_F: INN, inner in the band, steps
    # out to INP's place once INP's trunk has ended)
    lassign $t(x_inp) i1 i2
    if {$s > 0} {
        pudrx_tia_r m3 $i1 0 $i2 30.2
    } else {
        lassign $t(x_inn) j1 j2
        pudrx_tia_r m3 $j1 0 $j2 23.5
        pudrx_tia_r m3 $i1 22.9 $j2 23.5
        pudrx_tia_r m3 $i1 22.9 $i2 30.2
    }
    # the inverter P's well (VDD) to the rail source's guard ring, in metal1
    # (where P's row and RS's row overlap in x)
    set pring [dict get $p0 ring]
    set jx [expr {$t(rs_x) + 0.69}]
    lassign [pudrx_tia_rowdim pfet_01v8 $t(rs_w) $t(rs_l) [expr {$t(rs_nf) + 2}]] rbw rbh rgx rgy
    set ur [expr {-0.265 + 0.265 + $rgy}]
    pudrx_tia_r mcon [expr {$jx + 0.1}] [expr {[lindex $pring 1] - 0.085}] [expr {$jx + 0.5}] [expr {[lindex $pring 1] + 0.085}]
    pudrx_tia_r mcon [expr {$jx + 0.1}] [expr {$ur - 0.085}] [expr {$jx + 0.5}] [expr {$ur + 0.085}]
    pudrx_tia_r m1 $jx [expr {$ur - 0.16}] [expr {$jx + 0.6}] [expr {[lindex $pring 1] + 0.2}]
}

# ---------------------------------------------------------------- the rail
# Rail source RS (100 units of PMOS 20 x 1 on VBP, VDD to VDDT) and the CMFB
# tail MT (8 more units, VDD to TP), in two rows of 54 about the axis with a
# shorted dummy at each end; MT takes the two drain columns each side of a
# row's centre. VDDT decoupling CT (10 NMOS 20 x 20 in inversion) in two rows
# of 5 about the axis, left of RS.
proc pudrx_tia_rail {} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set ctx $t(ct_x)
    set rsx $t(rs_x)
    set n [expr {$t(rs_nf) + 2}]
    set mid [expr {$n / 2}]
    set cols [list V V]
    for {set c 2} {$c < $n} {incr c} {
        if {$c % 2} { lappend cols V } elseif {$c == $mid - 2 || $c == $mid + 2} { lappend cols TP } else { lappend cols D }
    }
    lappend cols V
    set gates [concat V [pudrx_tia_rep $t(rs_nf) VBP] V]
    foreach s {1 -1} {
        set pudrx_tia_s $s
        set h [expr {$s > 0 ? "P" : "N"}]
        # -- rail source and tail
        set rs [pudrx_tia_row pfet_01v8 RS$h $rsx -0.265 $t(rs_w) $t(rs_l) $n $cols $gates \
            {TP 0.45 1.9 V 2.3 10.4 D 10.8 19.6} VBP VBP]
        set c [dict get $rs cols]
        pudrx_tia_ext [dict get $rs strips D] [lindex $t(x_vdl) 0] [lindex $c 0]
        pudrx_tia_tap1 $t(x_vdl) [dict get $rs strips D]
        pudrx_tia_ext [dict get $rs strips V] [lindex $c end] [lindex $t(x_vddl) 1]
        pudrx_tia_tap1 $t(x_vddl) [dict get $rs strips V]
        foreach side {pout pin} {
            pudrx_tia_ext [dict get $rs pads $side] [lindex $c end] [lindex $t(x_vbpl) 1]
            pudrx_tia_tap1 $t(x_vbpl) [dict get $rs pads $side]
        }
        set vs [dict get $rs strips V]
        pudrx_tia_ringtie $rs r [expr {[lindex $vs 0] + 0.2}] [expr {[lindex $vs 1] - 0.2}]
        set x0 [expr {[lindex $c 0] + 0.3}]
        lassign [dict get $rs strips TP] a b
        pudrx_tia_r via2 $x0 [expr {$a + 0.12}] [expr {$x0 + 0.8}] [expr {$b - 0.12}]
        lassign [dict get $rs strips D] a b
        pudrx_tia_r via2 $x0 [expr {$a + 2.5}] [expr {$x0 + 0.8}] [expr {$b - 0.6}]
        # -- VDDT decoupling
        set ct [pudrx_tia_row nfet_01v8 CT$h $ctx -0.265 $t(ct_w) $t(ct_l) $t(ct_nf) \
            [pudrx_tia_rep [expr {$t(ct_nf) + 1}] S] [pudrx_tia_rep $t(ct_nf) D] {S 0.4 19.6} D D]
        set c [dict get $ct cols]
        pudrx_tia_ext [dict get $ct strips S] [lindex $t(x_kvss) 0] [lindex $c 0]
        pudrx_tia_tap1 $t(x_kvss) [dict get $ct strips S]
        foreach side {pout pin} {
            pudrx_tia_ext [dict get $ct pads $side] [lindex $c end] [lindex $t(x_vdl) 1]
            pudrx_tia_tap1 $t(x_vdl) [dict get $ct pads $side]
        }
        set ss [dict get $ct strips S]
        pudrx_tia_ringtie $ct l [expr {[lindex $ss 0] + 0.2}] [expr {[lindex $ss 1] - 0.2}]
        set pudrx_tia(ct$h) $ct
        # -- metal3: TP line (MT drains to the CMFB pair's sources), VDDT line
        # (rail to the inverters' VDDT trunk and the divider)
        lassign [dict get $rs strips TP] a b
        pudrx_tia_r m3 54.0 $a [expr {$x0 + 0.9}] $b
        lassign $t(x_vddt) d1 d2
        pudrx_tia_r m3 [expr {$d1 - 0.2}] 14.0 [expr {$x0 + 0.9}] 20.0
        pudrx_tia_r m3 [expr {$d1 - 0.2}] 14.0 [expr {$d2 + 0.2}] 23.3
    }
    set pudrx_tia_s 1
    # metal1 links across the axis: VDDT (CT gates, RS drains), VBP, VDD (on
    # up to the drain switches), VSS (CT and the CMFB mirror)
    lassign $t(x_vdl) a b
    pudrx_tia_r m1 $a -21.5 $b 21.5
    lassign $t(x_vbpl) a b
    pudrx_tia_r m1 $a -21.5 $b 21.5
    lassign $t(x_vddl) a b
    pudrx_tia_r m1 $a -46.0 $b 46.0
    lassign $t(x_kvss) a b
    pudrx_tia_r m1 $a -21.9 $b 21.9
}

# ---------------------------------------------------------------- CMFB, divider, sense
# Sizes from the parameters m_*, k_*, rd_*, rc_*; the section checks that
# they still fit the band and stops with a message if not. Pair rows: units
# A = M1P (drain INP), B = M1N (drain INN), C = M2 (drain CMN), in blocks of
# eight "C A C B B C A C"; mirror rows: D = KD (CMN), P = KP (INP), N = KN
# (INN), blocks "D P D N N D P D". Each block is its own mirror image, so every
# device's centroid is at the row's centre; the lower row exchanges A with B
# and P with N, so the two rows together are common-centroid in both axes.

# n strips of equal height with gaps of 0.4 over lo..hi: {lo1 hi1 lo2 hi2 ...}.
proc pudrx_tia_split {lo hi n} {
    set h [expr {($hi - $lo - 0.4 * ($n - 1)) / $n}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$lo + $i * ($h + 0.4)}]
        lappend out [expr {round($a * 100) / 100.0}] [expr {round(($a + $h) * 100) / 100.0}]
    }
    return $out
}

# The kit's generator for a high-resistance poly resistor of width w.
proc pudrx_tia_resmodel {w} {
    foreach {ww name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $ww) < 1e-6} { return res_high_po_$name }
    }
    error "pudrx_tia: no res_high_po generator of width $w"
}

proc pudrx_tia_cmfb {} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    foreach {units name} [list $t(m_units) "pair (m_units)" $t(k_units) "mirror (k_units)"] {
        if {$units % 8} { error "pudrx_tia: the $name row takes units in blocks of 8, not $units" }
    }
    set mpat [lrepeat [expr {$t(m_units) / 8}] C A C B B C A C]
    set kpat [lrepeat [expr {$t(k_units) / 8}] D P D N N D P D]
    set mpat [concat {*}$mpat]
    set kpat [concat {*}$kpat]
    lassign [pudrx_tia_rowdim pfet_01v8_lvt $t(m_w) $t(m_l) [expr {2 * $t(m_units) + 2}]] mbw mbh
    lassign [pudrx_tia_rowdim nfet_01v8_lvt $t(k_w) $t(k_l) [expr {2 * $t(k_units) + 2}]] kbw kbh
    set ku [expr {-0.265 + $mbh + 0.475}]
    if {$t(km_x) + $mbw > 52.6} { error "pudrx_tia: the pair row ([format %.2f $mbw] um) runs into the TP link at x = 53" }
    if {$t(km_x) + $kbw > [lindex $t(x_cmn) 0] - 0.2} { error "pudrx_tia: the mirror row ([format %.2f $kbw] um) runs into the CMN trunk" }
    set mstrips [list TP 0.45 1.9 {*}[pudrx_tia_tag {INP INN CMN} [pudrx_tia_split 2.3 [expr {$t(m_w) - 0.3}] 3]]]
    set kstrips [list S 0.3 1.9 {*}[pudrx_tia_tag {INP INN CMN} [pudrx_tia_split 2.3 [expr {$t(k_w) - 0.3}] 3]]]
    foreach s {1 -1} {
        set pudrx_tia_s $s
        set h [expr {$s > 0 ? "P" : "N"}]
        set swap [expr {$s > 0 ? {} : {A B B A P N N P}}]
        # -- pair M1P, M1N, M2 (pfet_01v8_lvt, m_w x m_l a finger, n-well on the
        # tail TP), one row each side of the axis, a shorted dummy at each end
        set cols [list TP TP]
        set gates [list TP]
        foreach u [string map $swap $mpat] {
            lappend cols [dict get {A INP B INN C CMN} $u] TP
            set g [dict get {A VCMT B VCMT C CMS} $u]
            lappend gates $g $g
        }
        lappend cols TP
        lappend gates TP
        set m [pudrx_tia_row pfet_01v8_lvt M$h $t(km_x) -0.265 $t(m_w) $t(m_l) [llength $gates] $cols $gates \
            $mstrips VCMT CMS]
        set c [dict get $m cols]
        foreach {net tr} {INP x_inp INN x_inn} {
            pudrx_tia_ext [dict get $m strips $net] [lindex $t($tr) 0] [lindex $c 0]
            pudrx_tia_tap2 $t($tr) [dict get $m strips $net]
        }
        foreach {side tr} {pout x_vcmt pin x_cms} {
            pudrx_tia_ext [dict get $m pads $side] [lindex $t($tr) 0] [lindex $c 0]
            lassign $t($tr) a b
            pudrx_tia_land [expr {($a + $b) / 2.0}] [dict get $m pads $side]
        }
        pudrx_tia_ext [dict get $m strips CMN] [lindex $c end] [lindex $t(x_cmn) 1]
        pudrx_tia_tap1 $t(x_cmn) [dict get $m strips CMN]
        set tp [dict get $m strips TP]
        pudrx_tia_ext $tp [lindex $c end] 55.5
        pudrx_tia_r via2 54.2 [expr {[lindex $tp 0] + 0.12}] 55.3 [expr {[lindex $tp 1] - 0.12}]
        pudrx_tia_tap1 {53.0 53.6} $tp
        pudrx_tia_ringtie $m r [expr {[lindex $tp 0] + 0.1}] [expr {[lindex $tp 1] - 0.1}]
        # -- mirror KD, KP, KN (nfet_01v8_lvt, k_w x k_l a finger), one row each
        # side of the axis outside the pair, a shorted dummy at each end
        set cols [list S S]
        set gates [list S]
        foreach u [string map $swap $kpat] {
            lappend cols [dict get {D CMN P INP N INN} $u] S
            lappend gates CMN CMN
        }
        lappend cols S
        lappend gates S
        set k [pudrx_tia_row nfet_01v8_lvt K$h $t(km_x) $ku $t(k_w) $t(k_l) [llength $gates] $cols $gates \
            $kstrips CMN CMN]
        set c [dict get $k cols]
        foreach {net tr} {INP x_inp INN x_inn} {
            pudrx_tia_ext [dict get $k strips $net] [lindex $t($tr) 0] [lindex $c 0]
            pudrx_tia_tap2 $t($tr) [dict get $k strips $net]
        }
        set ss [dict get $k strips S]
        pudrx_tia_ext $ss 0.3 [lindex $t(x_kvss) 1]
        pudrx_tia_tap1 {0.3 0.95} $ss
        pudrx_tia_tap1 $t(x_kvss) $ss
        pudrx_tia_ext [dict get $k strips CMN] [lindex $c end] [lindex $t(x_cmn) 1]
        pudrx_tia_tap1 $t(x_cmn) [dict get $k strips CMN]
        foreach side {pout pin} {
            pudrx_tia_ext [dict get $k pads $side] [lindex $c end] [lindex $t(x_cmn) 1]
            pudrx_tia_tap1 $t(x_cmn) [dict get $k pads $side]
        }
        pudrx_tia_ringtie $k l [expr {[lindex $ss 0] + 0.1}] [expr {[lindex $ss 1] - 0.1}]
        set kring [dict get $k ring]

        # -- divider (RDH above, RDL below the axis) and sense resistors (RCP
        # above, RCN below), high-resistance poly laid along x in one line
        # above the mirror row, the divider left, the sense resistor right;
        # each pair is the mirror image about the axis.
        set rdr [expr {$t(rd_w) / 2.0 + 0.565}]
        set rcr [expr {$t(rc_w) / 2.0 + 0.565}]
        # (above the mirror row and the rail's rows, whichever is taller)
        lassign [pudrx_tia_rowdim pfet_01v8 $t(rs_w) $t(rs_l) [expr {$t(rs_nf) + 2}]] rbw rbh rgx rgy
        set ua [expr {max([lindex $kring 3], $rgy) + 0.46 + max($rdr, $rcr)}]
        if {$ua + max($rdr, $rcr) + 0.5 > $t(dev_u)} { error "pudrx_tia: the resistor line (u = [format %.2f $ua]) runs into the inverters" }
        set rdx [expr {$t(km_x) + 0.5 + $t(rd_l) / 2.0 + 2.91}]
        if {$rdx + $t(rd_l) / 2.0 + 2.91 > [lindex $t(x_vddt) 0] - 1.0} { error "pudrx_tia: the divider resistor runs into the VDDT riser" }
        lassign [pudrx_tia_res [pudrx_tia_resmodel $t(rd_w)] RD$h $rdx $ua $t(rd_w) $t(rd_l)] ra rb
        set rcx [expr {134.0 + $t(rc_l) / 2.0 + 2.91}]
        if {$rcx + $t(rc_l) / 2.0 + 2.91 > [lindex $t(x_y) 0] - 2.0} { error "pudrx_tia: the sense resistor runs into the Y trunk" }
        lassign [pudrx_tia_res [pudrx_tia_resmodel $t(rc_w)] RC$h $rcx $ua $t(rc_w) $t(rc_l)] sa sb
        # pads grown to take vias
        foreach xx [list $ra $rb $sa $sb] {
            pudrx_tia_r m1 [expr {$xx - 1.05}] [expr {$ua - 0.275}] [expr {$xx + 1.05}] [expr {$ua + 0.275}]
        }
        # divider middle (VCMT) to its trunk
        pudrx_tia_via via1 [expr {$ra - 0.8}] [expr {$ua - 0.15}] [expr {$ra + 0.8}] [expr {$ua + 0.15}]
        lassign $t(x_vcmt) v1 v2
        pudrx_tia_r m2 $v1 [expr {$ua - 0.21}] [expr {$ra + 0.86}] [expr {$ua + 0.21}]
        pudrx_tia_r via2 [expr {$v1 + 0.1}] [expr {$ua - 0.15}] [expr {$v2 - 0.1}] [expr {$ua + 0.15}]
        # divider top through the switch SD to VDDT (the VDDT riser); bottom
        # through the switch SB to VSS (CT's guard ring); the pull-up PU beside
        # the upper pair row, on its VCMT gate strip
        pudrx_tia_via via1 [expr {$rb - 0.8}] [expr {$ua - 0.15}] [expr {$rb + 0.8}] [expr {$ua + 0.15}]
        if {$s > 0} {
            pudrx_tia_divsw [expr {$rdx + $t(rd_l) / 2.0 + 3.11}] $rb $ua
            pudrx_tia_pullup $m
        } else {
            pudrx_tia_divsb [expr {$rdx + $t(rd_l) / 2.0 + 3.11}] $rb $ua
        }
        # sense middle (CMS) up to the CMS line (metal3, over the divider)
        lassign $t(x_cms) m1x m2x
        pudrx_tia_stack 1 3 [expr {$sa - 0.8}] [expr {$ua - 0.15}] [expr {$sa + 0.8}] [expr {$ua + 0.15}]
        pudrx_tia_r m3 [expr {$sa - 0.9}] [expr {$ua - 0.25}] [expr {$sa + 0.9}] [expr {$ua + 1.3}]
        pudrx_tia_r m3 $m1x [expr {$ua + 0.8}] [expr {$sa + 0.9}] [expr {$ua + 1.3}]
        # sense top on Y
        pudrx_tia_via via1 [expr {$sb - 0.8}] [expr {$ua - 0.15}] [expr {$sb + 0.8}] [expr {$ua + 0.15}]
        lassign $t(x_y) y1 y2
        pudrx_tia_r m2 [expr {$sb - 0.86}] [expr {$ua - 0.21}] $y2 [expr {$ua + 0.21}]
        pudrx_tia_tap1 $t(x_y) [list [expr {$ua - 0.21}] [expr {$ua + 0.21}]]
        # sense resistor's guard ring to CT's (VSS)
        set rx [expr {$sa + 6.0}]
        pudrx_tia_r mcon [expr {$rx - 0.2}] [expr {$ua - $rcr - 0.085}] [expr {$rx + 0.2}] [expr {$ua - $rcr + 0.085}]
        pudrx_tia_ringpad $t(ct$h) o $rx [expr {$ua - $rcr + 0.145}]
        # metal3 trunks of the left channel in this half
        pudrx_tia_r m3 $m1x 0 $m2x [expr {$ua + 1.3}]
        pudrx_tia_r m3 $v1 0 $v2 [expr {$ua + 0.25}]
        set other [expr {$s > 0 ? "x_inn" : "x_inp"}]
        lassign $t($other) o1 o2
        pudrx_tia_r m3 $o1 0 $o2 [expr {[lindex [dict get $k strips [expr {$s > 0 ? "INN" : "INP"}]] 1] + 0.1}]
    }
    set pudrx_tia_s 1
    # metal1 across the axis: TP of the two pair rows, and the CMN link
    pudrx_tia_r m1 53.0 -2.8 53.6 2.8
    lassign $t(x_cmn) a b
    pudrx_tia_r m1 $a -21.9 $b 21.9
}

# The divider's power-down switch SD (pfet_01v8, sd_nf fingers sd_w x sd_l;
# source VDDT, drain the top end of RDH, gate PD, n-well VDD), upper half only,
# turned by 90 degrees with its fingers along x, in the gap between RDH's end
# and the VDDT riser, above CT's guard ring and 1.27 um or more below C_BB's
# n-well (on VSS). The generator gives no ring here (guard 0): its n-well is
# grown over an n+ tap at the right end, which reaches the inverter P's guard
# ring (VDD) in li under the VDDT riser. The gate contacts alternate between
# the fingers' two ends (the kit's dogbones at l = 0.15); a metal1 bar joins
# each end's contacts, a metal1 line over the device joins the bars and rises
# to a metal3 PD line, which runs over the inverter P and column A to the PD
# trunk. Drain columns to RDH's end and source columns to the riser by metal2
# straps across the fingers. x0 is the n-well's left edge; rb, ua RDH's end.
proc pudrx_tia_divsw {x0 rb ua} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set pudrx_tia_s 1
    set w $t(sd_w)
    set nf $t(sd_nf)
    if {$nf % 2} { error "pudrx_tia: the divider switch takes an even number of fingers, not $nf" }
    set u0 [expr {[lindex [dict get $t(ctP) ring] 3] + 0.33}]
    pl_dev pfet_01v8 SDP 0 0 w $w l $t(sd_l) nf $nf m 1 guard 0 topc 1 botc 0
    select cell SDP
    rotate 90
    set bb [pl_bbox SDP]
    select cell SDP
    move to [pudrx_tia_g $x0]um [pudrx_tia_g $u0]um
    select clear
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    # finger pitch across the fingers (0.48 at l = 0.15: contact to gate)
    set p [expr {($bh - 0.65) / $nf}]
    if {abs($bw - $w - 1.0) > 0.006 || $p < $t(sd_l) + 0.29 - 0.006} {
        error "pudrx_tia: the divider switch drawn $bw x $bh, not as its wiring assumes"
    }
    set top [expr {$u0 + $bh}]
    if {$top > $t(dev_u) - 1.27} { error "pudrx_tia: the divider switch's n-well (to u = $top) comes within 1.27 um of C_BB's" }
    # column j (0..nf) and gate k centres, u; diffusion x0+0.5 .. x0+0.5+w
    set c0 [expr {$u0 + 0.325}]
    set xd1 [expr {$x0 + 0.5}]
    set xd2 [expr {$x0 + 0.5 + $w}]
    # drain (the odd columns 1, 3, ...) strap at the left, source (the even
    # columns 0, 2, ..., nf) strap at the right, via1 on each column's metal1
    foreach {first xs} [list 1 [expr {$xd1 + 0.25}] 0 [expr {$xd2 - 0.9}]] {
        set ulo 1e9
        set uhi -1e9
        for {set j $first} {$j <= $nf} {incr j 2} {
            set c [expr {$c0 + $j * $p}]
            pudrx_tia_r m1 [expr {$xs - 0.03}] [expr {$c - 0.13}] [expr {$xs + 0.29}] [expr {$c + 0.13}]
            pudrx_tia_r via1 $xs [expr {$c - 0.13}] [expr {$xs + 0.26}] [expr {$c + 0.13}]
            set ulo [expr {min($ulo, $c - 0.16)}]
            set uhi [expr {max($uhi, $c + 0.16)}]
        }
        pudrx_tia_r m2 [expr {$xs - 0.05}] $ulo [expr {$xs + 0.31}] $uhi
        if {$first} { set xdr $xs } else { set xsr $xs }
    }
    # drain to RDH's end (its metal2 pad), on the resistor line
    pudrx_tia_r m2 [expr {$rb - 0.86}] [expr {$ua - 0.21}] [expr {$xdr + 0.31}] [expr {$ua + 0.21}]
    # source to the VDDT riser's metal2 pad
    lassign $t(x_vddt) d1 d2
    pudrx_tia_r m2 [expr {$xsr - 0.05}] 22.6 [expr {$d2 - 0.04}] 23.2
    # n+ tap at the right end, the n-well grown over it, and li up to the
    # inverter P's guard ring (VDD), which starts at x = p_x + 0.18
    set xt [expr {$x0 + $w + 1.3}]
    pudrx_tia_r nwell $x0 $u0 [expr {$xt + 0.7}] $top
    pudrx_tia_r nsd $xt [expr {$u0 + 0.3}] [expr {$xt + 0.5}] [expr {$top - 0.3}]
    pudrx_tia_r li $xt [expr {$u0 + 0.3}] [expr {$xt + 0.5}] [expr {$top - 0.3}]
    pudrx_tia_r nsc [expr {$xt + 0.165}] [expr {$u0 + 0.5}] [expr {$xt + 0.335}] [expr {$top - 0.5}]
    set xp [expr {$t(p_x) + 0.25}]
    pudrx_tia_r li $xt [expr {$top - 0.6}] [expr {$xp + 0.3}] [expr {$top - 0.3}]
    pudrx_tia_r li $xp [expr {$top - 0.6}] [expr {$xp + 0.3}] [expr {$t(dev_u) + 0.3}]
    # gate: a metal1 bar over each end's contacts (right end: gates 0, 2, ...;
    # left end: 1, 3, ...), joined above the device, up to the PD line
    set ug [expr {$top + 0.6}]
    foreach {xb first} [list [expr {$x0 + 0.065}] 1 [expr {$x0 + $w + 0.705}] 0] {
        set lo [expr {$c0 + ($first + 0.5) * $p - 0.145}]
        pudrx_tia_r m1 $xb $lo [expr {$xb + 0.23}] [expr {$ug + 0.4}]
    }
    set xg2 [expr {$x0 + 0.935 + $w}]
    pudrx_tia_r m1 [expr {$x0 + 0.065}] $ug $xg2 [expr {$ug + 0.4}]
    pudrx_tia_stack 1 3 [expr {$xg2 - 0.52}] [expr {$ug + 0.05}] [expr {$xg2 - 0.22}] [expr {$ug + 0.35}]
    lassign $t(x_pd) pb1 pb2 pa1 pa2
    pudrx_tia_r m3 [expr {$xg2 - 0.59}] [expr {$ug + 0.02}] $pa2 [expr {$ug + 0.42}]
    pudrx_tia_r via2 [expr {$pa1 + 0.16}] [expr {$ug + 0.08}] [expr {$pa2 - 0.16}] [expr {$ug + 0.36}]
}

# The divider's bottom switch SB (nfet_01v8, sb_nf fingers sb_w x sb_l; drain
# RDL's outer end, source VSS, gate VBN), lower half only, turned by 90 degrees
# like SD, in the mirror image of SD's place: between RDL's end and the VDDT
# riser, outside CT's guard ring. Drawn in the cell's own y (s = 1 inside, back
# to -1 on return); u below is the distance from the axis. Column j (0..nf,
# from the bottom) is a drain for odd j, a source for even j; the middle drain
# column lies on the resistor line. Gate contacts alternate between the ends
# (the kit's dogbones at l = 0.15): even gates at the right end, odd gates at
# the left; a metal1 bar joins each end's contacts below the device (away from
# the axis) and rises by a via stack to a metal3 VBN line, which runs in the
# mirror image of SD's PD line to the VBN trunk's jog. Drains to RDL's end by a
# metal2 strap, sources by a metal2 strap and metal1 up to CT's guard ring.
# x0 is the device's left edge; rb, ua RDL's end.
proc pudrx_tia_divsb {x0 rb ua} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set pudrx_tia_s 1
    set w $t(sb_w)
    set nf $t(sb_nf)
    if {$nf % 2} { error "pudrx_tia: the divider's bottom switch takes an even number of fingers, not $nf" }
    set bh [expr {0.29 + 0.48 * $nf}]
    # the device's bottom (outer) edge, so that its middle column is on the resistor line
    set y0 [expr {-$ua - $bh / 2.0}]
    pl_dev nfet_01v8 SBN 0 0 w $w l $t(sb_l) nf $nf m 1 guard 0 topc 1 botc 0
    select cell SBN
    rotate 90
    set bb [pl_bbox SBN]
    select cell SBN
    move to [pudrx_tia_g $x0]um [pudrx_tia_g $y0]um
    select clear
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set gh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {abs($bw - $w - 0.88) > 0.006 || abs($gh - $bh) > 0.006} {
        error "pudrx_tia: the divider's bottom switch drawn $bw x $gh, not as its wiring assumes"
    }
    set ring [dict get $t(ctN) ring]
    if {-($y0 + $bh) < [lindex $ring 3] + 0.8} { error "pudrx_tia: the divider's bottom switch comes within 0.8 um of CT's guard ring" }
    if {-$y0 > $t(dev_u) - 0.6} { error "pudrx_tia: the divider's bottom switch comes within 0.6 um of C_BB's n-well" }
    set c0 [expr {$y0 + 0.145}]
    set xd1 [expr {$x0 + 0.44}]
    set xd2 [expr {$xd1 + $w}]
    # drains (odd columns) strapped at the left, sources (even) at the right
    foreach {first xs} [list 1 [expr {$xd1 + 0.25}] 0 [expr {$xd2 - 0.9}]] {
        set ylo 1e9
        set yhi -1e9
        for {set j $first} {$j <= $nf} {incr j 2} {
            set c [expr {$c0 + $j * 0.48}]
            pudrx_tia_r m1 [expr {$xs - 0.03}] [expr {$c - 0.13}] [expr {$xs + 0.29}] [expr {$c + 0.13}]
            pudrx_tia_r via1 $xs [expr {$c - 0.13}] [expr {$xs + 0.26}] [expr {$c + 0.13}]
            set ylo [expr {min($ylo, $c - 0.16)}]
            set yhi [expr {max($yhi, $c + 0.16)}]
        }
        pudrx_tia_r m2 [expr {$xs - 0.05}] $ylo [expr {$xs + 0.31}] $yhi
        if {$first} { set xdr $xs }
    }
    # drain to RDL's end (its metal2 pad), on the resistor line
    pudrx_tia_r m2 [expr {$rb - 0.86}] [expr {-$ua - 0.21}] [expr {$xdr + 0.31}] [expr {-$ua + 0.21}]
    # sources: the column nearest the axis up to CT's guard ring (VSS) in metal1
    set yr [expr {-[lindex $ring 3]}]
    set xv [expr {$x0 + 0.44 + $w / 2.0}]
    set ctop [expr {$c0 + $nf * 0.48}]
    pudrx_tia_r mcon [expr {$xv - 0.2}] [expr {$yr - 0.085}] [expr {$xv + 0.2}] [expr {$yr + 0.085}]
    pudrx_tia_r m1 [expr {$xv - 0.26}] [expr {$ctop - 0.1}] [expr {$xv + 0.26}] [expr {$yr + 0.115}]
    # gate: a metal1 bar at each end over its contacts, down to a metal1 row
    # below the device, and a via stack up to the VBN line (metal3)
    set yg [expr {-25.47}]
    set ylo [expr {$y0 - 0.6}]
    if {$ylo < $yg + 0.4} { set yg [expr {$ylo - 0.4}] }
    set xg1 [expr {$x0 + 0.05}]
    set xg2 [expr {$x0 + $w + 0.83}]
    pudrx_tia_r m1 $xg1 $yg [expr {$xg1 + 0.23}] [expr {$y0 + 1.01}]
    pudrx_tia_r m1 [expr {$xg2 - 0.23}] $yg $xg2 [expr {$y0 + 0.53}]
    pudrx_tia_r m1 $xg1 $yg $xg2 [expr {$yg + 0.4}]
    pudrx_tia_stack 1 3 [expr {$xg2 - 0.52}] [expr {$yg + 0.05}] [expr {$xg2 - 0.22}] [expr {$yg + 0.35}]
    lassign $t(x_vbn) nb1 nb2 na1 na2
    pudrx_tia_r m3 [expr {$xg2 - 0.59}] [expr {$yg - 0.02}] $na2 [expr {$yg + 0.42}]
    pudrx_tia_r via2 [expr {$na1 + 0.16}] [expr {$yg + 0.06}] [expr {$na2 - 0.16}] [expr {$yg + 0.34}]
    set pudrx_tia_s -1
}

# The divider's pull-up PU (nfet_01v8, pu_w x pu_l, one finger, gate contact
# below): drain VDD, source VCMT, gate PD, in the free part of the band right of
# the upper pair row (m, its row dict), whose outer pad strip (VCMT, metal2) is
# extended to it. PD and VDD come from their right-edge pins on two metal4 lines
# across the band (nothing else of the block is on metal4 there), each dropped
# to metal1 by a via stack beside the device.
proc pudrx_tia_pullup {m} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set pudrx_tia_s 1
    set px $t(pu_x)
    set py $t(pu_y)
    set box [pl_dev nfet_01v8 PUP $px $py w $t(pu_w) l $t(pu_l) nf 1 m 1 guard 0 topc 0 botc 1]
    if {abs([lindex $box 2] - $px - $t(pu_w) - 0.31) > 0.006 || abs([lindex $box 3] - $py - 0.99) > 0.006} {
        error "pudrx_tia: the pull-up drawn at $box, not as its wiring assumes"
    }
    set d1 [expr {$py + 0.44}]
    set d2 [expr {$py + 0.44 + $t(pu_w)}]
    set xr [expr {$px + $t(pu_w) + 0.05}]
    # source (left column) to VCMT: metal1 left and up to the pair row's outer
    # pad strip, carried on in metal2
    lassign [dict get $m pads pout] a b
    set xp [dict get $m cols]
    set xv [expr {$px - 1.0}]
    pudrx_tia_r m2 [expr {[lindex $xp end] + 0.1}] $a [expr {$xv + 0.4}] $b
    pudrx_tia_via via1 [expr {$xv + 0.06}] [expr {$a + 0.03}] [expr {$xv + 0.32}] [expr {$b - 0.03}]
    pudrx_tia_r m1 $xv [expr {$d1 + 0.06}] [expr {$px + 0.26}] [expr {$d1 + 0.36}]
    pudrx_tia_r m1 $xv [expr {$d1 + 0.06}] [expr {$xv + 0.38}] [expr {$b + 0.03}]
    # gate (pad below the diffusion) down to the PD stack
    set ypd [expr {$py - 1.1}]
    pudrx_tia_r m1 [expr {$px + 0.22}] [expr {$ypd + 0.2}] [expr {$px + 0.51}] [expr {$py + 0.28}]
    pudrx_tia_stack 1 4 [expr {$px + 0.16}] $ypd [expr {$px + 0.56}] [expr {$ypd + 0.4}]
    # drain (right column) right and up to the VDD stack
    set xd [expr {$px + 1.3}]
    set yvd [expr {$py + 2.1}]
    pudrx_tia_r m1 [expr {$px + 0.47}] [expr {$d1 + 0.06}] [expr {$xd + 0.46}] [expr {$d1 + 0.36}]
    pudrx_tia_r m1 [expr {$xd - 0.06}] [expr {$d1 + 0.06}] [expr {$xd + 0.46}] [expr {$yvd + 0.46}]
    pudrx_tia_stack 1 4 $xd $yvd [expr {$xd + 0.4}] [expr {$yvd + 0.4}]
    # metal4 lines to the right-edge pins: PD (pin at y 2.4 .. 3.6, jog down to
    # it at the edge) and VDD (pin at y 7 .. 12)
    set xe1 [expr {$t(right) - 3.5}]
    set xe2 [expr {$t(right) - 2.3}]
    pudrx_tia_r m4 [expr {$px + 0.09}] [expr {$ypd - 0.1}] [expr {$xe1 + 0.5}] [expr {$ypd + 0.5}]
    pudrx_tia_r m4 $xe1 2.6 [expr {$xe1 + 0.5}] [expr {$ypd + 0.5}]
    pudrx_tia_via via3 [expr {$xe1 + 0.09}] 2.84 [expr {$xe1 + 0.41}] 3.16
    pudrx_tia_r m4 [expr {$xd - 0.07}] [expr {$yvd - 0.1}] [expr {$xe2 + 0.5}] [expr {$yvd + 0.5}]
    pudrx_tia_via via3 [expr {$xe2 + 0.09}] [expr {$yvd + 0.04}] [expr {$xe2 + 0.41}] [expr {$yvd + 0.36}]
    if {$yvd - 0.1 < 7.07 || $ypd + 0.5 > 7.0 - 0.3 || $ypd - 0.1 < 2.73 + 0.3} {
        error "pudrx_tia: the pull-up's via stacks do not fit between the TP line and the VDD pin"
    }
}

# Pair a list of names with a flat list of ranges: {n1 lo1 hi1 n2 lo2 hi2 ...}.
proc pudrx_tia_tag {names ranges} {
    set out {}
    foreach n $names {lo hi} $ranges { lappend out $n $lo $hi }
    return $out
}

# ---------------------------------------------------------------- edges
# p+ guard ring on VSS round the block (its metal1 is the VSS rail), and the pins.
proc pudrx_tia_edges {} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    set pudrx_tia_s 1
    set W $t(right)
    set H $t(top)
    set r $t(ring)
    foreach {x1 y1 x2 y2} [list 0 -$H $r $H [expr {$W - $r}] -$H $W $H 0 -$H $W [expr {-$H + $r}] 0 [expr {$H - $r}] $W $H] {
        pl_rect m1 $x1 $y1 $x2 $y2
    }
    # tap diffusion, contacts and li on the ring's centre line (0.55 in)
    set a 0.3
    set b 0.8
    foreach {x1 y1 x2 y2} [list $a [expr {-$H + $a}] $b [expr {$H - $a}] \
                               [expr {$W - $b}] [expr {-$H + $a}] [expr {$W - $a}] [expr {$H - $a}] \
                               $a [expr {-$H + $a}] [expr {$W - $a}] [expr {-$H + $b}] \
                               $a [expr {$H - $b}] [expr {$W - $a}] [expr {$H - $a}]] {
        pl_rect psd $x1 $y1 $x2 $y2
        pl_rect li $x1 $y1 $x2 $y2
    }
    set a 0.465
    set b 0.635
    foreach {x1 y1 x2 y2} [list $a [expr {-$H + 1.0}] $b [expr {$H - 1.0}] \
                               [expr {$W - $b}] [expr {-$H + 1.0}] [expr {$W - $a}] [expr {$H - 1.0}] \
                               1.0 [expr {-$H + $a}] [expr {$W - 1.0}] [expr {-$H + $b}] \
                               1.0 [expr {$H - $b}] [expr {$W - 1.0}] [expr {$H - $a}]] {
        pl_rect psc $x1 $y1 $x2 $y2
        pl_rect mcon $x1 $y1 $x2 $y2
    }
    # right-edge pins: metal3 from the edge to each line's via
    foreach {net x1 x2 y1 y2} [list \
            VBP [lindex $t(x_vbpl) 0] [lindex $t(x_vbpl) 1] -0.6 0.6 \
            PD [lindex $t(x_pd) 0] [lindex $t(x_pd) 1] 2.4 3.6 \
            VKEEP [lindex $t(x_vkeep) 0] [lindex $t(x_vkeep) 1] -3.6 -2.4 \
            VBN [lindex $t(x_vbn) 0] [lindex $t(x_vbn) 1] -6.0 -4.8] {
        pl_rect m3 [expr {$x1 - 0.1}] $y1 $W $y2
        pl_rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.15}] [expr {$x2 - 0.1}] [expr {$y2 - 0.15}]
        pl_rect m2 $x1 $y1 $x2 $y2
        set pudrx_tia(pin_$net) [list $x1 $y1 $W $y2]
    }
    lassign $t(x_vbpl) x1 x2
    pl_rect via1 [expr {$x1 + 0.1}] -0.45 [expr {$x2 - 0.1}] 0.45
    lassign $t(x_vddl) x1 x2
    pl_rect m3 [expr {$x1 - 0.1}] 7.0 $W 12.0
    pl_rect m2 $x1 7.0 $x2 12.0
    pl_rect via2 [expr {$x1 + 0.15}] 7.2 [expr {$x2 - 0.15}] 11.8
    pl_rect via1 [expr {$x1 + 0.15}] 7.2 [expr {$x2 - 0.15}] 11.8
    set pudrx_tia(pin_VDD) [list [expr {$x1 - 0.1}] 7.0 $W 12.0]
    set x1 [expr {$W - $r + 0.1}]
    pl_rect m3 [expr {$x1 - 0.2}] -12.0 $W -7.0
    pl_rect m2 $x1 -12.0 [expr {$W - 0.05}] -7.0
    pl_rect via2 [expr {$x1 + 0.15}] -11.8 [expr {$W - 0.2}] -7.2
    pl_rect via1 [expr {$x1 + 0.15}] -11.8 [expr {$W - 0.2}] -7.2
    set pudrx_tia(pin_VSS) [list [expr {$x1 - 0.2}] -12.0 $W -7.0]
}

# ---------------------------------------------------------------- the cell
proc pudrx_tia_draw {} {
    global pudrx_tia pudrx_tia_s
    upvar #0 pudrx_tia t
    load pudrx_tia -silent
    select top cell
    foreach s {1 -1} { pudrx_tia_half $s }
    pudrx_tia_rail
    pudrx_tia_cmfb
    pudrx_tia_edges
    # ports, in the order of the subcircuit's line
    set H $t(top)
    set W $t(right)
    lassign $t(x_outp) o1 o2
    lassign $t(x_fbp) f1 f2
    set i 1
    foreach {net layer x1 y1 x2 y2} [list \
            INP m3 0 29.0 1.0 30.2 \
            INN m3 0 -30.2 1.0 -29.0 \
            OUTP m3 $o1 [expr {$H - 1.0}] $o2 $H \
            OUTN m3 $o1 -$H $o2 [expr {-$H + 1.0}] \
            FBP m3 $f1 [expr {$H - 1.0}] $f2 $H \
            FBN m3 $f1 -$H $f2 [expr {-$H + 1.0}]] {
        pl_port $net $i $layer $x1 $y1 $x2 $y2
        incr i
    }
    foreach net {VBP VBN VKEEP PD VDD VSS} {
        lassign $t(pin_$net) x1 y1 x2 y2
        pl_port $net $i m3 [expr {$x2 - 1.0}] $y1 $x2 $y2
        incr i
    }
    select top cell
}
