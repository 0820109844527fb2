# tincap_missing_generator: no generator key
cell: tincap_missing_generator
pattern: [AB]
