# SARF cells as additional libraries of ORFS's ihp-sg13g2 platform, shared by
# every structure's config.mk.  The SARF Makefile (structures/structures.mk)
# sets SARF_HOME, SARF_LEF, SARF_LIB_DIR and SARF_GDS.
export PLATFORM = ihp-sg13g2

export ADDITIONAL_LEFS      += $(SARF_LEF)
export ADDITIONAL_LIBS      += $(SARF_LIB_DIR)/sarf_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  += $(SARF_LIB_DIR)/sarf_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(SARF_LIB_DIR)/sarf_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(SARF_LIB_DIR)/sarf_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       += $(SARF_GDS)

# Synthesis and repair never pick a SARF cell by themselves; the ones in the
# Verilog are instantiated by hand, and kept by the POST_PDN hook.
export DONT_USE_CELLS += sarf_*
export POST_PDN_TCL = $(SARF_HOME)/structures/hooks/post_pdn.tcl

# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  ?= 0 0 150 150
export CORE_AREA ?= 20 20 130 130
export PLACE_DENSITY ?= 0.60

# A small block: two threads, and idle threads that sleep rather than spin
# (OpenROAD's spinning threads lose minutes when make runs other checks beside it).
export NUM_CORES ?= 2
export OMP_WAIT_POLICY ?= PASSIVE
# The detailed router's net ordering seed (the flow's only seed): fixed, so a
# route is the same on every machine and run.
export OR_SEED = 42
