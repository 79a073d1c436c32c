# folsa_fill_1
cell folsa_fill_1
schematic folsa_fill_1.cdl
sites 1
