# tincap_ring_scalar: guard ring given as a bare word
cell: tincap_ring_scalar
generator: mim_array
pattern: [AB]
guard_ring: ptap
