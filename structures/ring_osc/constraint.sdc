# The rings are free-running loops, not timed paths: no clock (the flow's CTS
# has nothing to build, so no buffer enters a ring or the divider).
current_design ring_osc
