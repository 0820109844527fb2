# tincap_mos_dummy_ring_word: transistor pair with a word for its dummy ring
cell: tincap_mos_dummy_ring_word
generator: mos_pair
pattern: [AB]
dummy_ring: two
