# Routed structures (issue 6), included by the Makefile.  Each structure is a
# folder structures/<name>/ (config.mk, Verilog, constraints); ORFS runs in
# build/structures/<name>/ with SARF's committed LEF (lef/sarf.lef), its
# Liberty files (lib/) and the cells' built GDS.
ST := $(B)/structures
SARF_LIB_DIR ?= lib
SARF_LEF ?= lef/sarf.lef
STRUCT_LIBS := $(foreach k,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C,$(SARF_LIB_DIR)/sarf_$(k).lib)
CELL_GDS := $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
ORFS_BASE = $(ST)/$(1)/results/ihp-sg13g2/$(1)/base

# every_cell: the generated Verilog is committed; it must equal the regenerated one.
$(ST)/every_cell.v: scripts/every_cell_v.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)
	@mkdir -p $(ST)
	@tclsh scripts/every_cell_v.tcl $@ $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)
$(ST)/sarf.cdl: scripts/sarf_cdl.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
	@mkdir -p $(ST)
	@tclsh scripts/sarf_cdl.tcl $@ $(foreach c,$(CELLS),cells/$(c)/$(c).spice)

# One structure: route (a recorded check, so a failed flow is a FAIL line),
# then the LVS netlist, the checks and their negative controls.
define structure_rules
$(R)/structures/$(1)-route.txt: $$(wildcard structures/$(1)/*) structures/sarf.mk structures/hooks/post_pdn.tcl scripts/structure_flow.tcl $(SARF_LEF) $(STRUCT_LIBS) $(CELL_GDS)
	@tclsh scripts/record.tcl $$@ tclsh scripts/structure_flow.tcl structures/$(1) $(ST)/$(1) $(SARF_LEF) $(SARF_LIB_DIR) $(CELL_GDS)
$(ST)/$(1)/$(1)_lvs.cdl: $(R)/structures/$(1)-route.txt $(ST)/sarf.cdl scripts/block_cdl.tcl scripts/structure_cdl.tcl
	@tclsh scripts/block_cdl.tcl $(call ORFS_BASE,$(1))/6_final.odb $(ST)/sarf.cdl $$@
$(R)/structures/$(1)-drc.txt: $(R)/structures/$(1)-route.txt scripts/drc.tcl
	@tclsh scripts/record.tcl $$@ tclsh scripts/drc.tcl $(call ORFS_BASE,$(1))/6_final.gds $(1) $(ST)/$(1)/drc $(1) all
$(R)/structures/$(1)-lvs.txt: $(ST)/$(1)/$(1)_lvs.cdl scripts/block_lvs.tcl
	@tclsh scripts/record.tcl $$@ tclsh scripts/block_lvs.tcl $(call ORFS_BASE,$(1))/6_final.gds $$< $(1) $(ST)/$(1)/lvs
$(foreach k,$(TEST_CORNERS),
$(R)/structures/$(1)-sta-$(k).txt: $(R)/structures/$(1)-route.txt scripts/block_sta.tcl
	@tclsh scripts/record.tcl $$@ tclsh scripts/block_sta.tcl $(call ORFS_BASE,$(1))/6_final.v $(call ORFS_BASE,$(1))/6_final.sdc $(call ORFS_BASE,$(1))/6_final.spef $(1) $(k) $(SARF_LIB_DIR) $(ST)/$(1)/sta-$(k))
$(R)/negative/$(1)-lvs-cutpin.txt: $(ST)/$(1)/$(1)_lvs.cdl scripts/cut_pin.py scripts/block_lvs.tcl
	@rm -f $(ST)/$(1)/cutpin.gds; $(KLAYOUT) scripts/cut_pin.py -rd gds=$(call ORFS_BASE,$(1))/6_final.gds -rd lef=$(SARF_LEF) -rd out=$(ST)/$(1)/cutpin.gds > $(ST)/$(1)/cutpin.log 2>&1 || true
	@tclsh scripts/record.tcl $$@ tclsh scripts/expect_fail.tcl lvs "$(1)/$$$$(tail -1 $(ST)/$(1)/cutpin.log)" tclsh scripts/block_lvs.tcl $(ST)/$(1)/cutpin.gds $$< $(1) $(ST)/$(1)/lvs-cutpin $(1)-cutpin
$(R)/negative/$(1)-sta-fastclock.txt: $(R)/structures/$(1)-route.txt scripts/block_sta.tcl
	@tclsh scripts/record.tcl $$@ tclsh scripts/expect_fail.tcl sta $(1)/clock-period-x0.01 tclsh scripts/block_sta.tcl $(call ORFS_BASE,$(1))/6_final.v $(call ORFS_BASE,$(1))/6_final.sdc $(call ORFS_BASE,$(1))/6_final.spef $(1) slow_1p08V_125C $(SARF_LIB_DIR) $(ST)/$(1)/sta-fastclock $(1) 0.01
endef
$(eval $(call structure_rules,every_cell))

$(R)/structures/every_cell-verilog.txt: $(ST)/every_cell.v
	@tclsh scripts/record.tcl $@ tclsh scripts/same_file.tcl verilog structures/every_cell/every_cell.v $(ST)/every_cell.v
$(R)/structures/every_cell-cells.txt: $(R)/structures/every_cell-route.txt scripts/block_cells.tcl
	@tclsh scripts/record.tcl $@ tclsh scripts/block_cells.tcl $(call ORFS_BASE,every_cell)/6_final.v every_cell $(CELLS)
$(R)/negative/every_cell-cells-swapped.txt: $(R)/structures/every_cell-route.txt scripts/block_cells.tcl
	@tclsh scripts/record.tcl $@ tclsh scripts/expect_fail.tcl cells every_cell/first-SARF-instance-swapped tclsh scripts/block_cells.tcl $(call ORFS_BASE,every_cell)/6_final.v every_cell $(CELLS) -damage

STRUCT_RESULTS := $(foreach s,verilog route cells drc lvs $(foreach k,$(TEST_CORNERS),sta-$(k)),$(R)/structures/every_cell-$(s).txt) \
  $(R)/negative/every_cell-lvs-cutpin.txt $(R)/negative/every_cell-sta-fastclock.txt $(R)/negative/every_cell-cells-swapped.txt
RESULTS += $(STRUCT_RESULTS)
results: $(STRUCT_RESULTS)

.PHONY: structures
structures: $(STRUCT_RESULTS)
	@tclsh scripts/summary.tcl $(R) $(STRUCT_RESULTS)
