# One drawn block alone, for its own DRC and LVS while it is designed:
#   make layout-block BLOCK=pudrx_tia   ->  build/layout/pudrx_tia.gds
# The block's script (layout/BLOCK.tcl) defines the proc BLOCK_draw, which
# draws the cell BLOCK with its ports labelled in the order of circuits/BLOCK.spice.
set block $env(BLOCK)
set root [pwd]
if {[catch {
    source $root/layout/lib.tcl
    source $root/layout/$block.tcl
    file mkdir $root/build/layout
    cd $root/build/layout
    ${block}_draw
    gds write $root/build/layout/$block.gds
} err]} {
    puts stderr "layout/block.tcl: $block: $err"
    exit 1
}
quit -noprompt
