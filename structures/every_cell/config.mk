# The block that uses every SARF cell (issue 6, part 1).
export DESIGN_NAME     = every_cell
export DESIGN_NICKNAME = every_cell
include $(SARF_HOME)/structures/sarf.mk
export VERILOG_FILES = $(SARF_HOME)/structures/every_cell/every_cell.v
export SDC_FILE      = $(SARF_HOME)/structures/every_cell/constraint.sdc
