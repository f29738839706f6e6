# pudrx_bias: the bias block of pudrx (reference, start-up, VBN, replica loop,
# replica TIA half, keeper and RF hold switch), drawn in Magic from the kit's
# device generators and wired here by hand (circuits/pudrx_bias.spice, subckt
# pudrx_bias). Units: um; x grows to the right, y up; one generator finger is one
# finger of the schematic (w below is one finger's width).
#
# Floorplan, 132.2 x 178.0 um (the height is that of the 167 um resistor stripes):
#
#  y=178 +-- p+ guard ring (VSS) ------------ RF (top edge) ---------------+---+
#        | keeper: weak sinks, lvt   | loop PMOS: op-amp | reference PMOS: | r |
#        | stack, native follower,   | load A B B A, rail| op-amp load, MOS| e |
#        | hold switch, RF clamp and | copies, cascode   | cap, start-up   | s |
#        | its switch, PMOS mirror   | copy, pre-charge, | PMOS, mirror    | i |
#        | replica PMOS (VDDR)       | power-down PMOS   | xr1..xr3        | s |
#  y~88  | channel: metal2 rails and tracks VSS VDDR pg rn PD pdb VDD  | t |
#        | replica NMOS              | loop NMOS: op-amp | op-amp pair,    | o |
#        |                           | pair, tail,       | ICORE sink,     | r |
#        | (free: x 1..44, y 1..68)  | booster, VBN      | start-up NMOS,  | s |
#        |                           | diode and gates   | PNP array 5 x 5 |   |
#  y=0   +--------------------------------------------------------------+---+
#        x=0                         45                  86                  132.2
#  Left edge (toward the TIA), near the middle: VBN (y 81.3), PD (88.4), VKEEP
#  (90.2), VBP (94.2). Right edge: VSS (12.2), IREF (36), VDDR (58.2), ICORE
#  (78), VDD (120.2). Top edge: RF (x 24.8).
#
# Wiring: li and metal1 inside the devices; metal2 runs along x, metal3 along y
# (vias only where a net changes layer); every group of devices sits in its own
# tap ring (p+ on VSS around NMOS, n+ on the well's net around PMOS), whose
# metal1 is the group's supply rail; the rails meet the channel's rails.
#
# Matching drawn here (details at each device):
# - PNPs: 5 x 5 units, Q1 at the centre, Q2's eight units around it (common
#   centroid), an outer ring of dummies in which the start-up's sense PNP sits;
# - R_C (both nodes) and R_P: straight stripes of w = 0.69 side by side in one
#   column, same orientation, dummy stripes outside;
# - reference mirror xr1..xr3: one finger each, same orientation, one pitch,
#   a dummy at each end; op-amp pairs (xroa/xrob, xloa/xlob) and the reference
#   load (xrla/xrlb): two fingers with a shared source, a dummy at each end;
#   loop load xlla/xllb: A B B A (common centroid), a dummy at each end;
# - replica: the TIA's unit devices (follower, inverter N and P, sink and
#   rail-source units) in the TIA's orientation, fingers vertical.

# ---------------------------------------------------------------- parameters
# The outline, the columns' left edges (loop XL, reference XR) and the y of the
# channel's metal2 rails and tracks. Device sizes are written at each device.
namespace eval pudrx_bias {
    variable ox 0.0
    variable oy 0.0
    variable H 178.0
    variable W 132.2
    variable XL 45.0
    variable XR 86.0
    variable y_vss 84.8
    variable y_vddr 86.0
    variable y_pg 86.8
    variable y_rn 87.6
    variable y_pd 88.4
    variable y_pdb 89.2
    variable y_vdd 91.4
}

# ---------------------------------------------------------------- helpers
# Origin of the section being drawn: every coordinate below is relative to it.
proc pudrx_bias_origin {x y} {
    set ::pudrx_bias::ox $x
    set ::pudrx_bias::oy $y
}

# Snap to Magic's 5 nm grid.
proc pudrx_bias_g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# A rectangle of a layer, corners in any order, relative to the origin.
proc pudrx_bias_rect {layer x1 y1 x2 y2} {
    set ox $::pudrx_bias::ox
    set oy $::pudrx_bias::oy
    set xa [pudrx_bias_g [expr {min($x1, $x2) + $ox}]]
    set xb [pudrx_bias_g [expr {max($x1, $x2) + $ox}]]
    set ya [pudrx_bias_g [expr {min($y1, $y2) + $oy}]]
    set yb [pudrx_bias_g [expr {max($y1, $y2) + $oy}]]
    pl_rect $layer $xa $ya $xb $yb
}

# A via centred at (x, y) with its metal pads: mcon (li-m1), v1 (m1-m2), v2 (m2-m3).
proc pudrx_bias_via {type x y} {
    switch $type {
        mcon {
            pudrx_bias_rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            pudrx_bias_rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
            pudrx_bias_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        v1 {
            pudrx_bias_rect m1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
            pudrx_bias_rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
            pudrx_bias_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        v2 {
            pudrx_bias_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            pudrx_bias_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            pudrx_bias_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
}

# Horizontal and vertical wires on a layer, centre line and width; ends are
# extended by half the width so that they cover the pads they meet.
proc pudrx_bias_h {layer y x1 x2 {w 0.28}} {
    set h [expr {$w / 2.0}]
    pudrx_bias_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc pudrx_bias_v {layer x y1 y2 {w 0.28}} {
    set h [expr {$w / 2.0}]
    pudrx_bias_rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# One MOS from the kit's generator, both gate contacts drawn, no ring of its
# own (guard 0, except where asked: the native device keeps its thick-oxide
# ring), placed with its centre at (cx, cy). w is one finger's width. Returns
# its geometry, relative to the origin:
#   c   x of the source/drain contacts, k = 0..nf (even k left of finger k)
#   f   x of the finger (gate) centres
#   top bot   y of the gate-contact rows; ylo yhi the channel's edges
#   pw  half width of one gate contact's metal1
#   gt  fingers with a top contact (the rest have a bottom one)
#   bb  bounding box
proc pudrx_bias_mos {name model cx cy w l nf {guard 0}} {
    set gen sky130::sky130_fd_pr__$model
    set p [dict merge [${gen}_defaults] [list w $w l $l nf $nf guard $guard topc 1 botc 1]]
    box 0 0 0 0
    magic::gencell $gen $name {*}$p
    set b [pl_bbox $name]
    set ox $::pudrx_bias::ox
    set oy $::pudrx_bias::oy
    set llx [pudrx_bias_g [expr {$cx + $ox - ([lindex $b 2] - [lindex $b 0]) / 2.0}]]
    set lly [pudrx_bias_g [expr {$cy + $oy - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]
    select cell $name
    move to ${llx}um ${lly}um
    select clear
    set b [pl_bbox $name]
    set pitch [expr {$l + 0.29}]
    set c {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend c [pudrx_bias_g [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
    }
    set f {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend f [pudrx_bias_g [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]]
    }
    set g2p [expr {[string match p* $model] ? 0.32 : 0.275}]
    set gt {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$nf == 1 || $l >= 0.26 || $k % 2 == 1} { lappend gt $k }
    }
    set pw [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    # short channels: widen each gate contact's metal1 to the minimum area
    if {$pw < 0.19} {
        for {set k 0} {$k < $nf} {incr k} {
            set x [lindex $f $k]
            set ys {}
            if {[lsearch $gt $k] >= 0} { lappend ys [expr {$cy + $w / 2.0 + $g2p}] }
            if {$nf == 1 || $l >= 0.26 || $k % 2 == 0} { lappend ys [expr {$cy - $w / 2.0 - $g2p}] }
            foreach y $ys {
                pudrx_bias_rect m1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
            }
        }
    }
    return [dict create c $c f $f ylo [pudrx_bias_g [expr {$cy - $w / 2.0}]] \
        yhi [pudrx_bias_g [expr {$cy + $w / 2.0}]] \
        top [pudrx_bias_g [expr {$cy + $w / 2.0 + $g2p}]] \
        bot [pudrx_bias_g [expr {$cy - $w / 2.0 - $g2p}]] \
        pw $pw gt $gt nf $nf \
        bb [list [expr {[lindex $b 0] - $ox}] [expr {[lindex $b 1] - $oy}] \
                 [expr {[lindex $b 2] - $ox}] [expr {[lindex $b 3] - $oy}]]]
}

# A closed tap ring: diffusion of width wd centred on the rectangle's outline,
# with a contact strip and local interconnect over its whole length; with
# m1 = 1 also a metal1 ring over it (the supply rail of the group inside).
# type ptap (p+ to VSS), ntap (n+ in n-well), mvptap (thick-oxide p+).
proc pudrx_bias_ring {type x1 y1 x2 y2 {m1 0} {wd 0.41}} {
    switch $type {
        ptap   { set d psd;   set c psc }
        ntap   { set d nsd;   set c nsc }
        mvptap { set d mvpsd; set c mvpsc }
    }
    set h [expr {$wd / 2.0}]
    set sides [list $x1 $y1 $x2 $y1 h  $x1 $y2 $x2 $y2 h  $x1 $y1 $x1 $y2 v  $x2 $y1 $x2 $y2 v]
    foreach {a b e f o} $sides {
        pudrx_bias_rect $d [expr {$a - $h}] [expr {$b - $h}] [expr {$e + $h}] [expr {$f + $h}]
        pudrx_bias_rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$e + 0.085}] [expr {$f + 0.085}]
        if {$o eq "h"} {
            pudrx_bias_rect $c [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$e - 0.3}] [expr {$f + 0.085}]
        } else {
            pudrx_bias_rect $c [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$e + 0.085}] [expr {$f - 0.3}]
        }
        if {$m1} {
            pudrx_bias_rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$e + 0.2}] [expr {$f + 0.2}]
            if {$o eq "h"} {
                pudrx_bias_rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$e - 0.4}] [expr {$f + 0.085}]
            } else {
                pudrx_bias_rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$e + 0.085}] [expr {$f - 0.4}]
            }
        }
    }
}

