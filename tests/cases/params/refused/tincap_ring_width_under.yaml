# tincap_ring_width_under: guard ring 5 nm narrower than the minimum
cell: tincap_ring_width_under
generator: mim_array
pattern: [AB]
guard_ring: {type: ptap, width: 0.405}
