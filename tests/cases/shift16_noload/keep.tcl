# Fan-out and tie cells kept as written

# Connect their supplies first, because global_connect skips an instance
# that is marked dont_touch.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells {u_clk_buf* u_set_inv* u_clear_buf* u_tie}]
