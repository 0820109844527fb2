# tincap_unknown_generator: generator not in the library
cell: tincap_unknown_generator
generator: mim_ring