# A straight tap strip (horizontal or vertical), like one side of a ring.
proc pudrx_bias_strip {type x1 y1 x2 y2 {wd 0.41}} {
    switch $type {
        ptap { set d psd; set c psc }
        ntap { set d nsd; set c nsc }
    }
    set h [expr {$wd / 2.0}]
    pudrx_bias_rect $d [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    pudrx_bias_rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$y1 == $y2} {
        pudrx_bias_rect $c [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    } else {
        pudrx_bias_rect $c [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

# A strap: via1 on the contacts ks of a device and a metal2 wire through them at
# y, optionally carried on to x (a wire end of its own).
proc pudrx_bias_sd {dev y ks {to {}}} {
    set xs {}
    foreach k $ks {
        set x [lindex [dict get $dev c] $k]
        pudrx_bias_via v1 $x $y
        lappend xs $x
    }
    if {$to ne {}} { lappend xs $to }
    pudrx_bias_h m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# A gate strip: metal1 over the gate contacts of the fingers fs (default all
# that have one) on the top or bottom row, carried on to x1/x2 where given.
proc pudrx_bias_gate {dev side {fs {}} {x1 {}} {x2 {}}} {
    set f [dict get $dev f]
    if {$fs eq {}} {
        if {$side eq "top"} { set fs [dict get $dev gt] } else {
            set fs {}
            for {set k 0} {$k < [dict get $dev nf]} {incr k} {
                if {[lsearch [dict get $dev gt] $k] < 0 || [llength [dict get $dev gt]] == [dict get $dev nf]} { lappend fs $k }
            }
        }
    }
    set pw [dict get $dev pw]
    set a [expr {[lindex $f [lindex $fs 0]] - $pw}]
    set b [expr {[lindex $f [lindex $fs end]] + $pw}]
    if {$x1 ne {}} { set a [expr {min($a, $x1 - 0.115)}] }
    if {$x2 ne {}} { set b [expr {max($b, $x2 + 0.115)}] }
    set y [dict get $dev $side]
    pudrx_bias_rect m1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
}

# Stacked vias from metal1 up to metal3 (v12) or from metal2 to metal3 (v2).
proc pudrx_bias_up {x y} {
    pudrx_bias_via v1 $x $y
    pudrx_bias_via v2 $x $y
}

# Via stack at (x, y1) from metal1 to metal3, a metal3 line to y2 and a via2
# onto the metal2 rail there.
proc pudrx_bias_tie {x y1 y2} {
    pudrx_bias_up $x $y1
    pudrx_bias_v m3 $x $y1 $y2 0.4
    pudrx_bias_via v2 $x $y2
}

# nx resistor stripes (res_high_po, w=0.69, length l) side by side, vertical,
# the lower-left corner of the first stripe's end contact at (x, y).
proc pudrx_bias_res {name x y l nx} {
    pl_dev res_high_po_0p69 $name [pudrx_bias_g [expr {$x + $::pudrx_bias::ox}]] \
        [pudrx_bias_g [expr {$y + $::pudrx_bias::oy}]] w 0.69 l $l nx $nx guard 0
}

# One end of a small device reached from outside: a metal1 stub from the end
# contact k (0 or nf) out by 0.6 um at height y, and a via1 there; returns x.
proc pudrx_bias_stub {dev k y} {
    set c [dict get $dev c]
    set x [lindex $c $k]
    set out [expr {$k == 0 ? $x - 0.6 : $x + 0.6}]
    pudrx_bias_rect m1 [expr {min($x, $out) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $out) + 0.115}] [expr {$y + 0.115}]
    pudrx_bias_via v1 $out $y
    return $out
}

# A dummy MOS: gate contacts, source and drain joined by metal1 over its top.
proc pudrx_bias_short {dev} {
    set c [dict get $dev c]
    pudrx_bias_rect m1 [expr {[lindex $c 0] - 0.115}] [expr {[dict get $dev yhi] - 0.3}] \
        [expr {[lindex $c end] + 0.115}] [expr {[dict get $dev top] + 0.115}]
}

# A PNP unit (the kit's fixed cell, 6.70 um square, units stepped 6.44 um so
# that neighbouring collector rings overlap) with its lower-left corner at
# (x, y). Base and collector are both VSS: local interconnect joins the base
# ring to the collector ring. A dummy (dummy = 1) has its emitter tied to
# them too, so that it is a shorted device.
proc pudrx_bias_pnp {name x y {dummy 0}} {
    set ox $::pudrx_bias::ox
    set oy $::pudrx_bias::oy
    pl_dev pnp_05v5_W3p40L3p40 $name [pudrx_bias_g [expr {$x + $ox}]] [pudrx_bias_g [expr {$y + $oy}]]
    pudrx_bias_rect li [expr {$x + 0.3}] [expr {$y + 3.0}] [expr {$x + 1.1}] [expr {$y + 3.7}]
    if {$dummy} {
        pudrx_bias_via mcon [expr {$x + 1.125}] [expr {$y + 3.35}]
        pudrx_bias_rect m1 [expr {$x + 1.0}] [expr {$y + 3.2}] [expr {$x + 1.9}] [expr {$y + 3.5}]
    }
}

# ---------------------------------------------------------------- reference and start-up
# Column at x0: below the channel the PNP array, the op-amp pair and the
# small NMOS; above it the op-amp load, the compensation capacitor, the
# start-up's PMOS and the mirror; the resistors in a full-height column at
# the right.
proc pudrx_bias_reference {x0} {
    set H $::pudrx_bias::H
    pudrx_bias_origin $x0 0

    # -- PNP array, 5 x 5 units at the kit's array pitch (6.44 um): Q1 at the
    # centre, Q2's eight units around it (common centroid, dV_BE = V_T ln 8),
    # an outer ring of dummies in which the start-up's sense PNP xsqs takes
    # the top middle place (beside the 3 x 3 core, next to the comparator).
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set x [expr {2.0 + 6.44 * $i}]
            set y [expr {2.0 + 6.44 * $j}]
            if {$i == 2 && $j == 2} {
                pudrx_bias_pnp xq1 $x $y
            } elseif {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3} {
                pudrx_bias_pnp xq2_${i}${j} $x $y
            } elseif {$i == 2 && $j == 4} {
                pudrx_bias_pnp xsqs $x $y
            } else {
                pudrx_bias_pnp xqd_${i}${j} $x $y 1
            }
        }
    }
    # collectors to the block's VSS ring below
    foreach i {0 1 2 3 4} {
        set x [expr {2.4 + 6.44 * $i}]
        pudrx_bias_via mcon $x 2.38
        pudrx_bias_v m1 $x 0.4 2.38 0.3
    }
    # Q2 emitters (re): rows 1 and 3 in metal2, joined by two metal3 lines
    foreach y {11.79 24.67} {
        foreach x {11.79 18.23 24.67} { pudrx_bias_via v1 $x $y }
        pudrx_bias_h m2 $y 10.99 25.47
    }
    foreach x {11.79 24.67} { pudrx_bias_via v1 $x 19.03 }
    pudrx_bias_h m2 19.03 10.99 11.79
    pudrx_bias_h m2 19.03 24.67 25.47
    pudrx_bias_v m3 10.99 11.79 24.67 0.4
    pudrx_bias_v m3 25.47 2.6 24.67 0.4
    foreach y {11.79 19.03 24.67} {
        pudrx_bias_via v2 10.99 $y
        pudrx_bias_via v2 25.47 $y
    }

    # -- resistors: one straight stripe each, vertical, w = 0.69, hot ends at
    # the bottom. R_CA and R_CB side by side between two dummy stripes (same
    # length, same surroundings on both); R_P in the next lane beside them
    # with a dummy of its own. One stripe per resistor: a split would add the
    # head resistance of every extra end.
    # Lanes (x of the stripes' centres, pitch 1.17 um: w + the kit's 0.48 um):
    # 38.5 dummy, 39.67 R_CA (ra), 40.84 R_CB (rb), 42.01 dummy, all l=166.8;
    # 43.18 R_P (rb above, re below) and 44.35 its dummy, l=12.05. The
    # generator draws nx stripes side by side, each a device of its own.
    set rl 166.8
    pudrx_bias_res xrc 38.155 2.0 $rl 4
    pudrx_bias_res xrp 42.835 2.0 12.05 2
    set top [expr {2.0 + $rl + 4.16}]
    foreach x {38.5 39.67 40.84 42.01} {
        pudrx_bias_v m1 $x [expr {$top - 1.0}] [expr {$H - 0.4}] 0.4
    }
    foreach x {38.5 42.01 44.35} {
        pudrx_bias_v m1 $x 0.4 3.0 0.4
    }
    pudrx_bias_h m1 17.0 44.35 [expr {$::pudrx_bias::W - $x0 - 0.4}] 0.4
    pudrx_bias_ring ptap 37.3 0.4 [expr {$::pudrx_bias::W - $x0 - 0.4}] [expr {$H - 0.4}] 1

    # ra: Q1 emitter, R_CA, op-amp input xroa, mirror xr1, start-up xsna
    pudrx_bias_via v1 18.23 17.43
    pudrx_bias_h m2 17.43 6.855 35.6
    pudrx_bias_v m3 35.6 3.1 17.43 0.4
    pudrx_bias_via v2 35.6 17.43
    pudrx_bias_via v2 35.6 3.1
    pudrx_bias_h m2 3.1 35.6 39.67
    pudrx_bias_via v1 39.67 3.1
    pudrx_bias_via v2 6.855 17.43
    # rb: R_CB, R_P's top, xrob, xr2
    pudrx_bias_via v1 40.84 3.7
    pudrx_bias_h m2 3.7 36.4 40.84
    pudrx_bias_v m3 36.4 3.7 16.4 0.4
    pudrx_bias_via v2 36.4 3.7
    pudrx_bias_via v2 36.4 16.4
    pudrx_bias_h m2 16.4 9.145 43.18
    pudrx_bias_via v1 43.18 16.4
    pudrx_bias_via v2 9.145 16.4
    # re: R_P's bottom to the Q2 line
    pudrx_bias_via v1 43.18 2.6
    pudrx_bias_h m2 2.6 25.47 43.18
    pudrx_bias_via v2 25.47 2.6
    # ss: the sense PNP's emitter
    pudrx_bias_via v1 18.23 31.11
    pudrx_bias_h m2 31.11 15.2 20.855
    pudrx_bias_via v2 15.2 31.11
    pudrx_bias_via v2 20.855 31.11

    # -- op-amp pair (lvt, w=40 l=2): one shared-source device of two fingers
    # (xroa left, xrob right, drains outside), a dummy finger each side
    set pa [pudrx_bias_mos xroab nfet_01v8_lvt 8.0 59.5 40 2 2]
    set d1 [pudrx_bias_mos xrod1 nfet_01v8_lvt 3.675 59.5 40 2 1]
    set d2 [pudrx_bias_mos xrod2 nfet_01v8_lvt 12.325 59.5 40 2 1]
    pudrx_bias_ring ptap 1.5 38.2 14.5 80.8 1
    foreach d [list $d1 $d2] {
        pudrx_bias_short $d
    }
    pudrx_bias_rect m1 1.5 78.8 [expr {[lindex [dict get $d1 c] 0] + 0.115}] 79.2
    pudrx_bias_rect m1 [expr {[lindex [dict get $d2 c] 1] - 0.115}] 78.8 14.5 79.2
    # gates from the bottom contacts: ra on xroa, rb on xrob
    pudrx_bias_up 6.855 39.225
    pudrx_bias_up 9.145 39.225
    # drains: rg (left) and ob (right) straight up on metal3; tail rt
    pudrx_bias_up 5.71 78.0
    pudrx_bias_up 10.29 78.0
    pudrx_bias_via v1 8.0 41.0
    pudrx_bias_h m2 41.0 8.0 16.6
    pudrx_bias_via v2 16.6 41.0
    # ring to the channel's VSS rail
    pudrx_bias_tie 13.0 80.8 $::pudrx_bias::y_vss

    # -- small NMOS: ICORE sink and diode, tail, start-up comparator
    set rn [pudrx_bias_mos xrnd_xrno nfet_01v8 25.2 77.0 8 8 2]
    set ro [pudrx_bias_mos xrot nfet_01v8 21.5 68.5 4 8 1]
    set r2 [pudrx_bias_mos xrpd2 nfet_01v8 29.5 68.5 0.42 0.15 1]
    set sn [pudrx_bias_mos xsnd_xsnt nfet_01v8 21.5 63.0 0.42 4 2]
    set sp [pudrx_bias_mos xscpd nfet_01v8 29.5 63.0 0.42 0.15 1]
    set ss [pudrx_bias_mos xsns_xsna nfet_01v8_lvt 21.5 57.5 1 1 2]
    set sj [pudrx_bias_mos xsinj nfet_01v8 32.0 57.5 1 1 1]
    pudrx_bias_ring ptap 16.0 37.6 34.5 82.3 1
    pudrx_bias_tie 33.0 82.3 $::pudrx_bias::y_vss
    # diode and sink: rn on the left contact and both gates, ICORE right
    pudrx_bias_gate $rn top {} 16.91
    pudrx_bias_rect m1 16.795 80.8 17.2 81.39
    pudrx_bias_up 20.6 81.275
    pudrx_bias_via v1 25.2 74.0
    pudrx_bias_via v2 25.2 74.0
    pudrx_bias_via v1 33.49 78.0
    pudrx_bias_h m2 78.0 33.49 [expr {$::pudrx_bias::W - $x0 - 0.6}]
    # tail: rt from the pair, gate rn, source VSS
    pudrx_bias_via v1 17.355 68.5
    pudrx_bias_h m2 68.5 16.6 17.355
    pudrx_bias_via v2 16.6 68.5
    pudrx_bias_v m3 16.6 41.0 68.5 0.4
    pudrx_bias_gate $ro top
    pudrx_bias_up 20.6 70.775
    pudrx_bias_via v1 25.645 67.5
    pudrx_bias_h m2 67.5 25.2 25.645
    pudrx_bias_via v2 25.2 67.5
    # rn pull-down in power-down (drain rn, gate PD)
    set x [pudrx_bias_stub $r2 0 68.5]
    pudrx_bias_h m2 68.5 20.6 $x
    pudrx_bias_via v2 20.6 68.5
    set x [pudrx_bias_stub $r2 1 68.5]
    pudrx_bias_h m2 68.5 $x 34.5
    pudrx_bias_via v1 34.5 68.5
    pudrx_bias_up 29.5 68.985
    # comparator tail mirror: diode sg (left contact tied to both gates),
    # tail st (right), sources VSS
    pudrx_bias_gate $sn top
    pudrx_bias_rect m1 17.095 63.1 17.45 63.6
    pudrx_bias_up 18.5 63.485
    pudrx_bias_via v1 21.5 63.0
    pudrx_bias_h m2 63.0 21.5 25.2
    pudrx_bias_via v2 25.2 63.0
    set x [pudrx_bias_stub $sn 2 63.0]
    pudrx_bias_via v2 $x 63.0
    # sc pull-down in power-down
    set x [pudrx_bias_stub $sp 0 63.0]
    pudrx_bias_via v2 $x 63.0
    set x [pudrx_bias_stub $sp 1 63.0]
    pudrx_bias_h m2 63.0 $x 34.5
    pudrx_bias_via v1 34.5 63.0
    pudrx_bias_up 29.5 63.485
    # comparator pair: xsns (left, gate ss, drain se), xsna (right, gate ra,
    # drain sc), common source st
    set x [pudrx_bias_stub $ss 0 57.5]
    pudrx_bias_via v2 $x 57.5
    pudrx_bias_via v1 21.5 57.82
    pudrx_bias_h m2 57.82 21.5 26.39
    pudrx_bias_via v2 26.39 57.82
    pudrx_bias_v m3 26.39 57.82 63.0 0.4
    set c2 [lindex [dict get $ss c] 2]
    pudrx_bias_rect m1 [expr {$c2 - 0.115}] 57.065 23.515 57.295
    pudrx_bias_via v1 23.4 57.18
    pudrx_bias_h m2 57.18 23.4 28.68
    pudrx_bias_via v2 28.68 57.18
    pudrx_bias_up 20.855 58.275
    pudrx_bias_v m3 20.855 31.11 58.275 0.4
    pudrx_bias_via v1 22.145 56.725
    pudrx_bias_h m2 56.725 6.855 22.145
    pudrx_bias_via v2 6.855 56.725
    # injector: drain rg, gate sc, source VSS
    set x [pudrx_bias_stub $sj 0 57.5]
    pudrx_bias_via v2 $x 57.5
    set x [pudrx_bias_stub $sj 1 57.5]
    pudrx_bias_h m2 57.5 $x 34.5
    pudrx_bias_via v1 34.5 57.5
    pudrx_bias_via v1 32.0 58.275
    pudrx_bias_h m2 58.275 28.68 32.0
    pudrx_bias_via v2 28.68 58.275
    # VSS line of the small NMOS up to the channel's VSS rail
    pudrx_bias_v m3 25.2 63.0 $::pudrx_bias::y_vss 0.4
    pudrx_bias_via v2 25.2 $::pudrx_bias::y_vss

    # -- vertical lines (metal3) from below the channel into the upper half
    set yt $::pudrx_bias::y_vdd
    pudrx_bias_v m3 5.71 78.0 158.5 0.4        ;# rg: pair, load, capacitor, pull-up
    pudrx_bias_v m3 6.855 17.43 122.6 0.4      ;# ra
    pudrx_bias_v m3 9.145 16.4 123.3 0.4       ;# rb
    pudrx_bias_v m3 10.29 78.0 103.0 0.4       ;# ob
    pudrx_bias_v m3 15.2 31.11 94.4 0.4        ;# ss
    pudrx_bias_v m3 18.5 63.485 96.4 0.4       ;# sg
    pudrx_bias_v m3 19.61 57.5 100.0 0.4       ;# se
    pudrx_bias_v m3 20.6 68.5 124.0 0.4        ;# rn
    pudrx_bias_v m3 28.68 56.725 100.7 0.4     ;# sc
    pudrx_bias_v m3 30.755 57.5 93.68 0.4      ;# rg from the injector
    pudrx_bias_v m3 29.5 63.485 $::pudrx_bias::y_pd 0.4   ;# PD
    pudrx_bias_via v2 29.5 $::pudrx_bias::y_pd
    pudrx_bias_via v2 20.6 $::pudrx_bias::y_rn
    pudrx_bias_v m3 12.5 $::pudrx_bias::y_pd 95.87 0.4    ;# PD, upper half
    pudrx_bias_via v2 12.5 $::pudrx_bias::y_pd
    pudrx_bias_v m3 13.5 $::pudrx_bias::y_pdb 158.985 0.4 ;# pdb
    pudrx_bias_via v2 13.5 $::pudrx_bias::y_pdb
    # the two rg lines meet above the channel
    pudrx_bias_h m2 92.3 5.71 30.755
    pudrx_bias_via v2 5.71 92.3
    pudrx_bias_via v2 30.755 92.3

    # -- upper half: PMOS on one n-well (VDD) with its n+ ring (metal1 rail)
    pudrx_bias_rect nwell -0.3 92.5 36.7 175.6
    pudrx_bias_ring ntap 0.1 92.9 36.3 175.2 1
    foreach x {1.0 23.5 34.0} { pudrx_bias_tie $x 92.9 $yt }
    # an n+ strip between the start-up PMOS and the mirror (latch-up: every
    # p+ within 15 um of an n-well tap)
    pudrx_bias_strip ntap 17.95 92.9 17.95 175.2
    # start-up PMOS, next to the channel so that the comparator's nodes (a
    # few hundred nA) stay short: the weak sources of the sense PNP (xsps,
    # drain ss) and of the comparator tail (xspt, drain sg), w=0.42 l=16,
    # gates PD, sources to the ring on the left
    set s1 [pudrx_bias_mos xsps pfet_01v8 9.1 94.4 0.42 16 1]
    set s2 [pudrx_bias_mos xspt pfet_01v8 9.1 96.4 0.42 16 1]
    foreach y {94.4 96.4} {
        pudrx_bias_h m1 $y 0.1 0.955 0.23
        pudrx_bias_via v1 17.245 $y
    }
    pudrx_bias_h m2 94.4 15.2 17.245
    pudrx_bias_via v2 15.2 94.4
    pudrx_bias_h m2 96.4 17.245 18.5
    pudrx_bias_via v2 18.5 96.4
    pudrx_bias_gate $s1 bot
    pudrx_bias_gate $s2 bot
    pudrx_bias_up 12.5 93.87
    pudrx_bias_up 12.5 95.87
    # comparator load (w=0.42 l=1): xspe (diode, se) left, xspc (drain sc)
    # right, gates se; se and sc on two metal2 tracks above them
    set pe [pudrx_bias_mos xspe pfet_01v8 1.8 98.6 0.42 1 1]
    set pc [pudrx_bias_mos xspc pfet_01v8 16.2 98.6 0.42 1 1]
    pudrx_bias_h m1 98.6 0.1 1.155 0.23
    pudrx_bias_gate $pe top
    pudrx_bias_rect m1 2.1 98.7 2.56 99.245
    set x [pudrx_bias_stub $pe 1 98.6]
    pudrx_bias_via v2 $x 98.6
    pudrx_bias_v m3 $x 98.6 100.0 0.4
    pudrx_bias_via v2 $x 100.0
    pudrx_bias_up 16.2 99.13
    pudrx_bias_v m3 16.2 99.13 100.0 0.4
    pudrx_bias_via v2 16.2 100.0
    pudrx_bias_h m2 100.0 $x 19.61
    pudrx_bias_via v2 19.61 100.0
    set x [pudrx_bias_stub $pc 0 98.6]
    pudrx_bias_via v2 $x 98.6
    pudrx_bias_v m3 $x 98.6 100.7 0.4
    pudrx_bias_via v2 $x 100.7
    pudrx_bias_h m2 100.7 $x 28.68
    pudrx_bias_via v2 28.68 100.7
    set x [pudrx_bias_stub $pc 1 98.6]
    pudrx_bias_h m2 98.6 $x 18.655
    pudrx_bias_via v1 18.655 98.6
    # op-amp load (w=20 l=2), shared source, drains above the pair's drains
    # (rg left, ob right), a dummy finger each side
    set ld [pudrx_bias_mos xrla_xrlb pfet_01v8 8.0 111.5 20 2 2]
    set e1 [pudrx_bias_mos xrld1 pfet_01v8 3.675 111.5 20 2 1]
    set e2 [pudrx_bias_mos xrld2 pfet_01v8 12.325 111.5 20 2 1]
    pudrx_bias_short $e1
    pudrx_bias_short $e2
    pudrx_bias_rect m1 0.1 120.3 [expr {[lindex [dict get $e1 c] 0] + 0.115}] 120.7
    pudrx_bias_up 5.71 103.0
    pudrx_bias_up 10.29 103.0
    pudrx_bias_gate $ld top {} {} 10.29
    pudrx_bias_rect m1 10.0 121.4 10.405 121.935
    pudrx_bias_via v1 8.0 119.5
    pudrx_bias_via v1 13.47 119.5
    pudrx_bias_via v1 0.1 119.5
    pudrx_bias_h m2 119.5 0.1 13.47
    # compensation capacitor (w=30 l=10): gate rg, source and drain VDD
    set cc [pudrx_bias_mos xrcc pfet_01v8 8.0 140.0 30 10 1]
    pudrx_bias_gate $cc bot
    pudrx_bias_up 5.71 124.68
    foreach x {2.855 13.145 0.1} { pudrx_bias_via v1 $x 153.0 }
    pudrx_bias_h m2 153.0 0.1 13.145
    # rg pull-up in power-down (gate pdb)
    set r1 [pudrx_bias_mos xrpd1 pfet_01v8 6.53 158.5 0.42 0.15 1]
    set x [pudrx_bias_stub $r1 0 158.5]
    pudrx_bias_via v2 $x 158.5
    set x [pudrx_bias_stub $r1 1 158.5]
    pudrx_bias_h m2 158.5 $x 18.655
    pudrx_bias_via v1 18.655 158.5
    pudrx_bias_via v1 6.53 158.985
    pudrx_bias_h m2 158.985 6.53 13.5
    pudrx_bias_via v2 13.5 158.985
    # mirror (w=80 l=2), one finger each, same orientation, uniform pitch,
    # a dummy at each end: dummy, xr1 (ra), xr2 (rb), xr3 (rn), dummy
    set k 0
    foreach {nm cx} {xrmd1 19.8 xr1 23.4 xr2 27.0 xr3 30.6 xrmd2 34.2} {
        set m($k) [pudrx_bias_mos $nm pfet_01v8 $cx 134.0 80 2 1]
        incr k
    }
    pudrx_bias_short $m(0)
    pudrx_bias_short $m(4)
    foreach k {1 2 3} { pudrx_bias_gate $m($k) bot }
    pudrx_bias_rect m1 22.42 93.565 31.58 93.795
    pudrx_bias_up 30.755 93.68
    foreach {k y net} {1 122.6 6.855 2 123.3 9.145 3 124.0 20.6} {
        set xd [lindex [dict get $m($k) c] 0]
        pudrx_bias_via v1 $xd $y
        pudrx_bias_h m2 $y $net $xd
        pudrx_bias_via v2 $net $y
    }
    foreach k {0 1 2 3 4} {
        pudrx_bias_via v1 [lindex [dict get $m($k) c] 1] 172.0
    }
    foreach k {0 4} { pudrx_bias_via v1 [lindex [dict get $m($k) c] 0] 172.0 }
    pudrx_bias_via v1 36.3 172.0
    pudrx_bias_h m2 172.0 18.655 36.3
}

# ---------------------------------------------------------------- VBN and replica loop
# Column at x0 between the replica and the reference. Below the channel, in one
# p+ ring: the loop's op-amp pair and tail, the cascode's diode, the slew
# booster's NMOS, and the VBN diode with its transmission gate's NMOS, pull-down,
# pre-charge and the power-down inverter's NMOS. Above it, on the n-well shared
# with the reference (VDD): the op-amp load, the rail-source copies, the
# cascode copy of the inverter P, the pre-charge source, the power-down PMOS and
# the transmission gate's PMOS. Small devices reach their nets through a metal1
# stub at each end and a metal3 riser to a metal2 track beside their row.
proc pudrx_bias_loop {x0} {
    pudrx_bias_origin $x0 0
    set yt $::pudrx_bias::y_vdd
    set ys $::pudrx_bias::y_vss

    # -- op-amp pair (w=40 l=0.5), shared source, xloa left (gate lx, drain
    # la), xlob right (gate VBN, drain VBP), a dummy finger each side
    set pa [pudrx_bias_mos xloa_xlob nfet_01v8 6.0 59.5 40 0.5 2]
    set d1 [pudrx_bias_mos xlod1 nfet_01v8 3.925 59.5 40 0.5 1]
    set d2 [pudrx_bias_mos xlod2 nfet_01v8 8.075 59.5 40 0.5 1]
    pudrx_bias_ring ptap 0.5 37.6 38.5 83.0 1
    foreach t {17.0 28.5} { pudrx_bias_tie $t 83.0 $ys }
    pudrx_bias_short $d1
    pudrx_bias_short $d2
    # dummies (all terminals VSS) to the ring: the left one at its top, the
    # right one down its outer contact
    pudrx_bias_rect m1 0.5 78.8 [expr {[lindex [dict get $d1 c] 0] + 0.115}] 79.2
    pudrx_bias_rect m1 8.485 37.6 8.715 39.8
    # gates: lx from below, VBN from above
    pudrx_bias_via v1 5.605 39.225
    pudrx_bias_h m2 39.225 4.0 5.605
    pudrx_bias_via v2 4.0 39.225
    pudrx_bias_up 6.395 79.775
    pudrx_bias_v m3 6.395 79.775 81.275 0.4
    pudrx_bias_via v2 6.395 81.275
    # drains: la to the left line, VBP to the right line; tail lt
    pudrx_bias_via v1 5.21 78.0
    pudrx_bias_h m2 78.0 3.0 5.21
    pudrx_bias_via v2 3.0 78.0
    pudrx_bias_via v1 6.79 77.0
    pudrx_bias_h m2 77.0 6.79 9.5
    pudrx_bias_via v2 9.5 77.0
    pudrx_bias_via v1 6.0 41.0
    pudrx_bias_h m2 41.0 6.0 11.0
    pudrx_bias_via v2 11.0 41.0

    # -- tail xlot (4 units of w=4 l=4 as one device of 4 fingers: drains lt
    # on the even contacts, sources VSS, gates rn) and the cascode's diode
    # xlx (one VBN unit, w=4 l=4, drain and gate lx)
    set tl [pudrx_bias_mos xlot nfet_01v8 21.0 74.0 4 4 4]
    pudrx_bias_sd $tl 72.8 {0 2 4} 11.0
    pudrx_bias_via v2 11.0 72.8
    pudrx_bias_sd $tl 75.2 {1 3} 38.5
    pudrx_bias_via v1 38.5 75.2
    pudrx_bias_gate $tl top
    pudrx_bias_up 20.0 76.275
    set lxd [pudrx_bias_mos xlx nfet_01v8 33.5 74.0 4 4 1]
    pudrx_bias_gate $lxd top {} 31.355
    pudrx_bias_rect m1 31.24 75.9 31.6 76.39
    pudrx_bias_up 33.5 76.275
    pudrx_bias_via v1 35.645 75.2

    # -- slew booster NMOS: the current comparator's sink (xbn1, xbn2, w=4
    # l=4 in series: one device of 2 fingers whose middle contact is bn, gates
    # VBN), the inverter N (xbin, w=0.42 l=4, gate q) and the pull-down xbst
    # (w=0.42 l=1, gate qb, drain VBP)
    set bn [pudrx_bias_mos xbn1_xbn2 nfet_01v8 17.0 65.0 4 4 2]
    set bi [pudrx_bias_mos xbin nfet_01v8 27.0 65.0 0.42 4 1]
    set bs [pudrx_bias_mos xbst nfet_01v8 32.6 65.0 0.42 1 1]
    pudrx_bias_gate $bn top
    pudrx_bias_up 14.0 67.275
    set x [pudrx_bias_stub $bn 0 65.0]
    pudrx_bias_via v2 $x 65.0
    pudrx_bias_via v1 27.0 64.515
    pudrx_bias_h m2 64.515 12.11 27.0
    pudrx_bias_via v2 12.11 64.515
    set x [pudrx_bias_stub $bi 0 65.0]
    pudrx_bias_via v2 $x 65.0
    pudrx_bias_via v1 32.6 65.485
    pudrx_bias_h m2 65.485 24.255 32.6
    pudrx_bias_via v2 24.255 65.485
    set x [pudrx_bias_stub $bs 0 65.0]
    pudrx_bias_via v2 $x 65.0
    # sources to a VSS track below the row
    pudrx_bias_via v1 21.29 63.5
    foreach x {29.745 33.845} {
        set xx [pudrx_bias_stub [expr {$x < 30 ? $bi : $bs}] 1 65.0]
        pudrx_bias_via v2 $xx 65.0
        pudrx_bias_v m3 $xx 63.5 65.0 0.4
        pudrx_bias_via v2 $xx 63.5
    }
    pudrx_bias_h m2 63.5 21.29 38.5
    pudrx_bias_via v1 38.5 63.5
    # a p+ strip across the middle (latch-up: every n+ within 15 um of a tap)
    pudrx_bias_strip ptap 11.5 60.5 38.5 60.5

    # -- VBN: the diode xnb (4 follower-sink units, w=4 l=4, as one device of
    # 4 fingers: drains and gates VBN, sources VSS), the transmission gate's
    # NMOS xnbs (lvt w=8 l=0.15: VBN left, IREF right, gate pdb), and a row of
    # small ones: the power-down inverter's NMOS xpdn (pdb), the pull-down
    # xnbpd (VBN), the pre-charge's pull-down xvpd and detector xvd (drains vk)
    # and its follower xvk (w=2 l=0.5, VDD to VBN, gate vk)
    set nb [pudrx_bias_mos xnb nfet_01v8 21.0 55.0 4 4 4]
    pudrx_bias_sd $nb 56.2 {0 2 4}
    pudrx_bias_sd $nb 53.8 {1 3} 38.5
    pudrx_bias_via v1 38.5 53.8
    pudrx_bias_gate $nb top {} 12.42
    pudrx_bias_rect m1 12.305 56.9 12.7 57.39
    pudrx_bias_via v2 14.0 56.2
    set ns [pudrx_bias_mos xnbs nfet_01v8_lvt 34.5 52.0 8 0.15 1]
    pudrx_bias_via v1 34.28 55.0
    pudrx_bias_via v1 29.58 55.0
    pudrx_bias_h m2 55.0 29.58 34.28
    pudrx_bias_up 34.72 49.0
    set pn [pudrx_bias_mos xpdn nfet_01v8 14.0 46.0 0.42 0.15 1]
    set pd [pudrx_bias_mos xnbpd nfet_01v8 18.0 46.0 0.42 0.15 1]
    set vp [pudrx_bias_mos xvpd nfet_01v8 22.0 46.0 0.42 0.15 1]
    set vd [pudrx_bias_mos xvd nfet_01v8 26.0 46.0 0.42 1 1]
    set vk [pudrx_bias_mos xvk nfet_01v8 29.6 46.0 2 0.5 1]
    # PD on the three pull-downs' bottom gates
    pudrx_bias_rect m1 13.81 45.4 22.19 45.63
    pudrx_bias_up 16.0 45.515
    # sources to a VSS track at 44.0
    foreach dv [list $pn $pd $vp $vd] {
        set x [pudrx_bias_stub $dv 1 46.0]
        pudrx_bias_via v2 $x 46.0
        pudrx_bias_v m3 $x 44.0 46.0 0.4
        pudrx_bias_via v2 $x 44.0
    }
    pudrx_bias_h m2 44.0 14.82 38.5
    pudrx_bias_via v1 38.5 44.0
    # pdb from the inverter to xnbs' gate and up to the channel
    set x [pudrx_bias_stub $pn 0 46.0]
    pudrx_bias_via v2 $x 46.0
    pudrx_bias_via v2 $x 47.725
    pudrx_bias_h m2 47.725 $x 34.5
    pudrx_bias_via v1 34.5 47.725
    # VBN: the pull-down's drain, the follower's source, the detector's gate
    set x [pudrx_bias_stub $pd 0 46.0]
    pudrx_bias_via v2 $x 46.0
    pudrx_bias_v m3 $x 46.0 56.2 0.4
    pudrx_bias_via v2 $x 56.2
    set x [pudrx_bias_stub $vk 0 46.0]
    pudrx_bias_via v2 $x 46.0
    pudrx_bias_v m3 $x 46.0 56.2 0.4
    pudrx_bias_via v2 $x 56.2
    pudrx_bias_up 26.0 46.485
    pudrx_bias_v m3 26.0 46.485 56.2 0.4
    pudrx_bias_via v2 26.0 56.2
    # vk: the detector's and pull-down's drains, the follower's gate
    foreach dv [list $vp $vd] {
        set x [pudrx_bias_stub $dv 0 46.0]
        pudrx_bias_via v2 $x 46.0
        pudrx_bias_v m3 $x 42.5 46.0 0.4
        pudrx_bias_via v2 $x 42.5
    }
    pudrx_bias_up 29.6 44.725
    pudrx_bias_v m3 29.6 42.5 44.725 0.4
    pudrx_bias_via v2 29.6 42.5
    pudrx_bias_h m2 42.5 21.18 36.5
    pudrx_bias_via v2 36.5 42.5
    # the follower's drain: VDD from the channel
    set x [pudrx_bias_stub $vk 1 46.0]
    pudrx_bias_via v2 $x 46.0
    pudrx_bias_v m3 $x 46.0 $yt 0.4
    pudrx_bias_via v2 $x $yt
    # IREF from the right edge
    pudrx_bias_via v2 34.72 36.0
    pudrx_bias_h m2 36.0 34.72 [expr {$::pudrx_bias::W - $x0 - 0.6}]

    # -- vertical lines through the channel
    pudrx_bias_v m3 3.0 78.0 96.3 0.4          ;# la
    pudrx_bias_v m3 4.0 39.225 95.2 0.4        ;# lx
    pudrx_bias_v m3 9.5 77.0 97.0 0.4          ;# VBP
    pudrx_bias_v m3 11.0 41.0 72.8 0.4         ;# lt
    pudrx_bias_v m3 12.11 64.515 124.3 0.4     ;# q
    pudrx_bias_v m3 13.18 46.0 123.5 0.4       ;# pdb
    pudrx_bias_v m3 14.0 56.2 81.275 0.4       ;# VBN
    pudrx_bias_v m3 16.0 45.515 133.68 0.4     ;# PD
    pudrx_bias_v m3 20.0 76.275 $::pudrx_bias::y_rn 0.4   ;# rn
    pudrx_bias_v m3 24.255 65.0 121.0 0.4      ;# qb
    pudrx_bias_v m3 26.5 $::pudrx_bias::y_pg 100.485 0.4  ;# pg
    pudrx_bias_v m3 31.355 65.0 121.0 0.4      ;# VBP
    pudrx_bias_v m3 33.5 76.275 95.2 0.4       ;# lx
    pudrx_bias_v m3 34.72 36.0 140.0 0.4       ;# IREF
    pudrx_bias_v m3 36.5 42.5 117.0 0.4        ;# vk
    pudrx_bias_v m3 37.5 81.275 160.0 0.4      ;# VBN
    pudrx_bias_via v2 20.0 $::pudrx_bias::y_rn
    pudrx_bias_via v2 26.5 $::pudrx_bias::y_pg
    pudrx_bias_via v2 16.0 $::pudrx_bias::y_pd
    pudrx_bias_via v2 13.18 $::pudrx_bias::y_pdb
    pudrx_bias_via v2 37.5 81.275
    pudrx_bias_via v2 14.0 81.275

    # -- upper half: PMOS on the common n-well (VDD)
    pudrx_bias_rect nwell 0.3 92.5 41.3 175.6
    pudrx_bias_ring ntap 0.7 92.9 39.7 175.2 1
    foreach t {1.5 22.0 28.5} { pudrx_bias_tie $t 92.9 $yt }
    # op-amp load: xlla (2 units, diodes) and xllb (2 units, drain VBP) as
    # one device of 4 fingers in the order A B B A (common centroid), gates la,
    # a dummy finger each side
    set ab [pudrx_bias_mos xlla_xllb pfet_01v8 7.0 104.0 20 1 4]
    set e1 [pudrx_bias_mos xllad1 pfet_01v8 2.885 104.0 20 1 1]
    set e2 [pudrx_bias_mos xllad2 pfet_01v8 11.115 104.0 20 1 1]
    pudrx_bias_short $e1
    pudrx_bias_short $e2
    pudrx_bias_rect m1 0.7 112.8 [expr {[lindex [dict get $e1 c] 0] + 0.115}] 113.2
    pudrx_bias_sd $ab 96.3 {0 4} 3.0
    pudrx_bias_via v2 3.0 96.3
    pudrx_bias_gate $ab top {} 4.42
    pudrx_bias_rect m1 4.305 113.9 4.7 114.435
    pudrx_bias_via v1 7.0 97.0
    pudrx_bias_h m2 97.0 7.0 9.5
    pudrx_bias_via v2 9.5 97.0
    # rail-source copies: xlp (drain ld) and xbp (drain q), gates VBP
    set lp [pudrx_bias_mos xlp pfet_01v8 14.5 104.0 20 1 1]
    set bp [pudrx_bias_mos xbp pfet_01v8 17.0 104.0 20 1 1]
    pudrx_bias_rect m1 14.02 93.565 17.48 93.795
    pudrx_bias_rect m1 15.635 93.565 15.865 94.31
    pudrx_bias_via v1 15.75 94.18
    foreach x {5.71 8.29 11.76 15.145 17.645 0.7} { pudrx_bias_via v1 $x 112.0 }
    pudrx_bias_h m2 112.0 0.7 17.645
    pudrx_bias_via v1 16.355 101.0
    pudrx_bias_h m2 101.0 12.11 16.355
    pudrx_bias_via v2 12.11 101.0
    # cascode copy of the inverter P (lvt, 6 fingers of 5.33/0.5, gates pg):
    # drains lx (even contacts), sources ld (odd)
    set lc [pudrx_bias_mos xlc pfet_01v8_lvt 23.0 97.5 5.33 0.5 6]
    pudrx_bias_sd $lc 95.2 {0 2 4 6} 4.0
    pudrx_bias_h m2 95.2 4.0 33.5
    pudrx_bias_via v2 4.0 95.2
    pudrx_bias_via v2 33.5 95.2
    pudrx_bias_sd $lc 99.5 {1 3 5} 13.855
    pudrx_bias_via v1 13.855 99.5
    pudrx_bias_gate $lc top {} {} 26.5
    pudrx_bias_up 26.5 100.485
    # VBP line: the op-amp's output, the replica's rail sources
    pudrx_bias_via v2 9.5 94.18
    pudrx_bias_via v2 31.355 94.18
    # pre-charge weak source xvp (drain vk, gate PD, source VDD)
    set vq [pudrx_bias_mos xvp pfet_01v8 27.755 117.0 0.42 16 1]
    pudrx_bias_via v1 19.61 117.0
    pudrx_bias_via v1 0.7 117.0
    pudrx_bias_h m2 117.0 0.7 19.61
    set x [pudrx_bias_stub $vq 1 117.0]
    pudrx_bias_via v2 $x 117.0
    pudrx_bias_gate $vq bot
    pudrx_bias_via v1 27.755 116.47
    pudrx_bias_h m2 116.47 16.0 27.755
    pudrx_bias_via v2 16.0 116.47
    # power-down PMOS: xbpd (q), xpdp (the inverter's PMOS), xbip (the
    # booster's inverter P), xlpd (VBP); sources to a VDD track at 119.5
    set b1 [pudrx_bias_mos xbpd pfet_01v8 10.5 121.0 0.42 0.15 1]
    set b2 [pudrx_bias_mos xpdp pfet_01v8 19.0 121.0 0.84 0.15 1]
    set b3 [pudrx_bias_mos xbip pfet_01v8 25.5 121.0 0.42 1 1]
    set b4 [pudrx_bias_mos xlpd pfet_01v8 32.175 121.0 1 0.15 1]
    # xbpd: source left, drain q right; the others drain left, source right
    set x [pudrx_bias_stub $b1 1 121.0]
    pudrx_bias_h m2 121.0 $x 12.11
    pudrx_bias_via v2 12.11 121.0
    set x [pudrx_bias_stub $b1 0 121.0]
    pudrx_bias_via v2 $x 121.0
    pudrx_bias_v m3 $x 119.5 121.0 0.4
    pudrx_bias_via v2 $x 119.5
    foreach dv [list $b2 $b3 $b4] {
        set x [pudrx_bias_stub $dv 0 121.0]
        pudrx_bias_via v2 $x 121.0
        set x [pudrx_bias_stub $dv 1 121.0]
        pudrx_bias_via v2 $x 121.0
        pudrx_bias_v m3 $x 119.5 121.0 0.4
        pudrx_bias_via v2 $x 119.5
    }
    pudrx_bias_h m2 119.5 9.68 39.7
    pudrx_bias_via v1 39.7 119.5
    pudrx_bias_strip ntap 0.7 118.8 39.7 118.8
    # gates: pdb on xbpd and xlpd, PD on xpdp, q on xbip
    pudrx_bias_via v1 10.5 121.53
    pudrx_bias_h m2 121.53 10.5 13.18
    pudrx_bias_via v2 13.18 121.53
    pudrx_bias_via v2 13.18 123.5
    pudrx_bias_v m3 18.18 121.0 123.5 0.4
    pudrx_bias_via v2 18.18 123.5
    pudrx_bias_up 32.175 121.82
    pudrx_bias_v m3 32.175 121.82 123.5 0.4
    pudrx_bias_via v2 32.175 123.5
    pudrx_bias_h m2 123.5 13.18 32.175
    pudrx_bias_via v1 19.0 121.74
    pudrx_bias_h m2 121.74 16.0 19.0
    pudrx_bias_via v2 16.0 121.74
    pudrx_bias_up 25.5 121.53
    pudrx_bias_v m3 25.5 121.53 124.3 0.4
    pudrx_bias_via v2 25.5 124.3
    pudrx_bias_via v2 12.11 124.3
    pudrx_bias_h m2 124.3 12.11 25.5
    # VBN transmission gate's PMOS (lvt w=32 l=0.35): drain IREF on the IREF
    # line, source VBN, gate PD
    set np [pudrx_bias_mos xnbsp pfet_01v8_lvt 35.04 150.0 32 0.35 1]
    pudrx_bias_up 34.72 140.0
    pudrx_bias_via v1 35.36 160.0
    pudrx_bias_h m2 160.0 35.36 37.5
    pudrx_bias_via v2 37.5 160.0
    pudrx_bias_gate $np bot
    pudrx_bias_via v1 35.04 133.68
    pudrx_bias_h m2 133.68 16.0 35.04
    pudrx_bias_via v2 16.0 133.68
}

# ---------------------------------------------------------------- replica
# One TIA half at 1:10 (circuits/pudrx_tia.spice's unit devices, one unit of
# each), at the left edge next to the TIA, in the TIA's orientation: fingers
# vertical (gates along y), as layout/pudrx_tia.tcl draws its rows. NMOS just
# below the channel, PMOS on their own n-well (VDDR, the replica's supply)
# just above it, so that pg and vrep cross the channel on short metal3 lines.
proc pudrx_bias_replica {} {
    pudrx_bias_origin 0 0
    # follower unit: native, w=100 l=0.65 as 10 fingers of 10 (the TIA's
    # unit), in the generator's own thick-oxide ring (its marker whole);
    # drains VDDR (even contacts), sources pg (odd), gates vrep
    set pf [pudrx_bias_mos xpf nfet_03v3_nvt 8.0 76.5 10 0.65 10 1]
    # 5 follower-sink units (w=4 l=4 each) as one device of 5 fingers:
    # drains pg (even), sources VSS (odd), gates VBN
    set ps [pudrx_bias_mos xps nfet_01v8 27.0 79.0 4 4 5]
    # inverter N unit: lvt w=30 l=0.25 as 6 fingers of 5 (gate contacts
    # alternate top and bottom at this length): drains vrep (odd), sources VSS
    set pn [pudrx_bias_mos xpn nfet_01v8_lvt 40.5 78.5 5 0.25 6]
    pudrx_bias_ring ptap 15.0 74.8 43.6 82.3
    # inverter P unit: lvt w=160 l=0.5 as 32 fingers of 5: drains vrep (even),
    # sources VDDTR (odd), gates pg, n-well VDDR
    set pp [pudrx_bias_mos xpp pfet_01v8_lvt 16.0 97.0 5 0.5 32]
    # 5 rail-source units (w=20 l=1 each) as one device of 5 fingers: drains
    # VDDTR (even), sources VDDR (odd), gates VBP
    set pr [pudrx_bias_mos xpr pfet_01v8 34.0 104.5 20 1 5]
    pudrx_bias_rect nwell 1.2 92.8 39.4 116.3
    pudrx_bias_ring ntap 1.6 93.2 39.0 115.9

    # metal2 straps: VSS (sink and inverter N sources), pg, vrep, VDDR, VDDTR
    pudrx_bias_sd $ps 77.6 {1 3 5}
    pudrx_bias_sd $pn 77.6 {0 2 4 6} 20.565
    pudrx_bias_sd $ps 80.4 {0 2 4}
    pudrx_bias_sd $pf 80.4 {1 3 5 7 9} 42.7
    pudrx_bias_sd $pn 79.5 {1 3 5} 14.2
    pudrx_bias_sd $pf 72.5 {0 2 4 6 8 10} 40.2
    pudrx_bias_sd $pp 95.2 {0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32} 14.2
    pudrx_bias_sd $pp 98.8 {1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31}
    pudrx_bias_sd $pr 98.8 {0 2 4} 4.15
    pudrx_bias_sd $pr 110.0 {1 3 5} 40.2
    # gates: inverter N (both rows) tied at its right end and to pg
    pudrx_bias_gate $pn bot {} {} 42.7
    pudrx_bias_gate $pn top {} {} 42.7
    pudrx_bias_v m1 42.7 75.725 81.275 0.23
    pudrx_bias_via v1 42.7 80.4
    # follower gate (vrep) from its top row to the vrep line
    pudrx_bias_gate $pf top
    pudrx_bias_via v1 12.0 81.775
    pudrx_bias_h m2 81.775 12.0 14.2
    # sink gates: the VBN wire (metal2 from the VBN pin into the loop column)
    # runs over their strip
    pudrx_bias_gate $ps top
    foreach x {18.42 22.71 27.0 31.29 35.58} { pudrx_bias_via v1 $x 81.275 }
    pudrx_bias_h m2 81.275 0.5 46.0
    # inverter P gates (pg) both rows; rail-source gates (VBP) on the bottom
    # row, under the VBP wire (metal2 from the VBP pin into the loop column)
    pudrx_bias_gate $pp bot
    pudrx_bias_gate $pp top
    pudrx_bias_gate $pr bot
    pudrx_bias_via v1 31.0 94.18
    # metal3 lines: vrep, pg (on to the channel's pg track), VDDR (on to the
    # channel's VDDR track)
    pudrx_bias_v m3 14.2 79.5 95.2 0.4
    foreach y {79.5 81.775 95.2} { pudrx_bias_via v2 14.2 $y }
    pudrx_bias_v m3 15.0 80.4 99.82 0.4
    pudrx_bias_via v2 15.0 80.4
    pudrx_bias_up 15.0 99.82
    pudrx_bias_via v2 15.0 $::pudrx_bias::y_pg
    pudrx_bias_v m3 40.2 72.5 110.0 0.4
    pudrx_bias_via v2 40.2 72.5
    pudrx_bias_via v2 40.2 110.0
    pudrx_bias_via v2 40.2 $::pudrx_bias::y_vddr
    # rings: the n+ ring to VDDR, the p+ ring to the VSS strap, which meets the
    # channel's VSS rail on two metal3 lines
    pudrx_bias_via v1 39.0 110.0
    pudrx_bias_via mcon 39.0 110.0
    pudrx_bias_via v1 43.6 77.6
    pudrx_bias_via mcon 43.6 77.6
    pudrx_bias_h m2 77.6 42.12 43.6
    foreach x {30.0 36.0} { pudrx_bias_tie $x 77.6 $::pudrx_bias::y_vss }
}

# ---------------------------------------------------------------- keeper and RF hold switch
# Top left, above the replica (RF leaves at the top edge, VKEEP at the left
# edge). Drawn as one section of its own: a wake-up fix may still change
# it (free room for more: the bottom left corner, x 1..44, y 1..68).
# A weak sink (subckt pudrx_bias_weak) is twelve w=0.42 l=16 devices in
# series: six rows of two fingers, snaking right and left, gates (VDD) on a
# metal3 line at x = 12; the first row's left end is the free terminal T, the
# last row's left end goes to the ring (VSS) at x1.
proc pudrx_bias_weak_rows {name y0 x1} {
    for {set r 0} {$r < 6} {incr r} {
        set y [expr {$y0 + 2.0 * $r}]
        set d [pudrx_bias_mos ${name}_$r nfet_01v8 20.5 $y 0.42 16 2]
        pudrx_bias_gate $d top {} 4.375 36.625
        pudrx_bias_up 12.0 [expr {$y + 0.485}]
        if {$r < 5} {
            if {$r % 2 == 0} { set x 36.79; set e 37.39 } else { set x 4.21; set e 3.61 }
            foreach yy [list $y [expr {$y + 2.0}]] {
                pudrx_bias_rect m1 [expr {min($x, $e) - 0.115}] [expr {$yy - 0.115}] [expr {max($x, $e) + 0.115}] [expr {$yy + 0.115}]
            }
            pudrx_bias_v m1 $e $y [expr {$y + 2.0}] 0.23
        } else {
            # the last row's left end: VSS on the ring
            pudrx_bias_rect m1 $x1 [expr {$y - 0.115}] 4.21 [expr {$y + 0.115}]
        }
    }
}

proc pudrx_bias_keeper {} {
    pudrx_bias_origin 0 0
    set yt $::pudrx_bias::y_vdd
    # NMOS on a p+ ring (VSS)
    pudrx_bias_ring ptap 2.3 118.2 39.0 150.8 1
    pudrx_bias_via v1 2.3 125.0
    pudrx_bias_h m2 125.0 0.4 2.3
    pudrx_bias_via v1 0.4 125.0
    # weak sinks: xks (T = kg) and xkr (T = kp); gates VDD on the line at 12.0
    pudrx_bias_weak_rows xks 120.0 2.3
    pudrx_bias_weak_rows xkr 133.0 2.3
    pudrx_bias_v m3 12.0 120.485 152.4 0.4
    pudrx_bias_up 12.0 152.4
    # xks' free end: kg on the metal3 line at 3.61
    pudrx_bias_rect m1 3.495 119.885 4.325 120.115
    pudrx_bias_up 3.61 120.0
    # xkr's free end: kp, along metal2 to the line at 38.5
    pudrx_bias_rect m1 3.495 132.885 4.325 133.115
    pudrx_bias_via v1 3.61 133.0
    pudrx_bias_h m2 133.0 3.61 38.5
    pudrx_bias_via v2 38.5 133.0
    # lvt stack xkn1..xkn6 (six w=0.42 l=0.25 in series: one device of 6
    # fingers whose inner contacts are kn1..kn5; gate contacts alternate top
    # and bottom at this length, both rows tied at the right; gates kg), the
    # native follower xkf (w=1.2 l=0.9, drain VDD, gate VKEEP, source kg, in
    # its thick-oxide ring) and the hold switch xkrf (lvt w=0.42 l=0.15, RF to
    # VKEEP, gate PD)
    set kn [pudrx_bias_mos xkn1_6 nfet_01v8_lvt 8.0 147.5 0.42 0.25 6]
    set kf [pudrx_bias_mos xkf nfet_03v3_nvt 16.0 148.0 1.2 0.9 1 1]
    set kr [pudrx_bias_mos xkrf nfet_01v8_lvt 24.0 148.0 0.42 0.15 1]
    pudrx_bias_rect m1 6.46 146.9 11.315 147.13
    pudrx_bias_rect m1 7.0 147.87 11.315 148.1
    pudrx_bias_v m1 11.2 147.015 147.985 0.23
    # kg: the sink's end, the stack's gates, the follower's source
    pudrx_bias_v m3 3.61 120.0 145.5 0.4
    pudrx_bias_via v2 3.61 145.5
    pudrx_bias_h m2 145.5 3.61 16.595
    pudrx_bias_up 11.2 147.015
    pudrx_bias_v m3 11.2 145.5 147.015 0.4
    pudrx_bias_via v2 11.2 145.5
    pudrx_bias_up 16.595 148.0
    pudrx_bias_v m3 16.595 145.5 148.0 0.4
    pudrx_bias_via v2 16.595 145.5
    # VKEEP: the stack's top, the follower's gate, the hold switch, the
    # clamp's gates, the PMOS output; down to its pin on the line at 1.6
    set ys 150.2
    set x [pudrx_bias_stub $kn 0 147.5]
    pudrx_bias_via v2 $x 147.5
    pudrx_bias_v m3 $x 147.5 $ys 0.4
    pudrx_bias_via v2 $x $ys
    pudrx_bias_up 16.0 148.875
    pudrx_bias_v m3 16.0 148.875 $ys 0.4
    pudrx_bias_via v2 16.0 $ys
    set x [pudrx_bias_stub $kr 0 148.0]
    pudrx_bias_via v2 $x 148.0
    pudrx_bias_v m3 $x 148.0 $ys 0.4
    pudrx_bias_via v2 $x $ys
    pudrx_bias_h m2 $ys 1.6 35.89
    pudrx_bias_via v2 1.6 $ys
    pudrx_bias_v m3 1.6 90.2 $ys 0.4
    # the stack's bottom: VSS on the ring's top side
    set x [pudrx_bias_stub $kn 6 147.5]
    pudrx_bias_via v2 $x 147.5
    pudrx_bias_v m3 $x 147.5 150.8 0.4
    pudrx_bias_up $x 150.8
    # follower drain VDD to the gate line of the weak sinks
    pudrx_bias_via v1 15.405 148.0
    pudrx_bias_h m2 148.0 12.0 15.405
    pudrx_bias_via v2 12.0 148.0
    # hold switch: RF to the top edge, gate PD from the channel
    set x [pudrx_bias_stub $kr 1 148.0]
    pudrx_bias_via v2 $x 148.0
    pudrx_bias_v m3 $x 148.0 $::pudrx_bias::H 0.4
    pudrx_bias_up 24.0 147.515
    pudrx_bias_v m3 24.0 146.3 147.515 0.4
    pudrx_bias_via v2 24.0 146.3
    pudrx_bias_h m2 146.3 2.6 24.0
    pudrx_bias_via v2 2.6 146.3
    pudrx_bias_v m3 2.6 $::pudrx_bias::y_pd 146.3 0.4
    pudrx_bias_via v2 2.6 $::pudrx_bias::y_pd

    # RF over-voltage clamp xkcl (lvt, 2 fingers of 5/0.35): on an n-well
    # island of its own, tied to its source RF by an n+ ring; sources RF
    # outside, drain kcs in the middle, gates VKEEP
    pudrx_bias_rect nwell 22.5 162.0 29.5 171.0
    pudrx_bias_ring ntap 22.9 162.4 29.1 170.6
    set kc [pudrx_bias_mos xkcl pfet_01v8_lvt 26.0 166.5 5 0.35 2]
    pudrx_bias_sd $kc 165.0 {0 2} 22.9
    pudrx_bias_via v2 24.82 165.0
    pudrx_bias_via v1 22.9 165.0
    pudrx_bias_via mcon 22.9 165.0
    # clamp switch xkcs (2 fingers of 5/0.15) to its right, in a p+ ring of
    # its own (VSS): drain kcs in the middle (metal2 from the clamp's drain),
    # sources VSS outside, to the ring and up a metal3 line to the block's
    # guard ring; gate contacts alternate bottom and top at this length, both
    # rows tied at the right and taken to pdb, which comes along metal2 from
    # the loop column's pdb line (carried up on metal3 at x = XL + 13.18)
    set ks [pudrx_bias_mos xkcs nfet_01v8 35.0 166.5 5 0.15 2]
    pudrx_bias_ring ptap 32.4 162.4 38.0 170.6 1
    pudrx_bias_via v1 26.0 168.0
    pudrx_bias_via v1 35.0 168.0
    pudrx_bias_h m2 168.0 26.0 35.0
    pudrx_bias_sd $ks 165.0 {0 2} 31.0
    pudrx_bias_via v1 32.4 165.0
    pudrx_bias_via v2 31.0 165.0
    pudrx_bias_v m3 31.0 165.0 [expr {$::pudrx_bias::H - 0.4}] 0.4
    pudrx_bias_up 31.0 [expr {$::pudrx_bias::H - 0.4}]
    pudrx_bias_gate $ks bot {} {} 36.6
    pudrx_bias_gate $ks top {} {} 36.6
    pudrx_bias_v m1 36.6 [dict get $ks bot] [dict get $ks top] 0.23
    set xp [expr {$::pudrx_bias::XL + 13.18}]
    pudrx_bias_via v1 36.6 166.5
    pudrx_bias_h m2 166.5 36.6 $xp
    pudrx_bias_via v2 $xp 166.5
    pudrx_bias_v m3 $xp 123.5 166.5 0.4
    pudrx_bias_gate $kc top {} {} 27.5
    pudrx_bias_up 27.5 169.32
    pudrx_bias_v m3 27.5 $ys 169.32 0.4
    pudrx_bias_via v2 27.5 $ys

    # PMOS mirror on its n-well (VDD): xkpd (diode) and xkpo (drain VKEEP),
    # shared source, gates kp
    pudrx_bias_rect nwell 2.0 152.0 40.5 160.5
    pudrx_bias_ring ntap 2.4 152.4 40.1 160.1 1
    set kp [pudrx_bias_mos xkpd_xkpo pfet_01v8 31.0 156.0 0.42 4 2]
    pudrx_bias_gate $kp top {} 26.71 38.5
    pudrx_bias_rect m1 26.595 155.9 26.99 156.645
    pudrx_bias_up 38.5 156.53
    pudrx_bias_v m3 38.5 133.0 156.53 0.4
    set x [pudrx_bias_stub $kp 2 156.0]
    pudrx_bias_via v2 $x 156.0
    pudrx_bias_v m3 $x $ys 156.0 0.4
    pudrx_bias_via v2 $x $ys
    pudrx_bias_via v1 31.0 156.0
    pudrx_bias_via v1 2.4 156.0
    pudrx_bias_h m2 156.0 2.4 31.0
    # VDD from the loop column's ring
    pudrx_bias_via v1 40.1 158.5
    pudrx_bias_h m2 158.5 40.1 [expr {$::pudrx_bias::XL + 0.7}]
    pudrx_bias_via v1 [expr {$::pudrx_bias::XL + 0.7}] 158.5
}

# ---------------------------------------------------------------- frame and ports
# The block's guard ring (p+ on VSS with its metal1 rail), the channel's
# metal2 rails and tracks, and the ports.
proc pudrx_bias_frame {} {
    pudrx_bias_origin 0 0
    set W $::pudrx_bias::W
    set H $::pudrx_bias::H
    set XL $::pudrx_bias::XL
    set XR $::pudrx_bias::XR
    pudrx_bias_ring ptap 0.4 0.4 [expr {$W - 0.4}] [expr {$H - 0.4}] 1
    # channel rails and tracks (metal2)
    pudrx_bias_h m2 $::pudrx_bias::y_vss 0.4 [expr {$W - 0.4}] 0.8
    pudrx_bias_via v1 0.4 $::pudrx_bias::y_vss
    pudrx_bias_via v1 [expr {$W - 0.4}] $::pudrx_bias::y_vss
    pudrx_bias_h m2 $::pudrx_bias::y_vddr 40.2 [expr {$W - 3.0}] 0.4
    pudrx_bias_h m2 $::pudrx_bias::y_pg 15.0 [expr {$XL + 26.5}] 0.4
    pudrx_bias_h m2 $::pudrx_bias::y_rn [expr {$XL + 20.0}] [expr {$XR + 20.6}] 0.4
    pudrx_bias_h m2 $::pudrx_bias::y_pd 0.5 [expr {$XR + 29.5}] 0.4
    pudrx_bias_h m2 $::pudrx_bias::y_pdb [expr {$XL + 13.18}] [expr {$XR + 13.5}] 0.4
    pudrx_bias_h m2 $::pudrx_bias::y_vdd [expr {$XL + 1.5}] [expr {$W - 2.0}] 0.8
    # the VBP wire: from the VBP pin over the replica's rail sources to the
    # loop's lines
    pudrx_bias_h m2 94.18 0.5 [expr {$XL + 31.355}] 0.28
    # the VBN wire of the replica carries on into the loop column
    pudrx_bias_h m2 81.275 46.0 [expr {$XL + 37.5}] 0.28

    # ports, in the order of the .subckt line:
    # ICORE IREF VBP VBN VKEEP RF PD VDD VDDR VSS
    set e [expr {$W - 0.6}]
    pudrx_bias_via v2 $e 78.0
    pl_port ICORE 1 m3 [expr {$W - 1.2}] 77.0 $W 79.0
    pudrx_bias_via v2 $e 36.0
    pl_port IREF 2 m3 [expr {$W - 1.2}] 35.0 $W 37.0
    pudrx_bias_via v2 0.5 94.18
    pl_port VBP 3 m3 0 93.48 1.0 94.88
    pudrx_bias_via v2 0.5 81.275
    pl_port VBN 4 m3 0 80.575 1.0 81.975
    # VKEEP: the keeper's metal3 line ends on its pin
    pl_port VKEEP 5 m3 0 89.5 1.8 90.9
    pl_port RF 6 m3 24.32 [expr {$H - 1.5}] 25.32 $H
    pudrx_bias_via v2 0.5 $::pudrx_bias::y_pd
    pl_port PD 7 m3 0 [expr {$::pudrx_bias::y_pd - 0.7}] 1.0 [expr {$::pudrx_bias::y_pd + 0.5}]
    # VDD: a metal3 line from the channel's rail up to its pin
    pudrx_bias_via v2 [expr {$W - 2.0}] $::pudrx_bias::y_vdd
    pudrx_bias_v m3 [expr {$W - 2.0}] $::pudrx_bias::y_vdd 120.0 0.4
    pl_port VDD 8 m3 [expr {$W - 2.2}] 118.0 $W 122.4
    # VDDR: a metal3 line from its track down to its pin
    pudrx_bias_via v2 [expr {$W - 3.0}] $::pudrx_bias::y_vddr
    pudrx_bias_v m3 [expr {$W - 3.0}] 58.0 $::pudrx_bias::y_vddr 0.4
    pl_port VDDR 9 m3 [expr {$W - 3.2}] 56.0 $W 60.4
    # VSS on the guard ring's right side
    foreach y {10.8 12.2 13.6} { pudrx_bias_up [expr {$W - 0.4}] $y }
    pl_port VSS 10 m3 [expr {$W - 2.2}] 10.0 $W 14.4
}

# The cell: sections in the order the bias flows (reference, VBN and loop,
# replica, keeper), then the frame with the rails and the ports.
proc pudrx_bias_draw {} {
    load pudrx_bias -silent
    pudrx_bias_reference $::pudrx_bias::XR
    pudrx_bias_loop $::pudrx_bias::XL
    pudrx_bias_replica
    pudrx_bias_keeper
    pudrx_bias_frame
}
