# edge_past_right
cell edge_past_right
sites 1

# li1 one grid step past the right edge
rect li1 (left, 3 - li.w/2) (right + mfg.grid, 3 + li.w/2)
rect li1 (1 - li.w/2, bot) (1 + li.w/2, 3)
rect li1 (1 - li.w/2, top - 3) (1 + li.w/2, top)
