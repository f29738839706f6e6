* The device under test: the top of pudrx (circuits/pudrx.spice). Its cells come from
* signoff, which supplies those of the configuration: in signoff/pudrx.toml the drawn core
* (pudrx_core) from its extraction, and the LO buffers, the Q TIA and the trim DAC from
* their schematics. The core's schematic is included here for a configuration that lists
* its blocks instead (signoff drops it where the core is a listed cell).
.include ../circuits/pudrx_core.spice
.include ../circuits/pudrx.spice
