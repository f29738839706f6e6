# pudrx layout helpers, shared by the block scripts (layout/pudrx_*.tcl).
# Coordinates in um. Every device comes from the kit's own generator
# (sky130::<device>_draw through magic::gencell); these procs only place it,
# paint wires and vias, and label ports. Nothing here routes.

# um per Magic internal unit
proc pl_unit {} { return [expr {[cif scale out] / 1.0}] }

# Bounding box of a placed instance, {llx lly urx ury} in um.
proc pl_bbox {name} {
    select cell $name
    set u [pl_unit]
    set out {}
    foreach v [box values] { lappend out [expr {round($v * $u * 1000) / 1000.0}] }
    select clear
    return $out
}

# Place a kit device: model without the sky130_fd_pr__ prefix, instance name,
# lower-left corner (x, y) in um, then the generator's parameters (its w is
# one finger's width). Returns the placed bounding box in um.
proc pl_dev {model name x y args} {
    set gen sky130::sky130_fd_pr__$model
    set p [dict merge [${gen}_defaults] $args]
    box 0 0 0 0
    magic::gencell $gen $name {*}$p
    select cell $name
    move to ${x}um ${y}um
    select clear
    return [pl_bbox $name]
}

# Paint a rectangle of a layer (li, m1, m2, m3, m4, mcon, via1, via2, via3, ...).
proc pl_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port: a label on a rectangle of metal, made a port with the given index
# (its place on the block's .subckt line, from 1).
proc pl_port {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $index
}
