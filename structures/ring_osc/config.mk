# Test structure A: routing ring oscillators (issue 6, part 2).
export DESIGN_NAME     = ring_osc
export DESIGN_NICKNAME = ring_osc
include $(SARF_HOME)/structures/sarf.mk
export VERILOG_FILES = $(SARF_HOME)/structures/ring_osc/ring_osc.v
export SDC_FILE      = $(SARF_HOME)/structures/ring_osc/constraint.sdc
# The rings and their closing gates stay as drawn: no resizing, no buffers
# on the ring nets (POST_PDN hook), for the SARF and the kit ring alike.
export SARF_KEEP_RINGS = *hop* *close*
