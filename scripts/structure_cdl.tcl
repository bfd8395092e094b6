# OpenROAD: the routed block's netlist for LVS, fillers and decaps included.
#   openroad -exit -no_init scripts/structure_cdl.tcl   (env: ODB, CDL_MASTERS, OUT)
read_db $::env(ODB)
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(OUT)
