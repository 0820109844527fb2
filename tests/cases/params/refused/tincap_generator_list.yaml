# tincap_generator_list: generator given as a list
cell: tincap_generator_list
generator: [mim_array]
