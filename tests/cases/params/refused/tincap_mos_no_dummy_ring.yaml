# tincap_mos_no_dummy_ring: transistor pair without a ring of dummies
cell: tincap_mos_no_dummy_ring
generator: mos_pair
pattern: [AB]
dummy_ring: 0
