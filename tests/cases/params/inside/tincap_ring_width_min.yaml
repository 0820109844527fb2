# tincap_ring_width_min: guard ring at the minimum width
cell: tincap_ring_width_min
generator: mim_array
pattern: [AB]
guard_ring: {type: ptap, width: 0.41}
