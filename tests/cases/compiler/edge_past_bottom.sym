# edge_past_bottom
cell edge_past_bottom
sites 1

# li1 one grid step past the bottom edge
rect li1 (left, 3 - li.w/2) (right, 3 + li.w/2)
rect li1 (1 - li.w/2, bot - mfg.grid) (1 + li.w/2, 3)
rect li1 (1 - li.w/2, top - 3) (1 + li.w/2, top)
