# edge_exact
cell edge_exact
sites 1

# li1 ends exactly on each edge of the cell
rect li1 (left, 3 - li.w/2) (right, 3 + li.w/2)
rect li1 (1 - li.w/2, bot) (1 + li.w/2, 3)
rect li1 (1 - li.w/2, top - 3) (1 + li.w/2, top)
