# Clock buffers released for the clock tree

# The tree is built in front of and behind the two clock buffers, which
# moves their input pins, so they can't stay dont_touch. They are leaf
# buffers that the clock tree keeps.
unset_dont_touch [get_cells u_clk_buf*]
