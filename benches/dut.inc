* The device under test: the drawn core and the top of pudrx. The leaf blocks
* (pudrx_lobuf, pudrx_mixer, pudrx_tia, pudrx_bias, pudrx_trim) come from signoff,
* which supplies the cells of signoff/pudrx.toml: schematic, or extracted once drawn.
.include ../circuits/pudrx_core.spice
.include ../circuits/pudrx.spice
