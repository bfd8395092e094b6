# Test structure B: configuration shift chains (issue 6, part 3).
export DESIGN_NAME     = shift_chain
export DESIGN_NICKNAME = shift_chain
include $(SARF_HOME)/structures/sarf.mk
export VERILOG_FILES = $(SARF_HOME)/structures/shift_chain/shift_chain.v
export SDC_FILE      = $(SARF_HOME)/structures/shift_chain/constraint.sdc
