# edge_past_left
cell edge_past_left
sites 1

# li1 one grid step past the left edge
rect li1 (left - mfg.grid, 3 - li.w/2) (right, 3 + li.w/2)
rect li1 (1 - li.w/2, bot) (1 + li.w/2, 3)
rect li1 (1 - li.w/2, top - 3) (1 + li.w/2, top)
