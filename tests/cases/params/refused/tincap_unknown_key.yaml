# tincap_unknown_key: top-level key not in the set
cell: tincap_unknown_key
generator: mim_array
pattern: [AB]
spacing: 1.0
